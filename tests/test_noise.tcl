# Integrated noise from noise.tcl

# Write a density sweep, 1 MHz falling between points
proc sweep {dir fstart fstop density {perdecade 13}} {
    set freq [logsweep [expr {$fstart * 0.9}] [expr {$fstop * 1.1}] $perdecade]
    write_table [file join $dir noise.dat] $freq [list [lmap f $freq {apply $density $f}]]
    write_meta [file join $dir meta.txt] [list fstart $fstart fstop $fstop]
    return noise.dat
}

# Check a white density of 10 nV/rtHz
set dir [folder noise-white]
sweep $dir 1e3 1e8 {f {expr {10e-9}}}
set result [post noise $dir]
near "noise: white total" $result vn_out_uv [expr {10e-3 * sqrt(1e8 - 1e3)}] 0.01
near "noise: white below 1 MHz" $result vn_below_1mhz_uv [expr {10e-3 * sqrt(1e6 - 1e3)}] 0.01
near "noise: white above 1 MHz" $result vn_above_1mhz_uv [expr {10e-3 * sqrt(1e8 - 1e6)}] 0.01

# Check 1/f noise, larger below 1 MHz
set dir [folder noise-flicker]
sweep $dir 1e3 1e8 {f {expr {10e-9 * sqrt(1e6 / $f)}}}
set result [post noise $dir]
near "noise: 1/f below 1 MHz" $result vn_below_1mhz_uv [expr {10e-3 * sqrt(1e6 * log(1e3))}] 0.01
near "noise: 1/f above 1 MHz" $result vn_above_1mhz_uv [expr {10e-3 * sqrt(1e6 * log(1e2))}] 0.01

# Check a rising density, larger above 1 MHz
set dir [folder noise-rising]
sweep $dir 1e3 1e7 {f {expr {10e-9 * sqrt($f / 1e6)}}}
set result [post noise $dir]
near "noise: rising below 1 MHz" $result vn_below_1mhz_uv [expr {1e6 * sqrt(1e-16 / 2e6 * (1e12 - 1e6))}] 0.01
near "noise: rising above 1 MHz" $result vn_above_1mhz_uv [expr {1e6 * sqrt(1e-16 / 2e6 * (1e14 - 1e12))}] 0.05

# Check a first-order roll-off at 2 MHz
set dir [folder noise-lowpass]
sweep $dir 1e3 1e9 {f {expr {20e-9 / sqrt(1 + ($f / 2e6) ** 2)}}} 20
set expected [expr {1e6 * 20e-9 * sqrt(2e6 * (atan(1e9 / 2e6) - atan(1e3 / 2e6)))}]
near "noise: first-order roll-off total" [post noise $dir] vn_out_uv $expected [expr {0.005 * $expected}]

# Refuse a band outside the sweep
set dir [folder noise-outside]
sweep $dir 1e3 1e8 {f {expr {10e-9}}}
write_meta [file join $dir meta.txt] {fstart 1e3 fstop 1e9}
refused "noise: fstop beyond the sweep" [post noise $dir]

# Refuse the lower share of a band above 1 MHz
set dir [folder noise-high]
sweep $dir 2e6 1e8 {f {expr {10e-9}}}
set result [post noise $dir]
refused "noise: band above 1 MHz has no lower share" $result vn_below_1mhz_uv
near "noise: total still printed for a band above 1 MHz" $result vn_out_uv [expr {10e-3 * sqrt(1e8 - 2e6)}] 0.01 -partial

# Refuse a negative density
set dir [folder noise-negative]
sweep $dir 1e3 1e8 {f {expr {$f > 1e5 && $f < 2e5 ? -1e-9 : 1e-8}}}
refused "noise: negative density" [post noise $dir]

proc good {dir} {
    sweep $dir 1e3 1e8 {f {expr {10e-9}}}
}
input_faults noise good
