# Spectrum and readers of the model records

# Load the procedures without running the records
set argv0 [info script]
source [file join $root tools model_records.tcl]
set record_cases [file join $cases model_records]

proc relative {title value expected tolerance} {
    set error [expr {abs($value / $expected - 1)}]
    record [expr {$error <= $tolerance}] $title \
        [format "%.6g, expected %.6g within %g%%" $value $expected [expr {100 * $tolerance}]]
}

proc refuses {title script pattern} {
    set status [catch {uplevel 1 $script} message]
    if {!$status} {
        record 0 $title "no error"
    } else {
        record [regexp -- $pattern $message] $title [lindex [split $message \n] 0]
    }
}

proc gaussian {} {
    expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}
}

# Compare the FFT with a direct DFT of 16 complex points
expr {srand(11)}
set re [lmap k [lrepeat 16 0] {expr {rand() - 0.5}}]
set im [lmap k [lrepeat 16 0] {expr {rand() - 0.5}}]
lassign [spectrum::fft $re $im] fr fi
set worst 0.0
for {set k 0} {$k < 16} {incr k} {
    set sr 0.0
    set si 0.0
    for {set n 0} {$n < 16} {incr n} {
        set angle [expr {-2 * acos(-1) * $k * $n / 16}]
        set sr [expr {$sr + [lindex $re $n] * cos($angle) - [lindex $im $n] * sin($angle)}]
        set si [expr {$si + [lindex $re $n] * sin($angle) + [lindex $im $n] * cos($angle)}]
    }
    set worst [expr {max($worst, hypot([lindex $fr $k] - $sr, [lindex $fi $k] - $si))}]
}
record [expr {$worst < 1e-12}] "model records: FFT against a direct DFT" [format "largest difference %.2g" $worst]
refuses "model records: FFT refuses 12 points" {spectrum::fft [lrepeat 12 0.0] [lrepeat 12 0.0]} {not a power of two}

# Find a sine's bin and power, on a bin and between two
set rate 1e6
set length 256
foreach bin {20 20.3} {
    set amplitude 0.3
    set samples {}
    for {set n 0} {$n < 8 * $length} {incr n} {
        lappend samples [expr {$amplitude * sin(2 * acos(-1) * $bin * $n / $length + 0.4) + 0.01}]
    }
    lassign [spectrum::welch $samples $rate $length] resolution segments power
    set peak 0
    for {set k 1} {$k < [llength $power]} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }
    record [expr {$peak == int($bin)}] "model records: sine at bin $bin peaks in bin $peak" "$segments segments"
    set total 0.0
    for {set k [expr {int($bin) - 3}]} {$k <= int($bin) + 4} {incr k} {
        set total [expr {$total + [lindex $power $k] * $resolution}]
    }
    relative "model records: sine at bin $bin, power" $total [expr {$amplitude ** 2 / 2}] 0.01
}
relative "model records: resolution" $resolution [expr {$rate / $length}] 1e-12

# Estimate white noise of known variance: density 2 sigma^2 / rate
expr {srand(5)}
set sigma 2e-3
set samples [lmap k [lrepeat 32768 0] {expr {$sigma * [gaussian]}}]
lassign [spectrum::welch $samples $rate 1024] resolution segments power
set inner [lrange $power 2 end-1]
set mean [expr {[tcl::mathop::+ {*}$inner] / [llength $inner]}]
relative "model records: white noise density, $segments segments" $mean [expr {2 * $sigma ** 2 / $rate}] 0.03
set band [lrange $power 200 300]
relative "model records: white noise density, 101 bins" [expr {[tcl::mathop::+ {*}$band] / 101}] \
    [expr {2 * $sigma ** 2 / $rate}] 0.05
refuses "model records: Welch refuses a short record" {spectrum::welch [lrange $samples 0 99] $rate 1024} {a segment needs}

# Smooth and integrate known curves
set flat [spectrum::smooth [lrepeat 200 3.0] 1.0 0.05 2]
record [expr {[llength $flat] == 198 && [lsort -unique $flat] eq {3.0}}] "model records: a flat curve stays flat" ""
relative "model records: integral of a flat density" [spectrum::integral {0 1e6 2e6 3e6} {2.0 2.0 2.0 2.0} 0.5e6 2.5e6] 4e6 1e-12

# Check the analytic curves of known sections
set params [model::read_params [file join $cases model_bench example.params]]
relative "model records: analytic density at DC" [records::analytic_density $params 10 0.0] \
    [expr {hypot(77e-9 * 0.975, 50e-9)}] 1e-9
relative "model records: group delay at DC" [records::group_delay {10e6 0.5 20e6 2.0} 0.0] \
    [expr {1 / (2 * acos(-1) * 5e6) + 1 / (2 * acos(-1) * 40e6)}] 1e-12
relative "model records: group delay of one biquad at f0" [records::group_delay {10e6 0.5} 10e6] \
    [expr {2 * 0.5 / (2 * acos(-1) * 10e6)}] 1e-12

# Read a good record, then refuse broken ones
lassign [records::series [file join $record_cases record.txt] 64] period values
relative "model records: record period" $period 2e-9 1e-6
record [expr {[llength $values] == 64 && abs([lindex $values 4] - 1e-4) < 1e-12}] "model records: record values" \
    "[llength $values] samples"
set good [measure::slurp [file join $record_cases record.txt]]
set lines [split [string trim $good] \n]
set middle [expr {[llength $lines] / 2}]
foreach {fault text pattern} [list \
    "missing record" "" {missing} \
    "empty record" "\n" {empty} \
    "garbled line" [join [lreplace $lines $middle $middle "[lindex $lines $middle] 1.0"] \n] {garbled} \
    "non-number" [join [lreplace $lines $middle $middle "1.5e-6 nan"] \n] {not a number} \
    "lost sample" [join [lreplace $lines $middle $middle] \n] {off the} \
    "short record" [join [lrange $lines 0 20] \n] {at least 60} \
] {
    set path [file join $scratch record-[string map {" " -} $fault].txt]
    file delete $path
    if {$fault ne "missing record"} {
        write_file $path $text
    }
    refuses "model records: $fault" {records::series $path 60} $pattern
}

# Refuse a broken run of the noise bench
set dir [folder model-records-noise]
set sweep [logsweep 1e4 2.2e7 50]
write_table [file join $dir noise.dat] $sweep [list [lrepeat [llength $sweep] 90e-9]]
lassign [records::transistors $dir] freq density
record [expr {[llength $freq] == [llength $sweep]}] "model records: transistor density read" "[llength $freq] points"
edit_middle_line [file join $dir noise.dat] {lreplace $words end end}
refuses "model records: garbled noise.dat" {records::transistors $dir} {garbled}
file delete [file join $dir noise.dat]
refuses "model records: missing noise.dat" {records::transistors $dir} {missing}
write_file [file join $dir post.log] "vn_out_uv = 243.9\n"
refuses "model records: no vn_above_1mhz_uv in post.log" {records::logged [file join $dir post.log] vn_above_1mhz_uv} {0 lines}

# Refuse a record folder without the model bench's run
set dir [folder model-records-empty]
refuses "model records: no model bench run" {records::main /nonexistent.vvp $dir} {no run of the model bench}

# Refuse model runs of the 20 MHz settings alone
set dir [folder model-records-20]
set example [model::read_params [file join $cases model_bench example.params]]
foreach setting {20l 20n} {
    set run [file join $dir spec model tt_$setting]
    file mkdir $run
    model::write_params [file join $run gmc_filter.params] tt [dict filter $example key *${setting}_*] "header"
}
refuses "model records: runs of the 20 MHz settings alone" {records::main /nonexistent.vvp $dir} {need 10 and 40}

# Record a short noise run of the testbench with its own count and decimation
set build [file join $scratch model-records-vvp]
file mkdir $build
set image [file join $build gmc_filter_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image [file join $root model gmc_filter.sv] [file join $root model gmc_filter_tb.sv] 2>@1} message]} {
    record 0 "model records: testbench compiles" $message
} else {
    set out [file join $build noise.txt]
    set run [records::start $image [file join $root model example_tt.params] noise 40 +out=$out \
        +gmc_seed=3 +noise_samples=2000 +noise_decimation=3]
    if {[catch {records::finish $run [file join $build noise.log] {noise_samples noise_rms_uv}} figures]} {
        record 0 "model records: testbench noise record" $figures
    } else {
        lassign [records::series $out 2000] period values
        record [expr {[dict get $figures noise_samples] == 2000 && [llength $values] == 2000 && abs($period / 3e-10 - 1) < 1e-6}] \
            "model records: testbench noise record" [format "%d samples every %.3g s" [llength $values] $period]
    }
    set run [records::start $image [file join $root model example_tt.params] noise 40 +out=$out +noise_decimation=0]
    refuses "model records: testbench refuses decimation 0" {records::finish $run [file join $build bad.log] {noise_samples}} {failed}
}
