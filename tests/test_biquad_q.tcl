# Q and w0 from biquad_q.tcl

# Write the magnitude and phase of a lowpass biquad
proc biquad {dir q f0 {gain 1.0} {offset 0.0} {start 1e5} {stop 1e9} {name hq}} {
    set freq [logsweep $start $stop 100]
    set mag {}
    set phase {}
    foreach f $freq {
        lassign [lowpass $f $f0 $q 1.0] re im
        lappend mag [expr {$gain * hypot($re, $im)}]
        lappend phase [expr {$offset + 180 / acos(-1) * atan2($im, $re)}]
    }
    write_table [file join $dir $name.dat] $freq [list $mag $phase]
    return $name.dat
}

# Check the design Q at 10 MHz
set dir [folder hq-design]
biquad $dir 1.307 10e6
set result [post biquad_q $dir]
near "biquad_q: Q 1.307" $result hq_q 1.307 0.005
near "biquad_q: w0 10 MHz" $result hq_w0_mhz 10.0 0.02

# Check that Q is taken against the DC gain and the phase against its DC value
set dir [folder hq-inverted]
biquad $dir 0.7 40e6 0.5 180.0
set result [post biquad_q $dir]
near "biquad_q: Q 0.7 at gain 0.5, inverted" $result hq_q 0.7 0.005
near "biquad_q: w0 40 MHz" $result hq_w0_mhz 40.0 0.08
near "biquad_q: DC gain of 0.5" $result hq_gain_db -6.0206 0.001

# Refuse a sweep that ends before w0
set dir [folder hq-short]
biquad $dir 1.307 10e6 1.0 0.0 1e5 5e6
refused "biquad_q: no 90 degree turn" [post biquad_q $dir]

# Refuse a sweep that starts near w0
set dir [folder hq-late]
biquad $dir 1.307 10e6 1.0 0.0 3e6 1e9
refused "biquad_q: sweep starts above w0/10" [post biquad_q $dir]

# Refuse a dead output
set dir [folder hq-dead]
biquad $dir 1.307 10e6 0.0
refused "biquad_q: zero magnitude" [post biquad_q $dir]

proc good {dir} {
    biquad $dir 1.307 10e6
}
input_faults biquad_q good 0

# Name the figures after the low-Q sweep's file
set dir [folder lq-design]
biquad $dir 0.541 10e6 1.0 0.0 1e5 1e9 lq
set result [post biquad_q $dir]
near "biquad_q: low-Q Q 0.541" $result lq_q 0.541 0.005

# Refuse a folder with both sweeps
set dir [folder both]
biquad $dir 0.541 10e6 1.0 0.0 1e5 1e9 lq
biquad $dir 1.307 10e6
refused "biquad_q: two sweeps" [post biquad_q $dir]
