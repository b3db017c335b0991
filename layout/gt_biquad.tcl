# ---------------------------------------------------------------------------
# gt_biquad.tcl  Magic script that draws the biquad core
# ---------------------------------------------------------------------------
# Run in batch from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gt_biquad.tcl
# It writes build/gds/gt_biquad.gds and build/gds/gt_amp.gds. All
# coordinates are in um. Metal2 and metal4 run vertically, metal3
# horizontally.

set root    [file dirname [file dirname [file normalize [info script]]]]
set gds_dir $root/build/gds
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# ---------------------------------------------------------------- helpers

# microns to Magic's internal units of 5 nm
proc internal_units {value} {
    expr {round($value * 200.0)}
}

# Place MIM centres on the 0.01 um grid, where the kit's generator draws
# their plates. A centre between grid points leaves 5 nm notches in metal6.
proc on_grid {value} {
    expr {round($value * 100.0) / 100.0}
}

# Set the box in internal units and restore the caller's units, so that
# every coordinate is rounded once, by internal_units.
proc set_box {x1 y1 x2 y2} {
    set saved [units]
    units internal
    box values [internal_units [expr {min($x1, $x2)}]] [internal_units [expr {min($y1, $y2)}]] \
        [internal_units [expr {max($x1, $x2)}]] [internal_units [expr {max($y1, $y2)}]]
    units {*}$saved
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wires run half a width past both end points
proc horizontal_wire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical_wire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via from metal level to level + 1, drawn by the kit with its end caps.
# Both metals also get square pads reaching margin past the cut, and
# TopMetal1 always gets its minimum width of 1.64 um.
proc via {level x y {margin 0.1}} {
    set half [expr {$level == 5 ? 0.31 : 0.1}]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    # the kit's via procedures read the box in internal units
    set saved [units]
    units internal
    if {$level == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via${level}_draw
    }
    units {*}$saved
    set pad [expr {$half + $margin}]
    paint_square metal$level $x $y $pad
    paint_square metal[expr {$level + 1}] $x $y $pad
    if {$level == 5} {
        paint_square metal6 $x $y 0.82
    }
}

# vias from metal first to metal last
proc via_stack {x y first last} {
    for {set level $first} {$level < $last} {incr level} {
        via $level $x $y
    }
}

proc draw_pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    select clear
}

# substrate (p) or well (n) tie, a well tie in its own nwell
proc draw_tie {kind x1 y1 x2 y2 {contact_inset 0.07} {metal_inset 0.02}} {
    if {$kind == "p"} {
        set diffusion psd
        set contact   psc
    } else {
        set diffusion nsd
        set contact   nsc
        paint_box nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box $contact [expr {$x1 + $contact_inset}] [expr {$y1 + $contact_inset}] \
        [expr {$x2 - $contact_inset}] [expr {$y2 - $contact_inset}]
    paint_box metal1 [expr {$x1 + $metal_inset}] [expr {$y1 + $metal_inset}] \
        [expr {$x2 - $metal_inset}] [expr {$y2 - $metal_inset}]
}

# tie ring of 0.36 um on a rectangle's centre line
proc draw_tie_ring {kind x1 y1 x2 y2} {
    foreach {left bottom right top} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        draw_tie $kind [expr {$left - 0.18}] [expr {$bottom - 0.18}] [expr {$right + 0.18}] [expr {$top + 0.18}] 0.1 0
    }
}

# ---------------------------------------------------------------- devices and cells

proc place_cell {cell name x y {orient 0}} {
    set saved [units]
    units internal
    getcell $cell $orient child 0 0 parent [internal_units $x] [internal_units $y]
    units {*}$saved
    identify $name
    select clear
}

# Kit device centred on (x, y). The generator's own instance is replaced by
# one placed by its origin, which is the device's centre.
proc place_device {device name x y parameters {orient 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    place_cell $definition $name $x $y $orient
}

# Gates are joined on metal1 only, so that the stripes' metal2 can run past
# them to buses above and below the device. Ports 1 labels the terminals.
proc place_mos {device name x y w l nf {ports 0} {top_contact 1}} {
    place_device $device $name $x $y \
        [list w $w l $l nf $nf viagate 0 conn_gates [expr {$nf > 1}] doports $ports topc $top_contact]
}

# Widen both gate pads to the metal1 minimum area (M1.d), because the kit
# draws them at 0.04 um2 when the gate has no via.
proc draw_gate_pads {x y width {sides {-1 1}}} {
    foreach side $sides {
        set centre [expr {$y + $side * ($width / 2.0 + 0.22)}]
        paint_box metal1 [expr {$x - 0.3}] [expr {$centre - 0.08}] [expr {$x + 0.3}] [expr {$centre + 0.08}]
    }
}

# one finger of 0.13 um with ports, metal2 on source and drain
proc place_single_finger {device name x y width} {
    place_mos $device $name $x $y $width 0.13 1 1
    draw_gate_pads $x $y $width
}

# Give the MIM generator the kit's minimum of 1.14 um, because it refuses
# anything under 2 um by default. Under 1.54 um its contact region holds no
# Vmim and the top plate floats, so the region is widened to 1.14 um there.
proc place_mim {name x y size} {
    set surround [expr {min(0.2, floor(($size - 1.14) / 2.0 * 200.0) / 200.0)}]
    place_device cap_cmim $name $x $y [list w $size l $size wmin 1.14 lmin 1.14 cap_surround $surround]
}

proc start_cell {name} {
    load $name
    select top cell
    erase *
    select clear
}

# ---------------------------------------------------------------- gt_amp
# Miller amplifier of build/netlist/gt_amp.spice, from the bottom up: the
# NMOS rows in a substrate ring, the input pair in its own well (bulk tail),
# the PMOS current sources in the vdd well, then the resistor array and the
# Miller capacitor. Spines on metal4 join the blocks. Its vias have the
# kit's end caps only (margin 0).

# finger pitch with one contact column
proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

# source or drain stripe k
proc stripe {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * [finger_pitch $l]}]
}

# gate finger i
proc gate {x nf l i} {
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * [finger_pitch $l]}]
}

# stripe on metal2 to a metal3 bus
proc stripe_to_bus {x y_device y_bus} {
    vertical_wire metal2 $x $y_device $y_bus 0.2
    via 2 $x $y_bus 0
}

proc draw_gt_amp {} {
    # ------------------------------------------------ NMOS rows
    set y_row1       2.4
    set y_row2       7.3
    set y_row2_short 8.3
    set y_low        1.2
    set y_level1     3.7
    set y_level2     4.3
    set y_level3     4.9
    set y_gate1      [expr {$y_row1 + 0.47}]
    set y_gate2      9.52
    set y_high       10.4
    set x_ring       46.0
    set x_mirror     11.0
    set x_output     29.34

    # row 1 arrays of 18 fingers of 0.5u/0.5u
    # mirror: MN1 and MN2, drains s1 s2 s1 ... s1
    # output: MN6 and MN3, the two MN3 fingers in the middle
    place_mos sg13_lv_nmos XMIRROR $x_mirror $y_row1 0.5 0.5 18
    place_mos sg13_lv_nmos XOUTPUT $x_output $y_row1 0.5 0.5 18
    for {set k 0} {$k <= 18} {incr k} {
        set x [stripe $x_mirror 18 0.5 $k]
        if {$k % 2 == 0} {
            stripe_to_bus $x $y_row1 $y_low
        } elseif {$k % 4 == 1} {
            stripe_to_bus $x $y_row1 $y_level1
        } else {
            stripe_to_bus $x $y_row1 $y_level2
        }
        set x [stripe $x_output 18 0.5 $k]
        if {$k % 2 == 0} {
            stripe_to_bus $x $y_row1 $y_low
        } elseif {$k != 9} {
            stripe_to_bus $x $y_row1 $y_level1
        }
    }

    # MN3 diode
    set x [stripe $x_output 18 0.5 9]
    vertical_wire metal2 $x $y_row1 $y_gate1 0.2
    via 1 $x $y_gate1 0

    # gate strips out to the left (d1, a)
    set x_d1 [expr {[stripe $x_mirror 18 0.5 0] - 0.8}]
    set x_a  [expr {[stripe $x_output 18 0.5 0] - 0.8}]
    foreach x_via [list $x_d1 $x_a] {
        paint_box metal1 [expr {$x_via - 0.15}] [expr {$y_gate1 - 0.08}] [expr {$x_via + 0.8}] [expr {$y_gate1 + 0.08}]
        via 1 $x_via $y_gate1 0
        vertical_wire metal2 $x_via $y_gate1 $y_high
        via 2 $x_via $y_high 0
    }

    # row 2: cascodes over the columns of their sources, then the bias stack
    set x_mc1 [stripe $x_mirror 18 0.5 4.5]
    set x_mc2 [stripe $x_mirror 18 0.5 11.5]
    set x_mc6 [stripe $x_output 18 0.5 4]
    set x_mcp 29.94
    set x_mnc 34.24
    set x_mnb 39.29
    set x_mnp 42.77
    place_mos sg13_lv_nmos XMC1 $x_mc1 $y_row2       4 0.5 1
    place_mos sg13_lv_nmos XMC2 $x_mc2 $y_row2       4 0.5 1
    place_mos sg13_lv_nmos XMC6 $x_mc6 $y_row2       4 0.5 8
    place_mos sg13_lv_nmos XMCP $x_mcp $y_row2       4 0.5 1
    place_mos sg13_lv_nmos XMNC $x_mnc $y_row2_short 2 1   4
    place_mos sg13_lv_nmos XMNB $x_mnb $y_row2_short 2 2   1
    place_mos sg13_lv_nmos XMNP $x_mnp $y_row2_short 2 2   1

    stripe_to_bus [stripe $x_mc1 1 0.5 0] $y_row2 $y_high
    stripe_to_bus [stripe $x_mc1 1 0.5 1] $y_row2 $y_level1
    stripe_to_bus [stripe $x_mc2 1 0.5 0] $y_row2 $y_level2
    stripe_to_bus [stripe $x_mc2 1 0.5 1] $y_row2 $y_high
    for {set k 0} {$k <= 8} {incr k} {
        set x [stripe $x_mc6 8 0.5 $k]
        stripe_to_bus $x $y_row2 [expr {$k % 2 == 0 ? $y_high : $y_level1}]
    }
    stripe_to_bus [stripe $x_mcp 1 0.5 0] $y_row2 $y_level3
    stripe_to_bus [stripe $x_mcp 1 0.5 1] $y_row2 $y_high
    for {set k 0} {$k <= 4} {incr k} {
        set x [stripe $x_mnc 4 1 $k]
        stripe_to_bus $x $y_row2_short [expr {$k % 2 == 0 ? $y_gate2 : $y_level2}]
    }
    stripe_to_bus [stripe $x_mnb 1 2 0] $y_row2_short $y_level2
    stripe_to_bus [stripe $x_mnb 1 2 0] $y_row2_short $y_gate2
    stripe_to_bus [stripe $x_mnb 1 2 1] $y_row2_short $y_level2
    stripe_to_bus [stripe $x_mnp 1 2 0] $y_row2_short $y_level2
    stripe_to_bus [stripe $x_mnp 1 2 1] $y_row2_short $y_level3

    # gate vias, pads reaching down for metal2's minimum area
    foreach x [list $x_mc1 $x_mc2 [gate $x_mc6 8 0.5 0] $x_mcp [gate $x_mnc 4 1 0] $x_mnb $x_mnp] {
        via 1 $x $y_gate2 0
        via 2 $x $y_gate2 0
        paint_box metal2 [expr {$x - 0.1}] [expr {$y_gate2 - 0.605}] [expr {$x + 0.1}] [expr {$y_gate2 + 0.145}]
    }

    # Single gate contacts of 0.5 um are below metal1's minimum area, so
    # they get larger pads.
    foreach x [list $x_mc1 $x_mc2 $x_mcp] {
        foreach y [list $y_gate2 [expr {$y_row2 - 2.22}]] {
            paint_box metal1 [expr {$x - 0.23}] [expr {$y - 0.1}] [expr {$x + 0.23}] [expr {$y + 0.1}]
        }
    }

    # buses: vss, s1, s6, s2, nb, vss, sp, ibias, nb, d1, a, out
    horizontal_wire metal3 $y_low    0 $x_ring
    horizontal_wire metal3 $y_level1 [stripe $x_mirror 18 0.5 1] [stripe $x_mirror 18 0.5 17]
    horizontal_wire metal3 $y_level1 [stripe $x_output 18 0.5 1] [stripe $x_output 18 0.5 17]
    horizontal_wire metal3 $y_level2 [stripe $x_mirror 18 0.5 3] [stripe $x_mirror 18 0.5 15]
    horizontal_wire metal3 $y_level2 [stripe $x_mnc 4 1 1]       [stripe $x_mnb 1 2 0]
    horizontal_wire metal3 $y_level2 [stripe $x_mnb 1 2 1]       $x_ring
    horizontal_wire metal3 $y_level3 [stripe $x_mcp 1 0.5 0]     [stripe $x_mnp 1 2 1]
    horizontal_wire metal3 $y_gate2  $x_mc1                      [stripe $x_mnc 4 1 4]
    horizontal_wire metal3 $y_gate2  [stripe $x_mnb 1 2 0]       $x_mnp
    horizontal_wire metal3 $y_high   $x_d1                       [stripe $x_mc1 1 0.5 0]
    horizontal_wire metal3 $y_high   [stripe $x_mc2 1 0.5 1]     $x_a
    horizontal_wire metal3 $y_high   [stripe $x_mc6 8 0.5 0]     [stripe $x_mc6 8 0.5 8]

    draw_tie_ring p 0 0 $x_ring 12.0
    foreach {x y} [list 0 $y_low $x_ring $y_low $x_ring $y_level2] {
        via_stack $x $y 1 3
    }

    # ------------------------------------------------ input pair
    # 22 fingers of 4u/0.3u: a dummy at each end, then ten units of two
    # fingers around a drain, A B B A A B B A A B (A is MP1, B is MP2)
    set x_pair  11.0
    set y_pair  17.2
    set y_d1    [expr {$y_pair + 1.2}]
    set y_a     [expr {$y_pair - 1.2}]
    set y_inn   [expr {$y_pair + 2.22}]
    set y_inp   [expr {$y_pair - 2.22}]
    set x_well  1.0
    set order   {A B B A A B B A A B}
    set gates_a {}
    set gates_b {}
    place_device sg13_lv_pmos XPAIR $x_pair $y_pair {w 4 l 0.3 nf 22 conn_gates 0 doports 0}
    for {set k 0} {$k <= 22} {incr k} {
        set x [stripe $x_pair 22 0.3 $k]
        if {$k % 2 == 1 || $k == 0 || $k == 22} {
            via 2 $x $y_pair 0
        } elseif {[lindex $order [expr {$k / 2 - 1}]] == "A"} {
            via 2 $x $y_d1 0
        } else {
            via 2 $x $y_a 0
        }
    }

    # gate pads grow outwards to metal2's minimum area
    for {set i 0} {$i <= 21} {incr i} {
        set x [gate $x_pair 22 0.3 $i]
        paint_box metal2 [expr {$x - 0.1}] [expr {$y_inn - 0.145}] [expr {$x + 0.1}] [expr {$y_inn + 0.605}]
        paint_box metal2 [expr {$x - 0.1}] [expr {$y_inp - 0.605}] [expr {$x + 0.1}] [expr {$y_inp + 0.145}]
    }
    for {set i 1} {$i <= 20} {incr i} {
        set x [gate $x_pair 22 0.3 $i]
        if {[lindex $order [expr {($i - 1) / 2}]] == "A"} {
            via 2 $x $y_inn 0
            lappend gates_a $x
        } else {
            via 2 $x $y_inp 0
            lappend gates_b $x
        }
    }

    # dummy gates to tail, left one below, right one above
    set x [gate $x_pair 22 0.3 0]
    via 2 $x $y_inp 0
    vertical_wire metal3 $x $y_inp $y_pair
    set x [gate $x_pair 22 0.3 21]
    via 2 $x $y_inn 0
    vertical_wire metal3 $x $y_pair $y_inn

    horizontal_wire metal3 $y_pair $x_well                   [stripe $x_pair 22 0.3 22]
    horizontal_wire metal3 $y_d1   $x_d1                     [stripe $x_pair 22 0.3 18]
    horizontal_wire metal3 $y_a    [stripe $x_pair 22 0.3 4] $x_a
    horizontal_wire metal3 $y_inn  [lindex $gates_a 0]       [lindex $gates_a end]
    horizontal_wire metal3 $y_inp  [lindex $gates_b 0]       [lindex $gates_b end]
    draw_tie_ring n $x_well 14.0 21.2 20.4
    paint_box nwell 0.5 13.5 21.7 20.9
    via_stack $x_well $y_pair 1 3

    # ------------------------------------------------ PMOS current sources
    # rows of 11 fingers of 4u/4u: MPT with the two MPB fingers around the
    # middle drain of the first row, MPT, then MPS
    set x_rows     26.0
    set rows       {26.8 tail 32.4 tail 38.0 out}
    set y_mpb      [expr {[lindex $rows 0] - 1.2}]
    set y_top_gate [expr {[lindex $rows end-1] + 2.22}]
    set x_mpb      [stripe $x_rows 11 4 6]
    set x_pb       [gate $x_rows 11 4 6]
    set x_tail     [stripe $x_pair 22 0.3 17]
    set x_out      24.0
    set row        0
    foreach {y drain} $rows {
        incr row
        place_mos sg13_lv_pmos XROW$row $x_rows $y 4 4 11
        set y_vdd [expr {$y + 1.2}]
        for {set k 0} {$k <= 11} {incr k} {
            set x [stripe $x_rows 11 4 $k]
            if {$k % 2 == 1} {
                via 2 $x $y_vdd 0
            } elseif {$row == 1 && $k == 6} {
                via 2 $x $y_mpb 0
            } else {
                via 2 $x $y 0
            }
        }
        horizontal_wire metal3 $y_vdd 0.3 [stripe $x_rows 11 4 11]
        horizontal_wire metal3 $y [stripe $x_rows 11 4 0] [stripe $x_rows 11 4 10]
        via_stack 0.3 $y_vdd 1 3
        via 3 [expr {$drain == "tail" ? $x_tail : $x_out}] $y 0
        via_stack $x_pb [expr {$y + 2.22}] 1 4
    }
    horizontal_wire metal3 $y_mpb $x_mpb $x_pb
    via 3 $x_pb $y_mpb 0
    draw_tie_ring n 0.3 23.5 51.7 41.5
    paint_box nwell -0.2 23.0 52.2 42.0

    # ------------------------------------------------ resistors and capacitor
    # rppd array of 15 segments of 0.5u x 20u: segment 0 is RZ, segments 1
    # to 14 in series are RL, joined alternately at the top and the bottom
    set x_res      10.0
    set y_res      56.0
    set y_res_top  [expr {$y_res + 10.24}]
    set y_res_bot  [expr {$y_res - 10.24}]
    set y_a_line   43.5
    set y_out_line 44.2
    set x_rz       [expr {$x_res - 7 * 0.98}]
    set x_vdd      [expr {$x_res - 6 * 0.98}]
    set x_rl       [expr {$x_res + 7 * 0.98}]

    place_device rppd XRES $x_res $y_res {w 0.5 l 20 nx 15 bar 0 doports 0}
    for {set j 1} {$j < 14} {incr j} {
        set y [expr {$j % 2 == 1 ? $y_res_top : $y_res_bot}]
        horizontal_wire metal2 $y [expr {$x_res + ($j - 7) * 0.98}] [expr {$x_res + ($j - 6) * 0.98}] 0.37
    }
    stripe_to_bus $x_rz $y_res_bot $y_a_line
    horizontal_wire metal3 $y_a_line $x_rz $x_a
    vertical_wire metal2 $x_vdd 41.5 $y_res_bot
    via 1 $x_vdd 41.5 0
    stripe_to_bus $x_rl $y_res_bot $y_out_line
    horizontal_wire metal3 $y_out_line $x_rl $x_out

    # guard ring to vss along the left edge
    set x_guard [expr {$x_res - 7.67}]
    set y_guard [expr {$y_res - 10.99}]
    vertical_wire metal4 0 11.0 $y_guard
    via_stack 0 11.0 1 4
    via_stack 0 $y_guard 3 4
    horizontal_wire metal3 $y_guard 0 $x_guard
    via_stack $x_guard $y_guard 1 3

    # Miller capacitor: bottom plate (metal5) on out, top plate z carried
    # over to RZ on TopMetal1
    set x_cap 31.45
    place_device cap_cmim XCC $x_cap $y_res {w 21 l 21 doports 0}
    paint_box metal5 [expr {$x_out - 0.4}] [expr {$y_out_line - 0.3}] [expr {$x_out + 0.4}] [expr {$y_res - 11.0}]
    via 4 $x_out $y_out_line 0
    via_stack $x_rz $y_res_top 2 5
    via 5 $x_rz $y_res_top 0
    paint_box metal6 [expr {$x_rz - 0.82}] [expr {$y_res_top - 0.82}] [expr {$x_cap - 7.5}] [expr {$y_res_top + 0.82}]

    # ------------------------------------------------ spines
    vertical_wire metal4 $x_d1 $y_high $y_d1
    via 3 $x_d1 $y_high 0
    via 3 $x_d1 $y_d1 0
    vertical_wire metal4 $x_a $y_high $y_a_line
    foreach y [list $y_high $y_a $y_a_line] {
        via 3 $x_a $y 0
    }
    vertical_wire metal4 $x_tail $y_pair [lindex $rows 2]
    via 3 $x_tail $y_pair 0
    vertical_wire metal4 $x_out $y_high $y_out_line
    via 3 $x_out $y_high 0
    via 3 $x_out $y_out_line 0
    vertical_wire metal4 $x_pb $y_high $y_top_gate
    via_stack $x_pb $y_high 2 4

    # ------------------------------------------------ ports
    # pins of 0.2 um inside their wires
    foreach {name layer x y} [list \
            vdd   metal1 0.3                 30.0        \
            vss   metal1 0                   6.0         \
            inp   metal3 [lindex $gates_b 4] $y_inp      \
            inn   metal3 [lindex $gates_a 4] $y_inn      \
            out   metal3 20.0                $y_out_line \
            ibias metal3 18.0                $y_gate2] {
        draw_pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ---------------------------------------------------------------- gt_tgate

# NMOS below PMOS, a and b as metal2 columns
proc draw_gt_tgate {} {
    set x      2.0
    set ynmos  3.0
    set ypmos  10.31
    place_single_finger sg13_lv_nmos xm1 $x $ynmos 4
    place_single_finger sg13_lv_pmos xm2 $x $ypmos 8
    set left   [expr {$x - 0.355}]
    set right  [expr {$x + 0.155}]
    set bottom [expr {$ynmos - 1.6}]
    set top    [expr {$ypmos + 3.6}]
    draw_pin a metal2 $left  $bottom [expr {$left + 0.2}]  $top
    draw_pin b metal2 $right $bottom [expr {$right + 0.2}] $top
    draw_pin on  metal1 [expr {$x - 0.3}] [expr {$ynmos - 2.8}] [expr {$x + 0.3}] [expr {$ynmos - 2.14}]
    draw_pin onb metal1 [expr {$x - 0.3}] [expr {$ypmos + 4.14}] [expr {$x + 0.3}] [expr {$ypmos + 4.8}]
    draw_tie p 0.5 [expr {$ynmos - 2.0}] 1.1 [expr {$ynmos + 2.0}]
    draw_pin vss metal1 0.52 [expr {$ynmos - 1.98}] 1.08 [expr {$ynmos + 1.98}]
    draw_tie n 0.5 [expr {$ypmos - 3.8}] 1.1 [expr {$ypmos + 3.8}]
    draw_pin vdd metal1 0.52 [expr {$ypmos - 3.78}] 1.08 [expr {$ypmos + 3.78}]
}

# ---------------------------------------------------------------- gt_biquad_trim_bit

# Capacitor below a row of xon, xoff and the inverter. Every pin ends on the
# top edge at y = size + 6.5, and trim_pin_x keeps the pins' x for the array.
proc draw_gt_biquad_trim_bit {{size 1.24}} {
    set half    [expr {$size / 2.0 + 0.6}]
    set stack_x 1.0
    set x_cap   [on_grid [expr {$stack_x + 1.1 + $half}]]
    set y_cap   [on_grid [expr {$half + 0.5}]]
    set y_row   [expr {$size + 3.9}]
    set x_on    [expr {$stack_x + 0.255}]
    set x_off   [expr {$x_on + 2.0}]
    set x_invn  [expr {$x_off + 2.0}]
    set x_invp  [expr {$x_invn + 2.75}]

    set pin_low  [expr {$y_row + 1.8}]
    set pin_high [expr {$y_row + 2.6}]

    place_mim  xcap  $x_cap  $y_cap $size
    place_single_finger sg13_lv_nmos xon   $x_on   $y_row 1
    place_single_finger sg13_lv_nmos xoff  $x_off  $y_row 1
    place_single_finger sg13_lv_nmos xinvn $x_invn $y_row 0.5
    place_single_finger sg13_lv_pmos xinvp $x_invp $y_row 1
    paint_box metal2 [expr {$x_invn + 0.155}] [expr {$y_row - 0.4}] [expr {$x_invn + 0.355}] [expr {$y_row + 0.4}]

    # top plate to both drains
    via 2 $stack_x $y_cap
    via 3 $stack_x $y_cap
    via 4 $stack_x $y_cap
    via 5 $stack_x $y_cap
    paint_box metal6 [expr {$stack_x - 0.82}] [expr {$y_cap - 0.82}] $x_cap [expr {$y_cap + 0.82}]
    paint_box metal2 [expr {$stack_x - 0.1}] $y_cap [expr {$stack_x + 0.1}] $y_row
    paint_box metal2 [expr {$stack_x - 0.1}] [expr {$y_row - 1.2}] [expr {$x_off - 0.155}] [expr {$y_row - 1.0}]
    paint_box metal2 [expr {$x_off - 0.355}] [expr {$y_row - 1.2}] [expr {$x_off - 0.155}] $y_row

    # bit
    set bit_low  [expr {$y_row - 1.7}]
    set bit_high [expr {$y_row - 1.4}]
    foreach {x width} [list $x_on 1 $x_invn 0.5 $x_invp 1] {
        set pad [expr {$y_row - $width / 2.0 - 0.22}]
        paint_box metal1 [expr {$x - 0.15}] $bit_low [expr {$x + 0.15}] $pad
    }
    paint_box metal1 [expr {$x_on - 0.15}] $bit_low [expr {$x_invp + 0.15}] $bit_high
    set bit_x [expr {$x_off + 1.0}]
    via 1 $bit_x [expr {($bit_low + $bit_high) / 2.0}]
    paint_box metal2 [expr {$bit_x - 0.1}] $bit_low [expr {$bit_x + 0.1}] $pin_low
    draw_pin bit metal2 [expr {$bit_x - 0.1}] $pin_low [expr {$bit_x + 0.1}] $pin_high

    # bitb
    set bitb_low  [expr {$y_row + 1.1}]
    set bitb_high [expr {$y_row + 1.3}]
    paint_box metal2 [expr {$x_invn - 0.355}] $y_row [expr {$x_invn - 0.155}] $bitb_high
    paint_box metal2 [expr {$x_invp - 0.355}] $y_row [expr {$x_invp - 0.155}] $bitb_high
    paint_box metal2 [expr {$x_invn - 0.355}] $bitb_low [expr {$x_invp - 0.155}] $bitb_high
    paint_box metal1 [expr {$x_off - 0.15}] [expr {$y_row + 0.72}] [expr {$x_off + 0.15}] $bitb_high
    paint_box metal1 [expr {$x_off - 0.15}] [expr {$bitb_low - 0.05}] [expr {$x_invn - 0.155}] [expr {$bitb_high + 0.05}]
    via 1 [expr {$x_invn - 0.255}] [expr {$y_row + 1.2}]

    # summing and vref_in
    paint_box metal2 [expr {$x_on + 0.155}] $y_row [expr {$x_on + 0.355}] $pin_low
    draw_pin summing metal2 [expr {$x_on + 0.155}] $pin_low [expr {$x_on + 0.355}] $pin_high
    paint_box metal2 [expr {$x_off + 0.155}] $y_row [expr {$x_off + 0.355}] $pin_low
    draw_pin vref_in metal2 [expr {$x_off + 0.155}] $pin_low [expr {$x_off + 0.355}] $pin_high

    # ties
    set tie_x [expr {$x_invn + 0.9}]
    draw_tie p $tie_x [expr {$y_row - 0.9}] [expr {$tie_x + 0.6}] [expr {$y_row + 0.9}]
    paint_box metal1 [expr {$x_invn + 0.2}] [expr {$y_row - 0.15}] [expr {$tie_x + 0.1}] [expr {$y_row + 0.15}]
    paint_box metal1 [expr {$tie_x + 0.15}] $y_row [expr {$tie_x + 0.45}] $pin_low
    draw_pin vss metal1 [expr {$tie_x + 0.15}] $pin_low [expr {$tie_x + 0.45}] $pin_high
    set well_x [expr {$x_invp + 1.0}]
    draw_tie n $well_x [expr {$y_row - 0.8}] [expr {$well_x + 0.6}] [expr {$y_row + 0.8}]
    paint_box metal1 [expr {$x_invp + 0.2}] [expr {$y_row - 0.15}] [expr {$well_x + 0.1}] [expr {$y_row + 0.15}]
    paint_box metal1 [expr {$well_x + 0.15}] $y_row [expr {$well_x + 0.45}] $pin_low
    draw_pin vdd metal1 [expr {$well_x + 0.15}] $pin_low [expr {$well_x + 0.45}] $pin_high

    # source over the row
    set source_x [expr {$x_invp - 1.0}]
    set ::trim_pin_x [dict create summing [expr {$x_on + 0.255}] vref_in [expr {$x_off + 0.255}] \
        bit $bit_x vss [expr {$tie_x + 0.3}] vdd [expr {$well_x + 0.3}] source $source_x]
    paint_box metal5 $x_cap [expr {$y_cap - 0.4}] [expr {$source_x + 0.4}] [expr {$y_cap + 0.4}]
    paint_box metal5 [expr {$source_x - 0.4}] $y_cap [expr {$source_x + 0.4}] $pin_low
    draw_pin source metal5 [expr {$source_x - 0.4}] $pin_low [expr {$source_x + 0.4}] $pin_high
}

# ---------------------------------------------------------------- capacitor array of integrator 1

# C1, Ch1 and C4 are each drawn as two half units, whose areas the LVS adds
# back into one device. The active row (row 0) reads C1 Ch1 C4 C4 Ch1 C1,
# so all three share one centroid, inside a ring of dummies in columns -1
# to 6 and rows -1 to 1.
# Keep sizes to whole 10 nm, since the generator centres its plates on the
# 5 nm grid and rounds an odd half width up: 5.735 um came out 5.74 um.
set array_unit     5.73
set array_c4_unit  5.39
set array_gap      3.4
set array_channel  5.4
set array_half     [expr {$array_unit / 2.0 + 0.6}]
set array_pitch_x  [expr {2.0 * $array_half + $array_gap}]
set array_pitch_y  [expr {2.0 * $array_half + $array_channel}]

proc column_x {column} {
    expr {$column * $::array_pitch_x}
}

proc row_y {row} {
    expr {$row * $::array_pitch_y}
}

# Dummy with both plates on a tab
proc draw_dummy_unit {column row side} {
    set x [column_x $column]
    set y [row_y $row]
    set edge $::array_half
    place_mim xdummy_${column}_${row} $x $y $::array_unit
    switch $side {
        n {set dx 0;  set dy 1}
        s {set dx 0;  set dy -1}
        e {set dx 1;  set dy 0}
        w {set dx -1; set dy 0}
    }
    set via_x [expr {$x + $dx * ($edge + 1.5)}]
    set via_y [expr {$y + $dy * ($edge + 1.5)}]
    set tab_x [expr {$x + $dx * ($edge + 2.5)}]
    set tab_y [expr {$y + $dy * ($edge + 2.5)}]
    if {$dx == 0} {
        paint_box metal5 [expr {$x - 1.0}] [expr {$y + $dy * $edge}] [expr {$x + 1.0}] $tab_y
        paint_box metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$via_y + $dy * 0.82}]
    } else {
        paint_box metal5 [expr {$x + $dx * $edge}] [expr {$y - 1.0}] $tab_x [expr {$y + 1.0}]
        paint_box metal6 $x [expr {$y - 0.82}] [expr {$via_x + $dx * 0.82}] [expr {$y + 0.82}]
    }
    via 5 $via_x $via_y
}

proc draw_dummy_ring {} {
    for {set column -1} {$column <= 6} {incr column} {
        draw_dummy_unit $column 1 n
        draw_dummy_unit $column -1 s
    }
    draw_dummy_unit -1 0 w
    draw_dummy_unit 6 0 e
    # bottom plates
    foreach row {-1 1} {
        paint_box metal5 [column_x -1] [expr {[row_y $row] - 0.5}] [column_x 6] [expr {[row_y $row] + 0.5}]
    }
    foreach column {-1 6} {
        paint_box metal5 [expr {[column_x $column] - 0.5}] [row_y -1] [expr {[column_x $column] + 0.5}] [row_y 1]
    }
}

# Active row and its channels
proc draw_capacitor_core {} {
    set unit $::array_unit
    set edge $::array_half
    foreach {column name size} [list 0 xc1_a $unit 1 xch1_a $unit 2 xc4_a $::array_c4_unit \
                                     3 xc4_b $::array_c4_unit 4 xch1_b $unit 5 xc1_b $unit] {
        place_mim $name [column_x $column] 0 $size
    }

    # x1 north exit
    set x1_x [column_x 0.5]
    paint_box metal6 [expr {$x1_x - 0.82}] -0.82 [column_x 4] 0.82
    paint_box metal6 [expr {$x1_x - 0.82}] 0 [expr {$x1_x + 0.82}] [expr {[row_y 1] + $edge + 3.0}]

    # x1 to the switches
    set upper_low  [expr {$edge + 0.84}]
    set upper_high [expr {$upper_low + 1.64}]
    paint_box metal6 [expr {$::switch_x1_x - 0.82}] $upper_low [expr {$x1_x + 0.82}] $upper_high
    paint_box metal6 [expr {$::switch_x1_x - 0.82}] [expr {$::switch_bar_y - 0.82}] [expr {$::switch_x1_x + 0.82}] $upper_high

    # ci1 to the switches
    set track_high [expr {-$edge - 0.84}]
    set track_low  [expr {$track_high - 1.64}]
    paint_box metal6 [expr {$::switch_ci1_x - 0.82}] $track_low [expr {[column_x 5] + 0.82}] $track_high
    foreach column {0 5} {
        set x [column_x $column]
        paint_box metal6 [expr {$x - 0.82}] $track_low [expr {$x + 0.82}] 0
    }

    # Keep the n1 track low in the lower channel, 1.3 um from the ci1 track,
    # which took 1 fF off their coupling.
    set n1_high [expr {-$edge - 3.8}]
    set n1_low  [expr {-$edge - 4.6}]
    paint_box metal5 [column_x 0.5] $n1_low [expr {[column_x 4] + 0.4}] $n1_high
    foreach column {1 4} {
        set x [column_x $column]
        paint_box metal5 [expr {$x - 0.4}] $n1_low [expr {$x + 0.4}] [expr {-$edge + 0.3}]
    }
    set n1_y [expr {-$edge - 4.0}]
    via 4 [column_x 0.5] $n1_y
    paint_box metal4 [expr {$::switch_n1_x - 0.15}] [expr {$n1_y - 0.15}] [column_x 0.5] [expr {$n1_y + 0.15}]
    paint_box metal4 [expr {$::switch_n1_x - 0.2}] $n1_y [expr {$::switch_n1_x + 0.2}] $::switch_bar_y

    # Join v1 in metal4 under the bottom dummies: as a metal5 track beside n1
    # it coupled 5 fF from the amplifier's output to its input.
    set v1_y    [expr {-$edge - 4.8}]
    set v1_join [expr {[row_y -1] + 2.0}]
    foreach column {0 5} {
        set x [column_x $column]
        paint_box metal5 [expr {$x - 0.4}] [expr {$v1_y - 0.2}] [expr {$x + 0.4}] [expr {-$edge + 0.3}]
        via 4 $x $v1_y
        paint_box metal4 [expr {$x - 0.3}] $v1_join [expr {$x + 0.3}] $v1_y
    }
    paint_box metal4 [expr {[column_x 0] - 0.3}] [expr {$v1_join - 0.3}] [expr {[column_x 5] + 0.3}] [expr {$v1_join + 0.3}]

    # s4 north exit
    set s4_x [column_x 2.5]
    paint_box metal5 [column_x 2] -0.5 [column_x 3] 0.5
    paint_box metal5 [expr {$s4_x - 0.4}] 0 [expr {$s4_x + 0.4}] [expr {$edge + 4.0}]
}

# ---------------------------------------------------------------- summing-side switches

# The summing-side switches with their 0.4 um dummies form one row west
# of the array, xs1c xd1cx xd1ax xs1a xd1ac xd1bc xs1b xd1bn. Drains and
# sources join in metal2 bars on the side facing the array, and the gates
# reach the metal3 phase lines on the far side. The netlist keeps them as
# single devices of gt_biquad, so they are a placed group, not a cell.
set switch_x0    -21.0
set switch_y     -6.24
set switch_pitch 1.1
set switch_bar_y [expr {$switch_y + 1.11}]
set switch_x1_x  [expr {$switch_x0 + 1.1}]
set switch_ci1_x [expr {$switch_x0 + 5.5}]
set switch_n1_x  [expr {$switch_x0 + 7.7}]
set phase_y      [dict create p2b -1.6 p1b -2.3 p1 -3.0 p2 -3.7]

# A dummy has one gate contact, on the side of the phase lines. A second
# pad would face both its source and its drain, which are the summing node,
# and couple the inverted phase into that node twice as much as a switch's
# gate couples the early phase. Without the top contact the generator's
# centre lies 0.095 um below the gate, so the device is placed that much
# lower. Its source and drain pads reach the top of the diffusion for the
# Metal1 area of M1.d.
proc place_dummy {name x y width} {
    place_mos sg13_lv_nmos $name $x [expr {$y - 0.095}] $width 0.13 1 1 0
    draw_gate_pads $x $y $width -1
    foreach side {-1 1} {
        set strip [expr {$x + $side * 0.255}]
        paint_box metal1 [expr {$strip - 0.15}] $y [expr {$strip + 0.15}] [expr {$y + $width / 2.0}]
    }
}

# Integrator 1 closes switch a on p1 and b and c on p2, integrator 2 the
# other way round.
proc draw_summing_switches {integrator} {
    set x0    $::switch_x0
    set y     $::switch_y
    set bar   $::switch_bar_y
    set pitch $::switch_pitch
    set i     $integrator
    if {$i == 1} {set a p1; set bc p2} else {set a p2; set bc p1}
    set devices [list \
        xs${i}c  1   $bc   \
        xd${i}cx 0.4 ${bc}b \
        xd${i}ax 0.4 ${a}b  \
        xs${i}a  1   $a    \
        xd${i}ac 0.4 ${a}b  \
        xd${i}bc 0.4 ${bc}b \
        xs${i}b  1   $bc   \
        xd${i}bn 0.4 ${bc}b]
    set index 0
    foreach {name width phase} $devices {
        set x [expr {$x0 + $index * $pitch}]
        if {[string match xd* $name]} {
            place_dummy $name $x $y $width
        } else {
            place_single_finger sg13_lv_nmos $name $x $y $width
        }
        foreach side {-1 1} {
            set strip [expr {$x + $side * 0.255}]
            paint_box metal2 [expr {$strip - 0.1}] [expr {$y - 0.1}] [expr {$strip + 0.1}] [expr {$bar + 0.1}]
        }
        set line [expr {$y + [dict get $::phase_y $phase]}]
        set pad  [expr {$y - $width / 2.0 - 0.22}]
        paint_box metal1 [expr {$x - 0.15}] $line [expr {$x + 0.15}] $pad
        via 1 $x $line
        via 2 $x $line
        incr index
    }
    set last [expr {$x0 + ($index - 1) * $pitch}]

    # bars vref_in, x1, ci1, n1
    foreach {from to} {0.155 3.145 3.455 6.445 6.755 7.955} {
        paint_box metal2 [expr {$x0 + $from}] [expr {$bar - 0.1}] [expr {$x0 + $to}] [expr {$bar + 0.1}]
    }
    draw_pin vref_in metal2 [expr {$x0 - 0.355}] [expr {$y + 0.4}] [expr {$x0 - 0.155}] [expr {$bar + 0.1}]
    # landing pads
    foreach x [list $::switch_x1_x $::switch_ci1_x $::switch_n1_x] {
        paint_box metal2 [expr {$x - 0.355}] [expr {$bar - 0.3}] [expr {$x + 0.355}] [expr {$bar + 0.3}]
    }
    via 2 $::switch_x1_x $bar
    via 3 $::switch_x1_x $bar
    via 4 $::switch_x1_x $bar
    via 5 $::switch_x1_x $bar
    via 2 $::switch_ci1_x $bar
    via 3 $::switch_ci1_x $bar
    via 4 $::switch_ci1_x $bar
    via 5 $::switch_ci1_x $bar
    via 2 $::switch_n1_x $bar
    via 3 $::switch_n1_x $bar

    # phase lines
    dict for {phase offset} $::phase_y {
        set line [expr {$y + $offset}]
        draw_pin $phase metal3 [expr {$x0 - 0.5}] [expr {$line - 0.2}] [expr {$last + 0.5}] [expr {$line + 0.2}]
    }

    # tie, joined to the dummy ring
    set tie_low  [expr {$y - 4.8}]
    set tie_high [expr {$y - 4.2}]
    set tie_y    [expr {$y - 4.5}]
    set stack_x  -14.6
    draw_tie p [expr {$x0 - 0.4}] $tie_low [expr {$last + 0.9}] $tie_high
    via_stack $stack_x $tie_y 1 5
    paint_box metal5 [expr {$stack_x - 0.3}] [expr {$tie_y - 0.3}] [expr {[column_x -1] - $::array_half + 0.3}] [expr {$tie_y + 0.3}]
}

# ---------------------------------------------------------------- trim bits of C4

# The five bits stand in a row north of the array, turned half a turn so that
# their switches face it and their capacitors lie outside. Their pins end on
# one line, and buses run east to west between that line and the dummy ring,
# from south to north x1, vref_in, vss and vdd in metal3, and s4 in metal4.
# The x1 bus is narrow and kept 2 um from the others, which halves its
# coupling to vref_in.
set trim_sizes   {4 5.11 3 3.6 2 2.53 1 1.775 0 1.24}
set trim_edge_y  26.2
set trim_first_x 12.5
set trim_pitch   11.0
set bus_y        [dict create x1 19.8 vref_in 22.0 vss 23.0 vdd 24.0 s4 25.0]
set bus_width    [dict create x1 0.3  vref_in 0.6  vss 0.6  vdd 0.6  s4 0.6]

proc draw_trim_row {capacitor} {
    set parent [cellname list self]
    set index 0
    set west  1e9
    set east  -1e9
    foreach {bit size} $::trim_sizes {
        set name gt_biquad_trim_bit_${capacitor}_$bit
        load $name
        draw_gt_biquad_trim_bit $size
        load $parent
        set x [expr {$::trim_first_x + $index * $::trim_pitch}]
        set y [expr {$::trim_edge_y + $size + 6.5}]
        place_cell $name xt${capacitor}_$bit $x $y 180

        # stubs to the buses, mirrored by the turn
        dict for {pin offset} $::trim_pin_x {
            set at($pin) [expr {$x - $offset}]
        }
        set edge    $::trim_edge_y
        foreach {net stub layer half} [list x1      $at(summing) metal2 0.1  \
                                            vref_in $at(vref_in) metal2 0.1  \
                                            vss     $at(vss)     metal1 0.15 \
                                            vdd     $at(vdd)     metal1 0.15] {
            set level [dict get $::bus_y $net]
            paint_box $layer [expr {$stub - $half}] [expr {$level - 0.2}] [expr {$stub + $half}] $edge
            if {$layer eq "metal1"} {
                via 1 $stub $level
            }
            via 2 $stub $level
        }
        set level [dict get $::bus_y s4]
        paint_box metal5 [expr {$at(source) - 0.4}] [expr {$level - 0.2}] [expr {$at(source) + 0.4}] $edge
        via 4 $at(source) $level
        draw_pin trim_${capacitor}_$bit metal2 [expr {$at(bit) - 0.1}] [expr {$edge - 0.8}] [expr {$at(bit) + 0.1}] $edge
        set west [expr {min($west, $at(vdd))}]
        set east [expr {max($east, $at(summing))}]
        incr index
    }

    # x1 from the array
    set x1_x [column_x 0.5]
    set x1_y [dict get $::bus_y x1]
    paint_box metal6 [expr {$x1_x - 0.82}] [expr {[row_y 1] + $::array_half}] [expr {$x1_x + 0.82}] [expr {$x1_y + 0.82}]
    via 5 $x1_x $x1_y
    via 4 $x1_x $x1_y
    via 3 $x1_x $x1_y

    # s4 from the array
    set s4_x [column_x 2.5]
    set s4_from [expr {$::array_half + 3.6}]
    via 4 $s4_x $s4_from
    paint_box metal4 [expr {$s4_x - 0.3}] $s4_from [expr {$s4_x + 0.3}] [dict get $::bus_y s4]

    # vss to the dummy ring
    set ring_x [expr {[column_x -1] + 0.7}]
    set ring_y [expr {[row_y 1] + $::array_half + 2.2}]
    via 4 $ring_x $ring_y
    paint_box metal4 [expr {$ring_x - 0.3}] $ring_y [expr {$ring_x + 0.3}] [dict get $::bus_y vss]
    via 3 $ring_x [dict get $::bus_y vss]

    # vref_in to xs1c
    set vref_x [expr {$::switch_x0 - 1.2}]
    set vref_y [expr {$::switch_bar_y - 0.3}]
    paint_box metal3 [expr {$vref_x - 0.3}] $vref_y [expr {$vref_x + 0.3}] [dict get $::bus_y vref_in]
    via 2 $vref_x $vref_y
    paint_box metal2 [expr {$vref_x - 0.2}] [expr {$vref_y - 0.2}] [expr {$::switch_x0 - 0.155}] [expr {$vref_y + 0.2}]

    # buses
    foreach {net layer from} [list x1 metal3 $x1_x vref_in metal3 $vref_x vss metal3 $ring_x \
                                   vdd metal3 $west s4 metal4 $west] {
        set level [dict get $::bus_y $net]
        set from [expr {min($from, $west)}]
        set half [expr {[dict get $::bus_width $net] / 2.0}]
        paint_box $layer [expr {$from - 0.3}] [expr {$level - $half}] [expr {$east + 0.3}] [expr {$level + $half}]
    }
    set level [dict get $::bus_y vdd]
    draw_pin vdd metal3 [expr {$west - 0.3}] [expr {$level - 0.3}] [expr {$west + 1.0}] [expr {$level + 0.3}]
}

proc draw_gt_biquad_array1 {} {
    draw_capacitor_core
    draw_dummy_ring
    draw_summing_switches 1
    draw_trim_row c4
    set edge $::array_half
    draw_pin x1  metal6 [expr {[column_x 0.5] - 0.82}] [expr {[row_y 1] + $edge + 1.36}] [expr {[column_x 0.5] + 0.82}] [expr {[row_y 1] + $edge + 3.0}]
    draw_pin n1  metal5 [column_x 2] [expr {-$edge - 4.6}] [column_x 3] [expr {-$edge - 3.8}]
    draw_pin v1  metal4 [column_x 2] [expr {[row_y -1] + 1.7}] [column_x 3] [expr {[row_y -1] + 2.3}]
    draw_pin s4  metal5 [expr {[column_x 2.5] - 0.4}] [expr {$edge + 3.0}] [expr {[column_x 2.5] + 0.4}] [expr {$edge + 4.0}]
    draw_pin vss metal5 [expr {[column_x -1] - 1.0}] [expr {[row_y 1] + $edge + 1.5}] [expr {[column_x -1] + 1.0}] [expr {[row_y 1] + $edge + 2.5}]
}

# ---------------------------------------------------------------- reset inverter
# xrinv and xrinp in one row as in the trim bit's inverter, with the input
# rst_n, the output rst and both supplies on metal2 stubs for the channel
# below. Local origin at the lower left.

proc draw_gt_biquad_reset {} {
    set y_row  3.0
    set x_invn 1.0
    set x_invp 3.75
    place_single_finger sg13_lv_nmos xrinv $x_invn $y_row 0.5
    place_single_finger sg13_lv_pmos xrinp $x_invp $y_row 1
    paint_box metal2 [expr {$x_invn + 0.155}] [expr {$y_row - 0.4}] [expr {$x_invn + 0.355}] [expr {$y_row + 0.4}]

    # rst_n to both gates
    set low  [expr {$y_row - 1.7}]
    set high [expr {$y_row - 1.4}]
    foreach {x width} [list $x_invn 0.5 $x_invp 1] {
        set pad [expr {$y_row - $width / 2.0 - 0.22}]
        paint_box metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $pad
    }
    paint_box metal1 [expr {$x_invn - 0.15}] $low [expr {$x_invp + 0.15}] $high
    via 1 3.1 [expr {($low + $high) / 2.0}]
    draw_pin rst_n metal2 3.0 0.2 3.2 [expr {($low + $high) / 2.0}]

    # rst from both drains
    set bar_low  [expr {$y_row + 1.1}]
    set bar_high [expr {$y_row + 1.3}]
    paint_box metal2 [expr {$x_invn - 0.355}] $y_row [expr {$x_invn - 0.155}] $bar_high
    paint_box metal2 [expr {$x_invp - 0.355}] $y_row [expr {$x_invp - 0.155}] $bar_high
    paint_box metal2 [expr {$x_invn - 0.355}] $bar_low [expr {$x_invp - 0.155}] $bar_high
    paint_box metal2 1.9 $bar_low 2.1 5.0
    via 2 2.0 5.0
    paint_box metal3 1.8 4.8 6.2 5.2
    via 2 6.0 5.0
    draw_pin rst metal2 5.9 0.2 6.1 5.0

    # ties
    set tie_x [expr {$x_invn + 0.9}]
    draw_tie p $tie_x [expr {$y_row - 0.9}] [expr {$tie_x + 0.6}] [expr {$y_row + 0.9}]
    paint_box metal1 [expr {$x_invn + 0.2}] [expr {$y_row - 0.15}] [expr {$tie_x + 0.1}] [expr {$y_row + 0.15}]
    via 1 2.2 2.4
    draw_pin vss metal2 2.1 0.2 2.3 2.4
    set well_x [expr {$x_invp + 1.0}]
    draw_tie n $well_x [expr {$y_row - 0.8}] [expr {$well_x + 0.6}] [expr {$y_row + 0.8}]
    paint_box metal1 [expr {$x_invp + 0.2}] [expr {$y_row - 0.15}] [expr {$well_x + 0.1}] [expr {$y_row + 0.15}]
    via 1 5.05 2.5
    draw_pin vdd metal2 4.95 0.2 5.15 2.5
}

# ---------------------------------------------------------------- trim rows of integrator 2
# Five bits turned half a turn as in integrator 1's row, pins facing down to
# the buses. The summing bus runs next to the pins, so that its stubs are
# short, then the source plate in metal4, then vref_in, vss and vdd in
# metal3, 1.75 um clear of the summing bus. The summing and source buses end
# at their own outermost pins. A pitch of 10 um leaves 0.27 um between bits,
# where only one bit's nwell meets the other's via stack.

set trim_offset [dict create summing 1.2 source 2.2 vref_in 3.4 vss 4.4 vdd 5.4]
set trim_depth  5.7

proc draw_trim_row_core {capacitor sizes first_x edge pitch} {
    set parent [cellname list self]
    set index 0
    set west  1e9
    set east  -1e9
    set pins  [dict create]
    foreach {bit size} $sizes {
        set name gt_biquad_trim_bit_${capacitor}_$bit
        load $name
        draw_gt_biquad_trim_bit $size
        load $parent
        set x [expr {$first_x + $index * $pitch}]
        set y [expr {$edge + $size + 6.5}]
        place_cell $name xt${capacitor}_$bit $x $y 180
        dict for {pin offset} $::trim_pin_x {
            set at($pin) [expr {$x - $offset}]
        }
        foreach {net layer half} {summing metal2 0.1 vref_in metal2 0.1 vss metal1 0.15 vdd metal1 0.15} {
            set level [expr {$edge - [dict get $::trim_offset $net]}]
            paint_box $layer [expr {$at($net) - $half}] [expr {$level - 0.2}] [expr {$at($net) + $half}] $edge
            if {$layer eq "metal1"} {
                via 1 $at($net) $level
            }
            via 2 $at($net) $level
        }
        set level [expr {$edge - [dict get $::trim_offset source]}]
        paint_box metal5 [expr {$at(source) - 0.4}] [expr {$level - 0.2}] [expr {$at(source) + 0.4}] $edge
        via 4 $at(source) $level
        draw_pin trim_${capacitor}_$bit metal2 [expr {$at(bit) - 0.1}] [expr {$edge - 0.8}] [expr {$at(bit) + 0.1}] $edge
        set west [expr {min($west, $at(vdd))}]
        set east [expr {max($east, $at(summing))}]
        dict lappend pins summing $at(summing)
        dict lappend pins source  $at(source)
        incr index
    }
    foreach {net layer width} {summing metal3 0.3 source metal4 0.6} {
        set xs [dict get $pins $net]
        horizontal_wire $layer [expr {$edge - [dict get $::trim_offset $net]}] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
    }
    foreach net {vref_in vss vdd} {
        horizontal_wire metal3 [expr {$edge - [dict get $::trim_offset $net]}] $west $east 0.6
    }
}

# ---------------------------------------------------------------- gt_biquad
# Floor plan, west to east: amplifier 1, integrator 1's array, the tgate
# bank under integrator 2's capacitors, integrator 2's summing-side
# switches, C2 and amplifier 2. A channel of metal3 tracks runs under all of
# it, and metal2 or metal4 drops join each block to its tracks. Integrator
# 2's capacitors are single devices of the netlist's sizes in one row, their
# bottom plates down to the tgate bank and the trim rows above them.

# Channel tracks (y). The amplifier outputs lie at the bottom, each beside a
# supply, and the clocks at the top, so that no clock runs beside an output.
set track [dict create \
    v1      2.0   vss     3.2   out     4.4   vdd      5.6 \
    vref_in 6.8   vref_out 7.8  p1      9.0   p1b      10.0 \
    p2      11.0  p2b     12.0  p1d     13.0  p1db     14.0 \
    p2d     15.0  p2db    16.0  rst     17.0  rst_n    18.0]
set wide_tracks {vss vdd}

# tracks above the tgate bank (y)
set local_track [dict create s4 37.0 s5 38.0 sd 39.0 s6 40.0 s3 41.0]

# blocks (origins)
set amp1_x      0.0
set amp_width   52.2
set amp2_x      329.0
set amp_y       20.0
set array1_x    89.5
set array1_y    40.0
set bank_x      166.0
set bank_y      20.0
set bank_pitch  6.0
set reset_x     226.0
set switch2_y   51.0
set x2_bridge_y 49.82
set x2_jog_y    43.0
set cap_bottom  48.0
set trim_edge   95.4
set trim_pitch_core 10.0

# Tgate bank: instance, a, b, on and onb. Nets with a local track go up,
# the others down to the channel. xsdx stands under the gap between C5 and
# CD, where it meets x2.
set bank {
    xs4a s4 out      p1d   p1db
    xs4b s4 vref_out p2d   p2db
    xs5a s5 v1       p1d   p1db
    xs5b s5 vref_out p2d   p2db
    xsd6 sd s6       rst   rst_n
    xs6a s6 vref_out p1d   p1db
    xsdx sd x2       rst_n rst
    xs6b s6 out      p2d   p2db
    xs3a s3 vin_ref  p1d   p1db
    xs3b s3 vin      p2d   p2db
}

# Capacitors of integrator 2: name, width, height, top plate, bottom plate
# and the space east of it. The kit's MIM is at most 30 um on a side, so C5
# is two devices in parallel of its area.
set caps2 {
    xc5_a 16.56 30.0  x2  s5  2.0
    xc5_b 16.56 30.0  x2  s5  4.0
    xcd   25.77 25.77 x2  sd  4.0
    xc6   7.47  7.47  x2  s6  4.61
    xc3   12.27 12.27 x2  s3  4.0
    xch2  8.11  8.11  x2  n2  8.0
    xc2   27.45 27.45 ci2 out 4.0
}

# x of a point of the mirrored amplifier 1, from the cell's own x
proc amplifier1_x {x} {
    return [expr {$::amp1_x + $::amp_width - $x}]
}

proc track_y {net} {
    return [dict get $::track $net]
}

# metal2 drop from (x, y) to a channel track
proc drop_metal2 {x y net} {
    vertical_wire metal2 $x $y [track_y $net] 0.2
    via 2 $x [track_y $net]
    dict lappend ::track_use $net $x
}

# metal4 drop from a metal3 point (x, y) to a channel track
proc drop_metal4 {x y net} {
    vertical_wire metal4 $x $y [track_y $net] 0.3
    via 3 $x [track_y $net]
    dict lappend ::track_use $net $x
}

# Each track runs between its outermost drops, and a port's label sits on
# its west end.
proc draw_channel {} {
    dict for {net xs} $::track_use {
        set y     [track_y $net]
        set west  [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set east  [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        set width [expr {$net in $::wide_tracks ? 0.8 : 0.4}]
        horizontal_wire metal3 $y $west $east $width
        if {$net ni {v1 rst}} {
            draw_pin $net metal3 $west [expr {$y - 0.2}] [expr {$west + 1.0}] [expr {$y + 0.2}]
        }
    }
}

proc draw_gt_biquad {} {
    set y_amp $::amp_y

    # ------------------------------------------------ blocks
    place_cell gt_amp            xamp1   [expr {$::amp1_x + $::amp_width}] $y_amp h
    place_cell gt_amp            xamp2   $::amp2_x   $y_amp
    place_cell gt_biquad_array1  xarray1 $::array1_x $::array1_y
    place_cell gt_biquad_reset   xreset  $::reset_x  $::bank_y

    set ::track_use [dict create]

    # ------------------------------------------------ amplifier 1
    # Amplifier 1 is mirrored, so that its input pair faces the array. Its
    # inputs are reached on metal5, above its metal4 spines, and come down
    # to its metal3 lines.
    horizontal_wire metal3 [expr {$y_amp + 1.2}] [amplifier1_x 0.0] 54.0 0.3
    via 3 54.0 [expr {$y_amp + 1.2}]
    drop_metal4 54.0 [expr {$y_amp + 1.2}] vss
    horizontal_wire metal3 [expr {$y_amp + 28.0}] [amplifier1_x 0.3] 55.0 0.3
    via 3 55.0 [expr {$y_amp + 28.0}]
    drop_metal4 55.0 [expr {$y_amp + 28.0}] vdd

    # v1 from the Miller capacitor's bottom plate
    set y_v1 [expr {$y_amp + 55.0}]
    horizontal_wire metal5 $y_v1 [amplifier1_x 21.0] 56.0 0.8
    via 4 56.0 $y_v1
    drop_metal4 56.0 $y_v1 v1

    # inp (vref_in), inn (n1), ibias1
    set y_inp [expr {$y_amp + 14.98}]
    set y_inn [expr {$y_amp + 19.42}]
    set y_ibias [expr {$y_amp + 9.52}]
    via_stack [amplifier1_x 17.2] $y_inp 3 5
    horizontal_wire metal5 $y_inp [amplifier1_x 17.2] 57.0 0.4
    via 4 57.0 $y_inp
    via_stack [amplifier1_x 15.8] $y_inn 3 5
    horizontal_wire metal5 $y_inn [amplifier1_x 15.8] 58.0 0.4
    via 4 58.0 $y_inn
    via_stack [amplifier1_x 36.5] $y_ibias 3 5
    horizontal_wire metal5 $y_ibias [amplifier1_x 36.5] 53.0 0.4
    draw_pin ibias1 metal5 52.0 [expr {$y_ibias - 0.2}] 53.2 [expr {$y_ibias + 0.2}]

    # ------------------------------------------------ integrator 1 array
    set ox $::array1_x
    set oy $::array1_y

    # vref_in to amplifier 1 and the array's bus
    set y_vref [expr {$oy + 22.0}]
    vertical_wire metal4 57.0 $y_inp $y_vref 0.3
    drop_metal4 57.0 $y_inp vref_in
    via 3 57.0 $y_vref
    horizontal_wire metal3 $y_vref 57.0 [expr {$ox - 22.0}] 0.6

    # n1 leaves the switch row northwards, clear of the phase lines
    set x_n1 [expr {$ox - 13.3}]
    set y_n1 [expr {$oy - 2.5}]
    vertical_wire metal4 $x_n1 [expr {$oy - 5.13}] $y_n1 0.3
    horizontal_wire metal4 $y_n1 58.0 $x_n1 0.3
    vertical_wire metal4 58.0 $y_n1 $y_inn 0.3

    # phases west to metal2 drops
    set x_phase 59.0
    foreach {net offset} {p2b -7.84 p1b -8.54 p1 -9.24 p2 -9.94} {
        set y [expr {$oy + $offset}]
        horizontal_wire metal3 $y $x_phase [expr {$ox - 21.3}] 0.4
        via 2 $x_phase $y
        drop_metal2 $x_phase $y $net
        set x_phase [expr {$x_phase + 1.0}]
    }

    # vss from the switch row's substrate tie
    set x_tie [expr {$ox - 20.45}]
    set y_tie [expr {$oy - 10.74}]
    via 1 $x_tie $y_tie
    drop_metal2 $x_tie $y_tie vss

    # trim bits of C4
    set index 0
    foreach bit {4 3 2 1 0} {
        set x [expr {$ox + $::trim_first_x + $index * $::trim_pitch - [dict get $::trim_pin_x bit]}]
        set y [expr {$oy + $::trim_edge_y}]
        draw_pin trim_c4_$bit metal2 [expr {$x - 0.1}] [expr {$y - 0.8}] [expr {$x + 0.1}] $y
        incr index
    }

    # east side: v1, vss, vdd, vref_in and s4
    set east [expr {$ox + 55.0}]
    set y_v1_array [expr {$oy - 10.33}]
    horizontal_wire metal4 $y_v1_array [expr {$ox + 51.5}] 159.0 0.6
    drop_metal4 159.0 $y_v1_array v1
    foreach {net offset x} {vss 23.0 160.0 vdd 24.0 161.0 vref_in 22.0 162.0} {
        set y [expr {$oy + $offset}]
        horizontal_wire metal3 $y $east $x 0.6
        via 3 $x $y
        drop_metal4 $x $y $net
    }
    set y_s4 [expr {$oy + 25.0}]
    horizontal_wire metal4 $y_s4 $east 163.0 0.6
    vertical_wire metal4 163.0 $y_s4 [dict get $::local_track s4] 0.3
    via 3 163.0 [dict get $::local_track s4]

    # ------------------------------------------------ tgate bank
    set index 0
    set span [dict create]
    foreach {name a b on onb} $::bank {
        set x [expr {$::bank_x + $index * $::bank_pitch}]
        set y $::bank_y
        place_cell gt_tgate $name $x $y
        set x_a [expr {$x + 1.745}]
        set x_b [expr {$x + 2.255}]

        # supplies on metal3 rails across the bank
        foreach offset {3.0 10.0} {
            via 1 [expr {$x + 0.8}] [expr {$y + $offset}]
            via 2 [expr {$x + 0.8}] [expr {$y + $offset}]
        }

        # on to the east at the bottom, onb to the east at the top
        paint_box metal1 [expr {$x + 2.2}] [expr {$y + 0.35}] [expr {$x + 3.85}] [expr {$y + 0.71}]
        via 1 [expr {$x + 3.6}] [expr {$y + 0.53}]
        drop_metal2 [expr {$x + 3.6}] [expr {$y + 0.53}] $on
        paint_box metal1 [expr {$x + 2.2}] [expr {$y + 14.6}] [expr {$x + 4.85}] [expr {$y + 14.96}]
        via 1 [expr {$x + 4.6}] [expr {$y + 14.78}]
        drop_metal2 [expr {$x + 4.6}] [expr {$y + 14.78}] $onb

        # a and b
        foreach {column net} [list $x_a $a $x_b $b] {
            if {[dict exists $::local_track $net]} {
                set level [dict get $::local_track $net]
                vertical_wire metal2 $column [expr {$y + 13.9}] $level 0.2
                via 2 $column $level
                dict lappend span $net $column
            } elseif {$net eq "x2"} {
                vertical_wire metal2 $column [expr {$y + 13.9}] $::x2_jog_y 0.2
                via 2 $column $::x2_jog_y
                set x2_column $column
            } elseif {[dict exists $::track $net]} {
                drop_metal2 $column [expr {$y + 1.5}] $net
            } else {
                vertical_wire metal2 $column [expr {$y - 0.6}] [expr {$y + 1.5}] 0.2
                draw_pin $net metal2 [expr {$column - 0.1}] [expr {$y - 0.7}] [expr {$column + 0.1}] [expr {$y - 0.1}]
            }
        }
        incr index
    }
    set last_x [expr {$::bank_x + ($index - 1) * $::bank_pitch + 0.8}]
    foreach {net offset x_channel} {vss 3.0 160.0 vdd 10.0 161.0} {
        set y [expr {$::bank_y + $offset}]
        horizontal_wire metal3 $y $x_channel $last_x 0.4
        via 3 $x_channel $y
    }
    dict lappend span s4 163.0

    # ------------------------------------------------ reset inverter
    set rx $::reset_x
    set ry $::bank_y
    drop_metal2 [expr {$rx + 2.2}]  [expr {$ry + 0.3}] vss
    drop_metal2 [expr {$rx + 3.1}]  [expr {$ry + 0.3}] rst_n
    drop_metal2 [expr {$rx + 5.05}] [expr {$ry + 0.3}] vdd
    drop_metal2 [expr {$rx + 6.0}]  [expr {$ry + 0.3}] rst

    # ------------------------------------------------ capacitors of integrator 2
    # The top plates on x2 are joined by short TopMetal1 bridges across the
    # gaps, so that x2 needs no bus of its own.
    set x_left $::bank_x
    set x2_caps {}
    foreach {name width height top bottom gap} $::caps2 {
        set half   [expr {$width / 2.0 + 0.6}]
        set half_y [expr {$height / 2.0 + 0.6}]
        set x [on_grid [expr {$x_left + $half}]]
        set y [on_grid [expr {$::cap_bottom + $half_y}]]
        place_device cap_cmim $name $x $y [list w $width l $height wmin 1.14 lmin 1.14 cap_surround 0.2]
        set cap($name) [list $x $y $half $half_y]
        if {$top eq "x2"} {
            lappend x2_caps $name
        }
        if {[dict exists $::local_track $bottom]} {
            set x_drop [expr {$x - $half + 2.0}]
            set level [dict get $::local_track $bottom]
            vertical_wire metal5 $x_drop $level [expr {$::cap_bottom + 0.5}] 0.8
            via_stack $x_drop $level 3 5
            dict lappend span $bottom $x_drop
        }
        set x_left [expr {$x + $half + $gap}]
    }
    foreach west [lrange $x2_caps 0 end-1] east [lrange $x2_caps 1 end] {
        lassign $cap($west) x_west y_west half_west
        lassign $cap($east) x_east y_east half_east
        horizontal_wire metal6 $::x2_bridge_y [expr {$x_west + $half_west - 1.0}] [expr {$x_east - $half_east + 1.0}] 1.64
    }

    # xsdx reaches x2 in the gap east of C5
    lassign $cap(xc5_b) x_west y_west half_west
    lassign $cap(xcd) x_east y_east half_east
    set x_gap [on_grid [expr {($x_west + $half_west + $x_east - $half_east) / 2.0}]]
    horizontal_wire metal3 $::x2_jog_y $x2_column $x_gap 0.4
    via_stack $x_gap $::x2_jog_y 3 6
    vertical_wire metal6 $x_gap $::x2_jog_y $::x2_bridge_y 1.64

    dict for {net columns} $span {
        horizontal_wire metal3 [dict get $::local_track $net] [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns] 0.4
    }

    # ------------------------------------------------ switches of integrator 2
    # The row sits just under C2, so that ci2 rises straight into C2's top
    # plate, 3.24 um in from its edge, and x2 turns west to Ch2's top plate
    # 1.64 um clear of C2's. Its tie's metal5 stub then clears the n2 line
    # below by 0.34 um.
    lassign $cap(xc2) c2_x c2_y c2_half
    set sx [expr {$c2_x - $c2_half + 3.24 + 15.5}]
    set sy $::switch2_y
    place_cell gt_biquad_switches2 xswitch2 $sx $sy
    set bar [expr {$sy - 5.13}]
    set x_x2  [expr {$sx - 19.9}]
    set x_ci2 [expr {$sx - 15.5}]
    set x_n2  [expr {$sx - 13.3}]
    lassign $cap(xch2) ch2_x ch2_y ch2_half
    set x_x2_up [expr {$ch2_x + $ch2_half - 2.0}]
    horizontal_wire metal6 $bar $x_x2_up $x_x2 1.64
    vertical_wire metal6 $x_x2_up $bar $::x2_bridge_y 1.64
    vertical_wire metal6 $x_ci2 $bar [expr {$::cap_bottom + 1.5}] 1.64

    # n2 to Ch2's bottom plate and on to amplifier 2
    set y_inn2 [expr {$y_amp + 19.42}]
    vertical_wire metal4 $x_n2 $bar $y_inn2 0.3
    via 4 $x_n2 $y_inn2
    set x_ch2_drop [expr {$ch2_x - 1.0}]
    vertical_wire metal5 $x_ch2_drop $y_inn2 [expr {$::cap_bottom + 0.5}] 0.8
    horizontal_wire metal5 $y_inn2 $x_ch2_drop [expr {$::amp2_x + 4.8}] 0.4
    via_stack [expr {$::amp2_x + 4.8}] $y_inn2 3 5

    # vref_in, vss and the phases
    set y_pin [expr {$sy - 5.43}]
    paint_box metal2 [expr {$sx - 22.3}] [expr {$y_pin - 0.1}] [expr {$sx - 21.155}] [expr {$y_pin + 0.1}]
    drop_metal2 [expr {$sx - 22.2}] $y_pin vref_in
    via 1 [expr {$sx - 20.45}] [expr {$sy - 10.74}]
    drop_metal2 [expr {$sx - 20.45}] [expr {$sy - 10.74}] vss
    set x_phase [expr {$sx - 12.0}]
    foreach {net offset} {p2b -7.84 p1b -8.54 p1 -9.24 p2 -9.94} {
        set y [expr {$sy + $offset}]
        horizontal_wire metal3 $y [expr {$sx - 13.0}] $x_phase 0.4
        via 2 $x_phase $y
        drop_metal2 $x_phase $y $net
        set x_phase [expr {$x_phase + 0.8}]
    }

    # ------------------------------------------------ trim rows of integrator 2
    # C3's row sits low, in the space between CD and C2, so that x2 and s3
    # reach C3 in 3 um. C2's row stands higher, over C2 and amplifier 2.
    lassign $cap(xc3) c3_x c3_y c3_half
    lassign $cap(xcd) cd_x cd_y cd_half
    set c3_top [expr {$::cap_bottom + 2.0 * $c3_half}]
    set edge3  [expr {$c3_top + 1.5 + $::trim_depth}]
    set first3 [expr {$cd_x + $cd_half + 1.1 + 9.915}]
    draw_trim_row_core c3 {4 5.11 3 3.6 2 2.53 1 1.775 0 1.24} $first3 $edge3 $::trim_pitch_core
    set edge2  $::trim_edge
    set first2 [expr {$c2_x - $c2_half + 14.3}]
    draw_trim_row_core c2 {4 5.605 3 3.945 2 2.775 1 1.945 0 1.36} $first2 $edge2 $::trim_pitch_core

    # x2 and s3 down to C3, ci2 and out down to C2, the summing stacks 1.2 um
    # or more from the bits' source stubs
    foreach {edge x_top x_bottom top} [list \
            $edge3 [expr {$c3_x + 2.0}] [expr {$c3_x - $c3_half + 2.0}] [expr {$c3_y + $c3_half}] \
            $edge2 $c2_x                [expr {$c2_x + 8.0}]            [expr {$c2_y + $c2_half}]] {
        set y_summing [expr {$edge - [dict get $::trim_offset summing]}]
        set y_source  [expr {$edge - [dict get $::trim_offset source]}]
        via_stack $x_top $y_summing 3 6
        vertical_wire metal6 $x_top [expr {$top - 1.5}] $y_summing 1.64
        via 4 $x_bottom $y_source
        vertical_wire metal5 $x_bottom [expr {$top - 0.5}] $y_source 0.8
    }

    # C3's supplies and vref_in down between C3 and Ch2
    set x_down [expr {$c3_x + $c3_half + 1.6}]
    foreach net {vref_in vss vdd} {
        set y [expr {$edge3 - [dict get $::trim_offset $net]}]
        via 3 $x_down $y
        drop_metal4 $x_down $y $net
        set x_down [expr {$x_down + 0.8}]
    }

    # ------------------------------------------------ amplifier 2
    set ax $::amp2_x
    set y_out [expr {$y_amp + 55.0}]
    horizontal_wire metal5 $y_out [expr {$c2_x + $c2_half - 1.0}] [expr {$ax + 21.0}] 0.8
    set x_amp_out [expr {$ax - 11.0}]
    via 4 $x_amp_out $y_out
    drop_metal4 $x_amp_out $y_out out
    set y_inp2 [expr {$y_amp + 14.98}]
    set x_vref [expr {$ax - 10.0}]
    via_stack [expr {$ax + 8.0}] $y_inp2 3 5
    horizontal_wire metal5 $y_inp2 $x_vref [expr {$ax + 8.0}] 0.4
    via 4 $x_vref $y_inp2
    drop_metal4 $x_vref $y_inp2 vref_in
    foreach {net offset x} [list vss 1.2 [expr {$ax - 9.0}] vdd 28.0 [expr {$ax - 8.0}]] {
        set y [expr {$y_amp + $offset}]
        horizontal_wire metal3 $y $x [expr {$ax + 0.5}] 0.3
        via 3 $x $y
        drop_metal4 $x $y $net
    }

    # C2's row takes vref_in and both supplies from these drops
    foreach {net x} [list vref_in $x_vref vss [expr {$ax - 9.0}] vdd [expr {$ax - 8.0}]] {
        set y [expr {$edge2 - [dict get $::trim_offset $net]}]
        via 3 $x $y
        drop_metal4 $x $y $net
    }
    set y_ibias2 [expr {$y_amp + 9.52}]
    via_stack [expr {$ax + 18.0}] $y_ibias2 3 5
    horizontal_wire metal5 $y_ibias2 [expr {$ax - 6.0}] [expr {$ax + 18.0}] 0.4
    draw_pin ibias2 metal5 [expr {$ax - 6.2}] [expr {$y_ibias2 - 0.2}] [expr {$ax - 5.0}] [expr {$y_ibias2 + 0.2}]

    # ------------------------------------------------ channel
    draw_channel
}

# ---------------------------------------------------------------- GDS
# Magic writes rppd without EXTBlock (111/0), and its own GDS reader, which
# the extraction uses, finds no resistor without it. write_gds adds the layer
# to each rppd cell over the poly grown by 0.18 um and the salicide block,
# and closes the gaps under EXTBlock's 0.31 um space between segments.

proc add_extblock {source target} {
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    poly = db.Region(cell.shapes(layout.layer(5, 0)))
    poly += db.Region(cell.shapes(layout.layer(128, 0)))
    block = db.Region(cell.shapes(layout.layer(28, 0)))
    block += poly.merged().sized(180)
    cell.shapes(extblock).insert(block.merged().sized(160).sized(-160))
layout.write(sys.argv[2])
}
    exec $::python -c $code $source $target
}

proc write_gds {cell} {
    set magic_gds $::gds_dir/$cell.magic.gds
    file mkdir $::gds_dir
    load $cell
    gds write $magic_gds
    add_extblock $magic_gds $::gds_dir/$cell.gds
    file delete $magic_gds
    puts "wrote $::gds_dir/$cell.gds"
}

proc write_subcell_gds {cell subcell} {
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
options = db.SaveLayoutOptions()
options.clear_cells()
options.add_cell(layout.cell(sys.argv[2]).cell_index())
layout.write(sys.argv[3], options)
}
    exec $::python -c $code $::gds_dir/$cell.gds $subcell $::gds_dir/$subcell.gds
    puts "wrote $::gds_dir/$subcell.gds"
}

# ---------------------------------------------------------------- main

drc off
start_cell gt_amp
draw_gt_amp
start_cell gt_tgate
draw_gt_tgate
start_cell gt_biquad_array1
draw_gt_biquad_array1
start_cell gt_biquad_switches2
draw_summing_switches 2
start_cell gt_biquad_reset
draw_gt_biquad_reset
start_cell gt_biquad
draw_gt_biquad

# Take gt_amp out of the core's GDS: a second gds write in the same session
# leaves the pSD out of the rppd body.
write_gds gt_biquad
write_subcell_gds gt_biquad gt_amp
quit -noprompt
