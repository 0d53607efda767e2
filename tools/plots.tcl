#!/usr/bin/env tclsh
# Datasheet plots
#
# Usage: tclsh tools/plots.tcl RUN RECORDS OUT
# RUN is the spec folder of a whole signoff run of signoff/filter.toml,
# RECORDS the folder of the recorded runs (make hd-sweep, overload,
# range-switch, model-records), OUT the folder for the PNG files. Any missing
# run folder or data file stops the script with an error.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plots.tcl RUN RECORDS OUT"
    exit 2
}
lassign $argv run records out
set work [file join build plots]
file mkdir $work $out

set corners {tt ss_cold ss_hot ff_hot ff_cold}
set ranges {0 1}
set range_name {0 "10 MHz range" 1 "40 MHz range"}

# Find the folder of one nominal run, whatever the printed form of range40
# and mid; a run of MID low may carry mid in its name or not
proc run_folder {root bench corner range {mid 0}} {
    set prefixes [list ${corner}_mid_${mid}_ ${corner}_mid_$mid.0_]
    if {$mid == 0} {
        lappend prefixes ${corner}_
    }
    foreach prefix $prefixes {
        foreach form [list $range $range.0] {
            set dir [file join $root $bench ${prefix}range40_$form]
            if {[file isdirectory $dir]} {
                return $dir
            }
        }
    }
    measure::fail "no run folder of $bench at $corner range40=$range mid=$mid under $root"
}

# Write columns as a gnuplot data file
proc write_data {path columns} {
    set channel [open $path w]
    foreach row [lmap index [lsearch -all [lindex $columns 0] *] {
        lmap column $columns {lindex $column $index}
    }] {
        puts $channel [join $row " "]
    }
    close $channel
}

# Run gnuplot on a script, with the common terminal settings first
proc gnuplot {png script} {
    set full "set terminal pngcairo size 640,420 font 'DejaVu Sans,9'\n"
    append full "set output '$png'\nset termoption noenhanced\nset grid\nset key inside right top\n$script\n"
    if {[catch {exec gnuplot << $full} message]} {
        measure::fail "gnuplot for $png: $message"
    }
    puts "plot $png"
}

# Join plot clauses of one panel
proc plot_line {clauses} {
    return "plot [join $clauses {, }]"
}

# Two panels against frequency, one a range, a line a corner. read is a
# command that takes a corner and a range and returns the lists {freq values}.
proc plot_ranges {name axes read} {
    global work out corners ranges range_name
    set script "set multiplot layout 1,2\nset logscale x\nset format x '%.0s%c'\nset xlabel 'Frequency (Hz)'\n$axes"
    foreach range $ranges {
        set clauses {}
        foreach corner $corners {
            set data [file join $work ${name}_${corner}_$range.dat]
            write_data $data [{*}$read $corner $range]
            lappend clauses "'$data' using 1:2 with lines title '$corner'"
        }
        append script "set title '[dict get $range_name $range]'\n"
        append script "[plot_line $clauses]\n"
        if {$range == 0} {
            append script "unset key\n"
        }
    }
    gnuplot [file join $out $name.png] $script
}

# Response of the whole filter at every corner, both ranges, from the
# model bench's ac runs
proc response_curve {corner range} {
    global run
    set dir [file join [run_folder $run model $corner $range] [expr {$range ? "setting40" : "setting10"}]]
    lassign [measure::table [file join $dir ac.dat] 1 5] freq magnitude
    list $freq [measure::db $magnitude "|H|"]
}

# Response of the four settings at tt, from the model bench's ac runs
proc plot_settings {} {
    global run work out
    set clauses {}
    foreach {range mid tag title} {0 0 10 "10 MHz" 0 1 20l "20 MHz, low power" 1 1 20n "20 MHz, low noise" 1 0 40 "40 MHz"} {
        set dir [file join [run_folder $run model tt $range $mid] setting$tag]
        lassign [measure::table [file join $dir ac.dat] 1 5] freq magnitude
        set data [file join $work settings_$tag.dat]
        write_data $data [list $freq [measure::db $magnitude "|H|"]]
        lappend clauses "'$data' using 1:2 with lines title '$title'"
    }
    set script "set logscale x\nset format x '%.0s%c'\nset xlabel 'Frequency (Hz)'\nset ylabel 'Gain (dB)'\n"
    append script "set yrange \[-60:5\]\nset key inside left bottom\n[plot_line $clauses]\n"
    gnuplot [file join $out settings.png] $script
}

proc plot_response {} {
    plot_ranges response "set ylabel 'Gain (dB)'\nset yrange \[-60:5\]\n" response_curve
}

# Output noise density at every corner, both ranges
proc noise_curve {corner range} {
    global run
    set dir [run_folder $run noise $corner $range]
    lassign [measure::table [file join $dir noise.dat] 1 5] freq density
    list $freq [lmap v $density {expr {$v * 1e9}}]
}

proc plot_noise {} {
    plot_ranges noise "set ylabel 'Output noise (nV/sqrt(Hz), differential)'\n" noise_curve
}

# Tuning loop gain and phase at every corner, 10 MHz range
proc plot_loop {} {
    global run work out corners
    set pi [expr {acos(-1)}]
    set magnitude_clauses {}
    set phase_clauses {}
    foreach corner $corners {
        set dir [run_folder $run loop $corner 0]
        lassign [measure::table [file join $dir loop.dat] 4 5] freq tvre tvim tire tiim

        # Combine the two injections as the loop bench's post does
        lassign [measure::loop_gain $tvre $tvim $tire $tiim] re im
        set magnitude [measure::db [lmap x $re y $im {expr {hypot($x, $y)}}] "|T|"]
        set phase [lmap p [measure::unwrap $re $im] {expr {$p * 180 / $pi}}]
        set data [file join $work loop_$corner.dat]
        write_data $data [list $freq $magnitude $phase]
        lappend magnitude_clauses "'$data' using 1:2 with lines title '$corner'"
        lappend phase_clauses "'$data' using 1:3 with lines title '$corner'"
    }
    set script "set multiplot layout 2,1\nset logscale x\nset format x '%.0s%c'\nset xrange \[10:1e8\]\n"
    append script "set ylabel 'Loop gain (dB)'\nset yrange \[-40:*\]\n[plot_line $magnitude_clauses]\n"
    append script "unset key\nset xlabel 'Frequency (Hz)'\nset ylabel 'Phase (deg)'\nset yrange \[*:*\]\n"
    append script "[plot_line $phase_clauses]\n"
    gnuplot [file join $out loop.png] $script
}

# Start-up of the rail from a 1 us supply ramp, every corner, 10 MHz range
proc plot_startup {} {
    global run work out corners
    set clauses {}
    foreach corner $corners {
        set dir [run_folder $run startup $corner 0]
        lassign [measure::table [file join $dir startup.dat] 4 5] time vddi
        set data [file join $work startup_$corner.dat]
        write_data $data [list [lmap t $time {expr {$t * 1e6}}] $vddi]
        lappend clauses "'$data' using 1:2 with lines title '$corner'"
    }
    set script "set xlabel 'Time (us)'\nset ylabel 'VDDI (V)'\nset xrange \[0:20\]\n[plot_line $clauses]\n"
    gnuplot [file join $out startup.png] $script
}

# VDDI after PD falls, every corner, 10 MHz range
proc plot_wake {} {
    global run work out corners
    set clauses {}
    foreach corner $corners {
        set dir [run_folder $run pd $corner 0]
        set meta [measure::meta [file join $dir meta.txt] {toff tedge}]
        set fall [expr {[dict get $meta toff] + [dict get $meta tedge] / 2}]
        lassign [measure::table [file join $dir pd.dat] 5 10] time vddi
        set data [file join $work wake_$corner.dat]
        write_data $data [list [lmap t $time {expr {($t - $fall) * 1e6}}] $vddi]
        lappend clauses "'$data' using 1:2 with lines title '$corner'"
    }
    set script "set xlabel 'Time after PD falls (us)'\nset ylabel 'VDDI (V)'\nset xrange \[-1:15\]\n"
    append script "set key inside right bottom\n[plot_line $clauses]\n"
    gnuplot [file join $out wake.png] $script
}

# RANGE switched to 10 MHz and back while running
proc plot_range_switch {} {
    global records work out
    set root [file join $records range_switch spec]
    set vddi_clauses {}
    set cm_clauses {}
    foreach corner {ss_cold ss_hot ff_cold} {
        set dir [run_folder $root range_switch $corner 1]
        lassign [measure::table [file join $dir range_switch.dat] 2 5] time vddi vcm
        set data [file join $work range_switch_$corner.dat]
        write_data $data [list [lmap t $time {expr {$t * 1e6}}] $vddi $vcm]
        lappend vddi_clauses "'$data' using 1:2 with lines title '$corner'"
        lappend cm_clauses "'$data' using 1:3 with lines title '$corner'"
    }
    set script "set multiplot layout 2,1\nset xrange \[140:330\]\nset ylabel 'VDDI (V)'\n"
    append script "[plot_line $vddi_clauses]\nunset key\nset xlabel 'Time (us)'\n"
    append script "set ylabel 'Output CM (V)'\n[plot_line $cm_clauses]\n"
    gnuplot [file join $out range_switch.png] $script
}

# Figure printed by a run's post script
proc figure {dir name} {
    set found [regexp -line -inline "^$name = (\\S+)\$" [measure::slurp [file join $dir post.log]]]
    if {[llength $found] == 0} {
        measure::fail "[file join $dir post.log]: no value of $name"
    }
    return [measure::number [lindex $found 1] "$dir: $name"]
}

# HD3 and HD2 against the output swing (make hd-sweep)
proc plot_harmonics {} {
    global records work out
    set root [file join $records hd_sweep spec hd_sweep]
    set hd3_clauses {}
    set hd2_clauses {}
    foreach corner {tt ss_cold ff_cold} {
        foreach range {0 1} {
            set swings {}
            set hd3 {}
            set hd2 {}
            foreach swing {0.1 0.2 0.3 0.4 0.5 0.6} {
                set dir [file join $root ${corner}_range40_$range.0_vout_pp_$swing]
                if {![file isdirectory $dir]} {
                    measure::fail "no hd-sweep run at $corner range40=$range vout_pp=$swing"
                }
                lappend swings [expr {$swing * 1000}]
                lappend hd3 [figure $dir hd3_dbc]
                lappend hd2 [figure $dir hd2_dbc]
            }
            set data [file join $work harmonics_${corner}_$range.dat]
            write_data $data [list $swings $hd3 $hd2]
            set title "$corner, [expr {$range ? 40 : 10}] MHz"
            lappend hd3_clauses "'$data' using 1:2 with linespoints title '$title'"
            lappend hd2_clauses "'$data' using 1:3 with linespoints title '$title'"
        }
    }
    set script "set multiplot layout 1,2\nset xlabel 'Output swing (mV pp differential)'\n"
    append script "set ylabel 'HD3 (dBc)'\nset title 'HD3'\nset key inside left top\n[plot_line $hd3_clauses]\n"
    append script "unset key\nset ylabel 'HD2 (dBc)'\nset title 'HD2, no mismatch'\n[plot_line $hd2_clauses]\n"
    gnuplot [file join $out harmonics.png] $script
}

# Output and rail during and after a 1.5 V pp input burst (make overload)
proc plot_overload {} {
    global records work out
    set root [file join $records overload spec]
    set output_clauses {}
    set rail_clauses {}
    foreach corner {tt ss_cold} {
        foreach range {0 1} {
            set dir [run_folder $root overload $corner $range]
            lassign [measure::table [file join $dir overload.dat] 3 5] time vout vcm vddi
            set rest [lindex $vddi 0]
            set data [file join $work overload_${corner}_$range.dat]
            write_data $data [list [lmap t $time {expr {$t * 1e6}}] $vout \
                [lmap v $vddi {expr {1e3 * ($v - $rest)}}]]
            set title "$corner, [expr {$range ? 40 : 10}] MHz"
            if {$range == 0} {
                lappend output_clauses "'$data' using 1:2 with lines title '$corner'"
            }
            lappend rail_clauses "'$data' using 1:3 with lines title '$title'"
        }
    }
    set script "set multiplot layout 2,1\nset xrange \[0:20\]\nset ylabel 'Output, 10 MHz range (V)'\n"
    append script "[plot_line $output_clauses]\nset xlabel 'Time (us)'\nset ylabel 'VDDI change (mV)'\n"
    append script "[plot_line $rail_clauses]\n"
    gnuplot [file join $out overload.png] $script
}

# Model's noise density against the transistors' .noise (make model-records)
proc plot_model_noise {} {
    global records out range_name
    set script "set multiplot layout 1,2\nset logscale x\nset format x '%.0s%c'\nset xlabel 'Frequency (Hz)'\n"
    append script "set ylabel 'Output noise (nV/sqrt(Hz))'\n"
    foreach range {0 1} {
        set data [file join $records model_tt model_noise_[expr {$range ? 40 : 10}].dat]
        measure::slurp $data
        append script "set title '[dict get $range_name $range], tt'\n"
        append script "plot '$data' using 1:(\$2*1e9) with lines title 'model', '$data' using 1:(\$3*1e9) with lines title 'transistors'\n"
        if {$range == 0} {
            append script "unset key\n"
        }
    }
    gnuplot [file join $out model_noise.png] $script
}

# Model's step response and group delay (make model-records)
proc plot_model_step {} {
    global records out
    set clauses_step {}
    set clauses_delay {}
    foreach range {10 40} {
        set step [file join $records model_tt step_$range.dat]
        set delay [file join $records model_tt group_delay_$range.dat]
        measure::slurp $step
        measure::slurp $delay
        lappend clauses_step "'$step' using (\$1*1e9):2 with lines title '$range MHz'"
        lappend clauses_delay "'$delay' using 1:(\$2*1e9) with lines title '$range MHz'"
    }
    set script "set multiplot layout 1,2\nset xlabel 'Time (ns)'\nset ylabel 'Differential output (V)'\n"
    append script "set title 'Step of 100 mV'\nset xrange \[0:200\]\nset key inside right bottom\n[plot_line $clauses_step]\n"
    append script "set title 'Group delay'\nset xrange \[*:*\]\nset logscale x\nset format x '%.0s%c'\n"
    append script "set xlabel 'Frequency (Hz)'\nset ylabel 'Group delay (ns)'\nset key inside left top\n[plot_line $clauses_delay]\n"
    gnuplot [file join $out model_step.png] $script
}

plot_response
plot_settings
plot_noise
plot_loop
plot_startup
plot_wake
plot_range_switch
plot_harmonics
plot_overload
plot_model_noise
plot_model_step
