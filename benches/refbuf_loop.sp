refbuf_loop: reference buffer loop gain with decap and CDAC load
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

* ---------------------------------------------------------------- CDAC stand-in
* Six 1 pF MIM units stand in for the CDAC's load on vref until the cdac
* cell is wired into this bench.
xcdac1  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac2  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac3  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac4  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac5  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac6  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1

* ---------------------------------------------------------------- loop break
* The inductor closes the loop at DC only. Above about 5 mHz the loop is
* open and the test signal enters vfb through the capacitor.
lbreak  vout  vfb  1k
cbreak  vtest vfb  1
vtest   vtest 0    dc 0 ac 1

.save v(vout) v(vfb) i(vbuf_supply)
.control
set num_threads=1
op
let refbuf_idd_ua = -1e6 * i(vbuf_supply)
let vout_dc = v(vout)
echo "refbuf_idd_ua = $&refbuf_idd_ua"
echo "vout_dc_v = $&vout_dc"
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
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugb_mhz = $&ugb_mhz"
echo "a0_db = $&a0_db"
.endc
.end
