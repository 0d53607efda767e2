# Recovery from an input overload burst

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Largest excursion in a window from a level, with its sign
proc excursion {xs ys start stop level} {
    set peak 0.0
    foreach value [lindex [measure::clip $xs $ys $start $stop] 1] {
        if {abs($value - $level) > abs($peak)} {
            set peak [expr {$value - $level}]
        }
    }
    return $peak
}

# Fit the tone and the mean over one period centred on each time
proc fits {xs ys centres period} {
    set amplitudes {}
    set means {}
    foreach centre $centres {
        set start [expr {$centre - 0.5 * $period}]
        set stop [expr {$centre + 0.5 * $period}]
        lassign [measure::clip $xs $ys $start $stop] cx cy
        lappend amplitudes [lindex [measure::spectrum $cx $cy $start $stop {1}] 0]
        lappend means [measure::average $cx $cy $start $stop]
    }
    list $amplitudes $means
}

measure::main {
    set dir [measure::folder overload.dat]
    set meta [measure::meta [file join $dir meta.txt] {f0 tburst tend tstop band_tone band_vddi}]
    dict with meta {}
    lassign [measure::table [file join $dir overload.dat] 3 10] time vdiff vcm vddi
    if {$f0 <= 0 || $band_tone <= 0 || $band_vddi <= 0} {
        measure::fail "f0 $f0, band_tone $band_tone and band_vddi $band_vddi must be positive"
    }
    set period [expr {1.0 / $f0}]
    set reference [expr {$tburst - 4 * $period}]
    if {!($reference >= 0 && $tburst < $tend && $tend < $tstop)} {
        measure::fail "burst $tburst .. $tend does not leave four periods before it and time after it within 0 .. $tstop"
    }
    measure::cycles $tburst $tend $f0 "burst"
    set stop [lindex [measure::span $time $reference $tstop "window"] 1]

    # Refuse an unsettled operating point
    measure::operating_point $dir

    # Take the levels of the four periods before the burst
    lassign [measure::spectrum $time $vdiff $reference $tburst {4}] amplitude
    set rail [measure::average $time $vddi $reference $tburst]
    set common [measure::average $time $vcm $reference $tburst]

    # Check the tone is steady before the burst
    set centres [lmap k {0.5 1.5 2.5 3.5} {expr {$reference + $k * $period}}]
    set before [lindex [fits $time $vdiff $centres $period] 0]
    set spread [expr {[measure::extreme $before max] - [measure::extreme $before min]}]
    if {$spread > 0.5 * $band_tone * $amplitude} {
        measure::fail [format "tone not steady before the burst: its periods differ by %.3g%%" [expr {100 * $spread / $amplitude}]]
    }

    # Fit one period every quarter period from the end of the burst on
    set centres {}
    for {set k 0} {$tend + ($k / 4.0 + 0.5) * $period <= $stop} {incr k} {
        lappend centres [expr {$tend + $k / 4.0 * $period}]
    }
    if {[llength $centres] < 8} {
        measure::fail "[llength $centres] fits after the burst, at least 8 needed"
    }
    lassign [fits $time $vdiff $centres $period] tone_fits
    lassign [fits $time $vddi $centres $period] -> rail_fits

    measure::figure vout_pp_mv {
        expr {2 * $amplitude * 1e3}
    }
    measure::figure burst_pp_mv {
        set values [lindex [measure::clip $time $vdiff $tburst $tend] 1]
        expr {([measure::extreme $values max] - [measure::extreme $values min]) * 1e3}
    }
    measure::figure recovery_us {
        set last [lindex $centres end]
        set entry [measure::settle $centres $tone_fits $tend $last $amplitude [expr {$band_tone * $amplitude}]]
        expr {($entry - $tend) * 1e6}
    }
    measure::figure vddi_excursion_mv {
        expr {[excursion $time $vddi $tburst $tend $rail] * 1e3}
    }
    measure::figure cm_excursion_mv {
        expr {[excursion $time $vcm $tburst $tend $common] * 1e3}
    }
    measure::figure vddi_recovery_us {
        set last [lindex $centres end]
        set entry [measure::settle $centres $rail_fits $tend $last $rail $band_vddi]
        expr {($entry - $tend) * 1e6}
    }
}
