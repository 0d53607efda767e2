# Integrated output noise

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Interpolate the density as a power law between points
proc density_at {freq density at} {
    set i [measure::bracket $freq $at]
    lassign [lrange $freq $i $i+1] fa fb
    lassign [lrange $density $i $i+1] da db
    if {$da <= 0 || $db <= 0 || $fa <= 0} {
        return [measure::interp $freq $density $at]
    }
    expr {$da * ($db / $da) ** (log($at / $fa) / log($fb / $fa))}
}

# Integrate the density squared between two frequencies
#
# Each interval is taken as a power law, which is exact for white and 1/f
# noise and needs no dense sweep on a log grid.
proc integral {freq density low high} {
    set fs [list $low]
    set ds [list [density_at $freq $density $low]]
    foreach f $freq d $density {
        if {$f > $low && $f < $high} {
            lappend fs $f
            lappend ds $d
        }
    }
    lappend fs $high
    lappend ds [density_at $freq $density $high]

    set total 0.0
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set fa [lindex $fs $i-1]
        set fb [lindex $fs $i]
        set sa [expr {[lindex $ds $i-1] ** 2}]
        set sb [expr {[lindex $ds $i] ** 2}]
        if {$sa <= 0 || $sb <= 0 || $fa <= 0} {
            set total [expr {$total + 0.5 * ($sa + $sb) * ($fb - $fa)}]
            continue
        }
        set ratio [expr {$fb / $fa}]
        set slope [expr {log($sb / $sa) / log($ratio)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $sa * $fa * log($ratio)}]
        } else {
            set total [expr {$total + $sa * $fa * ($ratio ** ($slope + 1) - 1) / ($slope + 1)}]
        }
    }
    return $total
}

measure::main {
    set dir [measure::folder noise.dat]
    set meta [measure::meta [file join $dir meta.txt] {fstart fstop}]
    dict with meta {}
    lassign [measure::table [file join $dir noise.dat] 1 3] freq density
    foreach value $density {
        if {$value < 0} {
            measure::fail "negative noise density $value"
        }
    }
    lassign [measure::span $freq $fstart $fstop "band"] low high

    # Refuse an unsettled operating point
    measure::operating_point $dir

    # Split at 1 MHz
    measure::figure vn_out_uv {
        expr {sqrt([integral $freq $density $low $high]) * 1e6}
    }
    measure::figure vn_below_1mhz_uv {
        if {$low >= 1e6} {
            measure::fail "band starts at $low Hz, not below 1 MHz"
        }
        expr {sqrt([integral $freq $density $low 1e6]) * 1e6}
    }
    measure::figure vn_above_1mhz_uv {
        if {$high <= 1e6} {
            measure::fail "band ends at $high Hz, not above 1 MHz"
        }
        expr {sqrt([integral $freq $density 1e6 $high]) * 1e6}
    }
}
