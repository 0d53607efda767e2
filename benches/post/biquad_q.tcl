# Biquad Q and w0 from an ac sweep

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    # Name the figures after the sweep's file, hq.dat or lq.dat
    set dir [measure::folder hq.dat]
    set found [lmap name {hq lq} {expr {[file exists [file join $dir $name.dat]] ? $name : [continue]}}]
    if {[llength $found] != 1} {
        measure::fail "$dir: expected one of hq.dat and lq.dat, found [llength $found]"
    }
    set prefix [lindex $found 0]
    lassign [measure::table [file join $dir $prefix.dat] 2 5] freq mag phase
    set logf [measure::log10s $freq "frequency"]
    measure::log10s $mag "|H|"
    set h0 [lindex $mag 0]

    # Take the DC phase as the multiple of 180 degrees nearest the first point
    set dc [expr {180.0 * round([lindex $phase 0] / 180.0)}]
    set turn [lmap value $phase {expr {$value - $dc}}]

    # Take w0 where the phase has turned by 90 degrees from DC
    measure::figure ${prefix}_w0_mhz {
        set cross [lsearch -inline -index 1 [measure::crossings $logf $turn -90] down]
        if {$cross eq ""} {
            measure::fail "the phase does not turn by 90 degrees up to [lindex $freq end] Hz"
        }
        set f0 [expr {10 ** [lindex $cross 0]}]
        if {[lindex $freq 0] > $f0 / 10} {
            measure::fail "sweep starts at [lindex $freq 0] Hz, above w0/10, so the DC gain is not reached"
        }
        expr {$f0 / 1e6}
    }

    # Q is the gain at w0 over the gain at DC
    measure::figure ${prefix}_q -needs ${prefix}_w0_mhz {
        expr {[measure::interp $logf $mag [lindex $cross 0]] / $h0}
    }

    # DC gain from the first point, a decade below w0
    measure::figure ${prefix}_gain_db -needs ${prefix}_w0_mhz {
        expr {20 * log10($h0)}
    }
}
