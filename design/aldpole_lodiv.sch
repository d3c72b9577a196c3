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
C {opin.sym} -600 -280 0 0 {name=p5 lab=lo0}
C {opin.sym} -600 -250 0 0 {name=p6 lab=lo1}
C {opin.sym} -600 -220 0 0 {name=p7 lab=lo2}
C {opin.sym} -600 -190 0 0 {name=p8 lab=lo3}
T {------------------------------------------------------------
aldpole_lodiv.sch  divide-by-two and 25% phase gating
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {master latch, transparent while ckp is high} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=ib_stack_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=ib_stack_p}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 180 0 0 {name=l10 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l12 sig_type=std_logic lab=ib_stack_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=ib_stack_n}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=M5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -60 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 -60 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -30 0 1 {name=l20 sig_type=std_logic lab=i_stack_p}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l21 sig_type=std_logic lab=i_stack_p}
C {lab_pin.sym} 400 60 0 0 {name=l22 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 60 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 90 0 1 {name=l24 sig_type=std_logic lab=i}
C {sky130_fd_pr/nfet_01v8.sym} 420 180 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l25 sig_type=std_logic lab=i}
C {lab_pin.sym} 400 180 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 210 0 1 {name=l28 sig_type=std_logic lab=i_stack_n}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l29 sig_type=std_logic lab=i_stack_n}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clocked inverters: N 3, P 8 toggle past 3 GHz
at ss_hot into the gating and the other latch.
Clock devices sit at the output, so the
stack node is already charged at the edge.} 90 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l34 sig_type=std_logic lab=i}
C {lab_pin.sym} 920 -60 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l36 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l37 sig_type=std_logic lab=ib}
C {lab_pin.sym} 880 180 0 0 {name=l38 sig_type=std_logic lab=i}
C {lab_pin.sym} 920 180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 210 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M11 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -60 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l44 sig_type=std_logic lab=i}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M12 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l45 sig_type=std_logic lab=i}
C {lab_pin.sym} 1180 180 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 210 0 1 {name=l48 sig_type=std_logic lab=vss}
T {keeper: must split the true and
complement outputs within one hold
phase at ss_hot; at half this size
the divider can lock with i = ib and
q = qb. The two halves differ by 20%
so the balanced state is not held by
symmetry alone.} 960 260 0 0 0.25 0.25 {}
T {slave latch, transparent while ckn is high} -40 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M13 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=i}
C {lab_pin.sym} 20 640 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l52 sig_type=std_logic lab=qb_stack_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l53 sig_type=std_logic lab=qb_stack_p}
C {lab_pin.sym} -20 760 0 0 {name=l54 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 760 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 790 0 1 {name=l56 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l57 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 880 0 0 {name=l58 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 880 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l60 sig_type=std_logic lab=qb_stack_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M16 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=qb_stack_n}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=i}
C {lab_pin.sym} 20 1000 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=M17 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 640 0 0 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 640 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 670 0 1 {name=l68 sig_type=std_logic lab=q_stack_p}
C {sky130_fd_pr/pfet_01v8.sym} 420 760 0 0 {name=M18 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 730 0 1 {name=l69 sig_type=std_logic lab=q_stack_p}
C {lab_pin.sym} 400 760 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 760 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 790 0 1 {name=l72 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 880 0 0 {name=l74 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 880 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 910 0 1 {name=l76 sig_type=std_logic lab=q_stack_n}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=M20 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l77 sig_type=std_logic lab=q_stack_n}
C {lab_pin.sym} 400 1000 0 0 {name=l78 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 1000 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1030 0 1 {name=l80 sig_type=std_logic lab=vss}
T {clocked inverters: N 3, P 8 toggle past 3 GHz
at ss_hot into the gating and the other latch.
Clock devices sit at the output, so the
stack node is already charged at the edge.} 90 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 640 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 670 0 1 {name=l84 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 880 880 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 880 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 910 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M23 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 640 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 670 0 1 {name=l92 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=M24 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 880 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 880 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 910 0 1 {name=l96 sig_type=std_logic lab=vss}
T {keeper: must split the true and
complement outputs within one hold
phase at ss_hot; at half this size
the divider can lock with i = ib and
q = qb. The two halves differ by 20%
so the balanced state is not held by
symmetry alone.} 960 960 0 0 0.25 0.25 {}
T {25% gating: lo0 = i.qb = nor(ib, q), lo1 = i.q, lo2 = ib.q, lo3 = ib.qb} -40 1250 0 0 0.4 0.4 {}
T {Each path from a latch edge to a phase edge crosses one pull-up and one pull-down,
so N/P skew over the corners cancels to first order. The input that starts a phase's rise
sits next to the output, where the series node is already at vdd.} -40 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1490 0 0 {name=M25 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1460 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1490 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1490 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1520 0 1 {name=l100 sig_type=std_logic lab=lo0_stack}
C {sky130_fd_pr/pfet_01v8.sym} 0 1610 0 0 {name=M26 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l101 sig_type=std_logic lab=lo0_stack}
C {lab_pin.sym} -20 1610 0 0 {name=l102 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1610 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1640 0 1 {name=l104 sig_type=std_logic lab=lo0}
C {sky130_fd_pr/nfet_01v8.sym} 0 1730 0 0 {name=M27 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1700 0 1 {name=l105 sig_type=std_logic lab=lo0}
C {lab_pin.sym} -20 1730 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1730 0 0 {name=M28 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1700 0 1 {name=l109 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 130 1730 0 0 {name=l110 sig_type=std_logic lab=ib}
C {lab_pin.sym} 170 1730 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1760 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1490 0 0 {name=M29 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1460 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1490 0 0 {name=l114 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 1490 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1520 0 1 {name=l116 sig_type=std_logic lab=lo1_stack}
C {sky130_fd_pr/pfet_01v8.sym} 420 1610 0 0 {name=M30 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1580 0 1 {name=l117 sig_type=std_logic lab=lo1_stack}
C {lab_pin.sym} 400 1610 0 0 {name=l118 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1610 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1640 0 1 {name=l120 sig_type=std_logic lab=lo1}
C {sky130_fd_pr/nfet_01v8.sym} 420 1730 0 0 {name=M31 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1700 0 1 {name=l121 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 400 1730 0 0 {name=l122 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 1730 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1760 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 570 1730 0 0 {name=M32 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 590 1700 0 1 {name=l125 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 550 1730 0 0 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 590 1730 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 1760 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1490 0 0 {name=M33 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1460 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1490 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1490 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1520 0 1 {name=l132 sig_type=std_logic lab=lo2_stack}
C {sky130_fd_pr/pfet_01v8.sym} 840 1610 0 0 {name=M34 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1580 0 1 {name=l133 sig_type=std_logic lab=lo2_stack}
C {lab_pin.sym} 820 1610 0 0 {name=l134 sig_type=std_logic lab=i}
C {lab_pin.sym} 860 1610 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1640 0 1 {name=l136 sig_type=std_logic lab=lo2}
C {sky130_fd_pr/nfet_01v8.sym} 840 1730 0 0 {name=M35 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1700 0 1 {name=l137 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 820 1730 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1730 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1760 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 990 1730 0 0 {name=M36 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 1700 0 1 {name=l141 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 970 1730 0 0 {name=l142 sig_type=std_logic lab=i}
C {lab_pin.sym} 1010 1730 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 1760 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1490 0 0 {name=M37 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1460 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1490 0 0 {name=l146 sig_type=std_logic lab=i}
C {lab_pin.sym} 1280 1490 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1520 0 1 {name=l148 sig_type=std_logic lab=lo3_stack}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1610 0 0 {name=M38 W=5.5 L=0.15 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.05273 nrs=0.05273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1580 0 1 {name=l149 sig_type=std_logic lab=lo3_stack}
C {lab_pin.sym} 1240 1610 0 0 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 1610 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1640 0 1 {name=l152 sig_type=std_logic lab=lo3}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1730 0 0 {name=M39 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1700 0 1 {name=l153 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1240 1730 0 0 {name=l154 sig_type=std_logic lab=i}
C {lab_pin.sym} 1280 1730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1760 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1410 1730 0 0 {name=M40 W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 1700 0 1 {name=l157 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1390 1730 0 0 {name=l158 sig_type=std_logic lab=q}
C {lab_pin.sym} 1430 1730 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 1760 0 1 {name=l160 sig_type=std_logic lab=vss}
T {P 5.5 in series, N 2.4 in parallel: the two
widths trim a phase's fall against the next
one's rise (no overlap at ff_cold, gap under
5% at ss_hot and ss_cold at the switch
threshold), wire loads included} 1700 1490 0 0 0.25 0.25 {}
T {wire loads, 0.15 fF/um} -40 1880 0 0 0.4 0.4 {}
C {capa.sym} 0 2000 0 0 {name=Cwckp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 1 {name=lw0a sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 2030 0 1 {name=lw0b sig_type=std_logic lab=vss}
T {clock trunk, 55 um M2 across both latches} -40 2050 0 0 0.2 0.2 {}
C {capa.sym} 250 2000 0 0 {name=Cwckn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 1970 0 1 {name=lw1a sig_type=std_logic lab=ckn}
C {lab_pin.sym} 250 2030 0 1 {name=lw1b sig_type=std_logic lab=vss}
T {clock trunk, 55 um M2 across both latches} 210 2050 0 0 0.2 0.2 {}
C {capa.sym} 500 2000 0 0 {name=Cwi m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1970 0 1 {name=lw2a sig_type=std_logic lab=i}
C {lab_pin.sym} 500 2030 0 1 {name=lw2b sig_type=std_logic lab=vss}
T {35 um M1/M2 to the slave and two NORs} 460 2050 0 0 0.2 0.2 {}
C {capa.sym} 750 2000 0 0 {name=Cwib m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1970 0 1 {name=lw3a sig_type=std_logic lab=ib}
C {lab_pin.sym} 750 2030 0 1 {name=lw3b sig_type=std_logic lab=vss}
T {35 um M1/M2 to the slave and two NORs} 710 2050 0 0 0.2 0.2 {}
C {capa.sym} 1000 2000 0 0 {name=Cwq m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1970 0 1 {name=lw4a sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 2030 0 1 {name=lw4b sig_type=std_logic lab=vss}
T {35 um M1/M2 to the master and two NORs} 960 2050 0 0 0.2 0.2 {}
C {capa.sym} 1250 2000 0 0 {name=Cwqb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 1970 0 1 {name=lw5a sig_type=std_logic lab=qb}
C {lab_pin.sym} 1250 2030 0 1 {name=lw5b sig_type=std_logic lab=vss}
T {35 um M1/M2 to the master and two NORs} 1210 2050 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=Cwlo0 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1970 0 1 {name=lw6a sig_type=std_logic lab=lo0}
C {lab_pin.sym} 1500 2030 0 1 {name=lw6b sig_type=std_logic lab=vss}
T {25 um M2 to the driver} 1460 2050 0 0 0.2 0.2 {}
C {capa.sym} 1750 2000 0 0 {name=Cwlo1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 1970 0 1 {name=lw7a sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1750 2030 0 1 {name=lw7b sig_type=std_logic lab=vss}
T {25 um M2 to the driver} 1710 2050 0 0 0.2 0.2 {}
C {capa.sym} 2000 2000 0 0 {name=Cwlo2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1970 0 1 {name=lw8a sig_type=std_logic lab=lo2}
C {lab_pin.sym} 2000 2030 0 1 {name=lw8b sig_type=std_logic lab=vss}
T {25 um M2 to the driver} 1960 2050 0 0 0.2 0.2 {}
C {capa.sym} 2250 2000 0 0 {name=Cwlo3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2250 1970 0 1 {name=lw9a sig_type=std_logic lab=lo3}
C {lab_pin.sym} 2250 2030 0 1 {name=lw9b sig_type=std_logic lab=vss}
T {25 um M2 to the driver} 2210 2050 0 0 0.2 0.2 {}
