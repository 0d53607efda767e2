# Electrical characteristics table of the datasheet (tools/characteristics.tcl)

# Every bench and figure that the table reads, with the log it is read from
set figures {
    ac {post.log {fc_mhz dc_gain_db peaking_db}}
    noise {post.log vn_out_uv}
    hd3 {post.log {hd3_dbc hd2_dbc}}
    power {post.log power_mw}
    psrr {post.log psrr_db}
    function {post.log {passband_gain_db stop_rejection_db}}
    cmstep {post.log cm_settle_ns}
    loop {post.log {phase_margin_deg unity_khz}}
    startup {post.log settle_us}
    model {command.log fc_error_pct}
    pd {post.log {standby_ua wake_us}}
}

# Write a run folder: every figure is base at tt, base - 1 at ss_cold and
# base + 3 at a mismatch sample of tt, in both ranges
proc write_run {dir base} {
    global figures
    foreach {bench spec} $figures {
        lassign $spec log names
        foreach {corner sample value} [list tt "" $base ss_cold "" [expr {$base - 1}] tt _sample_2 [expr {$base + 3}]] {
            foreach range {0 1} {
                set folder [file join $dir $bench ${corner}_range40_$range$sample]
                file mkdir $folder
                set text "Note: not a figure\n"
                foreach name $names {
                    append text "$name = [expr {$value + $range * 10}]\n"
                }
                write_file [file join $folder $log] $text
            }
        }
    }

    # The 20 MHz settings of the cutoff, 20 more than the range
    foreach range {0 1} {
        set folder [file join $dir ac tt_mid_1.0_range40_$range]
        file mkdir $folder
        write_file [file join $folder post.log] "fc_mhz = [expr {$base + $range * 10 + 20}]\ndc_gain_db = 0\npeaking_db = 0\n"
    }
}

proc characteristics {dir out} {
    global root
    catch {exec [info nameofexecutable] [file join $root tools characteristics.tcl] $dir "test run" $out 2>@1} message
}

set dir [file join $scratch characteristics-good]
write_run $dir 5
set out [file join $scratch characteristics.rst]
set status [characteristics $dir $out]
record [expr {$status == 0}] "characteristics: complete run" "exit $status"
set text ""
if {[file exists $out]} {
    set channel [open $out r]
    set text [read $channel]
    close $channel
}

# Minimum 4 (ss_cold), typical 6.5 (mean of tt and its sample), maximum 8;
# 10 more in the 40 MHz range
foreach {title pattern} {
    "10 MHz cutoff row" {Cutoff frequency \(-3 dB\)\n     - 10 MHz\n     - 4\n     - 6.5\n     - 8\n     - MHz\n     - extracted}
    "40 MHz cutoff row" {Cutoff frequency \(-3 dB\)\n     - 40 MHz\n     - 14\n     - 16.5\n     - 18\n}
    "model row from command.log" {Model cutoff against the transistors\n     - 10 MHz\n     - 4\n     - 6.5\n     - 8\n     - %\n     - model}
    "run named in the table title" {list-table:: Electrical characteristics, test run}
    "20 MHz low-power cutoff row" {Cutoff frequency \(-3 dB\)\n     - 20 MHz, low power\n     - 25\n     - 25\n     - 25\n}
    "20 MHz low-noise cutoff row" {Cutoff frequency \(-3 dB\)\n     - 20 MHz, low noise\n     - 35\n     - 35\n     - 35\n}
    "10 MHz row without the 20 MHz runs" {Cutoff frequency \(-3 dB\)\n     - 10 MHz\n     - 4\n     - 6.5\n     - 8\n}
    "standby row" {Supply current in power-down, besides IREF\n     - 10 MHz\n     - 4\n     - 6.5\n     - 8\n     - uA}
} {
    record [regexp -- $pattern $text] "characteristics: $title" ""
}

# A figure missing from one folder, and a value that is not a number, must fail
set dir [file join $scratch characteristics-missing]
write_run $dir 5
write_file [file join $dir psrr ss_cold_range40_1 post.log] "psrr = 60\n"
set status [characteristics $dir [file join $scratch missing.rst]]
record [expr {$status != 0}] "characteristics: missing figure fails" "exit $status"

set dir [file join $scratch characteristics-garbled]
write_run $dir 5
write_file [file join $dir loop tt_range40_0 post.log] "phase_margin_deg = 7O.1\nunity_khz = 5\n"
set status [characteristics $dir [file join $scratch garbled.rst]]
record [expr {$status != 0}] "characteristics: garbled value fails" "exit $status"

# A bench with no run folders must fail
set dir [file join $scratch characteristics-nobench]
write_run $dir 5
file delete -force [file join $dir startup]
set status [characteristics $dir [file join $scratch nobench.rst]]
record [expr {$status != 0}] "characteristics: bench without folders fails" "exit $status"
