* cdac_settle: bottom-plate settling of the largest step
* ----------------------------------------------------------------------------
* cdac_settle.sp
* CDAC settling of the first decision step
* ----------------------------------------------------------------------------
* The reference and the sampling gates come from the bench. vref is held by a
* 40 pF kit decap behind 1 ohm, standing in for the reference buffer.

* ---------------------------------------------------------------- supplies
vsup  vdd 0 {vdd}
vhi   hi  0 {vdd}
vref  vref_s 0 {vref}
rref  vref_s vref 1
xdecap vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* ---------------------------------------------------------------- inputs
vinp  vinp_s 0 0.45
vinn  vinn_s 0 0.45
rinp  vinp_s vinp 500
rinn  vinn_s vinn 500

* ---------------------------------------------------------------- phases
* Stand-ins for the boosted gates: vin + vdd while tracking.
vgp   vgp_s 0 pwl(0 {vdd+0.45} 60n {vdd+0.45} 61n 0)
vgn   vgn_s 0 pwl(0 {vdd+0.45} 60n {vdd+0.45} 61n 0)
vgt   vgt_s 0 pwl(0 {vdd+vref} 50n {vdd+vref} 51n 0)
ven   en_s  0 pwl(0 0 70n 0 71n {vdd})
vdp   dp_s  0 pwl(0 0 150n 0 151n {vdd})
vdn   dn_s  0 pwl(0 {vdd} 150n {vdd} 151n 0)
rgp   vgp_s vgp 100
rgn   vgn_s vgn 100
rgt   vgt_s vgt 100
ren   en_s  drv_en 100
rdp   dp_s  d1pb 100
rdn   dn_s  d1na 100

xdut topp topn vinp vinn vgp vgn vgt vref drv_en hi
+ hi d1pb hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 0
+ d1na 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 0
+ vdd 0 cdac
xcompp topp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcompn topn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.options method=gear reltol=1e-4
.save v(topp) v(topn)
.tran 0.05n 500n
.include cdac_settle.meas
.end
