# ----------------------------------------------------------------------------
# aldpole_mixer.tcl  eight switches and their final halves on an rf spine
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_mixer.sch) ------------------------------------------
set pitch        0.48
set switch_w     5.0
set switch_nf    48
set inverter_w   4.5
set p_nf         54
set n_nf         18

# ---- the kit's drawing of one device ---------------------------------------------
# Offsets from the device's centre. Below L = 0.185 the kit stretches the finger
# pitch to 0.48 um. Gate pads and contacts sit at fixed distances from the
# diffusion's edge, which differ between nfet and pfet; the pfet's bar starts at
# 0.13 um, where its uncontacted fingers end.
proc strip_x {nf} { global pitch; return [expr {$nf * $pitch / 2.0}] }

set kit {
    nfet {pad_lo 0.11  pad_hi 0.44  pc_lo 0.19  pc_hi 0.36  m1_lo 0.16  box_y 0.785}
    pfet {pad_lo 0.13  pad_hi 0.485 pc_lo 0.235 pc_hi 0.405 m1_lo 0.205 box_y 0.83}
}

# ---- floorplan ------------------------------------------------------------------
# Rows A to D from the top, I devices left of the spine and Q devices right,
# mirrored, every device unrotated. A row holds the same rf net on both sides.
# Outward from the spine each side holds the switch, its bb collector, the gate
# trunk, the final half's P, the vddlo column, its N, the vsslo column and two
# lob columns. Everything sits in one deep n-well on vdd: the switches in the
# four bb p-wells, the N devices in a p-well stripe of their own on vsslo.
set spine     7.0
set row       8.5
set rows      [list [expr {1.5 * $row}] [expr {0.5 * $row}] \
                    [expr {-0.5 * $row}] [expr {-1.5 * $row}]]
set divider   1.4

# row: rf net, then for the I and the Q side: switch, half, gate net, bb, lob
set switches {
    {rfp M1 1 lo0p bbip lob0 M5 5 lo1p bbqp lob1}
    {rfn M4 4 lo2n bbip lob2 M8 8 lo3n bbqp lob3}
    {rfp M3 3 lo2p bbin lob2 M7 7 lo3p bbqn lob3}
    {rfn M2 2 lo0n bbin lob0 M6 6 lo1n bbqn lob1}
}

# x of each column, measured outward from the centre
set switch_half [expr {[strip_x $switch_nf] + 0.835}]
set switch_x    [expr {$spine + $switch_half}]
set quad_out    [expr {$switch_x + $switch_half}]
set collect_in  [expr {$quad_out + 0.3}]
set collect_out [expr {$collect_in + 3.4}]
set trunk_in    [expr {$collect_out + 0.5}]
set trunk_out   [expr {$trunk_in + 1.5}]
set p_x         [expr {$trunk_out + 0.5 + [strip_x $p_nf] + 0.655}]
set p_well      [expr {$p_x + [strip_x $p_nf] + 0.835}]
set vddlo_in    [expr {$p_x + [strip_x $p_nf] - 0.25}]
set vddlo_out   [expr {$vddlo_in + 2.6}]
set n_x         [expr {$p_well + [strip_x $n_nf] + 0.835}]
set stripe_out  [expr {$n_x + [strip_x $n_nf] + 0.835}]
set vsslo_in    [expr {$n_x + [strip_x $n_nf] - 0.25}]
set vsslo_out   [expr {$vsslo_in + 2.6}]
set lob_near    [expr {$vsslo_out + 0.6}]
set lob_far     [expr {$lob_near + 2.1}]
set lob_w       1.5

# comb bars over the source and drain strips
set switch_bars {bb -2.25 -1.35  rf -0.75 0.75  bb 1.35 2.25}
set switch_span [expr {$switch_w - 0.5}]
set inverter_bars {supply -2.0 -1.25  out -0.8 0.8  supply 1.25 2.0}

# gate straps: metal1, metal2 and metal3 above and below each device
set strap_hi   3.9
set input_lo   2.455
set input_hi   3.4

# wells, rings and rails, measured out from the last column. The LO rails
# sit inside the deep n-well's ring, the well and substrate rails over it.
set top_in    [expr {[lindex $rows 0] + $switch_w / 2.0 + 1.05}]
set lo_in     [expr {$top_in + 0.7}]
set lo_out    [expr {$lo_in + 2.4}]
set dnwell_x  [expr {$lob_far + $lob_w + 0.9}]
set dnwell_y  [expr {$lo_out + 1.4}]
set nwell_x   [expr {$dnwell_x + 0.45}]
set nwell_y   [expr {$dnwell_y + 0.45}]
set sub_x     [expr {$nwell_x + 0.535}]
set sub_y     [expr {$nwell_y + 0.535}]
set edge_x    [expr {$sub_x + 0.6}]
set edge_y    [expr {$sub_y + 0.6}]
set rail_in   [expr {$dnwell_y - 1.0}]
set rail_out  [expr {$sub_y + 0.4}]

# ---- drawing helpers -------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
               [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc label_on {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# both signs of x for a mirrored shape
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Contacts and vias are drawn as separate cuts of the given size and step over
# a region. Magic's resistance extraction takes a larger contact area as one
# node at its centre, which would hide the spreading along a bar.
proc cuts {layer x1 y1 x2 y2 size step} {
    set left [expr {min($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set width [expr {abs($x2 - $x1)}]
    set height [expr {abs($y2 - $y1)}]
    set size_x [expr {min($size, $width)}]
    set size_y [expr {min($size, $height)}]
    set nx [expr {int(($width - $size_x) / $step + 1e-6) + 1}]
    set ny [expr {int(($height - $size_y) / $step + 1e-6) + 1}]
    set x0 [expr {round(($left + ($width - $size_x - ($nx - 1) * $step) / 2.0) * 200) / 200.0}]
    set y0 [expr {round(($bottom + ($height - $size_y - ($ny - 1) * $step) / 2.0) * 200) / 200.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $step}]
            set y [expr {$y0 + $j * $step}]
            rect $layer $x $y [expr {$x + $size_x}] [expr {$y + $size_y}]
        }
    }
}

# metal2 and metal3 joined by via2 along their length; the vias stop short of
# x2 by plain, where the bar runs on into another bar's vias
proc bar23 {x1 y1 x2 y2 {plain 0}} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    set x2 [expr {$x2 > $x1 ? $x2 - $plain : $x2 + $plain}]
    cuts via2 [expr {min($x1, $x2) + 0.05}] [expr {min($y1, $y2) + 0.05}] \
              [expr {max($x1, $x2) - 0.05}] [expr {max($y1, $y2) - 0.05}] 0.28 0.48
}

# via3 from a metal3 bar into a metal4 column over [x1, x2]
proc drop34 {x1 x2 y1 y2} {
    cuts via3 [expr {min($x1, $x2) + 0.1}] [expr {$y1 + 0.05}] [expr {max($x1, $x2) - 0.1}] [expr {$y2 - 0.05}] 0.32 0.5
}

# ---- cell ------------------------------------------------------------------------
if {[file exists aldpole_mixer.mag]} {file delete aldpole_mixer.mag}
load aldpole_mixer
cellname delete (UNNAMED)
drc off

proc device {model kind name x y w nf {strip_metal 1}} {
    global kit
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf $nf
    dict set p viagate 100
    dict set p full_metal 1
    if {!$strip_metal} {
        dict set p viasrc 0
        dict set p viadrn 0
    }
    set fixed_x [expr {[strip_x $nf] + 0.57}]
    set fixed_y [expr {$w / 2.0 + [dict get $kit $kind box_y]}]
    box values [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]] \
               [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
}

# ---- gate bars ----------------------------------------------------------------------
# The kit contacts each L = 0.15 finger at one end only, alternating top and
# bottom. A poly bar across each end carries a contact over every finger, so
# every finger is fed from both ends; metal1 over the contacts is strapped by
# metal2 and metal3 from x_from to x_to, the bar's far end.
proc gate_bars {kind x y w nf x_from x_to strap_lo strap_hi {plain 0}} {
    global kit pitch
    set first [expr {[strip_x $nf] - $pitch / 2.0}]
    foreach side {1 -1} {
        set edge [expr {$y + $side * $w / 2.0}]
        set at [list]
        foreach key {pad_lo pad_hi pc_lo pc_hi m1_lo} {
            lappend at [expr {$edge + $side * [dict get $kit $kind $key]}]
        }
        lassign $at pad_lo pad_hi pc_lo pc_hi m1_lo
        set m1_hi [expr {$y + $side * ($strap_hi - 0.05)}]
        rect poly  [expr {$x - $first - 0.165}] $pad_lo [expr {$x + $first + 0.165}] $pad_hi
        rect locali [expr {$x - $first - 0.165}] $pc_lo [expr {$x + $first + 0.165}] $pc_hi
        rect metal1 [expr {$x - $first - 0.145}] $m1_lo [expr {$x + $first + 0.145}] $m1_hi
        for {set finger 0} {$finger < $nf} {incr finger} {
            set c [expr {$x - $first + $finger * $pitch}]
            rect pc    [expr {$c - 0.085}] $pc_lo [expr {$c + 0.085}] $pc_hi
            rect viali [expr {$c - 0.085}] $pc_lo [expr {$c + 0.085}] $pc_hi
        }
        set via_lo [expr {$y + $side * ($strap_lo + 0.1)}]
        set via_hi [expr {$y + $side * ($strap_hi - 0.15)}]
        cuts via1 [expr {$x - $first - 0.13}] $via_lo [expr {$x + $first + 0.13}] $via_hi 0.26 0.48
        bar23 $x_from [expr {$y + $side * $strap_lo}] $x_to [expr {$y + $side * $strap_hi}] $plain
    }
}

# ---- comb bars ------------------------------------------------------------------------
# Each bar takes via1 on the strips of its own net (even strips are sources,
# odd strips drains). Metal1 under each via is widened past the kit's 0.23 um
# strip, which alone fails via.5a once the GDS is read back.
proc strip_vias {x nf lo hi parity} {
    global pitch
    set left [expr {$x - [strip_x $nf]}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        if {($strip % 2) != $parity} continue
        set c [expr {$left + $strip * $pitch}]
        rect metal1 [expr {$c - 0.145}] $lo [expr {$c + 0.145}] $hi
        rect via1 [expr {$c - 0.13}] [expr {$lo + 0.03}] [expr {$c + 0.13}] [expr {$hi - 0.03}]
    }
}

# metal1 and mcon on the strips of one parity over [y1, y2]
proc strip_metal {x nf y1 y2 parity} {
    global pitch
    set left [expr {$x - [strip_x $nf]}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        if {($strip % 2) != $parity} continue
        set c [expr {$left + $strip * $pitch}]
        rect metal1 [expr {$c - 0.115}] $y1 [expr {$c + 0.115}] $y2
        cuts mcon [expr {$c - 0.085}] [expr {$y1 + 0.06}] [expr {$c + 0.085}] [expr {$y2 - 0.06}] 0.17 0.36
    }
}

# a guard-ring segment tied to the bar above it
proc ring_tie {x lo hi} {
    rect metal1 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    rect mcon   [expr {$x - 0.085}] [expr {$lo + 0.06}] [expr {$x + 0.085}] [expr {$hi - 0.06}]
    rect via1   [expr {$x - 0.13}] [expr {$lo + 0.03}] [expr {$x + 0.13}] [expr {$hi - 0.03}]
}

# ---- one switch: device, gate bars, comb, body tie --------------------------------------
# outward is -1 on the I side and +1 on the Q side
proc draw_switch {name x y outward} {
    global switch_w switch_nf switch_bars switch_span pitch collect_in collect_out trunk_out strap_hi spine

    device nfet_01v8_lvt nfet $name $x $y $switch_w $switch_nf

    set first [expr {[strip_x $switch_nf] - $pitch / 2.0}]
    gate_bars nfet $x $y $switch_w $switch_nf \
        [expr {$x - $outward * ($first + 0.165)}] [expr {$outward * $trunk_out}] \
        [expr {$switch_w / 2.0 + 0.16}] $strap_hi 2.4

    # Strips alternate bb (even, 25 with both ends) and rf (odd, 24), so the rf
    # port sees the smaller drain area. One wide rf bar in the middle runs on
    # across the spine into the row's strap; the two bb bars end in a plate
    # beside the switch, which drops into the collector. Three bars instead of
    # five keep the rf bar 0.6 um from the bb bars.
    set strip [strip_x $switch_nf]
    set guard_mid [expr {$strip + 0.57}]
    set plate [expr {$x + $outward * ($strip + 0.9)}]
    foreach {net lo hi} $switch_bars {
        set lo [expr {$y + $lo}]
        set hi [expr {$y + $hi}]
        if {$net eq "rf"} {
            bar23 [expr {$x + $outward * ($strip - $pitch + 0.2)}] $lo [expr {-$outward * 0.5}] $hi \
                [expr {$spine + 0.5}]
            strip_vias $x $switch_nf $lo $hi 1
        } else {
            bar23 [expr {$x - $outward * ($strip + 0.2)}] $lo $plate $hi 0.3
            strip_vias $x $switch_nf $lo $hi 0
            ring_tie [expr {$x + $outward * $guard_mid}] $lo $hi
        }
    }
    set top [expr {$y + $switch_span / 2.0}]
    set bottom [expr {$y - $switch_span / 2.0}]
    bar23 $plate $bottom [expr {$outward * ($collect_out - 0.1)}] $top
    cuts via3 [expr {$outward * ($collect_in + 0.1)}] [expr {$bottom + 0.05}] \
              [expr {$outward * ($collect_out - 0.2)}] [expr {$top - 0.05}] 0.32 0.5
}

# ---- one final half: P and N side by side, output bars into the trunk --------------------
# The output bar runs from the N's last drain across the P into the trunk; the
# P's source bars end in the vddlo column and the N's in the vsslo column, the
# N's tied to its outer guard ring on the way. The P's guard ring is its body
# and stays on the well, off the source bars.
proc draw_half {index x_p x_n y outward lob_x} {
    global inverter_w p_nf n_nf inverter_bars pitch trunk_in vddlo_in vddlo_out vsslo_in vsslo_out
    global input_lo input_hi lob_w

    device pfet_01v8 pfet MP$index [expr {$outward * $x_p}] $y $inverter_w $p_nf 0
    device nfet_01v8 nfet MN$index [expr {$outward * $x_n}] $y $inverter_w $n_nf 0

    # The output bar runs in the middle, between the supply bars, away from the
    # input straps. Metal1 on the drains covers only the output bar and on the
    # sources only the supply bars, so adjacent strips carry no metal1 side by
    # side. Both take about a third of the output's wiring capacitance off.
    foreach xc [list [expr {$outward * $x_p}] [expr {$outward * $x_n}]] nf [list $p_nf $n_nf] {
        strip_metal $xc $nf [expr {$y - 0.95}] [expr {$y + 0.95}] 1
        strip_metal $xc $nf [expr {$y + 1.1}] [expr {$y + $inverter_w / 2.0}] 0
        strip_metal $xc $nf [expr {$y - $inverter_w / 2.0}] [expr {$y - 1.1}] 0
    }

    # input: gate straps from the P's inner finger out to the lob column
    set p_first [expr {[strip_x $p_nf] - $pitch / 2.0}]
    set from [expr {$outward * ($x_p - $p_first - 0.165)}]
    set to   [expr {$outward * ($lob_x + $lob_w)}]
    gate_bars pfet [expr {$outward * $x_p}] $y $inverter_w $p_nf $from $to $input_lo $input_hi
    gate_bars nfet [expr {$outward * $x_n}] $y $inverter_w $n_nf $from $to $input_lo $input_hi
    foreach side {1 -1} {
        drop34 [expr {$outward * $lob_x}] [expr {$outward * ($lob_x + $lob_w)}] \
            [expr {$y + min($side * $input_lo, $side * $input_hi)}] [expr {$y + max($side * $input_lo, $side * $input_hi)}]
    }

    set p_strip [strip_x $p_nf]
    set n_strip [strip_x $n_nf]
    foreach {net lo hi} $inverter_bars {
        set lo [expr {$y + $lo}]
        set hi [expr {$y + $hi}]
        if {$net eq "out"} {
            bar23 [expr {$outward * ($x_n + $n_strip - $pitch + 0.2)}] $lo [expr {$outward * $trunk_in}] $hi 1.7
            strip_vias [expr {$outward * $x_p}] $p_nf $lo $hi 1
            strip_vias [expr {$outward * $x_n}] $n_nf $lo $hi 1
        } else {
            bar23 [expr {$outward * ($x_p - $p_strip - 0.2)}] $lo [expr {$outward * ($vddlo_out - 1.2)}] $hi
            strip_vias [expr {$outward * $x_p}] $p_nf $lo $hi 0
            drop34 [expr {$outward * $vddlo_in}] [expr {$outward * ($vddlo_out - 1.2)}] $lo $hi

            bar23 [expr {$outward * ($x_n - $n_strip - 0.2)}] $lo [expr {$outward * ($vsslo_out - 0.1)}] $hi
            strip_vias [expr {$outward * $x_n}] $n_nf $lo $hi 0
            ring_tie [expr {$outward * ($x_n + $n_strip + 0.57)}] $lo $hi
            drop34 [expr {$outward * $vsslo_in}] [expr {$outward * ($vsslo_out - 0.2)}] $lo $hi
        }
    }
}

# ---- rows ------------------------------------------------------------------------------
foreach y $rows entry $switches {
    lassign $entry rf i_name i_half i_gate i_bb i_lob q_name q_half q_gate q_bb q_lob
    foreach outward {-1 1} name [list $i_name $q_name] half [list $i_half $q_half] \
            gate [list $i_gate $q_gate] lob [list $i_lob $q_lob] {
        draw_switch $name [expr {$outward * $switch_x}] $y $outward
        set lob_x [expr {($lob eq "lob0" || $lob eq "lob1") ? $lob_near : $lob_far}]
        draw_half $half $p_x $n_x $y $outward $lob_x

        # gate trunk: output bars in, gate straps of both ends out
        bar23 [expr {$outward * $trunk_in}] [expr {$y - $strap_hi}] \
              [expr {$outward * $trunk_out}] [expr {$y + $strap_hi}]
        label_on $gate metal3 [expr {$outward * ($trunk_in + $trunk_out) / 2.0}] $y
    }

    # rf strap across the spine on metal3 and metal4, under the row's via4
    rect metal3 [expr {-$spine + 0.1}] [expr {$y - 3.7}] [expr {$spine - 0.1}] [expr {$y + 3.7}]
    rect metal4 [expr {-$spine + 0.2}] [expr {$y - 3.6}] [expr {$spine - 0.2}] [expr {$y + 3.6}]
    cuts via3 [expr {-$spine + 0.3}] [expr {$y - 3.5}] [expr {$spine - 0.3}] [expr {$y + 3.5}] 0.32 0.5
}

# ---- spine ----------------------------------------------------------------------------
# Each rf net's label sits halfway between its two rows, so every switch has one
# row pitch of spine to its port. rfp runs on metal5 at the centre from rows A
# and C, its via4 in the upper half of the straps; rfn runs on two metal5
# strips beside it from rows B and D, its via4 in the lower half, bridged
# below row C where the rfp strip has ended.
lassign $rows row_a row_b row_c row_d
set rfp_at [list [expr {$row_a + 2.2}] [expr {$row_c + 2.2}]]
set rfn_at [list [expr {$row_b - 2.2}] [expr {$row_d - 2.2}]]

foreach y $rfp_at {
    cuts via4   -1.5 [expr {$y - 1.4}] 1.5 [expr {$y + 1.4}] 1.18 1.6
}
rect metal5 -1.9 [expr {[lindex $rfp_at 1] - 1.52}] 1.9 [expr {[lindex $rfp_at 0] + 1.52}]

foreach y $rfn_at {
    foreach sign {1 -1} {
        cuts via4 [expr {$sign * 3.7}] [expr {$y - 1.4}] [expr {$sign * 6.6}] [expr {$y + 1.4}] 1.18 1.6
    }
}
set bridge_y [expr {$row_c - 2.2}]
mirrored metal5 3.58 [expr {[lindex $rfn_at 1] - 1.52}] 6.82 [expr {[lindex $rfn_at 0] + 1.52}]
rect metal5 -6.82 [expr {$bridge_y - 0.8}] 6.82 [expr {$bridge_y + 0.8}]

# ---- bb collectors and exits ----------------------------------------------------------
# Each exit leaves its collector halfway between the two rows on metal5.
foreach {upper lower side} [list $row_a $row_b 1 $row_c $row_d -1] {
    set y_hi [expr {$upper + $switch_span / 2.0}]
    set y_lo [expr {$lower - $switch_span / 2.0}]
    mirrored metal4 $collect_in $y_lo $collect_out $y_hi
    set exit_y [expr {($upper + $lower) / 2.0}]
    foreach sign {1 -1} {
        cuts via4 [expr {$sign * ($collect_in + 0.15)}] [expr {$exit_y - 2.4}] \
                  [expr {$sign * ($collect_out - 0.15)}] [expr {$exit_y + 2.4}] 1.18 1.6
    }
    mirrored metal5 $collect_in [expr {$exit_y - 2.55 * $side}] $collect_out [expr {$side * $edge_y}]
}

# ---- vddlo, vsslo and lob columns, rails --------------------------------------------
set row_top [expr {$row_a + 2.1}]
set row_bottom [expr {$row_d - 2.1}]
mirrored metal4 $vddlo_in [expr {$row_bottom - 0.1}] $vddlo_out $lo_out
mirrored metal4 $vsslo_in [expr {-$lo_out}] $vsslo_out [expr {$row_top + 0.1}]
mirrored metal4 $lob_near [expr {-$edge_y}] [expr {$lob_near + $lob_w}] [expr {$row_a + $input_hi}]
mirrored metal4 $lob_far [expr {-$edge_y}] [expr {$lob_far + $lob_w}] [expr {$row_b + $input_hi}]

# vddlo rail on metal3 and metal4 above the rows, vsslo rail below; outside
# them the vdd rail over the well ring and the vss rail over the substrate ring
proc rail {x y1 y2} {
    rect metal3 [expr {-$x}] $y1 $x $y2
    rect metal4 [expr {-$x}] $y1 $x $y2
    cuts via3 [expr {-$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x - 0.1}] [expr {$y2 - 0.1}] 0.32 0.5
}
rail $vddlo_out $lo_in $lo_out
rail $vsslo_out [expr {-$lo_out}] [expr {-$lo_in}]
rail $vddlo_out $rail_in $rail_out
rail $vsslo_out [expr {-$rail_out}] [expr {-$rail_in}]

# ---- deep n-well, n-well, p-wells -----------------------------------------------------
rect dnwell [expr {-$dnwell_x}] [expr {-$dnwell_y}] $dnwell_x $dnwell_y
rect nwell [expr {-$nwell_x}] [expr {-$nwell_y}] $nwell_x $nwell_y
mirrored pwell $spine [expr {$divider / 2.0}] $quad_out $top_in
mirrored pwell $spine [expr {-$divider / 2.0}] $quad_out [expr {-$top_in}]
set stripe_y [expr {[lindex $rows 0] + $inverter_w / 2.0 + 1.05}]
mirrored pwell $p_well [expr {-$stripe_y}] $stripe_out $stripe_y

# tap rings: n+ inside the deep n-well's edge (vdd), p+ on the substrate outside (vss)
proc tap_ring {diffusion contact x y} {
    foreach {x1 y1 x2 y2} [list -$x -$y $x -$y  -$x $y $x $y  -$x -$y -$x $y  $x -$y $x $y] {
        rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
        rect $contact   [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        set along_x [expr {$x1 != $x2 ? 0.165 : 0.085}]
        set along_y [expr {$y1 != $y2 ? 0.165 : 0.085}]
        rect locali [expr {$x1 - $along_x}] [expr {$y1 - $along_y}] [expr {$x2 + $along_x}] [expr {$y2 + $along_y}]
    }
}
set well_tap_x [expr {$dnwell_x - 0.3}]
set well_tap_y [expr {$dnwell_y - 0.3}]
tap_ring nsd nsc $well_tap_x $well_tap_y
tap_ring psd psc $sub_x $sub_y

# ring ties: the top of the well ring into the vdd rail, the bottom of the
# substrate ring into the vss rail
proc ring_stack {x y} {
    cuts mcon   [expr {$x - 0.6}] [expr {$y - 0.085}] [expr {$x + 0.6}] [expr {$y + 0.085}] 0.17 0.36
    rect metal1 [expr {$x - 0.7}] [expr {$y - 0.3}] [expr {$x + 0.7}] [expr {$y + 0.3}]
    cuts via1   [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}] 0.26 0.4
    rect metal2 [expr {$x - 0.7}] [expr {$y - 0.3}] [expr {$x + 0.7}] [expr {$y + 0.3}]
    cuts via2   [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}] 0.28 0.48
}
foreach x {-60 -40 -20 0 20 40 60} {
    ring_stack $x $well_tap_y
    ring_stack $x [expr {-$sub_y}]
}

# body straps: metal1 down each side over the P's outer guard rings, from the
# bottom of the well ring to its top, so the P bodies reach vdd through metal
set body_x [expr {$p_x + [strip_x $p_nf] + 0.57}]
foreach sign {1 -1} {
    set x [expr {$sign * $body_x}]
    rect metal1 [expr {$x - 0.15}] [expr {-$well_tap_y - 0.15}] [expr {$x + 0.15}] [expr {$well_tap_y + 0.15}]
    foreach y [list $well_tap_y [expr {-$well_tap_y}]] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# ---- ports ----------------------------------------------------------------------------
pin rfp 1 metal5 -1.9 [expr {$row_b + 1.7}] 1.9 [expr {$row_b + 2.7}]
pin rfn 2 metal5 -1.9 [expr {$bridge_y - 0.8}] 1.9 [expr {$bridge_y + 0.8}]

pin lob0 3 metal4 [expr {-$lob_near - $lob_w}] [expr {-$edge_y}] [expr {-$lob_near}] [expr {-$edge_y + 0.5}]
pin lob1 4 metal4 $lob_near [expr {-$edge_y}] [expr {$lob_near + $lob_w}] [expr {-$edge_y + 0.5}]
pin lob2 5 metal4 [expr {-$lob_far - $lob_w}] [expr {-$edge_y}] [expr {-$lob_far}] [expr {-$edge_y + 0.5}]
pin lob3 6 metal4 $lob_far [expr {-$edge_y}] [expr {$lob_far + $lob_w}] [expr {-$edge_y + 0.5}]

pin bbip 7  metal5 [expr {-$collect_out}] [expr {$edge_y - 0.5}] [expr {-$collect_in}] $edge_y
pin bbin 8  metal5 [expr {-$collect_out}] [expr {-$edge_y}] [expr {-$collect_in}] [expr {-$edge_y + 0.5}]
pin bbqp 9  metal5 $collect_in [expr {$edge_y - 0.5}] $collect_out $edge_y
pin bbqn 10 metal5 $collect_in [expr {-$edge_y}] $collect_out [expr {-$edge_y + 0.5}]

pin vddlo 11 metal4 -1.0 $lo_in 1.0 $lo_out
pin vsslo 12 metal4 -1.0 [expr {-$lo_out}] 1.0 [expr {-$lo_in}]
pin vdd   13 metal4 -1.0 $rail_in 1.0 $rail_out
pin vss   14 metal4 -1.0 [expr {-$rail_out}] 1.0 [expr {-$rail_in}]

# ---- flatten the devices ---------------------------------------------------------------
# Extracted as instances of one cell, only the first copy gets its diffusion
# areas, and the substrate capacitance lands on one p-well. Flat, every device
# has its own areas and the substrate is vss.
foreach entry $switches {
    foreach index {1 6} half {2 7} {
        flatten -doinplace [lindex $entry $index]
        flatten -doinplace MP[lindex $entry $half]
        flatten -doinplace MN[lindex $entry $half]
    }
}

# ---- write ----------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_mixer
quit -noprompt
