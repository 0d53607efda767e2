# Biquad layout

units microns
drc off
set block $env(BLOCK)
set output build/layout/$block.gds

# Rail, stub and bus dimensions in um
set rail_pitch 1.2
set channel_pitch 3.0
set rail_half 0.15
set finger_gap 0.4
set margin 5.0
set bus_width 0.4
set wire_space 1.0

# Supply straps: Metal3 and Metal4 sheet resistance (ohm) and width (um). The
# peak current of one signal finger (A) is the high-Q biquad's 0.378 mA over its
# 196 fingers at tt in the 40 MHz range, times 1.19 for the filter's supply
# current at ff_hot.
set sheet 0.088
set strap_width 5.5
set finger_current 2.3e-6

proc snap {value} {
    expr {round($value / 0.005) * 0.005}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

source tools/spice.tcl

# Read one subcircuit: pins, default parameters and element cards
proc read_subckt {path name} {
    set inside 0
    set cards {}
    foreach line [read_deck $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set pins {}
            set defaults {}
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set defaults [string tolower $key] $value
                } else {
                    lappend pins $word
                }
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
    dict for {key text} [dict merge [dict get $subckt defaults] $params] {
        dict set values $key [spice_value $text {}]
    }
    set elements {}
    foreach card [dict get $subckt cards] {
        lassign [parse_card $card] nets model cardparams
        set name [string range [lindex $card 0] 1 end]
        if {[dict exists $cardparams m] && [spice_value [dict get $cardparams m] $values] != 1} {
            error "$name: m other than 1 is not drawn"
        }
        set w [expr {1e6 * [spice_value [dict get $cardparams w] $values]}]
        set l [expr {1e6 * [spice_value [dict get $cardparams l] $values]}]
        set ng 1
        if {[dict exists $cardparams ng]} {
            set ng [expr {int(round([spice_value [dict get $cardparams ng] $values]))}]
        }
        dict set elements $name [dict create model $model nets $nets w $w l $l ng $ng]
    }
    return $elements
}

# Make one finger of a device and measure its terminals
proc finger_cell {model w l} {
    global fingers
    set key [list $model $w $l]
    if {[info exists fingers($key)]} {
        return $fingers($key)
    }
    if {$model eq "sg13_hv_nmos"} {
        set side 1
        set options {topc 1 botc 0}
    } elseif {$model eq "sg13_hv_pmos"} {
        set side -1
        set options {topc 0 botc 1}
    } else {
        error "no finger drawing for $model"
    }
    set cell [magic::gencell_makecell sg13g2::$model w [format %.3f $w] l [format %.3f $l] nf 1 \
        guard 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 {*}$options]
    set parent [cellname list self]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set geometry [dict create cell $cell side $side bottom $y1 top $y2]
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        dict set geometry $terminal [list $x $y]
    }
    dict set geometry half [expr {max(abs([lindex [dict get $geometry D] 0]), abs([lindex [dict get $geometry S] 0])) + 0.15}]
    load $parent
    set fingers($key) $geometry
    return $geometry
}

# Order fingers so that every device of a row shares its centroid (ABBA)
proc centroid_order {elements names} {
    set most 0
    foreach name $names {
        set most [expr {max($most, [dict get $elements $name ng])}]
    }
    set order {}
    for {set k 0} {$k < $most} {incr k} {
        foreach name [expr {$k % 2 ? [lreverse $names] : $names}] {
            if {$k < [dict get $elements $name ng]} {
                lappend order $name
            }
        }
    }
    return $order
}

# Describe a row of single-finger devices, with a dummy at each end
proc make_row {elements names {dummies 1}} {
    set first [dict get $elements [lindex $names 0]]
    set model [dict get $first model]
    set w [expr {[dict get $first w] / [dict get $first ng]}]
    set l [dict get $first l]
    set bulk [lindex [dict get $first nets] 3]
    foreach name $names {
        set element [dict get $elements $name]
        set fw [expr {[dict get $element w] / [dict get $element ng]}]
        if {[dict get $element model] ne $model || abs($fw - $w) > 1e-6 || abs([dict get $element l] - $l) > 1e-6
                || [lindex [dict get $element nets] 3] ne $bulk} {
            error "$name does not match [lindex $names 0] in model, finger width, length or bulk"
        }
    }
    set geometry [finger_cell $model $w $l]
    set fingers {}
    foreach name [centroid_order $elements $names] {
        lassign [dict get $elements $name nets] drain gate source
        lappend fingers [list $drain $gate $source 0 $name]
    }
    if {$dummies} {
        set source [lindex [dict get $first nets] 2]
        set dummy [list $source $source $source 1 dummy]
        set fingers [list $dummy {*}$fingers $dummy]
    }
    dict create geometry $geometry fingers $fingers bulk $bulk names $names
}

# Sort nets with the P side ahead of the N side, so a pair's rails are not neighbours
proc side_sort {nets} {
    set keyed {}
    foreach net [lsort -unique $nets] {
        set last [string index $net end]
        lappend keyed [list [expr {$last eq "P" ? 0 : $last eq "N" ? 1 : 2}] $net]
    }
    lmap item [lsort -index 0 -integer $keyed] {lindex $item 1}
}

# Sort a bank's rails: lower row only, both rows, upper row only
proc bank_order {lower upper} {
    set order {}
    foreach net [side_sort $lower] {
        if {$net ni $upper} {lappend order $net}
    }
    foreach net [side_sort $lower] {
        if {$net in $upper} {lappend order $net}
    }
    foreach net [side_sort $upper] {
        if {$net ni $lower} {lappend order $net}
    }
    return $order
}

# Record how far a rail must run to the right
proc reach {ry x} {
    global rail_reach
    set key [format %.3f $ry]
    if {![dict exists $rail_reach $key] || [dict get $rail_reach $key] < $x} {
        dict set rail_reach $key $x
    }
}

# Nets that only join a source to the next finger's drain
proc local_nets {rows} {
    set count {}
    foreach row $rows {
        foreach finger [dict get $row fingers] {
            lassign $finger drain gate source dummy
            if {$dummy} continue
            foreach net [list $drain $gate $source] {
                dict incr count $net
            }
        }
    }
    set local {}
    foreach row $rows {
        set fingers [dict get $row fingers]
        for {set i 0} {$i < [llength $fingers] - 1} {incr i} {
            set net [lindex $fingers $i 2]
            if {$net eq [lindex $fingers $i+1 0] && [dict get $count $net] == 2} {
                lappend local $net
            }
        }
    }
    return $local
}

# Terminals of a row that leave it upwards and downwards
proc row_exits {row local} {
    set up {}
    set down {}
    set side [dict get $row geometry side]
    foreach finger [dict get $row fingers] {
        lassign $finger drain gate source dummy
        set toward [expr {$dummy ? {} : [list $drain $gate]}]
        set away [list $source]
        foreach net $toward {
            if {$net ni $local} {
                if {$side > 0} {lappend up $net} else {lappend down $net}
            }
        }
        foreach net $away {
            if {$net ni $local} {
                if {$side > 0} {lappend down $net} else {lappend up $net}
            }
        }
    }
    list $up $down
}

# Paint a via stack from metal level bottom to top at x y
proc via_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        foreach metal [list $level [expr {$level + 1}]] {
            if {$metal > $bottom && $metal < $top} {
                rect m$metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }
}

# Draw the rows of a block with a rail bank below, between and above them
#
# Returns the rails as a list of {net y} and the height used.
proc draw_rows {rows y0 x0} {
    global rail_pitch finger_gap
    set local [local_nets $rows]

    # Collect the nets of each bank
    set count [llength $rows]
    set lower [lrepeat [expr {$count + 1}] {}]
    set upper [lrepeat [expr {$count + 1}] {}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [row_exits [lindex $rows $k] $local] up down
        lset lower [expr {$k + 1}] $up
        lset upper $k $down
    }

    # Add the tap nets: substrate below the first row, n-well above each PMOS row.
    # An NMOS top row gets a second substrate tap above it, because the 20 um of
    # LU.b does not reach a tall stack of NMOS rows from the first.
    set tapnet [lrepeat [expr {$count + 1}] {}]
    lset tapnet 0 [dict get [lindex $rows 0] bulk]
    lset upper 0 [concat [lindex $upper 0] [dict get [lindex $rows 0] bulk]]
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $rows $k]
        if {[dict get $row geometry side] < 0 || $k == $count - 1} {
            lset tapnet [expr {$k + 1}] [dict get $row bulk]
            lset lower [expr {$k + 1}] [concat [lindex $lower $k+1] [dict get $row bulk]]
        }
    }

    # Pitch of each row: rows of one block share the widest pitch
    set pitch 0
    foreach row $rows {
        set pitch [expr {max($pitch, 2 * [dict get $row geometry half] + $finger_gap)}]
    }
    set pitch [snap $pitch]

    # Place banks and rows from the bottom up
    set rails {}
    set y $y0
    set width 0
    set well_top {}
    set placed {}
    for {set k 0} {$k <= $count} {incr k} {
        set nets [bank_order [lindex $lower $k] [lindex $upper $k]]
        set bank_rails {}
        set base [expr {$y + 0.5}]
        set i 0
        foreach net $nets {
            set ry [snap [expr {$base + $i * $rail_pitch}]]
            dict set bank_rails $net $ry
            lappend rails [list $net $ry]
            incr i
        }
        set top [expr {$base + ($i - 1) * $rail_pitch + 0.5}]

        # Keep wells of different nets 1.8 um apart
        set tap [lindex $tapnet $k]
        if {$tap ne "" && $k > 0} {
            set well_top [expr {[dict get $bank_rails $tap] + 0.27 + 0.7}]
            if {$k < $count && [dict get [lindex $rows $k] geometry side] < 0} {
                set top [expr {max($top, $well_top + 1.6)}]
            }
        }
        lappend placed [list bank $nets $bank_rails $tap]
        set y $top
        if {$k == $count} break

        # Row origin so that its lowest shape clears the bank
        set row [lindex $rows $k]
        set geometry [dict get $row geometry]
        set ry [snap [expr {$y + 0.4 - [dict get $geometry bottom]}]]
        lappend placed [list row $row $ry]
        set y [expr {$ry + [dict get $geometry top] + 0.4}]
        set width [expr {max($width, [llength [dict get $row fingers]] * $pitch)}]
    }

    # Draw rows, joins and stubs
    set xr [expr {$x0 + $width}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $placed [expr {2 * $k + 1}]] - row ry
        set below [lindex $placed [expr {2 * $k}] 2]
        set above [lindex $placed [expr {2 * $k + 2}] 2]
        draw_row $row $x0 $ry $pitch $below $above $local
    }

    # Draw the taps under their rails: substrate in the first bank and above an NMOS top row, n-well above PMOS rows
    for {set k 0} {$k <= $count} {incr k} {
        set tap [lindex $tapnet $k]
        if {$tap eq ""} continue
        set ty [dict get [lindex $placed [expr {2 * $k}] 2] $tap]
        if {$k == 0 || [dict get [lindex $rows $k-1] geometry side] > 0} {
            box values [snap [expr {$x0 - 2.0}]] [snap [expr {$ty - 0.2}]] [snap $xr] [snap [expr {$ty + 0.2}]]
            sg13g2::hvsubconn_draw
        } else {
            rect hvnsc [expr {$x0 - 2.0}] [expr {$ty - 0.2}] $xr [expr {$ty + 0.2}]
            rect hvnsd [expr {$x0 - 2.07}] [expr {$ty - 0.27}] [expr {$xr + 0.07}] [expr {$ty + 0.27}]
            rect m1 [expr {$x0 - 2.05}] [expr {$ty - 0.2}] [expr {$xr + 0.05}] [expr {$ty + 0.2}]
        }
        via_stack [expr {$x0 - 1.5}] $ty 1 3
        reach $ty [expr {$x0 - 1.5}]
    }

    # Draw each PMOS row's n-well up to its tap
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $placed [expr {2 * $k + 1}]] - row ry
        if {[dict get $row geometry side] > 0} continue
        set ty [dict get [lindex $placed [expr {2 * $k + 2}] 2] [dict get $row bulk]]
        rect nwell [expr {$x0 - 2.8}] [expr {$ry + [dict get $row geometry bottom]}] \
            [expr {$xr + 0.8}] [expr {$ty + 0.27 + 0.7}]
    }
    list $rails $y $xr $pitch
}

# Draw one row: fingers, dummy ties, chain joins and stubs to the rails
proc draw_row {row x0 ry pitch below above local} {
    set geometry [dict get $row geometry]
    set side [dict get $geometry side]
    lassign [dict get $geometry D] dx dy
    lassign [dict get $geometry S] sx sy
    lassign [dict get $geometry G] gx gy
    set fingers [dict get $row fingers]
    set n [llength $fingers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $fingers $i] drain gate source dummy
        set x [snap [expr {$x0 + ($i + 0.5) * $pitch}]]
        box values $x $ry $x $ry
        getcell [dict get $geometry cell] child 0 0

        # Widen the drain and source Metal1 away from the gate (M1.d)
        foreach tx [list $dx $sx] {
            rect m1 [expr {$x + $tx - 0.13}] [expr {$ry + $dy - $side * 0.35}] \
                [expr {$x + $tx + 0.13}] [expr {$ry + $dy + $side * 0.1}]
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
            rect m1 [expr {$x + $sx - 0.13}] [expr {$ry + $sy - $side * 0.3}] \
                [expr {$next + $dx + 0.13}] [expr {$ry + $sy + $side * 0.05}]
            rect m2 [expr {$x + $sx - 0.1}] [expr {$ry + $sy - 0.145}] \
                [expr {$next + $dx + 0.1}] [expr {$ry + $sy + 0.145}]
        }

        # Run stubs to the rails
        set toward [expr {$side > 0 ? $above : $below}]
        set away [expr {$side > 0 ? $below : $above}]
        if {!$dummy} {
            if {$drain ni $local} {
                stub [expr {$x + $dx}] [expr {$ry + $dy}] [dict get $toward $drain]
            }

            # Land the gate via off the poly contact row, on a pad that clears M1.a,
            # and shift it towards the source to keep it off the drain stub
            set vx [expr {$x + $gx + max(0.0, $sx - 0.39)}]
            set vy [expr {$ry + $gy + $side * 0.05}]
            rect via1 [expr {$vx - 0.1}] [expr {$vy - 0.1}] [expr {$vx + 0.1}] [expr {$vy + 0.1}]
            rect m1 [expr {$vx - 0.15}] [expr {$ry + $gy - $side * 0.08}] [expr {$vx + 0.15}] [expr {$ry + $gy + $side * 0.25}]
            stub $vx [expr {$vy - $side * 0.15}] [dict get $toward $gate]
        }
        if {$source ni $local} {
            stub [expr {$x + $sx}] [expr {$ry + $sy}] [dict get $away $source]
        }
    }
}

# Metal2 stub from a terminal to its Metal3 rail
#
# A short stub is lengthened back over its terminal to meet M2.d.
proc stub {x y ry} {
    set sign [expr {$ry > $y ? 1 : -1}]
    set end [expr {$ry + $sign * 0.15}]
    if {abs($end - $y) < 0.75} {
        set y [expr {$end - $sign * 0.75}]
    }
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    rect via2 [expr {$x - 0.1}] [expr {$ry - 0.1}] [expr {$x + 0.1}] [expr {$ry + 0.1}]
    reach $ry $x
}

# Make one unit capacitor and measure its bottom plate
proc unit_cap {w l} {
    global units
    set key [list $w $l]
    if {![info exists units($key)]} {
        if {$w > 30.0 || $l > 30.0} {
            error "unit capacitor $w x $l um is over the generator's 30 um"
        }
        set cell [magic::gencell_makecell sg13g2::cap_cmim w [format %.3f $w] l [format %.3f $l]]
        set parent [cellname list self]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        load $parent
        set units($key) [dict create cell $cell hx $x2 hy $y2]
    }
    return $units($key)
}

# Draw the capacitors as a common-centroid array in two rows
#
# Each capacitor is split into four units of half its sides, so the area is
# exact. The plan gives the order of each row, and a dummy column is added at
# each end. Each column is as wide as its widest unit. Bottom plates run to
# rails below row 0 and above row 1, top plates to rails in the channel
# between the rows.
proc draw_caps {elements pattern y0 x0} {
    global channel_pitch
    set dummy_net [lindex [dict get $elements [lindex $pattern 0 0] nets] 1]
    set unit {}
    set largest {}
    set hy 0
    foreach name [lsort -unique [concat {*}$pattern]] {
        set element [dict get $elements $name]
        set geometry [unit_cap [expr {[dict get $element w] / 2.0}] [expr {[dict get $element l] / 2.0}]]
        dict set unit $name $geometry
        set hy [expr {max($hy, [dict get $geometry hy])}]
        if {$largest eq "" || [dict get $geometry hx] * [dict get $geometry hy]
                > [dict get $largest hx] * [dict get $largest hy]} {
            set largest $geometry
        }
    }

    # List the units: column, row, geometry, top net, bottom net, dummy
    set placed {}
    for {set row 0} {$row < 2} {incr row} {
        lappend placed [list 0 $row $largest $dummy_net $dummy_net 1 dummy]
        set column 1
        foreach name [lindex $pattern $row] {
            lassign [dict get $elements $name nets] top bottom
            lappend placed [list $column $row [dict get $unit $name] $top $bottom 0 $name]
            incr column
        }
        lappend placed [list $column $row $largest $dummy_net $dummy_net 1 dummy]
    }
    set columns [expr {[llength [lindex $pattern 0]] + 2}]

    # Centre each column on its own pitch
    set widest [lrepeat $columns 0]
    foreach item $placed {
        lassign $item column row geometry
        lset widest $column [expr {max([lindex $widest $column], [dict get $geometry hx])}]
    }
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
        if {!$dummy} {
            lset nets 1 [side_sort [concat [lindex $nets 1] $top]]
        }
    }
    set rails {}
    set channel {}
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
    set height [expr {$y + 0.5}]

    # Place the units and run their plates to the rails
    set where {}
    foreach item $placed {
        lassign $item column row geometry top bottom dummy name
        set cx [lindex $centres $column]
        set cy [expr {$row ? $centre1 : $centre0}]
        dict lappend where $name [list $cx $cy [expr {4 * [dict get $geometry hx] * [dict get $geometry hy]}] $top]
        set ux [dict get $geometry hx]
        set uy [dict get $geometry hy]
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
        # the MIM (MIM.i), and the tab covers it by 0.32 um at 1.64 um wide.
        set in [expr {-$out}]
        set tx [snap [expr {$cx + $in * ($ux - 0.8) / 2.0}]]
        set edge [expr {$cy + $in * $uy}]
        set left [expr {$tx - 0.82}]
        set right [expr {$tx + 0.82}]

        # Widen the tab over the whole plate of a small unit, whose plate is too
        # narrow to hold it off-centre, to avoid a TopMetal1 notch (TM1.a)
        set plate [expr {$ux - 0.8}]
        if {$left < $cx - $plate || $right > $cx + $plate} {
            set left [expr {min($left, $cx - $plate)}]
            set right [expr {max($right, $cx + $plate)}]
        }
        rect m6 $left [expr {$edge - $in * 1.3}] $right [expr {$edge + $in * 1.24}]
        rect m5 [expr {$tx - 0.31}] [expr {$edge + $in * 0.3}] [expr {$tx + 0.31}] [expr {$edge + $in * 0.92}]
        rect via5 [expr {$tx - 0.31}] [expr {$edge + $in * 0.3}] [expr {$tx + 0.31}] [expr {$edge + $in * 0.92}]
        set py [expr {$edge + $in * 0.61}]
        if {$dummy} {
            rect m5 [expr {$tx - 0.31}] [expr {$edge - $in * 0.3}] [expr {$tx + 0.31}] [expr {$edge + $in * 0.92}]
        } else {
            set ry [dict get [lindex $channel 1] $top]
            rect via4 [expr {$tx - 0.1}] [expr {$py - 0.1}] [expr {$tx + 0.1}] [expr {$py + 0.1}]
            rect m4 [expr {$tx - 0.2}] [expr {$py - $in * 0.2}] [expr {$tx + 0.2}] [expr {$ry + $in * 0.2}]
            rect via3 [expr {$tx - 0.1}] [expr {$ry - 0.1}] [expr {$tx + 0.1}] [expr {$ry + 0.1}]
            reach $ry $tx
        }
    }
    list $rails $height $x [cap_offsets $where]
}

# Area-weighted centre of a list of {x y area ...}
proc centroid {units} {
    set sx 0.0
    set sy 0.0
    set sa 0.0
    foreach unit $units {
        lassign $unit x y area
        set sx [expr {$sx + $x * $area}]
        set sy [expr {$sy + $y * $area}]
        set sa [expr {$sa + $area}]
    }
    list [expr {$sx / $sa}] [expr {$sy / $sa}]
}

proc distance {a b} {
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}
}

# Centroid offsets of a capacitor array: each capacitor's P and N units, all
# units of the two nodes, and fixed against switched units on each side
proc cap_offsets {where} {
    set lines {}
    set side {P {} N {}}
    foreach name [lsort [dict keys $where]] {
        if {[regexp {^(.*)_P$} $name -> stem] && [dict exists $where ${stem}_N]} {
            lappend lines [format "%s_P/N %.3f" $stem [distance [centroid [dict get $where $name]] \
                [centroid [dict get $where ${stem}_N]]]]
        }
        if {[regexp {_([PN])$} $name -> letter]} {
            dict lappend side $letter {*}[dict get $where $name]
        }
    }
    lappend lines [format "node P/N %.3f" [distance [centroid [dict get $side P]] [centroid [dict get $side N]]]]
    foreach letter {P N} {
        lappend lines [format "CF/CS_%s %.3f" $letter [distance [centroid [dict get $where CF_$letter]] \
            [centroid [dict get $where CS_$letter]]]]
    }
    set columns [lsort -real -unique [lmap unit [dict get $where dummy] {lindex $unit 0}]]
    set left 0
    set right 0
    foreach unit [dict get $where dummy] {
        if {[lindex $unit 0] == [lindex $columns 0]} {incr left} else {incr right}
    }
    lappend lines "dummies $left left $right right"
    return $lines
}

# Centroid offsets of the P and N fingers of each device pair of a row
proc finger_offsets {rows pitch} {
    set lines {}
    foreach row $rows {
        set places {}
        set i 0
        foreach finger [dict get $row fingers] {
            dict lappend places [lindex $finger 4] [list [expr {$i * $pitch}] 0.0 1.0]
            incr i
        }
        foreach name [dict keys $places] {
            if {[regexp {^(.*)_P$} $name -> stem] && [dict exists $places ${stem}_N]} {
                lappend lines [format "%s_P/N %.3f" $stem [distance [centroid [dict get $places $name]] \
                    [centroid [dict get $places ${stem}_N]]]]
            }
        }
    }
    return $lines
}

# Plan the rows and capacitors of a leaf cell
proc plan {cell elements} {
    set names [dict keys $elements]
    switch $cell {
        gm_unit {
            set rows [list [make_row $elements {MSW_N MK_P}] [make_row $elements {MN_P MN_N}] \
                [make_row $elements {MP_P MP_N}] [make_row $elements {MSW_P MK_N}]]
            set caps {}
        }
        cm_load {
            set rows [list [make_row $elements {MSW_N MK_P}] \
                [make_row $elements {MNS_P MNS_N MNX_P MNX_N}] \
                [make_row $elements {MPS_P MPS_N MPX_P MPX_N}] [make_row $elements {MSW_P MK_N}]]
            set caps {}
        }
        cap_bank {
            set rows [list [make_row $elements {MS_P MS_N}] \
                [make_row $elements [lsort -dictionary [lsearch -all -inline $names MB*_P]] 0] \
                [make_row $elements [lsort -dictionary [lsearch -all -inline $names MB*_N]] 0] \
                [make_row $elements {MTI_P MTI_N}] [make_row $elements {MTO_P MTO_N} 0]]

            # The MTO row has no dummies, because they would tie to P alone

            # Keep the small trim units together in the middle columns, so their
            # narrow pitch holds there and the array widens by little
            set caps {{CF_P CF_N CS_P CS_N CT_P CT_N CT_N CT_P CS_N CS_P CF_N CF_P}
                {CS_N CS_P CF_N CF_P CT_N CT_P CT_P CT_N CF_P CF_N CS_P CS_N}}
        }
        default {
            error "no layout plan for $cell"
        }
    }
    list $rows $caps
}

# Draw a leaf cell for one set of parameters
#
# Every rail is Metal3. Port rails reach the cell's left edge (x = 0), where
# the top level picks them up. An inner net with more than one rail is joined
# by a Metal4 strap in the left margin.
proc draw_leaf {name cell subckt params} {
    global margin rail_half rail_reach
    set rail_reach {}
    set elements [size_elements $subckt $params]
    lassign [plan $cell $elements] rows caps
    set pins [dict get $subckt pins]

    # Refuse a cell whose plan leaves a device out
    set planned [concat {*}$caps]
    foreach row $rows {
        lappend planned {*}[dict get $row names]
    }
    foreach element [dict keys $elements] {
        if {$element ni $planned} {
            error "$name: the plan of $cell does not draw $element"
        }
    }

    cellname create $name
    load $name
    set x0 [expr {$margin + 2.0}]
    lassign [draw_rows $rows 0.0 $x0] rails y xr pitch
    set matching [finger_offsets $rows $pitch]
    if {[llength $caps] > 0} {
        lassign [draw_caps $elements $caps [expr {$y + 1.0}] $x0] more y xcaps offsets
        set rails [concat $rails $more]
        set xr [expr {max($xr, $xcaps)}]
        lappend matching {*}$offsets
    }

    # Join inner nets with straps
    set strap {}
    foreach rail $rails {
        lassign $rail net ry
        if {$net ni $pins} {
            dict lappend strap $net $ry
        }
    }
    dict for {net ys} $strap {
        if {[llength $ys] < 2} {
            dict unset strap $net
        }
    }

    # Mirror the P side's straps about the N side's, so that only the innermost
    # pair runs beside a strap of the other side. A bottom plate follows its node
    # while its switch is open (or MTO is on), so such a pair bridges P and N.
    set order {}
    foreach net [side_sort [dict keys $strap]] {
        if {[string index $net end] eq "P"} {
            set order [linsert $order 0 $net]
        } else {
            lappend order $net
        }
    }
    set sx 0.5
    foreach net $order {
        set ys [dict get $strap $net]
        rect m4 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach ry $ys {
            rect via3 [expr {$sx - 0.1}] [expr {$ry - 0.1}] [expr {$sx + 0.1}] [expr {$ry + 0.1}]
        }
        dict set strap $net $sx
        set sx [expr {$sx + 1.0}]
    }
    if {$sx > $margin} {
        error "$name: $sx um of straps do not fit the $margin um margin"
    }

    # Paint the rails
    set ports {}
    foreach rail $rails {
        lassign $rail net ry
        if {$net in $pins} {
            set start 0.0
            dict lappend ports $net $ry
        } elseif {[dict exists $strap $net]} {
            set start [expr {[dict get $strap $net] - 0.3}]
        } else {
            set start [expr {$x0 - 1.8}]
        }
        rect m3 $start [expr {$ry - $rail_half}] [expr {[dict get $rail_reach [format %.3f $ry]] + 0.3}] [expr {$ry + $rail_half}]
    }
    dict create ports $ports height $y width $xr matching $matching
}

# Read the schematic
set top [read_subckt spice/$block.spice $block]
set leaves {}
foreach cell {gm_unit cm_load cap_bank} {
    dict set leaves $cell [read_subckt build/netlist/$cell.spice $cell]
}

# Draw one leaf cell for each distinct set of parameters
set instances {}
foreach card [dict get $top cards] {
    lassign [parse_card $card] nets cell params
    if {![dict exists $leaves $cell]} {
        error "no layout for the subcircuit $cell of [lindex $card 0]"
    }
    set subckt [dict get $leaves $cell]
    if {[llength $nets] != [llength [dict get $subckt pins]]} {
        error "[lindex $card 0]: [llength $nets] nets for [llength [dict get $subckt pins]] pins of $cell"
    }
    set name $cell
    dict for {key value} $params {
        append name _$key[regsub -all {[^A-Za-z0-9]} [string map {. p} $value] {}]
    }
    if {![info exists drawn($name)]} {
        set drawn($name) [draw_leaf $name $cell $subckt $params]
        puts "drew $name"
        foreach line [dict get $drawn($name) matching] {
            puts "centroid $name $line um"
        }
        set count 0
        if {$cell ne "cap_bank"} {
            dict for {element value} [size_elements $subckt $params] {
                lassign [dict get $value nets] drain gate source
                if {[dict get $value model] eq "sg13_hv_nmos" && $gate ni {EN ENB} && $source ne "VSS"} {
                    incr count [dict get $value ng]
                }
            }
        }
        dict set drawn($name) fingers $count
    }
    set landings {}
    dict for {pin ys} [dict get $drawn($name) ports] {
        dict lappend landings [lindex $nets [lsearch -exact [dict get $subckt pins] $pin]] {*}$ys
    }
    set instance([lindex $card 0]) [dict create leaf $name landings $landings]
}

# Floorplan: capa at the bottom, the cells in columns in signal order, capb
# upside down at the top, so that both arrays face the cells
set columns {{xcma_a xcma_b xgq_a xgq_b} {xgin_a xgin_b xgba_a xgba_b} {xgab_a xgab_b xcmb_a xcmb_b}}
set names [concat xcapa xcapb {*}$columns]
if {[lsort [array names instance]] ne [lsort $names]} {
    error "the floorplan places [lsort $names], the schematic has [lsort [array names instance]]"
}

# Order every bus field and channel with the supplies and lone nets first, then
# the pairs mirrored about the middle of AP and AN, so that each P net has the
# N net's neighbours and lies as far from the cells
set order {VDDI VSS VDD VCM SEL10 ENA EN40 INP OUTP AP AN OUTN INN EN40B ENAB}
set pairs {AP AN OUTP OUTN INP INN EN40 EN40B ENA ENAB}
set width [dict create VDDI $strap_width VSS $strap_width]
proc wide {net} {
    global width bus_width
    expr {[dict exists $width $net] ? [dict get $width $net] : $bus_width}
}
proc nets_of {names} {
    global order instance
    set nets {}
    foreach name $names {
        lappend nets {*}[dict keys [dict get $instance($name) landings]]
    }
    lmap net $order {expr {$net in $nets ? $net : [continue]}}
}

# Lay a bus field out from x: returns {net x ...} and the next free x
proc field {nets x} {
    global wire_space
    set places {}
    foreach net $nets {
        set x [expr {$x + [wide $net] / 2.0}]
        dict set places $net [snap $x]
        set x [expr {$x + [wide $net] / 2.0 + $wire_space}]
    }
    list $places $x
}

# Channel 1 joins capb and the columns, channel 0 capa and the columns' other nets
set seen {}
foreach column $columns {
    foreach net [nets_of $column] {
        dict incr seen $net
    }
}
set channel1 [nets_of xcapb]
set channel0 [lmap net $order {expr {$net in [nets_of xcapa] || ($net ni $channel1 && [dict exists $seen $net]
    && [dict get $seen $net] > 1) ? $net : [continue]}}]
set spines [lmap net $channel1 {expr {$net in $channel0 && ![dict exists $seen $net] ? $net : [continue]}}]

# Place the fields and columns from left to right
lassign [field $spines 1.0] spine x
lassign [field [nets_of xcapa] $x] strap(xcapa) xa
lassign [field [nets_of xcapb] $x] strap(xcapb) xb
set xs [snap [expr {max($xa, $xb) + 0.5}]]
set x $xs
foreach column $columns {
    lassign [field [nets_of $column] $x] strap($column) x
    set x [snap [expr {$x + 0.5}]]
    set origin($column) $x
    set most 0
    foreach name $column {
        set most [expr {max($most, [dict get $drawn([dict get $instance($name) leaf]) width])}]
    }
    set x [snap [expr {$x + $most + 2.0}]]
}

cellname create $block
load $block

# Place an instance with its origin at x y, upside down if asked; returns the
# rails' y of each net and the instance's top
proc place {name x y {flip 0}} {
    global instance
    box values $x $y $x $y
    getcell [dict get $instance($name) leaf] {*}[expr {$flip ? "v" : ""}] child 0 0
    lassign [box values] x1 y1 x2 y2
    set rails {}
    dict for {net ys} [dict get $instance($name) landings] {
        dict set rails $net [lmap ry $ys {expr {$flip ? $y - $ry : $y + $ry}}]
    }
    list $rails $y2
}

# Run each rail to its bus on Metal3, with a via on the bus
proc land {rails places xc} {
    global rail_half
    dict for {net ys} $rails {
        set bx [dict get $places $net]
        set half [expr {[wide $net] / 2.0}]
        foreach ry $ys {
            rect m3 [expr {$bx - $half}] [expr {$ry - $rail_half}] $xc [expr {$ry + $rail_half}]
            rect via3 [expr {$bx - $half + 0.1}] [expr {$ry - 0.1}] [expr {$bx + $half - 0.1}] [expr {$ry + 0.1}]
        }
    }
}

# Place capa and channel 0
lassign [place xcapa $xs 0.0] rails(xcapa) y
land $rails(xcapa) $strap(xcapa) $xs
set y [expr {$y + 1.5}]
foreach net $channel0 {
    set y [expr {$y + [wide $net] / 2.0}]
    set track(0,$net) [snap $y]
    set y [expr {$y + [wide $net] / 2.0 + $wire_space}]
}

# Stack each column's cells
set ceiling [expr {$y + 1.0}]
foreach column $columns {
    set y [snap [expr {$y + 1.0}]]
    set rails($column) {}
    foreach name $column {
        lassign [place $name $origin($column) $y] more
        dict for {net ys} $more {
            dict lappend rails($column) $net {*}$ys
            dict lappend users($column) $net [list $name [lindex $ys 0]]
        }
        land $more $strap($column) $origin($column)
        set y [snap [expr {$y + [dict get $drawn([dict get $instance($name) leaf]) height] + 2.0}]]
    }
    set ceiling [expr {max($ceiling, $y)}]
    set y [expr {$track(0,[lindex $channel0 end]) + [wide [lindex $channel0 end]] / 2.0 + $wire_space}]
}

# Place channel 1 and capb
set y [expr {$ceiling + 0.5}]
foreach net $channel1 {
    set y [expr {$y + [wide $net] / 2.0}]
    set track(1,$net) [snap $y]
    set y [expr {$y + [wide $net] / 2.0 + $wire_space}]
}
set y [snap [expr {$y + 1.5 + [dict get $drawn([dict get $instance(xcapb) leaf]) height]}]]
lassign [place xcapb $xs $y 1] rails(xcapb)
land $rails(xcapb) $strap(xcapb) $xs

# Draw every vertical: cap straps, column buses and spines, each reaching its
# net's tracks; remember each net's verticals for the tracks and labels
proc vertical {net x ys} {
    global verticals
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect m4 [expr {$x - [wide $net] / 2.0}] $low [expr {$x + [wide $net] / 2.0}] $high
    dict lappend verticals $net [list $x $low $high]
}
set verticals {}
foreach {group channel} [list xcapa 0 xcapb 1 {*}[concat {*}[lmap column $columns {list $column both}]]] {
    dict for {net ys} $rails($group) {
        foreach k {0 1} {
            if {($channel eq "both" || $channel == $k) && [info exists track($k,$net)]} {
                lappend ys $track($k,$net)
            }
        }
        vertical $net [dict get $strap($group) $net] $ys
    }
}
dict for {net x} $spine {
    vertical $net $x [list $track(0,$net) $track(1,$net)]
}

# Draw each track between the verticals that reach it, the two tracks of a
# pair over the same span, with a via on each of its own
set reach {}
foreach name [array names track] {
    lassign [split $name ,] k net
    set ty $track($name)
    dict for {other items} $verticals {
        foreach item $items {
            lassign $item vx low high
            if {$low < $ty && $ty < $high && $other eq $net} {
                dict lappend reach $net $vx
                set inset [expr {max(0.1, [wide $net] / 2.0 - 0.1)}]
                rect via3 [expr {$vx - $inset}] [expr {$ty - $inset}] [expr {$vx + $inset}] [expr {$ty + $inset}]
            }
        }
    }
}
foreach name [array names track] {
    lassign [split $name ,] k net
    set span [dict get $reach $net]
    set index [lsearch -exact $pairs $net]
    if {$index >= 0} {
        lappend span {*}[dict get $reach [lindex $pairs [expr {$index ^ 1}]]]
    }
    set half [expr {[wide $net] / 2.0}]
    rect m3 [expr {[tcl::mathfunc::min {*}$span] - $half}] [expr {$track($name) - $half}] \
        [expr {[tcl::mathfunc::max {*}$span] + $half}] [expr {$track($name) + $half}]
}

# Label the ports in the subcircuit's order, and the inner nodes, on a vertical
foreach net [concat [dict get $top pins] AP AN] {
    if {![dict exists $verticals $net]} {
        error "$net of $block reaches no bus"
    }
    lassign [lindex [dict get $verticals $net] 0] vx low
    box values [snap [expr {$vx - [wide $net] / 2.0}]] [snap $low] [snap [expr {$vx + [wide $net] / 2.0}]] [snap [expr {$low + 1.0}]]
    label $net c m4
    if {$net in [dict get $top pins]} {
        port make
    }
}

# Sum the drop along a strap fed at one end, for points {position current}
proc drop_along {points feed width} {
    global sheet
    set total 0.0
    foreach point $points {
        set total [expr {$total + [lindex $point 1]}]
    }
    set drops {}
    set drop 0.0
    set here $feed
    foreach point [lsort -real -index 0 $points] {
        lassign $point position current
        set drop [expr {$drop + $sheet * abs($position - $here) / $width * $total}]
        lappend drops $drop
        set total [expr {$total - $current}]
        set here $position
    }
    return $drops
}

# Print the supply straps' IR drop at peak current, fed at channel 0's left end.
# Channel 1's VSS path is left out, so the figure is an upper bound.
set all 0
foreach name [array names instance] {
    incr all [dict get $drawn([dict get $instance($name) leaf]) fingers]
}
set peak_current [expr {$finger_current * $all}]
foreach net {VDDI VSS} {
    set feeds {}
    foreach column $columns {
        set points {}
        set current 0.0
        foreach item [dict get $users($column) $net] {
            lassign $item name ry
            set share [expr {$finger_current * [dict get $drawn([dict get $instance($name) leaf]) fingers]}]
            lappend points [list $ry $share]
            set current [expr {$current + $share}]
        }
        set up [tcl::mathfunc::max {*}[drop_along $points $track(0,$net) [wide $net]]]
        lappend feeds [list [dict get $strap($column) $net] $current $up]
    }
    set feeds [lsort -real -index 0 $feeds]
    set along [drop_along [lmap item $feeds {lrange $item 0 1}] [tcl::mathfunc::min {*}[dict get $reach $net]] [wide $net]]
    set worst 0.0
    foreach feed $feeds drop $along {
        set worst [expr {max($worst, $drop + [lindex $feed 2])}]
    }
    puts [format "strap %s %.2f um wide, drop %.3f mV at %.2f mA" $net [wide $net] [expr {1e3 * $worst}] [expr {1e3 * $peak_current}]]
}

# Extract the wiring capacitance and print each node pair side by side
set here [pwd]
file mkdir build/layout/$block.ext
cd build/layout/$block.ext
flatten ${block}_flat
load ${block}_flat
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ${block}_flat.spice
proc total {sums key} {
    expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}
}
set wiring {}
foreach line [read_deck ${block}_flat.spice] {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        foreach net [list $a $b] {
            dict set wiring $net [expr {[total $wiring $net] + [spice_value $value {}]}]
        }
    }
}
cd $here
load $block
foreach {p n} {INP INN AP AN OUTP OUTN} {
    puts [format "wiring %s %.1f fF, %s %.1f fF" $p [expr {1e15 * [total $wiring $p]}] $n [expr {1e15 * [total $wiring $n]}]]
}
# Write the layout and print its size
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %s %.1f x %.1f um, %.4f mm2" $block [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt

