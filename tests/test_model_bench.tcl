# Section fits and parameter file of the model bench

# Load the bench's procedures without running it
set argv0 [info script]
source [file join $root benches model.tcl]

# Sample a biquad as the deck writes it, 40 points a decade from 100 kHz
proc biquad {f0 q gain} {
    set freq [logsweep 1e5 4e8 40]
    set re {}
    set im {}
    foreach f $freq {
        lassign [lowpass $f $f0 $q $gain] a b
        lappend re $a
        lappend im $b
    }
    list $freq $re $im
}

# Write both sections into a case folder
proc write_sections {dir lq hq} {
    lassign [biquad {*}$lq] freq lq_re lq_im
    lassign [biquad {*}$hq] - hq_re hq_im
    write_table [file join $dir sections.dat] $freq [list $lq_re $lq_im $hq_re $hq_im]
    return sections.dat
}

# Check one fitted value against its known answer within a relative tolerance
proc close_to {title value expected {tolerance 0.005}} {
    set error [expr {abs($value - $expected) / abs($expected)}]
    record [expr {$error <= $tolerance}] $title [format "%.6g, expected %.6g, off by %.3f%%" $value $expected [expr {100 * $error}]]
}

# Check that a script fails with a message
proc fails {title script} {
    set status [catch {uplevel 1 $script} message]
    record $status $title [expr {$status ? [lindex [split $message \n] 0] : "no error"}]
}

# Fit the two sections of the 10 MHz Butterworth and of a 40 MHz range
foreach {name lq hq} {
    "10 MHz" {10.02e6 0.541 1.057} {10.01e6 1.307 0.975}
    "40 MHz" {41.3e6 0.518 1.12} {38.7e6 1.42 0.93}
} {
    set dir [folder model-[string map {" " ""} $name]]
    set path [file join $dir [write_sections $dir $lq $hq]]
    set fit [model::sections $path]
    foreach section {lq hq} known [list $lq $hq] {
        lassign $known f0 q gain
        lassign [dict get $fit $section] fitted_gain fitted_f0 fitted_q
        close_to "model: $name $section f0" $fitted_f0 $f0
        close_to "model: $name $section Q" $fitted_q $q
        close_to "model: $name $section gain" $fitted_gain $gain
    }
}

# Fit a biquad with a pole far above f0, as the transistors add
set dir [folder model-pole]
set freq [logsweep 1e5 4e8 40]
set re {}
set im {}
foreach f $freq {
    set x [expr {$f / 10e6}]
    set p [expr {$f / 2e9}]
    set a [expr {1 - $x * $x - $x * $p / 1.307}]
    set b [expr {$x / 1.307 + $p * (1 - $x * $x)}]
    set power [expr {$a * $a + $b * $b}]
    lappend re [expr {$a / $power}]
    lappend im [expr {-$b / $power}]
}
write_table [file join $dir sections.dat] $freq [list $re $im $re $im]
lassign [dict get [model::sections [file join $dir sections.dat]] hq] gain f0 q
close_to "model: f0 with a pole at 2 GHz" $f0 10e6 0.01
close_to "model: Q with a pole at 2 GHz" $q 1.307 0.02

# Refuse a section that never reaches -90 degrees
set dir [folder model-nocross]
set freq [logsweep 1e5 4e8 40]
set re [lmap f $freq {expr {1 / (1 + ($f / 1e7) ** 2)}}]
set im [lmap f $freq {expr {-($f / 1e7) / (1 + ($f / 1e7) ** 2)}}]
write_table [file join $dir sections.dat] $freq [list $re $im $re $im]
fails "model: a first-order section is refused" {model::sections [file join $dir sections.dat]}

# Refuse an inverting section
set dir [folder model-inverting]
set path [file join $dir [write_sections $dir {10e6 0.541 -1.0} {10e6 1.307 1.0}]]
fails "model: an inverting section is refused" {model::sections $path}

# Refuse missing, empty and garbled data files
set dir [folder model-missing]
fails "model: missing sections.dat" {model::sections [file join $dir sections.dat]}
set dir [folder model-empty]
write_file [file join $dir sections.dat] ""
fails "model: empty sections.dat" {model::sections [file join $dir sections.dat]}
foreach {fault edit} {
    "garbled line" {lreplace $words end end}
    "non-number" {lreplace $words end end nan}
    "text in a column" {lreplace $words 1 1 1.0e-3V}
} {
    set dir [folder model-[string map {" " -} $fault]]
    set path [file join $dir [write_sections $dir {10e6 0.541 1.0} {10e6 1.307 1.0}]]
    edit_middle_line $path $edit
    fails "model: sections.dat, $fault" {model::sections $path}
}

# Read the noise density between points, as a power law
set dir [folder model-noise]
set freq [logsweep 250e3 1e6 20]
write_table [file join $dir noise.dat] $freq [list [lmap f $freq {expr {20e-9 * sqrt(1 + 1e6 / $f)}}]]
close_to "model: density at 500 kHz" [model::density [file join $dir noise.dat] 500e3] [expr {20e-9 * sqrt(3)}] 0.002
fails "model: density outside the sweep" {model::density [file join $dir noise.dat] 2e6}
close_to "model: own noise of the second section" [model::own_noise 50e-9 30e-9 1.0] 40e-9 1e-9
fails "model: output noise below the first section's" {model::own_noise 30e-9 40e-9 1.0}
close_to "model: section response at its natural frequency" [model::shape 10e6 10e6 1.307] 1.307 1e-6
close_to "model: section response at a fifth of it" [model::shape 2e6 10e6 0.541] [expr {1 / sqrt(0.96 ** 2 + (0.2 / 0.541) ** 2)}] 1e-9
set dir [folder model-noise-missing]
fails "model: missing noise file" {model::density [file join $dir noise.dat] 500e3}
set dir [folder model-noise-garbled]
write_table [file join $dir noise.dat] $freq [list [lmap f $freq {expr {20e-9}}]]
edit_middle_line [file join $dir noise.dat] {lreplace $words end end}
fails "model: garbled noise file" {model::density [file join $dir noise.dat] 500e3}
set dir [folder model-noise-negative]
write_table [file join $dir noise.dat] $freq [list [lmap f $freq {expr {-20e-9}}]]
fails "model: negative noise density" {model::density [file join $dir noise.dat] 500e3}

# Write the parameter file and read it back
set values {}
set k 0
foreach key [lrange [model::keys] 1 end] {
    dict set values $key [expr {(1.0 + 0.123456789 * [incr k]) * 10.0 ** ($k % 7 - 3)}]
}
set dir [folder model-params]
set path [file join $dir gmc_filter.params]
model::write_params $path ss_cold $values "Generated by benches/model.tcl at corner ss_cold"
set back [model::read_params $path]
record [expr {[dict get $back corner] eq "ss_cold"}] "model: corner read back" [dict get $back corner]
set worst 0.0
foreach key [dict keys $values] {
    set worst [expr {max($worst, abs([dict get $back $key] / [dict get $values $key] - 1))}]
}
record [expr {$worst < 1e-8 && [dict size $back] == 33}] "model: every value read back" [format "%d keys, worst %.2g" [dict size $back] $worst]
set channel [open $path r]
set text [read $channel]
close $channel
record [string match "# Generated by benches/model.tcl*" $text] "model: file says it is generated" [lindex [split $text \n] 0]
fails "model: writer refuses a missing value" {model::write_params [file join $dir short.params] tt [dict remove $values hq40_q] "header"}

# Write and read back the file of one run, which holds its own setting
foreach setting {40 20l} {
    set dir [folder model-params-$setting]
    set path [file join $dir gmc_filter.params]
    model::write_params $path tt [dict filter $values key *${setting}_*] "Generated by benches/model.tcl at corner tt"
    set back [model::read_params $path]
    record [expr {[dict size $back] == 9 && [model::given $back] eq $setting}] "model: setting $setting written and read back" \
        "[dict size $back] keys, setting [model::given $back]"
}
fails "model: writer refuses a file of no setting" {model::write_params [file join $dir none.params] tt {} "header"}
write_file [file join $dir corner.params] "corner tt\n"
fails "model: parameter file of no setting" {model::read_params [file join $dir corner.params]}
fails "model: writer refuses a 20 MHz setting short of a key" \
    {model::write_params [file join $dir short20.params] tt [dict remove [dict filter $values key *20n_*] hq20n_gain] "header"}

# Name the settings and their nominal cutoffs
set named {}
foreach {range40 mid} {0 0 1 0 0 1 1 1} {
    set setting [model::setting $range40 $mid]
    lappend named $setting [model::nominal $setting]
}
record [expr {$named eq {10 10e6 40 40e6 20l 20e6 20n 20e6}}] "model: settings of RANGE and MID" $named

# Read the committed example, comments and blank lines included
set back [model::read_params [file join $cases model_bench example.params]]
record [expr {[dict get $back corner] eq "tt" && [dict get $back hq10_q] == 1.307 && [dict get $back hq20n_q] == 1.297
    && [model::given $back] eq $model::settings}] "model: example file" \
    "corner [dict get $back corner], hq10_q [dict get $back hq10_q], settings [model::given $back]"

# Refuse broken parameter files
set example [measure::slurp [file join $cases model_bench example.params]]
foreach {fault edit} {
    "missing key" {regsub -line {^lq40_q .*$} $text ""}
    "missing 20 MHz key" {regsub -line {^hq20l_noise_vrthz .*$} $text ""}
    "repeated key" {string cat $text "lq40_q 0.5\n"}
    "unknown key" {string cat $text "lq20_q 0.5\n"}
    "value not a number" {regsub -line {^hq10_q .*$} $text "hq10_q high"}
    "three words" {regsub -line {^hq10_q .*$} $text "hq10_q 1.3 1.4"}
    "corner not a word" {regsub -line {^corner .*$} $text "corner tt/ss"}
} {
    set dir [folder model-params-[string map {" " -} $fault]]
    set path [file join $dir gmc_filter.params]
    set text $example
    write_file $path [eval $edit]
    fails "model: parameter file, $fault" {model::read_params $path}
}
set dir [folder model-params-missing]
fails "model: missing parameter file" {model::read_params [file join $dir gmc_filter.params]}

# Set range40 and mid after the header in the deck
set dir [folder model-deck]
file mkdir [file join $dir setting20n]
set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
set lines [split [measure::slurp [deck $dir setting20n 1 1 [file join $dir gmc_filter.spice]]] \n]
set header [lsearch -exact $lines ".include \"$::env(SIGNOFF_HEADER)\""]
set params [lsearch -all -regexp $lines {^\.param.*(range40|mid)}]
set line [lindex $lines [lindex $params 0]]
record [expr {$header >= 0 && $params eq [list [expr {$header + 2}]] && [regexp {range40=1 } $line] && [regexp {mid=1$} $line]}] \
    "model: deck sets range40 and mid once, after the header" "header line $header, parameter lines $params: $line"
unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)

# The bench takes both biquads from the extracted netlist alone
set dir [folder model-netlist]
set path [file join $dir cells.spice]
write_file $path ".subckt biquad_lq INP INN\n.ends biquad_lq\n.subckt biquad_hq INP INN\n.ends biquad_hq\n"
set failed [catch {extracted $path} message]
record [expr {!$failed}] "model: netlist with both biquads" $message
write_file $path ".subckt biquad_hq INP INN\n.ends biquad_hq\n"
fails "model: netlist without the low-Q biquad" {extracted $path}
write_file $path ".subckt biquad_lq INP INN\n.ends biquad_lq\n.subckt biquad_hq_x INP INN\n.ends biquad_hq_x\n"
fails "model: netlist with a longer name in place of the high-Q biquad" {extracted $path}

# Check the setting that ngspice echoes back
foreach {name range40 mid fnom seen_range seen_mid en40 sel10 good} {
    "10 MHz setting as asked" 0 0 1E+07 0 0 0 3.3 1
    "40 MHz setting as asked" 1 0 4E+07 1 0 3.3 0 1
    "20 MHz low-power setting as asked" 0 1 2E+07 0 1 0 0 1
    "20 MHz low-noise setting as asked" 1 1 2E+07 1 1 3.3 3.3 1
    "header's range40 kept" 0 0 4E+07 1 0 3.3 0 0
    "header's mid kept" 1 1 4E+07 1 0 3.3 0 0
    "EN40 low in the 40 MHz setting" 1 0 4E+07 1 0 0.01 0 0
    "SEL10 high in the 20 MHz low-power setting" 0 1 2E+07 0 1 0 3.3 0
    "SEL10 low in the 20 MHz low-noise setting" 1 1 2E+07 1 1 3.3 0 0
    "fnom of the 40 MHz setting in a 20 MHz one" 1 1 4E+07 1 1 3.3 3.3 0
} {
    set dir [folder model-setting-[string map {" " - ' ""} $name]]
    file mkdir [file join $dir setting]
    write_file [file join $dir setting meta.txt] "fnom $fnom\nrange40 $seen_range\nmid $seen_mid\nen40 $en40\nsel10 $sel10\n"
    set status [catch {check_setting $dir setting $range40 $mid 3.3} message]
    record [expr {$status != $good}] "model: $name" [expr {$status ? $message : "accepted"}]
}
set dir [folder model-setting-nosel10]
file mkdir [file join $dir setting]
write_file [file join $dir setting meta.txt] "fnom 1E+07\nrange40 0\nmid 0\nen40 0\n"
fails "model: meta.txt without sel10" {check_setting $dir setting 0 0 3.3}

# Read RANGE and MID from the environment, MID low when it is not set
set saved [array get ::env SIGNOFF_*]
unset -nocomplain ::env(SIGNOFF_MID)
set ::env(SIGNOFF_RANGE40) 1.0
record [expr {[level SIGNOFF_RANGE40] == 1 && [level SIGNOFF_MID 0] == 0}] "model: MID low when SIGNOFF_MID is not set" ""
set ::env(SIGNOFF_MID) 1
record [expr {[level SIGNOFF_MID 0] == 1}] "model: SIGNOFF_MID of 1 read" ""
set ::env(SIGNOFF_MID) 2
fails "model: SIGNOFF_MID of 2 refused" {level SIGNOFF_MID 0}
set ::env(SIGNOFF_MID) high
fails "model: SIGNOFF_MID not a number refused" {level SIGNOFF_MID 0}
unset ::env(SIGNOFF_RANGE40)
fails "model: missing SIGNOFF_RANGE40 refused" {level SIGNOFF_RANGE40}
unset -nocomplain ::env(SIGNOFF_MID)
array set ::env $saved

# Refuse a model that is not there
set saved $root
set root [folder model-nomodel]
fails "model: missing model sources" {model_fc $root [file join $cases model_bench example.params] 0 0}
set root $saved

# Write the simulator start-up file from the project's when signoff has none
set dir [folder model-spiceinit]
set saved [array get ::env SPICE_USERINIT_DIR]
unset -nocomplain ::env(SPICE_USERINIT_DIR)
spiceinit $dir
set text [measure::slurp [file join $dir .spiceinit]]
record [expr {[regexp -line {^set num_threads=1$} $text] && [regexp {osdi \S+/psp103.osdi} $text] && ![string match {*$PDK_ROOT*} $text]}] \
    "model: start-up file written with one thread and the kit's models" [llength [split [string trim $text] \n]]
set dir [folder model-spiceinit-threads]
write_file [file join $dir .spiceinit] "set num_threads=4\n"
fails "model: a start-up file with four threads is refused" {spiceinit $dir}
array set ::env $saved
