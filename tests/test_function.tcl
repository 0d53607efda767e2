# Two-tone gain and rejection from function.tcl

# Take the ideal fourth-order Butterworth phase at fc/5, -30.11 degrees
set ideal [expr {-(atan2(2 * sin(acos(-1) / 8) * 0.2, 0.96) + atan2(2 * sin(3 * acos(-1) / 8) * 0.2, 0.96))}]

# Write input and output tones at f1 = fnom/5 and f2 = 4 fnom
#
# The output tone at f1 lags the input by the ideal phase plus shift
# degrees.
proc tones {dir g1 g2 {fnom 10e6} {periods 10} {shift 0.0}} {
    global ideal
    set f1 [expr {$fnom / 5}]
    set f2 [expr {4 * $fnom}]
    set tstart 1e-6
    set tstop [expr {$tstart + $periods / $f1}]
    set time [timesweep [expr {$tstop + 0.1e-6}] [expr {1 / $f2 / 50}]]
    set w1 [expr {2 * acos(-1) * $f1}]
    set w2 [expr {2 * acos(-1) * $f2}]
    set phase [expr {$ideal - $shift * acos(-1) / 180}]
    set vin [lmap t $time {expr {0.1 * sin($w1 * $t) + 0.05 * sin($w2 * $t + 0.5)}}]
    set vout [lmap t $time {
        expr {0.1 * $g1 * sin($w1 * $t + $phase) + 0.05 * $g2 * sin($w2 * $t - 2.0) + 0.02}
    }]
    write_table [file join $dir function.dat] $time [list $vin $vout]
    write_meta [file join $dir meta.txt] [list fnom $fnom f1 $f1 f2 $f2 tstart $tstart tstop $tstop]
    return function.dat
}

# Check a printed figure lies outside a window, with a clean exit
proc outside {title result figure low high} {
    set figures [dict get $result figures]
    if {[dict get $result status] != 0} {
        record 0 $title "exit [dict get $result status]: [dict get $result stderr]"
    } elseif {![dict exists $figures $figure]} {
        record 0 $title "$figure not printed"
    } else {
        set value [dict get $figures $figure]
        set ok [expr {[string is double -strict $value] && ($value < $low || $value > $high)}]
        record $ok $title "$figure = $value, must lie outside $low .. $high"
    }
}

# Check a passband of 0.98 at the ideal phase and a stopband of 0.004
set dir [folder function-nominal]
tones $dir 0.98 0.004
set result [post function $dir]
near "function: passband gain 0.98" $result passband_gain_db [expr {20 * log10(0.98)}] 0.02
near "function: ideal phase" $result passband_phase_error_deg 0.0 0.05
near "function: rejection of 0.98/0.004" $result stop_rejection_db [expr {20 * log10(0.98 / 0.004)}] 0.1

# Check the deck's window, one cycle of f1 and 20 of f2
set dir [folder function-one-cycle]
tones $dir 0.98 0.004 10e6 1
set result [post function $dir]
near "function: one-cycle window, passband gain" $result passband_gain_db [expr {20 * log10(0.98)}] 0.02
near "function: one-cycle window, rejection" $result stop_rejection_db [expr {20 * log10(0.98 / 0.004)}] 0.1

# Check the 40 MHz range and a rejection of the wrong sign
set dir [folder function-swapped]
tones $dir 0.5 2.0 40e6 8
set result [post function $dir]
near "function: 40 MHz passband gain 0.5" $result passband_gain_db [expr {20 * log10(0.5)}] 0.02
near "function: stopband larger than passband" $result stop_rejection_db [expr {20 * log10(0.25)}] 0.1

# Check a known extra lag of 40 degrees, 0.98 cos 40 in phase
set dir [folder function-lag]
tones $dir 0.98 0.004 10e6 10 40.0
set result [post function $dir]
near "function: 40 degree lag, phase error" $result passband_phase_error_deg -40.0 0.05
near "function: 40 degree lag, in-phase gain" $result passband_inphase_gain [expr {0.98 * cos(40 * acos(-1) / 180)}] 0.002
near "function: 40 degree lag, gain" $result passband_gain_db [expr {20 * log10(0.98 * cos(40 * acos(-1) / 180))}] 0.02
near "function: 40 degree lag, rejection from magnitudes" $result stop_rejection_db [expr {20 * log10(0.98 / 0.004)}] 0.1

# Fail an inverted output on the -1 .. +1 dB row without stopping the script
set dir [folder function-inverted]
tones $dir -0.98 0.004
set result [post function $dir]
outside "function: inverted output fails the passband row" $result passband_gain_db -1.0 1.0
near "function: inverted output clamped at -120 dB" $result passband_gain_db -120.0 0.001
near "function: inverted output shows its sign" $result passband_inphase_gain -0.98 0.002
near "function: inverted output, phase error" $result passband_phase_error_deg 180.0 0.05
near "function: inverted output, rejection still printed" $result stop_rejection_db [expr {20 * log10(0.98 / 0.004)}] 0.1

# Fail an output in quadrature
set dir [folder function-quadrature]
tones $dir 0.98 0.004 10e6 10 90.0
outside "function: quadrature output fails the passband row" [post function $dir] passband_gain_db -1.0 1.0

# Refuse a window of a fractional number of periods
set dir [folder function-fraction]
tones $dir 0.98 0.004
write_meta [file join $dir meta.txt] {fnom 10e6 f1 2e6 f2 40e6 tstart 1e-6 tstop 3.25e-6}
refused "function: window of 4.5 periods of f1" [post function $dir]

proc good {dir} {
    tones $dir 0.98 0.004 10e6 2
}
input_faults function good
