# Cutoff and gain from ac.tcl

# Write a sweep of a magnitude function
proc sweep {dir fnom magnitude {start 1e4} {stop 1e9}} {
    set freq [logsweep $start $stop 40]
    write_table [file join $dir ac.dat] $freq [list [lmap f $freq {apply $magnitude $f}]]
    write_meta [file join $dir meta.txt] [list fnom $fnom]
    return ac.dat
}

# Check two real poles at 20 MHz, -3 dB at 0.6436 of the pole
set dir [folder ac-twopole]
sweep $dir 10e6 {f {expr {0.5 / (1 + ($f / 20e6) ** 2)}}}
set result [post ac $dir]
set fc [expr {20 * sqrt(sqrt(2) - 1)}]
near "ac: two-pole cutoff" $result fc_mhz $fc 0.02
near "ac: two-pole error above fnom" $result fc_error_pct [expr {100 * ($fc - 10) / 10}] 0.1
near "ac: two-pole gain 0.5" $result dc_gain_db [expr {20 * log10(0.5)}] 0.01

# Check the shape at fc/2, where (f / 20 MHz)^2 is (sqrt(2) - 1) / 4
set half [expr {-20 * log10(1 + (sqrt(2) - 1) / 4)}]
near "ac: two-pole gain at fc/2" $result gain_half_fc_db $half 0.005
near "ac: two-pole deviation at fc/2" $result deviation_half_fc_db [expr {$half + 10 * log10(1 + 0.5 ** 8)}] 0.005
near "ac: two-pole no peaking" $result peaking_db 0.0 0

# Check a fourth-order Butterworth below fnom
set dir [folder ac-butterworth]
sweep $dir 40e6 {f {expr {2.0 / sqrt(1 + ($f / 36e6) ** 8)}}}
set result [post ac $dir]
near "ac: Butterworth cutoff" $result fc_mhz 36.0 0.05
near "ac: Butterworth error below fnom" $result fc_error_pct -10.0 0.15
near "ac: Butterworth gain 2" $result dc_gain_db [expr {20 * log10(2.0)}] 0.01
near "ac: Butterworth gain at fc/2" $result gain_half_fc_db [expr {-10 * log10(1 + 0.5 ** 8)}] 0.002
near "ac: Butterworth no deviation at fc/2" $result deviation_half_fc_db 0.0 0.002
near "ac: Butterworth no peaking" $result peaking_db 0.0 0

# Check that a peak before the roll-off is passed over
set dir [folder ac-peaking]
sweep $dir 10e6 {f {
    set x [expr {$f / 10e6}]
    expr {1.0 / sqrt((1 - $x * $x) ** 2 + ($x / 2.0) ** 2)}
}}
set u [expr {(1.75 + sqrt(1.75 ** 2 + 4)) / 2}]
set result [post ac $dir]
near "ac: Q=2 peaking cutoff" $result fc_mhz [expr {10 * sqrt($u)}] 0.02

# Check the Q=2 peak, Q / sqrt(1 - 1/4Q^2), and the gain at fc/2
near "ac: Q=2 peaking" $result peaking_db [expr {20 * log10(2.0 / sqrt(1 - 1 / 16.0))}] 0.005
set x2 [expr {$u / 4}]
set half [expr {-10 * log10((1 - $x2) ** 2 + $x2 / 4)}]
near "ac: Q=2 gain at fc/2" $result gain_half_fc_db $half 0.01
near "ac: Q=2 deviation at fc/2" $result deviation_half_fc_db [expr {$half + 10 * log10(1 + 0.5 ** 8)}] 0.01

# Refuse a sweep that ends before the roll-off
set dir [folder ac-nocross]
sweep $dir 10e6 {f {expr {1.0 / sqrt(1 + ($f / 20e6) ** 8)}}} 1e4 15e6
set result [post ac $dir]
refused "ac: no crossing" $result {fc_mhz fc_error_pct gain_half_fc_db deviation_half_fc_db peaking_db}
near "ac: gain still printed without a crossing" $result dc_gain_db 0.0 0.01 -partial

# Refuse a sweep that starts near fnom
set dir [folder ac-latestart]
refused "ac: sweep starts above fnom/10" [post ac [sweep $dir 10e6 {f {expr {1.0 / sqrt(1 + ($f / 10e6) ** 8)}}} 3e6 1e9; set dir]]

# Refuse a sweep written twice into one file
set dir [folder ac-twice]
set freq [logsweep 1e4 1e9 10]
set mag [lmap f $freq {expr {1.0 / sqrt(1 + ($f / 10e6) ** 8)}}]
write_table [file join $dir ac.dat] [concat $freq $freq] [list [concat $mag $mag]]
write_meta [file join $dir meta.txt] {fnom 10e6}
refused "ac: two sweeps in one file" [post ac $dir]

proc good {dir} {
    sweep $dir 10e6 {f {expr {1.0 / sqrt(1 + ($f / 10e6) ** 8)}}}
}
input_faults ac good

# Take the folder from SIGNOFF_DIR, the current folder, or the argument
set dir [folder ac-where]
good $dir
set other [folder ac-elsewhere]
sweep $other 40e6 {f {expr {1.0 / sqrt(1 + ($f / 30e6) ** 8)}}}
set ::env(SIGNOFF_DIR) $dir
near "ac: SIGNOFF_DIR wins over the argument" [post ac $other] fc_mhz 10.0 0.01
unset ::env(SIGNOFF_DIR)
set here [pwd]
cd $dir
near "ac: current folder wins over the argument" [post ac $other] fc_mhz 10.0 0.01
cd $here
near "ac: argument when the current folder has no data" [post ac $other] fc_mhz 30.0 0.05
