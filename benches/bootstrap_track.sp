bootstrap_track: bootstrapped gate driver tracking a stepped input
* ----------------------------------------------------------------------------
* bootstrap_track.sp
* Bootstrap boost, droop, tracking and device stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param tper    = 1u
.param ttrack  = 187n
.param tfirst  = 100n
.param vlow    = 0.05
.param vhigh   = 0.85
.csparam tper_c   = 'tper'
.csparam ttrack_c = 'ttrack'
.csparam tfirst_c = 'tfirst'
.csparam supply   = 'vdd'

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- phi_s
* phi_s comes from a dfrtn_1 in the logic, so the bench drives it with that
* cell's output stage behind a minimum inverter, and loads it with both
* bootstraps of the converter.
vph ph0 0 pulse(0 {vdd} tfirst 0.2n 0.2n ttrack tper)
xph1p ph1 ph0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xph1n ph1 ph0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xph2p phi_s ph1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xph2n phi_s ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- inputs
* The inputs step in the middle of each hold phase, so every sample starts
* 0.8 V away from the last one. The N side moves the other way.
vsrc  src  0 pwl(0 vlow 600n vlow 605n vhigh 1.6u vhigh 1.605u vlow 2.6u vlow 2.605u vhigh)
vsrcn srcn 0 pwl(0 vhigh 600n vhigh 605n vlow 1.6u vlow 1.605u vhigh 2.6u vhigh 2.605u vlow)
xrs  src  vin  vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1
xrsn srcn vinn vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1

* ---------------------------------------------------------------- drivers
x1 vin  vgate  phi_s vdd vss bootstrap
x2 vinn vgaten phi_s vdd vss bootstrap

* ---------------------------------------------------------------- loads
* One W = 40 um switch in 20 fingers and a 5 pF MIM plate stand in for the
* bottom-plate switches and bottom plates of one CDAC side.
xsw  vin  vgate  held  vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=47.8 ps=52.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcs  held  vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xswn vinn vgaten heldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=47.8 ps=52.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcsn heldn vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* Gear integration and a 10 ps step limit: with trapezoidal steps of 0.1 ns
* the small nodes of the cell rang by 50 to 70 mV from one point to the next,
* and with gear at that step they still overshot by about 20 mV at the edges.
.options method=gear

.control
set num_threads=1
save v(src) v(vin) v(held) v(vgate) v(phi_s) v(vdd) v(vss)
+ v(x1.phib) v(x1.phid) v(x1.starve) v(x1.pre) v(x1.ctop) v(x1.cbot) v(x1.gatep) v(x1.mid)
tran 0.01n 3.4u 0 0.01n
.include bootstrap_track.meas
.endc

.end
