v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------------
# cdac.sch
# Split constant-common-mode CDAC of both sides
# ------------------------------------------------------------------} -1200 -1900 0 0 0.3 0.3 {}
T {Each side holds 512 units of cap_mim_m3_1, 2 um x 2 um: decisions 1 to 9
in halves a and b, decision 10 as one unit and the termination unit C0.
Instance element k of a group array takes the k-th net of each list.
The layout (layout/cdac.tcl) adds one ring of grounded dummy units.} -1200 -1780 0 0 0.2 0.2 {}

T {ports} -1200 -1600 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -1550 0 0 {name=p1 lab=topp}
C {iopin.sym} -1200 -1530 0 0 {name=p2 lab=topn}
C {iopin.sym} -1200 -1510 0 0 {name=p3 lab=vinp}
C {iopin.sym} -1200 -1490 0 0 {name=p4 lab=vinn}
C {ipin.sym} -1200 -1470 0 0 {name=p5 lab=vgp}
C {ipin.sym} -1200 -1450 0 0 {name=p6 lab=vgn}
C {ipin.sym} -1200 -1430 0 0 {name=p7 lab=vgt}
C {iopin.sym} -1200 -1410 0 0 {name=p8 lab=vref}
C {ipin.sym} -1200 -1390 0 0 {name=p9 lab=drv_en}
C {ipin.sym} -1200 -1370 0 0 {name=p10 lab=rst_n}
C {ipin.sym} -1200 -1350 0 0 {name=p11 lab=dp0}
C {ipin.sym} -1200 -1330 0 0 {name=p12 lab=dp1}
C {ipin.sym} -1200 -1310 0 0 {name=p13 lab=dp2}
C {ipin.sym} -1200 -1290 0 0 {name=p14 lab=dp3}
C {ipin.sym} -1200 -1270 0 0 {name=p15 lab=dp4}
C {ipin.sym} -1200 -1250 0 0 {name=p16 lab=dp5}
C {ipin.sym} -1200 -1230 0 0 {name=p17 lab=dp6}
C {ipin.sym} -1200 -1210 0 0 {name=p18 lab=dp7}
C {ipin.sym} -1200 -1190 0 0 {name=p19 lab=dp8}
C {ipin.sym} -1200 -1170 0 0 {name=p20 lab=dp9}
C {ipin.sym} -1200 -1150 0 0 {name=p21 lab=dp10}
C {ipin.sym} -1200 -1130 0 0 {name=p22 lab=dp11}
C {ipin.sym} -1200 -1110 0 0 {name=p23 lab=dp12}
C {ipin.sym} -1200 -1090 0 0 {name=p24 lab=dp13}
C {ipin.sym} -1200 -1070 0 0 {name=p25 lab=dp14}
C {ipin.sym} -1200 -1050 0 0 {name=p26 lab=dp15}
C {ipin.sym} -1200 -1030 0 0 {name=p27 lab=dp16}
C {ipin.sym} -1200 -1010 0 0 {name=p28 lab=dp17}
C {ipin.sym} -1200 -990 0 0 {name=p29 lab=dp18}
C {ipin.sym} -1200 -970 0 0 {name=p30 lab=dn0}
C {ipin.sym} -1200 -950 0 0 {name=p31 lab=dn1}
C {ipin.sym} -1200 -930 0 0 {name=p32 lab=dn2}
C {ipin.sym} -1200 -910 0 0 {name=p33 lab=dn3}
C {ipin.sym} -1200 -890 0 0 {name=p34 lab=dn4}
C {ipin.sym} -1200 -870 0 0 {name=p35 lab=dn5}
C {ipin.sym} -1200 -850 0 0 {name=p36 lab=dn6}
C {ipin.sym} -1200 -830 0 0 {name=p37 lab=dn7}
C {ipin.sym} -1200 -810 0 0 {name=p38 lab=dn8}
C {ipin.sym} -1200 -790 0 0 {name=p39 lab=dn9}
C {ipin.sym} -1200 -770 0 0 {name=p40 lab=dn10}
C {ipin.sym} -1200 -750 0 0 {name=p41 lab=dn11}
C {ipin.sym} -1200 -730 0 0 {name=p42 lab=dn12}
C {ipin.sym} -1200 -710 0 0 {name=p43 lab=dn13}
C {ipin.sym} -1200 -690 0 0 {name=p44 lab=dn14}
C {ipin.sym} -1200 -670 0 0 {name=p45 lab=dn15}
C {ipin.sym} -1200 -650 0 0 {name=p46 lab=dn16}
C {ipin.sym} -1200 -630 0 0 {name=p47 lab=dn17}
C {ipin.sym} -1200 -610 0 0 {name=p48 lab=dn18}
C {iopin.sym} -1200 -590 0 0 {name=p49 lab=vdd}
C {iopin.sym} -1200 -570 0 0 {name=p50 lab=vss}

T {driver enable buffers} -800 -1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 -1500 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 -1530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -780 -1500 0 0 {name=l2 lab=drv_en}
C {lab_pin.sym} -740 -1470 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} -740 -1500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -760 -1400 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 -1430 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -780 -1400 0 0 {name=l6 lab=drv_en}
C {lab_pin.sym} -740 -1370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -740 -1400 0 1 {name=l8 lab=vss}
T {logic load only} -700 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -1500 0 0 {name=MPE2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -1530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -580 -1500 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} -540 -1470 0 1 {name=l11 lab=en}
C {lab_pin.sym} -540 -1500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 -1400 0 0 {name=MNE2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -1430 0 1 {name=l13 lab=en}
C {lab_pin.sym} -580 -1400 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} -540 -1370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -540 -1400 0 1 {name=l16 lab=vss}
T {38 NAND inputs and C0's ground switches} -500 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -1500 0 0 {name=MPE3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -1530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -380 -1500 0 0 {name=l18 lab=en}
C {lab_pin.sym} -340 -1470 0 1 {name=l19 lab=enx_b}
C {lab_pin.sym} -340 -1500 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -360 -1400 0 0 {name=MNE3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -1430 0 1 {name=l21 lab=enx_b}
C {lab_pin.sym} -380 -1400 0 0 {name=l22 lab=en}
C {lab_pin.sym} -340 -1370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -340 -1400 0 1 {name=l24 lab=vss}
T {38 NOR inputs} -300 -1460 0 0 0.2 0.2 {}

T {top plates, elements p and n} -100 -1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -1500 0 0 {name=MT[1:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -1530 0 1 {name=l25 lab=topp,topn}
C {lab_pin.sym} -80 -1500 0 0 {name=l26 lab=vgt}
C {lab_pin.sym} -40 -1470 0 1 {name=l27 lab=vref}
C {lab_pin.sym} -40 -1500 0 1 {name=l28 lab=vss}
T {reset to vref while tracking, 6 pF in 156 ns; gate boosted to vref + vdd} 0 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -1380 0 0 {name=MH[1:0] L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -1410 0 1 {name=l29 lab=vref}
C {lab_pin.sym} -80 -1380 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} -40 -1350 0 1 {name=l31 lab=topp,topn}
C {lab_pin.sym} -40 -1380 0 1 {name=l32 lab=vdd}
T {Holds the top plate at vref while rst_n is low. Not boosted, so that no
boosted edge meets a top plate left at 0 V; the LVT device with its well on
vdd reaches vref within 1.6 us at ss, 1.62 V, -40 C.} 0 -1400 0 0 0.2 0.2 {}

T {groups and their units, elements in the order p half a, p half b, n half a, n half b.
wire is the bottom-plate wiring that Magic extracts from layout/cdac.tcl (tt), in units of 9.3 fF.} -800 -1200 0 0 0.3 0.3 {}
C {cells/cdac_group.sym} -700 -1000 0 0 {name=XG1[3:0] units=114 wire=57}
C {lab_pin.sym} -620 -1090 0 1 {name=l101 lab=bp_d1a,bp_d1b,bn_d1a,bn_d1b}
C {lab_pin.sym} -780 -1090 0 0 {name=l102 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} -780 -1070 0 0 {name=l103 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} -780 -1050 0 0 {name=l104 lab=vref}
C {lab_pin.sym} -780 -1010 0 0 {name=l105 lab=dp0,dp1,dn0,dn1}
C {lab_pin.sym} -780 -990 0 0 {name=l106 lab=en}
C {lab_pin.sym} -780 -970 0 0 {name=l107 lab=enx_b}
C {lab_pin.sym} -780 -930 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -780 -910 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -980 0 0 {name=XC1[455:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -1010 0 1 {name=l110 lab=topp*228,topn*228}
C {lab_pin.sym} -500 -950 0 1 {name=l111 lab=bp_d1a*114,bp_d1b*114,bn_d1a*114,bn_d1b*114}
T {decision 1, 228 units a side} -780 -880 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} -200 -1000 0 0 {name=XG2[3:0] units=63 wire=31}
C {lab_pin.sym} -120 -1090 0 1 {name=l112 lab=bp_d2a,bp_d2b,bn_d2a,bn_d2b}
C {lab_pin.sym} -280 -1090 0 0 {name=l113 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} -280 -1070 0 0 {name=l114 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} -280 -1050 0 0 {name=l115 lab=vref}
C {lab_pin.sym} -280 -1010 0 0 {name=l116 lab=dp2,dp3,dn2,dn3}
C {lab_pin.sym} -280 -990 0 0 {name=l117 lab=en}
C {lab_pin.sym} -280 -970 0 0 {name=l118 lab=enx_b}
C {lab_pin.sym} -280 -930 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -280 -910 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -980 0 0 {name=XC2[251:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1010 0 1 {name=l121 lab=topp*126,topn*126}
C {lab_pin.sym} 0 -950 0 1 {name=l122 lab=bp_d2a*63,bp_d2b*63,bn_d2a*63,bn_d2b*63}
T {decision 2, 126 units a side} -280 -880 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} 300 -1000 0 0 {name=XG3[3:0] units=35 wire=25}
C {lab_pin.sym} 380 -1090 0 1 {name=l123 lab=bp_d3a,bp_d3b,bn_d3a,bn_d3b}
C {lab_pin.sym} 220 -1090 0 0 {name=l124 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} 220 -1070 0 0 {name=l125 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} 220 -1050 0 0 {name=l126 lab=vref}
C {lab_pin.sym} 220 -1010 0 0 {name=l127 lab=dp4,dp5,dn4,dn5}
C {lab_pin.sym} 220 -990 0 0 {name=l128 lab=en}
C {lab_pin.sym} 220 -970 0 0 {name=l129 lab=enx_b}
C {lab_pin.sym} 220 -930 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 220 -910 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -980 0 0 {name=XC3[139:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -1010 0 1 {name=l132 lab=topp*70,topn*70}
C {lab_pin.sym} 500 -950 0 1 {name=l133 lab=bp_d3a*35,bp_d3b*35,bn_d3a*35,bn_d3b*35}
T {decision 3, 70 units a side} 220 -880 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} 800 -1000 0 0 {name=XG4[3:0] units=20 wire=21}
C {lab_pin.sym} 880 -1090 0 1 {name=l134 lab=bp_d4a,bp_d4b,bn_d4a,bn_d4b}
C {lab_pin.sym} 720 -1090 0 0 {name=l135 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} 720 -1070 0 0 {name=l136 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} 720 -1050 0 0 {name=l137 lab=vref}
C {lab_pin.sym} 720 -1010 0 0 {name=l138 lab=dp6,dp7,dn6,dn7}
C {lab_pin.sym} 720 -990 0 0 {name=l139 lab=en}
C {lab_pin.sym} 720 -970 0 0 {name=l140 lab=enx_b}
C {lab_pin.sym} 720 -930 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 720 -910 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -980 0 0 {name=XC4[79:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -1010 0 1 {name=l143 lab=topp*40,topn*40}
C {lab_pin.sym} 1000 -950 0 1 {name=l144 lab=bp_d4a*20,bp_d4b*20,bn_d4a*20,bn_d4b*20}
T {decision 4, 40 units a side} 720 -880 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} -700 -500 0 0 {name=XG5[3:0] units=11 wire=20}
C {lab_pin.sym} -620 -590 0 1 {name=l145 lab=bp_d5a,bp_d5b,bn_d5a,bn_d5b}
C {lab_pin.sym} -780 -590 0 0 {name=l146 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} -780 -570 0 0 {name=l147 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} -780 -550 0 0 {name=l148 lab=vref}
C {lab_pin.sym} -780 -510 0 0 {name=l149 lab=dp8,dp9,dn8,dn9}
C {lab_pin.sym} -780 -490 0 0 {name=l150 lab=en}
C {lab_pin.sym} -780 -470 0 0 {name=l151 lab=enx_b}
C {lab_pin.sym} -780 -430 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} -780 -410 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -480 0 0 {name=XC5[43:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -510 0 1 {name=l154 lab=topp*22,topn*22}
C {lab_pin.sym} -500 -450 0 1 {name=l155 lab=bp_d5a*11,bp_d5b*11,bn_d5a*11,bn_d5b*11}
T {decision 5, 22 units a side} -780 -380 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} -200 -500 0 0 {name=XG6[3:0] units=6 wire=14}
C {lab_pin.sym} -120 -590 0 1 {name=l156 lab=bp_d6a,bp_d6b,bn_d6a,bn_d6b}
C {lab_pin.sym} -280 -590 0 0 {name=l157 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} -280 -570 0 0 {name=l158 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} -280 -550 0 0 {name=l159 lab=vref}
C {lab_pin.sym} -280 -510 0 0 {name=l160 lab=dp10,dp11,dn10,dn11}
C {lab_pin.sym} -280 -490 0 0 {name=l161 lab=en}
C {lab_pin.sym} -280 -470 0 0 {name=l162 lab=enx_b}
C {lab_pin.sym} -280 -430 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -280 -410 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=XC6[23:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -510 0 1 {name=l165 lab=topp*12,topn*12}
C {lab_pin.sym} 0 -450 0 1 {name=l166 lab=bp_d6a*6,bp_d6b*6,bn_d6a*6,bn_d6b*6}
T {decision 6, 12 units a side} -280 -380 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} 300 -500 0 0 {name=XG7[3:0] units=3 wire=9}
C {lab_pin.sym} 380 -590 0 1 {name=l167 lab=bp_d7a,bp_d7b,bn_d7a,bn_d7b}
C {lab_pin.sym} 220 -590 0 0 {name=l168 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} 220 -570 0 0 {name=l169 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} 220 -550 0 0 {name=l170 lab=vref}
C {lab_pin.sym} 220 -510 0 0 {name=l171 lab=dp12,dp13,dn12,dn13}
C {lab_pin.sym} 220 -490 0 0 {name=l172 lab=en}
C {lab_pin.sym} 220 -470 0 0 {name=l173 lab=enx_b}
C {lab_pin.sym} 220 -430 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 220 -410 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -480 0 0 {name=XC7[11:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l176 lab=topp*6,topn*6}
C {lab_pin.sym} 500 -450 0 1 {name=l177 lab=bp_d7a*3,bp_d7b*3,bn_d7a*3,bn_d7b*3}
T {decision 7, 6 units a side} 220 -380 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} 800 -500 0 0 {name=XG8[3:0] units=2 wire=8}
C {lab_pin.sym} 880 -590 0 1 {name=l178 lab=bp_d8a,bp_d8b,bn_d8a,bn_d8b}
C {lab_pin.sym} 720 -590 0 0 {name=l179 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} 720 -570 0 0 {name=l180 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} 720 -550 0 0 {name=l181 lab=vref}
C {lab_pin.sym} 720 -510 0 0 {name=l182 lab=dp14,dp15,dn14,dn15}
C {lab_pin.sym} 720 -490 0 0 {name=l183 lab=en}
C {lab_pin.sym} 720 -470 0 0 {name=l184 lab=enx_b}
C {lab_pin.sym} 720 -430 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 720 -410 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -480 0 0 {name=XC8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -510 0 1 {name=l187 lab=topp*4,topn*4}
C {lab_pin.sym} 1000 -450 0 1 {name=l188 lab=bp_d8a*2,bp_d8b*2,bn_d8a*2,bn_d8b*2}
T {decision 8, 4 units a side} 720 -380 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} -700 0 0 0 {name=XG9[3:0] units=1 wire=5}
C {lab_pin.sym} -620 -90 0 1 {name=l189 lab=bp_d9a,bp_d9b,bn_d9a,bn_d9b}
C {lab_pin.sym} -780 -90 0 0 {name=l190 lab=vinp,vinp,vinn,vinn}
C {lab_pin.sym} -780 -70 0 0 {name=l191 lab=vgp,vgp,vgn,vgn}
C {lab_pin.sym} -780 -50 0 0 {name=l192 lab=vref}
C {lab_pin.sym} -780 -10 0 0 {name=l193 lab=dp16,dp17,dn16,dn17}
C {lab_pin.sym} -780 10 0 0 {name=l194 lab=en}
C {lab_pin.sym} -780 30 0 0 {name=l195 lab=enx_b}
C {lab_pin.sym} -780 70 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} -780 90 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 20 0 0 {name=XC9[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -10 0 1 {name=l198 lab=topp*2,topn*2}
C {lab_pin.sym} -500 50 0 1 {name=l199 lab=bp_d9a,bp_d9b,bn_d9a,bn_d9b}
T {decision 9, 2 units a side} -780 120 0 0 0.2 0.2 {}
C {cells/cdac_group.sym} -200 0 0 0 {name=XG10[1:0] units=1 wire=5}
C {lab_pin.sym} -120 -90 0 1 {name=l200 lab=bp_d10u,bn_d10u}
C {lab_pin.sym} -280 -90 0 0 {name=l201 lab=vinp,vinn}
C {lab_pin.sym} -280 -70 0 0 {name=l202 lab=vgp,vgn}
C {lab_pin.sym} -280 -50 0 0 {name=l203 lab=vref}
C {lab_pin.sym} -280 -10 0 0 {name=l204 lab=dp18,dn18}
C {lab_pin.sym} -280 10 0 0 {name=l205 lab=en}
C {lab_pin.sym} -280 30 0 0 {name=l206 lab=enx_b}
C {lab_pin.sym} -280 70 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} -280 90 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=XC10[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l209 lab=topp,topn}
C {lab_pin.sym} 0 50 0 1 {name=l210 lab=bp_d10u,bn_d10u}
T {decision 10, one unit a side switched up on one side only} -280 120 0 0 0.2 0.2 {}
C {cells/cdac_term.sym} 300 0 0 0 {name=XT[1:0]}
C {lab_pin.sym} 380 -40 0 1 {name=l211 lab=bp_c0,bn_c0}
C {lab_pin.sym} 220 -40 0 0 {name=l212 lab=vinp,vinn}
C {lab_pin.sym} 220 -20 0 0 {name=l213 lab=vgp,vgn}
C {lab_pin.sym} 220 0 0 0 {name=l214 lab=en}
C {lab_pin.sym} 220 40 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 20 0 0 {name=XC0[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -10 0 1 {name=l216 lab=topp,topn}
C {lab_pin.sym} 500 50 0 1 {name=l217 lab=bp_c0,bn_c0}
T {termination unit C0: samples the input, then grounded} 220 120 0 0 0.2 0.2 {}
