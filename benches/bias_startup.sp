bias_startup: bias reference start-up on fast and slow supply ramps
* ----------------------------------------------------------------------------
* bias_startup.sp
* Bias start-up on supply ramps, schematic
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The crossing level sits 5 mV under the corner's supply so that a 1.62 V
* corner still has a crossing to measure.
.csparam vcross = {min(1.62, vdd - 0.005)}

vfast  supply_fast_source  0 pwl(0 0 1u 0 1.1u {vdd})
rfast  supply_fast_source  supply_fast  10
vslow  supply_slow_source  0 pwl(0 0 1u 0 101u {vdd})
rslow  supply_slow_source  supply_slow  10
vlive  supply_live_source  0 {vdd}
rlive  supply_live_source  supply_live  10

* ---------------------------------------------------------------- cells
xfast  out_fast  supply_fast  0  bias
xslow  out_slow  supply_slow  0  bias
xlive  out_live  supply_live  0  bias

* ---------------------------------------------------------------- loads
* Each load is the reference buffer's ibias diode, sensed by a 0 V source.
vsense_fast  out_fast  load_fast  0
vsense_slow  out_slow  load_slow  0
vsense_live  out_live  load_live  0
xload_fast  load_fast  load_fast  0  0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_slow  load_slow  load_slow  0  0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_live  load_live  load_live  0  0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* The steady instance is the reference for the final current, so its
* operating point is started in the live state.
.nodeset v(xlive.nb)=0.6 v(xlive.pb)={vdd-0.8} v(xlive.kick)=0

.save v(supply_fast) v(supply_slow) i(vsense_fast) i(vsense_slow) i(vsense_live) i(vlive)
.tran 20n 108u

.control
set num_threads=1
run
.include bias_startup.meas
.endc
.end
