# ----------------------------------------------------------------------------
# aldpole_lodrv.tcl  three tapered inverters of one LO phase
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_lodrv.sch): width a finger and fingers ---------------
set pitch  0.48
set stages {
    {4.0  2   3.5  1}
    {4.25 8   3.25 4}
    {5.0  22  5.2  10}
}

# ---- the kit's drawing of one device ---------------------------------------------
# Offsets from the diffusion's edge, as in layout/aldpole_mixer.tcl.
proc strip_x {nf} { global pitch; return [expr {$nf * $pitch / 2.0}] }

set kit {
    nfet {pad_lo 0.11  pad_hi 0.44  pc_lo 0.19  pc_hi 0.36  m1_lo 0.16  box_y 0.785}
    pfet {pad_lo 0.13  pad_hi 0.485 pc_lo 0.235 pc_hi 0.405 m1_lo 0.205 box_y 0.83}
}

# ---- floorplan ------------------------------------------------------------------
# Stages from left to right, each a P over its N. Left of each stage runs its
# input trunk and its supply column (vdd over the P, vss under the N); right of
# it the output trunk, which is the next stage's input. Gate straps above, between
# and below the devices feed every finger from both ends.
set n_y      0.0
set p_y      7.6
set strap_h  0.9
set trunk_w  1.0
set column_w 1.5
set rail_w   1.6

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

# separate cuts of the given size and step over a region, as in the mixer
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

# metal2 and metal3 joined by via2; the vias keep inset from the bar's edges
proc bar23 {x1 y1 x2 y2 {inset 0.05}} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    cuts via2 [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + 0.05}] \
              [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - 0.05}] 0.28 0.48
}

# ---- cell ------------------------------------------------------------------------
if {[file exists aldpole_lodrv.mag]} {file delete aldpole_lodrv.mag}
load aldpole_lodrv
cellname delete (UNNAMED)
drc off

proc device {model kind name x y w nf} {
    global kit
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf $nf
    dict set p viagate 100
    dict set p full_metal 1
    set fixed_x [expr {[strip_x $nf] + 0.57}]
    set fixed_y [expr {$w / 2.0 + [dict get $kit $kind box_y]}]
    box values [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]] \
               [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
}

# ---- gate contacts at both ends of every finger ---------------------------------------
# A poly bar across each end carries a contact over every finger; metal1 over
# the contacts reaches out by reach_top and reach_bottom from the diffusion's
# edges, and via1 lifts it into the strap above where it reaches that far.
proc gate_contacts {kind x y w nf reach_top reach_bottom} {
    global kit pitch
    set first [expr {[strip_x $nf] - $pitch / 2.0}]
    foreach side {1 -1} reach [list $reach_top $reach_bottom] {
        set edge [expr {$y + $side * $w / 2.0}]
        foreach key {pad_lo pad_hi pc_lo pc_hi m1_lo} {
            set $key [expr {$edge + $side * [dict get $kit $kind $key]}]
        }
        set m1_hi [expr {$edge + $side * $reach}]
        rect poly   [expr {$x - $first - 0.165}] $pad_lo [expr {$x + $first + 0.165}] $pad_hi
        rect locali [expr {$x - $first - 0.165}] $pc_lo  [expr {$x + $first + 0.165}] $pc_hi
        rect metal1 [expr {$x - $first - 0.145}] $m1_lo  [expr {$x + $first + 0.145}] $m1_hi
        for {set finger 0} {$finger < $nf} {incr finger} {
            set c [expr {$x - $first + $finger * $pitch}]
            rect pc    [expr {$c - 0.085}] $pc_lo [expr {$c + 0.085}] $pc_hi
            rect viali [expr {$c - 0.085}] $pc_lo [expr {$c + 0.085}] $pc_hi
        }
        if {abs($m1_hi - $m1_lo) < 0.5} continue
        cuts via1 [expr {$x - $first - 0.13}] [expr {$m1_lo + $side * 0.1}] \
                  [expr {$x + $first + 0.13}] [expr {$m1_hi - $side * 0.1}] 0.26 0.48
    }
}

# via1 on the strips of one parity, with metal1 widened under each via as in
# the mixer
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

proc ring_tie {x lo hi} {
    rect metal1 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    rect mcon   [expr {$x - 0.085}] [expr {$lo + 0.06}] [expr {$x + 0.085}] [expr {$hi - 0.06}]
    rect via1   [expr {$x - 0.13}] [expr {$lo + 0.03}] [expr {$x + 0.13}] [expr {$hi - 0.03}]
}

# ---- one device's bars: sources left into the supply column, drains right ------------
# Three bars over the strips: the source bars at the ends, the drain bar in the
# middle.
proc device_bars {x y w nf column_x out_x} {
    global pitch column_w
    set strip [strip_x $nf]
    set span [expr {$w - 0.5}]
    set h [expr {($span - 0.7) / 3.0}]
    set bottom [expr {$y - $span / 2.0}]
    foreach net {source drain source} index {0 1 2} {
        set lo [expr {$bottom + $index * ($h + 0.35)}]
        set hi [expr {$lo + $h}]
        if {$net eq "drain"} {
            bar23 [expr {$x - $strip}] $lo $out_x $hi 0.3
            strip_vias $x $nf $lo $hi 1
        } else {
            bar23 [expr {$x + $strip + 0.2}] $lo $column_x $hi
            strip_vias $x $nf $lo $hi 0
            ring_tie [expr {$x - $strip - 0.57}] $lo $hi
            cuts via3 [expr {$column_x + 0.1}] [expr {$lo + 0.05}] [expr {$column_x + $column_w - 0.1}] \
                      [expr {$hi - 0.05}] 0.32 0.5
        }
    }
}

# ---- stages ----------------------------------------------------------------------------
set cursor 0.0
set trunks [list]
set index 0
set top    [expr {$p_y + 2.5 + 0.205 + $strap_h}]
set bottom [expr {$n_y - 2.6 - 0.16 - $strap_h}]
foreach stage $stages {
    lassign $stage p_w p_nf n_w n_nf
    incr index
    set half [expr {max([strip_x $p_nf], [strip_x $n_nf]) + 0.655}]
    set trunk_x  $cursor
    set column_x [expr {$trunk_x + $trunk_w + 0.5}]
    set x        [expr {$column_x + $column_w + 0.3 + $half}]
    set out_x    [expr {$x + $half + 0.6}]
    lappend trunks $trunk_x

    device pfet_01v8 pfet MP$index $x $p_y $p_w $p_nf
    device nfet_01v8 nfet MN$index $x $n_y $n_w $n_nf
    device_bars $x $p_y $p_w $p_nf $column_x $out_x
    device_bars $x $n_y $n_w $n_nf $column_x $out_x

    set p_edge [expr {$p_y - $p_w / 2.0 - 0.205}]
    set n_edge [expr {$n_y + $n_w / 2.0 + 0.16}]
    set middle [expr {($p_edge + $n_edge) / 2.0}]

    # First stage: both ends of the fingers joined on metal1 without straps, the
    # gates fed through a narrow metal1 riser with the input pin at its side. The
    # divider's gating gate drives in, and every femtofarad there shortens that
    # gate's pulse at ss.
    if {$index == 1} {
        gate_contacts pfet $x $p_y $p_w $p_nf 0.45 0.45
        gate_contacts nfet $x $n_y $n_w $n_nf 0.45 0.45
        set riser [expr {$x - [strip_x [expr {max($p_nf, $n_nf)}]] + $pitch / 2.0 - 0.145}]
        set n_bar [expr {$n_y + $n_w / 2.0 + 0.16}]
        set p_bar [expr {$p_y - $p_w / 2.0 - 0.205}]
        rect metal1 $riser $n_bar [expr {$riser + 0.3}] $p_bar
        set in_pad [list [expr {$trunk_x + 0.5}] [expr {$middle - 0.3}] [expr {$riser + 0.3}] [expr {$middle + 0.3}]]
    } else {

    # gate straps: above the P, between the two, below the N, out to the input trunk
    gate_contacts pfet $x $p_y $p_w $p_nf [expr {$top - 0.05 - $p_y - $p_w / 2.0}] \
        [expr {$p_y - $p_w / 2.0 - $middle}]
    gate_contacts nfet $x $n_y $n_w $n_nf [expr {$middle - $n_y - $n_w / 2.0}] \
        [expr {$n_y - $n_w / 2.0 - $bottom - 0.05}]
    set right [expr {$x + [strip_x [expr {max($p_nf, $n_nf)}]]}]
    foreach {lo hi} [list [expr {$p_y + $p_w / 2.0 + 0.205}] $top \
                          $n_edge $p_edge \
                          $bottom [expr {$n_y - $n_w / 2.0 - 0.16}]] {
        bar23 $right $lo $trunk_x $hi 1.2
    }
    }

    # supply columns up to the vdd rail and down to the vss rail
    rect metal4 $column_x [expr {$p_y - $p_w / 2.0}] [expr {$column_x + $column_w}] [expr {$top + 0.4 + $rail_w}]
    rect metal4 $column_x [expr {$bottom - 0.4 - $rail_w}] [expr {$column_x + $column_w}] [expr {$n_y + $n_w / 2.0}]

    set cursor $out_x
}
lappend trunks $cursor

# ---- trunks: in, the two stage nets, out ------------------------------------------
foreach trunk_x $trunks net {in stage1 stage2 out} {
    if {$net eq "in"} continue
    bar23 $trunk_x $bottom [expr {$trunk_x + $trunk_w}] $top
    if {[string match stage* $net]} {
        box values [format %.3fum [expr {$trunk_x + $trunk_w / 2.0}]] [format %.3fum $n_y] \
                   [format %.3fum [expr {$trunk_x + $trunk_w / 2.0}]] [format %.3fum $n_y]
        label $net c metal3
    }
}

# ---- rails, n-well --------------------------------------------------------------------
set left  [expr {[lindex $trunks 0] - 0.5}]
set right [expr {[lindex $trunks end] + $trunk_w + 0.5}]
rect metal4 $left [expr {$top + 0.4}] $right [expr {$top + 0.4 + $rail_w}]
rect metal4 $left [expr {$bottom - 0.4 - $rail_w}] $right [expr {$bottom - 0.4}]
set well_bottom [expr {$p_y - 2.5 - 1.095}]
rect nwell $left $well_bottom $right [expr {$p_y + 2.5 + 1.095}]

# ---- ports ------------------------------------------------------------------------------
set out_x [lindex $trunks end]
pin vdd 1 metal4 $left [expr {$top + 0.4}] [expr {$left + 1.0}] [expr {$top + 0.4 + $rail_w}]
pin vss 2 metal4 $left [expr {$bottom - 0.4 - $rail_w}] [expr {$left + 1.0}] [expr {$bottom - 0.4}]
pin in  3 metal1 {*}$in_pad
pin out 4 metal3 $out_x [expr {$bottom + 0.1}] [expr {$out_x + $trunk_w}] [expr {$bottom + 1.1}]

# ---- flatten the devices ----------------------------------------------------------------
foreach index {1 2 3} {
    flatten -doinplace MP$index
    flatten -doinplace MN$index
}

# ---- write ------------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_lodrv
quit -noprompt
