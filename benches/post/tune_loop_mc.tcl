# Replica G, op-amp offset and rail of the tuning loop

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder tune_loop_mc.dat]
    set meta [measure::meta [file join $dir meta.txt] {g tcheck}]
    dict with meta {}
    lassign [measure::table [file join $dir tune_loop_mc.dat] 2 10] time vddi oaob

    # Refuse a record shorter than the hold it should cover
    lassign [measure::span $time 0 $tcheck "hold"] start stop

    # Refuse an operating point that drifts by more than 0.1 mV over the hold
    #
    # A point left by the transient fallback before the loop settled still
    # moves, and its G and offset are not the loop's.
    foreach {name values} [list vddi_drift_mv $vddi oa_ob_drift_mv $oaob] {
        measure::figure $name {
            set held [lindex [measure::clip $time $values $start $stop] 1]
            set drift [expr {([measure::extreme $held max] - [measure::extreme $held min]) * 1e3}]
            if {$drift > 0.1} {
                measure::fail "drifts [format %.3g $drift] mV over [format %.3g $tcheck] s, the operating point is not settled"
            }
            set drift
        }
    }
    set settled {vddi_drift_mv oa_ob_drift_mv}

    measure::figure g_error_pct -needs $settled {
        if {$g <= 0} {
            measure::fail "probe G [format %.4g $g] S is not positive"
        }
        expr {100 * ($g / 200e-6 - 1)}
    }
    measure::figure oa_ob_mv -needs $settled {
        expr {[lindex $oaob 0] * 1e3}
    }
    measure::figure vddi_v -needs $settled {
        lindex $vddi 0
    }
}
