# Rail step response from railstep.tcl

# Write a rail that leaves 2.0 V at 5 us by the given deviation shape
proc rail {dir shape {stop 105e-6} {band 0.001}} {
    set time [timesweep $stop 20e-9]
    set vddi [lmap t $time {
        expr {$t < 5e-6 ? 2.0 : 2.0 + [apply $shape [expr {$t - 5e-6}]]}
    }]
    write_table [file join $dir railstep.dat] $time [list $vddi]
    write_meta [file join $dir meta.txt] [list tstep 5e-6 band $band]
    return railstep.dat
}

# Check a damped ring both ways: successive peaks of exp(-a t) sin(b t)
# shrink by exp(-a pi / b)
set a 2e5
set b 1e6
set ratio [expr {100 * exp(-$a * acos(-1) / $b)}]
foreach {label sign} {"dip" -1 "rise" 1} {
    set dir [folder railstep-ring-$label]
    rail $dir [list x [format {expr {%d * 0.02 * exp(-%g * $x) * sin(%g * $x)}} $sign $a $b]]
    set result [post railstep $dir]
    near "railstep: ringing $label overshoot" $result rail_overshoot_pct $ratio 0.5
    near "railstep: ringing $label peak" $result rail_step_mv \
        [expr {20 * exp(-$a * atan($b / $a) / $b) * sin(atan($b / $a))}] 0.05
    # The last exit from the band lies within half a ring period before the
    # envelope reaches the band
    set envelope [expr {log(0.02 / 0.001) / $a * 1e6}]
    set half [expr {acos(-1) / $b * 1e6}]
    near "railstep: ringing $label settles inside the envelope" $result rail_settle_us \
        [expr {$envelope - $half / 2}] [expr {$half / 2}]
}

# Check a first-order recovery after a 1 us dip: no overshoot, settles at
# tau ln(10 mV / 1 mV), peak 10 mV exp(-0.1) within one 20 ns sample
set dir [folder railstep-first]
rail $dir {x {expr {-0.01 * exp(-$x / 10e-6) * min(1.0, $x / 1e-6)}}}
set result [post railstep $dir]
near "railstep: first-order overshoot" $result rail_overshoot_pct 0.0 0.01
near "railstep: first-order settle" $result rail_settle_us [expr {10 * log(10)}] 0.05
near "railstep: first-order dip" $result rail_step_mv [expr {10 * exp(-0.1)}] 0.2

# Check the larger of two excursions is the peak, in either order (the
# triangle tips fall between samples, up to 0.24 mV low)
foreach {label first second expected} {
    "large then small" 0.012 0.006 12.0
    "small then large" 0.006 0.012 12.0
} {
    set dir [folder railstep-[string map {" " -} $label]]
    rail $dir [list x [format {
        expr {-%s * max(0.0, 1 - abs($x - 2e-6) / 1e-6) - %s * max(0.0, 1 - abs($x - 8e-6) / 1e-6)}
    } $first $second]]
    near "railstep: $label" [post railstep $dir] rail_step_mv $expected 0.25
}

# Refuse a rail that never settles
set dir [folder railstep-ring]
rail $dir {x {expr {0.01 * sin(2 * acos(-1) * $x / 10e-6)}}}
refused "railstep: never settles" [post railstep $dir] {rail_settle_us}

# Refuse a flat rail
set dir [folder railstep-flat]
rail $dir {x {expr {0.0}}}
refused "railstep: no excursion" [post railstep $dir] {rail_overshoot_pct}

proc good {dir} {
    rail $dir {x {expr {-0.01 * exp(-$x / 10e-6)}}}
}
input_faults railstep good
