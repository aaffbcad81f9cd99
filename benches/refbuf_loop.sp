refbuf_loop: reference buffer loop gain with decap and the array in its start pattern
* ----------------------------------------------------------------------------
* refbuf_loop.sp
* Reference buffer loop gain, schematic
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

* ---------------------------------------------------------------- array
* The cdac cell loads vout in the start pattern, as at P4: drivers on, a
* halves on vref and b halves on ground, sampling and reset switches off
* (phi_s and phi_top low), top plates floating on the comparator inputs.
vlogic_supply  logic_supply_source  0  {vdd}
rlogic_supply  logic_supply_source  vdd  1
vin_common     vin_common_source    0  0.45
rinp           vin_common_source    vinp  500
rinn           vin_common_source    vinn  500
xbootp  vinp  vgp  vss  vdd  vss  bootstrap
xbootn  vinn  vgn  vss  vdd  vss  bootstrap
xboott  vout  vgt  vss  vdd  vss  bootstrap
xdac  topp topn vinp vinn vgp vgn vgt vout vdd vdd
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

* Sparse 1.3 loses the loop response of this deck at the fast corner (gain
* and phase jump by several dB and tens of degrees from point to point),
* and KLU gives a smooth curve.
.options klu
.save v(vout) v(vfb) v(topp) v(topn) i(vbuf_supply)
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
.endc
.end
