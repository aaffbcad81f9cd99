refbuf_kick: reference buffer recovery from the start-pattern kick of the array
* ----------------------------------------------------------------------------
* refbuf_kick.sp
* Reference buffer kick recovery, schematic
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
.csparam supply = {vdd}
vbias_supply  bias_supply_source  0  {vdd}
rbias_supply  bias_supply_source  bias_supply  1
vbuf_supply   buf_supply_source   0  {vdd}
rbuf_supply   buf_supply_source   buf_supply   1
vin_source    vin_source          0  {vref}
rin           vin_source          vin  1k

* ---------------------------------------------------------------- buffer
xbias  ibias  bias_supply  0  bias
xbuf   vin  vout  vout  ibias  buf_supply  0  refbuf

* ---------------------------------------------------------------- reference route
* The route to the array as in the top level: the kit's metal 3 resistor,
* 10 um by 150 um, with half of its capacitance at each end. The kick is
* read on vout, at the decap, where the buffer's recovery is fitted. The
* array's end differs from it only while the drivers draw current.
rroute_vref  vout  vref  sky130_fd_pr__res_generic_m3 w=10 l=150
cwire_vout   vout  vss   15f
cwire_vref   vref  vss   15f

* ---------------------------------------------------------------- phases
* One sampling phase of the converter with T = 62.5 ns, after reset:
* rst_n rises at 100 ns, P0 falls at 281.25 ns (phi_s and phi_top high),
* P3 rises at 437.5 ns (phi_top low), P3 falls at 468.75 ns (phi_s low) and
* P4 rises at 500 ns, where drv_en switches the start pattern onto the
* bottom plates that have just tracked the input.
vlogic_supply  logic_supply_source  0  {vdd}
rlogic_supply  logic_supply_source  vdd  1
vss  vss  0  0
vrst_source  rst_source  0  pwl(0 0 100n 0 100.5n {vdd})
vphs_source  phs_source  0  pwl(0 0 281.25n 0 281.75n {vdd} 468.75n {vdd} 469.25n 0)
vpht_source  pht_source  0  pwl(0 0 281.25n 0 281.75n {vdd} 437.5n {vdd} 438n 0)
ven_source   en_source   0  pwl(0 0 500n 0 500.5n {vdd})
rrst  rst_source  rst_n   100
rphs  phs_source  phi_s   100
rpht  pht_source  phi_top 100
ren   en_source   drv_en  100

* ---------------------------------------------------------------- inputs
vin_common  vin_common_source  0  0.45
rinp        vin_common_source  vinp  500
rinn        vin_common_source  vinn  500

* ---------------------------------------------------------------- array
* The cdac cell holds the start pattern on its controls (a halves high,
* b halves and the unit low) and loads the top plates with the comparator,
* whose clock stays low until P5.
xbootp  vinp  vgp  phi_s    vdd  vss  bootstrap
xbootn  vinn  vgn  phi_s    vdd  vss  bootstrap
xboott  vref  vgt  phi_top  vdd  vss  bootstrap
xdac  topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss
+ vdd vss cdac
xcomp  topp topn vss compp compn vdd vss comparator
xloadp compp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xloadn compn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.options method=gear
.save v(vout) v(drv_en) v(topp) v(topn)

.control
set num_threads=1
* A 0.5 ns step limit in place of 0.2 ns moved the kick by 0.3 mV, the decay
* by 0.3 ns and the model's decap by 0.07% at tt, in 64% of the time.
tran 0.1n 1.45u 0 0.5n
.include refbuf_kick.meas
.endc
.end
