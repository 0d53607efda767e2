#!/usr/bin/env tclsh
# Long records of the filter model

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches post model_fit.tcl]

namespace eval spectrum {
    variable twiddles {}
}

namespace eval records {
    variable seed 1
    variable table_points 8
    variable lowest 1e5
    variable band_low 1e6
    variable smoothing 0.05

    # Sample decimation, Welch segment length and segment count of each range
    #
    # Both give 30.5 kHz bins. The decimated rates, 500 MHz and 1 GHz, put the
    # Nyquist frequency 25 and 12.5 cutoffs up, where the fourth-order rolloff
    # leaves nothing to fold back.
    variable plan {
        10 {decimation 20 length 16384 segments 79}
        40 {decimation 10 length 32768 segments 79}
    }
}

proc records::progress {message} {
    puts stderr "model_records: $message"
    flush stderr
}

# Radix-2 FFT of a complex sequence, in place on two lists
proc spectrum::fft {re im} {
    variable twiddles
    set count [llength $re]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        measure::fail "FFT length $count is not a power of two"
    }
    if {[llength $im] != $count} {
        measure::fail "FFT parts differ in length: $count and [llength $im]"
    }

    # Make the twiddle table once for each length
    if {![dict exists $twiddles $count]} {
        set cosines {}
        set sines {}
        for {set k 0} {$k < $count / 2} {incr k} {
            set angle [expr {-2 * acos(-1) * $k / $count}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
        dict set twiddles $count [list $cosines $sines]
    }
    lassign [dict get $twiddles $count] cosines sines

    # Reorder by bit-reversed index
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Combine stages of doubling size
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
            }
        }
    }
    list $re $im
}

# Periodic Hann window
proc spectrum::hann {count} {
    set window {}
    for {set n 0} {$n < $count} {incr n} {
        lappend window [expr {0.5 - 0.5 * cos(2 * acos(-1) * $n / $count)}]
    }
    return $window
}

# Take one segment's mean out and apply the window
proc spectrum::taper {samples window} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    lmap sample $samples weight $window {expr {($sample - $mean) * $weight}}
}

# One-sided power density by Welch's method: Hann window, 50% overlap
#
# Returns {resolution segments power}, power in V^2/Hz at bins 0 to
# length/2. Two real segments go through one complex FFT, as real and
# imaginary part, and are split again by conjugate symmetry.
proc spectrum::welch {samples rate length} {
    set count [llength $samples]
    set hop [expr {$length / 2}]
    if {$length < 4 || ($length & ($length - 1)) != 0} {
        measure::fail "segment length $length is not a power of two"
    }
    if {$count < $length} {
        measure::fail "$count samples, a segment needs $length"
    }
    set segments [expr {($count - $length) / $hop + 1}]
    set window [hann $length]
    set weight 0.0
    foreach w $window {
        set weight [expr {$weight + $w * $w}]
    }
    set power [lrepeat [expr {$hop + 1}] 0.0]

    for {set first 0} {$first < $segments} {incr first 2} {
        set start [expr {$first * $hop}]
        set re [taper [lrange $samples $start [expr {$start + $length - 1}]] $window]
        set paired [expr {$first + 1 < $segments}]
        if {$paired} {
            set start [expr {$start + $hop}]
            set im [taper [lrange $samples $start [expr {$start + $length - 1}]] $window]
        } else {
            set im [lrepeat $length 0.0]
        }
        lassign [fft $re $im] zr zi

        # Split Z[k] = X[k] + j Y[k] into |X[k]|^2 + |Y[k]|^2
        for {set k 0} {$k <= $hop} {incr k} {
            set m [expr {($length - $k) % $length}]
            set ar [lindex $zr $k]
            set ai [lindex $zi $k]
            set br [lindex $zr $m]
            set bi [lindex $zi $m]
            set both [expr {(($ar + $br) ** 2 + ($ai - $bi) ** 2 + ($ai + $bi) ** 2 + ($ar - $br) ** 2) / 4}]
            lset power $k [expr {[lindex $power $k] + $both}]
        }
    }

    # Scale to one-sided density, DC and Nyquist bins not doubled
    set scale [expr {2.0 / ($rate * $weight * $segments)}]
    set power [lmap value $power {expr {$value * $scale}}]
    lset power 0 [expr {[lindex $power 0] / 2}]
    lset power $hop [expr {[lindex $power $hop] / 2}]
    list [expr {double($rate) / $length}] $segments $power
}

# Average power over +-fraction of each bin's frequency, at least a bin
# either side, from bin first on
proc spectrum::smooth {power resolution fraction first} {
    set sums {0.0}
    foreach value $power {
        lappend sums [expr {[lindex $sums end] + $value}]
    }
    set last [expr {[llength $power] - 1}]
    set result {}
    for {set k $first} {$k <= $last} {incr k} {
        set reach [expr {max(1, int($fraction * $k))}]
        set low [expr {max(1, $k - $reach)}]
        set high [expr {min($last, $k + $reach)}]
        lappend result [expr {([lindex $sums [expr {$high + 1}]] - [lindex $sums $low]) / ($high - $low + 1)}]
    }
    return $result
}

# Integrate a density squared by trapezoids between two frequencies
proc spectrum::integral {freq power low high} {
    expr {[measure::average $freq $power $low $high] * ($high - $low)}
}

# Read a sampled record: comment lines, then time and value at a fixed period
#
# Returns {period values}.
proc records::series {path minimum} {
    set times {}
    set values {}
    foreach {lineno time value} [measure::pairs $path] {
        lappend times [measure::number $time "$path:$lineno"]
        lappend values [measure::number $value "$path:$lineno"]
    }
    set count [llength $values]
    if {$count < max(2, $minimum)} {
        measure::fail "$path: $count samples, at least [expr {max(2, $minimum)}] needed"
    }
    set period [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$period <= 0} {
        measure::fail "$path: time does not advance"
    }

    # Refuse a missing or repeated sample
    set first [lindex $times 0]
    set k 0
    foreach t $times {
        if {abs($t - $first - $k * $period) > 1e-3 * $period} {
            measure::fail "$path: sample $k at $t s is off the [format %.6g $period] s grid"
        }
        incr k
    }
    list $period $values
}

# Read the transistors' density from the noise bench's run folder
proc records::transistors {dir} {
    lassign [measure::table [file join $dir noise.dat] 1 10] freq density
    foreach value $density {
        if {$value <= 0} {
            measure::fail "[file join $dir noise.dat]: noise density $value is not positive"
        }
    }
    list $freq $density
}

# Interpolate a density as a power law between points
proc records::power_law {freq density at} {
    set i [measure::bracket $freq $at]
    lassign [lrange $freq $i $i+1] fa fb
    lassign [lrange $density $i $i+1] da db
    expr {$da * ($db / $da) ** (log($at / $fa) / log($fb / $fa))}
}

# Output density of the continuous cascade from the model's parameters
#
# Each section's own noise is white at its output at DC, shaped by its own
# response and by the sections after it, as the model injects it.
proc records::analytic_density {params range freq} {
    set shapes {}
    foreach section {lq hq} {
        set x [expr {$freq / [dict get $params ${section}${range}_f0_hz]}]
        lappend shapes [expr {1.0 / ((1 - $x * $x) ** 2 + ($x / [dict get $params ${section}${range}_q]) ** 2)}]
    }
    lassign $shapes lq hq
    set lq_noise [dict get $params lq${range}_noise_vrthz]
    set hq_noise [dict get $params hq${range}_noise_vrthz]
    set hq_gain [dict get $params hq${range}_gain]
    expr {sqrt($lq_noise ** 2 * $lq * $hq_gain ** 2 * $hq + $hq_noise ** 2 * $hq)}
}

# Group delay of the cascade at a frequency, each section
# (1 + x^2) / (w0 Q ((1 - x^2)^2 + (x/Q)^2))
proc records::group_delay {sections freq} {
    set delay 0.0
    foreach {f0 q} $sections {
        set x [expr {$freq / $f0}]
        set delay [expr {$delay + (1 + $x * $x) / (2 * acos(-1) * $f0 * $q * ((1 - $x * $x) ** 2 + ($x / $q) ** 2))}]
    }
    return $delay
}

proc records::model_sections {params range} {
    list [dict get $params lq${range}_f0_hz] [dict get $params lq${range}_q] \
        [dict get $params hq${range}_f0_hz] [dict get $params hq${range}_q]
}

# Start the model on one task, its output read by finish
proc records::start {image params task range args} {
    set command [list vvp -n $image +gmc_params=$params +task=$task +range40=[expr {$range == 40}] {*}$args]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        measure::fail "cannot start vvp: $channel"
    }
    return [list $channel "$task, $range MHz"]
}

# Wait for the model and take its figures, refusing a failed run
proc records::finish {run log names} {
    lassign $run channel what
    set output [read $channel]
    set status [catch {close $channel} message]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        measure::fail "model $what failed ($message), see $log"
    }
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            measure::fail "model $what printed [expr {[llength $found] / 2}] lines $name = value, expected one, see $log"
        }
        dict set figures $name [measure::number [lindex $found 1] "$log: $name"]
    }
    return $figures
}

# Read the figures a post script left in its log
proc records::logged {path name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [measure::slurp $path]]
    if {[llength $found] != 2} {
        measure::fail "$path: [expr {[llength $found] / 2}] lines $name = value, expected one"
    }
    measure::number [lindex $found 1] "$path: $name"
}

proc records::write_data {path header rows} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6e $value}] " "]
    }
    close $channel
}

# Round a frequency to two significant digits
proc records::round_frequency {freq} {
    set scale [expr {10 ** floor(log10($freq) - 1)}]
    expr {round($freq / $scale) * $scale}
}

proc records::megahertz {freq} {
    string trimright [string trimright [format %.3f [expr {$freq / 1e6}]] 0] .
}

# Compare the model's noise with the transistors' in one range
proc records::noise {out range params record dir} {
    variable plan
    variable lowest
    variable band_low
    variable smoothing
    variable table_points

    set fnom [expr {$range * 1e6}]
    set top [expr {2 * $fnom}]
    set length [dict get $plan $range length]
    lassign [series $record $length] period samples
    lassign [spectrum::welch $samples [expr {1.0 / $period}] $length] resolution segments power
    progress "$range MHz: $segments segments of $length samples, [format %.1f [expr {$resolution / 1e3}]] kHz bins"

    # Cover the table from the bin below its first frequency
    set first [expr {max(2, int($lowest / $resolution))}]
    set last [expr {int(ceil($top / $resolution)) + 1}]
    if {$last >= [llength $power]} {
        measure::fail "$record: bins end at [expr {($length / 2) * $resolution}] Hz, below twice the cutoff"
    }
    set freq {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend freq [expr {$k * $resolution}]
    }
    lassign [transistors $dir] spice_freq spice_density
    measure::span $spice_freq $lowest $top "[file join $dir noise.dat]"
    set spice_power [lmap f $freq {expr {[power_law $spice_freq $spice_density $f] ** 2}}]
    set analytic_power [lmap f $freq {expr {[analytic_density $params $range $f] ** 2}}]

    # Smooth each curve alike over +-5% of frequency
    set smoothed {}
    foreach name {model spice analytic} curve [list [lrange $power $first $last] $spice_power $analytic_power] {
        set padded [concat [lrepeat $first 0.0] $curve]
        dict set smoothed $name [spectrum::smooth $padded $resolution $smoothing $first]
    }

    # Write the curves for the datasheet plot
    set rows {}
    foreach f $freq model [dict get $smoothed model] spice [dict get $smoothed spice] analytic [dict get $smoothed analytic] {
        if {$f > $top * 1.0001} {
            break
        }
        lappend rows [list $f [expr {sqrt($model)}] [expr {sqrt($spice)}] [expr {sqrt($analytic)}]]
    }
    write_data [file join $out model_noise_$range.dat] [list \
        "Differential output noise, $range MHz range, generated by tools/model_records.tcl (make model-records)" \
        [format "Model by Welch's method: Hann window, 50%% overlap, %d segments of %d samples, %.1f kHz bins" \
            $segments $length [expr {$resolution / 1e3}]] \
        "Every curve is averaged in power over +-5% of frequency, at least one bin either side" \
        "frequency_hz model_v_rthz transistors_v_rthz model_analytic_v_rthz"] $rows

    # Take the table points, log-spaced from 100 kHz to twice the cutoff
    set table {}
    for {set i 0} {$i < $table_points} {incr i} {
        set f [round_frequency [expr {$lowest * ($top / $lowest) ** ($i / double($table_points - 1))}]]
        set row [list $f]
        foreach name {model analytic spice} {
            lappend row [expr {sqrt([measure::interp $freq [dict get $smoothed $name] $f])}]
        }
        lappend table $row
    }

    # Integrate the raw bins and the transistors' sweep from 1 MHz
    set bins {}
    for {set k 0} {$k < [llength $power]} {incr k} {
        lappend bins [expr {$k * $resolution}]
    }
    set model_rms [expr {sqrt([spectrum::integral $bins $power $band_low $top])}]
    set spice_rms [expr {sqrt([spectrum::integral $spice_freq [lmap d $spice_density {expr {$d * $d}}] $band_low $top])}]
    set grid {}
    for {set k 0} {$k <= 4000} {incr k} {
        lappend grid [expr {$band_low + ($top - $band_low) * $k / 4000.0}]
    }
    set analytic_rms [expr {sqrt([spectrum::integral $grid [lmap f $grid {expr {[analytic_density $params $range $f] ** 2}}] $band_low $top])}]

    # Check the Welch estimate against the model's own parameters
    if {abs($model_rms / $analytic_rms - 1) > 0.05} {
        measure::fail [format "%d MHz: the model's record gives %.1f uV rms from 1 MHz, its parameters %.1f uV rms" \
            $range [expr {$model_rms * 1e6}] [expr {$analytic_rms * 1e6}]]
    }
    dict create resolution $resolution segments $segments length $length table $table \
        model_rms $model_rms analytic_rms $analytic_rms spice_rms $spice_rms \
        bench_rms [expr {[logged [file join $dir post.log] vn_above_1mhz_uv] * 1e-6}]
}

# Write the analytic group delay of the model's sections and of the ideal
# Butterworth, 40 points a decade from 100 kHz to four times the cutoff
proc records::delay_curve {out range params} {
    set fnom [expr {$range * 1e6}]
    set sections [model_sections $params $range]
    set ideal [list $fnom 0.5412 $fnom 1.3066]
    set rows {}
    set stop [expr {4 * $fnom}]
    set count [expr {int(round(40 * log10($stop / 1e5)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {1e5 * ($stop / 1e5) ** ($i / double($count))}]
        lappend rows [list $f [group_delay $sections $f] [group_delay $ideal $f]]
    }
    write_data [file join $out group_delay_$range.dat] [list \
        "Group delay, $range MHz range, generated by tools/model_records.tcl (make model-records)" \
        "Analytic cascade of the model's sections, beside the ideal Butterworth at the nominal cutoff" \
        "frequency_hz model_s butterworth_s"] $rows
    group_delay $sections 0.0
}

proc records::fixed {value digits} {
    format %.${digits}f $value
}

# Print the tables in Markdown
proc records::summary {params commit noise steps delays} {
    set lines {}
    lappend lines "Model records at corner [dict get $params corner], commit $commit" ""
    foreach range {10 40} {
        set result [dict get $noise $range]
        lappend lines [format "Output noise density, %s MHz range (nV/rtHz), %d segments of %d samples, %.1f kHz bins" \
            $range [dict get $result segments] [dict get $result length] [expr {[dict get $result resolution] / 1e3}]] ""
        lappend lines "| Frequency (MHz) | Model | Model, analytic | Transistors | Model against transistors (dB) |"
        lappend lines "|---|---|---|---|---|"
        foreach row [dict get $result table] {
            lassign $row f model analytic spice
            lappend lines [format "| %s | %.1f | %.1f | %.1f | %+.2f |" [megahertz $f] \
                [expr {$model * 1e9}] [expr {$analytic * 1e9}] [expr {$spice * 1e9}] [expr {20 * log10($model / $spice)}]]
        }
        lappend lines ""
    }
    lappend lines "Integrated differential output noise, 1 MHz to twice the cutoff (uV rms)" ""
    lappend lines "| Range | Model | Model, analytic | Transistors | Noise bench | Model against transistors (%) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach range {10 40} {
        set result [dict get $noise $range]
        dict with result {
            lappend lines [format "| %s MHz | %.1f | %.1f | %.1f | %.1f | %+.1f |" $range [expr {$model_rms * 1e6}] \
                [expr {$analytic_rms * 1e6}] [expr {$spice_rms * 1e6}] [expr {$bench_rms * 1e6}] \
                [expr {100 * ($model_rms / $spice_rms - 1)}]]
        }
    }
    lappend lines "" \
        "The densities are averaged in power over +-5% of frequency. Below about 1 MHz the transistors" \
        "add flicker noise, which the white model lacks, so the model reads low there." ""
    lappend lines "Step response of 100 mV differential, noise off" ""
    lappend lines "| Range | Rise time 10-90% (ns) | Overshoot (%) | Group delay from the step (ns) | Group delay at DC, analytic (ns) |"
    lappend lines "|---|---|---|---|---|"
    foreach range {10 40} {
        set step [dict get $steps $range]
        lappend lines [format "| %s MHz | %.2f | %.2f | %.2f | %.2f |" $range [dict get $step rise_time_ns] \
            [dict get $step overshoot_pct] [dict get $step group_delay_ns] [expr {[dict get $delays $range] * 1e9}]]
    }
    join $lines \n
}

proc records::commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return unknown
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with changes"
    }
    return $commit
}

proc records::main {image out} {
    variable plan
    variable seed
    set commit [commit]
    set spec [file join $out spec]
    set model_runs [lsort [glob -nocomplain -directory [file join $spec model] -type d *]]
    if {[llength $model_runs] == 0} {
        measure::fail "[file join $spec model]: no run of the model bench"
    }

    # Merge the runs' parameters, each run holding its own setting
    set params {}
    foreach run $model_runs {
        dict for {key value} [model::read_params [file join $run gmc_filter.params]] {
            if {[dict exists $params $key] && [dict get $params $key] ne $value} {
                measure::fail "$run: $key is $value, another run gave [dict get $params $key]"
            }
            dict set params $key $value
        }
    }
    set given [model::given $params]
    if {10 ni $given || 40 ni $given} {
        measure::fail "[file join $spec model]: the runs give the [join $given ,] settings only, the records need 10 and 40"
    }
    set work [file join $out model]
    file mkdir $work
    set params_path [file join $work gmc_filter.params]
    model::write_params $params_path [dict get $params corner] [dict remove $params corner] \
        "Merged by tools/model_records.tcl from the model bench's runs under $spec"
    set noise_dirs {}
    foreach range {10 40} {
        set dir [file join $spec noise tt_range40_[expr {$range == 40}].0]
        if {![file isdirectory $dir]} {
            measure::fail "$dir: no run of the noise bench"
        }
        dict set noise_dirs $range $dir
    }
    if {[dict get $params corner] ne "tt"} {
        measure::fail "$params_path: corner [dict get $params corner], the records are taken at tt"
    }

    # Run the noise records of both ranges side by side, then the steps
    set runs {}
    foreach range {10 40} {
        dict with plan $range {}
        set samples [expr {($segments + 1) * $length / 2}]
        progress "$range MHz: noise record of $samples samples every $decimation steps"
        dict set runs $range [start $image $params_path noise $range +out=[file join $work noise_$range.txt] \
            +gmc_seed=$seed +noise_samples=$samples +noise_decimation=$decimation]
    }
    foreach range {10 40} {
        finish [dict get $runs $range] [file join $work noise_$range.log] {noise_samples noise_rms_uv}
    }
    set steps {}
    foreach range {10 40} {
        progress "$range MHz: step"
        dict set steps $range [finish [start $image $params_path step $range +out=[file join $out step_$range.dat]] \
            [file join $work step_$range.log] {rise_time_ns overshoot_pct group_delay_ns analytic_group_delay_ns}]
        series [file join $out step_$range.dat] 100
    }

    # Estimate the spectra and write the curves
    set noise {}
    set delays {}
    foreach range {10 40} {
        dict set noise $range [noise $out $range $params [file join $work noise_$range.txt] [dict get $noise_dirs $range]]
        dict set delays $range [delay_curve $out $range $params]
    }
    summary $params $commit $noise $steps $delays
}

# Run unless the tests load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/model_records.tcl IMAGE RECORD_FOLDER"
        exit 2
    }
    if {[catch {records::main {*}$argv} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
    puts $message
}
