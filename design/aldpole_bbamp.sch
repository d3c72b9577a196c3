v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
aldpole_bbamp.sch  complementary baseband amplifier with CMFB
----------------------------------------------------------------} -700 -700 0 0 0.4 0.4 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -340 0 0 {name=p5 lab=outp}
C {opin.sym} -700 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=vcm}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=ib}
C {iopin.sym} -700 -180 0 0 {name=p9 lab=cms}
C {ipin.sym} -700 -140 0 0 {name=p10 lab=cmi}
T {ib is a current sunk by aldpole_bias, 10 uA. With ib at 0 the detector
pulls det low: MCL holds eo at vss, MPU lifts pg to vdd, the tail is off.} -700 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MP1 W=2000 L=0.35 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -220 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -220 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -190 0 0 {name=l4 sig_type=std_logic lab=outp}
T {input p: 1.6 uA/um
body on tail: no body effect, more tail headroom} 60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -220 0 0 {name=MP2 W=2000 L=0.35 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -220 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -220 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -190 0 0 {name=l8 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MN1 W=2000 L=0.3 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 20 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input n: 1.6 uA/um, Vgs = vcm, density of the replica
gm 98 mS a side with MP1 (amp, tt)} 60 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 20 0 0 {name=MN2 W=2000 L=0.3 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 20 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 20 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MT W=1600 L=0.5 nf=160 mult=1 ad=232.0 as=234.9 pd=1646.4 ps=1666.98 nrd=0.00018125 nrs=0.00018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -490 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -460 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -460 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -430 0 0 {name=l20 sig_type=std_logic lab=tail}
T {tail 6.4 mA: Vds 0.39 V, Vdsat 0.21 V at ss_cold (amp)
regular Vt: the lvt device leaked 51 uA
with pg at vdd at fs, 85 C} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 280 0 0 {name=RS1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 250 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 310 0 0 {name=l22 sig_type=std_logic lab=cms}
C {lab_pin.sym} 880 280 0 0 {name=l23 sig_type=std_logic lab=vss}
T {CM sense 20 k a side:
1 pct of the 230 ohm output} 930 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 280 0 0 {name=RS2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 250 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 310 0 0 {name=l25 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1080 280 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -460 0 0 {name=MC0 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -490 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 -460 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1370 -460 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 -430 0 0 {name=l30 sig_type=std_logic lab=cs}
T {error amplifier tail 20 uA} 1410 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -220 0 0 {name=MC1 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -250 0 0 {name=l31 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1230 -220 0 0 {name=l32 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 1270 -220 0 0 {name=l33 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1270 -190 0 0 {name=l34 sig_type=std_logic lab=eo}
T {sense side drives eo:
CM up, eo down, tail down.
cms and cmi are joined one level up,
so a bench can open the CM loop there.
40/1, about 1.1 mV offset by area:
1 mV of CM offset moves the gain 0.045 dB} 1310 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -220 0 0 {name=MC2 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -250 0 0 {name=l35 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1530 -220 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1570 -220 0 0 {name=l37 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1570 -190 0 0 {name=l38 sig_type=std_logic lab=em}
C {sky130_fd_pr/nfet_01v8.sym} 1250 20 0 0 {name=MC3 W=8 L=2 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -10 0 0 {name=l39 sig_type=std_logic lab=em}
C {lab_pin.sym} 1230 20 0 0 {name=l40 sig_type=std_logic lab=em}
C {lab_pin.sym} 1270 20 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 50 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 20 0 0 {name=MC4 W=8 L=2 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -10 0 0 {name=l43 sig_type=std_logic lab=eo}
C {lab_pin.sym} 1530 20 0 0 {name=l44 sig_type=std_logic lab=em}
C {lab_pin.sym} 1570 20 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 50 0 0 {name=l46 sig_type=std_logic lab=vss}
T {mirror load: 8/2, four times the area
of 4/1 at the same W/L and Vgs} 1610 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 280 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 250 0 0 {name=l47 sig_type=std_logic lab=eo}
C {lab_pin.sym} 1800 310 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.8 pF: dominant pole of the CM loop} 1830 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 20 0 0 {name=MDR W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -10 0 0 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 830 20 0 0 {name=l50 sig_type=std_logic lab=eo}
C {lab_pin.sym} 870 20 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 50 0 0 {name=l52 sig_type=std_logic lab=vss}
T {driver: 125 uA into the diode at tt,
Vds 0.32 V at ss_cold (pg)} 910 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -460 0 0 {name=MD W=30 L=0.5 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -460 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 870 -460 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -430 0 0 {name=l56 sig_type=std_logic lab=pg}
T {diode: tail is 53 x its current,
same 10 um fingers and Vt as MT} 910 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -460 0 0 {name=MPU W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -460 0 0 {name=l58 sig_type=std_logic lab=det}
C {lab_pin.sym} 1070 -460 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -430 0 0 {name=l60 sig_type=std_logic lab=pg}
T {off-state pull-up of pg} 1110 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -460 0 0 {name=MB W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -460 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1970 -460 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 -430 0 0 {name=l64 sig_type=std_logic lab=ib}
T {ib lands here, 10 uA} 2010 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -460 0 0 {name=MDET W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -490 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 -460 0 0 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2170 -460 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -430 0 0 {name=l68 sig_type=std_logic lab=det}
T {det high while ib flows} 2210 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -120 0 0 {name=MWK1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -150 0 0 {name=l69 sig_type=std_logic lab=det}
C {lab_pin.sym} 2130 -120 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -120 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2170 -90 0 0 {name=l72 sig_type=std_logic lab=wk}
T {weak pull-down, 1 uA:
MDET wins while ib flows} 2210 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 40 0 0 {name=MWK2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 10 0 0 {name=l73 sig_type=std_logic lab=wk}
C {lab_pin.sym} 2130 40 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 40 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2170 70 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -460 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -490 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2430 -460 0 0 {name=l78 sig_type=std_logic lab=det}
C {lab_pin.sym} 2470 -460 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2470 -430 0 0 {name=l80 sig_type=std_logic lab=detn}
T {inverter: detn high when ib is 0} 2510 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -220 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -250 0 0 {name=l81 sig_type=std_logic lab=detn}
C {lab_pin.sym} 2430 -220 0 0 {name=l82 sig_type=std_logic lab=det}
C {lab_pin.sym} 2470 -220 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 -190 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1850 20 0 0 {name=MCL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -10 0 0 {name=l85 sig_type=std_logic lab=eo}
C {lab_pin.sym} 1830 20 0 0 {name=l86 sig_type=std_logic lab=detn}
C {lab_pin.sym} 1870 20 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 50 0 0 {name=l88 sig_type=std_logic lab=vss}
T {off-state clamp of eo: the weakly
biased error amplifier would hold
eo high and MDR on} 1910 0 0 0 0.25 0.25 {}
