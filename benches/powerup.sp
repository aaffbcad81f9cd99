* powerup: reference settling after the supply ramps
* ----------------------------------------------------------------------------
* powerup.sp
* Reference settling after power-up, logic in reset
* ----------------------------------------------------------------------------
* rst_n holds the logic in reset, so phi_s, phi_top and drv_en are low: the
* sampling gates are at ground and the drivers three-stated. The inputs sit at
* 0.9 V from the start, the worst case for the driver junctions into the vref
* well. VDD and vref_in ramp together, in 0.1 us on one copy and 100 us on the
* other.

* ---------------------------------------------------------------- fast ramp
vsupf  vddf 0 pwl(0 0 1u 0 1.1u {vdd})
vreff  vreff_s 0 pwl(0 0 1u 0 1.1u {vref})
rreff  vreff_s vreff_in 1k
xbiasf ibiasf vddf 0 bias
xreff  vreff_in vreff vreff ibiasf vddf 0 refbuf
xdacf  toppf topnf vinp vinn 0 0 0 vreff 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddf 0 cdac

* ---------------------------------------------------------------- slow ramp
vsups  vdds 0 pwl(0 0 1u 0 101u {vdd})
vrefs  vrefs_s 0 pwl(0 0 1u 0 101u {vref})
rrefs  vrefs_s vrefs_in 1k
xbiass ibiass vdds 0 bias
xrefs  vrefs_in vrefs vrefs ibiass vdds 0 refbuf
xdacs  topps topns vinps vinns 0 0 0 vrefs 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdds 0 cdac

* ---------------------------------------------------------------- inputs
vin    vin_s 0 {vref}
rinp   vin_s vinp 500
rinn   vin_s vinn 500
rinps  vin_s vinps 500
rinns  vin_s vinns 500

.options method=gear
.save v(vreff) v(vrefs)
.tran 10n 121u

* The band is set by the final value, which a netlist .meas cannot reuse, so
* the measurement runs in the control section.
.control
run
meas tran vreff_end find v(vreff) at=120u
meas tran vrefs_end find v(vrefs) at=120u
let vreff_error = abs(v(vreff) - vreff_end)
let vrefs_error = abs(v(vrefs) - vrefs_end)
meas tran vreff_in_band when vreff_error=0.000879 cross=last
meas tran vrefs_in_band when vrefs_error=0.000879 cross=last
let settle_fast_us = (vreff_in_band - 1.1u) * 1e6
let settle_slow_us = (vrefs_in_band - 101u) * 1e6
let vref_settle_us = max(settle_fast_us, settle_slow_us)
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "vref_settle_us = $&vref_settle_us"
.endc
.end
