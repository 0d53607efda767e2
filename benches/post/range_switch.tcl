# Rail and output common mode after RANGE switches

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Largest excursion in a window from a level
proc excursion {xs ys start stop level} {
    set values [lindex [measure::clip $xs $ys $start $stop] 1]
    set peak 0.0
    foreach value $values {
        if {abs($value - $level) > abs($peak)} {
            set peak [expr {$value - $level}]
        }
    }
    return $peak
}

measure::main {
    set dir [measure::folder range_switch.dat]
    set meta [measure::meta [file join $dir meta.txt] {tramp tfirst tsecond tstop band_vddi band_cm tmax_settle}]
    dict with meta {}
    lassign [measure::table [file join $dir range_switch.dat] 2 10] time vddi vcm
    if {!($tramp < $tfirst && $tfirst < $tsecond && $tsecond < $tstop)} {
        measure::fail "switch times $tfirst and $tsecond are not in order between tramp $tramp and tstop $tstop"
    }
    if {$band_vddi <= 0 || $band_cm <= 0} {
        measure::fail "bands $band_vddi and $band_cm must be positive"
    }
    set stop [lindex [measure::span $time $tramp $tstop "window"] 1]

    # Check the rail is steady before the first switch
    set steady [expr {$tfirst - 0.1 * ($tfirst - $tramp)}]
    set before [lindex [measure::clip $time $vddi $steady $tfirst] 1]
    set swing [expr {[measure::extreme $before max] - [measure::extreme $before min]}]
    if {$swing > $band_vddi} {
        measure::fail "VDDI still moves [format %.3g [expr {$swing * 1e3}]] mV before the first switch"
    }

    # Measure each switch against the level just before it
    set settle {}
    foreach {switch start end} [list first $tfirst $tsecond second $tsecond $stop] {
        set lead [expr {$start - 0.05 * ($start - $tramp)}]
        foreach {signal values band} [list vddi $vddi $band_vddi cm $vcm $band_cm] {
            set level [measure::average $time $values $lead $start]
            measure::figure ${signal}_peak_${switch}_mv {
                expr {[excursion $time $values $start $end $level] * 1e3}
            }
            set name ${signal}_settle_${switch}_us
            dict set settle $name [expr {$end - $start}]
            measure::figure $name {
                set final [measure::average $time $values [expr {$end - 0.05 * ($end - $start)}] $end]
                set entry [measure::settle $time $values $start $end $final $band]
                dict set settle $name [expr {$entry - $start}]
                expr {($entry - $start) * 1e6}
            }
        }
    }

    # Judge both switches
    #
    # A settling time that could not be found counts as too slow only when
    # the last tenth of its window, where settling is judged, lies past
    # tmax_settle.
    measure::figure settled {
        set result 1
        dict for {name seconds} $settle {
            if {$name ni $measure::failed} {
                if {$seconds > $tmax_settle} {
                    set result 0
                }
            } elseif {0.9 * $seconds >= $tmax_settle} {
                set result 0
            } else {
                measure::fail "$name not found and its window ends before tmax_settle"
            }
        }
        set result
    }
}
