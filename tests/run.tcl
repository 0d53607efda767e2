#!/usr/bin/env tclsh
# Measurement test runner

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join /tmp measure-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
unset -nocomplain env(SIGNOFF_DIR)
cd $scratch

set passed 0
set failed 0

proc record {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts [format "  ok    %s%s" $name [expr {$detail eq "" ? "" : " ($detail)"}]]
    } else {
        incr failed
        puts [format "  FAIL  %s: %s" $name $detail]
    }
    flush stdout
}

# Define helpers shared by every test file
set helpers {
    set cases [file join $root tests cases]

    # Make a case folder with a settled operating point record and the
    # simulator log of a plain operating point
    proc folder {name} {
        global scratch
        set dir [file join $scratch $name]
        file delete -force $dir
        file mkdir $dir
        write_opcheck $dir
        write_file [file join $dir run.log] "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        return $dir
    }

    proc write_file {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Rewrite the middle line of a data file, edit being a script on its words
    proc edit_middle_line {path edit} {
        set channel [open $path r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        set middle [expr {[llength $lines] / 2}]
        set words [regexp -all -inline {\S+} [lindex $lines $middle]]
        lset lines $middle [join [eval $edit] " "]
        write_file $path "[join $lines \n]\n"
    }

    # Write vectors in wrdata layout, a scale column before each
    proc write_table {path scale vectors} {
        set lines {}
        for {set i 0} {$i < [llength $scale]} {incr i} {
            set line ""
            set x [lindex $scale $i]
            foreach vector $vectors {
                append line [format " % .8e % .8e" $x [lindex $vector $i]]
            }
            lappend lines $line
        }
        write_file $path "[join $lines \n]\n"
    }

    proc write_meta {path pairs} {
        set text ""
        foreach {key value} $pairs {
            append text "$key [format %.6E $value]\n"
        }
        write_file $path $text
    }

    # Write the operating point check, 1.95 V on VDDI and a 40 mV offset on
    # OA - OB, each plus a drift given as a function of time
    proc write_opcheck {dir {vddi {t {expr {0.0}}}} {oaob {t {expr {0.0}}}} {stop 10e-6}} {
        set time [timesweep $stop 0.2e-6]
        set columns [list \
            [lmap t $time {expr {1.95 + [apply $vddi $t]}}] \
            [lmap t $time {expr {0.04 + [apply $oaob $t]}}]]
        write_table [file join $dir opcheck.dat] $time $columns
    }

    proc logsweep {start stop perdecade} {
        set count [expr {int(round(log10($stop / $start) * $perdecade))}]
        set result {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend result [expr {$start * 10 ** (log10($stop / $start) * $i / $count)}]
        }
        return $result
    }

    # Real and imaginary part of a lowpass biquad's response at f
    proc lowpass {f f0 q gain} {
        set x [expr {$f / $f0}]
        set a [expr {1 - $x * $x}]
        set b [expr {$x / $q}]
        set power [expr {$a * $a + $b * $b}]
        list [expr {$gain * $a / $power}] [expr {-$gain * $b / $power}]
    }

    # Uneven time steps, as a simulator takes them
    proc timesweep {stop step} {
        set result {0.0}
        set t 0.0
        set k 0
        while {$t < $stop} {
            set t [expr {min($stop, $t + $step * (0.55 + 0.45 * sin(0.7 * $k) ** 2))}]
            lappend result $t
            incr k
        }
        return $result
    }

    # Run a post script on a folder
    proc post {name dir} {
        global root scratch
        set script [file join $root benches post $name.tcl]
        set errors [file join $scratch stderr.txt]
        set channel [open |[list [info nameofexecutable] $script $dir 2> $errors] r]
        set out [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
        set channel [open $errors r]
        set err [read $channel]
        close $channel
        set figures {}
        set stray {}
        foreach line [split [string trim $out] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                dict set figures $key $value
            } elseif {$line ne ""} {
                lappend stray $line
            }
        }
        dict create status $status figures $figures stderr [string trim $err] stray $stray
    }

    # Check a figure against a known value
    #
    # With -partial the script may fail on other figures.
    proc near {title result figure expected tolerance {mode full}} {
        set figures [dict get $result figures]
        if {[dict get $result status] != 0 && $mode ne "-partial"} {
            record 0 $title "exit [dict get $result status]: [dict get $result stderr]"
        } elseif {[llength [dict get $result stray]] > 0} {
            record 0 $title "stray output: [lindex [dict get $result stray] 0]"
        } elseif {![dict exists $figures $figure]} {
            record 0 $title "$figure not printed"
        } else {
            set value [dict get $figures $figure]
            set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
            record $ok $title "$figure = $value, expected $expected +- $tolerance"
        }
    }

    # Check a failure: non-zero exit, a message, and none of the named figures
    #
    # With no names given, no figure at all may be printed.
    proc refused {title result {figures {}}} {
        set printed [dict keys [dict get $result figures]]
        set leaked $printed
        if {[llength $figures] > 0} {
            set leaked [lmap name $figures {
                if {$name ni $printed} continue
                set name
            }]
        }
        if {[dict get $result status] == 0} {
            record 0 $title "exit status 0"
        } elseif {[dict get $result stderr] eq ""} {
            record 0 $title "no message on stderr"
        } elseif {[llength $leaked] > 0} {
            record 0 $title "printed [join $leaked {, }] anyway"
        } else {
            record 1 $title [lindex [split [dict get $result stderr] \n] 0]
        }
    }

    # Run the shared input faults on a good case
    #
    # make writes a good case into a folder and returns the data file name.
    # Pass settled 0 for a script that judges no operating point.
    proc input_faults {name make {settled 1}} {
        if {$settled} {
            set dir [folder $name-nocheck]
            $make $dir
            file delete [file join $dir opcheck.dat]
            refused "$name: missing opcheck.dat" [post $name $dir]

            foreach {fault vddi oaob} {
                "VDDI drifting" {t {expr {-0.15e-3 * $t / 10e-6}}} {t {expr {0.0}}}
                "OA - OB drifting" {t {expr {0.0}}} {t {expr {0.15e-3 * $t / 10e-6}}}
            } {
                set dir [folder $name-[string map {" " -} $fault]]
                $make $dir
                write_opcheck $dir $vddi $oaob
                refused "$name: $fault" [post $name $dir]
            }
        }

        set dir [folder $name-missing]
        set data [$make $dir]
        file delete [file join $dir $data]
        refused "$name: missing $data" [post $name $dir]

        set dir [folder $name-empty]
        write_file [file join $dir [$make $dir]] ""
        refused "$name: empty data file" [post $name $dir]

        foreach {fault edit} {
            "garbled line" {lreplace $words end end}
            "non-number" {lreplace $words end end nan}
            "text in a column" {lreplace $words 1 1 1.0e-3V}
        } {
            set dir [folder $name-[string map {" " -} $fault]]
            edit_middle_line [file join $dir [$make $dir]] $edit
            refused "$name: $fault" [post $name $dir]
        }

        set dir [folder $name-short]
        set path [file join $dir [$make $dir]]
        set channel [open $path r]
        set first [lindex [split [read $channel] \n] 0]
        close $channel
        write_file $path "$first\n"
        refused "$name: one point" [post $name $dir]

        # Skip the meta faults for a script that reads no meta.txt
        set dir [folder $name-nometa]
        $make $dir
        if {![file exists [file join $dir meta.txt]]} {
            return
        }
        file delete [file join $dir meta.txt]
        refused "$name: missing meta.txt" [post $name $dir]

        set dir [folder $name-metakey]
        $make $dir
        set channel [open [file join $dir meta.txt] r]
        set lines [lrange [split [string trim [read $channel]] \n] 1 end]
        close $channel
        write_file [file join $dir meta.txt] "[join $lines \n]\n"
        refused "$name: meta key missing" [post $name $dir]
    }
}

# Run every test file in its own interpreter
set start [clock milliseconds]
foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts [file tail $test]
    flush stdout
    set begun [clock milliseconds]
    set child [interp create]
    $child alias record record
    $child eval [list set root $root]
    $child eval [list set scratch $scratch]
    $child eval $helpers
    if {[catch {$child eval [list source $test]} message]} {
        record 0 [file tail $test] "stopped: $message"
    }
    interp delete $child
    puts [format "  %.1f s" [expr {([clock milliseconds] - $begun) / 1000.0}]]
}

# Keep the inputs of a failed run for a look
cd /tmp
if {$failed == 0} {
    file delete -force $scratch
} else {
    puts "inputs kept in $scratch"
}
puts [format "%.1f s in all" [expr {([clock milliseconds] - $start) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
