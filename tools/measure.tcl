# Measurement library for post scripts

namespace eval measure {
    variable tool [file rootname [file tail $::argv0]]
    variable failed {}
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # Operating point check at rest
    variable settle_window 10e-6
    variable drift_limit 0.1e-3
}

# Report a measurement fault
proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && abs($value) <= 1.7976931348623157e308}
}

# Parse one plain decimal number
proc measure::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$where: not a number: \"$text\""
    }
    set value [expr {double($text)}]
    if {![finite $value]} {
        fail "$where: out of range: \"$text\""
    }
    return $value
}

# Pick the run folder
proc measure::folder {datafile} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    if {[file exists $datafile]} {
        return [pwd]
    }
    if {[llength $::argv] > 0} {
        return [lindex $::argv 0]
    }
    return [pwd]
}

proc measure::slurp {path} {
    if {![file exists $path]} {
        fail "$path: missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path: empty"
    }
    return $text
}

# Read a file of two words a line, skipping blank and # comment lines
#
# Returns a flat list of line number, first word and second word.
proc measure::pairs {path} {
    set found {}
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$path:$lineno: garbled, [llength $words] words instead of 2"
        }
        lappend found $lineno {*}$words
    }
    return $found
}

# Read key value pairs written by echo
proc measure::meta {path keys} {
    set words [string map {\" " " = " "} [slurp $path]]
    if {[catch {llength $words}] || [llength $words] % 2} {
        fail "$path: garbled, expected key value pairs"
    }
    set values {}
    foreach {key text} $words {
        dict set values $key $text
    }
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "$path: no value for $key"
        }
        dict set result $key [number [dict get $values $key] "$path: $key"]
    }
    return $result
}

# Read a wrdata table of count vectors
#
# Both layouts are accepted: a scale column before every vector (the default)
# and one scale column for all (wr_singlescale). Rows that repeat the previous
# scale value replace it, because ngspice prints times with nine digits and a
# tiny step can repeat one.
proc measure::table {path count minimum} {
    set rows {}
    set width 0
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $words]
            if {$width != 2 * $count && $width != $count + 1} {
                fail "$path:$lineno: $width columns, expected [expr {2 * $count}] for $count vectors"
            }
        } elseif {[llength $words] != $width} {
            fail "$path:$lineno: garbled, [llength $words] columns instead of $width"
        }
        set numbers [lmap word $words {number $word "$path:$lineno"}]
        if {$width == $count + 1} {
            lappend rows $numbers
            continue
        }
        set scale [lindex $numbers 0]
        set row [list $scale]
        foreach {x y} $numbers {
            if {abs($x - $scale) > 1e-9 * abs($scale)} {
                fail "$path:$lineno: scale columns disagree ($x, $scale)"
            }
            lappend row $y
        }
        lappend rows $row
    }

    # Check the scale order
    set kept {}
    foreach row $rows {
        if {[llength $kept] > 0} {
            set previous [lindex $kept end 0]
            if {[lindex $row 0] < $previous} {
                fail "$path: scale falls from $previous to [lindex $row 0], two sweeps in one file?"
            }
            if {[lindex $row 0] == $previous} {
                lset kept end $row
                continue
            }
        }
        lappend kept $row
    }
    if {[llength $kept] < $minimum} {
        fail "$path: [llength $kept] points, at least $minimum needed"
    }

    # Split into columns
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        lappend columns [lmap row $kept {lindex $row $column}]
    }
    return $columns
}

# Find i with xs(i) <= x <= xs(i+1)
proc measure::bracket {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $high]} {
        fail "$x is outside [lindex $xs 0] .. [lindex $xs $high]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interp {xs ys x} {
    set i [bracket $xs $x]
    set xa [lindex $xs $i]
    set xb [lindex $xs $i+1]
    set ya [lindex $ys $i]
    set yb [lindex $ys $i+1]
    expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}
}

proc measure::log10s {values what} {
    lmap value $values {
        if {$value <= 0} {
            fail "$what is not positive ($value)"
        }
        expr {log10($value)}
    }
}

proc measure::db {values what} {
    lmap value [log10s $values $what] {expr {20 * $value}}
}

# Check that the data span a window
#
# A window edge that misses the data by a few parts per million is pulled in,
# because echo writes six significant digits.
proc measure::span {xs start stop what} {
    if {$stop <= $start} {
        fail "$what: window $start .. $stop is empty"
    }
    set slack [expr {1e-5 * max(abs($start), abs($stop))}]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$start < $first - $slack || $stop > $last + $slack} {
        fail "$what: data cover $first .. $last, not $start .. $stop"
    }
    list [expr {max($start, $first)}] [expr {min($stop, $last)}]
}

# Cut a piecewise-linear waveform to a window
proc measure::clip {xs ys start stop} {
    set first [bracket $xs $start]
    set last [expr {[bracket $xs $stop] + 1}]
    set cx [list $start]
    set cy [list [interp $xs $ys $start]]
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        if {[lindex $xs $i] > $start && [lindex $xs $i] < $stop} {
            lappend cx [lindex $xs $i]
            lappend cy [lindex $ys $i]
        }
    }
    lappend cx $stop
    lappend cy [interp $xs $ys $stop]
    list $cx $cy
}

# Average a piecewise-linear waveform over a window
proc measure::average {xs ys start stop} {
    lassign [clip $xs $ys $start $stop] cx cy
    set area 0.0
    for {set i 1} {$i < [llength $cx]} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $cy $i] + [lindex $cy $i-1])
            * ([lindex $cx $i] - [lindex $cx $i-1])}]
    }
    expr {$area / ($stop - $start)}
}

proc measure::extreme {values which} {
    tcl::mathfunc::$which {*}$values
}

# Count whole cycles of a tone in a window
proc measure::cycles {start stop frequency what} {
    if {$frequency <= 0} {
        fail "$what: frequency $frequency is not positive"
    }
    set cycles [expr {($stop - $start) * $frequency}]
    set whole [expr {round($cycles)}]
    set slack [expr {1e-3 + 1e-5 * $frequency * (abs($start) + abs($stop))}]
    if {$whole < 1 || abs($cycles - $whole) > $slack} {
        fail "$what: window holds [format %.6g $cycles] cycles, not a whole number"
    }
    return $whole
}

# Sample a piecewise-linear waveform on a uniform grid
proc measure::resample {xs ys start step count} {
    set samples {}
    set i 0
    set end [expr {[llength $xs] - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$i < $end && [lindex $xs $i+1] < $t} {
            incr i
        }
        set xa [lindex $xs $i]
        set xb [lindex $xs $i+1]
        set ya [lindex $ys $i]
        lappend samples [expr {$ya + ([lindex $ys $i+1] - $ya) * ($t - $xa) / ($xb - $xa)}]
    }
    return $samples
}

# Size the DFT grid for a window
#
# The grid is at least twice as dense as the simulator's points in the window
# and has 64 samples per cycle of the fastest bin.
proc measure::grid_size {xs start stop top_bin} {
    set inside 0
    foreach x $xs {
        if {$x >= $start && $x <= $stop} {
            incr inside
        }
    }
    expr {max(2 * $inside, 64 * $top_bin, 256)}
}

# Take DFT bins (cycles per window) of uniform samples as phasors
#
# Each bin gives {re im} of A exp(j phi) for a tone A cos(w t + phi), with t
# from the first sample. Bin 0 gives {mean 0}.
proc measure::phasors {samples wanted} {
    set count [llength $samples]
    set result {}
    foreach bin $wanted {
        if {$bin == 0} {
            lappend result [list [expr {[tcl::mathop::+ {*}$samples] / double($count)}] 0.0]
            continue
        }
        set omega [expr {2 * acos(-1) * $bin / $count}]
        set re 0.0
        set im 0.0
        set k 0
        foreach sample $samples {
            set re [expr {$re + $sample * cos($omega * $k)}]
            set im [expr {$im - $sample * sin($omega * $k)}]
            incr k
        }
        lappend result [list [expr {2 * $re / $count}] [expr {2 * $im / $count}]]
    }
    return $result
}

# Turn phasors into amplitudes, the mean for bin 0
proc measure::amplitudes {wanted phasors} {
    lmap bin $wanted phasor $phasors {
        lassign $phasor re im
        expr {$bin == 0 ? $re : hypot($re, $im)}
    }
}

# Take DFT bin amplitudes (cycles per window) of uniform samples
#
# Bin 0 gives the mean.
proc measure::bins {samples wanted} {
    amplitudes $wanted [phasors $samples $wanted]
}

# Resample a window and return phasors at the given bins
proc measure::phasor_spectrum {xs ys start stop wanted} {
    set count [grid_size $xs $start $stop [extreme $wanted max]]
    set step [expr {($stop - $start) / $count}]
    phasors [resample $xs $ys $start $step $count] $wanted
}

# Resample a window and return amplitudes at the given bins
proc measure::spectrum {xs ys start stop wanted} {
    amplitudes $wanted [phasor_spectrum $xs $ys $start $stop $wanted]
}

# Divide two phasors: {magnitude phase}, the phase in radians within +-pi
proc measure::ratio {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    if {$c == 0 && $d == 0} {
        fail "division by a zero phasor"
    }
    list [expr {hypot($a, $b) / hypot($c, $d)}] [wrap [expr {atan2($b, $a) - atan2($d, $c)}]]
}

proc measure::wrap {angle} {
    set pi [expr {acos(-1)}]
    expr {$angle - 2 * $pi * round($angle / (2 * $pi))}
}

# Loop gain from the voltage and current injection ratios (Middlebrook):
# T = (Tv Ti - 1) / (Tv + Ti + 2), exact whatever the impedances on either
# side of the injection point. Returns the lists {re im} of T.
proc measure::loop_gain {tvre tvim tire tiim} {
    set re {}
    set im {}
    foreach a $tvre b $tvim c $tire d $tiim {
        set numre [expr {$a * $c - $b * $d - 1}]
        set numim [expr {$a * $d + $b * $c}]
        set denre [expr {$a + $c + 2}]
        set denim [expr {$b + $d}]
        set den [expr {$denre * $denre + $denim * $denim}]
        if {$den == 0} {
            fail "Tv + Ti + 2 is zero, the injection data are not a loop"
        }
        lappend re [expr {($numre * $denre + $numim * $denim) / $den}]
        lappend im [expr {($numim * $denre - $numre * $denim) / $den}]
    }
    list $re $im
}

# Phase of a complex sequence in radians, unwrapped from its first point
proc measure::unwrap {re im} {
    set phase {}
    foreach x $re y $im {
        set raw [expr {atan2($y, $x)}]
        if {[llength $phase] == 0} {
            lappend phase $raw
        } else {
            lappend phase [expr {[lindex $phase end] + [wrap [expr {$raw - $previous}]]}]
        }
        set previous $raw
    }
    return $phase
}

# Ideal Butterworth lowpass of an order at x = f / fc: {magnitude phase}
proc measure::butterworth {order x} {
    set pi [expr {acos(-1)}]
    set phase 0.0
    for {set k 1} {2 * $k <= $order} {incr k} {
        set damping [expr {2 * sin((2 * $k - 1) * $pi / (2 * $order))}]
        set phase [expr {$phase - atan2($damping * $x, 1 - $x * $x)}]
    }
    if {$order % 2} {
        set phase [expr {$phase - atan($x)}]
    }
    list [expr {1 / sqrt(1 + $x ** (2 * $order))}] $phase
}

# Find the first half-power crossing below the gain at the lowest frequency
#
# gain is in dB. Returns the frequency of the crossing and the index of the
# first point past it.
proc measure::cutoff {freq gain} {
    set level [expr {[lindex $gain 0] - 10 * log10(2)}]
    set down [lsearch -inline -index 1 [crossings [log10s $freq "frequency"] $gain $level] down]
    if {$down eq ""} {
        fail "no crossing of [format %.2f $level] dB up to [lindex $freq end] Hz"
    }
    list [expr {10 ** [lindex $down 0]}] [lindex $down 2]
}

# Find level crossings of ys, linear between points
proc measure::crossings {xs ys level} {
    set found {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set ya [lindex $ys $i-1]
        set yb [lindex $ys $i]
        if {($ya >= $level) == ($yb >= $level)} {
            continue
        }
        set xa [lindex $xs $i-1]
        set x [expr {$xa + ([lindex $xs $i] - $xa) * ($level - $ya) / ($yb - $ya)}]
        lappend found [list $x [expr {$yb < $level ? "down" : "up"}] $i]
    }
    return $found
}

# Find when a waveform last enters a band around final and stays there
#
# The result is refused when the entry falls in the last tenth of the window
# or the waveform still moves by more than the band there, because the final
# value is then not known well enough.
proc measure::settle {xs ys start stop final band} {
    lassign [clip $xs $ys $start $stop] cx cy
    set outside -1
    for {set i 0} {$i < [llength $cx]} {incr i} {
        if {abs([lindex $cy $i] - $final) > $band} {
            set outside $i
        }
    }
    if {$outside == [llength $cx] - 1} {
        fail "still outside +-$band of [format %.6g $final] at the end"
    }
    if {$outside < 0} {
        set entry $start
    } else {
        set ya [lindex $cy $outside]
        set yb [lindex $cy $outside+1]
        set xa [lindex $cx $outside]
        set level [expr {$ya > $final ? $final + $band : $final - $band}]
        set entry [expr {$xa + ([lindex $cx $outside+1] - $xa) * ($level - $ya) / ($yb - $ya)}]
    }

    # Refuse a window too short to judge
    set tail [expr {$stop - 0.1 * ($stop - $start)}]
    if {$entry > $tail} {
        fail "enters the band at [format %.6g $entry] in the last tenth of the window"
    }
    lassign [clip $xs $ys $tail $stop] tx ty
    set swing [expr {[extreme $ty max] - [extreme $ty min]}]
    if {$swing > $band} {
        fail "still moves [format %.3g $swing] in the last tenth of the window, more than the band $band"
    }
    return $entry
}

# Check a step time and band, and return the final value: the mean over
# the last 5% of the data after the step
proc measure::after_step {xs ys tstep band} {
    set stop [lindex $xs end]
    if {$tstep < [lindex $xs 0] || $tstep >= $stop} {
        fail "tstep $tstep is outside the data [lindex $xs 0] .. $stop"
    }
    if {$band <= 0} {
        fail "band $band is not positive"
    }
    average $xs $ys [expr {$stop - 0.05 * ($stop - $tstep)}] $stop
}

# Judge the operating point by a check transient at rest
#
# opcheck.dat holds VDDI and V(OA) - V(OB) from the operating point on.
# ngspice's transient fallback stops before the tuning loop settles. Near
# 11 kHz of loop unity gain an error of 1 mV in OA - OB moves OA - OB by about
# 0.5 mV and VDDI by 0.65 mV in 10 us, so each must move by less than
# drift_limit over at least settle_window. OA - OB itself is the op-amp's
# offset and is not judged. A prefix sets the figures apart where one script
# judges several runs.
#
# Each analysis finds its own operating point, and one may fall back where
# the check transient did not, so run.log must show no transient operating
# point at all.
proc measure::operating_point {dir {prefix ""}} {
    variable settle_window
    variable drift_limit
    set path [file join $dir opcheck.dat]
    lassign [table $path 2 10] time vddi oaob
    set length [expr {[lindex $time end] - [lindex $time 0]}]
    if {$length < $settle_window * (1 - 1e-5)} {
        fail [format "%s: covers %.3g us at rest, the check needs %.3g us" $path [expr {$length * 1e6}] [expr {$settle_window * 1e6}]]
    }

    # Take the largest excursion from the starting point
    set drifts {}
    foreach values [list $vddi $oaob] {
        set first [lindex $values 0]
        set drift 0.0
        foreach value $values {
            set drift [expr {max($drift, abs($value - $first))}]
        }
        lappend drifts $drift
    }
    lassign $drifts vddi_drift oaob_drift
    if {$vddi_drift >= $drift_limit || $oaob_drift >= $drift_limit} {
        fail [format "operating point not settled: at rest VDDI moves %.4g mV and V(OA) - V(OB) %.4g mV in %.3g us, the limit is %.3g mV" \
            [expr {$vddi_drift * 1e3}] [expr {$oaob_drift * 1e3}] [expr {$length * 1e6}] [expr {$drift_limit * 1e3}]]
    }

    # Count the analyses that took ngspice's transient operating point. The
    # check above judges whether such a point has settled, and the count is
    # printed so that a fallback never passes unseen.
    set log [file join $dir run.log]
    set fallbacks [regexp -all -nocase {transient op started} [slurp $log]]

    figure ${prefix}op_fallbacks {
        set fallbacks
    }
    figure ${prefix}op_drift_vddi_mv {
        expr {$vddi_drift * 1e3}
    }
    figure ${prefix}op_drift_oaob_mv {
        expr {$oaob_drift * 1e3}
    }
}

# Print one figure or record its failure
#
# Usage: figure name ?-needs {names}? body
# The body runs in the caller's scope and returns the value.
proc measure::figure {name args} {
    variable tool
    variable failed
    set body [lindex $args end]
    set needs [expr {[lindex $args 0] eq "-needs" ? [lindex $args 1] : {}}]
    foreach need $needs {
        if {$need in $failed} {
            lappend failed $name
            puts stderr "$tool: $name: not computed because $need failed"
            return
        }
    }
    if {[catch {uplevel 1 $body} value] ni {0 2}} {
        lappend failed $name
        puts stderr "$tool: $name: $value"
        return
    }
    if {![finite $value]} {
        lappend failed $name
        puts stderr "$tool: $name: result is not a finite number ($value)"
        return
    }
    puts [format "%s = %.6g" $name $value]
    return $value
}

# Run a post script body and set the exit status
proc measure::main {body} {
    variable tool
    variable failed
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
    if {[llength $failed] > 0} {
        puts stderr "$tool: failed: [join $failed {, }]"
        exit 1
    }
    exit 0
}
