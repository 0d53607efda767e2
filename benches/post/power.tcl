# Supply power from the mean supply current

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder power.dat]
    set meta [measure::meta [file join $dir meta.txt] {vdd iref tstart tstop}]
    dict with meta {}
    lassign [measure::table [file join $dir power.dat] 1 10] time idd

    # Average the current over the window
    lassign [measure::span $time $tstart $tstop "window"] start stop
    set mean [measure::average $time $idd $start $stop]
    if {$mean < 0} {
        measure::fail "mean supply current [format %.4g $mean] A is negative, idd must be positive out of the supply"
    }

    # Refuse an unsettled operating point
    measure::operating_point $dir

    measure::figure power_mw {
        expr {($mean + $iref) * $vdd * 1e3}
    }
    measure::figure idd_ma {
        expr {$mean * 1e3}
    }
}
