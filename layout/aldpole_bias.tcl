# ----------------------------------------------------------------------------
# aldpole_bias.tcl  drawn bias mirrors and vcm replica
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_bias.sch), width a finger ------------------------
# Every device is drawn in units of two fingers around one drain, with a dummy
# finger on the source net at each end of its row.

set mirror_n {w 2.5  l 2}                 ;# MB0 MBI MBQ MBV, 5 uA a unit
set mirror_p {w 4    l 2}                 ;# MBP MBR, 6.67 uA a unit
set replica  {w 10   l 0.3}               ;# MREP, the amplifier's input finger

# Unit order along each row, mirror-symmetric about its middle, so every
# device's centroid sits at the row's centre: I and Q in the NMOS row, MBP
# and MBR in the PMOS row.
set mirror_n_units {pv ibias ib_i ib_q ibias pv pv ibias ib_q ib_i ibias pv}
set mirror_p_units {vcm vcm vcm pv vcm vcm pv vcm vcm pv vcm vcm vcm}
set replica_units  {vcm vcm}

# ---- column and lanes ---------------------------------------------------------
# Every net runs on horizontal metal2 buses across the column and on one
# vertical metal3 lane that joins its buses. Lane widths in um, packed from
# the left edge of the column.

set column 33.5
set gap    0.5
set lanes  {vss 1.0  vdd 1.0  ibias 0.6  ib_i 0.6  ib_q 0.6  pv 0.6  vcm 0.8}
set ports  {vdd vss ibias ib_i ib_q vcm}
set probes {pv}

# A cell left by an earlier run would be read back by load and drawn over:
# start from an empty cell.
file delete -force aldpole_bias.mag

drc off
snap internal
load aldpole_bias

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# ---- device geometry ----------------------------------------------------------
# Offsets, in internal units of 5 nm, of the kit's drawing with the gate
# contacts at the bottom only (as in layout/aldpole_bbamp.tcl).

proc mos_cell {model size} {
    set p [sky130::${model}_defaults]
    dict set p w [dict get $size w]
    dict set p l [dict get $size l]
    dict set p nf [dict get $size nf]
    dict set p topc 0
    dict set p botc 1
    return [magic::gencell_makecell sky130::$model {*}$p]
}

proc mos_shape {model size} {
    set w [u [dict get $size w]]
    set l [u [dict get $size l]]
    set nf [dict get $size nf]
    set pitch [expr {$l + 58}]
    if {[string match *pfet* $model]} {
        set centre 36
        set pad {87 41}
    } else {
        set centre 31
        set pad {78 32}
    }
    set bottom [expr {$centre - $w / 2}]
    set top [expr {$centre + $w / 2}]
    set half [expr {$nf * $pitch / 2 + 167}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {($i * 2 - $nf) * $pitch / 2}] $bottom $top
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i * 2 + 1 - $nf) * $pitch / 2}] \
            [expr {$bottom - [lindex $pad 0]}] [expr {$bottom - [lindex $pad 1]}]
    }
    return [dict create strips $strips gates $gates \
        ring [list [expr {$top + 78}] [expr {$top + 112}]] \
        box [list [expr {-$half}] [expr {$bottom - 220}] $half [expr {$top + 148}]]]
}

# One row: a dummy finger, then two fingers around each unit's drain, then a
# dummy, all sources and dummy gates on the source net.
proc row {model size units source gate} {
    set strips [list $source $source]
    set gates [list $source]
    foreach drain $units {
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    lappend strips $source
    lappend gates $source
    dict set size nf [llength $gates]
    return [list $model $size $strips $gates $source]
}

# ---- wiring primitives --------------------------------------------------------

set buses {}

proc via1_on {x y1 y2} {
    rect metal1 [expr {$x - 32}] [expr {$y1 + 14}] [expr {$x + 32}] [expr {$y2 - 14}]
    rect via1   [expr {$x - 26}] [expr {$y1 + 20}] [expr {$x + 26}] [expr {$y2 - 20}]
}

proc bus {net y1 y2} {
    global buses column
    set x [u $column]
    rect metal2 [expr {-$x}] $y1 $x $y2
    lappend buses [list $net $y1 $y2]
}

# ---- band of one device row ---------------------------------------------------
# The gates drop to the buses below the row, the diffusion strips rise to the
# buses above it, which run across the fingers. Strips on the guard ring's net
# are carried over the ring and tied to it.

set cursor 0

proc band {device below above} {
    global cursor
    lassign $device kind size strips gates ring
    set shape [mos_shape $kind $size]
    lassign [dict get $shape box] bx1 by1 bx2 by2
    set dy [expr {-[lindex [dict get $shape gates] 1]}]
    set low [expr {min(0, $by1 + $dy)}]
    set high [expr {$by2 + $dy}]

    # buses, relative to the gate contacts' lower edge at 0
    set layout_below {}
    set top -30
    foreach {net h} $below {
        set h [u $h]
        lappend layout_below $net [expr {$top - $h}] $top
        set top [expr {$top - $h - 60}]
    }
    set low [expr {min($low, $top)}]
    set layout_above {}
    set bottom [expr {[lindex [dict get $shape strips] 1] + $dy + 40}]
    foreach {net h} $above {
        set h [u $h]
        lappend layout_above $net $bottom [expr {$bottom + $h}]
        set bottom [expr {$bottom + $h + 60}]
    }
    set high [expr {max($high, $bottom)}]

    # shift the band onto the column
    set shift [expr {$cursor - $low}]
    foreach {net y1 y2} [concat $layout_below $layout_above] {
        bus $net [expr {$y1 + $shift}] [expr {$y2 + $shift}]
    }

    set oy [expr {$dy + $shift}]
    box 0 0 0 0
    getcell [mos_cell $kind $size] child 0 0 parent 0 $oy
    lassign [dict get $shape ring] r1 r2
    set r1 [expr {$r1 + $oy}]
    set r2 [expr {$r2 + $oy}]

    # strips up
    foreach {sx sy1 sy2} [dict get $shape strips] net $strips {
        set sy1 [expr {$sy1 + $oy}]
        set sy2 [expr {$sy2 + $oy}]
        set target {}
        foreach {bnet y1 y2} $layout_above {
            if {$bnet eq $net} {
                set target [list [expr {$y1 + $shift}] [expr {$y2 + $shift}]]
                break
            }
        }
        set reach [expr {max($sy2, [lindex $target 1])}]
        if {$net eq $ring} {
            set reach [expr {max($reach, $r2 + 12)}]
        }
        rect metal1 [expr {$sx - 23}] $sy1 [expr {$sx + 23}] $reach
        via1_on $sx {*}$target
        if {$net eq $ring} {
            rect viali [expr {$sx - 17}] $r1 [expr {$sx + 17}] $r2
        }
    }

    # gates down
    foreach {gx gy1 gy2} [dict get $shape gates] net $gates {
        set gy2 [expr {$gy2 + $oy}]
        foreach {bnet y1 y2} $layout_below {
            if {$bnet eq $net} {
                set y1 [expr {$y1 + $shift}]
                set y2 [expr {$y2 + $shift}]
                rect metal1 [expr {$gx - 23}] $y1 [expr {$gx + 23}] $gy2
                via1_on $gx $y1 $y2
                break
            }
        }
    }
    set cursor [expr {$high + $shift + 300}]
}

# ---- rows ---------------------------------------------------------------------
# NMOS mirror at the bottom, the replica above it, the PMOS pair on top.

band [row sky130_fd_pr__nfet_01v8 $mirror_n $mirror_n_units vss ibias] \
    {ibias 0.5 vss 0.5} {vss 0.5 ibias 0.5 ib_i 0.5 ib_q 0.5 pv 0.5}

band [row sky130_fd_pr__nfet_01v8_lvt $replica $replica_units vss vcm] \
    {vcm 0.5 vss 0.5} {vss 1.0 vcm 1.0}

band [row sky130_fd_pr__pfet_01v8 $mirror_p $mirror_p_units vdd pv] \
    {pv 0.5 vdd 0.5} {vdd 0.5 pv 0.5 vcm 0.5}

# ---- lanes --------------------------------------------------------------------

set lane_spans {}
set left [expr {-$column + 0.2}]
foreach {net w} $lanes {
    set x1 [u $left]
    set x2 [u [expr {$left + $w}]]
    set left [expr {$left + $w + $gap}]
    set low ""
    set high ""
    foreach entry $buses {
        lassign $entry bnet y1 y2
        if {$bnet ne $net} continue
        if {$low eq "" || $y1 < $low} {set low $y1}
        if {$high eq "" || $y2 > $high} {set high $y2}
    }
    rect metal3 $x1 $low $x2 $high
    foreach entry $buses {
        lassign $entry bnet y1 y2
        if {$bnet ne $net} continue
        rect via2 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
    }
    dict set lane_spans $net [list $x1 $x2 $low $high]
}

# ---- labels -------------------------------------------------------------------

set index 0
foreach net [concat $ports $probes] {
    lassign [dict get $lane_spans $net] x1 x2 low high
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($low + $high) / 2}]
    box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net c metal3
    if {$net in $ports} {
        port make [incr index]
    }
}

# ---- write --------------------------------------------------------------------

select top cell
writeall force
gds write aldpole_bias
quit -noprompt
