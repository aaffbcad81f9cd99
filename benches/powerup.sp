* powerup: reference settling after the supply ramps
* ----------------------------------------------------------------------------
* powerup.sp
* Reference settling time after power-up, logic in reset
* ----------------------------------------------------------------------------
* rst_n holds the logic in reset, so phi_s, phi_top and drv_en are low: the
* sampling gates are at ground and the drivers three-stated. The inputs sit at
* 0.9 V, the worst case for the driver junctions into the vref well.

.param ramp=10u

* ---------------------------------------------------------------- supplies
vsup  vdd 0 pwl(0 0 {ramp} {vdd})
vrefin vref_s 0 pwl(0 0 {ramp} {vref})
rrefin vref_s vref_in 1k
vin   vin_s 0 {vref}
rinp  vin_s vinp 500
rinn  vin_s vinn 500

* ---------------------------------------------------------------- circuit
xbias ibias vdd 0 bias
xref  vref_in vref vref ibias vdd 0 refbuf
xdac  topp topn vinp vinn 0 0 0 vref 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 cdac

.options method=gear
.save v(vdd) v(vref)
.tran 10n 60u
.meas tran vref_end find v(vref) at=59u
* time after the supply ramp ends at which vref last enters 0.5 LSB (0.879 mV) of its final value
.meas tran vref_in_band when v(vref)='vref_end-0.000879' cross=last
.meas tran vref_settle_us param='(vref_in_band-ramp)*1e6'
.end
