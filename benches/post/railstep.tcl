# Rail response to a load step

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder railstep.dat]
    set meta [measure::meta [file join $dir meta.txt] {tstep band}]
    dict with meta {}
    lassign [measure::table [file join $dir railstep.dat] 1 10] time vddi

    set final [measure::after_step $time $vddi $tstep $band]
    set stop [lindex $time end]

    # Average the rail over the last 5% before the step
    set start [lindex $time 0]
    if {$tstep <= $start} {
        measure::fail "no data before tstep $tstep"
    }
    set before [measure::average $time $vddi [expr {$tstep - 0.05 * ($tstep - $start)}] $tstep]

    # Find the largest excursion after the step
    lassign [measure::clip $time $vddi $tstep $stop] after values
    set peak 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i] - $before) > abs([lindex $values $peak] - $before)} {
            set peak $i
        }
    }
    set excursion [expr {[lindex $values $peak] - $final}]

    # Overshoot: the furthest swing past the final value on the other side
    set back 0.0
    foreach value [lrange $values $peak end] {
        set past [expr {($final - $value) * ($excursion > 0 ? 1 : -1)}]
        set back [expr {max($back, $past)}]
    }

    # Refuse an unsettled operating point
    measure::operating_point $dir

    measure::figure rail_step_mv {
        expr {abs([lindex $values $peak] - $before) * 1e3}
    }
    measure::figure rail_settle_us {
        expr {([measure::settle $time $vddi $tstep $stop $final $band] - $tstep) * 1e6}
    }
    measure::figure rail_overshoot_pct {
        if {$excursion == 0} {
            measure::fail "the rail does not move after the step"
        }
        expr {100 * $back / abs($excursion)}
    }
}
