v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# cdac_group.sch
# Bottom-plate switch, gate split and driver of one group
# ------------------------------------------------------------------} -400 -1250 0 0 0.3 0.3 {}
T {The switch is sized by the group's units (parameter units): 0.01 um of
width a unit. The driver is sized by its whole load, the units and the
bottom-plate wiring of the drawn array in unit capacitors (parameter wire),
so that every group settles with one time constant: pull-up 0.1 um and
pull-down 0.02 um a unit of load. No device is under 0.42 um, and the NAND
and NOR double above a load of 40 units. The unit capacitors are instance
arrays in cdac.sch.} -400 -1130 0 0 0.2 0.2 {}

T {ports} -400 -950 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=bottom}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vin}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=dp}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -660 0 0 {name=p7 lab=enx_b}
C {iopin.sym} -400 -620 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p9 lab=vss}

T {bottom-plate switch} -60 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MS L=0.15 W="'max(0.42, 0.01 * units)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=bottom}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {tracks the input with its units, gate boosted to vin + vdd} 60 -810 0 0 0.2 0.2 {}

T {gate split: NAND holds the pull-up off, NOR the pull-down, while en is low} -60 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=MPA L=0.15 W="'0.42 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 -520 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=MPB L=0.15 W="'0.42 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -550 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -520 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 220 -550 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MNA L=0.15 W="'0.42 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l13 lab=gp}
C {lab_pin.sym} -20 -420 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 20 -390 0 1 {name=l15 lab=na}
C {lab_pin.sym} 20 -420 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MNB L=0.15 W="'0.42 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l17 lab=na}
C {lab_pin.sym} -20 -320 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 -290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l20 lab=vss}
T {NAND, doubled above a load of 40 units for the larger pull-up gate} 260 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -550 0 0 {name=MQA L=0.15 W="'0.84 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -580 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -550 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 520 -520 0 1 {name=l23 lab=no}
C {lab_pin.sym} 520 -550 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MQB L=0.15 W="'0.84 * (1 + min(1, max(0, units + wire - 40)))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -480 0 1 {name=l25 lab=no}
C {lab_pin.sym} 480 -450 0 0 {name=l26 lab=enx_b}
C {lab_pin.sym} 520 -420 0 1 {name=l27 lab=gn}
C {lab_pin.sym} 520 -450 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MRA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 480 -320 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 520 -290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -320 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=MRB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 680 -320 0 0 {name=l34 lab=enx_b}
C {lab_pin.sym} 720 -290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 -320 0 1 {name=l36 lab=vss}
T {NOR, series pull-ups twice the pull-downs} 560 -560 0 0 0.2 0.2 {}

T {three-state driver from vref} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPD L=0.35 W="'max(0.42, 0.1 * (units + wire))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l37 lab=vref}
C {lab_pin.sym} -20 -100 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 20 -70 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} 20 -100 0 1 {name=l40 lab=vref}
T {LVT with its well on vref: 0.9 V of gate drive, no body effect.
Settles the group 31 ns after a step at ss, cap high.} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MND L=0.15 W="'max(0.42, 0.02 * (units + wire))'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l41 lab=bottom}
C {lab_pin.sym} -20 50 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 20 80 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=vss}
T {full vdd of gate drive, a fifth of the pull-up} 60 40 0 0 0.2 0.2 {}
