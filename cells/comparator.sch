v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# comparator.sch
# Integrating preamp, StrongARM latch and SR output latch
# ------------------------------------------------------------------} -400 -1250 0 0 0.3 0.3 {}
T {A two-finger device is mult copies of one finger with nf=1, so that the model's width terms see the finger's width} -400 -1000 0 0 0.2 0.2 {}
T {ports} -400 -950 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -860 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -900 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -860 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -760 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=vss}

T {clock inverter} -60 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MCKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MCKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {drives latch tail and resets} 40 -520 0 0 0.2 0.2 {}

T {integrating preamp} 240 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MRSTP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 320 -570 0 0 {name=l11 lab=intp}
C {lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MRSTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 -570 0 0 {name=l15 lab=intn}
C {lab_pin.sym} 620 -600 0 0 {name=l16 lab=vdd}
T {precharge to vdd in 5 ns} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MINP L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l17 lab=intp}
C {lab_pin.sym} 280 -400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 320 -370 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 320 -400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MINN L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l21 lab=intn}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 620 -370 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=vss}
T {area for offset, weak inversion for gm/Id} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=MTAIL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 430 -200 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 470 -170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 470 -200 0 0 {name=l28 lab=vss}
T {long triode tail sets about 20 uA} 490 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -600 0 0 {name=CINTP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -630 0 0 {name=l29 lab=intp}
C {lab_pin.sym} 850 -570 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CINTN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l31 lab=intn}
C {lab_pin.sym} 1000 -570 0 0 {name=l32 lab=vss}
T {integration cap sets kT/C noise} 820 -520 0 0 0.2 0.2 {}

T {PMOS-input StrongARM latch} 1240 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -800 0 0 {name=MLTAIL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -830 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1430 -800 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1470 -770 0 0 {name=l35 lab=ltail}
C {lab_pin.sym} 1470 -800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MLINP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l37 lab=ltail}
C {lab_pin.sym} 1280 -600 0 0 {name=l38 lab=intp}
C {lab_pin.sym} 1320 -570 0 0 {name=l39 lab=regp}
C {lab_pin.sym} 1320 -600 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MLINN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l41 lab=ltail}
C {lab_pin.sym} 1580 -600 0 0 {name=l42 lab=intn}
C {lab_pin.sym} 1620 -570 0 0 {name=l43 lab=regn}
C {lab_pin.sym} 1620 -600 0 0 {name=l44 lab=vdd}
T {turns on as the preamp falls by |Vtp|} 1340 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MLXP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l45 lab=regp}
C {lab_pin.sym} 1280 -400 0 0 {name=l46 lab=latn}
C {lab_pin.sym} 1320 -370 0 0 {name=l47 lab=latp}
C {lab_pin.sym} 1320 -400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MLXN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l49 lab=regn}
C {lab_pin.sym} 1580 -400 0 0 {name=l50 lab=latp}
C {lab_pin.sym} 1620 -370 0 0 {name=l51 lab=latn}
C {lab_pin.sym} 1620 -400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MLNP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l53 lab=latp}
C {lab_pin.sym} 1280 -200 0 0 {name=l54 lab=latn}
C {lab_pin.sym} 1320 -170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MLNN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l57 lab=latn}
C {lab_pin.sym} 1580 -200 0 0 {name=l58 lab=latp}
C {lab_pin.sym} 1620 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l60 lab=vss}
T {cross-coupled pair, minimum load} 1340 -120 0 0 0.2 0.2 {}

T {latch reset} 1840 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -600 0 0 {name=MRLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l61 lab=latp}
C {lab_pin.sym} 1880 -600 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1920 -570 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 -600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MRLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l65 lab=latn}
C {lab_pin.sym} 2080 -600 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 2120 -570 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2120 -600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MRRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l69 lab=regp}
C {lab_pin.sym} 1880 -400 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 1920 -370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1920 -400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MRRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l73 lab=regn}
C {lab_pin.sym} 2080 -400 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 2120 -370 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2120 -400 0 0 {name=l76 lab=vss}
T {minimum size, all four nodes to vss} 1900 -320 0 0 0.2 0.2 {}

T {NOR output latch} 2340 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MSRP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 -600 0 0 {name=l78 lab=latn}
C {lab_pin.sym} 2420 -570 0 0 {name=l79 lab=norp}
C {lab_pin.sym} 2420 -600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MSRP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l81 lab=norp}
C {lab_pin.sym} 2380 -400 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 2420 -370 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 2420 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MSRN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 2380 -200 0 0 {name=l86 lab=latn}
C {lab_pin.sym} 2420 -170 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2420 -200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MSRN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 2580 -200 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 2620 -170 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MSRP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l94 lab=latp}
C {lab_pin.sym} 2820 -570 0 0 {name=l95 lab=norn}
C {lab_pin.sym} 2820 -600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MSRP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l97 lab=norn}
C {lab_pin.sym} 2780 -400 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 2820 -370 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 2820 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MSRN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 2780 -200 0 0 {name=l102 lab=latp}
C {lab_pin.sym} 2820 -170 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2820 -200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MSRN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 2980 -200 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 3020 -170 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3020 -200 0 0 {name=l108 lab=vss}
T {holds the decision while clk is low} 2400 -120 0 0 0.2 0.2 {}

T {wire loads} -400 50 0 0 0.3 0.3 {}
T {The drawn cell's extraction (layout/comparator.tcl) replaces the wire-load estimates and the stated 1 fF imbalance on intp
that this schematic carried. Every bench of the converter simulates the extraction, so LVS compares devices only.} -400 90 0 0 0.2 0.2 {}
