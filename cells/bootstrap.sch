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
T {The NMOS devices whose bodies are not on vss sit in an isolated p-well
(deep n-well) with the body on their source, so no junction or gate sees
more than vdd when vgate is boosted to vin + vdd. MENP and MHP sit in
n-wells of their own, on their sources.} -400 -1100 0 0 0.2 0.2 {}
T {ports} -400 -950 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=vin}
C {opin.sym} -300 -900 0 0 {name=p2 lab=vgate}
C {ipin.sym} -400 -860 0 0 {name=p3 lab=phi_s}
C {iopin.sym} -400 -820 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=vss}
T {Sequence. When phi_s rises, MHN pulls hold down, so MOFF lets go of the
gate line and holdb turns MGOFF off, and MGON then turns MTOP on while MBOT
still holds cbot at vss. holdb also starts the delay of phid, which falls
0.4 to 2 ns later, once the charge of the boost capacitor has reached the
gates. en rises only as phid turns MBOT off, and MEN then lifts cbot. When
phi_s falls, en follows it down at once, so MEN is off before phid turns
MBOT on, except for inputs near 0 V, where pre and cbot both sit near vss.
cbot, ctop and vgate then fall together through MTOP. hold follows phidx
through MHP and CHOLD, so MOFF and MGOFF act as cbot reaches vss, once
vgate is back near vdd.} -400 -700 0 0 0.2 0.2 {}
T {phase input} -400 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -350 0 0 {name=CIN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 -380 0 0 {name=l1 lab=phi_s}
C {lab_pin.sym} -360 -320 0 0 {name=l2 lab=vss}
T {about 76 fF, cuts the overshoot of the driving flop
and slows the edges that kick the inner nodes} -320 -370 0 0 0.2 0.2 {}
T {delayed phase} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MDLYP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l4 lab=phi_s}
C {lab_pin.sym} 20 430 0 0 {name=l5 lab=lag}
C {lab_pin.sym} 20 400 0 0 {name=l6 lab=vdd}
T {smallest, slow rise, so phidb is kicked little} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDLYN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l7 lab=lag}
C {lab_pin.sym} -20 600 0 0 {name=l8 lab=holdb}
C {lab_pin.sym} 20 630 0 0 {name=l9 lab=starve}
C {lab_pin.sym} 20 600 0 0 {name=l10 lab=vss}
T {gated by holdb, so the delay starts with the charge
dump into the gates, smallest gate} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSTV L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l11 lab=starve}
C {lab_pin.sym} -20 800 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l14 lab=vss}
T {weak, slow fall, gate on vdd} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CST model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l15 lab=starve}
C {lab_pin.sym} 300 830 0 0 {name=l16 lab=vss}
T {keeps starve above vss as phi_s falls} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CDLY model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l17 lab=lag}
C {lab_pin.sym} 300 630 0 0 {name=l18 lab=vss}
T {with MSTV, phid falls 0.4 to 2 ns after holdb rises} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MLAGP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l20 lab=lag}
C {lab_pin.sym} 620 430 0 0 {name=l21 lab=phidb}
C {lab_pin.sym} 620 400 0 0 {name=l22 lab=vdd}
T {strong, phidb rises sharply once lag is low} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MLAGN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=phidb}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=lag}
C {lab_pin.sym} 620 630 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=vss}
T {weak, phidb falls slowly when tracking ends,
yet holds phidb against the fall of lag} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CPHB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l27 lab=phidb}
C {lab_pin.sym} 900 630 0 0 {name=l28 lab=vss}
T {damps the kick of lag on phidb} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPHDP L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=phidb}
C {lab_pin.sym} 1220 430 0 0 {name=l31 lab=phid}
C {lab_pin.sym} 1220 400 0 0 {name=l32 lab=vdd}
T {weak, MBOT turns on over 2 to 5 ns,
slow enough for vgate to follow cbot through MTOP} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MPHDN L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l33 lab=phid}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=phidb}
C {lab_pin.sym} 1220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l36 lab=vss}
T {turns MBOT off within 0.5 ns} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CPHD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l37 lab=phid}
C {lab_pin.sym} 1500 630 0 0 {name=l38 lab=vss}
T {damps the kick of phidb on phid} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPHXP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l40 lab=phidb}
C {lab_pin.sym} 1820 430 0 0 {name=l41 lab=phidx}
C {lab_pin.sym} 1820 400 0 0 {name=l42 lab=vdd}
T {stiff copy of phid for MENP and MHP,} 1840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MPHXN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l43 lab=phidx}
C {lab_pin.sym} 1780 600 0 0 {name=l44 lab=phidb}
C {lab_pin.sym} 1820 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l46 lab=vss}
T {which couple the phase edges into it} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CPHX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l47 lab=phidx}
C {lab_pin.sym} 2100 630 0 0 {name=l48 lab=vss}
T {enable and hold} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MENP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l49 lab=phi_s}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=phidx}
C {lab_pin.sym} 20 1130 0 0 {name=l51 lab=en}
C {lab_pin.sym} 20 1100 0 0 {name=l52 lab=phi_s}
T {fed from phi_s, so en falls with phi_s,
ahead of phid} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l53 lab=en}
C {lab_pin.sym} -20 1300 0 0 {name=l54 lab=phid}
C {lab_pin.sym} 20 1330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l56 lab=vss}
T {gated by phid like MBOT, so en rises only
as MBOT turns off} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=CEN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l57 lab=en}
C {lab_pin.sym} 300 1330 0 0 {name=l58 lab=vss}
T {damps the phase edges on en} 340 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l59 lab=phidx}
C {lab_pin.sym} 580 1100 0 0 {name=l60 lab=phi_s}
C {lab_pin.sym} 620 1130 0 0 {name=l61 lab=hold}
C {lab_pin.sym} 620 1100 0 0 {name=l62 lab=phidx}
T {fed from phidx, so hold rises after phid} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l63 lab=hold}
C {lab_pin.sym} 580 1300 0 0 {name=l64 lab=phi_s}
C {lab_pin.sym} 620 1330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l66 lab=vss}
T {drops hold, and so starts the boost, within
1 to 3 ns of the phase} 640 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=CHOLD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l67 lab=hold}
C {lab_pin.sym} 900 1330 0 0 {name=l68 lab=vss}
T {MOFF reaches its threshold as cbot reaches vss} 940 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MHBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 1220 1130 0 0 {name=l71 lab=holdb}
C {lab_pin.sym} 1220 1100 0 0 {name=l72 lab=vdd}
T {holdb for MGOFF} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MHBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l73 lab=holdb}
C {lab_pin.sym} 1180 1300 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 1220 1330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=CHB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l77 lab=holdb}
C {lab_pin.sym} 1500 1330 0 0 {name=l78 lab=vss}
T {damps the fall of hold on holdb} 1540 1280 0 0 0.2 0.2 {}
T {boost capacitor and its charge path} 240 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MCHG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l79 lab=ctop}
C {lab_pin.sym} 280 -800 0 0 {name=l80 lab=vgate}
C {lab_pin.sym} 320 -770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 320 -800 0 0 {name=l82 lab=ctop}
T {recharges 1.2 pF in a few ns, well on ctop} 340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CBOOST model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l83 lab=ctop}
C {lab_pin.sym} 300 -570 0 0 {name=l84 lab=cbot}
T {12x the switch gates, top plate on ctop} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MBOT L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l85 lab=cbot}
C {lab_pin.sym} 280 -400 0 0 {name=l86 lab=phid}
C {lab_pin.sym} 320 -370 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l88 lab=vss}
T {holds cbot within 10 mV of vss while MTOP
moves the charge into the gates} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CBT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l89 lab=cbot}
C {lab_pin.sym} 300 -170 0 0 {name=l90 lab=vss}
T {cbot load, sets the boost ramp apart from the load} 340 -220 0 0 0.2 0.2 {}
T {input and top switches} 640 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MTOP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l91 lab=ctop}
C {lab_pin.sym} 680 -800 0 0 {name=l92 lab=gatep}
C {lab_pin.sym} 720 -770 0 0 {name=l93 lab=vgate}
C {lab_pin.sym} 720 -800 0 0 {name=l94 lab=ctop}
T {vgate follows ctop within 0.1 V while cbot falls} 740 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l95 lab=vin}
C {lab_pin.sym} 680 -400 0 0 {name=l96 lab=vgate}
C {lab_pin.sym} 720 -370 0 0 {name=l97 lab=cbot}
C {lab_pin.sym} 720 -400 0 0 {name=l98 lab=cbot}
T {weak, so cbot reaches vin in about 20 ns and
vgate rises by vin no faster than the top plates recover} 740 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MPRE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l100 lab=vin}
C {lab_pin.sym} 720 -170 0 0 {name=l101 lab=pre}
C {lab_pin.sym} 720 -200 0 0 {name=l102 lab=vss}
T {source follower, precharges pre to vin - Vt} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l103 lab=pre}
C {lab_pin.sym} 680 0 0 0 {name=l104 lab=en}
C {lab_pin.sym} 720 30 0 0 {name=l105 lab=cbot}
C {lab_pin.sym} 720 0 0 0 {name=l106 lab=cbot}
T {lifts cbot to vin - Vt once MBOT is off} 740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CPRE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l107 lab=pre}
C {lab_pin.sym} 1000 -170 0 0 {name=l108 lab=vss}
T {holds pre against the edges of phi_s and vin} 1040 -220 0 0 0.2 0.2 {}
T {top switch gate control} 1340 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=MGOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1380 -800 0 0 {name=l110 lab=holdb}
C {lab_pin.sym} 1420 -770 0 0 {name=l111 lab=gatep}
C {lab_pin.sym} 1420 -800 0 0 {name=l112 lab=vdd}
T {holds MTOP off in the hold phase} 1440 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MGON L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l113 lab=gatep}
C {lab_pin.sym} 1380 -600 0 0 {name=l114 lab=phi_s}
C {lab_pin.sym} 1420 -570 0 0 {name=l115 lab=cbot}
C {lab_pin.sym} 1420 -600 0 0 {name=l116 lab=cbot}
T {starts MTOP from cbot at 0 V} 1440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MGFOL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l117 lab=gatep}
C {lab_pin.sym} 1380 -400 0 0 {name=l118 lab=vgate}
C {lab_pin.sym} 1420 -370 0 0 {name=l119 lab=cbot}
C {lab_pin.sym} 1420 -400 0 0 {name=l120 lab=cbot}
T {keeps gatep at cbot, so MTOP sees vdd} 1440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=CGP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l121 lab=gatep}
C {lab_pin.sym} 1700 -570 0 0 {name=l122 lab=vss}
T {slows MTOP on, so cbot dips little} 1740 -620 0 0 0.2 0.2 {}
T {output pull-down} 2040 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MPROT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l123 lab=vgate}
C {lab_pin.sym} 2080 -600 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2120 -570 0 0 {name=l125 lab=mid}
C {lab_pin.sym} 2120 -600 0 0 {name=l126 lab=mid}
T {gate on vdd caps the stress below it, wide
so that MOFF sets the hold-off} 2140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l127 lab=mid}
C {lab_pin.sym} 2080 -400 0 0 {name=l128 lab=hold}
C {lab_pin.sym} 2120 -370 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2120 -400 0 0 {name=l130 lab=vss}
T {with MPROT holds the gate line near vss
while the array drivers switch} 2140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=CMID model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l131 lab=mid}
C {lab_pin.sym} 2400 -370 0 0 {name=l132 lab=vss}
T {damps the kick of hold on mid} 2440 -420 0 0 0.2 0.2 {}
T {wire estimates} 0 1450 0 0 0.3 0.3 {}
T {Until the cell is drawn every routed net carries its wire as metal1, 0.14 um
wide over substrate: 25.78 aF/um^2 of area and 40.57 aF/um of fringe on each
edge, the nominal figures of the kit's Magic technology file, give 0.085 fF/um.
The rails carry none, since their capacitance only decouples them.} 0 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 1700 0 0 {name=CW1 m=1 value=1.7f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 40 1670 0 0 {name=l133 lab=vin}
C {lab_pin.sym} 40 1730 0 0 {name=l134 lab=vss}
T {vin, 20 um} 60 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1700 0 0 {name=CW2 m=1 value=3.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1670 0 0 {name=l135 lab=vgate}
C {lab_pin.sym} 200 1730 0 0 {name=l136 lab=vss}
T {vgate, 40 um} 220 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1700 0 0 {name=CW3 m=1 value=3.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 1670 0 0 {name=l137 lab=phi_s}
C {lab_pin.sym} 360 1730 0 0 {name=l138 lab=vss}
T {phi_s, 40 um} 380 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1700 0 0 {name=CW4 m=1 value=0.85f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1670 0 0 {name=l139 lab=lag}
C {lab_pin.sym} 520 1730 0 0 {name=l140 lab=vss}
T {lag, 10 um} 540 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1700 0 0 {name=CW5 m=1 value=0.43f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 680 1670 0 0 {name=l141 lab=starve}
C {lab_pin.sym} 680 1730 0 0 {name=l142 lab=vss}
T {starve, 5 um} 700 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1700 0 0 {name=CW6 m=1 value=0.85f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 1670 0 0 {name=l143 lab=phidb}
C {lab_pin.sym} 840 1730 0 0 {name=l144 lab=vss}
T {phidb, 10 um} 860 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1700 0 0 {name=CW7 m=1 value=1.7f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 1670 0 0 {name=l145 lab=phid}
C {lab_pin.sym} 1000 1730 0 0 {name=l146 lab=vss}
T {phid, 20 um} 1020 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1700 0 0 {name=CW8 m=1 value=1.28f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 1670 0 0 {name=l147 lab=phidx}
C {lab_pin.sym} 1160 1730 0 0 {name=l148 lab=vss}
T {phidx, 15 um} 1180 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 1900 0 0 {name=CW9 m=1 value=1.28f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 40 1870 0 0 {name=l149 lab=en}
C {lab_pin.sym} 40 1930 0 0 {name=l150 lab=vss}
T {en, 15 um} 60 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1900 0 0 {name=CW10 m=1 value=1.28f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1870 0 0 {name=l151 lab=hold}
C {lab_pin.sym} 200 1930 0 0 {name=l152 lab=vss}
T {hold, 15 um} 220 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1900 0 0 {name=CW11 m=1 value=0.85f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 1870 0 0 {name=l153 lab=holdb}
C {lab_pin.sym} 360 1930 0 0 {name=l154 lab=vss}
T {holdb, 10 um} 380 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1900 0 0 {name=CW12 m=1 value=2.55f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1870 0 0 {name=l155 lab=ctop}
C {lab_pin.sym} 520 1930 0 0 {name=l156 lab=vss}
T {ctop, 30 um} 540 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1900 0 0 {name=CW13 m=1 value=3.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 680 1870 0 0 {name=l157 lab=cbot}
C {lab_pin.sym} 680 1930 0 0 {name=l158 lab=vss}
T {cbot, 40 um} 700 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1900 0 0 {name=CW14 m=1 value=1.28f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 1870 0 0 {name=l159 lab=pre}
C {lab_pin.sym} 840 1930 0 0 {name=l160 lab=vss}
T {pre, 15 um} 860 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1900 0 0 {name=CW15 m=1 value=1.28f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 1870 0 0 {name=l161 lab=gatep}
C {lab_pin.sym} 1000 1930 0 0 {name=l162 lab=vss}
T {gatep, 15 um} 1020 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1900 0 0 {name=CW16 m=1 value=0.43f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 1870 0 0 {name=l163 lab=mid}
C {lab_pin.sym} 1160 1930 0 0 {name=l164 lab=vss}
T {mid, 5 um} 1180 1940 0 0 0.2 0.2 {}
