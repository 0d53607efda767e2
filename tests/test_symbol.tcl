# Filter symbol and its testbench netlist

set build [file join $scratch symbol]
file mkdir $build

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the ports of gmc_filter from the filter netlist
set ports {}
foreach line [split [read_text [file join $root spice gmc_filter.spice]] \n] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq "gmc_filter"} {
        set ports [lrange $line 2 end]
    }
}
record [expr {[llength $ports] == 13}] "symbol: gmc_filter has 13 ports in its netlist" [join $ports " "]

# Check the symbol's pins against the subcircuit and the port table
set directions {
    INP in INN in OUTP out OUTN out VCM out RANGE in MID in PD in IREF in
    REFP in REFN in VDD inout VSS inout
}
set pins {}
set wrong {}
foreach line [split [read_text [file join $root xschem gmc_filter.sym]] \n] {
    if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> attributes]} continue
    if {![regexp {name=(\S+)} $attributes -> name] || ![regexp {dir=(\S+)} $attributes -> direction]} {
        record 0 "symbol: pin attributes" "cannot read '$line'"
        continue
    }
    lappend pins $name
    if {![dict exists $directions $name] || [dict get $directions $name] ne $direction} {
        lappend wrong "$name $direction"
    }
}
record [expr {$pins eq $ports}] "symbol: pins in the subcircuit's order" [join $pins " "]
record [expr {[llength $pins] == 13 && [llength $wrong] == 0}] "symbol: pin directions" \
    [expr {[llength $wrong] == 0 ? "" : "wrong: [join $wrong {, }]"}]

# Netlist the testbench through its make target
set netlist [file join $build gmc_filter_tb.spice]
if {[auto_execok make] eq "" || [auto_execok xschem] eq ""} {
    record 0 "symbol: testbench netlist" "make or xschem not found on PATH"
    return
}
puts "  netlisting gmc_filter_tb"
flush stdout
set status [catch {exec make --no-print-directory -C $root testbench TB_DIR=$build 2>@1} out]
if {$status != 0 || ![file exists $netlist]} {
    record 0 "symbol: testbench netlist" [string trim $out]
    return
}
record 1 "symbol: testbench netlist" ""
set text [read_text $netlist]

# Check the instance line, VSS being tied to ground in the testbench
set expected [lmap port $ports {expr {$port eq "VSS" ? "GND" : $port}}]
set instances [regexp -all -inline -line -nocase {^xdut\s.*$} $text]
if {[llength $instances] != 1} {
    record 0 "symbol: gmc_filter instance" "[llength $instances] lines start with xdut"
} else {
    set words [lindex $instances 0]
    set nets [lrange $words 1 end-1]
    record [expr {[lindex $words end] eq "gmc_filter" && $nets eq $expected}] \
        "symbol: gmc_filter instance with 13 nets in port order" [lindex $instances 0]
}

# Check that the deck includes the filter netlist
record [regexp -line {^\.include\s+"?spice/gmc_filter\.spice"?\s*$} $text] \
    "symbol: deck includes spice/gmc_filter.spice" \
    [lindex [regexp -inline -line {^\.include.*gmc_filter.*$} $text] 0]
