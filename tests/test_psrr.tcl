# Supply rejection from psrr.tcl

proc sweep {dir fpsrr gain} {
    set freq [logsweep 1e3 1e8 7]
    write_table [file join $dir psrr.dat] $freq [list [lmap f $freq {apply $gain $f}]]
    write_meta [file join $dir meta.txt] [list fpsrr $fpsrr]
    return psrr.dat
}

# Check a gain rising 20 dB a decade, 0.01 at 1 MHz
set dir [folder psrr-rising]
sweep $dir 1e6 {f {expr {0.01 * $f / 1e6}}}
near "psrr: 40 dB at 1 MHz" [post psrr $dir] psrr_db 40.0 0.01

# Check the frequency is read from meta.txt
set dir [folder psrr-other]
sweep $dir 3e6 {f {expr {0.01 * $f / 1e6}}}
near "psrr: 30.46 dB at 3 MHz" [post psrr $dir] psrr_db [expr {-20 * log10(0.03)}] 0.01

# Check a gain above 1 gives a negative figure
set dir [folder psrr-negative]
sweep $dir 1e6 {f {expr {2.0}}}
near "psrr: gain 2 gives -6 dB" [post psrr $dir] psrr_db [expr {-20 * log10(2.0)}] 0.01

# Refuse a frequency outside the sweep
set dir [folder psrr-outside]
sweep $dir 1e9 {f {expr {0.01}}}
refused "psrr: fpsrr outside the sweep" [post psrr $dir] psrr_db

# Refuse a zero gain
set dir [folder psrr-zero]
sweep $dir 1e6 {f {expr {0.0}}}
refused "psrr: zero gain" [post psrr $dir] psrr_db

proc good {dir} {
    sweep $dir 1e6 {f {expr {0.01}}}
}
input_faults psrr good
