# Common-mode settling after an input step

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder cmstep.dat]
    set meta [measure::meta [file join $dir meta.txt] {tstep band}]
    dict with meta {}
    lassign [measure::table [file join $dir cmstep.dat] 1 10] time vcm

    # Take the final value from the last 5% after the step
    set stop [lindex $time end]
    if {$tstep < [lindex $time 0] || $tstep >= $stop} {
        measure::fail "tstep $tstep is outside the data [lindex $time 0] .. $stop"
    }
    if {$band <= 0} {
        measure::fail "band $band is not positive"
    }
    set final [measure::average $time $vcm [expr {$stop - 0.05 * ($stop - $tstep)}] $stop]

    measure::figure cm_settle_ns {
        expr {([measure::settle $time $vcm $tstep $stop $final $band] - $tstep) * 1e9}
    }
}
