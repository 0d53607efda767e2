# Power-down figures from pd.tcl

# Write a power-down record
#
# VDDI sits at settled until ton, falls to zero in power-down and comes
# back first-order with time constant tau from the middle of the falling PD
# edge at toff. The PD pin draws ipd plus a decay of height tail and time
# constant tail_tau from ton, the filter's VDD pin idd. pulses adds triangles
# {centre height halfwidth} to the rail.
proc record_pd {dir args} {
    array set option {
        settled 1.95 final {} tau 0.8e-6 ton 4e-6 toff 12e-6 tedge 10e-9 tstop 40e-6
        idd 0.2e-9 ipd 0.8e-6 imid 0.0 iref 20.4e-6 tail 0.3e-6 tail_tau 0.5e-6 pulses {}
    }
    array set option $args
    if {$option(final) eq ""} {
        set option(final) $option(settled)
    }
    set ton $option(ton)
    set toff $option(toff)
    set fall [expr {$toff + $option(tedge) / 2}]
    set edges [list $ton [expr {$ton + $option(tedge)}] $toff $fall [expr {$toff + $option(tedge)}]]
    set time [lsort -real -unique [concat [timesweep $option(tstop) 0.02e-6] $edges]]
    set columns {{} {} {} {} {}}
    foreach t $time {
        if {$t < $ton} {
            set v $option(settled)
            set down 0.0
        } elseif {$t < $fall} {
            set v [expr {$option(settled) * exp(-($t - $ton) / 0.2e-6)}]
            set down 1.0
        } else {
            set v [expr {$option(final) * (1 - exp(-($t - $fall) / $option(tau)))}]
            set down 0.0
        }
        foreach {centre height half} $option(pulses) {
            set v [expr {$v + $height * max(0.0, 1 - abs($t - $centre) / $half)}]
        }
        set tail [expr {$t < $ton ? 0.0 : $option(tail) * exp(-($t - $ton) / $option(tail_tau))}]
        lset columns 0 end+1 $v
        lset columns 1 end+1 [expr {$option(idd) * (1 + 99 * (1 - $down))}]
        lset columns 2 end+1 [expr {$down * ($option(ipd) + $tail)}]
        lset columns 3 end+1 [expr {$down * $option(imid)}]
        lset columns 4 end+1 $option(iref)
    }
    write_table [file join $dir pd.dat] $time $columns
    write_meta [file join $dir meta.txt] [list ton $ton toff $toff tedge $option(tedge) \
        tstop $option(tstop) tol 0.003 twindow 2e-6]
    return pd.dat
}

# Check a clean wake, 0.3% in ln(1 / 0.003) time constants
set dir [folder pd-clean]
record_pd $dir
set result [post pd $dir]
near "pd: wakes in 0.8 us x ln(333)" $result wake_us [expr {0.8 * log(1 / 0.003)}] 0.03
near "pd: standby is the VDD pin plus the PD pin" $result standby_ua 0.8002 0.002
near "pd: VDD pin alone in nA" $result idd_standby_na 0.2 0.001
near "pd: IREF path in power-down" $result iref_standby_ua 20.4 0.01
near "pd: rail near zero in power-down" $result vddi_pd_mv 0.0 0.01
near "pd: settled rail" $result vddi_settled_v 1.95 1e-6

# Check the MID pull-down counts, with the setting pin high
set dir [folder pd-mid]
record_pd $dir imid 0.7e-6
near "pd: MID pull-down adds" [post pd $dir] standby_ua 1.5002 0.002

# Check a slow wake, with a transient dip out of the band and back
set dir [folder pd-slow]
record_pd $dir tau 1.5e-6 pulses {32e-6 -0.05 0.5e-6}
set back [expr {32.5 - 0.5 * 0.003 * 1.95 / 0.05}]
near "pd: wakes after the last exit from the band" [post pd $dir] wake_us [expr {$back - 12.005}] 0.01

# Refuse a rail that never enters the band
set dir [folder pd-low]
record_pd $dir final 1.92
set result [post pd $dir]
refused "pd: rail settles 1.5% low" $result wake_us
near "pd: standby still printed" $result standby_ua 0.8002 0.002 -partial

# Refuse a rail that leaves the band again before the end
set dir [folder pd-leaves]
record_pd $dir pulses {40e-6 -0.05 2e-6}
refused "pd: rail leaves the band at the end" [post pd $dir] wake_us

# Refuse a rail that enters the band too late to judge
set dir [folder pd-late]
record_pd $dir tau 4.5e-6
refused "pd: entry in the last tenth of the window" [post pd $dir] wake_us

# Refuse a current still falling at the end of power-down
set dir [folder pd-falling]
record_pd $dir tail 1.5e-6 tail_tau 4e-6
set result [post pd $dir]
refused "pd: standby current still falling" $result standby_ua
near "pd: wake still printed" $result wake_us [expr {0.8 * log(1 / 0.003)}] 0.03 -partial

# Refuse pin currents of the wrong sign
set dir [folder pd-sign]
record_pd $dir ipd -0.8e-6
refused "pd: negative standby current" [post pd $dir] standby_ua

# Refuse a rail still moving before power-down
set dir [folder pd-unsettled]
record_pd $dir pulses {2e-6 0.5e-3 1e-6}
refused "pd: rail moving before PD rises" [post pd $dir]

# Judge a wake at the row's limit in the window that benches/pd.sp sets
set channel [open [file join $root benches pd.sp] r]
set text [read $channel]
close $channel
set deck {}
foreach {- key value unit} [regexp -all -inline {\m(ton|toff|tedge|tstop)=([0-9.]+)([un])} $text] {
    dict set deck $key [expr {$value * ($unit eq "u" ? 1e-6 : 1e-9)}]
}
record [expr {[dict size $deck] == 4}] "pd: deck sets its times" $deck
set dir [folder pd-deck-window]
set tau [expr {20e-6 / log(1 / 0.003)}]
record_pd $dir tau $tau {*}$deck
near "pd: deck window holds a 20 us wake" [post pd $dir] wake_us 20.0 0.05

proc good {dir} {
    record_pd $dir
}
input_faults pd good 0
