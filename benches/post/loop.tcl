# Phase margin of a loop gain

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder loop.dat]
    lassign [measure::table [file join $dir loop.dat] 4 5] freq tvre tvim tire tiim

    # Combine the voltage and current injection ratios (Middlebrook) and
    # unwrap the phase from the lowest frequency
    lassign [measure::loop_gain $tvre $tvim $tire $tiim] re im
    set phase [measure::unwrap $re $im]
    set pi [expr {acos(-1)}]
    set magnitude [measure::db [lmap x $re y $im {expr {hypot($x, $y)}}] "|T|"]
    set logf [measure::log10s $freq "frequency"]
    if {[lindex $re 0] <= 0} {
        measure::fail "T is not positive at [lindex $freq 0] Hz (phase [format %.1f [expr {[lindex $phase 0] * 180 / $pi}]] deg), check the loop sign or start lower"
    }
    if {[lindex $magnitude 0] <= 0} {
        measure::fail "|T| is below 1 at [lindex $freq 0] Hz, no crossing from above"
    }

    # Keep the worst margin over every unity crossing
    set crossings [measure::crossings $logf $magnitude 0.0]
    if {[llength $crossings] == 0} {
        measure::fail "|T| never falls to 1 up to [lindex $freq end] Hz"
    }
    set worst {}
    foreach crossing $crossings {
        set at [lindex $crossing 0]
        set margin [expr {180 + [measure::interp $logf $phase $at] * 180 / $pi}]
        if {[llength $worst] == 0 || $margin < [lindex $worst 0]} {
            set worst [list $margin [expr {10 ** $at}]]
        }
    }

    # Refuse an unsettled operating point
    measure::operating_point $dir

    measure::figure phase_margin_deg {
        lindex $worst 0
    }
    measure::figure unity_khz {
        expr {[lindex $worst 1] / 1e3}
    }
    measure::figure loop_dc_db {
        lindex $magnitude 0
    }
}
