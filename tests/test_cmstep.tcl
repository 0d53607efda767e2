# Common-mode settling from cmstep.tcl

# Write a common-mode step at 1 us
#
# shape gives the output after the step from the time since the step.
proc step {dir shape {stop 1.5e-6} {band 0.005} {tstep 1e-6}} {
    set time [timesweep $stop 0.5e-9]
    set vcm [lmap t $time {
        expr {$t < $tstep ? 0.9 : [apply $shape [expr {$t - $tstep}]]}
    }]
    write_table [file join $dir cmstep.dat] $time [list $vcm]
    write_meta [file join $dir meta.txt] [list tstep $tstep band $band]
    return cmstep.dat
}

# Check first-order steps both ways, 5 mV of 100 mV in 3 time constants
foreach {label shape tau} {
    "rising 20 ns" {x {expr {1.0 - 0.1 * exp(-$x / 20e-9)}}} 20
    "falling 20 ns" {x {expr {0.8 + 0.1 * exp(-$x / 20e-9)}}} 20
    "rising 40 ns" {x {expr {1.0 - 0.1 * exp(-$x / 40e-9)}}} 40
} {
    set dir [folder cmstep-[string map {" " -} $label]]
    step $dir $shape
    near "cmstep: $label" [post cmstep $dir] cm_settle_ns [expr {$tau * log(20)}] 0.05
}

# Check the last entry wins over the larger excursion
foreach {label first second expected} {
    "large then small" 0.03 0.01 310.0
    "small then large" 0.01 0.03 316.667
} {
    set dir [folder cmstep-[string map {" " -} $label]]
    step $dir [list x [format {
        expr {1.0 - 0.1 * exp(-$x / 5e-9) + %s * max(0.0, 1 - abs($x - 200e-9) / 20e-9)
            + %s * max(0.0, 1 - abs($x - 300e-9) / 20e-9)}
    } $first $second]]
    near "cmstep: $label excursion" [post cmstep $dir] cm_settle_ns $expected 0.01
}

# Measure a settling time at the row's 1000 ns limit in the deck's own run
set channel [open [file join $root benches cmstep.sp] r]
set text [read $channel]
close $channel
if {[regexp -line {^echo "tstep (\S+)"} $text -> tstep] && [regexp -line {^tran \S+ ([0-9.]+)u } $text -> stop]} {
    set dir [folder cmstep-deck-window]
    set tau [expr {1000e-9 / log(20)}]
    step $dir [list x [format {expr {1.0 - 0.1 * exp(-$x / %s)}} $tau]] [expr {$stop * 1e-6}] 0.005 $tstep
    near "cmstep: 1000 ns settling in the deck's run" [post cmstep $dir] cm_settle_ns 1000.0 2.0
} else {
    record 0 "cmstep: deck's step and run" "no tstep echo or tran line in benches/cmstep.sp"
}

# Refuse a ringing output
set dir [folder cmstep-ring]
step $dir {x {expr {1.0 + 0.02 * sin(2 * acos(-1) * $x / 50e-9)}}}
refused "cmstep: never settles" [post cmstep $dir] cm_settle_ns

# Refuse an output still drifting at the end
set dir [folder cmstep-drift]
step $dir {x {expr {1.0 - 0.1 * exp(-$x / 20e-9) + 2e5 * $x}}}
refused "cmstep: still drifting" [post cmstep $dir] cm_settle_ns

# Refuse an entry in the last tenth of the window
set dir [folder cmstep-late]
step $dir {x {expr {1.0 + 0.05 * max(0.0, 1 - abs($x - 450e-9) / 20e-9)}}}
refused "cmstep: entry in the last tenth" [post cmstep $dir] cm_settle_ns

# Refuse a step after the data
set dir [folder cmstep-after]
step $dir {x {expr {1.0}}}
write_meta [file join $dir meta.txt] {tstep 2e-6 band 0.005}
refused "cmstep: tstep after the data" [post cmstep $dir]

proc good {dir} {
    step $dir {x {expr {1.0 - 0.1 * exp(-$x / 20e-9)}}}
}
input_faults cmstep good
