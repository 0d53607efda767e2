# Filter model fitted to the transistors

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches post model_fit.tcl]

proc progress {message} {
    puts stderr "model: $message"
    flush stderr
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set, run this bench through signoff"
    }
    return $::env($name)
}

# Write the simulator start-up file where the run folder has none
#
# ngspice reads a .spiceinit in its working folder in place of signoff's, so
# the copy must load the kit's compiled models as well as set one thread.
proc spiceinit {dir} {
    global root
    set pattern {^\s*set\s+num_threads\s*=\s*1\s*$}
    set path [file join $dir .spiceinit]
    if {[file exists $path]} {
        if {![regexp -line $pattern [measure::slurp $path]]} {
            measure::fail "$path does not set num_threads=1"
        }
        return
    }
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        set text [measure::slurp [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
    } else {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set text [string map [list {$PDK_ROOT} $pdk {$ROOT} $root] [measure::slurp [file join $root benches spiceinit]]]
    }
    if {![regexp -line $pattern $text]} {
        append text "\nset num_threads=1\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Stop unless the netlist defines both biquads, which the deck takes from it
# alone: a biquad missing from the bench's cells would otherwise leave the
# deck without it, or with a copy included from elsewhere
proc extracted {netlist} {
    set text [measure::slurp $netlist]
    foreach cell {biquad_lq biquad_hq} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            measure::fail "$netlist: no subcircuit $cell, list it among the model bench's cells"
        }
    }
}

# Copy the top level without its includes, because the netlist holds both
# extracted biquads
proc top_level {dir} {
    global root
    set lines {}
    foreach line [split [measure::slurp [file join $root spice gmc_filter.spice]] \n] {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            lappend lines $line
        }
    }
    set path [file join $dir gmc_filter.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write the deck of one setting
#
# range40 and mid are set again after the header, because the header holds
# the run's own setting and ngspice keeps the last value. The deck echoes
# them back with the levels on EN40 and SEL10, and the bench checks all four.
proc deck {dir tag range40 mid top} {
    global root
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set params [list ".param range40=$range40 refoff=0 mid=$mid" \
        ".csparam fnom={10e6+30e6*range40+mid*(10e6-30e6*range40)}" \
        ".csparam range_seen={range40}" ".csparam mid_seen={mid}"]
    foreach path [list [file join $root spice tune_loop.spice] $top \
            [file join $root benches fixture.spice] [file join $root benches guess.spice]] {
        lappend params ".include \"$path\""
    }
    set text "Filter sections for the model, range40=$range40 mid=$mid\n"
    foreach path $includes {
        append text ".include \"$path\"\n"
    }
    append text [join $params \n] \n
    append text [string map [list @ $tag/] {
Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0 ac 1
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
let nstart = fnom/10
let nstop = fnom/2
echo "fnom $&fnom" > @meta.txt
echo "range40 $&range_seen" >> @meta.txt
echo "mid $&mid_seen" >> @meta.txt

* Check the operating point at rest
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata @opcheck.dat vddi oaob
let en40 = v(xdut.xcore.en40)
let en40_end = en40[length(en40) - 1]
echo "en40 $&en40_end" >> @meta.txt
let sel10 = v(xdut.xcore.sel10)
let sel10_end = sel10[length(sel10) - 1]
echo "sel10 $&sel10_end" >> @meta.txt

* Write the whole filter and each section
ac dec 40 100k 400meg
let mag = abs(v(outp) - v(outn))
let vin = v(inp) - v(inn)
let vmid = v(xdut.xcore.midp) - v(xdut.xcore.midn)
let vout = v(outp) - v(outn)
let lq = vmid / vin
let hq = vout / vmid
let lq_re = real(lq)
let lq_im = imag(lq)
let hq_re = real(hq)
let hq_im = imag(hq)
wrdata @ac.dat mag
wrdata @sections.dat lq_re lq_im hq_re hq_im

* Write the noise densities at MID and OUT
noise v(xdut.xcore.midp, xdut.xcore.midn) vsig dec 20 $&nstart $&nstop
setplot noise1
wrdata @noise_mid.dat onoise_spectrum
noise v(outp, outn) vsig dec 20 $&nstart $&nstop
setplot noise3
wrdata @noise_out.dat onoise_spectrum
.endc
.end
}]
    set path [file join $dir $tag deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run one deck from the run folder and refuse any simulator error
proc simulate {dir tag deck} {
    set log [file join $dir $tag run.log]
    foreach name {meta.txt opcheck.dat ac.dat sections.dat noise_mid.dat noise_out.dat} {
        file delete [file join $dir $tag $name]
    }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        measure::fail "$tag: ngspice failed ($message), see $log"
    }
    set text [measure::slurp $log]
    foreach pattern {{(?in)^\s*(error|fatal)\M.*$} {(?in)^.*(simulation interrupted|aborted|timestep too small).*$}} {
        if {[regexp $pattern $text line]} {
            measure::fail "$tag: ngspice reported \"[string trim $line]\", see $log"
        }
    }
}

# Check that the deck ran the setting it was given
proc check_setting {dir tag range40 mid vdd} {
    set meta [measure::meta [file join $dir $tag meta.txt] {fnom range40 mid en40 sel10}]
    set fnom [model::nominal [model::setting $range40 $mid]]
    foreach name {range40 mid} {
        if {[dict get $meta $name] != [set $name]} {
            measure::fail "$tag: ngspice saw $name=[dict get $meta $name], not [set $name]"
        }
    }
    if {abs([dict get $meta fnom] - $fnom) > 1e-6 * $fnom} {
        measure::fail "$tag: ngspice saw fnom=[dict get $meta fnom], not $fnom"
    }
    if {([dict get $meta en40] > $vdd / 2) != $range40} {
        measure::fail "$tag: EN40 sits at [dict get $meta en40] V with range40=$range40"
    }
    if {([dict get $meta sel10] > $vdd / 2) != ($range40 == $mid)} {
        measure::fail "$tag: SEL10 sits at [dict get $meta sel10] V with range40=$range40 and mid=$mid"
    }
    return $fnom
}

# Read a 0 or 1 setting, 0 when it is not set
proc level {name {default ""}} {
    if {$default ne "" && (![info exists ::env($name)] || $::env($name) eq "")} {
        return $default
    }
    set value [measure::number [setting $name] $name]
    if {$value != 0 && $value != 1} {
        measure::fail "$name is $value, not 0 or 1"
    }
    expr {int($value)}
}

# Compile and run the model in one setting
proc model_fc {dir params range40 mid} {
    global root
    set log [file join $dir model.log]
    set image [file join $dir model.vvp]
    file delete $image
    set sources [list [file join $root model gmc_filter.sv] [file join $root model gmc_filter_tb.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& $log} message]} {
        measure::fail "iverilog failed ($message), see $log"
    }
    set status [catch {exec vvp $image +gmc_params=$params +task=fc +range40=$range40 +mid=$mid 2>@1} output]
    set channel [open $log a]
    puts $channel $output
    close $channel
    if {$status} {
        measure::fail "the model failed ($output), see $log"
    }
    set found [regexp -all -inline -line {^\s*model_fc_hz\s*=\s*(\S+)\s*$} $output]
    if {[llength $found] != 2} {
        measure::fail "the model printed [expr {[llength $found] / 2}] lines model_fc_hz = value, expected one, see $log"
    }
    measure::number [lindex $found 1] "model_fc_hz"
}

proc bench {} {
    set dir [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set vdd [measure::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
    setting SIGNOFF_HEADER
    extracted [setting SIGNOFF_NETLIST]
    set range40 [level SIGNOFF_RANGE40]
    set mid [level SIGNOFF_MID 0]

    # Prepare the run folder
    spiceinit $dir
    set top [top_level $dir]

    # Simulate the run's own setting
    set setting [model::setting $range40 $mid]
    set tag setting$setting
    set what "$corner range40=$range40 mid=$mid"
    file mkdir [file join $dir $tag]
    progress "$what: simulating"
    set begun [clock seconds]
    simulate $dir $tag [deck $dir $tag $range40 $mid $top]
    set fnom [check_setting $dir $tag $range40 $mid $vdd]
    progress "$what: done in [expr {[clock seconds] - $begun}] s"

    # Fit the sections and their noise
    set values {}
    set folder [file join $dir $tag]
    measure::operating_point $folder ${tag}_
    set fit [model::sections [file join $folder sections.dat]]
    foreach section {lq hq} {
        lassign [dict get $fit $section] gain f0 q
        dict set values ${section}${setting}_f0_hz $f0
        dict set values ${section}${setting}_q $q
        dict set values ${section}${setting}_gain $gain
        dict set shapes $section [list $f0 $q]
    }

    # Read the noise at a fifth of the cutoff, above the inverters' flicker
    # corner, and refer it to low frequency through each section's response
    set at [expr {$fnom / 5}]
    set mid_density [model::density [file join $folder noise_mid.dat] $at]
    set out [model::density [file join $folder noise_out.dat] $at]
    set lq_shape [model::shape $at {*}[dict get $shapes lq]]
    set hq_shape [model::shape $at {*}[dict get $shapes hq]]
    set hq_gain [expr {[dict get $values hq${setting}_gain] * $hq_shape}]
    dict set values lq${setting}_noise_vrthz [expr {$mid_density / $lq_shape}]
    dict set values hq${setting}_noise_vrthz [expr {[model::own_noise $out $mid_density $hq_gain] / $hq_shape}]
    foreach key [lrange [model::keys $setting] 1 end] {
        measure::figure $key {
            dict get $values $key
        }
    }

    # Find the transistors' cutoff as the ac bench does
    lassign [measure::table [file join $folder ac.dat] 1 5] freq mag
    if {[lindex $freq 0] > $fnom / 10} {
        measure::fail "sweep starts at [lindex $freq 0] Hz, above fnom/10, so the passband gain is not reached"
    }
    measure::figure fc_mhz {
        lassign [measure::cutoff $freq [measure::db $mag "|H|"]] fc
        expr {$fc / 1e6}
    }

    # Write the parameters and run the model
    set params [file join $dir gmc_filter.params]
    model::write_params $params $corner $values \
        "Generated by benches/model.tcl at corner $corner from the transistor-level filter,\n[model::describe $setting] setting. Rerun the bench to change it."
    model::read_params $params
    progress "$what: running the model"
    measure::figure model_fc_mhz {
        set model [model_fc $dir $params $range40 $mid]
        expr {$model / 1e6}
    }
    measure::figure fc_error_pct -needs {fc_mhz model_fc_mhz} {
        expr {100 * ($model - $fc) / $fc}
    }
}

# Run the bench unless the tests load its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::main bench
}
