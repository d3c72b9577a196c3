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
C {lab_pin.sym} 200 -90 0 0 {name=l1 sig_type=std_logic lab=ibias}
N 200 -90 1340 -90 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB0 W=20 L=2 nf=8 mult=1 ad=2.9 as=3.625 pd=22.32 ps=27.9 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA reference diode: four units of
two 2.5/2 fingers, 5 uA a unit} 260 150 0 0 0.25 0.25 {}
N 320 0 330 0 {lab=vss}
N 330 0 330 30 {lab=vss}
N 330 30 320 30 {lab=vss}
N 280 0 260 0 {lab=ibias}
N 260 0 260 -90 {lab=ibias}
N 320 30 320 110 {lab=vss}
N 320 -30 320 -90 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MBI W=10 L=2 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA to the I amplifier: two units,
common-centroid with MBQ} 620 150 0 0 0.25 0.25 {}
N 680 0 690 0 {lab=vss}
N 690 0 690 30 {lab=vss}
N 690 30 680 30 {lab=vss}
N 640 0 620 0 {lab=ibias}
N 620 0 620 -90 {lab=ibias}
N 680 30 680 110 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MBQ W=10 L=2 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA to the Q amplifier,
its own device} 980 150 0 0 0.25 0.25 {}
N 1040 0 1050 0 {lab=vss}
N 1050 0 1050 30 {lab=vss}
N 1050 30 1040 30 {lab=vss}
N 1000 0 980 0 {lab=ibias}
N 980 0 980 -90 {lab=ibias}
N 1040 30 1040 110 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MBV W=20 L=2 nf=8 mult=1 ad=2.9 as=3.625 pd=22.32 ps=27.9 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA into MBP} 1340 150 0 0 0.25 0.25 {}
N 1400 0 1410 0 {lab=vss}
N 1410 0 1410 30 {lab=vss}
N 1410 30 1400 30 {lab=vss}
N 1360 0 1340 0 {lab=ibias}
N 1340 0 1340 -90 {lab=ibias}
N 1400 30 1400 110 {lab=vss}
C {lab_pin.sym} 200 110 0 0 {name=l2 sig_type=std_logic lab=vss}
N 200 110 1900 110 {lab=vss}
N 680 -30 680 -60 {lab=ib_i}
N 680 -60 880 -60 {lab=ib_i}
C {lab_pin.sym} 880 -60 0 1 {name=l3 sig_type=std_logic lab=ib_i}
N 1040 -30 1040 -60 {lab=ib_q}
N 1040 -60 1240 -60 {lab=ib_q}
C {lab_pin.sym} 1240 -60 0 1 {name=l4 sig_type=std_logic lab=ib_q}
C {lab_pin.sym} 1340 -380 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 1340 -380 1760 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -300 0 1 {name=MBP W=24 L=2 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -300 0 0 {name=MBR W=80 L=2 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {66.7 uA into the replica: MBR/MBP = 10/3
in units of two 4/2 fingers} 1600 -470 0 0 0.25 0.25 {}
N 1400 -300 1390 -300 {lab=vdd}
N 1390 -300 1390 -330 {lab=vdd}
N 1390 -330 1400 -330 {lab=vdd}
N 1760 -300 1770 -300 {lab=vdd}
N 1770 -300 1770 -330 {lab=vdd}
N 1770 -330 1760 -330 {lab=vdd}
N 1400 -330 1400 -380 {lab=vdd}
N 1760 -330 1760 -380 {lab=vdd}
N 1400 -270 1400 -30 {lab=pv}
C {lab_wire.sym} 1400 -150 1 0 {name=l6 sig_type=std_logic lab=pv}
N 1440 -300 1720 -300 {lab=pv}
N 1400 -230 1480 -230 {lab=pv}
N 1480 -230 1480 -300 {lab=pv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 0 0 0 {name=MREP W=40 L=0.3 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of MN1: four of its 10/0.3 fingers
at 66.7 uA, 1.67 uA/um (3.33 mA a side).
lvt is binned by finger width, so the
finger is MN1's, not a wider one} 1700 150 0 0 0.25 0.25 {}
N 1760 0 1770 0 {lab=vss}
N 1770 0 1770 30 {lab=vss}
N 1770 30 1760 30 {lab=vss}
N 1760 -270 1760 -30 {lab=vcm}
N 1720 0 1700 0 {lab=vcm}
N 1700 0 1700 -100 {lab=vcm}
N 1700 -100 1760 -100 {lab=vcm}
N 1760 30 1760 110 {lab=vss}
N 1760 -150 1960 -150 {lab=vcm}
C {lab_pin.sym} 1960 -150 0 1 {name=l7 sig_type=std_logic lab=vcm}
