# Figures printed by a run as name = number, and the order of runs by corner

# meas results are left out: ngspice pads their names, and the benches echo
# the figures made from them.
set figure_pattern {^([A-Za-z_]\w*) = ([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)$}

# Read every figure of a log as name -> list of values, in order; a missing
# log gives none
proc figures {path} {
    global figure_pattern
    set found {}
    if {![file exists $path]} {
        return $found
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp $figure_pattern [string trim $line] -> name value]} {
            dict lappend found $name $value
        }
    }
    close $channel
    return $found
}

# Sort key of a run or row name: the index of the longest corner of corners
# that the name is or starts with (after all of them when none), then the name
proc rank {name} {
    global corners
    set best [llength $corners]
    set length 0
    set index 0
    foreach corner $corners {
        if {($name eq $corner || [string match ${corner}_* $name]) && [string length $corner] > $length} {
            set best $index
            set length [string length $corner]
        }
        incr index
    }
    format %04d:%s $best $name
}
