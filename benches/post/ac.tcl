# Filter cutoff, gain and passband shape from an ac sweep

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Find the largest value of ys within indices first .. last
#
# A peak between samples is taken from a parabola through the highest sample
# and its neighbours.
proc peak {xs ys first last} {
    set top $first
    for {set i $first} {$i <= $last} {incr i} {
        if {[lindex $ys $i] > [lindex $ys $top]} {
            set top $i
        }
    }
    set value [lindex $ys $top]
    if {$top == $first || $top == $last} {
        return $value
    }
    lassign [lrange $xs $top-1 $top+1] x0 x1 x2
    lassign [lrange $ys $top-1 $top+1] y0 y1 y2
    set u0 [expr {$x0 - $x1}]
    set u2 [expr {$x2 - $x1}]
    set curve [expr {(($y2 - $y1) / $u2 - ($y0 - $y1) / $u0) / ($u2 - $u0)}]
    if {$curve >= 0} {
        return $value
    }
    set slope [expr {($y2 - $y1) / $u2 - $curve * $u2}]
    expr {$y1 - $slope * $slope / (4 * $curve)}
}

measure::main {
    set dir [measure::folder ac.dat]
    set fnom [dict get [measure::meta [file join $dir meta.txt] fnom] fnom]
    lassign [measure::table [file join $dir ac.dat] 1 5] freq mag

    # Take the gain at the lowest frequency as the passband reference
    set logf [measure::log10s $freq "frequency"]
    set gain [measure::db $mag "|H|"]
    set dc [lindex $gain 0]
    if {[lindex $freq 0] > $fnom / 10} {
        measure::fail "sweep starts at [lindex $freq 0] Hz, above fnom/10, so the passband gain is not reached"
    }

    # Refuse an unsettled operating point
    measure::operating_point $dir

    # Find the first half-power crossing
    measure::figure fc_mhz {
        lassign [measure::cutoff $freq $gain] fc after
        expr {$fc / 1e6}
    }
    measure::figure fc_error_pct -needs fc_mhz {
        expr {100 * ($fc - $fnom) / $fnom}
    }
    measure::figure dc_gain_db {
        set dc
    }

    # Judge the shape at half the measured cutoff, apart from the cutoff error
    measure::figure gain_half_fc_db -needs fc_mhz {
        set half [expr {[measure::interp $logf $gain [expr {log10($fc / 2)}]] - $dc}]
    }
    measure::figure deviation_half_fc_db -needs gain_half_fc_db {
        expr {$half - 20 * log10([lindex [measure::butterworth 4 0.5] 0])}
    }

    # Find the peaking below the crossing
    measure::figure peaking_db -needs fc_mhz {
        set last [expr {$after - 1}]
        expr {max(0.0, [peak $logf $gain 0 $last] - $dc)}
    }
}
