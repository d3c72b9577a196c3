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
aldpole_lodrv.sch  tapered driver of one LO phase, inverting
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 -100 820 -100 {lab=vdd}
C {lab_pin.sym} -120 250 0 0 {name=l2 sig_type=std_logic lab=vss}
N -120 250 820 250 {lab=vss}
C {lab_pin.sym} -120 75 0 0 {name=l3 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=3.5 L=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first stage: near the
gating gate's own size,
so the divider sees a
light load} -40 290 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=34 L=0.15 nf=8 mult=1 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0.008529 nrs=0.008529 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=13 L=0.15 nf=4 mult=1 ad=1.885 as=2.8275 pd=14.16 ps=21.24 nrd=0.02231 nrs=0.02231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper about 4} 360 290 0 0 0.25 0.25 {}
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
N 420 30 420 120 {lab=stage2}
C {lab_wire.sym} 580 75 0 0 {name=l5 sig_type=std_logic lab=stage2}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=110 L=0.15 nf=22 mult=1 ad=15.95 as=17.4 pd=116.38 ps=126.96 nrd=0.002636 nrs=0.002636 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 W=52 L=0.15 nf=10 mult=1 ad=7.54 as=9.048 pd=54.9 ps=65.88 nrd=0.005577 nrs=0.005577 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {last stage: drives the inputs of its
phase's two final halves in aldpole_mixer
(2 x 243/81 um); taper about 3. The wide N
makes the falling out, which the final
P turns into the switch gate's rise} 760 290 0 0 0.25 0.25 {}
N 820 0 830 0 {lab=vdd}
N 830 0 830 -30 {lab=vdd}
N 830 -30 820 -30 {lab=vdd}
N 820 -30 820 -100 {lab=vdd}
N 820 150 830 150 {lab=vss}
N 830 150 830 180 {lab=vss}
N 830 180 820 180 {lab=vss}
N 820 180 820 250 {lab=vss}
N 780 0 760 0 {lab=stage2}
N 760 0 760 150 {lab=stage2}
N 760 150 780 150 {lab=stage2}
N 420 75 760 75 {lab=stage2}
N 820 30 820 120 {lab=out}
N 820 75 1100 75 {lab=out}
C {lab_pin.sym} 1100 75 0 1 {name=l6 sig_type=std_logic lab=out}
