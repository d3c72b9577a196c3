* ----------------------------------------------------------------------------
* pad.spice  package pin and RF pad ring of the benches
* ----------------------------------------------------------------------------

* ---- package, one pin ----------------------------------------------------------
.subckt package_pin outer inner
lpin   outer  mid    1n
rpin   mid    inner  0.1
.ends package_pin

* ---- pad ring of rfp or rfn ------------------------------------------------------
* The datasheet allows 0.3 pF a side for protection, pad and route. The kit's
* pad diodes (area 50 um2, perimeter 102 um each, as in its analog ESD pad, which
* has five of each) give 44 fF (pw2nd) and 36 fF (pd2nw) at 0.6 V and tt, so 2.5
* of each make 0.2 pF and the pad and its route the other 0.1 pF.
* The diodes are the kit's ESD models (esd_v5): the same 11v0 junctions with
* area x 1.54, a 1.11 ohm series resistor and no internal series resistance, so
* area 125/1.54 = 81.17 keeps the junction. The plain 11v0 subcircuits carry an
* internal 981 pohm resistance whose near-short node tripled the Newton
* iterations of the offstate bench and stopped two runs on another host
* (doc/notes/pad-diode-internal-node.md).
.subckt rf_pad pin vdd vss
xdn    vss    pin    sky130_fd_pr__diode_pw2nd_05v5_esd_v5 area=81.17 perim=255
xdp    pin    vdd    sky130_fd_pr__diode_pd2nw_05v5_esd_v5 area=81.17 perim=255
cpad   pin    vss    0.1p
.ends rf_pad
