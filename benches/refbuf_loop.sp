refbuf_loop: reference buffer loop gain and output impedance with decap and the array in its start pattern
* ----------------------------------------------------------------------------
* refbuf_loop.sp
* Reference buffer loop gain and output impedance, schematic
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vbias_supply  bias_supply_source  0  {vdd}
rbias_supply  bias_supply_source  bias_supply  1
vbuf_supply   buf_supply_source   0  {vdd}
rbuf_supply   buf_supply_source   buf_supply   1
vin_source    vin_source          0  {vref}
rin           vin_source          vin  1k

* ---------------------------------------------------------------- buffer
xbias  ibias  bias_supply  0  bias
xbuf   vin  vfb  vout  ibias  buf_supply  0  refbuf

* ---------------------------------------------------------------- reference route
* The route to the array as in the top level: the kit's metal 3 resistor,
* 10 um by 150 um, with half of its capacitance at each end.
rroute_vref  vout  vref  sky130_fd_pr__res_generic_m3 w=10 l=150
cwire_vout   vout  vss   15f
cwire_vref   vref  vss   15f

* ---------------------------------------------------------------- array
* The cdac cell loads vref in the start pattern, as at P4: drivers on, a
* halves on vref and b halves on ground, sampling and reset switches off
* (phi_s and phi_top low), top plates floating on the comparator inputs.
vlogic_supply  logic_supply_source  0  {vdd}
rlogic_supply  logic_supply_source  vdd  1
vin_common     vin_common_source    0  0.45
rinp           vin_common_source    vinp  500
rinn           vin_common_source    vinn  500
xbootp  vinp  vgp  vss  vdd  vss  bootstrap
xbootn  vinn  vgn  vss  vdd  vss  bootstrap
xboott  vref  vgt  vss  vdd  vss  bootstrap
xdac  topp topn vinp vinn vgp vgn vgt vref vdd vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss
+ vdd vss cdac
xcomp  topp topn vss compp compn vdd vss comparator
xloadp compp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xloadn compn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
vss vss 0 0

* ---------------------------------------------------------------- loop break
* The inductor closes the loop at DC only. Above about 5 mHz the loop is
* open and the test signal enters vfb through the capacitor.
lbreak  vout  vfb  1k
cbreak  vtest vfb  1
vtest   vtest 0    dc 0 ac 1

* ---------------------------------------------------------------- impedance probe
* A current into the array's end of the route, off while the loop gain is
* measured. For the output impedance the break is closed and the test
* signal turned off.
iprobe  0           vref_probe  dc 0 ac 0
vprobe  vref_probe  vref        0

* Sparse 1.3 loses the loop response of this deck at the fast corner (gain
* and phase jump by several dB and tens of degrees from point to point),
* and KLU gives a smooth curve.
.options klu
.save v(vout) v(vfb) v(vref) v(topp) v(topn) i(vbuf_supply) i(vprobe)
.control
set num_threads=1
op
let refbuf_idd_ua = -1e6 * i(vbuf_supply)
let vout_dc = v(vout)
echo "refbuf_idd_ua = $&refbuf_idd_ua"
let topp_dc = v(topp)
let topn_dc = v(topn)
echo "vout_dc_v = $&vout_dc"
echo "top plates at $&topp_dc and $&topn_dc V"
ac dec 40 10 1g
.include refbuf_loop.meas

* closed loop, current into vref
alter cbreak = 1e-18
alter lbreak = 1e-15
alter @vtest[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
.include refbuf_zout.meas
.endc
.end
