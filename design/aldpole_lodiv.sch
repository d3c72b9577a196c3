v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ckp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ckn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=pb0}
C {opin.sym} -600 -250 0 0 {name=p6 lab=pb1}
C {opin.sym} -600 -220 0 0 {name=p7 lab=pb2}
C {opin.sym} -600 -190 0 0 {name=p8 lab=pb3}
T {------------------------------------------------------------
aldpole_lodiv.sch  divide-by-two and 25% phase gating
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {master latch, transparent while ckp is high} -40 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 20 -220 {lab=vdd}
C {lab_pin.sym} 20 -220 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 190 20 220 {lab=vss}
C {lab_pin.sym} 20 220 3 0 {name=l2 sig_type=std_logic lab=vss}
N 20 -60 30 -60 {lab=vdd}
N 30 -60 30 -190 {lab=vdd}
N 30 -190 20 -190 {lab=vdd}
N 20 -160 30 -160 {lab=vdd}
N 20 60 30 60 {lab=vss}
N 30 60 30 190 {lab=vss}
N 30 190 20 190 {lab=vss}
N 20 160 30 160 {lab=vss}
N 20 -130 20 -90 {lab=ib_stack_p}
C {lab_wire.sym} 20 -110 0 0 {name=l3 sig_type=std_logic lab=ib_stack_p}
N 20 90 20 130 {lab=ib_stack_n}
C {lab_wire.sym} 20 110 0 0 {name=l4 sig_type=std_logic lab=ib_stack_n}
N 20 -30 20 30 {lab=ib}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=ckp}
N -20 -160 -80 -160 {lab=qb}
N -80 -160 -80 160 {lab=qb}
N -80 160 -20 160 {lab=qb}
C {lab_pin.sym} -140 0 0 0 {name=l7 sig_type=std_logic lab=qb}
N -140 0 -80 0 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 370 20 340 {lab=vdd}
C {lab_pin.sym} 20 340 1 0 {name=l8 sig_type=std_logic lab=vdd}
N 20 750 20 780 {lab=vss}
C {lab_pin.sym} 20 780 3 0 {name=l9 sig_type=std_logic lab=vss}
N 20 500 30 500 {lab=vdd}
N 30 500 30 370 {lab=vdd}
N 30 370 20 370 {lab=vdd}
N 20 400 30 400 {lab=vdd}
N 20 620 30 620 {lab=vss}
N 30 620 30 750 {lab=vss}
N 30 750 20 750 {lab=vss}
N 20 720 30 720 {lab=vss}
N 20 430 20 470 {lab=i_stack_p}
C {lab_wire.sym} 20 450 0 0 {name=l10 sig_type=std_logic lab=i_stack_p}
N 20 650 20 690 {lab=i_stack_n}
C {lab_wire.sym} 20 670 0 0 {name=l11 sig_type=std_logic lab=i_stack_n}
N 20 530 20 590 {lab=i}
C {lab_pin.sym} -20 500 0 0 {name=l12 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 620 0 0 {name=l13 sig_type=std_logic lab=ckp}
N -20 400 -80 400 {lab=q}
N -80 400 -80 720 {lab=q}
N -80 720 -20 720 {lab=q}
C {lab_pin.sym} -140 560 0 0 {name=l14 sig_type=std_logic lab=q}
N -140 560 -80 560 {lab=q}
T {clocked inverters: N 3, P 8 for the toggle limit
into the gates and the other latch, wiring drawn.
Clock devices sit at the output, so the
stack node is already charged at the edge.} 150 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=M11 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M12 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 180 330 180 {lab=vdd}
N 330 180 330 150 {lab=vdd}
N 330 150 320 150 {lab=vdd}
N 320 380 330 380 {lab=vss}
N 330 380 330 410 {lab=vss}
N 330 410 320 410 {lab=vss}
N 320 150 320 120 {lab=vdd}
C {lab_pin.sym} 320 120 1 0 {name=l15 sig_type=std_logic lab=vdd}
N 320 410 320 440 {lab=vss}
C {lab_pin.sym} 320 440 3 0 {name=l16 sig_type=std_logic lab=vss}
N 320 210 320 350 {lab=i}
N 280 180 260 180 {lab=ib}
N 280 380 260 380 {lab=ib}
N 260 0 260 380 {lab=ib}
N 320 280 450 280 {lab=i}
N 450 280 450 560 {lab=i}
C {sky130_fd_pr/pfet_01v8.sym} 580 180 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 380 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 180 610 180 {lab=vdd}
N 610 180 610 150 {lab=vdd}
N 610 150 600 150 {lab=vdd}
N 600 380 610 380 {lab=vss}
N 610 380 610 410 {lab=vss}
N 610 410 600 410 {lab=vss}
N 600 150 600 120 {lab=vdd}
C {lab_pin.sym} 600 120 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 600 410 600 440 {lab=vss}
C {lab_pin.sym} 600 440 3 0 {name=l18 sig_type=std_logic lab=vss}
N 600 210 600 350 {lab=ib}
N 560 180 540 180 {lab=i}
N 560 380 540 380 {lab=i}
N 540 560 540 180 {lab=i}
N 600 280 730 280 {lab=ib}
N 730 280 730 0 {lab=ib}
T {keeper: must split the true and
complement outputs within one hold
phase at ss_hot; at half this size
the divider can lock with i = ib and
q = qb. The two halves differ by 20%
so the balanced state is not held by
symmetry alone.} 880 150 0 0 0.25 0.25 {}
N 20 0 830 0 {lab=ib}
C {lab_pin.sym} 830 0 0 1 {name=l19 sig_type=std_logic lab=ib}
N 20 560 830 560 {lab=i}
C {lab_pin.sym} 830 560 0 1 {name=l20 sig_type=std_logic lab=i}
T {slave latch, transparent while ckn is high} -40 970 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=M13 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M16 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1110 20 1080 {lab=vdd}
C {lab_pin.sym} 20 1080 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 20 1490 20 1520 {lab=vss}
C {lab_pin.sym} 20 1520 3 0 {name=l22 sig_type=std_logic lab=vss}
N 20 1240 30 1240 {lab=vdd}
N 30 1240 30 1110 {lab=vdd}
N 30 1110 20 1110 {lab=vdd}
N 20 1140 30 1140 {lab=vdd}
N 20 1360 30 1360 {lab=vss}
N 30 1360 30 1490 {lab=vss}
N 30 1490 20 1490 {lab=vss}
N 20 1460 30 1460 {lab=vss}
N 20 1170 20 1210 {lab=qb_stack_p}
C {lab_wire.sym} 20 1190 0 0 {name=l23 sig_type=std_logic lab=qb_stack_p}
N 20 1390 20 1430 {lab=qb_stack_n}
C {lab_wire.sym} 20 1410 0 0 {name=l24 sig_type=std_logic lab=qb_stack_n}
N 20 1270 20 1330 {lab=qb}
C {lab_pin.sym} -20 1240 0 0 {name=l25 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -20 1360 0 0 {name=l26 sig_type=std_logic lab=ckn}
N -20 1140 -80 1140 {lab=i}
N -80 1140 -80 1460 {lab=i}
N -80 1460 -20 1460 {lab=i}
C {lab_pin.sym} -140 1300 0 0 {name=l27 sig_type=std_logic lab=i}
N -140 1300 -80 1300 {lab=i}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M17 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M18 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=M20 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1670 20 1640 {lab=vdd}
C {lab_pin.sym} 20 1640 1 0 {name=l28 sig_type=std_logic lab=vdd}
N 20 2050 20 2080 {lab=vss}
C {lab_pin.sym} 20 2080 3 0 {name=l29 sig_type=std_logic lab=vss}
N 20 1800 30 1800 {lab=vdd}
N 30 1800 30 1670 {lab=vdd}
N 30 1670 20 1670 {lab=vdd}
N 20 1700 30 1700 {lab=vdd}
N 20 1920 30 1920 {lab=vss}
N 30 1920 30 2050 {lab=vss}
N 30 2050 20 2050 {lab=vss}
N 20 2020 30 2020 {lab=vss}
N 20 1730 20 1770 {lab=q_stack_p}
C {lab_wire.sym} 20 1750 0 0 {name=l30 sig_type=std_logic lab=q_stack_p}
N 20 1950 20 1990 {lab=q_stack_n}
C {lab_wire.sym} 20 1970 0 0 {name=l31 sig_type=std_logic lab=q_stack_n}
N 20 1830 20 1890 {lab=q}
C {lab_pin.sym} -20 1800 0 0 {name=l32 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -20 1920 0 0 {name=l33 sig_type=std_logic lab=ckn}
N -20 1700 -80 1700 {lab=ib}
N -80 1700 -80 2020 {lab=ib}
N -80 2020 -20 2020 {lab=ib}
C {lab_pin.sym} -140 1860 0 0 {name=l34 sig_type=std_logic lab=ib}
N -140 1860 -80 1860 {lab=ib}
T {clocked inverters: N 3, P 8 for the toggle limit
into the gates and the other latch, wiring drawn.
Clock devices sit at the output, so the
stack node is already charged at the edge.} 150 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=M23 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1680 0 0 {name=M24 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1480 330 1480 {lab=vdd}
N 330 1480 330 1450 {lab=vdd}
N 330 1450 320 1450 {lab=vdd}
N 320 1680 330 1680 {lab=vss}
N 330 1680 330 1710 {lab=vss}
N 330 1710 320 1710 {lab=vss}
N 320 1450 320 1420 {lab=vdd}
C {lab_pin.sym} 320 1420 1 0 {name=l35 sig_type=std_logic lab=vdd}
N 320 1710 320 1740 {lab=vss}
C {lab_pin.sym} 320 1740 3 0 {name=l36 sig_type=std_logic lab=vss}
N 320 1510 320 1650 {lab=q}
N 280 1480 260 1480 {lab=qb}
N 280 1680 260 1680 {lab=qb}
N 260 1300 260 1680 {lab=qb}
N 320 1580 450 1580 {lab=q}
N 450 1580 450 1860 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 580 1480 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1680 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 1480 610 1480 {lab=vdd}
N 610 1480 610 1450 {lab=vdd}
N 610 1450 600 1450 {lab=vdd}
N 600 1680 610 1680 {lab=vss}
N 610 1680 610 1710 {lab=vss}
N 610 1710 600 1710 {lab=vss}
N 600 1450 600 1420 {lab=vdd}
C {lab_pin.sym} 600 1420 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 600 1710 600 1740 {lab=vss}
C {lab_pin.sym} 600 1740 3 0 {name=l38 sig_type=std_logic lab=vss}
N 600 1510 600 1650 {lab=qb}
N 560 1480 540 1480 {lab=q}
N 560 1680 540 1680 {lab=q}
N 540 1860 540 1480 {lab=q}
N 600 1580 730 1580 {lab=qb}
N 730 1580 730 1300 {lab=qb}
T {keeper: must split the true and
complement outputs within one hold
phase at ss_hot; at half this size
the divider can lock with i = ib and
q = qb. The two halves differ by 20%
so the balanced state is not held by
symmetry alone.} 880 1450 0 0 0.25 0.25 {}
N 20 1300 830 1300 {lab=qb}
C {lab_pin.sym} 830 1300 0 1 {name=l39 sig_type=std_logic lab=qb}
N 20 1860 830 1860 {lab=q}
C {lab_pin.sym} 830 1860 0 1 {name=l40 sig_type=std_logic lab=q}
T {retimed 25% gating, active low: pb0 = nand(qb, ckp), pb1 = nand(i, ckn), pb2 = nand(q, ckp), pb3 = nand(ib, ckn)} -40 2300 0 0 0.4 0.4 {}
T {Each gate is open for the clock half in which its latch output is held, so both edges
of a phase follow a clock edge. The setup margin is half a clock period less a latch
delay. The hold margin is one latch delay, from the clock edge that closes the gate
to the next change of its latch output.} -40 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2550 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 2550 0 0 {name=M26 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 2520 20 2490 {lab=vdd}
C {lab_pin.sym} 20 2490 1 0 {name=l100 sig_type=std_logic lab=vdd}
N 20 2550 30 2550 {lab=vdd}
N 30 2550 30 2520 {lab=vdd}
N 30 2520 20 2520 {lab=vdd}
N 270 2520 270 2490 {lab=vdd}
C {lab_pin.sym} 270 2490 1 0 {name=l101 sig_type=std_logic lab=vdd}
N 270 2550 280 2550 {lab=vdd}
N 280 2550 280 2520 {lab=vdd}
N 280 2520 270 2520 {lab=vdd}
C {lab_pin.sym} -60 2550 0 0 {name=l102 sig_type=std_logic lab=qb}
N -60 2550 -20 2550 {lab=qb}
C {lab_pin.sym} 190 2550 0 0 {name=l103 sig_type=std_logic lab=ckp}
N 190 2550 230 2550 {lab=ckp}
N 20 2580 20 2680 {lab=pb0}
N 20 2620 270 2620 {lab=pb0}
N 270 2580 270 2620 {lab=pb0}
N 270 2620 380 2620 {lab=pb0}
C {lab_pin.sym} 380 2620 0 1 {name=l104 sig_type=std_logic lab=pb0}
C {sky130_fd_pr/res_high_po.sym} 20 2710 0 0 {name=R1 W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
N -40 2710 0 2710 {lab=vss}
C {lab_pin.sym} -40 2710 0 0 {name=l105 sig_type=std_logic lab=vss}
N 20 2740 20 2790 {lab=pb0_res}
C {lab_wire.sym} 20 2765 0 0 {name=l106 sig_type=std_logic lab=pb0_res}
C {sky130_fd_pr/nfet_01v8.sym} 0 2820 0 0 {name=M27 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2920 0 0 {name=M28 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 2820 30 2820 {lab=vss}
N 30 2820 30 2950 {lab=vss}
N 30 2950 20 2950 {lab=vss}
N 20 2920 30 2920 {lab=vss}
N 20 2850 20 2890 {lab=pb0_stack}
C {lab_wire.sym} 20 2870 0 0 {name=l107 sig_type=std_logic lab=pb0_stack}
N 20 2950 20 2980 {lab=vss}
C {lab_pin.sym} 20 2980 3 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2820 0 0 {name=l109 sig_type=std_logic lab=ckp}
N -60 2820 -20 2820 {lab=ckp}
C {lab_pin.sym} -60 2920 0 0 {name=l110 sig_type=std_logic lab=qb}
N -60 2920 -20 2920 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 500 2550 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 2550 0 0 {name=M30 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 2520 520 2490 {lab=vdd}
C {lab_pin.sym} 520 2490 1 0 {name=l111 sig_type=std_logic lab=vdd}
N 520 2550 530 2550 {lab=vdd}
N 530 2550 530 2520 {lab=vdd}
N 530 2520 520 2520 {lab=vdd}
N 770 2520 770 2490 {lab=vdd}
C {lab_pin.sym} 770 2490 1 0 {name=l112 sig_type=std_logic lab=vdd}
N 770 2550 780 2550 {lab=vdd}
N 780 2550 780 2520 {lab=vdd}
N 780 2520 770 2520 {lab=vdd}
C {lab_pin.sym} 440 2550 0 0 {name=l113 sig_type=std_logic lab=i}
N 440 2550 480 2550 {lab=i}
C {lab_pin.sym} 690 2550 0 0 {name=l114 sig_type=std_logic lab=ckn}
N 690 2550 730 2550 {lab=ckn}
N 520 2580 520 2680 {lab=pb1}
N 520 2620 770 2620 {lab=pb1}
N 770 2580 770 2620 {lab=pb1}
N 770 2620 880 2620 {lab=pb1}
C {lab_pin.sym} 880 2620 0 1 {name=l115 sig_type=std_logic lab=pb1}
C {sky130_fd_pr/res_high_po.sym} 520 2710 0 0 {name=R2 W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
N 460 2710 500 2710 {lab=vss}
C {lab_pin.sym} 460 2710 0 0 {name=l116 sig_type=std_logic lab=vss}
N 520 2740 520 2790 {lab=pb1_res}
C {lab_wire.sym} 520 2765 0 0 {name=l117 sig_type=std_logic lab=pb1_res}
C {sky130_fd_pr/nfet_01v8.sym} 500 2820 0 0 {name=M31 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 2920 0 0 {name=M32 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 2820 530 2820 {lab=vss}
N 530 2820 530 2950 {lab=vss}
N 530 2950 520 2950 {lab=vss}
N 520 2920 530 2920 {lab=vss}
N 520 2850 520 2890 {lab=pb1_stack}
C {lab_wire.sym} 520 2870 0 0 {name=l118 sig_type=std_logic lab=pb1_stack}
N 520 2950 520 2980 {lab=vss}
C {lab_pin.sym} 520 2980 3 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2820 0 0 {name=l120 sig_type=std_logic lab=ckn}
N 440 2820 480 2820 {lab=ckn}
C {lab_pin.sym} 440 2920 0 0 {name=l121 sig_type=std_logic lab=i}
N 440 2920 480 2920 {lab=i}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2550 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1250 2550 0 0 {name=M34 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 2520 1020 2490 {lab=vdd}
C {lab_pin.sym} 1020 2490 1 0 {name=l122 sig_type=std_logic lab=vdd}
N 1020 2550 1030 2550 {lab=vdd}
N 1030 2550 1030 2520 {lab=vdd}
N 1030 2520 1020 2520 {lab=vdd}
N 1270 2520 1270 2490 {lab=vdd}
C {lab_pin.sym} 1270 2490 1 0 {name=l123 sig_type=std_logic lab=vdd}
N 1270 2550 1280 2550 {lab=vdd}
N 1280 2550 1280 2520 {lab=vdd}
N 1280 2520 1270 2520 {lab=vdd}
C {lab_pin.sym} 940 2550 0 0 {name=l124 sig_type=std_logic lab=q}
N 940 2550 980 2550 {lab=q}
C {lab_pin.sym} 1190 2550 0 0 {name=l125 sig_type=std_logic lab=ckp}
N 1190 2550 1230 2550 {lab=ckp}
N 1020 2580 1020 2680 {lab=pb2}
N 1020 2620 1270 2620 {lab=pb2}
N 1270 2580 1270 2620 {lab=pb2}
N 1270 2620 1380 2620 {lab=pb2}
C {lab_pin.sym} 1380 2620 0 1 {name=l126 sig_type=std_logic lab=pb2}
C {sky130_fd_pr/res_high_po.sym} 1020 2710 0 0 {name=R3 W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
N 960 2710 1000 2710 {lab=vss}
C {lab_pin.sym} 960 2710 0 0 {name=l127 sig_type=std_logic lab=vss}
N 1020 2740 1020 2790 {lab=pb2_res}
C {lab_wire.sym} 1020 2765 0 0 {name=l128 sig_type=std_logic lab=pb2_res}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2820 0 0 {name=M35 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2920 0 0 {name=M36 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 2820 1030 2820 {lab=vss}
N 1030 2820 1030 2950 {lab=vss}
N 1030 2950 1020 2950 {lab=vss}
N 1020 2920 1030 2920 {lab=vss}
N 1020 2850 1020 2890 {lab=pb2_stack}
C {lab_wire.sym} 1020 2870 0 0 {name=l129 sig_type=std_logic lab=pb2_stack}
N 1020 2950 1020 2980 {lab=vss}
C {lab_pin.sym} 1020 2980 3 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2820 0 0 {name=l131 sig_type=std_logic lab=ckp}
N 940 2820 980 2820 {lab=ckp}
C {lab_pin.sym} 940 2920 0 0 {name=l132 sig_type=std_logic lab=q}
N 940 2920 980 2920 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2550 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2550 0 0 {name=M38 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 2520 1520 2490 {lab=vdd}
C {lab_pin.sym} 1520 2490 1 0 {name=l133 sig_type=std_logic lab=vdd}
N 1520 2550 1530 2550 {lab=vdd}
N 1530 2550 1530 2520 {lab=vdd}
N 1530 2520 1520 2520 {lab=vdd}
N 1770 2520 1770 2490 {lab=vdd}
C {lab_pin.sym} 1770 2490 1 0 {name=l134 sig_type=std_logic lab=vdd}
N 1770 2550 1780 2550 {lab=vdd}
N 1780 2550 1780 2520 {lab=vdd}
N 1780 2520 1770 2520 {lab=vdd}
C {lab_pin.sym} 1440 2550 0 0 {name=l135 sig_type=std_logic lab=ib}
N 1440 2550 1480 2550 {lab=ib}
C {lab_pin.sym} 1690 2550 0 0 {name=l136 sig_type=std_logic lab=ckn}
N 1690 2550 1730 2550 {lab=ckn}
N 1520 2580 1520 2680 {lab=pb3}
N 1520 2620 1770 2620 {lab=pb3}
N 1770 2580 1770 2620 {lab=pb3}
N 1770 2620 1880 2620 {lab=pb3}
C {lab_pin.sym} 1880 2620 0 1 {name=l137 sig_type=std_logic lab=pb3}
C {sky130_fd_pr/res_high_po.sym} 1520 2710 0 0 {name=R4 W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
N 1460 2710 1500 2710 {lab=vss}
C {lab_pin.sym} 1460 2710 0 0 {name=l138 sig_type=std_logic lab=vss}
N 1520 2740 1520 2790 {lab=pb3_res}
C {lab_wire.sym} 1520 2765 0 0 {name=l139 sig_type=std_logic lab=pb3_res}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2820 0 0 {name=M39 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2920 0 0 {name=M40 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 2820 1530 2820 {lab=vss}
N 1530 2820 1530 2950 {lab=vss}
N 1530 2950 1520 2950 {lab=vss}
N 1520 2920 1530 2920 {lab=vss}
N 1520 2850 1520 2890 {lab=pb3_stack}
C {lab_wire.sym} 1520 2870 0 0 {name=l140 sig_type=std_logic lab=pb3_stack}
N 1520 2950 1520 2980 {lab=vss}
C {lab_pin.sym} 1520 2980 3 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 2820 0 0 {name=l142 sig_type=std_logic lab=ckn}
N 1440 2820 1480 2820 {lab=ckn}
C {lab_pin.sym} 1440 2920 0 0 {name=l143 sig_type=std_logic lab=ib}
N 1440 2920 1480 2920 {lab=ib}
T {Clock PMOS 8 um pulls pb up at the edge that closes
the gate. The data input falls only while the clock holds
pb high, so the data PMOS is a 2 um keeper that loads
the latch little.} 2000 2500 0 0 0.25 0.25 {}
T {R1 to R4 (res_high_po 1.41/0.51 um, 395 ohm at tt) slow
only the fall of pb, which reaches the switch gate as its rise
two driver inverters and a final half later. The neighbour's pb
rises through its clock PMOS on the same clock edge, so the
neighbour's switch gate falls first. That lag is the designed
non-overlap of adjacent phases. L is 0.51 um, the shortest
that the drawn cell passes DRC with.} 2000 2660 0 0 0.25 0.25 {}
T {N 8 and 8 in series, the clock device on the output side.
The data input settles while the gate is closed, so the
stack node is already at vss when the clock opens it.} 2000 2820 0 0 0.25 0.25 {}
