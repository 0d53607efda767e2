# MIM capacitor area of the filter from its netlists
#
# Usage: tclsh tools/cap_area.tcl TOP NETLIST...
# Walks the hierarchy below subcircuit TOP and prints the cap_cmim area of
# every subcircuit that holds one, counted once for each instance, and the total.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

# Read every subcircuit: defaults and instance cards
proc read_netlists {paths} {
    set subckts {}
    foreach path $paths {
        set inside ""
        foreach line [read_deck $path] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set inside [lindex $words 1]
                set defaults {}
                foreach word [lrange $words 2 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
                        dict set defaults [string tolower $key] $text
                    }
                }
                dict set subckts $inside [dict create defaults $defaults cards {}]
            } elseif {$first eq ".ends"} {
                set inside ""
            } elseif {$inside ne "" && [string match {x*} $first]} {
                dict with subckts $inside {lappend cards $line}
            }
        }
    }
    return $subckts
}

# Add the MIM area below one instance, by subcircuit name
proc walk {subckts name params} {
    global area
    set values {}
    dict for {key text} [dict merge [dict get $subckts $name defaults] $params] {
        dict set values $key [spice_value $text {}]
    }
    foreach line [dict get $subckts $name cards] {
        lassign [parse_card $line] nets cell cardparams
        if {$cell eq "cap_cmim"} {
            set w [spice_value [dict get $cardparams w] $values]
            set l [spice_value [dict get $cardparams l] $values]
            set sum [expr {[dict exists $area $name] ? [dict get $area $name] : 0.0}]
            dict set area $name [expr {$sum + $w * $l * 1e12}]
        } elseif {[dict exists $subckts $cell]} {
            set inner {}
            dict for {key text} $cardparams {
                dict set inner $key [spice_value $text $values]
            }
            walk $subckts $cell $inner
        } elseif {$cell ni {sg13_hv_nmos sg13_hv_pmos rhigh cparasitic}} {
            error "$name: no netlist holds $cell, so its capacitors are not counted"
        }
    }
}

lassign $argv top
set subckts [read_netlists [lrange $argv 1 end]]
if {![dict exists $subckts $top]} {
    puts stderr "no subcircuit $top"
    exit 1
}
set area {}
walk $subckts $top {}
set total 0.0
foreach name [lsort [dict keys $area]] {
    puts [format "%-12s %8.0f um2" $name [dict get $area $name]]
    set total [expr {$total + [dict get $area $name]}]
}
puts [format "%-12s %8.0f um2" total $total]
