comp_noise: comparator input-referred noise estimate from .noise, and its systematic offset
* ----------------------------------------------------------------------------
* comp_noise.sp
* Comparator input-referred noise estimate and systematic offset
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate. The preamp integrates its
* drain noise current on the integration nodes for a time T before the
* latch fires, which weights the input-referred density with
* sinc^2(pi f T). A .noise run at the integrating operating point gives the
* density, a transient of a second instance gives T, and the weighted
* density is integrated from flow to fhigh. The latch noise, divided by
* the preamp gain, is left out.

.options sparse
.param flow    = 1k
.param fhigh   = 20G
.param vhold   = 'vdd - 0.25'
.csparam flow_c  = 'flow'
.csparam fhigh_c = 'fhigh'
.csparam vhalf_c = 'vdd/2'
.csparam vtrig_c = 'vdd/10'
.csparam vout_c  = '0.9*vdd'

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- integration time
* T runs from the clock edge to the first latch output reaching a tenth of
* vdd, where the latch input pair starts to conduct. The same run gives the
* decision time for a 0.2 mV input, taken when either latch node reaches
* 90% of vdd. The latch nodes are reset low while clk is low, whereas the
* output latch holds the last decision and may already sit high.
vtp tinp 0 'vref + 0.1m'
vtn tinn 0 'vref - 0.1m'
xrtp tinp tp vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xrtn tinn tn vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xctp tp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xctn tn vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
vck ck0 0 pulse(0 {vdd} 20n 0.2n 0.2n 31n 62.5n)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xck2p clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck2n clk ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
x1 tp tn clk t1p t1n vdd vss comparator
xl1p t1p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xl1n t1n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* ---------------------------------------------------------------- integrating operating point
* The clock is held high and both integration nodes are held halfway down
* their swing by sources at the cell's inner nets. The difference of the
* two source currents, read through unit transresistances, is the preamp's
* differential drain noise current.
vin inp 0 dc {vref} ac 1
vinn inn 0 {vref}
x2 inp inn vdd t2p t2n vdd vss comparator
xl2p t2p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xl2n t2n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
vholdp x2.intp 0 {vhold}
vholdn x2.intn 0 {vhold}
hsensep sense1 0 vholdp 1
hsensen sense sense1 vholdn -1

* ---------------------------------------------------------------- systematic offset
* A third instance has the source network, clock and loads of comp_offset,
* and the search of comp_offset.meas finds the input at which it flips.
* Without mismatch that is the offset of the stated imbalance on the
* integration nodes.
.param vd      = 0
.param tclk    = 62.5n
.param thigh   = 31n
.param tfirst  = 10n
.csparam tread_c  = 'tfirst + tclk + 25n'
.csparam tstop_c  = 'tfirst + tclk + 30n'
.csparam span_c   = 40m
.csparam steps_c  = 10
vsrcp srcp 0 'vref + vd/2'
vsrcn srcn 0 'vref - vd/2'
xrsp srcp sp vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xrsn srcn sn vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xcsp sp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
vck3 ck30 0 pulse(0 {vdd} tfirst 0.2n 0.2n thigh tclk)
xck31p ck31 ck30 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck31n ck31 ck30 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xck32p clk3 ck31 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck32n clk3 ck31 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
x3 sp sn clk3 outp outn vdd vss comparator
xl3p outp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xl3n outn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
set num_threads=1
.include comp_noise.meas
set offset_figure = systematic_offset_mv
.include comp_offset.meas
.endc

.end
