#!/usr/bin/env tclsh
# Figure tables of a swept recorded run

set corners {}
set sweep ""
set wanted {}
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -corners {set corners [lindex $argv 1]}
        -sweep {set sweep [lindex $argv 1]}
        -figures {set wanted [lindex $argv 1]}
        default {
            puts stderr "sweep: unknown option [lindex $argv 0]"
            exit 2
        }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1 || $sweep eq "" || [llength $wanted] == 0} {
    puts stderr "usage: tclsh tools/sweep.tcl ?-corners {CORNER ...}? -sweep PARAM -figures {NAME ...} FOLDER"
    exit 2
}
set folder [lindex $argv 0]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

# Find the runs that signoff sim reported as failed in its log
set failed {}
set log [file normalize $folder].log
if {[file exists $log]} {
    set channel [open $log r]
    foreach {-> run} [regexp -all -inline {/spec/[^/\s]+/([^/\s]+)/(?:run|post)\.log} [read $channel]] {
        lappend failed $run
    }
    close $channel
}

# Split each run into its row and its swept value
set runs [glob -nocomplain -types d -directory [file join $folder spec] */*]
if {[llength $runs] == 0} {
    puts stderr "sweep: no runs under $folder/spec"
    exit 1
}
set table {}
set values {}
foreach run $runs {
    set name [file tail $run]
    if {![regexp "^(.*)_${sweep}_(\[^_\]+)\$" $name -> row value]} {
        puts stderr "sweep: run $name has no value of $sweep in its name"
        exit 1
    }
    if {$value ni $values} {
        lappend values $value
    }
    set found [figures [file join $run run.log]]
    set found [dict merge $found [figures [file join $run post.log]]]
    dict set table $row $value [dict create failed [expr {$name in $failed}] figures $found]
}
set values [lsort -real $values]
set rows [lmap key [lsort [lmap row [dict keys $table] {rank $row}]] {string range $key 5 end}]

# Print a table a figure, a row per corner and range, a column per value
set faults 0
foreach figure $wanted {
    puts "### $figure\n"
    puts "| Run | [join [lmap value $values {format "$sweep = %s" $value}] { | }] |"
    puts "|---[string repeat |--- [llength $values]]|"
    foreach row $rows {
        set cells {}
        foreach value $values {
            if {![dict exists $table $row $value]} {
                lappend cells "not run"
                incr faults
                continue
            }
            set run [dict get $table $row $value]
            set found [dict get $run figures]
            if {[dict exists $found $figure]} {
                set cell [format %.4g [lindex [dict get $found $figure] end]]
            } else {
                set cell "missing"
                incr faults
            }
            if {[dict get $run failed]} {
                append cell " (failed)"
                incr faults
            }
            lappend cells $cell
        }
        puts "| $row | [join $cells { | }] |"
    }
    puts ""
}
if {$faults > 0} {
    puts stderr "sweep: $faults failed runs or missing figures"
    exit 1
}
