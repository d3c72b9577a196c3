v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
aldpole_decap.sch  damped decoupling field of the LO supply
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vsslo}
C {lab_pin.sym} -120 -200 0 0 {name=l1 sig_type=std_logic lab=vddlo}
N -120 -200 400 -200 {lab=vddlo}
C {lab_pin.sym} -120 250 0 0 {name=l2 sig_type=std_logic lab=vsslo}
N -120 250 420 250 {lab=vsslo}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB W=15360 L=2 nf=1536 mult=1 ad=2227.2 as=2230.1 pd=15805.44 ps=15826.02 nrd=1.888e-05 nrs=1.888e-05 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bulk: 12 rows of 128 fingers, 10/2 um,
about 250 pF at 1.98 V. It carries the
edges' charge, 3.3 pC a phase an edge.
L = 2 um keeps the channel's RC under
10 ps; the kit's model has no channel
resistance} -140 290 0 0 0.25 0.25 {}
N -20 100 -60 100 {lab=vddlo}
N -60 100 -60 -200 {lab=vddlo}
N 20 70 20 60 {lab=vsslo}
N 20 60 60 60 {lab=vsslo}
N 60 60 60 250 {lab=vsslo}
N 20 100 60 100 {lab=vsslo}
N 20 130 20 140 {lab=vsslo}
N 20 140 60 140 {lab=vsslo}
C {sky130_fd_pr/res_generic_po.sym} 340 -100 0 0 {name=RD W=19 L=12 model=res_generic_po spiceprefix=X mult=14}
T {damping: 14 in parallel, 2.2 ohm by
the kit's model; the heads' 1.9 um of
poly and their contacts add about 1.1
ohm that the model lacks. About
sqrt(2 nH / 500 pF) = 2 ohm, the
package loop's characteristic impedance} 440 -170 0 0 0.25 0.25 {}
N 340 -130 340 -200 {lab=vddlo}
N 340 -70 340 -20 {lab=damp}
C {lab_wire.sym} 340 -40 0 0 {name=l3 sig_type=std_logic lab=damp}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MD W=15360 L=2 nf=1536 mult=1 ad=2227.2 as=2230.1 pd=15805.44 ps=15826.02 nrd=1.888e-05 nrs=1.888e-05 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {damped: the same 12 rows behind RD.
With the bulk it sets the restart's
first dip, about 19.7 mA x 2 ohm} 440 290 0 0 0.25 0.25 {}
N 340 100 300 100 {lab=damp}
N 300 100 300 -20 {lab=damp}
N 300 -20 340 -20 {lab=damp}
N 380 70 380 60 {lab=vsslo}
N 380 60 420 60 {lab=vsslo}
N 420 60 420 250 {lab=vsslo}
N 380 100 420 100 {lab=vsslo}
N 380 130 380 140 {lab=vsslo}
N 380 140 420 140 {lab=vsslo}
