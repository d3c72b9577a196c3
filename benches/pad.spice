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
.subckt rf_pad pin vdd vss
xdn    vss    pin    sky130_fd_pr__diode_pw2nd_11v0 area=125 perim=255
xdp    pin    vdd    sky130_fd_pr__diode_pd2nw_11v0 area=125 perim=255
cpad   pin    vss    0.1p
.ends rf_pad
