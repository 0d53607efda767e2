# SPICE cards and values in Tcl

# Read a deck with continuation lines joined
proc read_deck {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Split a card into nets, the cell or model, and parameters
proc parse_card {line} {
    set nets {}
    set params {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    list [lrange $nets 0 end-1] [lindex $nets end] $params
}

# Evaluate a SPICE number or braced expression, in SI units
proc spice_value {text params} {
    set text [string trim $text "{}' "]
    dict for {key value} $params {
        regsub -all -nocase "\\m$key\\M" $text "($value)" text
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    while {[regexp -nocase -indices {([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])(?![a-z0-9])} $text \
            all number suffix]} {
        set digits [string range $text {*}$number]
        set factor [dict get $scale [string tolower [string range $text {*}$suffix]]]
        set text [string replace $text {*}$all "($digits*$factor)"]
    }
    if {[catch {expr $text} value]} {
        error "cannot evaluate \"$text\": $value"
    }
    return $value
}
