* ----------------------------------------------------------------------------
* comp_offset.cir
* Comparator behind its source network, for an offset search
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param vd      = 0
.param tclk    = 62.5n
.param thigh   = 31n
.param tfirst  = 10n
.csparam vhalf_c  = 'vdd/2'
.csparam tread_c  = 'tfirst + tclk + 25n'
.csparam tstop_c  = 'tfirst + tclk + 30n'
.csparam span_c   = 40m

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- input
* Each side moves by half of vd, so the common mode stays at vref.
vsrcp srcp 0 'vref + vd/2'
vsrcn srcn 0 'vref - vd/2'

* ---------------------------------------------------------------- source impedance
* About 1 kOhm of poly and 3.2 pF of MIM stand in for the source and a
* CDAC top plate on each input.
xrsp srcp inp vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xrsn srcn inn vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xctp inp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xctn inn vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1

* ---------------------------------------------------------------- clock
* Two inverters of standard-cell size give the clock real edges.
vck ck0 0 pulse(0 {vdd} tfirst 0.2n 0.2n thigh tclk)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xck2p clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck2n clk ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- comparator
x1 inp inn clk outp outn vdd vss comparator

* ---------------------------------------------------------------- flip-flop loads
xlp outp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xln outn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
