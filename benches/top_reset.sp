* top_reset: top-plate reset at the start of tracking
* ----------------------------------------------------------------------------
* top_reset.sp
* Top-plate residue at the sampling instant
* ----------------------------------------------------------------------------
* The bottom plates leave the previous conversion at ground and jump to an
* input of 0.82 V when tracking starts, so the top plates are kicked up and
* must be back at vref when phi_top falls 156 ns later. vref is held by a
* 40 pF kit decap behind 1 ohm, standing in for the reference buffer.

* ---------------------------------------------------------------- supplies
vsup  vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref  vref_s vref 1
xdecap1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
vin   vin_s 0 0.82
rinp  vin_s vinp 500
rinn  vin_s vinn 500

* ---------------------------------------------------------------- phases
* P0 rise at 0: drivers off. P0 fall at 31.25 ns: tracking. P3 rise at 187.5 ns: sampling.
ven   en_s 0 pwl(0 {vdd} 1n 0)
vphi  phi_s 0 pwl(0 0 31.25n 0 32.25n {vdd} 187.5n {vdd} 188.5n 0)
ren   en_s drv_en 100
rphi  phi_s phi 100

xbootp vinp vgp phi vdd 0 bootstrap
xbootn vinn vgn phi vdd 0 bootstrap
xboott vref vgt phi vdd 0 bootstrap
xdac  topp topn vinp vinn vgp vgn vgt vref drv_en vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 cdac
xcompp topp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcompn topn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.options method=gear reltol=1e-4
.save v(topp) v(topn) v(vref)
.tran 0.1n 200n
.meas tran top_peak_v max v(topp) from=32n to=60n
.meas tran top_at_sample find v(topp) at=187n
.meas tran vref_at_sample find v(vref) at=187n
* input-referred through the top-plate attenuation of 0.91 seen in cdac_settle
.meas tran top_residue_lsb param='abs(top_at_sample-vref_at_sample)/(0.91*1.7578e-3)'
.end
