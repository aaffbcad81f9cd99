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
let loop = -v(vout) / v(vfb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac a0_db find loop_db at=10
meas ac ugb_hz when loop_db=0 fall=1
meas ac loop_phase_at_ugb_deg find loop_phase when loop_db=0 fall=1
meas ac f_phase135_hz when loop_phase=-135 fall=1
let phase_margin_deg = 180 + loop_phase_at_ugb_deg
let ugb_mhz = ugb_hz / 1e6

* ---------------------------------------------------------------- smoothness
* A loop gain that rises by more than 0.1 dB a point between 1 kHz and
* twice the UGB is a solver fault, not a response, so the figures are
* withheld. Below 1 kHz the gain may rise gently at the fast corner.
let f = real(frequency)
let n = length(f)
let inside = (f[1,n-1] gt 1k)*(f[1,n-1] lt 2*ugb_hz)
let rising = (loop_db[1,n-1] - loop_db[0,n-2]) gt 0.1
let jumps = mean(inside*rising)*(n-1)
if jumps gt 0
  echo "loop gain not smooth: $&jumps rising points"
else
  let slack = phase_margin_deg - 55
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "buffer_phase_margin_slack_deg = $&slack"
  echo "ugb_mhz = $&ugb_mhz"
  echo "a0_db = $&a0_db"
end
.endc
.end
