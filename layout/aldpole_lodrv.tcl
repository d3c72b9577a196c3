# ----------------------------------------------------------------------------
# aldpole_lodrv.tcl  two inverters of one LO phase
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_lodrv.sch): P finger, P fingers, N finger, N fingers --
set pitch  0.48
set stages {
    {5.0  6   6.0  4}
    {5.0  22  5.8  10}
}

# ---- the kit's drawing of one device ---------------------------------------------
# Offsets from the diffusion's edge, as in layout/aldpole_mixer.tcl.
proc strip_x {nf} { global pitch; return [expr {$nf * $pitch / 2.0}] }

set kit {
    nfet {pad_lo 0.11  pad_hi 0.44  pc_lo 0.19  pc_hi 0.36  m1_lo 0.16  box_y 0.785}
    pfet {pad_lo 0.13  pad_hi 0.485 pc_lo 0.235 pc_hi 0.405 m1_lo 0.205 box_y 0.83}
}

# ---- floorplan ------------------------------------------------------------------
# Both stages side by side, each a P over its N. The P's lower edges sit on one
# line and the N's upper edges on another. Left of each pair runs its supply
# column (vdd over the P, vss under the N); right of it the output trunk, which
# for the first stage is the second stage's gate trunk.
set n_top    3.25
set p_bottom 5.75
set trunk_w  0.5
set out_w    1.0
set column_w 1.5
set rail_w   1.6
set bar_gap  0.7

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

# The gate contacts are drawn on every finger by gate_contacts, so the kit draws
# none of its own metal1 there: at the first stage's bare ends its pads would be
# metal1 islands under the minimum area.
proc device {model kind name x y w nf} {
    global kit
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf $nf
    dict set p viagate 0
    dict set p full_metal 1
    set fixed_x [expr {[strip_x $nf] + 0.57}]
    set fixed_y [expr {$w / 2.0 + [dict get $kit $kind box_y]}]
    box values [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]] \
               [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
}

# ---- gate contacts at the ends of the fingers -------------------------------------------
# A poly bar across an end carries a contact over every finger, with metal1 over
# the contacts out to reach from the diffusion's edge. An empty reach leaves that
# end without a bar.
proc gate_contacts {kind x y w nf reach_top reach_bottom} {
    global kit pitch
    set first [expr {[strip_x $nf] - $pitch / 2.0}]
    foreach side {1 -1} reach [list $reach_top $reach_bottom] {
        if {$reach eq ""} continue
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
# middle, bar_gap apart. The output's drain bars are metal2 and metal3 for its
# current, the first stage's are metal2 alone for less capacitance to the source
# bars.
proc drain_bar {y w} {
    global bar_gap
    set span [expr {$w - 0.5}]
    set h [expr {($span - 2 * $bar_gap) / 3.0}]
    set lo [expr {$y - $span / 2.0 + $h + $bar_gap}]
    return [list $lo [expr {$lo + $h}]]
}

proc device_bars {x y w nf column_x out_x stacked} {
    global pitch column_w bar_gap
    set strip [strip_x $nf]
    set span [expr {$w - 0.5}]
    set h [expr {($span - 2 * $bar_gap) / 3.0}]
    set bottom [expr {$y - $span / 2.0}]
    foreach net {source drain source} index {0 1 2} {
        set lo [expr {$bottom + $index * ($h + $bar_gap)}]
        set hi [expr {$lo + $h}]
        if {$net eq "drain"} {
            if {$stacked} {
                bar23 [expr {$x - $strip}] $lo $out_x $hi 0.3
            } else {
                rect metal2 [expr {$x - $strip}] $lo $out_x $hi
            }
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
set p_top    0.0
set n_bottom 0.0
foreach stage $stages {
    lassign $stage p_w p_nf n_w n_nf
    set p_top    [expr {max($p_top, $p_bottom + $p_w)}]
    set n_bottom [expr {min($n_bottom, $n_top - $n_w)}]
}
set p_edge [expr {$p_bottom - 0.205}]
set n_edge [expr {$n_top + 0.16}]
set middle [expr {($p_edge + $n_edge) / 2.0}]
set vdd_lo [expr {$p_top + 0.7}]
set vss_hi [expr {$n_bottom - 0.7}]
set left   -0.5
set cursor 0.0
set index  0
foreach stage $stages {
    lassign $stage p_w p_nf n_w n_nf
    incr index
    set p_y      [expr {$p_bottom + $p_w / 2.0}]
    set n_y      [expr {$n_top - $n_w / 2.0}]
    set half     [expr {max([strip_x $p_nf], [strip_x $n_nf]) + 0.655}]
    set trunk_x  $cursor
    set column_x [expr {$index == 1 ? $cursor : $trunk_x + $trunk_w + 0.5}]
    set x        [expr {$column_x + $column_w + 0.3 + $half}]
    set out_x    [expr {$x + $half + 0.6}]
    set stacked  [expr {$index == [llength $stages]}]

    device pfet_01v8 pfet MP$index $x $p_y $p_w $p_nf
    device nfet_01v8 nfet MN$index $x $n_y $n_w $n_nf
    device_bars $x $p_y $p_w $p_nf $column_x $out_x $stacked
    device_bars $x $n_y $n_w $n_nf $column_x $out_x $stacked

    # supply columns up to the vdd rail and down to the vss rail
    rect metal4 $column_x [expr {$p_y - $p_w / 2.0}] [expr {$column_x + $column_w}] [expr {$vdd_lo + $rail_w}]
    rect metal4 $column_x [expr {$vss_hi - $rail_w}] [expr {$column_x + $column_w}] [expr {$n_y + $n_w / 2.0}]
    set cursor $out_x

    # First stage: the gates are contacted at their inner ends only and meet in a
    # narrow metal1 riser between the P and the N, with the input pin on it. The
    # divider's gating gate drives in, and every femtofarad there slows its edges.
    if {$index == 1} {
        gate_contacts pfet $x $p_y $p_w $p_nf "" 0.45
        gate_contacts nfet $x $n_y $n_w $n_nf 0.45 ""
        rect metal1 [expr {$x - 0.15}] $n_edge [expr {$x + 0.15}] $p_edge
        set in_pad [list [expr {$x - 0.15}] [expr {$middle - 0.3}] [expr {$x + 0.15}] [expr {$middle + 0.3}]]
        continue
    }

    # Second stage: every finger contacted at both ends. Each contact bar runs on
    # metal1 to the gate trunk and no strap lies over the devices, which keeps
    # the first stage's load light.
    gate_contacts pfet $x $p_y $p_w $p_nf 0.45 0.45
    gate_contacts nfet $x $n_y $n_w $n_nf 0.45 0.45
    set ends [list]
    foreach {kind y w nf} [list pfet $p_y $p_w $p_nf nfet $n_y $n_w $n_nf] {
        set first [expr {[strip_x $nf] - $pitch / 2.0}]
        set m1_lo [dict get $kit $kind m1_lo]
        foreach side {1 -1} {
            set edge [expr {$y + $side * $w / 2.0}]
            set lo   [expr {$edge + $side * $m1_lo}]
            set hi   [expr {$lo + $side * 0.46}]
            rect metal1 $trunk_x $lo [expr {$x - $first + 0.145}] [expr {$edge + $side * 0.45}]
            rect metal1 $trunk_x $lo [expr {$trunk_x + $trunk_w}] $hi
            cuts via1 [expr {$trunk_x + 0.1}] [expr {$lo + $side * 0.1}] \
                      [expr {$trunk_x + $trunk_w - 0.1}] [expr {$hi - $side * 0.1}] 0.26 0.48
            lappend ends $lo $hi
        }
    }
    rect metal2 $trunk_x [tcl::mathfunc::min {*}$ends] [expr {$trunk_x + $trunk_w}] [tcl::mathfunc::max {*}$ends]
    box values [format %.3fum [expr {$trunk_x + $trunk_w / 2.0}]] [format %.3fum $middle] \
               [format %.3fum [expr {$trunk_x + $trunk_w / 2.0}]] [format %.3fum $middle]
    label stage[expr {$index - 1}] c metal2
}

# ---- output trunk, from the N's drain bar to the P's --------------------------------------
set out_x  $cursor
set out_lo [lindex [drain_bar $n_y $n_w] 0]
set out_hi [lindex [drain_bar $p_y $p_w] 1]
bar23 $out_x $out_lo [expr {$out_x + $out_w}] $out_hi

# ---- rails, n-well --------------------------------------------------------------------
set right [expr {$out_x + $out_w + 0.5}]
rect metal4 $left $vdd_lo $right [expr {$vdd_lo + $rail_w}]
rect metal4 $left [expr {$vss_hi - $rail_w}] $right $vss_hi
rect nwell $left [expr {$p_bottom - 1.095}] $right [expr {$p_top + 1.095}]

# ---- ports ------------------------------------------------------------------------------
pin vdd 1 metal4 $left $vdd_lo [expr {$left + 1.0}] [expr {$vdd_lo + $rail_w}]
pin vss 2 metal4 $left [expr {$vss_hi - $rail_w}] [expr {$left + 1.0}] $vss_hi
pin in  3 metal1 {*}$in_pad
pin out 4 metal3 $out_x $out_lo [expr {$out_x + $out_w}] [expr {$out_lo + $out_w}]

# ---- flatten the devices ----------------------------------------------------------------
foreach index {1 2} {
    flatten -doinplace MP$index
    flatten -doinplace MN$index
}

# ---- write ------------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_lodrv
quit -noprompt
