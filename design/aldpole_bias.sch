v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
aldpole_bias.sch  bias mirrors and common-mode reference
----------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 -280 0 0 {name=p4 lab=ib_i}
C {opin.sym} -600 -240 0 0 {name=p5 lab=ib_q}
C {opin.sym} -600 -200 0 0 {name=p6 lab=vcm}
T {With ibias at 0 every mirror gate falls to vss: ib_i and ib_q sink
nothing and vcm falls, so both amplifiers turn off.} -600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20 uA reference diode} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBI W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA to the I amplifier} 360 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBQ W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ib_q}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA to the Q amplifier,
its own device} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MBV W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=pv}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {20 uA for the replica} 960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MBP W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=pv}
C {lab_pin.sym} 920 -300 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l20 sig_type=std_logic lab=pv}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MBR W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1220 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l24 sig_type=std_logic lab=vcm}
T {20 uA into the replica} 1260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MREP W=12 L=0.3 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica of MN1: 12/0.3 at 20 uA,
1.67 uA/um as in the amplifier} 1260 -20 0 0 0.25 0.25 {}
C {capa.sym} 0 300 0 0 {name=Cwv m=1 value=50f}
C {lab_pin.sym} 0 270 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 330 0 0 {name=l30 sig_type=std_logic lab=vss}
T {vcm line to both amplifiers} 30 280 0 0 0.25 0.25 {}
C {capa.sym} 400 300 0 0 {name=Cwi m=1 value=30f}
C {lab_pin.sym} 400 270 0 0 {name=l31 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 400 330 0 0 {name=l32 sig_type=std_logic lab=vss}
T {ib_i line to the I amplifier} 430 280 0 0 0.25 0.25 {}
C {capa.sym} 800 300 0 0 {name=Cwq m=1 value=30f}
C {lab_pin.sym} 800 270 0 0 {name=l33 sig_type=std_logic lab=ib_q}
C {lab_pin.sym} 800 330 0 0 {name=l34 sig_type=std_logic lab=vss}
T {ib_q line to the Q amplifier} 830 280 0 0 0.25 0.25 {}
