# ----------------------------------------------------------------------------
# aldpole_mixer.tcl  eight-switch passive mixer on an rf spine
# ----------------------------------------------------------------------------

# ---- switch size (design/aldpole_mixer.sch) ----------------------------------
set finger_width 10.0
set fingers      20
set length       0.15

# ---- the kit's drawing of one switch -----------------------------------------
# Offsets of the kit's nfet layout from its centre. Below L = 0.185 the kit
# stretches the finger pitch to that length.
set pitch    [expr {max($length, 0.185) + 0.295}]
set strip_x  [expr {$fingers * $pitch / 2.0}]
set half_w   [expr {$finger_width / 2.0}]
set guard_x  [expr {$strip_x + 0.655}]
set guard_in [expr {$strip_x + 0.485}]
set well_x   [expr {$strip_x + 0.835}]
set well_y   [expr {$half_w + 1.05}]
set head_x   [expr {$strip_x - $pitch / 2.0 + 0.165}]

# ---- floorplan ------------------------------------------------------------------
# Rows A to D from the top, I switches left of the spine and Q switches right,
# every instance unrotated. A row holds the same rf net on both sides.
set spine    7.0
set divider  1.4
set row      [expr {2 * $well_y + $divider}]
set centre_x [expr {$spine + $well_x}]
set rows     [list [expr {1.5 * $row}] [expr {0.5 * $row}] \
                   [expr {-0.5 * $row}] [expr {-1.5 * $row}]]

# row: rf net, I switch, its lo and bb, Q switch, its lo and bb
set switches {
    {rfp M1 lo0 bbip M5 lo1 bbqp}
    {rfn M4 lo2 bbip M8 lo3 bbqp}
    {rfp M3 lo2 bbin M7 lo3 bbqn}
    {rfn M2 lo0 bbin M6 lo1 bbqn}
}

# comb of bars over the source and drain strips, bb and rf alternating
set bars     9
set bar_span [expr {2 * $half_w - 0.5}]
set bar_step [expr {$bar_span / $bars}]
set bar_w    [expr {$bar_step - 0.3}]

# wells and rings, measured out from the switch wells
set ring_in   [expr {$centre_x + $well_x}]
set ring_out  [expr {$ring_in + 1.5}]
set top_in    [expr {[lindex $rows 0] + $well_y}]
set top_out   [expr {$top_in + 1.5}]
set dnwell_x  [expr {$ring_in + 1.05}]
set dnwell_y  [expr {$top_in + 1.05}]
set sub_x     [expr {$ring_out + 0.33}]
set sub_y     [expr {$top_out + 0.33}]

# outer channel: bb collectors, then the lo lines
set collect_in  [expr {$ring_in + 0.33}]
set collect_out [expr {$collect_in + 2.4}]
set lo_inner    [expr {$collect_out + 0.5}]
set lo_outer    [expr {$lo_inner + 1.5}]
set edge_x      [expr {$lo_outer + 1.5}]
set edge_y      [expr {$sub_y + 0.91}]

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

# both signs of x for a mirrored shape
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# ---- cell ------------------------------------------------------------------------
if {[file exists aldpole_mixer.mag]} {file delete aldpole_mixer.mag}
load aldpole_mixer
cellname delete (UNNAMED)
drc off

set device [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set device w        $finger_width
dict set device l        $length
dict set device nf       $fingers
dict set device viagate  100
dict set device full_metal 1

# ---- one switch: device, gates from both ends, comb, body tie ------------------------
# outward is -1 on the I side and +1 on the Q side
proc draw_switch {name x y outward lo_x} {
    global device fingers pitch strip_x half_w guard_x guard_in head_x
    global bars bar_span bar_step bar_w collect_in collect_out

    set fixed_x [expr {$strip_x + 0.57}]
    set fixed_y [expr {$half_w + 0.785}]
    box values [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]] \
               [format %.3fum [expr {$x - $fixed_x}]] [format %.3fum [expr {$y - $fixed_y}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name {*}$device

    # The kit contacts each L = 0.15 finger at one end only, alternating top and
    # bottom. A poly bar across each end ties every finger at both ends, and a
    # metal1 bar joins the contacts, which cuts the gate resistance by four.
    foreach side {1 -1} {
        set poly_near [expr {$y + $side * ($half_w + 0.11)}]
        set poly_far  [expr {$y + $side * ($half_w + 0.44)}]
        rect poly [expr {$x - $head_x}] $poly_near [expr {$x + $head_x}] $poly_far

        set gate_y [expr {$y + $side * ($half_w + 0.275)}]
        rect metal1 [expr {$x - $outward * ($head_x - 0.02)}] [expr {$gate_y - 0.115}] \
                    [expr {$lo_x + $outward * 0.2}] [expr {$gate_y + 0.115}]
        rect metal1 [expr {$lo_x - 0.2}] [expr {$gate_y - 0.13}] [expr {$lo_x + 0.2}] [expr {$gate_y + 0.13}]
        rect via1   [expr {$lo_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$lo_x + 0.13}] [expr {$gate_y + 0.13}]
        rect metal2 [expr {$lo_x - 0.2}] [expr {$gate_y - 0.16}] [expr {$lo_x + 0.2}] [expr {$gate_y + 0.16}]
        rect via2   [expr {$lo_x - 0.14}] [expr {$gate_y - 0.14}] [expr {$lo_x + 0.14}] [expr {$gate_y + 0.14}]
    }

    # Strips alternate bb (even, 11 with both ends) and rf (odd, 10), so the rf
    # port sees the smaller drain area. Each bar is metal2 and metal3 joined by
    # via2 along its length: rf bars run on across the spine into the row's
    # strap, bb bars out into the collector.
    for {set bar 0} {$bar < $bars} {incr bar} {
        set bar_y [expr {$y - $bar_span / 2.0 + ($bar + 0.5) * $bar_step}]
        set bar_lo [expr {$bar_y - $bar_w / 2.0}]
        set bar_hi [expr {$bar_y + $bar_w / 2.0}]
        set rf_bar [expr {$bar % 2}]

        if {$rf_bar} {
            set out_end [expr {$x + $outward * ($strip_x - $pitch + 0.2)}]
            set in_end  0.0
        } else {
            set out_end [expr {$outward * ($collect_out - 0.1)}]
            set in_end  [expr {$x - $outward * ($strip_x + 0.2)}]

            # body tie: outer guard-ring segment up to the bb bar
            set tie_x [expr {$x + $outward * ($guard_in + $guard_x) / 2.0}]
            rect metal1 [expr {$tie_x - 0.15}] $bar_lo [expr {$tie_x + 0.15}] $bar_hi
            rect mcon   [expr {$tie_x - 0.085}] [expr {$bar_lo + 0.06}] [expr {$tie_x + 0.085}] [expr {$bar_hi - 0.06}]
            rect via1   [expr {$tie_x - 0.13}] [expr {$bar_lo + 0.03}] [expr {$tie_x + 0.13}] [expr {$bar_hi - 0.03}]
        }
        rect metal2 $out_end $bar_lo $in_end $bar_hi
        rect metal3 $out_end $bar_lo $in_end $bar_hi
        rect via2 [expr {$out_end - $outward * 0.1}] [expr {$bar_lo + 0.05}] \
                  [expr {$in_end + $outward * 0.1}] [expr {$bar_hi - 0.05}]

        for {set strip 0} {$strip <= $fingers} {incr strip} {
            if {($strip % 2) != $rf_bar} continue
            set strip_c [expr {$x - $strip_x + $strip * $pitch}]
            rect via1 [expr {$strip_c - 0.13}] [expr {$bar_lo + 0.03}] [expr {$strip_c + 0.13}] [expr {$bar_hi - 0.03}]
        }
    }
}

# ---- switches -----------------------------------------------------------------------
foreach y $rows entry $switches {
    lassign $entry rf i_name i_lo i_bb q_name q_lo q_bb
    set lo_x [expr {($i_lo eq "lo0") ? ($lo_inner + 0.5) : ($lo_outer + 0.5)}]
    draw_switch $i_name [expr {-$centre_x}] $y -1 [expr {-$lo_x}]
    draw_switch $q_name $centre_x $y 1 $lo_x

    # rf strap across the spine under the row's via stacks
    rect metal3 [expr {-$spine + 0.1}] [expr {$y - $bar_span / 2.0 - 0.15}] \
                [expr {$spine - 0.1}] [expr {$y + $bar_span / 2.0 + 0.15}]
}

# ---- spine ----------------------------------------------------------------------------
# Each net's label sits halfway between its two rows, so every switch has one row
# pitch of spine to its port. rfp runs on metal5 at the centre from rows A and C;
# rfn runs on two metal5 strips beside it from rows B and D, bridged below row C.
# The stacks sit in the upper and lower halves of the straps to leave room for
# the bridge.
lassign $rows row_a row_b row_c row_d
set rfp_at [list [expr {$row_a + 2.5}] [expr {$row_c + 2.5}]]
set rfn_at [list [expr {$row_b - 2.42}] [expr {$row_d - 2.42}]]

foreach y $rfp_at {
    rect metal4 -1.7 [expr {$y - 2.4}] 1.7 [expr {$y + 2.4}]
    rect via3   -1.6 [expr {$y - 2.3}] 1.6 [expr {$y + 2.3}]
    rect via4   -1.5 [expr {$y - 2.2}] 1.5 [expr {$y + 2.2}]
}
rect metal5 -1.9 [expr {[lindex $rfp_at 1] - 2.4}] 1.9 [expr {[lindex $rfp_at 0] + 2.4}]

foreach y $rfn_at {
    mirrored metal4 3.6 [expr {$y - 2.4}] 6.8 [expr {$y + 2.4}]
    mirrored via3   3.7 [expr {$y - 2.3}] 6.7 [expr {$y + 2.3}]
    mirrored via4   3.7 [expr {$y - 2.2}] 6.7 [expr {$y + 2.2}]
}
set bridge_y [expr {$row_c - 2.42}]
mirrored metal5 3.6 [expr {[lindex $rfn_at 1] - 2.4}] 6.8 [expr {[lindex $rfn_at 0] + 2.4}]
rect metal5 -6.8 [expr {$bridge_y - 0.8}] 6.8 [expr {$bridge_y + 0.8}]

# ---- bb collectors and exits ----------------------------------------------------------
foreach {upper lower} [list $row_a $row_b $row_c $row_d] {
    set y_hi [expr {$upper + $bar_span / 2.0}]
    set y_lo [expr {$lower - $bar_span / 2.0}]
    mirrored metal3 $collect_in $y_lo $collect_out $y_hi
    mirrored via3 [expr {$collect_in + 0.1}] [expr {$y_lo + 0.1}] [expr {$collect_out - 0.1}] [expr {$y_hi - 0.1}]
    mirrored metal4 $collect_in $y_lo $collect_out $y_hi
    set exit_y [expr {($upper + $lower) / 2.0}]
    mirrored metal4 $collect_out [expr {$exit_y - 1.4}] $edge_x [expr {$exit_y + 1.4}]
}

# ---- lo lines, down to the driver side ------------------------------------------------
set lo_top [expr {$row_a + $half_w + 0.6}]
mirrored metal3 $lo_inner $lo_top [expr {$lo_inner + 1.0}] [expr {-$edge_y}]
mirrored metal3 $lo_outer $lo_top [expr {$lo_outer + 1.0}] [expr {-$edge_y}]

# ---- deep n-well, n-well ring and dividers, p-wells -----------------------------------
rect dnwell [expr {-$dnwell_x}] [expr {-$dnwell_y}] $dnwell_x $dnwell_y
rect nwell [expr {-$ring_out}] [expr {-$top_out}] $ring_out [expr {-$top_in}]
rect nwell [expr {-$ring_out}] $top_in $ring_out $top_out
mirrored nwell $ring_in [expr {-$top_in}] $ring_out $top_in
rect nwell [expr {-$spine}] [expr {-$top_in}] $spine $top_in
mirrored nwell $spine [expr {-$divider / 2.0}] $ring_in [expr {$divider / 2.0}]
mirrored pwell $spine [expr {$divider / 2.0}] $ring_in $top_in
mirrored pwell $spine [expr {-$divider / 2.0}] $ring_in [expr {-$top_in}]

# tap rings: n+ on the n-well ring (vdd), p+ on the substrate outside (vss)
proc tap_ring {diffusion contact x y} {
    foreach {x1 y1 x2 y2} [list -$x -$y $x -$y  -$x $y $x $y  -$x -$y -$x $y  $x -$y $x $y] {
        rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
        rect $contact   [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        set along_x [expr {$x1 != $x2 ? 0.165 : 0.085}]
        set along_y [expr {$y1 != $y2 ? 0.165 : 0.085}]
        rect locali [expr {$x1 - $along_x}] [expr {$y1 - $along_y}] [expr {$x2 + $along_x}] [expr {$y2 + $along_y}]
    }
}
tap_ring nsd nsc [expr {($ring_in + $ring_out) / 2.0}] [expr {($top_in + $top_out) / 2.0}]
tap_ring psd psc [expr {$sub_x + 0.205}] [expr {$sub_y + 0.205}]

# ---- ports ----------------------------------------------------------------------------
pin rfp 1 metal5 -1.9 [expr {$row_b + 2.0}] 1.9 [expr {$row_b + 3.0}]
pin rfn 2 metal5 -1.9 [expr {$bridge_y - 0.8}] 1.9 [expr {$bridge_y + 0.8}]

set lo_bottom [expr {-$edge_y}]
pin lo0 3 metal3 [expr {-$lo_inner - 1.0}] $lo_bottom [expr {-$lo_inner}] [expr {$lo_bottom + 0.5}]
pin lo1 4 metal3 $lo_inner $lo_bottom [expr {$lo_inner + 1.0}] [expr {$lo_bottom + 0.5}]
pin lo2 5 metal3 [expr {-$lo_outer - 1.0}] $lo_bottom [expr {-$lo_outer}] [expr {$lo_bottom + 0.5}]
pin lo3 6 metal3 $lo_outer $lo_bottom [expr {$lo_outer + 1.0}] [expr {$lo_bottom + 0.5}]

set upper_y [expr {($row_a + $row_b) / 2.0}]
set lower_y [expr {($row_c + $row_d) / 2.0}]
pin bbip 7  metal4 [expr {-$edge_x}] [expr {$upper_y - 1.4}] [expr {-$edge_x + 0.5}] [expr {$upper_y + 1.4}]
pin bbin 8  metal4 [expr {-$edge_x}] [expr {$lower_y - 1.4}] [expr {-$edge_x + 0.5}] [expr {$lower_y + 1.4}]
pin bbqp 9  metal4 [expr {$edge_x - 0.5}] [expr {$upper_y - 1.4}] $edge_x [expr {$upper_y + 1.4}]
pin bbqn 10 metal4 [expr {$edge_x - 0.5}] [expr {$lower_y - 1.4}] $edge_x [expr {$lower_y + 1.4}]

# supply labels on metal1 over the middle of the bottom tap rings
set well_tap_y [expr {-($top_in + $top_out) / 2.0}]
rect mcon -0.9 [expr {$well_tap_y - 0.085}] 0.9 [expr {$well_tap_y + 0.085}]
pin vdd 11 metal1 -1.0 [expr {$well_tap_y - 0.145}] 1.0 [expr {$well_tap_y + 0.145}]
set sub_tap_y [expr {-$sub_y - 0.205}]
rect mcon -0.9 [expr {$sub_tap_y - 0.085}] 0.9 [expr {$sub_tap_y + 0.085}]
pin vss 12 metal1 -1.0 [expr {$sub_tap_y - 0.145}] 1.0 [expr {$sub_tap_y + 0.145}]

# ---- flatten the switches ----------------------------------------------------------------
# Extracted as instances of one cell, only the first switch gets its diffusion
# areas, and the substrate capacitance lands on one p-well. Flat, every switch
# has its own areas and the substrate is vss.
foreach entry $switches {
    flatten -doinplace [lindex $entry 1]
    flatten -doinplace [lindex $entry 4]
}

# ---- write ----------------------------------------------------------------------------
select top cell
writeall force
gds write aldpole_mixer
quit -noprompt
