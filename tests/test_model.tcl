# Real-number model of the filter under Icarus

set model_cases [file join $cases model]
set build [file join $scratch model]
file mkdir $build
set image [file join $build gmc_filter_tb.vvp]

# Run a command, returning its exit status, output and error output
proc run {args} {
    global build
    set errors [file join $build stderr.txt]
    set status [catch {exec {*}$args 2> $errors} out options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors r]
    set err [read $channel]
    close $channel
    dict create status $status out $out err [string trim $err]
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# Half-power frequency of the cascade against its gain at fnom/20, from the
# section figures of a parameter file
proc cascade_gain {sections freq} {
    set gain 1.0
    foreach {f0 q k} $sections {
        set x [expr {$freq / $f0}]
        set gain [expr {$gain * $k / hypot(1 - $x * $x, $x / $q)}]
    }
    return $gain
}

proc expected_fc {sections fnom} {
    set low [expr {$fnom / 20.0}]
    set high [expr {$fnom * 4.0}]
    set target [expr {[cascade_gain $sections $low] / sqrt(2)}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[cascade_gain $sections $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc read_params {path} {
    set channel [open $path r]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s+(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    return $values
}

proc sections {values setting} {
    lmap key [list lq${setting}_f0_hz lq${setting}_q lq${setting}_gain hq${setting}_f0_hz hq${setting}_q hq${setting}_gain] {
        dict get $values $key
    }
}

# Check that a run failed with a message and printed no cutoff
proc stops {title result pattern} {
    set text "[dict get $result out]\n[dict get $result err]"
    if {[dict get $result status] == 0} {
        record 0 $title "exit status 0"
    } elseif {![regexp -- $pattern $text]} {
        record 0 $title "no message like '$pattern': [string trim $text]"
    } elseif {[dict exists [figures $text] model_fc_hz]} {
        record 0 $title "printed model_fc_hz anyway"
    } else {
        record 1 $title "exit [dict get $result status]"
    }
}

proc within {title figures name expected relative} {
    if {![dict exists $figures $name]} {
        record 0 $title "$name not printed"
        return
    }
    set value [dict get $figures $name]
    set ok [expr {[string is double -strict $value] && abs($value / $expected - 1) <= $relative}]
    record $ok $title [format "%s = %s, expected %.7g within %g%%" $name $value $expected [expr {100 * $relative}]]
}

# Compile the model and its testbench into an image, with iverilog options
proc compile {image args} {
    global root
    run iverilog -g2012 -Wall {*}$args -o $image \
        [file join $root model gmc_filter.sv] [file join $root model gmc_filter_tb.sv]
}

# Compile the model and its testbench, failing on a missing tool or a warning
set ready 1
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        record 0 "model: $tool" "not found on PATH"
        set ready 0
    }
}
if {$ready} {
    set result [compile $image]
    set ready [expr {[dict get $result status] == 0 && [dict get $result err] eq "" && [file exists $image]}]
    record $ready "model: compiles without warnings" \
        [expr {$ready ? "" : "exit [dict get $result status]: [dict get $result err]"}]
}

if {$ready} {
    # Check the cutoff and passband gain of known sections in every setting
    set known [file join $model_cases known.params]
    set values [read_params $known]
    foreach {setting range40 mid fnom} {10 0 0 10e6 40 1 0 40e6 20l 0 1 20e6 20n 1 1 20e6} {
        puts "  setting $setting"
        flush stdout
        set result [run vvp -n $image +task=fc +range40=$range40 +mid=$mid +gmc_params=$known]
        if {[dict get $result status] != 0} {
            record 0 "model: known sections, setting $setting" "exit [dict get $result status]: [dict get $result out]"
            continue
        }
        set printed [figures [dict get $result out]]
        set sections [sections $values $setting]
        set fc [expected_fc $sections $fnom]
        within "model: known sections, setting $setting cutoff" $printed model_fc_hz $fc 0.005
        within "model: known sections, setting $setting analytic cutoff" $printed analytic_fc_hz $fc 1e-5
        within "model: known sections, setting $setting passband gain" $printed model_dc_gain \
            [cascade_gain $sections [expr {$fnom / 20.0}]] 1e-3
    }

    # Run a file of one setting in that setting, and refuse the others
    set channel [open $known r]
    set text [read $channel]
    close $channel
    set single [file join $build setting10.params]
    set channel [open $single w]
    puts -nonewline $channel [regsub -all -line {^[lh]q(40|20l|20n)_.*$} $text ""]
    close $channel
    set result [run vvp -n $image +task=fc +range40=0 +gmc_params=$single]
    if {[dict get $result status] != 0} {
        record 0 "model: 10 MHz setting alone" "exit [dict get $result status]: [dict get $result out]"
    } else {
        set fc [expected_fc [sections $values 10] 10e6]
        within "model: 10 MHz setting alone, cutoff" [figures [dict get $result out]] model_fc_hz $fc 0.005
    }
    foreach {name arguments} {"40 MHz" {+range40=1} "20 MHz low-power" {+range40=0 +mid=1} "20 MHz low-noise" {+range40=1 +mid=1}} {
        stops "model: $name setting refused from a 10 MHz file" \
            [run vvp -n $image +task=fc {*}$arguments +gmc_params=$single] "has no $name setting"
    }
    stops "model: MID of 2 refused" [run vvp -n $image +task=fc +range40=0 +mid=2 +gmc_params=$known] {give \+mid=0}

    # Refuse a missing or faulty parameter file
    foreach {label argument pattern} [list \
        "no parameter file given" {} {no parameter file} \
        "missing parameter file" +gmc_params=[file join $build none.params] {cannot open} \
        "unknown key" +gmc_params=[file join $model_cases unknown_key.params] {unknown key hq10_quality} \
        "bad number" +gmc_params=[file join $model_cases bad_number.params] {lq40_gain is not a number} \
        "missing key" +gmc_params=[file join $model_cases missing_key.params] {hq40_noise_vrthz given 0 times} \
        "missing 20 MHz key" +gmc_params=[file join $model_cases missing_key20.params] {hq20n_q given 0 times} \
        "repeated key" +gmc_params=[file join $model_cases repeated_key.params] {lq10_f0_hz given 2 times} \
        "zero gain" +gmc_params=[file join $model_cases zero_gain.params] {hq10_gain must be above zero} \
        "negative noise" +gmc_params=[file join $model_cases negative_noise.params] {lq10_noise_vrthz must not be negative} \
        "text after a value" +gmc_params=[file join $model_cases extra_text.params] {text after the value of hq40_q} \
    ] {
        stops "model: $label" [run vvp -n $image +task=fc +range40=0 {*}$argument] $pattern
    }

    # Drive the pins on the model's step grid, with the port table's
    # RANGE_SETTLE of 100 us
    puts "  pin edges on the step grid"
    flush stdout
    set settled [file join $build settle_100us.vvp]
    set result [compile $settled -Pgmc_filter_tb.RANGE_SETTLE=100e-6]
    if {[dict get $result status] != 0 || ![file exists $settled]} {
        record 0 "model: pin edges on the step grid" "iverilog: [dict get $result err]"
    } else {
        set result [run vvp -n $settled +task=edges +gmc_params=$known]
        set text "[dict get $result out]\n[dict get $result err]"
        record [expr {[dict get $result status] == 0 && [regexp {3 checks passed, 0 failed} $text]}] \
            "model: pin edges on the step grid" \
            [join [lmap line [regexp -all -inline -line {^  (?:ok|FAIL) .*$|^.*checks passed.*$} $text] {string trim $line}] "; "]
    }

    # Run the power-down checks, then expect WAKE one step either side of the
    # model's, which must fail the check that meets the other edge
    puts "  power-down"
    flush stdout
    set result [run vvp -n $image +task=pd +gmc_params=$known]
    record [expr {[dict get $result status] == 0 && [regexp {7 checks passed, 0 failed} [dict get $result out]]}] \
        "model: power-down hold and wake-up" [lindex [regexp -inline -line {^.*checks passed.*$} [dict get $result out]] 0]
    foreach {wake label pattern} {
        20.0001e-6 "an output that moves before WAKE" {FAIL  outputs held at 0 V until 20.0001 us}
        19.9999e-6 "an output still at 0 V after WAKE" {FAIL  outputs leave 0 V at 19.9999 us}
    } {
        set shifted [file join $build wake_$wake.vvp]
        set result [compile $shifted -Pgmc_filter_tb.WAKE=$wake]
        if {[dict get $result status] != 0 || ![file exists $shifted]} {
            record 0 "model: $label fails" "iverilog: [dict get $result err]"
            continue
        }
        set result [run vvp -n $shifted +task=pd +gmc_params=$known]
        set text "[dict get $result out]\n[dict get $result err]"
        record [expr {[regexp -- $pattern $text] && [regexp {6 checks passed, 1 failed} $text] && [regexp {checks failed} $text]}] \
            "model: $label fails" [lindex [regexp -inline -line {^.*FAIL.*$} $text] 0]
    }
}
