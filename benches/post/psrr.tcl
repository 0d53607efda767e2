# Supply rejection at one frequency

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder psrr.dat]
    set fpsrr [dict get [measure::meta [file join $dir meta.txt] fpsrr] fpsrr]
    lassign [measure::table [file join $dir psrr.dat] 1 2] freq gain

    # Refuse an unsettled operating point
    measure::operating_point $dir

    # Interpolate the gain in dB over log frequency
    measure::figure psrr_db {
        if {$fpsrr < [lindex $freq 0] || $fpsrr > [lindex $freq end]} {
            measure::fail "fpsrr $fpsrr Hz is outside the sweep [lindex $freq 0] .. [lindex $freq end] Hz"
        }
        set logf [measure::log10s $freq "frequency"]
        expr {-[measure::interp $logf [measure::db $gain "gain"] [expr {log10($fpsrr)}]]}
    }
}
