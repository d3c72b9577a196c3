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
aldpole_lodrv.sch  tapered switch-gate driver, non-inverting
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {first stage: near the
gating gate's own size,
so the divider sees a
light load} -40 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=24 L=0.15 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=9 L=0.15 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 150 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {taper about 3} 360 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=75 L=0.15 nf=15 mult=1 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0.0039 nrs=0.0039 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l20 sig_type=std_logic lab=stage3}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 W=36 L=0.15 nf=8 mult=1 ad=5.22 as=6.525 pd=38.32 ps=47.9 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 780 150 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {taper about 3; the wide N
pulls the last P on fast
for the ss_hot rise} 760 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 W=270 L=0.15 nf=54 mult=1 ad=39.15 as=40.6 pd=285.66 ps=296.24 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l28 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8 W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.0032 nrs=0.0032 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 150 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1220 150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {last stage: 10-90% edges
under 60 ps at ss_hot into
two 200 um switch gates;
P 3x N for the rise} 1160 220 0 0 0.25 0.25 {}
C {capa.sym} 1700 75 0 0 {name=C1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 45 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 105 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate: 300 um M2/M3
trunk to the two switch gates} 1740 120 0 0 0.25 0.25 {}
