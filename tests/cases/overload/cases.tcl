# Overload test cases

# Write a 1 MHz case: four periods of a 150 mV peak-to-peak tone, a two-period
# burst, then fourteen periods of recovery, 32 points a period. The tone's
# excess after the burst is its relative amplitude as a function of the time
# since the burst ended.
proc write_case {name excess} {
    set here [file dirname [file normalize [info script]]]
    file mkdir [file join $here $name]
    set pi [expr {acos(-1)}]
    set period 1e-6
    set tend 6e-6
    set lines {}
    for {set k 0} {$k <= 20 * 32} {incr k} {
        set t [expr {$k * $period / 32}]
        set phase [expr {2 * $pi * $t / $period}]
        if {$t >= 4e-6 && $t < $tend} {
            set u [expr {($t - 4e-6) / ($tend - 4e-6)}]
            set vdiff [expr {0.5 * sin($phase)}]
            set vcm [expr {0.95 + 0.04 * sin($pi * $u)}]
            set vddi [expr {1.95 - 0.03 * sin($pi * $u)}]
        } else {
            set vdiff [expr {0.075 * sin($phase)}]
            set vcm 0.95
            set vddi [expr {1.95 + 0.0005 * cos(2 * $phase)}]
            if {$t >= $tend} {
                set after [expr {$t - $tend}]
                set vdiff [expr {$vdiff * (1 + [apply $excess $after $period])}]
                set vddi [expr {$vddi - 0.02 * exp(-$after / $period)}]
            }
        }
        lappend lines [format "%.6e %.6e %.6e %.6e" $t $vdiff $vcm $vddi]
    }
    set channel [open [file join $here $name overload.dat] w]
    puts $channel [join $lines \n]
    close $channel

    set channel [open [file join $here $name meta.txt] w]
    puts $channel "f0 1.000000E+06\ntburst 4.000000E-06\ntend 6.000000E-06\ntstop 2.000000E-05"
    puts $channel "band_tone 0.01\nband_vddi 0.001"
    close $channel
    puts "wrote $name"
}

# Decay to the tone within about 3.4 periods
write_case recovers {{after period} {expr {0.3 * exp(-$after / $period)}}}

# Stay 3% high to the end
write_case stuck {{after period} {expr {0.03}}}
