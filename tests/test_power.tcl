# Supply power from power.tcl

# Write a supply current with a start-up spike before the window
proc supply {dir mean {vdd 3.3} {iref 100e-6}} {
    set time [timesweep 6e-6 2e-9]
    set w [expr {2 * acos(-1) * 2e6}]
    set idd [lmap t $time {
        expr {$mean + 1e-3 * sin($w * $t) + ($t < 0.8e-6 ? 50e-3 : 0.0)}
    }]
    write_table [file join $dir power.dat] $time [list $idd]
    write_meta [file join $dir meta.txt] [list vdd $vdd iref $iref tstart 1e-6 tstop 5e-6]
    return power.dat
}

# Check 5 mA at 3.3 V plus a 100 uA reference
set dir [folder power-nominal]
supply $dir 5e-3
set result [post power $dir]
near "power: 5.1 mA at 3.3 V" $result power_mw [expr {5.1 * 3.3}] 0.01
near "power: mean idd 5 mA" $result idd_ma 5.0 0.005

# Check the reference current counts at another supply
set dir [folder power-iref]
supply $dir 2e-3 3.6 1e-3
near "power: 3 mA at 3.6 V" [post power $dir] power_mw [expr {3.0 * 3.6}] 0.01

# Refuse a current of the wrong sign
set dir [folder power-sign]
supply $dir -5e-3
refused "power: negative mean current" [post power $dir]

# Refuse a window beyond the data
set dir [folder power-beyond]
supply $dir 5e-3
write_meta [file join $dir meta.txt] {vdd 3.3 iref 1e-4 tstart 1e-6 tstop 8e-6}
refused "power: window beyond the data" [post power $dir]

proc good {dir} {
    supply $dir 5e-3
}
input_faults power good
