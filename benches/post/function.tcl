# Passband gain and stopband rejection from two tones

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder function.dat]
    set meta [measure::meta [file join $dir meta.txt] {fnom f1 f2 tstart tstop}]
    dict with meta {}
    lassign [measure::table [file join $dir function.dat] 2 10] time vin vout

    # Take both tones as DFT phasors of one window
    set bins [list [measure::cycles $tstart $tstop $f1 "f1"] [measure::cycles $tstart $tstop $f2 "f2"]]
    if {[lindex $bins 0] == [lindex $bins 1]} {
        measure::fail "f1 and f2 fall in the same bin"
    }
    lassign [measure::span $time $tstart $tstop "window"] start stop
    lassign [measure::phasor_spectrum $time $vin $start $stop $bins] in1 in2
    lassign [measure::phasor_spectrum $time $vout $start $stop $bins] out1 out2

    # Refuse an unsettled operating point
    measure::operating_point $dir

    # Project the passband gain on the ideal fourth-order Butterworth phase
    #
    # The gain in dB is clamped at -120 dB, so that an inverted or
    # quadrature output prints a failing figure rather than stopping the
    # script. Its sign shows in passband_inphase_gain.
    measure::figure passband_phase_error_deg {
        lassign [measure::ratio $out1 $in1] g1 phase
        set ideal [lindex [measure::butterworth 4 [expr {$f1 / $fnom}]] 1]
        set error [measure::wrap [expr {$phase - $ideal}]]
        expr {$error * 180 / acos(-1)}
    }
    measure::figure passband_inphase_gain -needs passband_phase_error_deg {
        set inphase [expr {$g1 * cos($error)}]
    }
    measure::figure passband_gain_db -needs passband_inphase_gain {
        expr {20 * log10(max($inphase, 1e-6))}
    }

    measure::figure stop_rejection_db {
        lassign [measure::ratio $out1 $in1] magnitude1
        lassign [measure::ratio $out2 $in2] magnitude2
        if {$magnitude2 == 0} {
            measure::fail "no output at f2"
        }
        expr {20 * log10($magnitude1 / $magnitude2)}
    }
}
