# ----------------------------------------------------------------------------
# aldpole_fbnet.tcl  feedback network: MIM array and resistor strips
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_fbnet.sch) --------------------------------------

# The unit is 29.20 um, not the 30 um the network was sized with, because
# the extraction adds about 95 fF (5%) between the plates and tracks of a unit.
set unit_side   29.20
set ra_w        5.73
set ra_l        7.53
set rf_w        2.85
set rf_l        9.26

# ---- capacitor plan --------------------------------------------------------

# One letter a unit, top row first, ring of dummies (.) included.
#   p C1P  n C1N  P C2P  N C2N  a Ca  o Co
# Every capacitor is mirrored about the middle column with P and N swapped,
# and its centroid is within a tenth of a pitch of the array centre.
set plan {
    ...................
    .nNnNPpPnopNnNPpPp.
    .pPNPpPpPoNnNnNPNn.
    .PnPpnNPnopNPpnNpN.
    .NPNPNnpPaNnpPNPNP.
    .pNPnpPNaoaPNnpNPn.
    .NpnNPNpNaPnPNPpnP.
    .PNpnNPnPaNpNPpnPN.
    .NPnNnNPNoPNPpPpNP.
    .PpNpPnNponPpNnPnN.
    .nPpNnpPNoPNnpPnNp.
    ...................
}

# top plate (first pin) and bottom plate of each kind
array set plates {
    p {inp outp}   n {inn outn}
    P {inp an}     N {inn ap}
    a {ap an}      o {yp yn}
    . {vss vss}
}

# ---- floorplan (um) --------------------------------------------------------

set pitch_x     [expr {$unit_side + 3.7}]
set pitch_y     [expr {$unit_side + 1.9}]
set track_pitch 3.2
set tracks      {yp outp inp an vss ap inn outn yn}
set trunk_left  {yp ap outp vss inp}
set trunk_right {yn an outn vss inn}
set bus_pitch   2.0
set upper_buses {inp outp ap outn inn}
set lower_buses {outp yp ap an yn outn vss}

# resistor strips, left to right: d dummy, the rest by net pair
set ra_strips {d ro_p ro_p ra1_p ra1_p ra2 ra1_n ra1_n ro_n ro_n d}
set rf_strips {d rf d}

# ---- helpers ---------------------------------------------------------------

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact squares from one metal to the next, pads on every layer between
proc stack {x y from to} {
    set layers   {locali metal1 metal2 metal3 metal4}
    set contacts {viali via1 via2 via3}
    set i [lsearch $layers $from]
    set j [lsearch $layers $to]
    for {set k $i} {$k <= $j} {incr k} { square [lindex $layers $k] $x $y 0.8 }
    for {set k $i} {$k < $j} {incr k} { square [lindex $contacts $k] $x $y 0.4 }
}

proc via4 {x y} { square via4 $x $y 1.18 }

proc place {cell x y} {
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# ---- start -----------------------------------------------------------------

cellname create aldpole_fbnet
load aldpole_fbnet
snap internal
box values 0 0 0 0

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit_side l $unit_side]
set ra_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $ra_w l $ra_l nx [llength $ra_strips] guard 1]
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w $rf_w l $rf_l nx [llength $rf_strips] guard 1]
load aldpole_fbnet

# ---- capacitor array -------------------------------------------------------

# Unit geometry about its origin, from the kit's drawing: the bottom plate
# is centred, the top plate sits 0.73 um to the left of it, and the bottom
# plate's metal4 strip runs down the right side.
set half         [expr {$unit_side / 2.0}]
set bottom_half  [expr {$half + 0.93}]
set top_left     [expr {-$half - 0.73}]
set strip_x      [expr {$half + 0.67}]

# Magic refuses a via4 over the kit's top-plate contact in the unit cell, so
# the top plate is reached by a metal4 tab to a via4 just left of the plate.
proc top_via {x y} {
    global top_left
    set via_x [expr {$x + $top_left - 0.64}]
    rect metal4 $via_x [expr {$y - 0.59}] [expr {$x + $top_left + 0.4}] [expr {$y + 0.59}]
    via4 $via_x $y
}

set rows    [llength $plan]
set columns [string length [lindex $plan 0]]
set array_left  [expr {-($columns - 1) / 2.0 * $pitch_x - $bottom_half}]
set array_right [expr {-$array_left}]

proc unit_x {column} {
    global columns pitch_x
    return [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
}
proc unit_y {row} {
    global rows pitch_y
    return [expr {(($rows - 1) / 2.0 - $row) * $pitch_y}]
}
# The input track runs between outp and an, so its coupling adds to C1 and
# C2 alike and none of it loads the virtual ground.
proc track_y {row net} {
    global tracks track_pitch
    set k [lsearch $tracks $net]
    return [expr {[unit_y $row] + (([llength $tracks] - 1) / 2.0 - $k) * $track_pitch}]
}

for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $plan $row]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [string index $line $column]
        set x [unit_x $column]
        lassign $plates($kind) top bottom
        place $mim $x [unit_y $row]
        top_via $x [track_y $row $top]
        via4 [expr {$x + $strip_x}] [track_y $row $bottom]
    }
}

# ---- metal5 tracks ---------------------------------------------------------

proc trunk_x {net} {
    global trunk_left trunk_right array_left array_right track_pitch
    set k [lsearch $trunk_left $net]
    if {$k >= 0} { return [expr {$array_left - 2.5 - $k * $track_pitch}] }
    set k [lsearch $trunk_right $net]
    return [expr {$array_right + 2.5 + $k * $track_pitch}]
}

# ring rows carry vss alone
for {set row 0} {$row < $rows} {incr row} {
    set nets $tracks
    if {$row == 0 || $row == $rows - 1} { set nets vss }
    foreach net $nets {
        set y [track_y $row $net]
        if {$net eq "vss"} {
            set x1 [expr {[trunk_x vss] - 0.8}]
            set x2 [expr {-$x1}]
        } elseif {[lsearch $trunk_left $net] >= 0} {
            set x1 [expr {[trunk_x $net] - 0.8}]
            set x2 $array_right
        } else {
            set x1 $array_left
            set x2 [expr {[trunk_x $net] + 0.8}]
        }
        rect metal5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
        via4 [trunk_x $net] $y
        if {$net eq "vss"} { via4 [expr {-[trunk_x vss]}] $y }
    }
}

# ---- resistor strips -------------------------------------------------------

set array_bottom [expr {[unit_y [expr {$rows - 1}]] - $half}]
set upper_top    [expr {$array_bottom - 2.5}]
set strip_row_y  [expr {$upper_top - ([llength $upper_buses] - 1) * $bus_pitch - 10.0}]
set lower_top    [expr {$strip_row_y - 11.0}]

proc bus_y {net side} {
    global upper_top lower_top bus_pitch upper_buses lower_buses
    if {$side eq "upper"} {
        return [expr {$upper_top - [lsearch $upper_buses $net] * $bus_pitch}]
    }
    return [expr {$lower_top - [lsearch $lower_buses $net] * $bus_pitch}]
}

# Strip geometry of the kit's resistor: strips at w + 0.48 pitch, metal1
# pads from 0.055 to 2.1 um past the drawn body of l - 0.16, the guard
# ring 0.48 um beyond the outer strips and 2.64 um beyond the body ends.
proc strip_x {centre w n k} {
    return [expr {$centre + ($k - ($n - 1) / 2.0) * ($w + 0.48)}]
}
proc pad_box {centre w l n k side} {
    set x [strip_x $centre $w $n $k]
    set y1 [expr {($l - 0.16) / 2.0 + 0.055}]
    set y2 [expr {($l - 0.16) / 2.0 + 2.1}]
    if {$side eq "bottom"} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    return [list [expr {$x - $w / 2.0 + 0.02}] $y1 [expr {$x + $w / 2.0 - 0.02}] $y2]
}

# join pads of strips first..last on one end with metal1
proc join_pads {centre w l n first last side} {
    global strip_row_y
    lassign [pad_box $centre $w $l $n $first $side] x1 y1
    lassign [pad_box $centre $w $l $n $last $side] - - x2 y2
    rect metal1 $x1 [expr {$strip_row_y + $y1}] $x2 [expr {$strip_row_y + $y2}]
}

# metal2 drop from a pad to its bus
proc drop {centre w l n k side net} {
    global strip_row_y
    lassign [pad_box $centre $w $l $n $k $side] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$strip_row_y + ($y1 + $y2) / 2.0}]
    set bus [bus_y $net [expr {$side eq "top" ? "upper" : "lower"}]]
    stack $x $y metal1 metal2
    rect metal2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $bus
    stack $x $bus metal2 metal3
    return $x
}

# dummy strips tie both ends to the guard ring in local interconnect;
# vss leaves the ring below the dummy
proc dummy {centre w l n k} {
    global strip_row_y
    set x [strip_x $centre $w $n $k]
    set outer [expr {$x + ($k == 0 ? -1 : 1) * $w / 2.0}]
    set inner [expr {$outer + ($k == 0 ? 1 : -1) * 0.3}]
    set ring  [expr {$outer + ($k == 0 ? -1 : 1) * 0.55}]
    foreach side {top bottom} {
        lassign [pad_box $centre $w $l $n $k $side] - y1 - y2
        rect locali $inner [expr {$strip_row_y + $y1 + 0.03}] \
                    $ring  [expr {$strip_row_y + $y2 - 0.03}]
    }
    set ring_bottom [expr {$strip_row_y - ($l - 0.16) / 2.0 - 2.725}]
    set y [expr {$ring_bottom - 1.2}]
    rect locali [expr {$x - 0.4}] $ring_bottom [expr {$x + 0.4}] $y
    stack $x $y locali metal2
    rect metal2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [bus_y vss lower]
    stack $x [bus_y vss lower] metal2 metal3
}

set ra_n   [llength $ra_strips]
set rf_n   [llength $rf_strips]
set ra_half_span [expr {($ra_n - 1) / 2.0 * ($ra_w + 0.48) + $ra_w / 2.0 + 0.83}]
set rf_half_span [expr {($rf_n - 1) / 2.0 * ($rf_w + 0.48) + $rf_w / 2.0 + 0.83}]
set rf_p_x [expr {-($ra_half_span + 3.0 + $rf_half_span)}]
set rf_n_x [expr {-$rf_p_x}]

place $ra_cell 0 $strip_row_y
place $rf_cell $rf_p_x $strip_row_y
place $rf_cell $rf_n_x $strip_row_y

# attenuator and output resistors
join_pads 0 $ra_w $ra_l $ra_n 1 4 top
join_pads 0 $ra_w $ra_l $ra_n 6 9 top
join_pads 0 $ra_w $ra_l $ra_n 1 2 bottom
join_pads 0 $ra_w $ra_l $ra_n 3 4 bottom
join_pads 0 $ra_w $ra_l $ra_n 5 7 bottom
join_pads 0 $ra_w $ra_l $ra_n 8 9 bottom
set reach(outp,upper) [drop 0 $ra_w $ra_l $ra_n 2 top outp]
set reach(ap,upper)   [drop 0 $ra_w $ra_l $ra_n 5 top ap]
set reach(outn,upper) [drop 0 $ra_w $ra_l $ra_n 8 top outn]
set reach(yp,lower)   [drop 0 $ra_w $ra_l $ra_n 1 bottom yp]
set reach(ap,lower)   [drop 0 $ra_w $ra_l $ra_n 3 bottom ap]
set reach(an,lower)   [drop 0 $ra_w $ra_l $ra_n 7 bottom an]
set reach(yn,lower)   [drop 0 $ra_w $ra_l $ra_n 9 bottom yn]
dummy 0 $ra_w $ra_l $ra_n 0
dummy 0 $ra_w $ra_l $ra_n [expr {$ra_n - 1}]

# input resistors RF, one block a side
set reach(inp,upper)  [drop $rf_p_x $rf_w $rf_l $rf_n 1 top inp]
set reach(outp,lower) [drop $rf_p_x $rf_w $rf_l $rf_n 1 bottom outp]
set reach(inn,upper)  [drop $rf_n_x $rf_w $rf_l $rf_n 1 top inn]
set reach(outn,lower) [drop $rf_n_x $rf_w $rf_l $rf_n 1 bottom outn]
foreach centre [list $rf_p_x $rf_n_x] {
    dummy $centre $rf_w $rf_l $rf_n 0
    dummy $centre $rf_w $rf_l $rf_n [expr {$rf_n - 1}]
}

# ---- metal3 buses to the trunks --------------------------------------------

# Each bus runs from its trunk to the drop on it.
proc bus {net side} {
    global reach
    set y [bus_y $net $side]
    set x [trunk_x $net]
    set outer [expr {$x < 0 ? $x - 0.8 : $x + 0.8}]
    if {$net eq "vss"} {
        set end [expr {-$outer}]
        stack [expr {-$x}] $y metal3 metal4
    } else {
        set end [expr {$reach($net,$side) + ($x < 0 ? 0.4 : -0.4)}]
    }
    rect metal3 $outer [expr {$y - 0.5}] $end [expr {$y + 0.5}]
    stack $x $y metal3 metal4
}

foreach net $upper_buses { bus $net upper }
foreach net $lower_buses { bus $net lower }

# ---- metal4 trunks ---------------------------------------------------------

# from the ring's vss track down to the last bus
set trunk_top    [expr {[track_y 0 vss] + 0.8}]
set trunk_bottom [expr {[bus_y vss lower] - 0.8}]

# the right trunks mirror the left ones
foreach net $trunk_left {
    foreach x [list [trunk_x $net] [expr {-[trunk_x $net]}]] {
        rect metal4 [expr {$x - 0.8}] $trunk_bottom [expr {$x + 0.8}] $trunk_top
    }
}

# ---- labels and ports ------------------------------------------------------

set index 1
foreach net {inp inn outp outn yp yn vss} {
    square metal4 [trunk_x $net] [expr {$trunk_top - 0.8}] 1.6
    label $net c metal4
    port make $index
    incr index
}
foreach net {ap an} {
    square metal4 [trunk_x $net] [expr {$trunk_top - 0.8}] 1.6
    label $net c metal4
}

# ---- write -----------------------------------------------------------------

select top cell
save aldpole_fbnet
writeall force
gds write aldpole_fbnet
quit -noprompt
