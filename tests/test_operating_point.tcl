# Operating point check, through power.tcl

# Write a flat supply current and an operating point record
#
# vddi and oaob give each drift as a function of time, stop the length of
# the record.
proc case {name args} {
    array set option {vddi {t {expr {0.0}}} oaob {t {expr {0.0}}} stop 10e-6}
    array set option $args
    set dir [folder operating-point-$name]
    set time [timesweep 3e-6 2e-9]
    write_table [file join $dir power.dat] $time [list [lmap t $time {expr {1e-3}}]]
    write_meta [file join $dir meta.txt] {vdd 3.3 iref 20e-6 tstart 1e-6 tstop 2e-6}
    write_opcheck $dir $option(vddi) $option(oaob) $option(stop)
    return $dir
}

# Pass a flat record with its 40 mV offset on OA - OB
set result [post power [case flat]]
near "operating point: flat VDDI" $result op_drift_vddi_mv 0.0 1e-6
near "operating point: flat OA - OB, offset not judged" $result op_drift_oaob_mv 0.0 1e-6
near "operating point: figures follow a settled point" $result power_mw [expr {1.02 * 3.3}] 0.001

# Pass a large offset on OA - OB
set result [post power [case offset oaob {t {expr {0.06}}}]]
near "operating point: 100 mV offset not judged" $result op_drift_oaob_mv 0.0 1e-6

# Pass drifts under 0.1 mV and print them
set result [post power [case small vddi {t {expr {0.08e-3 * $t / 10e-6}}} oaob {t {expr {-0.06e-3 * $t / 10e-6}}}]]
near "operating point: VDDI drift 0.08 mV" $result op_drift_vddi_mv 0.08 1e-4
near "operating point: OA - OB drift 0.06 mV" $result op_drift_oaob_mv 0.06 1e-4

# Refuse drifts of 0.1 mV or more, in either direction
refused "operating point: VDDI falls 0.12 mV" \
    [post power [case vddi-falls vddi {t {expr {-0.12e-3 * $t / 10e-6}}}]]
refused "operating point: OA - OB rises 0.12 mV" \
    [post power [case oaob-rises oaob {t {expr {0.12e-3 * $t / 10e-6}}}]]
refused "operating point: OA - OB falls 0.12 mV" \
    [post power [case oaob-falls oaob {t {expr {-0.12e-3 * $t / 10e-6}}}]]

# Refuse a loop still recovering, 0.45 mV off in OA - OB with a 14 us time
# constant, as from a transient operating point that stopped too early
refused "operating point: loop still recovering" [post power [case recovering \
    vddi {t {expr {0.6e-3 * (1 - exp(-$t / 14e-6))}}} \
    oaob {t {expr {-0.45e-3 * (1 - exp(-$t / 14e-6))}}}]]

# Refuse an excursion that returns to the start
refused "operating point: excursion of 0.2 mV mid-window" [post power [case excursion \
    vddi {t {expr {0.2e-3 * max(0.0, 1 - abs($t - 5e-6) / 1e-6)}}}]]

# Refuse a record shorter than the check window
refused "operating point: 5 us record" [post power [case short stop 5e-6]]

# Count transient operating points in the log, and judge such a point by its drift
set dir [case fallback]
write_file [file join $dir run.log] [join {
    "Note: Starting dynamic gmin stepping"
    "Note: Dynamic gmin stepping completed"
    "Warning: source stepping failed"
    "Note: Transient op started"
    "Note: Transient op finished successfully"
} \n]
set result [post power $dir]
near "operating point: one transient operating point counted" $result op_fallbacks 1 0
near "operating point: settled fallback keeps its figures" $result power_mw [expr {1.02 * 3.3}] 0.001
near "operating point: no fallback counted in a clean run" [post power [case clean]] op_fallbacks 0 0

set dir [case nolog]
file delete [file join $dir run.log]
refused "operating point: missing run.log" [post power $dir]

# Refuse missing and garbled records
set dir [case missing]
file delete [file join $dir opcheck.dat]
refused "operating point: missing record" [post power $dir]

set dir [case empty]
write_file [file join $dir opcheck.dat] ""
refused "operating point: empty record" [post power $dir]

foreach {fault edit} {
    "garbled line" {lreplace $words end end}
    "non-number" {lreplace $words end end nan}
    "text in a column" {lreplace $words 1 1 1.95V}
} {
    set dir [case [string map {" " -} $fault]]
    edit_middle_line [file join $dir opcheck.dat] $edit
    refused "operating point: $fault" [post power $dir]
}

set dir [case one-vector]
set channel [open [file join $dir opcheck.dat] r]
set lines [split [string trimright [read $channel]] \n]
close $channel
write_file [file join $dir opcheck.dat] "[join [lmap line $lines {lrange $line 0 1}] \n]\n"
refused "operating point: VDDI alone" [post power $dir]
