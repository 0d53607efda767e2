# Passband gain and stopband rejection from two tones

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder function.dat]
    set meta [measure::meta [file join $dir meta.txt] {f1 f2 tstart tstop}]
    dict with meta {}
    lassign [measure::table [file join $dir function.dat] 2 10] time vin vout

    # Take both tones as DFT bins of one window
    set bins [list [measure::cycles $tstart $tstop $f1 "f1"] [measure::cycles $tstart $tstop $f2 "f2"]]
    if {[lindex $bins 0] == [lindex $bins 1]} {
        measure::fail "f1 and f2 fall in the same bin"
    }
    lassign [measure::span $time $tstart $tstop "window"] start stop
    lassign [measure::spectrum $time $vin $start $stop $bins] in1 in2
    lassign [measure::spectrum $time $vout $start $stop $bins] out1 out2

    measure::figure passband_gain_db {
        set g1 [expr {$out1 / $in1}]
        expr {20 * log10($g1)}
    }
    measure::figure stop_rejection_db -needs passband_gain_db {
        set g2 [expr {$out2 / $in2}]
        expr {20 * log10($g1 / $g2)}
    }
}
