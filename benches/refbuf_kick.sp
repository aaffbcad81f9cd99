refbuf_kick: reference buffer recovery from a CDAC start-pattern kick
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

* ---------------------------------------------------------------- CDAC stand-in
* Six 1 pF MIM units stand in for the CDAC's load on vref until the cdac
* cell is wired into this bench.
xcdac1  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac2  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac3  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac4  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac5  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcdac6  vout  0  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1

* ---------------------------------------------------------------- kick
* A discharged 2.5 pF MIM cap is switched onto vout, which takes about the
* charge of the CDAC start pattern. The LVT switch completes the charge
* sharing within a few ns even at 1.62 V and -40 C, where a regular nfet
* spreads it over the recovery and reads a smaller kick. The 10 Mohm keeps
* the cap at 0 V before.
vgate_source  gate_source  0  pulse(0 {vdd} 1u 1n 1n 10u 20u)
rgate         gate_source  gate  1k
xswitch  vout  gate  kick  0  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xkick    kick  0  sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
rdischarge  kick  0  10meg

.save v(vout) v(gate)
.tran 0.1n 1.6u 0 0.2n

.control
set num_threads=1
run
meas tran t_kick_s when v(gate)=$&supply/2 rise=1
let t_start = t_kick_s - 5n
let t_end = t_kick_s + 500n
meas tran v_before_v find v(vout) at=$&t_start
meas tran v_min_v min v(vout) from=$&t_kick_s to=$&t_end
let near_min = v_min_v + 1u
meas tran t_min_s when v(vout)=$&near_min rise=1 td=$&t_kick_s
let kick = v_before_v - v_min_v
let level = v_before_v - kick * exp(-1)
meas tran t_recover_s when v(vout)=$&level rise=1 td=$&t_min_s
let t_31 = t_kick_s + 31n
meas tran v_31_v find v(vout) at=$&t_31

* second-order fit, logarithmic decrement
meas tran v_max_v max v(vout) from=$&t_min_s to=$&t_end
let near_max = v_max_v - 1u
meas tran t_max_s when v(vout)=$&near_max fall=1 td=$&t_min_s
let ratio = max((v_max_v - v_before_v) / kick, 1e-4)
let zeta = -ln(ratio) / sqrt(pi^2 + ln(ratio)^2)
let natural_mhz = 1e-6 / (2 * (t_max_s - t_min_s) * sqrt(1 - zeta^2))
let decay_ns = 1e3 / (2 * pi * zeta * natural_mhz)

let kick_mv = 1e3 * kick
let tau_ref_ns = 1e9 * (t_recover_s - t_min_s)
let error_31ns_lsb = abs(v_before_v - v_31_v) / 1.758e-3
let overshoot_mv = 1e3 * (v_max_v - v_before_v)
echo "kick_mv = $&kick_mv"
echo "tau_ref_ns = $&tau_ref_ns"
echo "error_31ns_lsb = $&error_31ns_lsb"
echo "overshoot_mv = $&overshoot_mv"
echo "zeta = $&zeta"
echo "natural_mhz = $&natural_mhz"
echo "decay_ns = $&decay_ns"
.endc
.end
