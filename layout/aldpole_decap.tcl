# ----------------------------------------------------------------------------
# aldpole_decap.tcl  damped MOS decoupling field of the LO supply
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_decap.sch) ----------------------------------------------
# Rows of nfet_01v8 capacitors, gate on top, channel and substrate on vsslo.
set finger_w   10.0
set finger_l   2.0
set row_nf     128
set bulk_rows  12
set damp_rows  12
set res_count  14
set res_w      19.0
set res_l      12.0

# the kit's finger pitch at this length, and its device's half height
set pitch      2.29
set half_h     5.44

# ---- floorplan ------------------------------------------------------------------
# Bulk rows at the bottom, damped rows above them, the damping resistors above
# those. Metal3 straps run up the field: vsslo straps over every row's metal2
# plate, vddlo straps to the bulk rows' gate bars and the resistors' upper
# collector, damp straps from the resistors' lower collector down to the damped
# rows' gate bars. Metal4 stripes across the field, vddlo and vsslo in turn,
# join the straps of their net, and metal5 buses up the field join the stripes.
# The ports sit on the two middle buses at the field's centre.
set row_pitch    11.2
set pair_gap     1.4
set outer_bar    0.6
set plate_half   4.7
set bar_in       5.16
set strap_w      3.0
set strap_period 36.0
set stripe_pitch 12.0
set bus_w        12.0
set bus_count    6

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

# metal1 up to metal3 over a region: via1, metal2, via2
proc stack13 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    cuts via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}] 0.26 0.52
    cuts via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.28 0.56
}

proc via23 {x1 y1 x2 y2} {
    cuts via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.28 0.56
}

proc via34 {x1 y1 x2 y2} {
    cuts via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.32 0.64
}

# ---- cell ------------------------------------------------------------------------
if {[file exists aldpole_decap.mag]} {file delete aldpole_decap.mag}
load aldpole_decap
cellname delete (UNNAMED)
drc off

set devices {}
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w $finger_w
dict set p l $finger_l
dict set p nf $row_nf
dict set p guard 0
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$p]

set p [sky130::sky130_fd_pr__res_generic_po_defaults]
dict set p w $res_w
dict set p l $res_l
dict set p guard 0
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po {*}$p]

proc place {cell name x y} {
    global devices
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    lappend devices $name
}

# ---- rows ------------------------------------------------------------------------
set half_w [expr {$row_nf * $pitch / 2.0}]
set rows {}
set taps {}
set y 0.0
foreach net {vddlo damp} count [list $bulk_rows $damp_rows] {
    for {set k 0} {$k < $count} {incr k 2} {
        lappend rows [list $y $net] [list [expr {$y + $row_pitch}] $net]
        set y [expr {$y + 2 * $row_pitch + $pair_gap}]
        lappend taps [expr {$y - $row_pitch / 2.0 - $pair_gap / 2.0}]
    }
}
set index 0
foreach row $rows {
    lassign $row y net
    place $capacitor C$index 0 $y
    incr index

    # vsslo plate over the strips, via1 on every strip
    rect metal2 [expr {-$half_w - 0.2}] [expr {$y - $plate_half}] [expr {$half_w + 0.2}] [expr {$y + $plate_half}]
    for {set strip 0} {$strip <= $row_nf} {incr strip} {
        set c [expr {-$half_w + $strip * $pitch}]
        rect metal1 [expr {$c - 0.145}] [expr {$y - $plate_half + 0.1}] [expr {$c + 0.145}] [expr {$y + $plate_half - 0.1}]
        rect via1 [expr {$c - 0.13}] [expr {$y - $plate_half + 0.13}] [expr {$c + 0.13}] [expr {$y + $plate_half - 0.13}]
    }
}

# ---- gate bars and substrate taps ------------------------------------------------
# The two rows of a pair face each other across one metal1 bar; their outer
# gate contacts get a bar each. Above each pair runs a p+ tap stripe into the
# ring, so that no n-diffusion lies more than 15 um from a tap (LU.2).
set bars {}
for {set k 0} {$k < [llength $rows]} {incr k 2} {
    lassign [lindex $rows $k] lower net
    set upper [lindex $rows $k+1 0]
    lappend bars [list $net [expr {$lower - $bar_in - $outer_bar}] [expr {$lower - $bar_in}]]
    lappend bars [list $net [expr {$lower + $bar_in}] [expr {$upper - $bar_in}]]
    lappend bars [list $net [expr {$upper + $bar_in}] [expr {$upper + $bar_in + $outer_bar}]]
}
foreach bar $bars {
    lassign $bar net lo hi
    rect metal1 [expr {-$half_w + 0.1}] $lo [expr {$half_w - 0.1}] $hi
}

# ---- straps ---------------------------------------------------------------------
# Each period holds a vsslo strap, a vddlo strap, a vsslo strap and a damp strap.
set field_lo [expr {[lindex $rows 0 0] - $half_h - 1.0}]
set field_hi [expr {[lindex $rows end 0] + $half_h + 1.0}]
set res_y    [expr {$field_hi + 3.2 + $res_l / 2.0 + 2.15}]
set res_top  [expr {$res_y + $res_l / 2.0 + 2.15}]

set straps {}
set quarter [expr {$strap_period / 4.0}]
set periods [expr {int(2.0 * $half_w / $strap_period)}]
set x0 [expr {-$periods * $strap_period / 2.0 + $quarter / 2.0}]
for {set k 0} {$k < $periods} {incr k} {
    foreach net {vsslo vddlo vsslo damp} j {0 1 2 3} {
        lappend straps [list $net [expr {$x0 + ($k * 4 + $j) * $quarter}]]
    }
}

# the heads' metal1 reaches 0.055 to 2.1 um beyond the body
set damp_lo   [expr {[lindex $rows $bulk_rows 0] - $half_h - 0.5}]
set damp_head [list [expr {$res_y - $res_l / 2.0 - 2.05}] [expr {$res_y - $res_l / 2.0 - 0.1}]]
set vdd_head  [list [expr {$res_y + $res_l / 2.0 + 0.1}] [expr {$res_y + $res_l / 2.0 + 2.05}]]
foreach strap $straps {
    lassign $strap net x
    set x1 [expr {$x - $strap_w / 2.0}]
    set x2 [expr {$x + $strap_w / 2.0}]
    switch $net {
        vsslo {
            rect metal3 $x1 [expr {$field_lo - 2.5}] $x2 $field_hi
            foreach row $rows {
                set y [lindex $row 0]
                via23 $x1 [expr {$y - $plate_half}] $x2 [expr {$y + $plate_half}]
            }
        }
        vddlo {
            rect metal3 $x1 $field_lo $x2 [lindex $vdd_head 1]
            foreach bar $bars {
                lassign $bar bar_net lo hi
                if {$bar_net eq "vddlo"} {stack13 $x1 $lo $x2 $hi}
            }
            via23 $x1 [lindex $vdd_head 0] $x2 [lindex $vdd_head 1]
        }
        damp {
            rect metal3 $x1 $damp_lo $x2 [expr {$res_y - 0.3}]
            via23 $x1 [lindex $damp_head 0] $x2 [lindex $damp_head 1]
            via34 $x1 [lindex $damp_head 0] $x2 [expr {$res_y - 0.3}]
            foreach bar $bars {
                lassign $bar bar_net lo hi
                if {$bar_net eq "damp"} {stack13 $x1 $lo $x2 $hi}
            }
        }
    }
}

# ---- damping resistors ---------------------------------------------------------------
# Each head's metal1 is joined along the row by a metal2 collector: damp below,
# vddlo above. The vddlo collector takes the vddlo straps, the damp collector
# the damp straps.
set res_pitch [expr {$res_w + 1.5}]
set res_x0 [expr {-($res_count - 1) * $res_pitch / 2.0}]
for {set k 0} {$k < $res_count} {incr k} {
    set x [expr {$res_x0 + $k * $res_pitch}]
    place $resistor R$k $x $res_y
    foreach head [list $damp_head $vdd_head] {
        lassign $head lo hi
        cuts via1 [expr {$x - $res_w / 2.0 + 0.1}] [expr {$lo + 0.1}] [expr {$x + $res_w / 2.0 - 0.1}] [expr {$hi - 0.1}] 0.26 0.52
    }
}
set res_left  [expr {$res_x0 - $res_w / 2.0}]
set res_right [expr {-$res_x0 + $res_w / 2.0}]
foreach head [list $damp_head $vdd_head] {
    lassign $head lo hi
    rect metal2 [expr {min($res_left, -$half_w)}] $lo [expr {max($res_right, $half_w)}] $hi
}

# A metal4 plate over the resistors' lower half doubles the damp collector. The
# collector alone, 2 um of metal2 along 290 um, put 2.1 ohm between its end and
# the damped gates.
rect metal4 [expr {min($res_left, -$half_w)}] [lindex $damp_head 0] [expr {max($res_right, $half_w)}] [expr {$res_y - 0.3}]

# ---- substrate ring ----------------------------------------------------------------------
# A p+ ring round the field, tied to vsslo along its bottom under every vsslo strap.
set ring_x [expr {max($half_w, $res_right) + 1.5}]
set ring_lo [expr {$field_lo - 1.2}]
set ring_hi [expr {$res_top + 0.8}]
foreach {x1 y1 x2 y2} [list -$ring_x $ring_lo $ring_x $ring_lo  -$ring_x $ring_hi $ring_x $ring_hi \
                           -$ring_x $ring_lo -$ring_x $ring_hi  $ring_x $ring_lo $ring_x $ring_hi] {
    rect psd    [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psc    [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
}
foreach y $taps {
    rect psd    [expr {-$ring_x}] [expr {$y - 0.205}] $ring_x [expr {$y + 0.205}]
    rect psc    [expr {-$ring_x}] [expr {$y - 0.085}] $ring_x [expr {$y + 0.085}]
    rect locali [expr {-$ring_x}] [expr {$y - 0.085}] $ring_x [expr {$y + 0.085}]
}
foreach strap $straps {
    lassign $strap net x
    if {$net ne "vsslo"} continue
    cuts mcon [expr {$x - 1.2}] [expr {$ring_lo - 0.085}] [expr {$x + 1.2}] [expr {$ring_lo + 0.085}] 0.17 0.36
    stack13 [expr {$x - 1.3}] [expr {$ring_lo - 0.3}] [expr {$x + 1.3}] [expr {$ring_lo + 0.3}]
}

# ---- stripes, buses and ports ------------------------------------------------------------
set left  [expr {-$ring_x - 0.5}]
set right [expr {$ring_x + 0.5}]
set stripes {}
set k 0
for {set y $field_lo} {$y + $stripe_pitch - 0.6 <= $field_hi} {set y [expr {$y + $stripe_pitch}]} {
    set net [expr {$k % 2 ? "vddlo" : "vsslo"}]
    set y2 [expr {$y + $stripe_pitch - 0.6}]
    rect metal4 $left $y $right $y2
    lappend stripes [list $net $y $y2]
    foreach strap $straps {
        lassign $strap strap_net x
        if {$strap_net eq $net} {
            via34 [expr {$x - $strap_w / 2.0}] $y [expr {$x + $strap_w / 2.0}] $y2
        }
    }
    incr k
}

set bus_step [expr {($right - $left) / $bus_count}]
set middle_y [expr {($field_lo + $field_hi) / 2.0}]
for {set k 0} {$k < $bus_count} {incr k} {
    set net [expr {$k % 2 ? "vsslo" : "vddlo"}]
    set x [expr {$left + ($k + 0.5) * $bus_step}]
    set x1 [expr {$x - $bus_w / 2.0}]
    set x2 [expr {$x + $bus_w / 2.0}]
    rect metal5 $x1 $field_lo $x2 [lindex $stripes end 2]
    foreach stripe $stripes {
        lassign $stripe stripe_net y1 y2
        if {$stripe_net eq $net} {
            cuts via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}] 1.18 1.6
        }
    }
    if {$k == $bus_count / 2 - 1 || $k == $bus_count / 2} {
        pin $net [expr {$net eq "vddlo" ? 1 : 2}] metal5 $x1 [expr {$middle_y - 2.0}] $x2 [expr {$middle_y + 2.0}]
    }
}

# the damped rows' gate net, named for LVS and for its lumped resistance
set damp_y [expr {([lindex $damp_head 0] + $res_y) / 2.0}]
box values 0 [format %.3fum $damp_y] 0 [format %.3fum $damp_y]
label damp c metal4

# ---- flatten the devices ----------------------------------------------------------------
foreach name $devices {
    flatten -doinplace $name
}

# ---- write ------------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_decap
quit -noprompt
