v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {opin.sym} -600 -310 0 0 {name=p4 lab=out}
T {------------------------------------------------------------
aldpole_lodrv.sch  two-inverter driver of one LO phase
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 -100 420 -100 {lab=vdd}
C {lab_pin.sym} -120 250 0 0 {name=l2 sig_type=std_logic lab=vss}
N -120 250 420 250 {lab=vss}
C {lab_pin.sym} -120 75 0 0 {name=l3 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=24 L=0.15 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first stage: in is pbK, active low,
from the divider's NAND. The N is
nearly as wide as the P, so the
switch's turn-off path is fast and
the NAND's resistor alone sets the
gap between adjacent phases} -40 290 0 0 0.25 0.25 {}
N 20 0 30 0 {lab=vdd}
N 30 0 30 -30 {lab=vdd}
N 30 -30 20 -30 {lab=vdd}
N 20 -30 20 -100 {lab=vdd}
N 20 150 30 150 {lab=vss}
N 30 150 30 180 {lab=vss}
N 30 180 20 180 {lab=vss}
N 20 180 20 250 {lab=vss}
N -20 0 -40 0 {lab=in}
N -40 0 -40 150 {lab=in}
N -40 150 -20 150 {lab=in}
N -120 75 -40 75 {lab=in}
N 20 30 20 120 {lab=stage1}
C {lab_wire.sym} 180 75 0 0 {name=l4 sig_type=std_logic lab=stage1}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=110 L=0.15 nf=22 mult=1 ad=15.95 as=17.4 pd=116.38 ps=126.96 nrd=0.002636 nrs=0.002636 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=58 L=0.15 nf=10 mult=1 ad=8.41 as=10.092 pd=60.9 ps=73.08 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second stage: out is lobK, active low,
into its phase's two final halves in
aldpole_mixer (2 x 243/81 um), a taper
of about 4. The N is half the P for a
fast fall of out, which turns on the
final P and raises the switch gate} 360 290 0 0 0.25 0.25 {}
N 420 0 430 0 {lab=vdd}
N 430 0 430 -30 {lab=vdd}
N 430 -30 420 -30 {lab=vdd}
N 420 -30 420 -100 {lab=vdd}
N 420 150 430 150 {lab=vss}
N 430 150 430 180 {lab=vss}
N 430 180 420 180 {lab=vss}
N 420 180 420 250 {lab=vss}
N 380 0 360 0 {lab=stage1}
N 360 0 360 150 {lab=stage1}
N 360 150 380 150 {lab=stage1}
N 20 75 360 75 {lab=stage1}
N 420 30 420 120 {lab=out}
N 420 75 700 75 {lab=out}
C {lab_pin.sym} 700 75 0 1 {name=l6 sig_type=std_logic lab=out}
