# Figures printed by a run as name = number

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
