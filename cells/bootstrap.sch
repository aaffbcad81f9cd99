v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# bootstrap.sch
# Bootstrapped gate driver for the sampling switches
# ------------------------------------------------------------------} -400 -1250 0 0 0.3 0.3 {}
T {ports} -400 -950 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=vin}
C {opin.sym} -300 -900 0 0 {name=p2 lab=vgate}
C {ipin.sym} -400 -860 0 0 {name=p3 lab=phi_s}
C {iopin.sym} -400 -820 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=vss}
T {The NMOS devices whose bodies are not on vss sit in an isolated p-well
(deep n-well) with the body on their source, so no junction or gate sees
more than vdd when vgate is boosted to vin + vdd.} -400 -1100 0 0 0.2 0.2 {}

T {phase inverter} -60 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=phi_s}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=phib}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=phib}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=phi_s}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {drives MOFF and CPB only} 40 -520 0 0 0.2 0.2 {}

T {boost capacitor and its charge path} 240 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MCHG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l9 lab=ctop}
C {lab_pin.sym} 280 -800 0 0 {name=l10 lab=vgate}
C {lab_pin.sym} 320 -770 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -800 0 0 {name=l12 lab=ctop}
T {recharges 1.2 pF in a few ns, well on ctop} 340 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CBOOST model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l13 lab=ctop}
C {lab_pin.sym} 300 -570 0 0 {name=l14 lab=cbot}
T {12x the switch gate, top plate on ctop} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MBOT L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l15 lab=cbot}
C {lab_pin.sym} 280 -400 0 0 {name=l16 lab=phid}
C {lab_pin.sym} 320 -370 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l18 lab=vss}
T {pulls cbot down ahead of vgate, wide so that\ncbot dips little while MTOP turns on} 340 -340 0 0 0.2 0.2 {}
T {Note that phid falls about 1 ns after phi_s rises. cbot is held near 0 V\nuntil MTOP has lifted vgate and MIN is on.} 240 -280 0 0 0.2 0.2 {}

T {input and top switches} 640 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 680 -400 0 0 {name=l20 lab=vgate}
C {lab_pin.sym} 720 -370 0 0 {name=l21 lab=cbot}
C {lab_pin.sym} 720 -400 0 0 {name=l22 lab=cbot}
T {weak, so cbot reaches vin in about 20 ns and\nvgate rises by vin no faster than the top plates recover} 740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MTOP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l23 lab=ctop}
C {lab_pin.sym} 680 -800 0 0 {name=l24 lab=gatep}
C {lab_pin.sym} 720 -770 0 0 {name=l25 lab=vgate}
C {lab_pin.sym} 720 -800 0 0 {name=l26 lab=ctop}
T {passes ctop to the switch gates, slow enough for MBOT} 740 -870 0 0 0.2 0.2 {}

T {top switch gate control} 1040 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MGOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l28 lab=phi_s}
C {lab_pin.sym} 1120 -770 0 0 {name=l29 lab=gatep}
C {lab_pin.sym} 1120 -800 0 0 {name=l30 lab=vdd}
T {holds MTOP off while tracking stops} 1140 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MGON L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l31 lab=gatep}
C {lab_pin.sym} 1080 -600 0 0 {name=l32 lab=phi_s}
C {lab_pin.sym} 1120 -570 0 0 {name=l33 lab=cbot}
C {lab_pin.sym} 1120 -600 0 0 {name=l34 lab=cbot}
T {starts MTOP from cbot at 0 V} 1140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MGFOL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l35 lab=gatep}
C {lab_pin.sym} 1080 -400 0 0 {name=l36 lab=vgate}
C {lab_pin.sym} 1120 -370 0 0 {name=l37 lab=cbot}
C {lab_pin.sym} 1120 -400 0 0 {name=l38 lab=cbot}
T {keeps gatep at vin, so MTOP sees vdd} 1140 -340 0 0 0.2 0.2 {}

T {output pull-down} 1440 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MPROT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l39 lab=vgate}
C {lab_pin.sym} 1480 -600 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1520 -570 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 1520 -600 0 0 {name=l42 lab=mid}
T {gate on vdd caps the stress below it} 1540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l43 lab=mid}
C {lab_pin.sym} 1480 -400 0 0 {name=l44 lab=phib}
C {lab_pin.sym} 1520 -370 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1520 -400 0 0 {name=l46 lab=vss}
T {weak, so cbot falls before vgate} 1540 -340 0 0 0.2 0.2 {}
T {delayed phase for cbot} -60 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MDLYP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l48 lab=phi_s}
C {lab_pin.sym} 20 -70 0 0 {name=l49 lab=phid}
C {lab_pin.sym} 20 -100 0 0 {name=l50 lab=vdd}
T {fast rise at the end of tracking} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MDLYN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l51 lab=phid}
C {lab_pin.sym} -20 100 0 0 {name=l52 lab=phi_s}
C {lab_pin.sym} 20 130 0 0 {name=l53 lab=starve}
C {lab_pin.sym} 20 100 0 0 {name=l54 lab=vss}
T {smallest gate, so phi_s barely couples into phid} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSTV L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l70 lab=starve}
C {lab_pin.sym} -20 300 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l73 lab=vss}
T {weak, slow fall, gate on vdd} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CST model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l74 lab=starve}
C {lab_pin.sym} 200 330 0 0 {name=l75 lab=vss}
T {keeps starve above vss as phi_s falls} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CDLY model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l55 lab=phid}
C {lab_pin.sym} 200 130 0 0 {name=l56 lab=vss}
T {with MSTV sets about 1 ns} 240 100 0 0 0.2 0.2 {}
T {A long pull-down gated by phi_s threw phid 0.3 V past both rails through its
gate capacitance. The delay now comes from MSTV, whose gate is still.} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=CGP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l76 lab=gatep}
C {lab_pin.sym} 1300 -570 0 0 {name=l77 lab=vss}
T {slows MTOP on, less cbot dip; damps phi_s kick} 1340 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=CPB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l78 lab=phib}
C {lab_pin.sym} 200 -370 0 0 {name=l79 lab=vss}
T {damps the Miller kick on phib} 100 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MPRE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l83 lab=vin}
C {lab_pin.sym} 920 -170 0 0 {name=l84 lab=pre}
C {lab_pin.sym} 920 -200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l86 lab=pre}
C {lab_pin.sym} 880 0 0 0 {name=l87 lab=phi_s}
C {lab_pin.sym} 920 30 0 0 {name=l88 lab=cbot}
C {lab_pin.sym} 920 0 0 0 {name=l89 lab=cbot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CPRE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l90 lab=pre}
C {lab_pin.sym} 1200 30 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CBT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l80 lab=cbot}
C {lab_pin.sym} 900 -370 0 0 {name=l81 lab=vss}
T {cbot load, sets the boost ramp apart from the load} 940 -400 0 0 0.2 0.2 {}
T {source follower, precharges pre to vin - Vt} 940 -200 0 0 0.2 0.2 {}
T {lifts cbot to vin - Vt at once} 940 0 0 0 0.2 0.2 {}
T {holds pre against the edges of phi_s and vin} 1240 0 0 0 0.2 0.2 {}
T {Ramped boost for the top-plate reset. The same cell drives the reset switches
with vin at vref. Bottom plates that fall by up to 0.9 V when tracking starts
pull a top plate down to about 0.4 V, and a gate already at vref + vdd then put
2.23 V across the reset switch at fast. So vgate first rises to about vdd, and
cbot then climbs to vin through the weak MIN while the top plates recover.
MPRE and MEN lift cbot at once to vin - Vt, which turns the reset switch on
hard enough to hold the other top plate, thrown up, below vdd at slow.} 640 200 0 0 0.2 0.2 {}
