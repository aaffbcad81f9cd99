v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# cdac_term.sch
# Switches of the termination unit C0
# ------------------------------------------------------------------} -400 -650 0 0 0.3 0.3 {}

T {ports} -400 -450 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=bottom}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vin}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vg}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=bottom}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vss}
T {tracks the input with the array, gate boosted} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=bottom}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {grounds C0 while the drivers convert} 60 -210 0 0 0.2 0.2 {}
