bootstrap_track: bootstrapped gate drivers of the sampling and reset switches
* ----------------------------------------------------------------------------
* bootstrap_track.sp
* Bootstrap boost, droop, tracking and device stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param tper    = 1u
.param ttrack  = 187n
.param ttop    = 156n
.param tfirst  = 100n
.param tgap    = 31n
.param vlow    = 0.05
.param vhigh   = 0.85
.csparam tper_c   = 'tper'
.csparam ttrack_c = 'ttrack'
.csparam ttop_c   = 'ttop'
.csparam tfirst_c = 'tfirst'
.csparam supply   = 'vdd'

* ---------------------------------------------------------------- supplies
vdd   vdd 0 {vdd}
vss   vss 0 0
vvin  vref_in_source 0 {vref}
rvin  vref_in_source vref_in 1k
xbias ibias vdd vss bias
xref  vref_in vref vref ibias vdd vss refbuf

* ---------------------------------------------------------------- phases
* phi_s and phi_top come from dfrtn_1 flops in the logic, so each is driven
* by that cell's output stage behind a minimum inverter. phi_top falls 31 ns
* before phi_s, the sampling instant. drv_en is low from 31 ns before
* tracking to 31 ns after it, and rst_n rises before the first phase.
vphs  phs0 0 pulse(0 {vdd} tfirst 0.2n 0.2n ttrack tper)
xps1p phs1 phs0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xps1n phs1 phs0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xps2p phi_s phs1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xps2n phi_s phs1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

vpht  pht0 0 pulse(0 {vdd} tfirst 0.2n 0.2n ttop tper)
xpt1p pht1 pht0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xpt1n pht1 pht0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpt2p phi_top pht1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpt2n phi_top pht1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

ven   en_source  0 pulse({vdd} 0 'tfirst - tgap' 0.5n 0.5n 'ttrack + 2*tgap' tper)
vrst  rst_source 0 pwl(0 0 10n 0 10.5n {vdd})
ren   en_source  drv_en 100
rrst  rst_source rst_n  100

* ---------------------------------------------------------------- wires
* Routes of the top level, not yet drawn, as metal2 of 0.3 um over
* substrate: 17.5 aF/um^2 of area and 37.76 aF/um of fringe on each edge,
* the nominal figures of the kit's Magic technology file, give 0.081 fF/um.
* phi_s runs 200 um from the logic to both drivers, phi_top 150 um to the
* reset driver, and each gate line 50 um from its driver to its port on the
* array. The array's own share of the gate lines is in its extraction.
cws   phi_s   vss 16.2f
cwt   phi_top vss 12.1f
cwgp  vgp     vss 4.04f
cwgn  vgn     vss 4.04f
cwgt  vgt     vss 4.04f

* ---------------------------------------------------------------- inputs
* The inputs step in the middle of each hold phase, so every sample starts
* 0.8 V away from the last one. The N side moves the other way.
vsrcp srcp 0 pwl(0 vlow 600n vlow 605n vhigh 1.6u vhigh 1.605u vlow 2.6u vlow 2.605u vhigh)
vsrcn srcn 0 pwl(0 vhigh 600n vhigh 605n vlow 1.6u vlow 1.605u vhigh 2.6u vhigh 2.605u vlow)
xrsp  srcp vinp vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1
xrsn  srcn vinn vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1

* ---------------------------------------------------------------- drivers
xbootp vinp vgp phi_s   vdd vss bootstrap
xbootn vinn vgn phi_s   vdd vss bootstrap
xboott vref vgt phi_top vdd vss bootstrap

* ---------------------------------------------------------------- array
* The drivers stand for a converter that resolves every sample. Before the
* first phase the bottom plates sit as after a conversion of +full scale (P
* on vref, N on ground). 10 ns after tracking ends the pattern moves to the
* start pattern (a halves on vref, b halves on ground), and one clock period
* after the drivers are enabled to the pattern that resolves the sample just
* taken, all P plates on ground for the low input and on vref for the high
* one. The top plates thus start every phase near vref and are
* thrown by a full-scale reversal when tracking starts.
vpa   pa_source 0 pwl(0 {vdd} 381n {vdd} 381.5n 0 1297n 0 1297.5n {vdd} 2381n {vdd} 2381.5n 0 3297n 0 3297.5n {vdd})
vpb   pb_source 0 pwl(0 {vdd} 297n {vdd} 297.5n 0 1381n 0 1381.5n {vdd} 2297n {vdd} 2297.5n 0 3381n 0 3381.5n {vdd})
vna   na_source 0 pwl(0 0 297n 0 297.5n {vdd} 1381n {vdd} 1381.5n 0 2297n 0 2297.5n {vdd} 3381n {vdd} 3381.5n 0)
vnb   nb_source 0 pwl(0 0 381n 0 381.5n {vdd} 1297n {vdd} 1297.5n 0 2381n 0 2381.5n {vdd} 3297n {vdd} 3297.5n 0)
rpa   pa_source pa 100
rpb   pb_source pb 100
rna   na_source na 100
rnb   nb_source nb 100

xdac   topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ pa pb pa pb pa pb pa pb pa pb pa pb pa pb pa pb pa pb pb
+ na nb na nb na nb na nb na nb na nb na nb na nb na nb nb
+ vdd vss cdac
xcomp  topp topn vss compp compn vdd vss comparator
xloadp compp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xloadn compn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* Gear integration with trtol=1 and reltol=1e-4. Trapezoidal steps of 0.1 ns
* made the small nodes of the cell ring by 50 to 70 mV from one point to the
* next, and gear at the default tolerances still overshot by about 20 mV at
* the edges. At these tolerances the stress of every device agreed within
* 0.4 mV with a run held to 10 ps steps over the first 1.4 us at fast, which
* took 18 times as long.
.options method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(srcp) v(srcn) v(vinp) v(vinn) v(vref) v(vgp) v(vgn) v(vgt) v(phi_s) v(phi_top) v(vdd) v(vss)
+ v(xdac.bp_d1a) v(xdac.bn_d1a)
+ v(xbootp.lag) v(xbootp.starve) v(xbootp.phidb) v(xbootp.phid) v(xbootp.phidx) v(xbootp.en) v(xbootp.hold) v(xbootp.holdb) v(xbootp.ctop) v(xbootp.cbot) v(xbootp.pre) v(xbootp.gatep) v(xbootp.mid)
+ v(xbootn.lag) v(xbootn.starve) v(xbootn.phidb) v(xbootn.phid) v(xbootn.phidx) v(xbootn.en) v(xbootn.hold) v(xbootn.holdb) v(xbootn.ctop) v(xbootn.cbot) v(xbootn.pre) v(xbootn.gatep) v(xbootn.mid)
+ v(xboott.lag) v(xboott.starve) v(xboott.phidb) v(xboott.phid) v(xboott.phidx) v(xboott.en) v(xboott.hold) v(xboott.holdb) v(xboott.ctop) v(xboott.cbot) v(xboott.pre) v(xboott.gatep) v(xboott.mid)
tran 0.1n 3.4u 0 0.5n
.include bootstrap_track.meas
.endc

.end
