# Two-tone gain and rejection from function.tcl

# Write input and output tones at f1 = fnom/5 and f2 = 4 fnom
proc tones {dir g1 g2 {fnom 10e6} {periods 10}} {
    set f1 [expr {$fnom / 5}]
    set f2 [expr {4 * $fnom}]
    set tstart 1e-6
    set tstop [expr {$tstart + $periods / $f1}]
    set time [timesweep [expr {$tstop + 0.1e-6}] [expr {1 / $f2 / 50}]]
    set w1 [expr {2 * acos(-1) * $f1}]
    set w2 [expr {2 * acos(-1) * $f2}]
    set vin [lmap t $time {expr {0.1 * sin($w1 * $t) + 0.05 * sin($w2 * $t + 0.5)}}]
    set vout [lmap t $time {
        expr {0.1 * $g1 * sin($w1 * $t - 0.4) + 0.05 * $g2 * sin($w2 * $t - 2.0) + 0.02}
    }]
    write_table [file join $dir function.dat] $time [list $vin $vout]
    write_meta [file join $dir meta.txt] [list f1 $f1 f2 $f2 tstart $tstart tstop $tstop]
    return function.dat
}

# Check a passband of 0.98 and a stopband of 0.004
set dir [folder function-nominal]
tones $dir 0.98 0.004
set result [post function $dir]
near "function: passband gain 0.98" $result passband_gain_db [expr {20 * log10(0.98)}] 0.02
near "function: rejection of 0.98/0.004" $result stop_rejection_db [expr {20 * log10(0.98 / 0.004)}] 0.1

# Check the 40 MHz range and a rejection of the wrong sign
set dir [folder function-swapped]
tones $dir 0.5 2.0 40e6 8
set result [post function $dir]
near "function: 40 MHz passband gain 0.5" $result passband_gain_db [expr {20 * log10(0.5)}] 0.02
near "function: stopband larger than passband" $result stop_rejection_db [expr {20 * log10(0.25)}] 0.1

# Refuse a window of a fractional number of periods
set dir [folder function-fraction]
tones $dir 0.98 0.004
write_meta [file join $dir meta.txt] {f1 2e6 f2 40e6 tstart 1e-6 tstop 3.25e-6}
refused "function: window of 4.5 periods of f1" [post function $dir]

proc good {dir} {
    tones $dir 0.98 0.004 10e6 2
}
input_faults function good
