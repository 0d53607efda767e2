# Filter cutoff and gain from an ac sweep

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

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

    # Find the first half-power crossing
    measure::figure fc_mhz {
        set level [expr {$dc - 10 * log10(2)}]
        set down [lsearch -inline -index 1 [measure::crossings $logf $gain $level] down]
        if {$down eq ""} {
            measure::fail "no crossing of [format %.2f $level] dB up to [lindex $freq end] Hz"
        }
        set fc [expr {10 ** [lindex $down 0]}]
        expr {$fc / 1e6}
    }
    measure::figure fc_error_pct -needs fc_mhz {
        expr {100 * ($fc - $fnom) / $fnom}
    }
    measure::figure dc_gain_db {
        set dc
    }
}
