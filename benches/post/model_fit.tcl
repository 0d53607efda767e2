# Section fits and parameter file of the filter model

source [file join [file dirname [file normalize [info script]]] .. .. tools measure.tcl]

# Settings by their key tag: 10 and 40 MHz with MID low, the 20 MHz
# low-power (RANGE low) and low-noise (RANGE high) settings with MID high
namespace eval model {
    variable settings {10 40 20l 20n}
}

# Name the setting of the RANGE and MID levels
proc model::setting {range40 mid} {
    lindex $model::settings [expr {$range40 + 2 * $mid}]
}

proc model::nominal {setting} {
    dict get {10 10e6 40 40e6 20l 20e6 20n 20e6} $setting
}

proc model::describe {setting} {
    dict get {10 "10 MHz" 40 "40 MHz" 20l "20 MHz low-power" 20n "20 MHz low-noise"} $setting
}

# List the parameter keys in file order, corner first
proc model::keys {{settings ""}} {
    if {$settings eq ""} {
        set settings $model::settings
    }
    set keys {corner}
    foreach setting $settings {
        foreach section {lq hq} {
            foreach field {f0_hz q gain} {
                lappend keys $section${setting}_$field
            }
        }
        foreach section {lq hq} {
            lappend keys $section${setting}_noise_vrthz
        }
    }
    return $keys
}

# Fit a second-order lowpass to its complex response
#
# The gain is taken at the lowest frequency and f0 where the phase crosses
# -90 degrees. Between the two points around the crossing the inverse response
# is interpolated, its real part linearly in f^2 and its imaginary part
# linearly in f, which is exact for an ideal biquad. Returns {gain f0 q}.
proc model::fit {freq re im what} {
    set pi [expr {acos(-1)}]
    set gain [expr {hypot([lindex $re 0], [lindex $im 0])}]
    if {$gain <= 0} {
        measure::fail "$what: no response at the lowest frequency"
    }

    # Unwrap the phase from the lowest frequency on
    set phase [expr {atan2([lindex $im 0], [lindex $re 0]) * 180 / $pi}]
    if {abs($phase) > 45} {
        measure::fail "$what: phase [format %.1f $phase] degrees at [lindex $freq 0] Hz, not a lowpass in phase"
    }
    set phases [list $phase]
    for {set i 1} {$i < [llength $freq]} {incr i} {
        set step [measure::wrap [expr {atan2([lindex $im $i], [lindex $re $i]) - atan2([lindex $im $i-1], [lindex $re $i-1])}]]
        set phase [expr {$phase + $step * 180 / $pi}]
        lappend phases $phase
    }

    # Find the first crossing of -90 degrees
    set down [lsearch -inline -index 1 [measure::crossings $freq $phases -90.0] down]
    if {$down eq ""} {
        measure::fail "$what: phase does not cross -90 degrees up to [lindex $freq end] Hz"
    }
    set b [lindex $down 2]
    set a [expr {$b - 1}]

    # Interpolate the inverse response at the crossing
    set inverse {}
    foreach i [list $a $b] {
        set x [lindex $re $i]
        set y [lindex $im $i]
        set power [expr {$x * $x + $y * $y}]
        lappend inverse [list [expr {$x / $power}] [expr {-$y / $power}]]
    }
    lassign $inverse first second
    lassign $first ra ia
    lassign $second rb ib
    set fa [lindex $freq $a]
    set fb [lindex $freq $b]
    set f0 [expr {sqrt($fa * $fa + ($fb * $fb - $fa * $fa) * $ra / ($ra - $rb))}]
    set imaginary [expr {$ia + ($ib - $ia) * ($f0 - $fa) / ($fb - $fa)}]
    if {$imaginary <= 0} {
        measure::fail "$what: no damping at f0 [format %.6g $f0] Hz"
    }
    list $gain $f0 [expr {1 / ($imaginary * $gain)}]
}

# Fit both sections from the written responses
#
# sections.dat holds the real and imaginary parts of V(MID)/V(IN) and of
# V(OUT)/V(MID). Returns a dict of section {gain f0 q}.
proc model::sections {path} {
    lassign [measure::table $path 4 10] freq lq_re lq_im hq_re hq_im
    dict create \
        lq [fit $freq $lq_re $lq_im "$path: low-Q section"] \
        hq [fit $freq $hq_re $hq_im "$path: high-Q section"]
}

# Read a noise density at one frequency, as a power law between points
proc model::density {path at} {
    lassign [measure::table $path 1 3] freq density
    foreach value $density {
        if {$value <= 0} {
            measure::fail "$path: noise density $value is not positive"
        }
    }
    set logd [measure::log10s $density "$path: density"]
    set logf [measure::log10s $freq "$path: frequency"]
    if {[catch {measure::interp $logf $logd [expr {log10($at)}]} value]} {
        measure::fail "$path: $value"
    }
    expr {10 ** $value}
}

# Magnitude of a second-order lowpass at f against its DC gain
proc model::shape {f f0 q} {
    set x [expr {double($f) / $f0}]
    expr {1.0 / sqrt((1 - $x * $x) ** 2 + ($x / $q) ** 2)}
}

# Take the high-Q section's own noise from the output and mid-point densities
proc model::own_noise {out mid gain} {
    set own [expr {$out * $out - ($gain * $mid) ** 2}]
    if {$own <= 0} {
        measure::fail [format "output noise %.4g V/rtHz is not above the low-Q section's %.4g V/rtHz times gain %.4g" $out $mid $gain]
    }
    expr {sqrt($own)}
}

# List the settings that have any key in a dict of values
proc model::given {values} {
    variable settings
    set given {}
    foreach setting $settings {
        foreach key [lrange [keys $setting] 1 end] {
            if {[dict exists $values $key]} {
                lappend given $setting
                break
            }
        }
    }
    return $given
}

# Write the parameter file, with every key of each setting that has any
proc model::write_params {path corner values header} {
    set text ""
    foreach line [split $header \n] {
        append text "# $line\n"
    }
    set given [given $values]
    if {$given eq ""} {
        measure::fail "$path: no value of any setting"
    }
    append text "\ncorner $corner\n"
    foreach key [lrange [keys $given] 1 end] {
        if {![dict exists $values $key]} {
            measure::fail "$path: no value for $key"
        }
        append text [format "%s %.9g\n" $key [dict get $values $key]]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the parameter file back: the corner and every key of each setting
# that has any, exactly once, and nothing else
proc model::read_params {path} {
    set values {}
    foreach {lineno key text} [measure::pairs $path] {
        if {$key ni [keys]} {
            measure::fail "$path:$lineno: unknown key $key"
        }
        if {[dict exists $values $key]} {
            measure::fail "$path:$lineno: $key given twice"
        }
        if {$key eq "corner"} {
            if {![regexp {^\w+$} $text]} {
                measure::fail "$path:$lineno: corner \"$text\" is not a word"
            }
            dict set values $key $text
        } else {
            dict set values $key [measure::number $text "$path:$lineno"]
        }
    }
    set given [given $values]
    if {$given eq ""} {
        measure::fail "$path: no value of any setting"
    }
    foreach key [keys $given] {
        if {![dict exists $values $key]} {
            measure::fail "$path: no value for $key"
        }
    }
    return $values
}
