# Common-mode settling after an input step

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

measure::main {
    set dir [measure::folder cmstep.dat]
    set meta [measure::meta [file join $dir meta.txt] {tstep band}]
    dict with meta {}
    lassign [measure::table [file join $dir cmstep.dat] 1 10] time vcm

    set final [measure::after_step $time $vcm $tstep $band]
    set stop [lindex $time end]

    # Refuse an unsettled operating point
    measure::operating_point $dir

    measure::figure cm_settle_ns {
        expr {([measure::settle $time $vcm $tstep $stop $final $band] - $tstep) * 1e9}
    }
}
