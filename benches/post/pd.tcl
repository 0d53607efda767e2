# Standby current and wake-up from power-down

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Allow the standby current to change by 5% over its window
set standby_drift 0.05

measure::main {
    set dir [measure::folder pd.dat]
    set meta [measure::meta [file join $dir meta.txt] {ton toff tedge tstop tol twindow}]
    dict with meta {}
    lassign [measure::table [file join $dir pd.dat] 5 10] time vddi idd ipd imid iref
    if {$tol <= 0} {
        measure::fail "tol $tol is not positive"
    }
    if {$ton <= 0 || $toff - $twindow <= $ton + $tedge || $tstop <= $toff + $tedge} {
        measure::fail "times out of order: ton $ton, toff $toff, tedge $tedge, twindow $twindow, tstop $tstop"
    }
    measure::span $time 0 $tstop "run"

    # Check the rail before power-down
    lassign [measure::clip $time $vddi 0 $ton] - before
    set drift [expr {[measure::extreme $before max] - [measure::extreme $before min]}]
    if {$drift >= $measure::drift_limit} {
        measure::fail [format "rail not settled before power-down: VDDI moves %.4g mV, the limit is %.3g mV" \
            [expr {$drift * 1e3}] [expr {$measure::drift_limit * 1e3}]]
    }
    set settled [measure::average $time $vddi [expr {$ton / 2}] $ton]

    # Sum the standby supply
    set start [expr {$toff - $twindow}]
    set supply [lmap a $idd b $ipd c $imid {expr {$a + $b + $c}}]

    measure::figure standby_ua {
        set standby [measure::average $time $supply $start $toff]
        if {$standby <= 0} {
            measure::fail [format "standby current %.4g uA is not positive" [expr {$standby * 1e6}]]
        }

        # Refuse a current still moving at the end of power-down
        set fifth [expr {$twindow / 5}]
        set early [measure::average $time $supply $start [expr {$start + $fifth}]]
        set late [measure::average $time $supply [expr {$toff - $fifth}] $toff]
        if {abs($late - $early) > $standby_drift * $standby} {
            measure::fail [format "standby current not settled: %.4g uA at the start of the window, %.4g uA at its end" \
                [expr {$early * 1e6}] [expr {$late * 1e6}]]
        }
        expr {$standby * 1e6}
    }
    measure::figure idd_standby_na {
        expr {[measure::average $time $idd $start $toff] * 1e9}
    }
    measure::figure iref_standby_ua {
        expr {[measure::average $time $iref $start $toff] * 1e6}
    }
    measure::figure vddi_pd_mv {
        expr {[measure::average $time $vddi $start $toff] * 1e3}
    }

    # Time the wake-up from the middle of the falling edge
    measure::figure wake_us {
        set fall [expr {$toff + $tedge / 2}]
        set wake [measure::settle $time $vddi $fall $tstop $settled [expr {$tol * abs($settled)}]]
        expr {($wake - $fall) * 1e6}
    }
    measure::figure vddi_settled_v {
        set settled
    }
}
