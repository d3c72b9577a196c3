# ----------------------------------------------------------------------------
# aldpole_lodiv.tcl  two latches and four retiming gates
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_lodiv.sch) ----------------------------------------
set length       0.15
set latch_p      8.0          ;# M1 M2 M5 M6 M13 M14 M17 M18
set latch_n      3.0          ;# M3 M4 M7 M8 M15 M16 M19 M20
set keeper_big   {2.4 1.2}    ;# M11 M12, M23 M24
set keeper_small {2.0 1.0}    ;# M9 M10, M21 M22
set gate_clock_p 8.0          ;# clock PMOS of each gate
set gate_data_p  2.0          ;# data PMOS of each gate, a keeper
set gate_n       8.0          ;# clock and data NMOS of each gate

# R1 to R4: res_high_po 1.41 um wide, 395 ohm at tt with the kit's model.
# The kit's contact heads reach 2.08 um beyond the length, and each head's
# metal1 is centred 1.0 um beyond it. At 0.5 um the PCell draws a body of
# 0.34 um, under the 0.35 um of P+poly.1a, so the length is 0.51 um.
set resistor_l    0.51
set resistor_half [expr {$resistor_l / 2.0 + 2.08}]
set resistor_head [expr {$resistor_l / 2.0 + 1.0}]

# ---- floorplan (um) ------------------------------------------------------------
# Every PMOS has its diffusion's lower edge at y = 0 and its gate contact below
# it. Every NMOS stands under a PMOS, with its upper edge at nmos_top and its
# gate contact above it. The channel between the rows holds only the four latch
# outputs on metal2 tracks. A pair of devices with one gate net shares a metal1
# line across the channel, and each drain pair a second line beside it.
#
# The clocks never enter the channel: each clock gate rises on metal2 over its
# own device to a metal3 track over the PMOS row or the NMOS row. ckp and ckn
# swap places between the two rows, so their risers have the same lengths, and
# they join on metal2 at the left edge.
#
# Each gate's resistor stands under its own NMOS pair, so the gates are as
# narrow as their devices and the latch outputs' tracks stay short.
set tracks       {i q ib qb}
set track_top    -0.7
set track_pitch  0.7
set track_w      0.4
set nmos_top     [expr {$track_top - [llength $tracks] * $track_pitch - 0.4}]
set clock_p      {ckp 1.0 ckn 1.7}
set clock_n      [list ckn [expr {$nmos_top - 1.0}] ckp [expr {$nmos_top - 1.7}]]
set clock_x      {ckp 0.35 ckn 0.95}
set well_tap_y   8.85

# The resistor's poly keeps 0.74 um from the N+ diffusion above it (rpm.3 with
# nsd.5a), and its centre stands 0.72 um right of the data NMOS, so that the
# upper head reaches under the clock NMOS's drain strip and the data NMOS's
# source strip passes the heads on the left.
set resistor_gap 0.74
set resistor_x   0.72
set resistor_y   [expr {$nmos_top - $gate_n - $resistor_gap - $resistor_half}]
set sub_tap_y    [expr {$resistor_y - $resistor_half - 0.75}]
set bottom_y     [expr {$sub_tap_y - 0.65}]

# Columns, left to right: each column's first device pair at x, the clock pair
# 1.1 um to its right, its drain line 0.5 um beyond that.
set first_x      1.9
set gate_step    2.25
set inverter_step 2.25
set keeper_step  1.2
set pair_step    1.1
set drain_step   0.5

# kit drawing of an nf = 1 device: strips at +-0.22, gate contact 0.205 to
# 0.435 below a PMOS and 0.16 to 0.39 above an NMOS
set strip        0.22
set strip_half   0.115
set wire_half    0.16

# ---- helpers ---------------------------------------------------------------------
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc track_y {net} {
    global tracks track_top track_pitch track_w
    return [expr {$track_top - $track_w / 2.0 - [lsearch $tracks $net] * $track_pitch}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

set devices {}
set landings {}

# a device placed so that its diffusion meets its row's edge
proc device {name model w x} {
    global length nmos_top devices
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $length
    dict set p nf 1
    dict set p guard 0
    if {[string match pfet* $model]} {
        dict set p topc 0
        dict set p botc 1
        set y [expr {$w / 2.0 - 0.18}]
    } else {
        dict set p topc 1
        dict set p botc 0
        set y [expr {$nmos_top - $w / 2.0 + 0.155}]
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$p]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
    lappend devices $name
}

# the via of a vertical line on its track
proc land {x net} {
    global landings
    via1 $x [track_y $net]
    dict lappend landings $net $x
}

# one gate net for the PMOS and the NMOS at x: a line between their contacts
proc gate_pair {x net} {
    global wire_half nmos_top
    rect metal1 [expr {$x - $wire_half}] [expr {$nmos_top + 0.16}] [expr {$x + $wire_half}] -0.205
    land $x $net
}

# clock gates at x: metal2 up over the PMOS and down over the NMOS
proc clock_pair {x pclock nclock} {
    global wire_half nmos_top clock_p clock_n
    set y [dict get $clock_p $pclock]
    rect metal1 [expr {$x - $wire_half}] -0.48 [expr {$x + $wire_half}] -0.16
    via1 $x -0.32
    rect metal2 [expr {$x - 0.2}] -0.48 [expr {$x + 0.2}] $y
    via2 $x $y

    set y [dict get $clock_n $nclock]
    set contact [expr {$nmos_top + 0.32}]
    rect metal1 [expr {$x - $wire_half}] [expr {$contact - 0.16}] [expr {$x + $wire_half}] [expr {$contact + 0.16}]
    via1 $x $contact
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$contact + 0.16}]
    via2 $x $y
}

# right-hand drain strips of the pair at x carried to a line at x_line, clear
# of the gate contact; with a net the line crosses the channel to its track
proc drain_pair {x x_line {net ""}} {
    global strip strip_half wire_half nmos_top
    set strip_x [expr {$x + $strip}]
    rect metal1 [expr {$strip_x - $strip_half}] 0 [expr {$x_line + $wire_half}] 0.23
    if {$net eq ""} return
    rect metal1 [expr {$strip_x - $strip_half}] [expr {$nmos_top - 0.23}] [expr {$x_line + $wire_half}] $nmos_top
    rect metal1 [expr {$x_line - $wire_half}] [expr {$nmos_top - 0.23}] [expr {$x_line + $wire_half}] 0.23
    land $x_line $net
}

# a strip carried vertically (to a rail), and a bar joining two strips
proc strip_to {strip_x y1 y2} {
    global strip_half
    rect metal1 [expr {$strip_x - $strip_half}] $y1 [expr {$strip_x + $strip_half}] $y2
}

proc bar {x1 x2 y1 y2} {
    global strip_half
    rect metal1 [expr {$x1 - $strip_half}] $y1 [expr {$x2 + $strip_half}] $y2
}

# ---- stages ----------------------------------------------------------------------
# Clocked inverter: data PMOS at vdd over data NMOS at vss, clock PMOS over
# clock NMOS, both at the output.
proc clocked_inverter {name x data out pclock nclock} {
    global latch_p latch_n strip nmos_top well_tap_y sub_tap_y pair_step drain_step
    set xc [expr {$x + $pair_step}]
    device ${name}_pd pfet_01v8 $latch_p $x
    device ${name}_pc pfet_01v8 $latch_p $xc
    device ${name}_nd nfet_01v8 $latch_n $x
    device ${name}_nc nfet_01v8 $latch_n $xc

    strip_to [expr {$x - $strip}] $latch_p $well_tap_y
    bar [expr {$x + $strip}] [expr {$xc - $strip}] [expr {$latch_p - 0.23}] $latch_p
    set n_bottom [expr {$nmos_top - $latch_n}]
    strip_to [expr {$x - $strip}] $sub_tap_y $n_bottom
    bar [expr {$x + $strip}] [expr {$xc - $strip}] $n_bottom [expr {$n_bottom + 0.23}]

    gate_pair $x $data
    clock_pair $xc $pclock $nclock
    drain_pair $xc [expr {$xc + $drain_step}] $out
}

proc inverter {name x sizes in out} {
    global strip nmos_top well_tap_y sub_tap_y drain_step
    lassign $sizes wp wn
    device ${name}_p pfet_01v8 $wp $x
    device ${name}_n nfet_01v8 $wn $x
    strip_to [expr {$x - $strip}] $wp $well_tap_y
    strip_to [expr {$x - $strip}] $sub_tap_y [expr {$nmos_top - $wn}]
    gate_pair $x $in
    drain_pair $x [expr {$x + $drain_step}] $out
}

# A latch: outputs a and b from inputs in_a and in_b; the wider keeper drives
# b. The keepers stand between the two clocked inverters, which keeps every
# latch output's track short. Both latches are drawn by this one procedure.
proc latch {name x out_a out_b in_a in_b pclock nclock} {
    global inverter_step keeper_step keeper_big keeper_small
    clocked_inverter ${name}_a $x $in_a $out_a $pclock $nclock
    set x [expr {$x + $inverter_step}]
    inverter ${name}_kb $x $keeper_big $out_a $out_b
    set x [expr {$x + $keeper_step}]
    inverter ${name}_ka $x $keeper_small $out_b $out_a
    set x [expr {$x + $keeper_step}]
    clocked_inverter ${name}_b $x $in_b $out_b $pclock $nclock
    return [expr {$x + $inverter_step}]
}

# Retiming gate, pb = nand(data, clock). The PMOS share pb between them on a
# bar at their lower edge, and a metal1 line takes it down the channel to
# metal2, which runs over the NMOS to the resistor's lower head and on to the
# cell's lower edge. The NMOS stack runs from vss through the data NMOS and
# the clock NMOS, whose drain strip reaches down to the resistor's upper head.
proc gate {name x data clock} {
    global gate_clock_p gate_data_p gate_n strip nmos_top well_tap_y sub_tap_y
    global pair_step wire_half bottom_y devices resistor_l resistor_x resistor_y resistor_head
    set xc [expr {$x + $pair_step}]
    set xr [expr {$x + $resistor_x}]
    device ${name}_pd pfet_01v8 $gate_data_p $x
    device ${name}_pc pfet_01v8 $gate_clock_p $xc
    device ${name}_nd nfet_01v8 $gate_n $x
    device ${name}_nc nfet_01v8 $gate_n $xc

    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $resistor_l
    dict set p guard 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 {*}$p]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $xr] [u $resistor_y]
    identify ${name}_r
    lappend devices ${name}_r

    gate_pair $x $data
    clock_pair $xc $clock $clock

    # pull-up: sources at vdd outside, pb between the pair
    strip_to [expr {$x - $strip}] $gate_data_p $well_tap_y
    strip_to [expr {$xc + $strip}] $gate_clock_p $well_tap_y
    bar [expr {$x + $strip}] [expr {$xc - $strip}] 0 0.23
    set pb_x [expr {$x + $pair_step / 2.0}]
    set pb_y [expr {$nmos_top + 0.33}]
    rect metal1 [expr {$pb_x - $wire_half}] [expr {$pb_y - 0.16}] [expr {$pb_x + $wire_half}] 0.23
    via1 $pb_x $pb_y
    rect metal2 [expr {$pb_x - 0.2}] $bottom_y [expr {$pb_x + 0.2}] [expr {$pb_y + 0.2}]
    via1 $pb_x [expr {$resistor_y - $resistor_head}]

    # pull-down: vss outside, the stack node between the pair, drain to the resistor
    set n_bottom [expr {$nmos_top - $gate_n}]
    strip_to [expr {$x - $strip}] $sub_tap_y $n_bottom
    bar [expr {$x + $strip}] [expr {$xc - $strip}] $n_bottom [expr {$n_bottom + 0.23}]
    strip_to [expr {$xc + $strip}] [expr {$resistor_y + $resistor_head}] $n_bottom
    return $pb_x
}

# ---- cell --------------------------------------------------------------------------
# An old cell in build/layout would be loaded and drawn over: start empty.
file delete -force aldpole_lodiv.mag
drc off
snap internal
load aldpole_lodiv
cellname delete (UNNAMED)

# The gates flank the latches, each next to the latch whose output it
# gates: pb1 = nand(i, ckn) and pb0 = nand(qb, ckp) on the left, pb3 =
# nand(ib, ckn) and pb2 = nand(q, ckp) on the right. The master is transparent
# while ckp is high, the slave while ckn is high.
set x $first_x
set pb_x {}
foreach {pb data clock} {pb1 i ckn pb0 qb ckp} {
    lappend pb_x $pb [gate $pb $x $data $clock]
    set x [expr {$x + $gate_step}]
}
set x [latch master $x ib i qb q ckn ckp]
set x [latch slave  $x qb q i ib ckp ckn]
foreach {pb data clock} {pb3 ib ckn pb2 q ckp} {
    lappend pb_x $pb [gate $pb $x $data $clock]
    set x [expr {$x + $gate_step}]
}
set right_x [expr {$x - $gate_step + $pair_step + 1.0}]

# ---- latch outputs -----------------------------------------------------------------
# Every track is as long as the longest, so the four outputs carry equal wire.
set span 0
foreach net $tracks {
    set xs [lsort -real [dict get $landings $net]]
    dict set ends $net [list [lindex $xs 0] [lindex $xs end]]
    set span [expr {max($span, [lindex $xs end] - [lindex $xs 0])}]
}
foreach net $tracks {
    lassign [dict get $ends $net] left right
    set extra [expr {($span - ($right - $left)) / 2.0}]
    set left [expr {max($left - $extra, 1.6)}]
    set right [expr {$left + $span}]
    set y [track_y $net]
    rect metal2 [expr {$left - 0.2}] [expr {$y - $track_w / 2.0}] [expr {$right + 0.2}] [expr {$y + $track_w / 2.0}]
    dict set ends $net [list $left $right]
}

# ---- clocks ------------------------------------------------------------------------
foreach net {ckp ckn} {
    set x [dict get $clock_x $net]
    set y_p [dict get $clock_p $net]
    set y_n [dict get $clock_n $net]
    rect metal3 [expr {$x - 0.2}] [expr {$y_p - 0.2}] $right_x [expr {$y_p + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y_n - 0.2}] $right_x [expr {$y_n + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y_n - 0.2}] [expr {$x + 0.2}] [expr {$y_p + 0.2}]
    via2 $x $y_p
    via2 $x $y_n
}

# ---- well, taps and rails --------------------------------------------------------
rect nwell -0.3 -0.5 [expr {$right_x + 0.3}] [expr {$well_tap_y + 0.55}]

proc tap_rail {diffusion contact y x1 x2} {
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect $contact   [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect locali     [expr {$x1 + 0.24}] [expr {$y - 0.085}] [expr {$x2 - 0.24}] [expr {$y + 0.085}]
    rect mcon       [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect metal1     $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
tap_rail nsd nsc $well_tap_y 0 $right_x
tap_rail psd psc $sub_tap_y 0 $right_x

# ---- ports and probed nets -----------------------------------------------------------
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

pin vdd 1 metal1 0 [expr {$well_tap_y - 0.3}] 0.6 [expr {$well_tap_y + 0.3}]
pin vss 2 metal1 0 [expr {$sub_tap_y - 0.3}] 0.6 [expr {$sub_tap_y + 0.3}]
set index 3
foreach net {ckp ckn} {
    set x [dict get $clock_x $net]
    set y [expr {([dict get $clock_p $net] + [dict get $clock_n $net]) / 2.0}]
    pin $net $index metal2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    incr index
}
foreach pb {pb0 pb1 pb2 pb3} {
    set x [dict get $pb_x $pb]
    pin $pb $index metal2 [expr {$x - 0.2}] $bottom_y [expr {$x + 0.2}] [expr {$bottom_y + 0.4}]
    incr index
}

# bench lodiv_start forces these with .ic and bench lodiv probes i and q
foreach net $tracks {
    set x [lindex [dict get $ends $net] 0]
    set y [track_y $net]
    pin $net 0 metal2 [expr {$x - 0.2}] [expr {$y - $track_w / 2.0}] [expr {$x + 0.4}] [expr {$y + $track_w / 2.0}]
}

# ---- flatten the devices ---------------------------------------------------------------
# Repeated instances of one device cell would give their junction areas to
# the first instance only (doc/notes/layout-aldpole_mixer-flat-extraction.md).
foreach name $devices {
    flatten -doinplace $name
}

# ---- write -------------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_lodiv
quit -noprompt
