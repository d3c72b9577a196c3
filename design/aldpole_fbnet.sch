v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
aldpole_fbnet.sch  capacitive feedback network and output pole
----------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=yp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=yn}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
T {Capacitors are units of 29.20 x 29.20 um. The extraction adds about 95 fF between
the drawn plates and tracks, which brings a unit back to the 1.82 pF of 30 x 30 um. The attenuator
and output resistors are units of 500 ohm. Poly resistor bodies sit on vss,
which also takes the substrate tap. Sized on the time-invariant network with the amplifier's gm and ro
at the four corners: stab prints its gain, bandwidth, 80 MHz rejection and S11.} -600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1P model=cap_mim_m3_1 W=29.20 L=29.20 MF=32 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {C1 58 pF: Miller capacitor, sets f0 with C2} 30 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1N model=cap_mim_m3_1 W=29.20 L=29.20 MF=32 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RFP W=2.85 L=9.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {RF 1.2 k: input match at 3 MHz} 30 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RFN W=2.85 L=9.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 330 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RA1P W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=ap}
C {lab_pin.sym} 780 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {Ra1 250 ohm, 2 units in parallel} 830 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RA1N W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RA2 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1000 330 0 0 {name=l18 sig_type=std_logic lab=an}
C {lab_pin.sym} 980 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Ra2 500 ohm, 1 unit: gain Ra2/(Ra2+2 Ra1) = 0.5} 1030 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C2P model=cap_mim_m3_1 W=29.20 L=29.20 MF=47 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 630 0 0 {name=l21 sig_type=std_logic lab=an}
T {C2 85 pF, cross-wired: C2/C1 = 1.47 sets Q near 0.7} 830 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2N model=cap_mim_m3_1 W=29.20 L=29.20 MF=47 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 630 0 0 {name=l23 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CA model=cap_mim_m3_1 W=29.20 L=29.20 MF=5 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l24 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1600 330 0 0 {name=l25 sig_type=std_logic lab=an}
T {Ca 9 pF: shunts the attenuator out of band, top plate on ap} 1630 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=ROP W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1600 -30 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l27 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Ro 250 ohm: output pole with Co} 1630 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RON W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l30 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1980 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CO model=cap_mim_m3_1 W=29.20 L=29.20 MF=7 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l32 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2000 330 0 0 {name=l33 sig_type=std_logic lab=yn}
T {Co 12.7 pF: output pole near 25 MHz at tt, top plate on yp} 2030 280 0 0 0.25 0.25 {}
