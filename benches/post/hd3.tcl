# Output swing, harmonic distortion and rail ripple

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder hd3.dat]
    set meta [measure::meta [file join $dir meta.txt] {f0 tstart tstop}]
    dict with meta {}
    lassign [measure::table [file join $dir hd3.dat] 2 10] time vdiff vddi

    # Resample the window and take the harmonics as DFT bins
    set cycles [measure::cycles $tstart $tstop $f0 "f0"]
    lassign [measure::span $time $tstart $tstop "window"] start stop
    lassign [measure::spectrum $time $vdiff $start $stop \
        [list $cycles [expr {2 * $cycles}] [expr {3 * $cycles}]]] a1 a2 a3
    lassign [measure::spectrum $time $vddi $start $stop [list 0 [expr {2 * $cycles}]]] rail ripple

    # Refuse an unsettled operating point
    measure::operating_point $dir

    measure::figure vout_pp_mv {
        expr {2 * $a1 * 1e3}
    }
    measure::figure hd3_dbc {
        expr {20 * log10($a3 / $a1)}
    }
    measure::figure hd2_dbc {
        expr {20 * log10($a2 / $a1)}
    }
    measure::figure ripple2f_pct {
        if {$rail <= 0} {
            measure::fail "mean vddi [format %.4g $rail] V is not positive"
        }
        expr {100 * $ripple / $rail}
    }
}
