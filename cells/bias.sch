v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# bias.sch
# Beta-multiplier current reference with start-up
# ------------------------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=ibias_out}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vss}
T {Core} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -370 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -420 -400 0 0 {name=l3 lab=pb}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=vdd}
T {LVT, regular pfet needs 1.1 V Vsg here; L=4 for rout} -350 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 380 -400 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
T {diode, same as M3} 450 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -380 -170 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -420 -200 0 0 {name=l11 lab=nb}
C {lab_pin.sym} -380 -200 0 0 {name=l12 lab=vss}
T {unit, moderate inversion, L=2 for rout} -350 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2a L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 420 -170 0 0 {name=l14 lab=ns}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
T {K=4 units of M1, sets ln K} 450 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2b L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 820 -170 0 0 {name=l18 lab=ns}
C {lab_pin.sym} 780 -200 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M2c L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1220 -170 0 0 {name=l22 lab=ns}
C {lab_pin.sym} 1180 -200 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1220 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M2d L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1620 -170 0 0 {name=l26 lab=ns}
C {lab_pin.sym} 1580 -200 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1620 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=ns}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=nr1}
C {lab_pin.sym} 380 0 0 0 {name=l31 lab=vss}
T {2 x 13.6 kohm, 2.6 uA a branch at tt} 430 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2 W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l32 lab=nr1}
C {lab_pin.sym} 800 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=vss}
T {Output mirror} -400 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 200 0 0 {name=M5a L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -380 230 0 0 {name=l36 lab=ibias_out}
C {lab_pin.sym} -420 200 0 0 {name=l37 lab=pb}
C {lab_pin.sym} -380 200 0 0 {name=l38 lab=vdd}
T {4 units of M4 give 10 uA} -350 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M5b L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l40 lab=ibias_out}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M5c L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l44 lab=ibias_out}
C {lab_pin.sym} 380 200 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 420 200 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M5d L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l48 lab=ibias_out}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=vdd}
T {Start-up} -400 320 0 0 0.3 0.3 {}
T {At zero current nb is low, M7 is off and M6 pulls kick high, so M8 drags pb down
and current flows. Once nb is up M7 sinks more than M6 sources and M8 turns off.} 1000 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 400 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -380 430 0 0 {name=l52 lab=kick}
C {lab_pin.sym} -420 400 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -380 400 0 0 {name=l54 lab=vdd}
T {always-on pull-up, about 1 uA} -350 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=M7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l55 lab=kick}
C {lab_pin.sym} -380 630 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l57 lab=nb}
C {lab_pin.sym} -380 600 0 0 {name=l58 lab=vss}
T {copy of M1, overrides M6 once live} -350 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 420 530 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 380 500 0 0 {name=l61 lab=kick}
C {lab_pin.sym} 420 500 0 0 {name=l62 lab=vss}
T {pulls pb toward nb at zero current} 450 520 0 0 0.2 0.2 {}

T {Wire loads} -400 720 0 0 0.3 0.3 {}
T {Estimates until the cell is drawn. Each net is a metal 1 route 0.14 um wide, of the length given under its capacitor,
at 0.085 fF/um to substrate, from 25.78 aF/um2 of area and 40.57 aF/um of fringe on each edge (nominal figures of
the kit's Magic extraction rules, sky130A.tech).
Coupling to neighbouring routes is left out, and the supplies are wide rails and carry none.} -400 760 0 0 0.2 0.2 {}
C {capa.sym} -400 900 0 0 {name=Cwire_pb value=5.1f m=1}
C {lab_pin.sym} -400 870 0 0 {name=lw1 lab=pb}
C {lab_pin.sym} -400 930 0 0 {name=lw2 lab=vss}
T {60 um} -385 940 0 0 0.2 0.2 {}
C {capa.sym} -220 900 0 0 {name=Cwire_nb value=3.4f m=1}
C {lab_pin.sym} -220 870 0 0 {name=lw3 lab=nb}
C {lab_pin.sym} -220 930 0 0 {name=lw4 lab=vss}
T {40 um} -205 940 0 0 0.2 0.2 {}
C {capa.sym} -40 900 0 0 {name=Cwire_ns value=1.7f m=1}
C {lab_pin.sym} -40 870 0 0 {name=lw5 lab=ns}
C {lab_pin.sym} -40 930 0 0 {name=lw6 lab=vss}
T {20 um} -25 940 0 0 0.2 0.2 {}
C {capa.sym} 140 900 0 0 {name=Cwire_nr1 value=0.85f m=1}
C {lab_pin.sym} 140 870 0 0 {name=lw7 lab=nr1}
C {lab_pin.sym} 140 930 0 0 {name=lw8 lab=vss}
T {10 um} 155 940 0 0 0.2 0.2 {}
C {capa.sym} 320 900 0 0 {name=Cwire_kick value=1.3f m=1}
C {lab_pin.sym} 320 870 0 0 {name=lw9 lab=kick}
C {lab_pin.sym} 320 930 0 0 {name=lw10 lab=vss}
T {15 um} 335 940 0 0 0.2 0.2 {}
C {capa.sym} 500 900 0 0 {name=Cwire_ibias_out value=1.3f m=1}
C {lab_pin.sym} 500 870 0 0 {name=lw11 lab=ibias_out}
C {lab_pin.sym} 500 930 0 0 {name=lw12 lab=vss}
T {15 um} 515 940 0 0 0.2 0.2 {}
