v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# refbuf.sch
# Two-stage Miller reference buffer with decap
# ------------------------------------------------------------------} -600 -1100 0 0 0.3 0.3 {}
T {A wide device is mult copies of one finger with nf=1, so that the model's width terms see the finger's width} -600 -860 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=vin}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=vfb}
C {opin.sym} -600 -740 0 0 {name=p3 lab=vout}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=vss}
T {Compensation} 2000 -900 0 0 0.3 0.3 {}
T {Without Cc both high-impedance nodes have poles under 1 MHz (output R2 x 47 pF,
first stage R1 x C1), so the decap alone cannot be the dominant pole. Cc splits them.
The first-stage node becomes dominant and the decap pole moves to gm2/CL, near 7 MHz
at the slow corner once C1*CL/Cc (about 10 pF) is added to CL. gm1/Cc then sets the
UGB at 3.6 MHz there. Rz (about 1.6 kohm) puts the Miller zero in the left half plane
near 25 MHz and buys the last 5 to 8 degrees of phase margin.} 2000 -860 0 0 0.25 0.25 {}
T {Input stage} -600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=M3 L=0.7 W=13.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -470 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} -420 -500 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} -380 -500 0 0 {name=l4 lab=vdd}
T {M6 density and L, Vsd4 = Vsd3} -350 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M4 L=0.7 W=13.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -470 0 0 {name=l6 lab=first}
C {lab_pin.sym} 380 -500 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 420 -500 0 0 {name=l8 lab=vdd}
T {same as M3} 450 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -300 0 0 {name=M1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} -380 -270 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -420 -300 0 0 {name=l11 lab=vfb}
C {lab_pin.sym} -380 -300 0 0 {name=l12 lab=vss}
T {LVT for headroom at ss, 1.62 V, -40 C} -350 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=first}
C {lab_pin.sym} 420 -270 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=vin}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vss}
T {L=2 for gain, gm1/Cc sets UGB} 450 -280 0 0 0.2 0.2 {}
T {Bias} -600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -380 -70 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -420 -100 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -380 -100 0 0 {name=l20 lab=vss}
T {diode for the 10 uA, long L} -350 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M5a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 420 -70 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=vss}
T {2 copies of M0, 20 uA tail} 450 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M5b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 820 -70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 820 -100 0 0 {name=l28 lab=vss}
T {Output stage} -600 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 100 0 0 {name=M6 L=0.7 W=10 nf=1 mult=56 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -380 130 0 0 {name=l30 lab=drive}
C {lab_pin.sym} -420 100 0 0 {name=l31 lab=first}
C {lab_pin.sym} -380 100 0 0 {name=l32 lab=vdd}
T {gm2 near 2.7 mS at slow, L=0.7 for gain} -350 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 250 0 0 {name=M6c L=0.7 W=10 nf=1 mult=56 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 220 0 0 {name=l33 lab=drive}
C {lab_pin.sym} -380 280 0 0 {name=l34 lab=vout}
C {lab_pin.sym} -420 250 0 0 {name=l35 lab=cascode}
C {lab_pin.sym} -380 250 0 0 {name=l36 lab=vdd}
T {cascode, second-stage gain} -350 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l38 lab=cascode}
C {lab_pin.sym} 1580 -300 0 0 {name=l39 lab=cascode}
C {lab_pin.sym} 1620 -300 0 0 {name=l40 lab=vdd}
T {weak diode, keeps M6 Vsd near 0.2 V} 1650 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l41 lab=cascode}
C {lab_pin.sym} 1620 -70 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1620 -100 0 0 {name=l44 lab=vss}
T {half of M0, 5 uA} 1650 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M7 L=2 W=4 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l45 lab=vout}
C {lab_pin.sym} 820 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 820 100 0 0 {name=l48 lab=vss}
T {21 fingers of M0, 210 uA sink} 850 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 400 0 0 {name=Rz W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 370 0 0 {name=l49 lab=first}
C {lab_pin.sym} -400 430 0 0 {name=l50 lab=zero}
C {lab_pin.sym} -420 400 0 0 {name=l51 lab=vss}
T {about 1.6 kohm, LHP zero} -370 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cc1 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l52 lab=zero}
C {lab_pin.sym} 0 430 0 0 {name=l53 lab=vout}
T {Cc, 5 units of 1 pF} 30 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Cc2 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l54 lab=zero}
C {lab_pin.sym} 240 430 0 0 {name=l55 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=Cc3 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l56 lab=zero}
C {lab_pin.sym} 480 430 0 0 {name=l57 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=Cc4 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l58 lab=zero}
C {lab_pin.sym} 720 430 0 0 {name=l59 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=Cc5 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l60 lab=zero}
C {lab_pin.sym} 960 430 0 0 {name=l61 lab=vout}
T {Decap} -600 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 620 0 0 {name=Cd1 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 590 0 0 {name=l62 lab=vout}
C {lab_pin.sym} -400 650 0 0 {name=l63 lab=vss}
T {40 units of 1 pF, top plate on vout} -370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 620 0 0 {name=Cd2 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 590 0 0 {name=l64 lab=vout}
C {lab_pin.sym} -160 650 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 620 0 0 {name=Cd3 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 590 0 0 {name=l66 lab=vout}
C {lab_pin.sym} 80 650 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 620 0 0 {name=Cd4 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 590 0 0 {name=l68 lab=vout}
C {lab_pin.sym} 320 650 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 620 0 0 {name=Cd5 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 590 0 0 {name=l70 lab=vout}
C {lab_pin.sym} 560 650 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 620 0 0 {name=Cd6 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 590 0 0 {name=l72 lab=vout}
C {lab_pin.sym} 800 650 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 620 0 0 {name=Cd7 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 590 0 0 {name=l74 lab=vout}
C {lab_pin.sym} 1040 650 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 620 0 0 {name=Cd8 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l76 lab=vout}
C {lab_pin.sym} 1280 650 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 620 0 0 {name=Cd9 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l78 lab=vout}
C {lab_pin.sym} 1520 650 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 620 0 0 {name=Cd10 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 590 0 0 {name=l80 lab=vout}
C {lab_pin.sym} 1760 650 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 740 0 0 {name=Cd11 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 710 0 0 {name=l82 lab=vout}
C {lab_pin.sym} -400 770 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 740 0 0 {name=Cd12 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 710 0 0 {name=l84 lab=vout}
C {lab_pin.sym} -160 770 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 740 0 0 {name=Cd13 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 710 0 0 {name=l86 lab=vout}
C {lab_pin.sym} 80 770 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 740 0 0 {name=Cd14 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l88 lab=vout}
C {lab_pin.sym} 320 770 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 740 0 0 {name=Cd15 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 710 0 0 {name=l90 lab=vout}
C {lab_pin.sym} 560 770 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 740 0 0 {name=Cd16 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=l92 lab=vout}
C {lab_pin.sym} 800 770 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 740 0 0 {name=Cd17 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 710 0 0 {name=l94 lab=vout}
C {lab_pin.sym} 1040 770 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 740 0 0 {name=Cd18 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 710 0 0 {name=l96 lab=vout}
C {lab_pin.sym} 1280 770 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 740 0 0 {name=Cd19 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l98 lab=vout}
C {lab_pin.sym} 1520 770 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 740 0 0 {name=Cd20 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 710 0 0 {name=l100 lab=vout}
C {lab_pin.sym} 1760 770 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 860 0 0 {name=Cd21 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 830 0 0 {name=l102 lab=vout}
C {lab_pin.sym} -400 890 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 860 0 0 {name=Cd22 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 830 0 0 {name=l104 lab=vout}
C {lab_pin.sym} -160 890 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 860 0 0 {name=Cd23 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 830 0 0 {name=l106 lab=vout}
C {lab_pin.sym} 80 890 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 860 0 0 {name=Cd24 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l108 lab=vout}
C {lab_pin.sym} 320 890 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 860 0 0 {name=Cd25 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 830 0 0 {name=l110 lab=vout}
C {lab_pin.sym} 560 890 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 860 0 0 {name=Cd26 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l112 lab=vout}
C {lab_pin.sym} 800 890 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 860 0 0 {name=Cd27 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 830 0 0 {name=l114 lab=vout}
C {lab_pin.sym} 1040 890 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 860 0 0 {name=Cd28 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l116 lab=vout}
C {lab_pin.sym} 1280 890 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 860 0 0 {name=Cd29 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l118 lab=vout}
C {lab_pin.sym} 1520 890 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 860 0 0 {name=Cd30 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 830 0 0 {name=l120 lab=vout}
C {lab_pin.sym} 1760 890 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 980 0 0 {name=Cd31 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 950 0 0 {name=l122 lab=vout}
C {lab_pin.sym} -400 1010 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 980 0 0 {name=Cd32 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 950 0 0 {name=l124 lab=vout}
C {lab_pin.sym} -160 1010 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 980 0 0 {name=Cd33 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 950 0 0 {name=l126 lab=vout}
C {lab_pin.sym} 80 1010 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 980 0 0 {name=Cd34 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l128 lab=vout}
C {lab_pin.sym} 320 1010 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 980 0 0 {name=Cd35 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 950 0 0 {name=l130 lab=vout}
C {lab_pin.sym} 560 1010 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 980 0 0 {name=Cd36 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 950 0 0 {name=l132 lab=vout}
C {lab_pin.sym} 800 1010 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 980 0 0 {name=Cd37 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l134 lab=vout}
C {lab_pin.sym} 1040 1010 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 980 0 0 {name=Cd38 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 950 0 0 {name=l136 lab=vout}
C {lab_pin.sym} 1280 1010 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 980 0 0 {name=Cd39 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l138 lab=vout}
C {lab_pin.sym} 1520 1010 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 980 0 0 {name=Cd40 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l140 lab=vout}
C {lab_pin.sym} 1760 1010 0 0 {name=l141 lab=vss}

T {Wire loads} -600 1060 0 0 0.3 0.3 {}
T {Estimates until the cell is drawn. Signal nets are metal 1 routes 0.14 um wide, of the length given under each capacitor,
at 0.085 fF/um to substrate, from 25.78 aF/um2 of area and 40.57 aF/um of fringe on each edge (nominal figures of
the kit's Magic extraction rules, sky130A.tech).
The output-stage nets drive and vout are 1 um wide, at 0.107 fF/um. Coupling to neighbouring routes is left out, and
the supplies are wide rails and carry none.} -600 1100 0 0 0.2 0.2 {}
C {capa.sym} -400 1250 0 0 {name=Cwire_vin value=1.7f m=1}
C {lab_pin.sym} -400 1220 0 0 {name=lw1 lab=vin}
C {lab_pin.sym} -400 1280 0 0 {name=lw2 lab=vss}
T {20 um} -385 1290 0 0 0.2 0.2 {}
C {capa.sym} -220 1250 0 0 {name=Cwire_vfb value=3.4f m=1}
C {lab_pin.sym} -220 1220 0 0 {name=lw3 lab=vfb}
C {lab_pin.sym} -220 1280 0 0 {name=lw4 lab=vss}
T {40 um} -205 1290 0 0 0.2 0.2 {}
C {capa.sym} -40 1250 0 0 {name=Cwire_mirror value=2.5f m=1}
C {lab_pin.sym} -40 1220 0 0 {name=lw5 lab=mirror}
C {lab_pin.sym} -40 1280 0 0 {name=lw6 lab=vss}
T {30 um} -25 1290 0 0 0.2 0.2 {}
C {capa.sym} 140 1250 0 0 {name=Cwire_first value=10f m=1}
C {lab_pin.sym} 140 1220 0 0 {name=lw7 lab=first}
C {lab_pin.sym} 140 1280 0 0 {name=lw8 lab=vss}
T {120 um} 155 1290 0 0 0.2 0.2 {}
C {capa.sym} 320 1250 0 0 {name=Cwire_tail value=1.7f m=1}
C {lab_pin.sym} 320 1220 0 0 {name=lw9 lab=tail}
C {lab_pin.sym} 320 1280 0 0 {name=lw10 lab=vss}
T {20 um} 335 1290 0 0 0.2 0.2 {}
C {capa.sym} 500 1250 0 0 {name=Cwire_ibias value=13f m=1}
C {lab_pin.sym} 500 1220 0 0 {name=lw11 lab=ibias}
C {lab_pin.sym} 500 1280 0 0 {name=lw12 lab=vss}
T {150 um} 515 1290 0 0 0.2 0.2 {}
C {capa.sym} 680 1250 0 0 {name=Cwire_cascode value=8.5f m=1}
C {lab_pin.sym} 680 1220 0 0 {name=lw13 lab=cascode}
C {lab_pin.sym} 680 1280 0 0 {name=lw14 lab=vss}
T {100 um} 695 1290 0 0 0.2 0.2 {}
C {capa.sym} 860 1250 0 0 {name=Cwire_zero value=3.4f m=1}
C {lab_pin.sym} 860 1220 0 0 {name=lw15 lab=zero}
C {lab_pin.sym} 860 1280 0 0 {name=lw16 lab=vss}
T {40 um} 875 1290 0 0 0.2 0.2 {}
C {capa.sym} 1040 1250 0 0 {name=Cwire_drive value=11f m=1}
C {lab_pin.sym} 1040 1220 0 0 {name=lw17 lab=drive}
C {lab_pin.sym} 1040 1280 0 0 {name=lw18 lab=vss}
T {100 um} 1055 1290 0 0 0.2 0.2 {}
C {capa.sym} 1220 1250 0 0 {name=Cwire_vout value=27f m=1}
C {lab_pin.sym} 1220 1220 0 0 {name=lw19 lab=vout}
C {lab_pin.sym} 1220 1280 0 0 {name=lw20 lab=vss}
T {250 um} 1235 1290 0 0 0.2 0.2 {}
