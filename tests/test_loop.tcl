# Phase margin from loop.tcl

# Write T(f) of real poles at the given frequencies
proc poles {dir gain poles {start 1} {stop 1e9}} {
    set freq [logsweep $start $stop 20]
    set re {}
    set im {}
    foreach f $freq {
        lassign [list $gain 0.0] a b
        foreach pole $poles {
            # Divide by 1 + j f/pole
            set x [expr {$f / $pole}]
            set d [expr {1 + $x * $x}]
            lassign [list [expr {($a + $b * $x) / $d}] [expr {($b - $a * $x) / $d}]] a b
        }
        lappend re $a
        lappend im $b
    }
    injections $dir $freq $re $im
    return loop.dat
}

# Write the voltage and current injection ratios that a loop gain T gives
# when the driving side has impedance ratio r = Zs/Zl to the load side:
# Tv = G + r and Ti = (1 + G)/r with G = T (1 + r). The ratio r grows with
# frequency, so Tv alone reads near 1 far above the crossing.
proc injections {dir freq re im {rscale 1e7}} {
    set columns {{} {} {} {}}
    foreach f $freq a $re b $im {
        # r = j f / rscale, a gate load against a falling output impedance
        set rre 0.0
        set rim [expr {$f / $rscale}]
        set gre [expr {$a * (1 + $rre) - $b * $rim}]
        set gim [expr {$a * $rim + $b * (1 + $rre)}]
        set tvre [expr {$gre + $rre}]
        set tvim [expr {$gim + $rim}]
        set rr [expr {$rre * $rre + $rim * $rim}]
        set tire [expr {((1 + $gre) * $rre + $gim * $rim) / $rr}]
        set tiim [expr {($gim * $rre - (1 + $gre) * $rim) / $rr}]
        foreach index {0 1 2 3} value [list $tvre $tvim $tire $tiim] {
            lset columns $index [concat [lindex $columns $index] $value]
        }
    }
    write_table [file join $dir loop.dat] $freq $columns
}

# Find the unity crossing and margin of real poles by bisection on log f
proc expected {gain poles} {
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set f [expr {10 ** $middle}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
        }
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($f / $pole) * 180 / acos(-1)}]
    }
    list $f $margin
}

# Check two poles, a stable loop
set dir [folder loop-twopole]
poles $dir 1000 {1e3 1e6}
lassign [expected 1000 {1e3 1e6}] fu margin
set result [post loop $dir]
near "loop: two-pole margin" $result phase_margin_deg $margin 0.3
near "loop: two-pole unity" $result unity_khz [expr {$fu / 1e3}] [expr {0.003 * $fu / 1e3}]
near "loop: two-pole gain 60 dB" $result loop_dc_db 60.0 0.01

# Check three poles, past -180 degrees at unity
set dir [folder loop-threepole]
poles $dir 100 {1e6 1e6 1e6}
lassign [expected 100 {1e6 1e6 1e6}] fu margin
set result [post loop $dir]
near "loop: three-pole negative margin" $result phase_margin_deg $margin 0.3
near "loop: three-pole unity" $result unity_khz [expr {$fu / 1e3}] [expr {0.003 * $fu / 1e3}]

# Write T from tables of dB and phase in degrees
proc table {dir points} {
    set freq {}
    set re {}
    set im {}
    foreach {f db degrees} $points {
        set magnitude [expr {10 ** ($db / 20.0)}]
        set angle [expr {$degrees * acos(-1) / 180}]
        lappend freq $f
        lappend re [expr {$magnitude * cos($angle)}]
        lappend im [expr {$magnitude * sin($angle)}]
    }
    injections $dir $freq $re $im
}

# Check the worst of three crossings, first or last
#
# Crossings lie at the geometric mean of the points around them: 282.8 kHz
# down, 1.414 MHz up, 5.657 MHz down.
foreach {label first last worst at} {
    "worst last" -120 -150 30 5656.854
    "worst first" -150 -120 30 282.843
} {
    set dir [folder loop-[string map {" " -} $label]]
    table $dir [list \
        1e2 40 -5  1e4 20 -90  2e5 6 $first  4e5 -6 $first \
        1e6 -6 -100  2e6 6 -100  4e6 6 $last  8e6 -6 $last  1e8 -40 -200]
    set result [post loop $dir]
    near "loop: three crossings, $label, margin" $result phase_margin_deg $worst 0.01
    near "loop: three crossings, $label, unity" $result unity_khz $at 0.01
}

# Check that the combined T is judged, not Tv alone: with r = j f / 1e7,
# Tv of a two-pole loop climbs back through unity near 100 MHz
set dir [folder loop-artefact]
poles $dir 1000 {1e3 1e6} 1 1e9
lassign [expected 1000 {1e3 1e6}] fu margin
set result [post loop $dir]
near "loop: Tv artefact ignored, margin" $result phase_margin_deg $margin 0.3
near "loop: Tv artefact ignored, unity" $result unity_khz [expr {$fu / 1e3}] [expr {0.003 * $fu / 1e3}]

# Refuse a loop that never falls to unity
set dir [folder loop-nocross]
poles $dir 1000 {1e3 1e6} 1 1e5
refused "loop: no unity crossing" [post loop $dir]

# Refuse a loop gain below unity at the start
set dir [folder loop-small]
poles $dir 0.5 {1e3}
refused "loop: below unity from the start" [post loop $dir]

# Refuse positive feedback
set dir [folder loop-sign]
poles $dir -1000 {1e3 1e6}
refused "loop: negative T at low frequency" [post loop $dir]

proc good {dir} {
    poles $dir 1000 {1e3 1e6}
}
input_faults loop good
