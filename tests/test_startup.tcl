# Start-up figures from startup.tcl

# Write a start-up record
#
# The rail rises first-order after the ramp at 10 us. A 2.4 V glitch at 5 us
# and a 12 mA current spike at 8 us set the peaks. pulses adds triangles
# {centre height halfwidth} to the rail.
proc record_startup {dir args} {
    array set option {final 1.95 tau 5e-6 offset 5e-3 tramp 10e-6 tstop 300e-6 tmax_settle 200e-6 pulses {} ring 0.0}
    array set option $args
    set tramp $option(tramp)
    set time [timesweep $option(tstop) 0.05e-6]
    set vddi {}
    set idd {}
    set voa {}
    set vob {}
    foreach t $time {
        set x [expr {max(0.0, $t - $tramp)}]
        set v [expr {2.4 * exp(-((($t - 5e-6) / 0.5e-6) ** 2))
            + $option(final) * (1 - exp(-$x / $option(tau)))
            + $option(ring) * sin(2 * acos(-1) * $x / 10e-6)}]
        foreach {centre height half} $option(pulses) {
            set v [expr {$v + $height * max(0.0, 1 - abs($t - $centre) / $half)}]
        }
        lappend vddi $v
        lappend idd [expr {12e-3 * exp(-((($t - 8e-6) / 0.5e-6) ** 2)) + 3e-3 * (1 - exp(-$x / 2e-6))}]
        lappend voa [expr {0.95 + $option(offset)}]
        lappend vob 0.95
    }
    write_table [file join $dir startup.dat] $time [list $vddi $idd $voa $vob]
    write_meta [file join $dir meta.txt] [list tramp $tramp tol 0.01 tmax_settle $option(tmax_settle) tstop $option(tstop)]
    return startup.dat
}

# Check a clean start, 1% in 4.6 time constants
set dir [folder startup-clean]
record_startup $dir
set result [post startup $dir]
near "startup: settles in 5 us x ln 100" $result settle_us [expr {5 * log(100)}] 0.02
near "startup: rail peak is the 2.4 V glitch" $result vddi_peak_v 2.4 0.01
near "startup: current peak 12 mA" $result idd_peak_ma 12.0 0.05
near "startup: clean start" $result started 1 0

# Check a slow rail settles past tmax_settle
set dir [folder startup-slow]
record_startup $dir tau 50e-6 tstop 600e-6
set result [post startup $dir]
near "startup: slow rail settle" $result settle_us [expr {50 * log(100)}] 0.1
near "startup: slow rail not started" $result started 0 0

# Judge records in the window that benches/startup.sp writes to meta.txt
set channel [open [file join $root benches startup.sp] r]
set text [read $channel]
close $channel
set deck {}
foreach {- key value} [regexp -all -inline -line {^echo "(tramp|tmax_settle|tstop) (\S+)"} $text] {
    lappend deck $key $value
}
record [expr {[dict size $deck] == 3}] "startup: deck writes its window" $deck
set window [list tramp [dict get $deck tramp] tstop [dict get $deck tstop] tmax_settle [dict get $deck tmax_settle]]
set dir [folder startup-deck-window]
record_startup $dir tau 1e-6 {*}$window
set result [post startup $dir]
near "startup: deck window, clean start" $result started 1 0
set dir [folder startup-deck-window-late]
record_startup $dir tau 1e-6 pulses [list [expr {[dict get $deck tmax_settle] + 3e-6}] 0.3 1e-6] {*}$window
near "startup: deck window, settled past tmax_settle" [post startup $dir] started 0 0
set dir [folder startup-deck-window-slow]
record_startup $dir tau [dict get $deck tstop] {*}$window
set result [post startup $dir]
refused "startup: deck window, slow rail has no settling time" $result settle_us
near "startup: deck window, slow rail not started" $result started 0 0 -partial

# Check the offset and rail level limits
set dir [folder startup-offset]
record_startup $dir offset 50e-3
near "startup: 50 mV offset not started" [post startup $dir] started 0 0
set dir [folder startup-low]
record_startup $dir final 0.4
near "startup: 0.4 V rail not started" [post startup $dir] started 0 0

# Check the last entry wins over the larger excursion
foreach {label pulses expected} {
    "large then small" {40e-6 0.2 4e-6 80e-6 0.06 4e-6} 72.6667
    "small then large" {40e-6 0.06 4e-6 80e-6 0.2 4e-6} 73.6
} {
    set dir [folder startup-[string map {" " -} $label]]
    record_startup $dir final 2.0 tau 2e-6 pulses $pulses
    near "startup: $label excursion" [post startup $dir] settle_us $expected 0.01
}

# Refuse to judge a rail still moving in a short window
set dir [folder startup-short]
record_startup $dir tau 50e-6 tstop 100e-6
set result [post startup $dir]
refused "startup: short window" $result {settle_us started}
near "startup: peak still printed in a short window" $result vddi_peak_v 2.4 0.01 -partial

# Check a ringing rail in a long window counts as not started
set dir [folder startup-ring]
record_startup $dir ring 0.1
set result [post startup $dir]
refused "startup: ringing rail has no settling time" $result settle_us
near "startup: ringing rail not started" $result started 0 0 -partial

proc good {dir} {
    record_startup $dir tstop 60e-6
}
# Judge no operating point, the run starts from a zero rail
input_faults startup good 0
