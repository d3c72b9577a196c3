# ----------------------------------------------------------------------------
# aldpole_bbamp.tcl  drawn complementary baseband amplifier
# ----------------------------------------------------------------------------

# ---- sizes (design/aldpole_bbamp.sch), width a finger ------------------------
# The input devices come in units of two fingers around one drain. Each input
# row holds ten ABBA groups, so every row is common-centroid on its own, and
# five rows give the 200 fingers a side.

set input_n      {w 10   l 0.3}           ;# MN1 MN2
set input_p      {w 10   l 0.35}          ;# MP1 MP2
set input_rows   5
set input_abba   10
set tail_source  {w 10   l 0.5}           ;# MT, regular Vt
set tail_rows    4
set tail_row_nf  40

set diode        {w 10   l 0.5   nf 3}    ;# MD, regular Vt
set cm_source    {w 10   l 1     nf 2}    ;# MC0
set cm_pair      {w 10   l 1     nf 10}   ;# MC1 MC2 and two dummies
set cm_mirror    {w 4    l 2     nf 10}   ;# MC3 MC4 and two dummies
set driver       {w 10   l 0.5   nf 8}    ;# MDR
set pullup       {w 10   l 0.15  nf 1}    ;# MPU
set ib_diode     {w 10   l 1     nf 1}    ;# MB
set detector     {w 10   l 1     nf 1}    ;# MDET
set weak         {w 0.5  l 20    nf 2}    ;# MWK1 MWK2
set inverter_p   {w 1    l 0.15  nf 1}    ;# MIP
set inverter_n   {w 0.5  l 0.15  nf 1}    ;# MIN
set clamp        {w 2    l 0.15  nf 1}    ;# MCL
set sense        {w 0.35 l 19.1  nx 4}    ;# RS1 RS2 and two dummies
set cmfb_cap     {w 20   l 20}            ;# CC

# ---- column and lanes ---------------------------------------------------------
# Every net runs on horizontal metal2 buses across the whole column and on
# vertical metal3 lanes that join its buses. Lane widths in um, packed from
# the left edge of the column.

set column 31.0
set gap    0.5
set lanes {
    vss 1.6  outp 2.6  inp 1.0  tail 1.6  outn 2.6  inn 1.0  vdd 1.6  pg 0.8
    vss 1.6  outp 2.6  inp 1.0  tail 1.6  outn 2.6  inn 1.0  vdd 1.6  pg 0.8
    eo 0.6   em 0.6    cs 0.6   vcm 0.6   cmi 0.6   ib 0.6   det 0.6  detn 0.6
    cms 0.6
    vss 1.6  outp 2.6  inp 1.0  tail 1.6  outn 2.6  inn 1.0  vdd 1.6  pg 0.8
}

# the output lanes carry metal4 over their whole length, which keeps the
# drain wiring between the NMOS and PMOS rows near 0.3 ohm
set doubled {outp outn}

set ports  {vdd vss inp inn outp outn vcm ib cms cmi}
set probes {tail pg eo cs em}

# A cell left by an earlier run would be read back by load and drawn over,
# which shorts every net: start from an empty cell.
file delete -force aldpole_bbamp.mag

drc off
snap internal
load aldpole_bbamp

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# ---- device geometry ----------------------------------------------------------
# Offsets, in internal units of 5 nm, of the kit's drawing with the gate
# contacts at the bottom only.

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

proc res_cell {size} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l [dict get $size l]
    dict set p nx [dict get $size nx]
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$p]
}

proc res_shape {size} {
    set nx [dict get $size nx]
    set top {}
    set bottom {}
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {($i * 2 + 1 - $nx) * 83}]
        lappend top $x 1899 2320
        lappend bottom $x -2320 -1899
    }
    set half [expr {($nx - 1) * 83 + 201}]
    return [dict create strips $top gates $bottom ring {2422 2456} \
        box [list [expr {-$half}] -2492 $half 2492]]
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

# ---- band of devices ----------------------------------------------------------
# A band is a row of devices whose gates (or lower resistor heads) drop to the
# buses below and whose diffusion strips (or upper heads) rise to the buses
# above. With over set, the upper buses run across the devices themselves.
# Strips on the ring's net are carried over the guard ring and tied to it. A
# ring with no strip on its net is tied at its two upper corners to its bus.

set cursor 0

proc band {devices below above {over 0}} {
    global cursor

    # shapes and x places, packed about x = 0 with 1.5 um between guard rings
    set shapes {}
    set width 0
    foreach device $devices {
        lassign $device kind size strips gates ring
        if {$kind eq "res"} {
            set shape [res_shape $size]
        } else {
            set shape [mos_shape $kind $size]
        }
        lassign [dict get $shape box] bx1 by1 bx2 by2
        lappend shapes $shape
        set width [expr {$width + $bx2 - $bx1 + 300}]
    }
    set x [expr {-($width - 300) / 2}]
    set places {}
    set low 0
    set high -1000000
    foreach shape $shapes {
        lassign [dict get $shape box] bx1 by1 bx2 by2
        set base [lindex [dict get $shape gates] 1]
        set dy [expr {-$base}]
        lappend places [expr {$x - $bx1}] $dy
        set x [expr {$x + $bx2 - $bx1 + 300}]
        set low [expr {min($low, $by1 + $dy)}]
        set high [expr {max($high, $by2 + $dy)}]
    }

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
    if {$over} {
        set bottom 1000000
        foreach shape $shapes {px dy} $places {
            set bottom [expr {min($bottom, [lindex [dict get $shape strips] 1] + $dy + 40)}]
        }
    } else {
        set bottom [expr {$high + 60}]
    }
    foreach {net h} $above {
        set h [u $h]
        lappend layout_above $net $bottom [expr {$bottom + $h}]
        set bottom [expr {$bottom + $h + 60}]
    }
    set high [expr {max($high, $bottom)}]

    # shift the band onto the column
    set shift [expr {$cursor - $low}]
    foreach {net y1 y2} $layout_below {
        bus $net [expr {$y1 + $shift}] [expr {$y2 + $shift}]
    }
    foreach {net y1 y2} $layout_above {
        bus $net [expr {$y1 + $shift}] [expr {$y2 + $shift}]
    }

    foreach device $devices shape $shapes {px dy} $places {
        lassign $device kind size strips gates ring
        set ox $px
        set oy [expr {$dy + $shift}]
        if {$kind eq "res"} {
            set cell [res_cell $size]
        } else {
            set cell [mos_cell $kind $size]
        }
        box 0 0 0 0
        getcell $cell child 0 0 parent $ox $oy
        lassign [dict get $shape ring] r1 r2
        set r1 [expr {$r1 + $oy}]
        set r2 [expr {$r2 + $oy}]

        # strips up
        foreach {sx sy1 sy2} [dict get $shape strips] net $strips {
            if {$net eq "-"} continue
            set sx [expr {$sx + $ox}]
            set sy1 [expr {$sy1 + $oy}]
            set sy2 [expr {$sy2 + $oy}]
            set target {}
            foreach {bnet y1 y2} $layout_above {
                if {$bnet eq $net} {
                    set target [list [expr {$y1 + $shift}] [expr {$y2 + $shift}]]
                    break
                }
            }
            set reach $sy2
            if {$target ne {}} {
                set reach [expr {max($reach, [lindex $target 1])}]
            }
            if {$net eq $ring} {
                set reach [expr {max($reach, $r2 + 12)}]
            }
            rect metal1 [expr {$sx - 23}] $sy1 [expr {$sx + 23}] $reach
            if {$target ne {}} {
                via1_on $sx {*}$target
            }
            if {$net eq $ring} {
                rect viali [expr {$sx - 17}] $r1 [expr {$sx + 17}] $r2
            }
        }

        # ring corners up
        if {$ring ni $strips} {
            set target {}
            foreach {bnet y1 y2} $layout_above {
                if {$bnet eq $ring} {
                    set target [list [expr {$y1 + $shift}] [expr {$y2 + $shift}]]
                    break
                }
            }
            if {$target eq {}} {
                error "band: no bus $ring above to tie the ring to"
            }
            lassign [dict get $shape box] bx1 by1 bx2 by2
            lassign $target ty1 ty2
            foreach cx [list [expr {$bx1 + $ox + 59}] [expr {$bx2 + $ox - 59}]] {
                rect metal1 [expr {$cx - 23}] [expr {min($r1 - 12, $ty1 + 14)}] \
                    [expr {$cx + 23}] [expr {max($r2 + 12, $ty2 - 14)}]
                rect viali [expr {$cx - 17}] $r1 [expr {$cx + 17}] $r2
                via1_on $cx $ty1 $ty2
            }
        }

        # gates down
        foreach {gx gy1 gy2} [dict get $shape gates] net $gates {
            if {$net eq "-"} continue
            set gx [expr {$gx + $ox}]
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
    }
    set cursor [expr {$high + $shift + 300}]
}

# ---- sense resistors ----------------------------------------------------------
# RS1 and RS2 between two dummies whose heads are both on vss. The band sits
# under the input rows to keep the output lanes short.

band [list [list res $sense {vss outp outn vss} {vss cms cms vss} vss]] \
    {cms 0.5 vss 0.5} {vss 0.8 outp 0.8 outn 0.8}

# ---- input rows ---------------------------------------------------------------
# Unit pattern A B B A: A is MN1/MP1 (gate inp, drain outp), B is MN2/MP2. The
# end fingers are dummies on the source net. The PMOS rows' ring, and so the
# well of the pair and its dummies, is on vdd: the body effect gives the pair
# the Vsd it needs when hot.

proc input_row {model size source {well ""}} {
    global input_abba
    set strips [list $source]
    set gates [list $source]
    for {set group 0} {$group < $input_abba} {incr group} {
        foreach side {a b b a} {
            if {$side eq "a"} {
                lappend strips $source outp
                lappend gates inp inp
            } else {
                lappend strips $source outn
                lappend gates inn inn
            }
        }
    }
    lappend strips $source $source
    lappend gates $source
    dict set size nf [llength $gates]
    if {$well eq ""} {
        set well $source
    }
    return [list $model $size $strips $gates $well]
}

# The gate bus next to the fingers has shorter stubs, so inp and inn take that
# place in turn, row by row, and the other way round in the PMOS rows: the two
# inputs then carry the same wiring capacitance.
for {set row 0} {$row < $input_rows} {incr row} {
    set gates [expr {$row % 2 ? {inn 0.5 inp 0.5} : {inp 0.5 inn 0.5}}]
    band [list [input_row sky130_fd_pr__nfet_01v8_lvt $input_n vss]] \
        [concat $gates {vss 0.5}] {vss 2.8 outp 2.8 outn 2.8} 1
}
for {set row 0} {$row < $input_rows} {incr row} {
    set gates [expr {$row % 2 ? {inp 0.5 inn 0.5} : {inn 0.5 inp 0.5}}]
    band [list [input_row sky130_fd_pr__pfet_01v8_lvt $input_p tail vdd]] \
        [concat $gates {tail 0.5}] {tail 2.8 outp 2.8 outn 2.8 vdd 0.5} 1
}

# ---- tail rows ----------------------------------------------------------------

for {set row 0} {$row < $tail_rows} {incr row} {
    set strips {vdd}
    set gates {vdd}
    for {set finger 0} {$finger < $tail_row_nf} {incr finger 2} {
        lappend strips vdd tail
        lappend gates pg pg
    }
    lappend strips vdd vdd
    lappend gates vdd
    set size $tail_source
    dict set size nf [llength $gates]
    band [list [list sky130_fd_pr__pfet_01v8 $size $strips $gates vdd]] \
        {pg 0.8 vdd 0.5} {vdd 4.2 tail 4.2} 1
}

# ---- bias, detector and off-state devices -------------------------------------

band [list \
    [list sky130_fd_pr__pfet_01v8     $diode     {vdd pg vdd pg} {pg pg pg} vdd] \
    [list sky130_fd_pr__pfet_01v8     $cm_source {vdd cs vdd}    {ib ib}    vdd] \
    [list sky130_fd_pr__pfet_01v8     $pullup    {vdd pg}        {det}      vdd] \
    [list sky130_fd_pr__pfet_01v8     $ib_diode  {vdd ib}        {ib}       vdd] \
    [list sky130_fd_pr__pfet_01v8     $detector  {vdd det}       {ib}       vdd] \
    [list sky130_fd_pr__pfet_01v8     $inverter_p {vdd detn}     {det}      vdd]] \
    {pg 0.5 ib 0.5 det 0.5} {vdd 0.8 pg 0.8 cs 0.5 ib 0.5 det 0.5 detn 0.5}

# ---- error amplifier ----------------------------------------------------------
# The pair (MC1 A, MC2 B) and the mirror (MC3 A, MC4 B) are each drawn as
# units of two fingers around one drain, in the order A B B A, between two
# dummy fingers on the source net. The pair sits on its own cs well.

band [list \
    [list sky130_fd_pr__pfet_01v8_lvt $cm_pair \
        {cs cs eo cs em cs em cs eo cs cs} \
        {cs cmi cmi vcm vcm vcm vcm cmi cmi cs} cs]] \
    {cmi 0.5 vcm 0.5 cs 0.5} {cs 0.5 eo 0.5 em 0.5}

band [list \
    [list sky130_fd_pr__nfet_01v8 $cm_mirror \
        {vss vss em vss eo vss eo vss em vss vss} \
        {vss em em em em em em em em vss} vss] \
    [list sky130_fd_pr__nfet_01v8 $driver     {vss pg vss pg vss pg vss pg vss} \
        {eo eo eo eo eo eo eo eo} vss] \
    [list sky130_fd_pr__nfet_01v8 $inverter_n {detn vss}   {det}    vss] \
    [list sky130_fd_pr__nfet_01v8 $clamp      {eo vss}     {detn}   vss]] \
    {em 0.5 eo 0.5 det 0.5 detn 0.5 vss 0.5} {vss 0.8 em 0.5 eo 0.5 pg 0.8 detn 0.5}

# MWK1 and MWK2 share the wk strip, which needs no wire
band [list [list sky130_fd_pr__nfet_01v8 $weak {det - vss} {vdd vdd} vss]] \
    {vdd 0.5} {det 0.5 vss 0.8}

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
    if {$low eq ""} continue
    rect metal3 $x1 $low $x2 $high
    foreach entry $buses {
        lassign $entry bnet y1 y2
        if {$bnet ne $net} continue
        rect via2 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
    }
    if {$net in $doubled} {
        rect metal4 $x1 $low $x2 $high
        rect via3 [expr {$x1 + 20}] [expr {$low + 20}] [expr {$x2 - 20}] [expr {$high - 20}]
    }
    dict lappend lane_spans $net [list $x1 $x2 $low $high]
}

# ---- CMFB capacitor -----------------------------------------------------------
# The bottom plate (metal3) sits on the end of a vss lane. The top plate
# (metal4) is strapped down to the end of the eo lane, away from the plate's
# own metal4 rail on the right.

set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w [dict get $cmfb_cap w]
dict set p l [dict get $cmfb_cap l]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]

lassign [lindex [dict get $lane_spans vss] 1] vx1 vx2 vlow vhigh
lassign [lindex [dict get $lane_spans eo] 0] ex1 ex2 elow ehigh
set cap_x [expr {($vx1 + $vx2) / 2 + 1600}]
set top 0
foreach entry $buses {
    set top [expr {max($top, [lindex $entry 2])}]
}
set cap_y [expr {$top + 2040 + 300}]
box 0 0 0 0
getcell $cell child 0 0 parent $cap_x $cap_y
rect metal3 $vx1 $vhigh $vx2 [expr {$cap_y - 1900}]
rect via3 [expr {$ex1 + 20}] [expr {$ehigh - 100}] [expr {$ex2 - 20}] [expr {$ehigh - 20}]
rect metal4 [expr {$ex1 - 40}] [expr {$ehigh - 140}] [expr {$ex2 + 40}] [expr {$cap_y - 1000}]

# ---- labels -------------------------------------------------------------------

proc lane_label {net index} {
    global lane_spans
    lassign [lindex [dict get $lane_spans $net] 0] x1 x2 low high
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($low + $high) / 2}]
    box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net c metal3
    if {$index > 0} {
        port make $index
    }
}

set index 0
foreach net $ports {
    lane_label $net [incr index]
}
foreach net $probes {
    lane_label $net 0
}

# ---- write --------------------------------------------------------------------

select top cell
writeall force
gds write aldpole_bbamp
quit -noprompt
