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
C {lab_pin.sym} -180 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -180 -380 180 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPU W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off-state pull-up of pg} -190 -450 0 0 0.25 0.25 {}
N -80 -300 -70 -300 {lab=vdd}
N -70 -300 -70 -330 {lab=vdd}
N -70 -330 -80 -330 {lab=vdd}
N -80 -330 -80 -380 {lab=vdd}
C {lab_pin.sym} -180 -300 0 0 {name=l2 sig_type=std_logic lab=det}
N -180 -300 -120 -300 {lab=det}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 1 {name=MD W=30 L=0.5 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode: tail is 53 x its current,
same 10 um fingers and Vt as MT} 50 -470 0 0 0.25 0.25 {}
N 180 -300 170 -300 {lab=vdd}
N 170 -300 170 -330 {lab=vdd}
N 170 -330 180 -330 {lab=vdd}
N 180 -330 180 -380 {lab=vdd}
N -80 -270 -80 -230 {lab=pg}
N -80 -230 260 -230 {lab=pg}
N 180 -270 180 -230 {lab=pg}
N 260 -230 260 -300 {lab=pg}
N 220 -300 1060 -300 {lab=pg}
C {lab_wire.sym} 600 -300 0 0 {name=l3 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MDR W=80 L=0.5 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {driver: 125 uA into the diode at tt,
Vds 0.32 V at ss_cold (pg)
80/0.5: eo equals its Vgs, 0.67 V at fs, 85 C,
1.62 V, which keeps MC1 saturated (0.76 V at 20/0.5)} 60 30 0 0 0.25 0.25 {}
N 180 -100 190 -100 {lab=vss}
N 190 -100 190 -70 {lab=vss}
N 190 -70 180 -70 {lab=vss}
N 180 -130 180 -230 {lab=pg}
C {lab_pin.sym} 80 -100 0 0 {name=l4 sig_type=std_logic lab=eo}
N 80 -100 140 -100 {lab=eo}
C {lab_pin.sym} 180 -20 3 0 {name=l5 sig_type=std_logic lab=vss}
N 180 -70 180 -20 {lab=vss}
C {lab_pin.sym} 1020 -380 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 1020 -380 1100 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MT W=1600 L=0.5 nf=160 mult=1 ad=232.0 as=234.9 pd=1646.4 ps=1666.98 nrd=0.00018125 nrs=0.00018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 6.4 mA: Vds 0.39 V, Vdsat 0.21 V at ss_cold (amp)
regular Vt: the lvt device leaked 51 uA
with pg at vdd at fs, 85 C} 1210 -345 0 0 0.25 0.25 {}
N 1100 -300 1110 -300 {lab=vdd}
N 1110 -300 1110 -330 {lab=vdd}
N 1110 -330 1100 -330 {lab=vdd}
N 1100 -330 1100 -380 {lab=vdd}
N 1100 -270 1100 -220 {lab=tail}
N 920 -220 1380 -220 {lab=tail}
C {lab_wire.sym} 1000 -220 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MP1 W=2000 L=0.35 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input p: 1.6 uA/um
body on vdd: Vsd equals Vsg through RF,
and the body effect raises both to 0.33 V
at fs, 85 C, 1.62 V (0.21 V, body on tail)} 380 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 50 0 0 {name=MN1 W=2000 L=0.3 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input n: 1.6 uA/um, Vgs = vcm, density of the replica
gm 98 mS a side with MP1 (amp, tt)} 380 60 0 0 0.25 0.25 {}
N 920 -150 960 -150 {lab=vdd}
C {lab_pin.sym} 960 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 920 50 930 50 {lab=vss}
N 930 50 930 80 {lab=vss}
N 930 80 920 80 {lab=vss}
N 920 -180 920 -220 {lab=tail}
N 920 -120 920 20 {lab=outp}
N 920 80 920 130 {lab=vss}
N 880 -150 860 -150 {lab=inp}
N 860 -150 860 50 {lab=inp}
N 860 50 880 50 {lab=inp}
C {lab_pin.sym} 800 -50 0 0 {name=l8 sig_type=std_logic lab=inp}
N 800 -50 860 -50 {lab=inp}
C {lab_pin.sym} 1000 -50 0 1 {name=l9 sig_type=std_logic lab=outp}
N 920 -50 1000 -50 {lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 1 {name=MP2 W=2000 L=0.35 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 50 0 1 {name=MN2 W=2000 L=0.3 nf=200 mult=1 ad=290.0 as=292.9 pd=2058.0 ps=2078.58 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1380 -150 1340 -150 {lab=vdd}
C {lab_pin.sym} 1340 -150 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1380 50 1370 50 {lab=vss}
N 1370 50 1370 80 {lab=vss}
N 1370 80 1380 80 {lab=vss}
N 1380 -180 1380 -220 {lab=tail}
N 1380 -120 1380 20 {lab=outn}
N 1380 80 1380 130 {lab=vss}
N 1420 -150 1440 -150 {lab=inn}
N 1440 -150 1440 50 {lab=inn}
N 1440 50 1420 50 {lab=inn}
C {lab_pin.sym} 1500 -50 0 1 {name=l10 sig_type=std_logic lab=inn}
N 1500 -50 1440 -50 {lab=inn}
C {lab_pin.sym} 1300 -50 0 0 {name=l11 sig_type=std_logic lab=outn}
N 1380 -50 1300 -50 {lab=outn}
C {lab_pin.sym} 860 130 0 0 {name=l12 sig_type=std_logic lab=vss}
N 860 130 1380 130 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -50 3 0 {name=RS1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
T {CM sense 20 k a side:
1 pct of the 230 ohm output} 1710 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -50 1 1 {name=RS2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -50 0 0 {name=l13 sig_type=std_logic lab=outp}
N 1660 -50 1710 -50 {lab=outp}
C {lab_pin.sym} 1980 -50 0 1 {name=l14 sig_type=std_logic lab=outn}
N 1930 -50 1980 -50 {lab=outn}
N 1770 -50 1870 -50 {lab=cms}
C {lab_pin.sym} 1820 10 3 0 {name=l15 sig_type=std_logic lab=cms}
N 1820 -50 1820 10 {lab=cms}
C {lab_pin.sym} 1740 -30 3 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -30 3 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -380 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 2280 -380 2340 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -300 0 0 {name=MC0 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {error amplifier tail 20 uA} 2280 -420 0 0 0.25 0.25 {}
N 2340 -300 2350 -300 {lab=vdd}
N 2350 -300 2350 -330 {lab=vdd}
N 2350 -330 2340 -330 {lab=vdd}
N 2340 -330 2340 -380 {lab=vdd}
C {lab_pin.sym} 2240 -300 0 0 {name=l19 sig_type=std_logic lab=ib}
N 2240 -300 2300 -300 {lab=ib}
N 2340 -270 2340 -220 {lab=cs}
N 2220 -220 2460 -220 {lab=cs}
C {lab_wire.sym} 2400 -220 0 0 {name=l20 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -150 0 0 {name=MC2 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -150 0 1 {name=MC1 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sense side drives eo:
CM up, eo down, tail down.
cms and cmi are joined one level up,
so a bench can open the CM loop there.
40/1, about 1.1 mV offset by area:
1 mV of CM offset moves the gain 0.045 dB} 2610 -345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 50 0 1 {name=MC3 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 50 0 0 {name=MC4 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load: 16/2, twice the area of 8/2;
em sits 26 mV below eo at fs, 85 C, 1.62 V
(52 mV with 8/2 and MDR 20/0.5),
which keeps MC2 saturated} 2160 190 0 0 0.25 0.25 {}
N 2220 -150 2230 -150 {lab=cs}
N 2230 -150 2230 -180 {lab=cs}
N 2230 -180 2220 -180 {lab=cs}
N 2460 -150 2450 -150 {lab=cs}
N 2450 -150 2450 -180 {lab=cs}
N 2450 -180 2460 -180 {lab=cs}
N 2220 50 2210 50 {lab=vss}
N 2210 50 2210 80 {lab=vss}
N 2210 80 2220 80 {lab=vss}
N 2460 50 2470 50 {lab=vss}
N 2470 50 2470 80 {lab=vss}
N 2470 80 2460 80 {lab=vss}
N 2220 -180 2220 -220 {lab=cs}
N 2460 -180 2460 -220 {lab=cs}
C {lab_pin.sym} 2120 -150 0 0 {name=l21 sig_type=std_logic lab=vcm}
N 2120 -150 2180 -150 {lab=vcm}
C {lab_pin.sym} 2560 -150 0 1 {name=l22 sig_type=std_logic lab=cmi}
N 2500 -150 2560 -150 {lab=cmi}
N 2220 -120 2220 20 {lab=em}
C {lab_wire.sym} 2220 -50 1 0 {name=l23 sig_type=std_logic lab=em}
N 2260 50 2420 50 {lab=em}
N 2220 0 2280 0 {lab=em}
N 2280 0 2280 50 {lab=em}
N 2460 -120 2460 20 {lab=eo}
N 2220 80 2220 130 {lab=vss}
N 2460 80 2460 130 {lab=vss}
N 2460 -50 2980 -50 {lab=eo}
C {lab_wire.sym} 2580 -50 0 0 {name=l24 sig_type=std_logic lab=eo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 50 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF: dominant pole of the CM loop} 2590 160 0 0 0.25 0.25 {}
N 2660 -50 2660 20 {lab=eo}
N 2660 80 2660 130 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 50 0 0 {name=MCL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off-state clamp of eo: the weakly
biased error amplifier would hold
eo high and MDR on} 2860 190 0 0 0.25 0.25 {}
N 2980 50 2990 50 {lab=vss}
N 2990 50 2990 80 {lab=vss}
N 2990 80 2980 80 {lab=vss}
N 2980 -50 2980 20 {lab=eo}
C {lab_pin.sym} 2880 50 0 0 {name=l25 sig_type=std_logic lab=detn}
N 2880 50 2940 50 {lab=detn}
N 2980 80 2980 130 {lab=vss}
C {lab_pin.sym} 2160 130 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2160 130 2980 130 {lab=vss}
C {lab_pin.sym} 3220 -380 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 3220 -380 3760 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 1 {name=MB W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ib lands here, 10 uA} 3180 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MDET W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {det high while ib flows} 3460 -420 0 0 0.25 0.25 {}
N 3280 -300 3270 -300 {lab=vdd}
N 3270 -300 3270 -330 {lab=vdd}
N 3270 -330 3280 -330 {lab=vdd}
N 3520 -300 3530 -300 {lab=vdd}
N 3530 -300 3530 -330 {lab=vdd}
N 3530 -330 3520 -330 {lab=vdd}
N 3280 -330 3280 -380 {lab=vdd}
N 3520 -330 3520 -380 {lab=vdd}
N 3320 -300 3480 -300 {lab=ib}
N 3280 -270 3280 -230 {lab=ib}
N 3280 -230 3360 -230 {lab=ib}
N 3360 -230 3360 -300 {lab=ib}
C {lab_pin.sym} 3220 -230 0 0 {name=l28 sig_type=std_logic lab=ib}
N 3220 -230 3280 -230 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -150 0 0 {name=MWK1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, 1 uA:
MDET wins while ib flows} 3180 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MWK2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3520 -270 3520 -180 {lab=det}
N 3520 -120 3520 -30 {lab=wk}
C {lab_wire.sym} 3520 -75 1 0 {name=l29 sig_type=std_logic lab=wk}
N 3520 -150 3640 -150 {lab=vss}
N 3640 -150 3640 130 {lab=vss}
N 3520 0 3530 0 {lab=vss}
N 3530 0 3530 30 {lab=vss}
N 3530 30 3520 30 {lab=vss}
N 3520 30 3520 130 {lab=vss}
N 3480 -150 3460 -150 {lab=vdd}
N 3460 -150 3460 0 {lab=vdd}
N 3460 0 3480 0 {lab=vdd}
C {lab_pin.sym} 3400 -75 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 3400 -75 3460 -75 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter: detn high when ib is 0} 3800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -150 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3760 -300 3770 -300 {lab=vdd}
N 3770 -300 3770 -330 {lab=vdd}
N 3770 -330 3760 -330 {lab=vdd}
N 3760 -150 3770 -150 {lab=vss}
N 3770 -150 3770 -120 {lab=vss}
N 3770 -120 3760 -120 {lab=vss}
N 3760 -330 3760 -380 {lab=vdd}
N 3720 -300 3700 -300 {lab=det}
N 3700 -300 3700 -150 {lab=det}
N 3700 -150 3720 -150 {lab=det}
N 3520 -220 3700 -220 {lab=det}
C {lab_wire.sym} 3600 -220 0 0 {name=l31 sig_type=std_logic lab=det}
N 3760 -270 3760 -180 {lab=detn}
C {lab_pin.sym} 3860 -220 0 1 {name=l32 sig_type=std_logic lab=detn}
N 3760 -220 3860 -220 {lab=detn}
N 3760 -120 3760 130 {lab=vss}
C {lab_pin.sym} 3460 130 0 0 {name=l33 sig_type=std_logic lab=vss}
N 3460 130 3760 130 {lab=vss}
