# Tuning loop G, offset and rail from tune_loop_mc.tcl

# Write a 20 us hold of the operating point
#
# vddi and oaob give each signal against time in the hold.
proc record_loop {dir g args} {
    array set shape {
        vddi {t {expr {1.95}}}
        oaob {t {expr {-0.0123}}}
    }
    array set shape $args
    set time [timesweep 20e-6 100e-9]
    set vddi [lmap t $time {apply $shape(vddi) $t}]
    set oaob [lmap t $time {apply $shape(oaob) $t}]
    write_table [file join $dir tune_loop_mc.dat] $time [list $vddi $oaob]
    write_meta [file join $dir meta.txt] [list g $g tcheck 20e-6]
    return tune_loop_mc.dat
}

# Check the figures of a settled point
set dir [folder loop-settled]
record_loop $dir 206e-6
set result [post tune_loop_mc $dir]
near "tune_loop_mc: G 3% high" $result g_error_pct 3.0 0.001
near "tune_loop_mc: offset -12.3 mV" $result oa_ob_mv -12.3 0.001
near "tune_loop_mc: rail 1.95 V" $result vddi_v 1.95 1e-6
near "tune_loop_mc: no rail drift" $result vddi_drift_mv 0.0 1e-6

# Check G below target and a small drift that passes
set dir [folder loop-low]
record_loop $dir 194e-6 vddi {t {expr {1.95 + 2.5 * $t}}}
set result [post tune_loop_mc $dir]
near "tune_loop_mc: G 3% low" $result g_error_pct -3.0 0.001
near "tune_loop_mc: 0.05 mV rail drift" $result vddi_drift_mv 0.05 0.001

# Refuse a drifting point, rising or falling, on either signal
foreach {label signal shape} {
    "rail rising" vddi {t {expr {1.95 + 10 * $t}}}
    "rail falling" vddi {t {expr {1.95 - 10 * $t}}}
    "offset rising" oaob {t {expr {-0.0123 + 10 * $t}}}
    "offset falling" oaob {t {expr {-0.0123 - 10 * $t}}}
} {
    set dir [folder loop-[string map {" " -} $label]]
    record_loop $dir 206e-6 $signal $shape
    refused "tune_loop_mc: $label 0.2 mV" [post tune_loop_mc $dir] {g_error_pct oa_ob_mv vddi_v}
}

# Check the drift is the whole swing, not the change end to end
set dir [folder loop-bump]
record_loop $dir 206e-6 vddi {t {expr {1.95 + 0.0002 * sin(acos(-1) * $t / 20e-6)}}}
refused "tune_loop_mc: 0.2 mV bump that returns" [post tune_loop_mc $dir] {g_error_pct}

# Refuse a G that is not positive
set dir [folder loop-negative]
record_loop $dir -206e-6
refused "tune_loop_mc: negative G" [post tune_loop_mc $dir] {g_error_pct}

# Refuse a hold shorter than tcheck
set dir [folder loop-shorthold]
record_loop $dir 206e-6
write_meta [file join $dir meta.txt] {g 206e-6 tcheck 40e-6}
refused "tune_loop_mc: record shorter than the hold" [post tune_loop_mc $dir]

proc good {dir} {
    record_loop $dir 206e-6
}
input_faults tune_loop_mc good 0
