# Biquad layout

units microns
drc off
set block $env(BLOCK)
set output build/layout/$block.gds

# Dimensions in um, Metal3 and Metal4 sheet resistance in ohm. The peak current
# of a signal finger (A) is the high-Q biquad's 0.378 mA over its 196 fingers at
# tt in the 40 MHz range, times 1.19 for the filter's supply current at ff_hot.
set rail_pitch 1.2
set channel_pitch 3.0
set rail_half 0.15
set finger_gap 0.4
set margin 5.0
set bus_width 0.4
set wire_space 1.0
set strap_width 5.5
set sheet 0.088
set finger_current 2.3e-6

source tools/spice.tcl

proc snap {value} {expr {round($value / 0.005) * 0.005}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a square of half side half about x y
proc around {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc lmin {values} {tcl::mathfunc::min {*}$values}
proc lmax {values} {tcl::mathfunc::max {*}$values}

# Keep the items of a list for which a condition on item holds
proc pick {list condition} {uplevel 1 [list lmap item $list "expr {($condition) ? \$item : \[continue\]}"]}

# Make a generated cell and return it with its bounding box
proc generated {args} {
    set cell [magic::gencell_makecell {*}$args]
    set parent [cellname list self]
    load $cell
    select top cell
    set bounds [box values]
    load $parent
    list $cell {*}$bounds
}

# Read one subcircuit: pins, default parameters and element cards
proc read_subckt {path name} {
    set inside 0
    foreach line [read_deck $path] {
        set first [string tolower [lindex [set words [regexp -all -inline {\S+} $line]] 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            lassign {1 {} {} {}} inside pins defaults cards
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {dict set defaults [string tolower $key] $value} else {lappend pins $word}
            }
        } elseif {$inside && $first eq ".ends"} {
            return [dict create pins $pins defaults $defaults cards $cards]
        } elseif {$inside && [string match {x*} $first]} {
            lappend cards $line
        } elseif {$inside && $first ne "" && ![string match {[*.]*} $first]} {
            error "$path: $name has an element that is not drawn: $line"
        }
    }
    error "no subcircuit $name in $path"
}

# Size every element of a subcircuit for one set of instance parameters
proc size_elements {subckt params} {
    set values {}
    dict for {key text} [dict merge [dict get $subckt defaults] $params] {dict set values $key [spice_value $text {}]}
    set elements {}
    foreach card [dict get $subckt cards] {
        lassign [parse_card $card] nets model cardparams
        set name [string range [lindex $card 0] 1 end]
        set size [dict merge {m 1 ng 1} $cardparams]
        if {[spice_value [dict get $size m] $values] != 1} {error "$name: m other than 1 is not drawn"}
        dict set elements $name [dict create model $model nets $nets \
            w [expr {1e6 * [spice_value [dict get $size w] $values]}] \
            l [expr {1e6 * [spice_value [dict get $size l] $values]}] \
            ng [expr {int(round([spice_value [dict get $size ng] $values]))}]]
    }
    return $elements
}

# Make one finger of a device and measure its terminals
proc finger_cell {model w l} {
    global fingers
    set key [list $model $w $l]
    if {[info exists fingers($key)]} {return $fingers($key)}
    set side [dict get {sg13_hv_nmos 1 sg13_hv_pmos -1} $model]
    lassign [generated sg13g2::$model w [format %.3f $w] l [format %.3f $l] nf 1 guard 0 conn_gates 1 viagate 0 \
        viasrc 100 viadrn 100 topc [expr {$side > 0}] botc [expr {$side < 0}]] cell x1 y1 x2 y2
    set geometry [dict create cell $cell side $side bottom $y1 top $y2]
    set parent [cellname list self]
    load $cell
    foreach terminal {D S G} {
        findlabel $terminal
        dict set geometry $terminal [lrange [box values] 0 1]
    }
    load $parent
    dict set geometry half [expr {max(abs([lindex [dict get $geometry D] 0]), abs([lindex [dict get $geometry S] 0])) + 0.15}]
    set fingers($key) $geometry
}

# Order fingers so that every device of a row shares its centroid (ABBA)
proc centroid_order {elements names} {
    set order {}
    set most [lmax [lmap name $names {dict get $elements $name ng}]]
    for {set k 0} {$k < $most} {incr k} {
        foreach name [expr {$k % 2 ? [lreverse $names] : $names}] {
            if {$k < [dict get $elements $name ng]} {lappend order $name}
        }
    }
    return $order
}

# Describe a row of single-finger devices, with a dummy at each end
proc make_row {elements names {dummies 1}} {
    set first [dict get $elements [lindex $names 0]]
    lassign [list [dict get $first model] [expr {[dict get $first w] / [dict get $first ng]}] [dict get $first l]] model w l
    set bulk [lindex [dict get $first nets] 3]
    foreach name $names {
        set element [dict get $elements $name]
        if {[dict get $element model] ne $model || abs([dict get $element w] / [dict get $element ng] - $w) > 1e-6
                || abs([dict get $element l] - $l) > 1e-6 || [lindex [dict get $element nets] 3] ne $bulk} {
            error "$name does not match [lindex $names 0] in model, finger width, length or bulk"
        }
    }
    set fingers [lmap name [centroid_order $elements $names] {
        list {*}[lrange [dict get $elements $name nets] 0 2] 0 $name
    }]
    if {$dummies} {
        set source [lindex [dict get $first nets] 2]
        set dummy [list $source $source $source 1 dummy]
        set fingers [list $dummy {*}$fingers $dummy]
    }
    dict create geometry [finger_cell $model $w $l] fingers $fingers bulk $bulk names $names
}

# Sort nets with the P side ahead of the N side, so a pair's rails are not neighbours
proc side_sort {nets} {
    set keyed [lmap net [lsort -unique $nets] {
        list [expr {[string index $net end] eq "P" ? 0 : [string index $net end] eq "N" ? 1 : 2}] $net
    }]
    lmap item [lsort -index 0 -integer $keyed] {lindex $item 1}
}

# Sort a bank's rails: lower row only, both rows, upper row only
proc bank_order {lower upper} {
    concat [pick [side_sort $lower] {$item ni $upper}] [pick [side_sort $lower] {$item in $upper}] \
        [pick [side_sort $upper] {$item ni $lower}]
}

# Record how far a rail must run to the right
proc reach {ry x} {
    global rail_reach
    set key [format %.3f $ry]
    if {![dict exists $rail_reach $key] || [dict get $rail_reach $key] < $x} {dict set rail_reach $key $x}
}

# Nets that only join a source to the next finger's drain
proc local_nets {rows} {
    lassign {{} {}} count local
    foreach finger [concat {*}[lmap row $rows {dict get $row fingers}]] {
        if {![lindex $finger 3]} {foreach net [lrange $finger 0 2] {dict incr count $net}}
    }
    foreach row $rows {
        set fingers [dict get $row fingers]
        for {set i 0} {$i < [llength $fingers] - 1} {incr i} {
            set net [lindex $fingers $i 2]
            if {$net eq [lindex $fingers $i+1 0] && [dict get $count $net] == 2} {lappend local $net}
        }
    }
    return $local
}

# Terminals of a row that leave it upwards and downwards
proc row_exits {row local} {
    set exits {{} {}}
    set up [expr {[dict get $row geometry side] > 0 ? 0 : 1}]
    foreach finger [dict get $row fingers] {
        lassign $finger drain gate source dummy
        foreach net [expr {$dummy ? {} : [list $drain $gate]}] {
            if {$net ni $local} {lset exits $up [concat [lindex $exits $up] $net]}
        }
        if {$source ni $local} {lset exits [expr {1 - $up}] [concat [lindex $exits [expr {1 - $up}]] $source]}
    }
    return $exits
}

# Paint a via stack from metal level bottom to top at x y
proc via_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        around via$level $x $y 0.1
        foreach metal [list $level [expr {$level + 1}]] {if {$metal > $bottom && $metal < $top} {around m$metal $x $y 0.2}}
    }
}

# Draw the rows of a block with a rail bank below, between and above them;
# returns the rails as {net y} pairs, the height, the right edge and the pitch
proc draw_rows {rows y0 x0} {
    global rail_pitch finger_gap
    set local [local_nets $rows]
    set count [llength $rows]

    # Collect each bank's nets and taps: substrate below the first row and above
    # an NMOS top row (LU.b, 20 um), n-well above each PMOS row
    set lower [lrepeat [expr {$count + 1}] {}]
    set upper $lower
    set tapnet [lreplace $lower 0 0 [dict get [lindex $rows 0] bulk]]
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $rows $k]
        lassign [row_exits $row $local] up down
        lset upper $k [concat $down [if {$k == 0} {dict get $row bulk}]]
        lset lower [expr {$k + 1}] $up
        if {[dict get $row geometry side] < 0 || $k == $count - 1} {
            lset tapnet [expr {$k + 1}] [dict get $row bulk]
            lset lower [expr {$k + 1}] [concat $up [dict get $row bulk]]
        }
    }

    # Give every row of the block the widest pitch
    set pitch [snap [lmax [lmap row $rows {expr {2 * [dict get $row geometry half] + $finger_gap}}]]]

    # Place banks and rows from the bottom up
    lassign {{} {} {} 0} rails banks origins width
    set y $y0
    for {set k 0} {$k <= $count} {incr k} {
        set nets [bank_order [lindex $lower $k] [lindex $upper $k]]
        set bank {}
        set base [expr {$y + 0.5}]
        foreach net $nets {
            set ry [snap [expr {$base + [dict size $bank] * $rail_pitch}]]
            dict set bank $net $ry
            lappend rails [list $net $ry]
        }
        set y [expr {$base + ([llength $nets] - 1) * $rail_pitch + 0.5}]

        # Keep wells of different nets 1.8 um apart
        set tap [lindex $tapnet $k]
        if {$tap ne "" && $k > 0 && $k < $count && [dict get [lindex $rows $k] geometry side] < 0} {
            set y [expr {max($y, [dict get $bank $tap] + 0.27 + 0.7 + 1.6)}]
        }
        lappend banks $bank
        if {$k == $count} break

        # Clear the bank with the row's lowest shape
        set geometry [dict get [lindex $rows $k] geometry]
        set ry [snap [expr {$y + 0.4 - [dict get $geometry bottom]}]]
        lappend origins $ry
        set y [expr {$ry + [dict get $geometry top] + 0.4}]
        set width [expr {max($width, [llength [dict get [lindex $rows $k] fingers]] * $pitch)}]
    }

    # Draw rows, joins and stubs
    set xr [expr {$x0 + $width}]
    foreach row $rows ry $origins below [lrange $banks 0 end-1] above [lrange $banks 1 end] {
        draw_row $row $x0 $ry $pitch $below $above $local
    }

    # Draw the taps under their rails, with each PMOS row's n-well up to its tap
    for {set k 0} {$k <= $count} {incr k} {
        set tap [lindex $tapnet $k]
        if {$tap eq ""} continue
        set ty [dict get [lindex $banks $k] $tap]
        if {$k == 0 || [dict get [lindex $rows $k-1] geometry side] > 0} {
            box values [snap [expr {$x0 - 2.0}]] [snap [expr {$ty - 0.2}]] [snap $xr] [snap [expr {$ty + 0.2}]]
            sg13g2::hvsubconn_draw
        } else {
            rect hvnsc [expr {$x0 - 2.0}] [expr {$ty - 0.2}] $xr [expr {$ty + 0.2}]
            rect hvnsd [expr {$x0 - 2.07}] [expr {$ty - 0.27}] [expr {$xr + 0.07}] [expr {$ty + 0.27}]
            rect m1 [expr {$x0 - 2.05}] [expr {$ty - 0.2}] [expr {$xr + 0.05}] [expr {$ty + 0.2}]
            rect nwell [expr {$x0 - 2.8}] [expr {[lindex $origins $k-1] + [dict get [lindex $rows $k-1] geometry bottom]}] \
                [expr {$xr + 0.8}] [expr {$ty + 0.27 + 0.7}]
        }
        via_stack [expr {$x0 - 1.5}] $ty 1 3
        reach $ty [expr {$x0 - 1.5}]
    }
    list $rails $y $xr $pitch
}

# Draw one row: fingers, dummy ties, chain joins and stubs to the rails
proc draw_row {row x0 ry pitch below above local} {
    set geometry [dict get $row geometry]
    set side [dict get $geometry side]
    lassign [concat [dict get $geometry D] [dict get $geometry S] [dict get $geometry G]] dx dy sx sy gx gy
    lassign [expr {$side > 0 ? [list $above $below] : [list $below $above]}] toward away
    set i 0
    foreach finger [dict get $row fingers] {
        lassign $finger drain gate source dummy
        set x [snap [expr {$x0 + ([incr i] - 0.5) * $pitch}]]
        box values $x $ry $x $ry
        getcell [dict get $geometry cell] child 0 0

        # Widen the drain and source Metal1 away from the gate (M1.d)
        foreach tx [list $dx $sx] {
            rect m1 [expr {$x + $tx - 0.13}] [expr {$ry + $dy - $side * 0.35}] [expr {$x + $tx + 0.13}] [expr {$ry + $dy + $side * 0.1}]
        }

        # Tie a dummy's drain and source to its gate, and give its drain Metal2 area
        if {$dummy} {
            foreach tx [list $dx $sx] {
                rect m1 [expr {$x + $tx - 0.13}] [expr {$ry + $dy}] [expr {$x + $tx + 0.13}] [expr {$ry + $gy + $side * 0.08}]
            }
            rect m1 [expr {$x + $dx - 0.13}] [expr {$ry + $gy - 0.08}] [expr {$x + $sx + 0.13}] [expr {$ry + $gy + 0.08}]
            rect m2 [expr {$x + $dx - 0.1}] [expr {$ry + $dy - $side * 0.6}] [expr {$x + $dx + 0.1}] [expr {$ry + $dy + $side * 0.15}]
        }

        # Join a chain net to the next finger's drain, on both metals for M2.d
        if {$source in $local} {
            set next [expr {$x + $pitch}]
            rect m1 [expr {$x + $sx - 0.13}] [expr {$ry + $sy - $side * 0.3}] [expr {$next + $dx + 0.13}] [expr {$ry + $sy + $side * 0.05}]
            rect m2 [expr {$x + $sx - 0.1}] [expr {$ry + $sy - 0.145}] [expr {$next + $dx + 0.1}] [expr {$ry + $sy + 0.145}]
        }

        # Run stubs to the rails, the gate's via off the poly contacts on a pad
        # that clears M1.a, shifted to the source side to keep off the drain stub
        if {!$dummy} {
            if {$drain ni $local} {stub [expr {$x + $dx}] [expr {$ry + $dy}] [dict get $toward $drain]}
            set vx [expr {$x + $gx + max(0.0, $sx - 0.39)}]
            set vy [expr {$ry + $gy + $side * 0.05}]
            around via1 $vx $vy 0.1
            rect m1 [expr {$vx - 0.15}] [expr {$ry + $gy - $side * 0.08}] [expr {$vx + 0.15}] [expr {$ry + $gy + $side * 0.25}]
            stub $vx [expr {$vy - $side * 0.15}] [dict get $toward $gate]
        }
        if {$source ni $local} {stub [expr {$x + $sx}] [expr {$ry + $sy}] [dict get $away $source]}
    }
}

# Metal2 stub from a terminal to its Metal3 rail, at least as long as M2.d asks
proc stub {x y ry} {
    set sign [expr {$ry > $y ? 1 : -1}]
    set end [expr {$ry + $sign * 0.15}]
    if {abs($end - $y) < 0.75} {set y [expr {$end - $sign * 0.75}]}
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    around via2 $x $ry 0.1
    reach $ry $x
}

# Make one unit capacitor and measure its bottom plate
proc unit_cap {w l} {
    global units
    set key [list $w $l]
    if {[info exists units($key)]} {return $units($key)}
    if {$w > 30.0 || $l > 30.0} {error "unit capacitor $w x $l um is over the generator's 30 um"}
    lassign [generated sg13g2::cap_cmim w [format %.3f $w] l [format %.3f $l]] cell x1 y1 x2 y2
    set units($key) [dict create cell $cell hx $x2 hy $y2]
}

# Draw the capacitors as a common-centroid array of two rows, four half-side units
# a capacitor, dummy columns at the ends, each column as wide as its widest unit
proc draw_caps {elements pattern y0 x0} {
    global channel_pitch
    set dummy_net [lindex [dict get $elements [lindex $pattern 0 0] nets] 1]
    foreach name [lsort -unique [concat {*}$pattern]] {
        dict set unit $name [unit_cap [expr {[dict get $elements $name w] / 2.0}] [expr {[dict get $elements $name l] / 2.0}]]
    }
    set hy [lmax [lmap geometry [dict values $unit] {dict get $geometry hy}]]
    set largest [lindex [lsort -real -index 1 [lmap geometry [dict values $unit] {
        list $geometry [expr {[dict get $geometry hx] * [dict get $geometry hy]}]
    }]] end 0]

    # List the units: column, row, geometry, top net, bottom net, dummy, name
    set placed {}
    foreach row {0 1} {
        set column 0
        foreach name [list dummy {*}[lindex $pattern $row] dummy] {
            set item [expr {$name eq "dummy" ? [list $largest $dummy_net $dummy_net 1]
                : [list [dict get $unit $name] {*}[lrange [dict get $elements $name nets] 0 1] 0]}]
            lappend placed [list $column $row {*}$item $name]
            incr column
        }
    }

    # Centre each column on its own pitch
    set widest [lrepeat $column 0]
    foreach item $placed {lset widest [lindex $item 0] [expr {max([lindex $widest [lindex $item 0]], [dict get [lindex $item 2] hx])}]}
    set centres {}
    set x $x0
    foreach hx $widest {
        set pitch [snap [expr {2 * $hx + 1.0}]]
        lappend centres [snap [expr {$x + $pitch / 2.0}]]
        set x [expr {$x + $pitch}]
    }

    # Rails: bottom plates of row 0, top plates, bottom plates of row 1
    set nets {{} {} {}}
    foreach item $placed {
        lassign $item column row geometry top bottom dummy
        lset nets [expr {2 * $row}] [side_sort [concat [lindex $nets [expr {2 * $row}]] $bottom]]
        if {!$dummy} {lset nets 1 [side_sort [concat [lindex $nets 1] $top]]}
    }
    lassign {{} {}} rails channel
    set y [expr {$y0 + 0.5}]
    foreach k {0 1 2} {
        set ys {}
        foreach net [lindex $nets $k] {
            dict set ys $net [snap $y]
            lappend rails [list $net [snap $y]]
            set y [expr {$y + $channel_pitch}]
        }
        lappend channel $ys
        set y [expr {$y - $channel_pitch}]
        if {$k == 0} {
            set centre0 [snap [expr {$y + 0.8 + $hy}]]
            set y [expr {$centre0 + $hy + 1.24 + 0.6}]
        } elseif {$k == 1} {
            set centre1 [snap [expr {$y + 0.6 + 1.24 + $hy}]]
            set y [expr {$centre1 + $hy + 0.8}]
        }
    }

    # Place the units and run their plates to the rails
    set where {}
    foreach item $placed {
        lassign $item column row geometry top bottom dummy name
        set cx [lindex $centres $column]
        set cy [expr {$row ? $centre1 : $centre0}]
        set ux [dict get $geometry hx]
        set uy [dict get $geometry hy]
        dict lappend where $name [list $cx $cy [expr {4 * $ux * $uy}] $top]
        box values $cx $cy $cx $cy
        getcell [dict get $geometry cell] child 0 0

        # Bottom plate: Metal5 tab outwards to its rail
        set out [expr {$row ? 1 : -1}]
        set ry [dict get [lindex $channel [expr {2 * $row}]] $bottom]
        rect m5 [expr {$cx - 0.4}] [expr {$cy + $out * ($uy - 0.3)}] [expr {$cx + 0.4}] [expr {$ry + $out * 0.3}]
        via_stack $cx $ry 3 5
        reach $ry $cx

        # Top plate: TopMetal1 tab inwards onto a Metal5 pad with TopVia1. The
        # pad keeps 0.3 um off the bottom plate, so its Via4 is over 0.81 um from
        # the MIM (MIM.i), and the tab covers it by 0.32 um at 1.64 um wide. On
        # a unit too small to hold the tab off-centre, the tab covers the whole
        # plate, to avoid a TopMetal1 notch (TM1.a).
        set in [expr {-$out}]
        set tx [snap [expr {$cx + $in * ($ux - 0.8) / 2.0}]]
        set edge [expr {$cy + $in * $uy}]
        set plate [expr {$ux - 0.8}]
        set left [expr {min($tx - 0.82, $cx - $plate)}]
        set right [expr {max($tx + 0.82, $cx + $plate)}]
        if {$tx - 0.82 >= $cx - $plate && $tx + 0.82 <= $cx + $plate} {
            lassign [list [expr {$tx - 0.82}] [expr {$tx + 0.82}]] left right
        }
        rect m6 $left [expr {$edge - $in * 1.3}] $right [expr {$edge + $in * 1.24}]
        foreach layer {m5 via5} {
            rect $layer [expr {$tx - 0.31}] [expr {$edge + $in * 0.3}] [expr {$tx + 0.31}] [expr {$edge + $in * 0.92}]
        }
        set py [expr {$edge + $in * 0.61}]
        if {$dummy} {
            rect m5 [expr {$tx - 0.31}] [expr {$edge - $in * 0.3}] [expr {$tx + 0.31}] [expr {$edge + $in * 0.92}]
        } else {
            set ry [dict get [lindex $channel 1] $top]
            around via4 $tx $py 0.1
            rect m4 [expr {$tx - 0.2}] [expr {$py - $in * 0.2}] [expr {$tx + 0.2}] [expr {$ry + $in * 0.2}]
            around via3 $tx $ry 0.1
            reach $ry $tx
        }
    }
    list $rails [expr {$y + 0.5}] $x [cap_offsets $where]
}

# Area-weighted centre of a list of {x y area}
proc centroid {units} {
    set area [tcl::mathop::+ {*}[lmap unit $units {lindex $unit 2}]]
    lmap k {0 1} {expr {[tcl::mathop::+ {*}[lmap unit $units {expr {[lindex $unit $k] * [lindex $unit 2]}}]] / $area}}
}

proc offset {first second} {
    lassign [centroid $first] x1 y1
    lassign [centroid $second] x2 y2
    expr {hypot($x1 - $x2, $y1 - $y2)}
}

# Centroid offsets of the P and N members of every pair of named places
proc pair_offsets {places} {
    set lines {}
    foreach name [lsort [dict keys $places]] {
        if {[regexp {^(.*)_P$} $name -> stem] && [dict exists $places ${stem}_N]} {
            lappend lines [format "%s_P/N %.3f" $stem [offset [dict get $places $name] [dict get $places ${stem}_N]]]
        }
    }
    return $lines
}

# Add a capacitor array's offsets of the whole node and of fixed against
# switched units on each side, and count the dummies at each end
proc cap_offsets {where} {
    set lines [pair_offsets $where]
    set side {}
    dict for {name units} $where {if {[regexp {_([PN])$} $name -> letter]} {dict lappend side $letter {*}$units}}
    lappend lines [format "node P/N %.3f" [offset [dict get $side P] [dict get $side N]]]
    foreach letter {P N} {
        lappend lines [format "CF/CS_%s %.3f" $letter [offset [dict get $where CF_$letter] [dict get $where CS_$letter]]]
    }
    set dummies [dict get $where dummy]
    set left [llength [pick $dummies {[lindex $item 0] == [lmin [lmap unit $dummies {lindex $unit 0}]]}]]
    lappend lines "dummies $left left [expr {[llength $dummies] - $left}] right"
}

# Plan the rows and capacitors of a leaf cell
proc plan {cell elements} {
    set names [dict keys $elements]
    set caps {}
    switch $cell {
        gm_unit - cm_load {
            set middle [expr {$cell eq "gm_unit" ? {{MN_P MN_N} {MP_P MP_N}} : {{MNS_P MNS_N MNX_P MNX_N} {MPS_P MPS_N MPX_P MPX_N}}}]
            set rows [lmap row [list {MSW_N MK_P} {*}$middle {MSW_P MK_N}] {make_row $elements $row}]
        }
        cap_bank {
            # The MTO row has no dummies, because they would tie to P alone
            set rows [list [make_row $elements {MS_P MS_N}] \
                [make_row $elements [lsort -dictionary [lsearch -all -inline $names MB*_P]] 0] \
                [make_row $elements [lsort -dictionary [lsearch -all -inline $names MB*_N]] 0] \
                [make_row $elements {MTI_P MTI_N}] [make_row $elements {MTO_P MTO_N} 0]]

            # Keep the small trim units together in the middle columns, so their
            # narrow pitch holds there and the array widens by little
            set caps {{CF_P CF_N CS_P CS_N CT_P CT_N CT_N CT_P CS_N CS_P CF_N CF_P}
                {CS_N CS_P CF_N CF_P CT_N CT_P CT_P CT_N CF_P CF_N CS_P CS_N}}
        }
        default {error "no layout plan for $cell"}
    }
    list $rows $caps
}

# Draw a leaf cell for one set of parameters. Every rail is Metal3. Port rails
# reach the cell's left edge (x = 0), where the top level picks them up. An
# inner net with more than one rail is joined by a Metal4 strap in the margin.
proc draw_leaf {name cell subckt params} {
    global margin rail_half rail_reach
    set rail_reach {}
    set elements [size_elements $subckt $params]
    lassign [plan $cell $elements] rows caps
    set pins [dict get $subckt pins]

    # Refuse a cell whose plan leaves a device out
    set planned [concat {*}$caps {*}[lmap row $rows {dict get $row names}]]
    foreach element [dict keys $elements] {
        if {$element ni $planned} {error "$name: the plan of $cell does not draw $element"}
    }

    cellname create $name
    load $name
    set x0 [expr {$margin + 2.0}]
    lassign [draw_rows $rows 0.0 $x0] rails y xr pitch
    set matching {}
    foreach row $rows {
        lassign {{} 0} places i
        foreach finger [dict get $row fingers] {dict lappend places [lindex $finger 4] [list [expr {[incr i] * $pitch}] 0.0 1.0]}
        lappend matching {*}[pair_offsets $places]
    }
    if {[llength $caps] > 0} {
        lassign [draw_caps $elements $caps [expr {$y + 1.0}] $x0] more y xcaps offsets
        lappend rails {*}$more
        set xr [expr {max($xr, $xcaps)}]
        lappend matching {*}$offsets
    }

    # Join inner nets with straps, the P side's mirrored about the N side's, so
    # that only the innermost pair runs beside a strap of the other side
    set strap {}
    foreach rail [pick $rails {[lindex $item 0] ni $pins}] {dict lappend strap {*}$rail}
    set sorted [side_sort [pick [dict keys $strap] {[llength [dict get $strap $item]] > 1}]]
    set order [concat [lreverse [pick $sorted {[string index $item end] eq "P"}]] [pick $sorted {[string index $item end] ne "P"}]]
    set sx 0.5
    foreach net $order {
        set ys [dict get $strap $net]
        rect m4 [expr {$sx - 0.2}] [expr {[lmin $ys] - 0.2}] [expr {$sx + 0.2}] [expr {[lmax $ys] + 0.2}]
        foreach ry $ys {around via3 $sx $ry 0.1}
        dict set strap $net $sx
        set sx [expr {$sx + 1.0}]
    }
    if {$sx > $margin} {error "$name: $sx um of straps do not fit the $margin um margin"}

    # Paint the rails
    set ports {}
    foreach rail $rails {
        lassign $rail net ry
        if {$net in $pins} {dict lappend ports $net $ry}
        set start [expr {$net in $pins ? 0.0 : $net in $order ? [dict get $strap $net] - 0.3 : $x0 - 1.8}]
        rect m3 $start [expr {$ry - $rail_half}] [expr {[dict get $rail_reach [format %.3f $ry]] + 0.3}] [expr {$ry + $rail_half}]
    }
    set signal [lmap {element value} $elements {
        lassign [dict get $value nets] drain gate source
        expr {$cell ne "cap_bank" && [dict get $value model] eq "sg13_hv_nmos" && $gate ni {EN ENB} && $source ne "VSS" ? [dict get $value ng] : 0}
    }]
    dict create ports $ports height $y width $xr matching $matching fingers [tcl::mathop::+ {*}$signal]
}

# Read the schematic
set top [read_subckt spice/$block.spice $block]
foreach cell {gm_unit cm_load cap_bank} {dict set leaves $cell [read_subckt build/netlist/$cell.spice $cell]}

# Draw one leaf cell for each distinct set of parameters
foreach card [dict get $top cards] {
    lassign [parse_card $card] nets cell params
    if {![dict exists $leaves $cell]} {error "no layout for the subcircuit $cell of [lindex $card 0]"}
    set pins [dict get $leaves $cell pins]
    if {[llength $nets] != [llength $pins]} {error "[lindex $card 0]: [llength $nets] nets for [llength $pins] pins"}
    set name $cell
    dict for {key value} $params {append name _$key[regsub -all {[^A-Za-z0-9]} [string map {. p} $value] {}]}
    if {![info exists drawn($name)]} {
        set drawn($name) [draw_leaf $name $cell [dict get $leaves $cell] $params]
        puts "drew $name"
        foreach line [dict get $drawn($name) matching] {puts "centroid $name $line um"}
    }
    set landings {}
    dict for {pin ys} [dict get $drawn($name) ports] {dict lappend landings [lindex $nets [lsearch -exact $pins $pin]] {*}$ys}
    set instance([lindex $card 0]) [dict create leaf $name landings $landings]
}

# Floorplan: capa below the cells' columns in signal order, capb upside down above
set columns {{xcma_a xcma_b xgq_a xgq_b} {xgin_a xgin_b xgba_a xgba_b} {xgab_a xgab_b xcmb_a xcmb_b}}
if {[lsort [array names instance]] ne [lsort [concat xcapa xcapb {*}$columns]]} {
    error "the floorplan places [lsort [concat xcapa xcapb {*}$columns]], the schematic has [lsort [array names instance]]"
}
proc leaf {name} {return $::drawn([dict get $::instance($name) leaf])}

# Order bus fields and channels with the supplies first, then the pairs mirrored
# about AP and AN, so that a P net has its N net's neighbours and distance
set order {VDDI VSS VDD VCM SEL10 ENA EN40 INP OUTP AP AN OUTN INN EN40B ENAB}
set pairs {AP AN OUTP OUTN INP INN EN40 EN40B ENA ENAB}
proc wide {net} {expr {$net in {VDDI VSS} ? $::strap_width : $::bus_width}}
proc nets_of {names} {
    set nets [concat {*}[lmap name $names {dict keys [dict get $::instance($name) landings]}]]
    pick $::order {$item in $nets}
}

# Lay out a bus field or channel from x or y: returns {net centre ...} and the next free place
proc field {nets x} {
    global wire_space
    set places {}
    foreach net $nets {
        dict set places $net [snap [expr {$x + [wide $net] / 2.0}]]
        set x [expr {$x + [wide $net] / 2.0 + [wide $net] / 2.0 + $wire_space}]
    }
    list $places $x
}

# Channel 1 joins capb and the columns, channel 0 capa and the columns' other nets
set seen {}
foreach column $columns {foreach net [nets_of $column] {dict incr seen $net}}
set channel1 [nets_of xcapb]
set channel0 [pick $order {$item in [nets_of xcapa] || ($item ni $channel1 && [dict exists $seen $item] && [dict get $seen $item] > 1)}]
set spines [pick $channel1 {$item in $channel0 && ![dict exists $seen $item]}]

# Place the fields and columns from left to right
lassign [field $spines 1.0] spine x
lassign [field [nets_of xcapa] $x] strap(xcapa) xa
lassign [field [nets_of xcapb] $x] strap(xcapb) xb
set xs [snap [expr {max($xa, $xb) + 0.5}]]
set x $xs
foreach column $columns {
    lassign [field [nets_of $column] $x] strap($column) x
    set origin($column) [snap [expr {$x + 0.5}]]
    set x [snap [expr {$origin($column) + [lmax [lmap name $column {dict get [leaf $name] width}]] + 2.0}]]
}

cellname create $block
load $block

# Place an instance at x y, upside down if asked, and run its rails to their
# buses on Metal3; returns the rails' y of each net and the instance's top
proc place {name x y places {flip 0}} {
    global instance rail_half
    box values $x $y $x $y
    getcell [dict get $instance($name) leaf] {*}[expr {$flip ? "v" : ""}] child 0 0
    set top [lindex [box values] 3]
    set rails {}
    dict for {net ys} [dict get $instance($name) landings] {
        dict set rails $net [lmap ry $ys {expr {$flip ? $y - $ry : $y + $ry}}]
        lassign [list [dict get $places $net] [expr {[wide $net] / 2.0}]] bx half
        foreach ry [dict get $rails $net] {
            rect m3 [expr {$bx - $half}] [expr {$ry - $rail_half}] $x [expr {$ry + $rail_half}]
            rect via3 [expr {$bx - $half + 0.1}] [expr {$ry - 0.1}] [expr {$bx + $half - 0.1}] [expr {$ry + 0.1}]
        }
    }
    list $rails $top
}

# Place capa and channel 0, stack each column's cells, and place channel 1 and capb
lassign [place xcapa $xs 0.0 $strap(xcapa)] rails(xcapa) y
lassign [field $channel0 [expr {$y + 1.5}]] tracks(0) start
set ceiling [expr {$start + 1.0}]
foreach column $columns {
    set y [snap [expr {$start + 1.0}]]
    foreach name $column {
        lassign [place $name $origin($column) $y $strap($column)] more
        dict for {net ys} $more {
            dict lappend rails($column) $net {*}$ys
            dict lappend users($column) $net [list $name [lindex $ys 0]]
        }
        set y [snap [expr {$y + [dict get [leaf $name] height] + 2.0}]]
    }
    set ceiling [expr {max($ceiling, $y)}]
    set start [expr {[dict get $tracks(0) [lindex $channel0 end]] + [wide [lindex $channel0 end]] / 2.0 + $wire_space}]
}
lassign [field $channel1 [expr {$ceiling + 0.5}]] tracks(1) y
lassign [place xcapb $xs [snap [expr {$y + 1.5 + [dict get [leaf xcapb] height]}]] $strap(xcapb) 1] rails(xcapb)

# Draw the cap straps, column buses and spines, each reaching its net's tracks
proc vertical {net x ys} {
    lassign [list [expr {[lmin $ys] - 0.5}] [expr {[lmax $ys] + 0.5}]] low high
    rect m4 [expr {$x - [wide $net] / 2.0}] $low [expr {$x + [wide $net] / 2.0}] $high
    dict lappend ::verticals $net [list $x $low $high]
}
set verticals {}
foreach {group channels} [list xcapa 0 xcapb 1 {*}[concat {*}[lmap column $columns {list $column {0 1}}]]] {
    dict for {net ys} $rails($group) {
        foreach k $channels {if {[dict exists $tracks($k) $net]} {lappend ys [dict get $tracks($k) $net]}}
        vertical $net [dict get $strap($group) $net] $ys
    }
}
dict for {net x} $spine {vertical $net $x [list [dict get $tracks(0) $net] [dict get $tracks(1) $net]]}

# Draw each track over its pair's verticals, with a via on each of its own
set reach {}
foreach k {0 1} {
    dict for {net ty} $tracks($k) {
        foreach item [pick [dict get $verticals $net] {[lindex $item 1] < $ty && $ty < [lindex $item 2]}] {
            dict lappend reach $net [lindex $item 0]
            around via3 [lindex $item 0] $ty [expr {max(0.1, [wide $net] / 2.0 - 0.1)}]
        }
    }
}
foreach k {0 1} {
    dict for {net ty} $tracks($k) {
        set span [dict get $reach $net]
        set index [lsearch -exact $pairs $net]
        if {$index >= 0} {lappend span {*}[dict get $reach [lindex $pairs [expr {$index ^ 1}]]]}
        rect m3 [expr {[lmin $span] - [wide $net] / 2.0}] [expr {$ty - [wide $net] / 2.0}] \
            [expr {[lmax $span] + [wide $net] / 2.0}] [expr {$ty + [wide $net] / 2.0}]
    }
}

# Label the ports in the subcircuit's order, and the inner nodes, on a vertical
foreach net [concat [dict get $top pins] AP AN] {
    if {![dict exists $verticals $net]} {error "$net of $block reaches no bus"}
    lassign [lindex [dict get $verticals $net] 0] vx low
    box values [snap [expr {$vx - [wide $net] / 2.0}]] [snap $low] [snap [expr {$vx + [wide $net] / 2.0}]] [snap [expr {$low + 1.0}]]
    label $net c m4
    if {$net in [dict get $top pins]} {port make}
}

# Sum the drops along a strap fed at one end, for points {position current}
proc drop_along {points feed width} {
    set total [tcl::mathop::+ 0.0 {*}[lmap point $points {lindex $point 1}]]
    set drop 0.0
    lmap point [lsort -real -index 0 $points] {
        lassign $point position current
        set drop [expr {$drop + $::sheet * abs($position - $feed) / $width * $total}]
        set total [expr {$total - $current}]
        set feed $position
        set drop
    }
}

# Print the straps' IR drop at peak current from channel 0's left end, an upper
# bound that leaves out channel 1's VSS path
set peak_current [expr {$finger_current * [tcl::mathop::+ {*}[lmap name [array names instance] {dict get [leaf $name] fingers}]]}]
foreach net {VDDI VSS} {
    set feeds [lsort -real -index 0 [lmap column $columns {
        set points [lmap item [dict get $users($column) $net] {
            list [lindex $item 1] [expr {$finger_current * [dict get [leaf [lindex $item 0]] fingers]}]
        }]
        list [dict get $strap($column) $net] [tcl::mathop::+ 0.0 {*}[lmap point $points {lindex $point 1}]] \
            [lmax [drop_along $points [dict get $tracks(0) $net] [wide $net]]]
    }]]
    set worst [lmax [lmap feed $feeds drop [drop_along $feeds [lmin [dict get $reach $net]] [wide $net]] {
        expr {$drop + [lindex $feed 2]}
    }]]
    puts [format "strap %s %.2f um wide, drop %.3f mV at %.2f mA" $net [wide $net] [expr {1e3 * $worst}] [expr {1e3 * $peak_current}]]
}

# Extract a flat copy and print the wiring capacitance of each node pair side by side
set here [pwd]
file mkdir build/layout/$block.ext
cd build/layout/$block.ext
flatten ${block}_flat
load ${block}_flat
extract all
foreach option {lvs {hierarchy off} {cthresh 0} {-o flat.spice}} {ext2spice {*}$option}
set wiring {INP 0 INN 0 AP 0 AN 0 OUTP 0 OUTN 0}
foreach line [read_deck flat.spice] {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        foreach net [list $a $b] {dict incr wiring $net [expr {round(1e21 * [spice_value $value {}])}]}
    }
}
cd $here
load $block
foreach {p n} {INP INN AP AN OUTP OUTN} {
    puts [format "wiring %s %.1f fF, %s %.1f fF" $p [expr {1e-6 * [dict get $wiring $p]}] $n [expr {1e-6 * [dict get $wiring $n]}]]
}

# Write the layout and print its size
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %s %.1f x %.1f um, %.4f mm2" $block [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]
gds write $output
puts "wrote $output"
quit -noprompt
