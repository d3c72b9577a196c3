v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
aldpole_mixer.sch  double-balanced 4-path NMOS passive mixer
-------------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=rfp}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=rfn}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=lo0}
C {ipin.sym} -380 -290 0 0 {name=p4 lab=lo1}
C {ipin.sym} -380 -260 0 0 {name=p5 lab=lo2}
C {ipin.sym} -380 -230 0 0 {name=p6 lab=lo3}
C {iopin.sym} -380 -200 0 0 {name=p7 lab=bbip}
C {iopin.sym} -380 -170 0 0 {name=p8 lab=bbin}
C {iopin.sym} -380 -140 0 0 {name=p9 lab=bbqp}
C {iopin.sym} -380 -110 0 0 {name=p10 lab=bbqn}
C {iopin.sym} -380 -80 0 0 {name=p11 lab=vdd}
C {iopin.sym} -380 -50 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=bbip}
C {lab_pin.sym} 20 30 0 1 {name=l104 sig_type=std_logic lab=bbip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l105 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 240 0 0 0 {name=l106 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 280 0 0 1 {name=l107 sig_type=std_logic lab=bbin}
C {lab_pin.sym} 280 30 0 1 {name=l108 sig_type=std_logic lab=bbin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l109 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 0 0 0 {name=l110 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 540 0 0 1 {name=l111 sig_type=std_logic lab=bbin}
C {lab_pin.sym} 540 30 0 1 {name=l112 sig_type=std_logic lab=bbin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l113 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 760 0 0 0 {name=l114 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 800 0 0 1 {name=l115 sig_type=std_logic lab=bbip}
C {lab_pin.sym} 800 30 0 1 {name=l116 sig_type=std_logic lab=bbip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l117 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -20 300 0 0 {name=l118 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 20 300 0 1 {name=l119 sig_type=std_logic lab=bbqp}
C {lab_pin.sym} 20 330 0 1 {name=l120 sig_type=std_logic lab=bbqp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 300 0 0 {name=M6 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l121 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 240 300 0 0 {name=l122 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 280 300 0 1 {name=l123 sig_type=std_logic lab=bbqn}
C {lab_pin.sym} 280 330 0 1 {name=l124 sig_type=std_logic lab=bbqn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=M7 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l125 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 300 0 0 {name=l126 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 540 300 0 1 {name=l127 sig_type=std_logic lab=bbqn}
C {lab_pin.sym} 540 330 0 1 {name=l128 sig_type=std_logic lab=bbqn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=M8 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l129 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 760 300 0 0 {name=l130 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 800 300 0 1 {name=l131 sig_type=std_logic lab=bbqp}
C {lab_pin.sym} 800 330 0 1 {name=l132 sig_type=std_logic lab=bbqp}
T {I switches} -20 -110 0 0 0.3 0.3 {}
T {Q switches, same sizes and routing as I} -20 190 0 0 0.3 0.3 {}
T {200/0.15 lvt, 20 fingers of 10 um:
Ron about 6.1 ohm tt, 8.7-10.5 ohm ss, port 0.56 pF a side.
10 um fingers fall in the kit's wide bin, whose Vth is
24 mV lower at ss_cold than that of 5 um fingers} 0 80 0 0 0.2 0.2 {}
T {each switch its own instance,
so each draws its own mismatch.
Bodies in isolated p-wells (deep n-well
on vdd), one per baseband node, tied to
it: no body effect, Vov 0.33 V at ss_cold} 520 80 0 0 0.2 0.2 {}
T {vdd biases only the deep n-well and its ring, vss only
the substrate tap: no device in the drawn cell has a
terminal on either. Magic extracts no device for the
p-well/deep n-well junction, so none is drawn here.} 1000 80 0 0 0.2 0.2 {}
