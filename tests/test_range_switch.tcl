# Settling after RANGE switches from range_switch.tcl

# Write a record switched at 151 us and 301 us
#
# The switch times are points of the record, as the edges' breakpoints make
# them in the simulation.
#
# Each shape gives the deviation from the resting level as a function of
# the time since its switch: vddi_first, vddi_second, cm_first, cm_second.
# before moves the rail before the first switch, by absolute time.
proc record_switch {dir args} {
    array set shape {
        vddi_first {x {expr {0.2 * exp(-$x / 10e-6)}}}
        vddi_second {x {expr {-0.15 * exp(-$x / 12e-6)}}}
        cm_first {x {expr {0.1 * exp(-$x / 5e-6)}}}
        cm_second {x {expr {-0.08 * exp(-$x / 8e-6)}}}
        before {x {expr {0.0}}}
    }
    array set shape $args
    set time [lsort -real -unique [concat [timesweep 451e-6 50e-9] {151e-6 301e-6}]]
    set vddi {}
    set vcm {}
    foreach t $time {
        if {$t < 1e-6} {
            lappend vddi [expr {1.95 * $t / 1e-6}]
            lappend vcm [expr {0.93 * $t / 1e-6}]
        } elseif {$t <= 151e-6} {
            lappend vddi [expr {1.95 + [apply $shape(before) $t]}]
            lappend vcm 0.93
        } elseif {$t <= 301e-6} {
            lappend vddi [expr {1.95 + [apply $shape(vddi_first) [expr {$t - 151e-6}]]}]
            lappend vcm [expr {0.93 + [apply $shape(cm_first) [expr {$t - 151e-6}]]}]
        } else {
            lappend vddi [expr {1.95 + [apply $shape(vddi_second) [expr {$t - 301e-6}]]}]
            lappend vcm [expr {0.93 + [apply $shape(cm_second) [expr {$t - 301e-6}]]}]
        }
    }
    write_table [file join $dir range_switch.dat] $time [list $vddi $vcm]
    write_meta [file join $dir meta.txt] {
        tramp 1e-6 tfirst 151e-6 tsecond 301e-6 tstop 451e-6
        band_vddi 0.001 band_cm 0.005 tmax_settle 100e-6
    }
    return range_switch.dat
}

# Check first-order recoveries: tau ln(step / band) for each signal and switch
set dir [folder switch-clean]
record_switch $dir
set result [post range_switch $dir]
near "range_switch: rail after the first switch" $result vddi_settle_first_us [expr {10 * log(200)}] 0.05
near "range_switch: rail after the second switch" $result vddi_settle_second_us [expr {12 * log(150)}] 0.05
near "range_switch: CM after the first switch" $result cm_settle_first_us [expr {5 * log(20)}] 0.05
near "range_switch: CM after the second switch" $result cm_settle_second_us [expr {8 * log(16)}] 0.05
near "range_switch: rail rises 200 mV" $result vddi_peak_first_mv 200.0 1.5
near "range_switch: rail dips 150 mV" $result vddi_peak_second_mv -150.0 1.5
near "range_switch: CM rises 100 mV" $result cm_peak_first_mv 100.0 1.5
near "range_switch: CM falls 80 mV" $result cm_peak_second_mv -80.0 1.5
near "range_switch: both settle" $result settled 1 0

# Check a slow rail at either switch fails the 100 us limit
#
# The tail still lifts the final value, the mean of the last 7.5 us, so the
# band is entered earlier than 22 us ln 200.
set lift [expr {0.2 * 22.0 / 7.5 * (exp(-142.5 / 22.0) - exp(-150.0 / 22.0))}]
set slow [expr {22 * log(0.2 / (0.001 + $lift))}]
foreach switch {first second} {
    set dir [folder switch-slow-$switch]
    record_switch $dir vddi_$switch {x {expr {0.2 * exp(-$x / 22e-6)}}}
    set result [post range_switch $dir]
    set label "$switch switch slow"
    near "range_switch: $label, settling" $result vddi_settle_${switch}_us $slow 0.1
    near "range_switch: $label, not settled" $result settled 0 0
}

# Check the larger excursion sets the peak, in either order (the triangle
# tips fall between samples, up to 0.4 mV low)
foreach {label shape} {
    "large then small" {x {expr {-0.06 * max(0.0, 1 - abs($x - 5e-6) / 2e-6) + 0.03 * max(0.0, 1 - abs($x - 20e-6) / 2e-6)}}}
    "small then large" {x {expr {0.03 * max(0.0, 1 - abs($x - 5e-6) / 2e-6) - 0.06 * max(0.0, 1 - abs($x - 20e-6) / 2e-6)}}}
} {
    set dir [folder switch-[string map {" " -} $label]]
    record_switch $dir cm_first $shape
    near "range_switch: CM peak, $label" [post range_switch $dir] cm_peak_first_mv -60.0 0.5
}

# Check a ringing output CM has no settling time and counts as not settled
set dir [folder switch-ring]
record_switch $dir cm_second {x {expr {0.02 * sin(2 * acos(-1) * $x / 10e-6)}}}
set result [post range_switch $dir]
refused "range_switch: ringing CM has no settling time" $result cm_settle_second_us
near "range_switch: ringing CM not settled" $result settled 0 0 -partial

# Refuse to judge a ringing CM in a window shorter than the limit
set dir [folder switch-short]
record_switch $dir cm_second {x {expr {0.02 * sin(2 * acos(-1) * $x / 10e-6)}}}
write_meta [file join $dir meta.txt] {
    tramp 1e-6 tfirst 151e-6 tsecond 301e-6 tstop 361e-6
    band_vddi 0.001 band_cm 0.005 tmax_settle 100e-6
}
refused "range_switch: short window, undecided" [post range_switch $dir] {cm_settle_second_us settled}

# Refuse a rail still moving before the first switch
set dir [folder switch-early]
record_switch $dir before {x {expr {100 * ($x - 151e-6)}}}
refused "range_switch: rail not settled before the first switch" [post range_switch $dir]

# Refuse switch times out of order
set dir [folder switch-order]
record_switch $dir
write_meta [file join $dir meta.txt] {
    tramp 1e-6 tfirst 301e-6 tsecond 151e-6 tstop 451e-6
    band_vddi 0.001 band_cm 0.005 tmax_settle 100e-6
}
refused "range_switch: switches out of order" [post range_switch $dir]

proc good {dir} {
    record_switch $dir
}
input_faults range_switch good 0
