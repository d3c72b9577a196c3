v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
aldpole_mixer.sch  double-balanced 4-path NMOS passive mixer
-------------------------------------------------------------} -420 -620 0 0 0.3 0.3 {}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=rfp}
C {iopin.sym} -380 -450 0 0 {name=p2 lab=rfn}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=lob0}
C {ipin.sym} -380 -390 0 0 {name=p4 lab=lob1}
C {ipin.sym} -380 -360 0 0 {name=p5 lab=lob2}
C {ipin.sym} -380 -330 0 0 {name=p6 lab=lob3}
C {iopin.sym} -380 -300 0 0 {name=p7 lab=bbip}
C {iopin.sym} -380 -270 0 0 {name=p8 lab=bbin}
C {iopin.sym} -380 -240 0 0 {name=p9 lab=bbqp}
C {iopin.sym} -380 -210 0 0 {name=p10 lab=bbqn}
C {iopin.sym} -380 -180 0 0 {name=p11 lab=vddlo}
C {iopin.sym} -380 -150 0 0 {name=p12 lab=vsslo}
C {iopin.sym} -380 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -380 -90 0 0 {name=p14 lab=vss}
T {I switches and their final halves} -60 -300 0 0 0.3 0.3 {}
T {Q switches, same sizes and routing as I} 1540 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 0 {name=l1 sig_type=std_logic lab=vddlo}
N 20 -160 20 -110 {lab=vddlo}
N 20 -80 60 -80 {lab=vdd}
C {lab_pin.sym} 60 -80 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l2 sig_type=std_logic lab=vsslo}
N 20 110 20 160 {lab=vsslo}
N 20 80 30 80 {lab=vsslo}
N 30 80 30 110 {lab=vsslo}
N 30 110 20 110 {lab=vsslo}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=lob0}
N -80 0 -40 0 {lab=lob0}
N -20 -80 -40 -80 {lab=lob0}
N -40 -80 -40 80 {lab=lob0}
N -40 80 -20 80 {lab=lob0}
N 20 -50 20 50 {lab=lo0p}
N 20 0 180 0 {lab=lo0p}
C {lab_wire.sym} 110 0 0 0 {name=l4 sig_type=std_logic lab=lo0p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l5 sig_type=std_logic lab=rfp}
N 220 -100 220 -30 {lab=rfp}
N 220 0 230 0 {lab=bbip}
N 230 0 230 30 {lab=bbip}
N 230 30 220 30 {lab=bbip}
C {lab_pin.sym} 220 100 0 0 {name=l6 sig_type=std_logic lab=bbip}
N 220 30 220 100 {lab=bbip}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP2 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN2 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 0 {name=l7 sig_type=std_logic lab=vddlo}
N 420 -160 420 -110 {lab=vddlo}
N 420 -80 460 -80 {lab=vdd}
C {lab_pin.sym} 460 -80 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l8 sig_type=std_logic lab=vsslo}
N 420 110 420 160 {lab=vsslo}
N 420 80 430 80 {lab=vsslo}
N 430 80 430 110 {lab=vsslo}
N 430 110 420 110 {lab=vsslo}
C {lab_pin.sym} 320 0 0 0 {name=l9 sig_type=std_logic lab=lob0}
N 320 0 360 0 {lab=lob0}
N 380 -80 360 -80 {lab=lob0}
N 360 -80 360 80 {lab=lob0}
N 360 80 380 80 {lab=lob0}
N 420 -50 420 50 {lab=lo0n}
N 420 0 580 0 {lab=lo0n}
C {lab_wire.sym} 510 0 0 0 {name=l10 sig_type=std_logic lab=lo0n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=l11 sig_type=std_logic lab=rfn}
N 620 -100 620 -30 {lab=rfn}
N 620 0 630 0 {lab=bbin}
N 630 0 630 30 {lab=bbin}
N 630 30 620 30 {lab=bbin}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=bbin}
N 620 30 620 100 {lab=bbin}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MP3 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN3 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -160 0 0 {name=l13 sig_type=std_logic lab=vddlo}
N 820 -160 820 -110 {lab=vddlo}
N 820 -80 860 -80 {lab=vdd}
C {lab_pin.sym} 860 -80 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l14 sig_type=std_logic lab=vsslo}
N 820 110 820 160 {lab=vsslo}
N 820 80 830 80 {lab=vsslo}
N 830 80 830 110 {lab=vsslo}
N 830 110 820 110 {lab=vsslo}
C {lab_pin.sym} 720 0 0 0 {name=l15 sig_type=std_logic lab=lob2}
N 720 0 760 0 {lab=lob2}
N 780 -80 760 -80 {lab=lob2}
N 760 -80 760 80 {lab=lob2}
N 760 80 780 80 {lab=lob2}
N 820 -50 820 50 {lab=lo2p}
N 820 0 980 0 {lab=lo2p}
C {lab_wire.sym} 910 0 0 0 {name=l16 sig_type=std_logic lab=lo2p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=l17 sig_type=std_logic lab=rfp}
N 1020 -100 1020 -30 {lab=rfp}
N 1020 0 1030 0 {lab=bbin}
N 1030 0 1030 30 {lab=bbin}
N 1030 30 1020 30 {lab=bbin}
C {lab_pin.sym} 1020 100 0 0 {name=l18 sig_type=std_logic lab=bbin}
N 1020 30 1020 100 {lab=bbin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MP4 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MN4 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 0 {name=l19 sig_type=std_logic lab=vddlo}
N 1220 -160 1220 -110 {lab=vddlo}
N 1220 -80 1260 -80 {lab=vdd}
C {lab_pin.sym} 1260 -80 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 160 0 0 {name=l20 sig_type=std_logic lab=vsslo}
N 1220 110 1220 160 {lab=vsslo}
N 1220 80 1230 80 {lab=vsslo}
N 1230 80 1230 110 {lab=vsslo}
N 1230 110 1220 110 {lab=vsslo}
C {lab_pin.sym} 1120 0 0 0 {name=l21 sig_type=std_logic lab=lob2}
N 1120 0 1160 0 {lab=lob2}
N 1180 -80 1160 -80 {lab=lob2}
N 1160 -80 1160 80 {lab=lob2}
N 1160 80 1180 80 {lab=lob2}
N 1220 -50 1220 50 {lab=lo2n}
N 1220 0 1380 0 {lab=lo2n}
C {lab_wire.sym} 1310 0 0 0 {name=l22 sig_type=std_logic lab=lo2n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M4 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l23 sig_type=std_logic lab=rfn}
N 1420 -100 1420 -30 {lab=rfn}
N 1420 0 1430 0 {lab=bbip}
N 1430 0 1430 30 {lab=bbip}
N 1430 30 1420 30 {lab=bbip}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=bbip}
N 1420 30 1420 100 {lab=bbip}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MP5 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MN5 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -160 0 0 {name=l25 sig_type=std_logic lab=vddlo}
N 1620 -160 1620 -110 {lab=vddlo}
N 1620 -80 1660 -80 {lab=vdd}
C {lab_pin.sym} 1660 -80 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 160 0 0 {name=l26 sig_type=std_logic lab=vsslo}
N 1620 110 1620 160 {lab=vsslo}
N 1620 80 1630 80 {lab=vsslo}
N 1630 80 1630 110 {lab=vsslo}
N 1630 110 1620 110 {lab=vsslo}
C {lab_pin.sym} 1520 0 0 0 {name=l27 sig_type=std_logic lab=lob1}
N 1520 0 1560 0 {lab=lob1}
N 1580 -80 1560 -80 {lab=lob1}
N 1560 -80 1560 80 {lab=lob1}
N 1560 80 1580 80 {lab=lob1}
N 1620 -50 1620 50 {lab=lo1p}
N 1620 0 1780 0 {lab=lo1p}
C {lab_wire.sym} 1710 0 0 0 {name=l28 sig_type=std_logic lab=lo1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -100 0 0 {name=l29 sig_type=std_logic lab=rfp}
N 1820 -100 1820 -30 {lab=rfp}
N 1820 0 1830 0 {lab=bbqp}
N 1830 0 1830 30 {lab=bbqp}
N 1830 30 1820 30 {lab=bbqp}
C {lab_pin.sym} 1820 100 0 0 {name=l30 sig_type=std_logic lab=bbqp}
N 1820 30 1820 100 {lab=bbqp}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=MP6 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=MN6 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -160 0 0 {name=l31 sig_type=std_logic lab=vddlo}
N 2020 -160 2020 -110 {lab=vddlo}
N 2020 -80 2060 -80 {lab=vdd}
C {lab_pin.sym} 2060 -80 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 160 0 0 {name=l32 sig_type=std_logic lab=vsslo}
N 2020 110 2020 160 {lab=vsslo}
N 2020 80 2030 80 {lab=vsslo}
N 2030 80 2030 110 {lab=vsslo}
N 2030 110 2020 110 {lab=vsslo}
C {lab_pin.sym} 1920 0 0 0 {name=l33 sig_type=std_logic lab=lob1}
N 1920 0 1960 0 {lab=lob1}
N 1980 -80 1960 -80 {lab=lob1}
N 1960 -80 1960 80 {lab=lob1}
N 1960 80 1980 80 {lab=lob1}
N 2020 -50 2020 50 {lab=lo1n}
N 2020 0 2180 0 {lab=lo1n}
C {lab_wire.sym} 2110 0 0 0 {name=l34 sig_type=std_logic lab=lo1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M6 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 0 {name=l35 sig_type=std_logic lab=rfn}
N 2220 -100 2220 -30 {lab=rfn}
N 2220 0 2230 0 {lab=bbqn}
N 2230 0 2230 30 {lab=bbqn}
N 2230 30 2220 30 {lab=bbqn}
C {lab_pin.sym} 2220 100 0 0 {name=l36 sig_type=std_logic lab=bbqn}
N 2220 30 2220 100 {lab=bbqn}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -80 0 0 {name=MP7 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MN7 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -160 0 0 {name=l37 sig_type=std_logic lab=vddlo}
N 2420 -160 2420 -110 {lab=vddlo}
N 2420 -80 2460 -80 {lab=vdd}
C {lab_pin.sym} 2460 -80 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 160 0 0 {name=l38 sig_type=std_logic lab=vsslo}
N 2420 110 2420 160 {lab=vsslo}
N 2420 80 2430 80 {lab=vsslo}
N 2430 80 2430 110 {lab=vsslo}
N 2430 110 2420 110 {lab=vsslo}
C {lab_pin.sym} 2320 0 0 0 {name=l39 sig_type=std_logic lab=lob3}
N 2320 0 2360 0 {lab=lob3}
N 2380 -80 2360 -80 {lab=lob3}
N 2360 -80 2360 80 {lab=lob3}
N 2360 80 2380 80 {lab=lob3}
N 2420 -50 2420 50 {lab=lo3p}
N 2420 0 2580 0 {lab=lo3p}
C {lab_wire.sym} 2510 0 0 0 {name=l40 sig_type=std_logic lab=lo3p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M7 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -100 0 0 {name=l41 sig_type=std_logic lab=rfp}
N 2620 -100 2620 -30 {lab=rfp}
N 2620 0 2630 0 {lab=bbqn}
N 2630 0 2630 30 {lab=bbqn}
N 2630 30 2620 30 {lab=bbqn}
C {lab_pin.sym} 2620 100 0 0 {name=l42 sig_type=std_logic lab=bbqn}
N 2620 30 2620 100 {lab=bbqn}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -80 0 0 {name=MP8 W=243 L=0.15 nf=54 mult=1 ad=35.235 as=36.54 pd=258.66 ps=268.24 nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MN8 W=81 L=0.15 nf=18 mult=1 ad=11.745 as=13.05 pd=86.22 ps=95.8 nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -160 0 0 {name=l43 sig_type=std_logic lab=vddlo}
N 2820 -160 2820 -110 {lab=vddlo}
N 2820 -80 2860 -80 {lab=vdd}
C {lab_pin.sym} 2860 -80 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 160 0 0 {name=l44 sig_type=std_logic lab=vsslo}
N 2820 110 2820 160 {lab=vsslo}
N 2820 80 2830 80 {lab=vsslo}
N 2830 80 2830 110 {lab=vsslo}
N 2830 110 2820 110 {lab=vsslo}
C {lab_pin.sym} 2720 0 0 0 {name=l45 sig_type=std_logic lab=lob3}
N 2720 0 2760 0 {lab=lob3}
N 2780 -80 2760 -80 {lab=lob3}
N 2760 -80 2760 80 {lab=lob3}
N 2760 80 2780 80 {lab=lob3}
N 2820 -50 2820 50 {lab=lo3n}
N 2820 0 2980 0 {lab=lo3n}
C {lab_wire.sym} 2910 0 0 0 {name=l46 sig_type=std_logic lab=lo3n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M8 W=240 L=0.15 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -100 0 0 {name=l47 sig_type=std_logic lab=rfn}
N 3020 -100 3020 -30 {lab=rfn}
N 3020 0 3030 0 {lab=bbqp}
N 3030 0 3030 30 {lab=bbqp}
N 3030 30 3020 30 {lab=bbqp}
C {lab_pin.sym} 3020 100 0 0 {name=l48 sig_type=std_logic lab=bbqp}
N 3020 30 3020 100 {lab=bbqp}
T {final halves: 243/81 um, 54 and 18 fingers
of 4.5 um. One against each switch, so no LO
route is left between a driver and a gate;
P 3x N for the rise at ss_hot} -80 230 0 0 0.2 0.2 {}
T {240/0.15 lvt, 48 fingers of 5 um: Ron 10.3 ohm
at ss_hot with its contacts and wiring, under
mixer_ron's 11 ohm; port 1.04 pF a side there.
Both ends of every finger contacted: a quarter
of the gate resistance of 10 um fingers. The
5 um bin's Vth is about 23 mV above the 10 um
bin's at ss_cold, Vov 0.31 V there} 400 230 0 0 0.2 0.2 {}
T {each switch its own instance,
so each draws its own mismatch.
Bodies in isolated p-wells (deep n-well
on vdd), one per baseband node, tied to
it: no body effect} 1600 230 0 0 0.2 0.2 {}
T {vddlo and vsslo supply the final halves, and
their N bodies sit in their own p-well on vsslo
inside the deep n-well. The deep n-well, and
with it the P bodies, is on vdd, the substrate
ring on vss. Keep vddlo within a diode drop of
vdd, or the P sources forward-bias into the
well; the SoC feeds both from the same 1.8 V.
Magic extracts no device for a p-well/deep
n-well junction, so none is drawn here.} 2400 230 0 0 0.2 0.2 {}
