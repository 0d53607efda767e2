# Start-up of the rail loop after the supply ramp

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder startup.dat]
    set meta [measure::meta [file join $dir meta.txt] {tramp tol tmax_settle tstop}]
    dict with meta {}
    lassign [measure::table [file join $dir startup.dat] 4 10] time vddi idd voa vob
    if {$tol <= 0} {
        measure::fail "tol $tol is not positive"
    }

    # Take final values from the last 5% after the ramp
    lassign [measure::span $time $tramp $tstop "window"] start stop
    set tail [expr {$stop - 0.05 * ($stop - $start)}]
    set final [measure::average $time $vddi $tail $stop]
    set offset [expr {abs([measure::average $time [lmap a $voa b $vob {expr {$a - $b}}] $tail $stop])}]

    measure::figure settle_us {
        set settle [expr {[measure::settle $time $vddi $start $stop $final [expr {$tol * abs($final)}]] - $tramp}]
        expr {$settle * 1e6}
    }
    measure::figure vddi_peak_v {
        measure::extreme $vddi max
    }
    measure::figure idd_peak_ma {
        expr {[measure::extreme $idd max] * 1e3}
    }

    # Judge start-up
    #
    # An unsettled rail counts as a known failure to start only when the last
    # tenth of the window, where settling is judged, lies past tmax_settle.
    measure::figure started {
        if {$final <= 0.5 || $offset >= 0.02} {
            return 0
        }
        if {"settle_us" ni $measure::failed} {
            expr {$settle <= $tmax_settle ? 1 : 0}
        } elseif {0.9 * ($stop - $tramp) >= $tmax_settle} {
            return 0
        } else {
            measure::fail "rail not settled and the window ends before tmax_settle"
        }
    }
}
