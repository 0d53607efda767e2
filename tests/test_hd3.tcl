# Swing, harmonics and rail ripple from hd3.tcl

# Write a distorted tone on uneven steps
#
# Harmonic levels are given in dBc and the rail ripple at 2 f0 in percent.
proc tone {dir hd2 hd3 ripple {periods 10} {f0 2e6}} {
    set period [expr {1.0 / $f0}]
    set tstart [expr {2 * $period}]
    set tstop [expr {$tstart + $periods * $period}]
    set time [timesweep [expr {$tstop + 0.5 * $period}] [expr {$period / 400}]]
    set w [expr {2 * acos(-1) * $f0}]
    set a2 [expr {0.4 * 10 ** ($hd2 / 20.0)}]
    set a3 [expr {0.4 * 10 ** ($hd3 / 20.0)}]
    set vdiff [lmap t $time {
        expr {0.01 + 0.4 * sin($w * $t) + $a2 * sin(2 * $w * $t + 0.3) + $a3 * sin(3 * $w * $t + 1.1)}
    }]
    set vddi [lmap t $time {
        expr {1.95 + 0.01 * $ripple * 1.95 * cos(2 * $w * $t + 0.4) + 0.005 * sin($w * $t)}
    }]
    write_table [file join $dir hd3.dat] $time [list $vdiff $vddi]
    write_meta [file join $dir meta.txt] [list f0 $f0 tstart $tstart tstop $tstop]
    return hd3.dat
}

# Check HD2 above HD3
set dir [folder hd3-second]
tone $dir -50 -60 0.2
set result [post hd3 $dir]
near "hd3: swing 800 mVpp" $result vout_pp_mv 800.0 0.5
near "hd3: HD3 -60 dBc under HD2 -50" $result hd3_dbc -60.0 0.1
near "hd3: HD2 -50 dBc over HD3 -60" $result hd2_dbc -50.0 0.1
near "hd3: ripple 0.2 %" $result ripple2f_pct 0.2 0.002

# Check HD3 above HD2
set dir [folder hd3-third]
tone $dir -66 -45 1.5
set result [post hd3 $dir]
near "hd3: HD3 -45 dBc over HD2 -66" $result hd3_dbc -45.0 0.1
near "hd3: HD2 -66 dBc under HD3 -45" $result hd2_dbc -66.0 0.2
near "hd3: ripple 1.5 %" $result ripple2f_pct 1.5 0.005

# Refuse a window of a fractional number of periods
set dir [folder hd3-fraction]
tone $dir -50 -60 0.2
write_meta [file join $dir meta.txt] {f0 2e6 tstart 1e-6 tstop 5.25e-6}
refused "hd3: window of 8.5 periods" [post hd3 $dir]

# Refuse a window beyond the data
set dir [folder hd3-beyond]
tone $dir -50 -60 0.2
write_meta [file join $dir meta.txt] {f0 2e6 tstart 1e-6 tstop 10e-6}
refused "hd3: window beyond the data" [post hd3 $dir]

proc good {dir} {
    tone $dir -50 -60 0.2 2
}
input_faults hd3 good
