#!/usr/bin/env tclsh
# Figure tables of recorded runs

set corners {}
if {[lindex $argv 0] eq "-corners"} {
    set corners [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/summary.tcl ?-corners {CORNER ...}? FOLDER ..."
    exit 2
}

# Keep figures as echo and the post scripts print them
source [file join [file dirname [file normalize [info script]]] figures.tcl]

# Find the runs that signoff sim reported as failed in its log
#
# signoff names a failed run's log in its message, and its figures may still
# be in the run folder.
proc failures {folder} {
    set failed {}
    set log [file normalize $folder].log
    if {![file exists $log]} {
        return $failed
    }
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        foreach {-> bench run} [regexp -all -inline {/spec/([^/\s]+)/([^/\s]+)/(?:run|post)\.log} $line] {
            lappend failed $bench/$run
        }
    }
    close $channel
    return $failed
}

# Collect every run of every bench
set benches {}
set failed {}
foreach folder $argv {
    set runs [glob -nocomplain -types d -directory [file join $folder spec] */*]
    if {[llength $runs] == 0} {
        puts stderr "$folder: no runs under $folder/spec"
        exit 1
    }
    lappend failed {*}[failures $folder]
    foreach run $runs {
        set bench [file tail [file dirname $run]]
        set values [figures [file join $run run.log]]
        dict for {name list} [figures [file join $run post.log]] {
            dict set values $name $list
        }
        dict set benches $bench [file tail $run] $values
    }
}

# Print one table a bench, a row per figure and a column per run
#
# A failed run, a run without figures, or a figure that some runs lack fails
# the summary.
set faults 0
foreach bench [lsort [dict keys $benches]] {
    set runs [lmap key [lsort [lmap run [dict keys [dict get $benches $bench]] {rank $run}]] {
        string range $key 5 end
    }]
    set names {}
    foreach run $runs {
        set values [dict get $benches $bench $run]
        if {[dict size $values] == 0} {
            puts stderr "$bench $run: no figures, see its run.log and post.log"
            incr faults
        }
        foreach name [dict keys $values] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set heads [lmap run $runs {
        if {"$bench/$run" in $failed} {
            incr faults
            puts stderr "$bench $run: failed in signoff sim, its figures are marked"
            set run "$run (failed)"
        }
        set run
    }]
    puts "### $bench\n"
    puts "| Figure | [join $heads { | }] |"
    puts "|---[string repeat |--- [llength $runs]]|"
    foreach name $names {
        set cells {}
        foreach run $runs {
            set values [dict get $benches $bench $run]
            if {[dict exists $values $name]} {
                lappend cells [join [lmap value [dict get $values $name] {format %.5g $value}] " / "]
            } else {
                lappend cells "missing"
                incr faults
            }
        }
        puts "| $name | [join $cells { | }] |"
    }
    puts ""
}
if {$faults > 0} {
    puts stderr "summary: $faults failed runs or missing figures"
    exit 1
}
