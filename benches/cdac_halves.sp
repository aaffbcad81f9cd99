cdac_halves: top-plate step and reference charge of every half of the drawn array
* ----------------------------------------------------------------------------
* cdac_halves.sp
* Top-plate steps and vref charge of each half
* ----------------------------------------------------------------------------
* vref comes from the bench through 20 ohm onto 40 pF, so that the charge that
* each step draws is read at its source.

* ---------------------------------------------------------------- supplies
vsup   vdd    0 {vdd}
* From 3420 ns, with the inputs still, two ramps of vref time the opening of
* the top-plate switches; each ramp is steady for 60 ns before its level is read.
vrefs  vref_s 0 pwl(0 {vref} 3420n {vref} 3420.5n {vref-0.06} 3500n {vref-0.06} 3630n {vref+0.0375}
+ 3720n {vref+0.0375} 3720.5n {vref+0.06} 3800n {vref+0.06} 3930n {vref-0.0375})
rref   vref_s vref 20
xdecap1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* ---------------------------------------------------------------- inputs
* vinp: 0.45 V, 0.85 V at 220 ns, 0.05 V at 350 ns, 0.45 V at 480 ns, then
* 0.65 V from 740 to 800 ns with the top plates floating.
* vinn: 0.45 V, 0.85 V from 560 to 640 ns, 0.65 V from 860 to 920 ns.
* Input network, vinn the mirror of vinp about 0.45 V: 0.40 V at 2700 ns and
* 0.50 V at 2760 ns, then ramps of 1.5 mV/ns that cross 0.45 V 20 ns before
* phi_top falls, up from 2900 to 3030 ns and down from 3200 to 3330 ns.
vinp   vinp_s 0 pwl(0 0.45 220n 0.45 221n 0.85 350n 0.85 351n 0.05 480n 0.05 481n 0.45 740n 0.45 741n 0.65 800n 0.65 801n 0.45
+ 2700n 0.45 2700.5n 0.40 2760n 0.40 2760.5n 0.50 2840n 0.50 2840.5n 0.33 2900n 0.33 3030n 0.525
+ 3120n 0.525 3120.5n 0.57 3200n 0.57 3330n 0.375 3405n 0.375 3405.5n 0.45)
vinn   vinn_s 0 pwl(0 0.45 560n 0.45 561n 0.85 640n 0.85 641n 0.45 860n 0.45 861n 0.65 920n 0.65 921n 0.45
+ 2700n 0.45 2700.5n 0.50 2760n 0.50 2760.5n 0.40 2840n 0.40 2840.5n 0.57 2900n 0.57 3030n 0.375
+ 3120n 0.375 3120.5n 0.33 3200n 0.33 3330n 0.525 3405n 0.525 3405.5n 0.45)
rinp   vinp_s vinp 500
rinn   vinn_s vinn 500
* 20 uA out of the bottom plates of decision 1 half a (P), at each input level
itest  xdut.bp_d1a 0 pwl(0 0 170n 0 170.5n 20u 210n 20u 210.5n 0 300n 0 300.5n 20u 340n 20u 340.5n 0 430n 0 430.5n 20u 470n 20u 470.5n 0)
* 20 uA out of each top plate and of the bottom plates of decisions 2 and 3
* half a (P), at 0.45 V, from 2640 to 2680 ns
itopp  topp 0 pwl(0 0 2640n 0 2640.5n 20u 2680n 20u 2680.5n 0)
itopn  topn 0 pwl(0 0 2640n 0 2640.5n 20u 2680n 20u 2680.5n 0)
itest2 xdut.bp_d2a 0 pwl(0 0 2640n 0 2640.5n 20u 2680n 20u 2680.5n 0)
itest3 xdut.bp_d3a 0 pwl(0 0 2640n 0 2640.5n 20u 2680n 20u 2680.5n 0)

* ---------------------------------------------------------------- phases
* rst_n rises at 100 ns, phi_s and phi_top at 125 ns. phi_top falls at 720 ns
* (top plates float), phi_s at 980 ns and drv_en rises at 1000 ns. drv_en
* falls at 2560 ns and phi_s rises again at 2580 ns with phi_top, which falls
* at 3000, 3300, 3600 and 3900 ns and rises 110 ns after each fall.
vrst   rst_s  0 pwl(0 0 100n 0 100.5n {vdd})
vphs   phs_s  0 pwl(0 0 125n 0 125.5n {vdd} 980n {vdd} 980.5n 0 2580n 0 2580.5n {vdd})
vpht   pht_s  0 pwl(0 0 125n 0 125.5n {vdd} 720n {vdd} 720.5n 0 2580n 0 2580.5n {vdd}
+ 3000n {vdd} 3000.5n 0 3110n 0 3110.5n {vdd} 3300n {vdd} 3300.5n 0 3410n 0 3410.5n {vdd}
+ 3600n {vdd} 3600.5n 0 3710n 0 3710.5n {vdd} 3900n {vdd} 3900.5n 0)
ven    en_s   0 pwl(0 0 1000n 0 1000.5n {vdd} 2560n {vdd} 2560.5n 0)
rrst   rst_s  rst_n   100
rphs   phs_s  phi_s   100
rpht   pht_s  phi_top 100
ren    en_s   drv_en  100

xbootp vinp vgp phi_s   vdd 0 bootstrap
xbootn vinn vgn phi_s   vdd 0 bootstrap
xboott vref vgt phi_top vdd 0 bootstrap

* ---------------------------------------------------------------- drivers
* Start pattern: halves a at vref, halves b and the unit at ground. Each
* driver then moves twice, at the times of its two steps.
vdp0  sdp0  0 pwl(0 {vdd} 1020n {vdd} 1020.5n 0 1040n 0 1040.5n {vdd})
vdp1  sdp1  0 pwl(0 0 1060n 0 1060.5n {vdd} 1080n {vdd} 1080.5n 0)
vdp2  sdp2  0 pwl(0 {vdd} 1100n {vdd} 1100.5n 0 1120n 0 1120.5n {vdd})
vdp3  sdp3  0 pwl(0 0 1140n 0 1140.5n {vdd} 1160n {vdd} 1160.5n 0)
vdp4  sdp4  0 pwl(0 {vdd} 1180n {vdd} 1180.5n 0 1200n 0 1200.5n {vdd})
vdp5  sdp5  0 pwl(0 0 1220n 0 1220.5n {vdd} 1240n {vdd} 1240.5n 0)
vdp6  sdp6  0 pwl(0 {vdd} 1260n {vdd} 1260.5n 0 1280n 0 1280.5n {vdd})
vdp7  sdp7  0 pwl(0 0 1300n 0 1300.5n {vdd} 1320n {vdd} 1320.5n 0)
vdp8  sdp8  0 pwl(0 {vdd} 1340n {vdd} 1340.5n 0 1360n 0 1360.5n {vdd})
vdp9  sdp9  0 pwl(0 0 1380n 0 1380.5n {vdd} 1400n {vdd} 1400.5n 0)
vdp10 sdp10 0 pwl(0 {vdd} 1420n {vdd} 1420.5n 0 1440n 0 1440.5n {vdd})
vdp11 sdp11 0 pwl(0 0 1460n 0 1460.5n {vdd} 1480n {vdd} 1480.5n 0)
vdp12 sdp12 0 pwl(0 {vdd} 1500n {vdd} 1500.5n 0 1520n 0 1520.5n {vdd})
vdp13 sdp13 0 pwl(0 0 1540n 0 1540.5n {vdd} 1560n {vdd} 1560.5n 0)
vdp14 sdp14 0 pwl(0 {vdd} 1580n {vdd} 1580.5n 0 1600n 0 1600.5n {vdd})
vdp15 sdp15 0 pwl(0 0 1620n 0 1620.5n {vdd} 1640n {vdd} 1640.5n 0)
vdp16 sdp16 0 pwl(0 {vdd} 1660n {vdd} 1660.5n 0 1680n 0 1680.5n {vdd})
vdp17 sdp17 0 pwl(0 0 1700n 0 1700.5n {vdd} 1720n {vdd} 1720.5n 0)
vdp18 sdp18 0 pwl(0 0 1740n 0 1740.5n {vdd} 1760n {vdd} 1760.5n 0)
vdn0  sdn0  0 pwl(0 {vdd} 1780n {vdd} 1780.5n 0 1800n 0 1800.5n {vdd})
vdn1  sdn1  0 pwl(0 0 1820n 0 1820.5n {vdd} 1840n {vdd} 1840.5n 0)
vdn2  sdn2  0 pwl(0 {vdd} 1860n {vdd} 1860.5n 0 1880n 0 1880.5n {vdd})
vdn3  sdn3  0 pwl(0 0 1900n 0 1900.5n {vdd} 1920n {vdd} 1920.5n 0)
vdn4  sdn4  0 pwl(0 {vdd} 1940n {vdd} 1940.5n 0 1960n 0 1960.5n {vdd})
vdn5  sdn5  0 pwl(0 0 1980n 0 1980.5n {vdd} 2000n {vdd} 2000.5n 0)
vdn6  sdn6  0 pwl(0 {vdd} 2020n {vdd} 2020.5n 0 2040n 0 2040.5n {vdd})
vdn7  sdn7  0 pwl(0 0 2060n 0 2060.5n {vdd} 2080n {vdd} 2080.5n 0)
vdn8  sdn8  0 pwl(0 {vdd} 2100n {vdd} 2100.5n 0 2120n 0 2120.5n {vdd})
vdn9  sdn9  0 pwl(0 0 2140n 0 2140.5n {vdd} 2160n {vdd} 2160.5n 0)
vdn10 sdn10 0 pwl(0 {vdd} 2180n {vdd} 2180.5n 0 2200n 0 2200.5n {vdd})
vdn11 sdn11 0 pwl(0 0 2220n 0 2220.5n {vdd} 2240n {vdd} 2240.5n 0)
vdn12 sdn12 0 pwl(0 {vdd} 2260n {vdd} 2260.5n 0 2280n 0 2280.5n {vdd})
vdn13 sdn13 0 pwl(0 0 2300n 0 2300.5n {vdd} 2320n {vdd} 2320.5n 0)
vdn14 sdn14 0 pwl(0 {vdd} 2340n {vdd} 2340.5n 0 2360n 0 2360.5n {vdd})
vdn15 sdn15 0 pwl(0 0 2380n 0 2380.5n {vdd} 2400n {vdd} 2400.5n 0)
vdn16 sdn16 0 pwl(0 {vdd} 2420n {vdd} 2420.5n 0 2440n 0 2440.5n {vdd})
vdn17 sdn17 0 pwl(0 0 2460n 0 2460.5n {vdd} 2480n {vdd} 2480.5n 0)
vdn18 sdn18 0 pwl(0 0 2500n 0 2500.5n {vdd} 2520n {vdd} 2520.5n 0)
rdp0  sdp0  dp0  100
rdp1  sdp1  dp1  100
rdp2  sdp2  dp2  100
rdp3  sdp3  dp3  100
rdp4  sdp4  dp4  100
rdp5  sdp5  dp5  100
rdp6  sdp6  dp6  100
rdp7  sdp7  dp7  100
rdp8  sdp8  dp8  100
rdp9  sdp9  dp9  100
rdp10 sdp10 dp10 100
rdp11 sdp11 dp11 100
rdp12 sdp12 dp12 100
rdp13 sdp13 dp13 100
rdp14 sdp14 dp14 100
rdp15 sdp15 dp15 100
rdp16 sdp16 dp16 100
rdp17 sdp17 dp17 100
rdp18 sdp18 dp18 100
rdn0  sdn0  dn0  100
rdn1  sdn1  dn1  100
rdn2  sdn2  dn2  100
rdn3  sdn3  dn3  100
rdn4  sdn4  dn4  100
rdn5  sdn5  dn5  100
rdn6  sdn6  dn6  100
rdn7  sdn7  dn7  100
rdn8  sdn8  dn8  100
rdn9  sdn9  dn9  100
rdn10 sdn10 dn10 100
rdn11 sdn11 dn11 100
rdn12 sdn12 dn12 100
rdn13 sdn13 dn13 100
rdn14 sdn14 dn14 100
rdn15 sdn15 dn15 100
rdn16 sdn16 dn16 100
rdn17 sdn17 dn17 100
rdn18 sdn18 dn18 100

* ---------------------------------------------------------------- array and comparator
xdut topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18
+ vdd 0 cdac
* The comparator loads the top plates, its clock held low (reset).
xcomp topp topn 0 compp compn vdd 0 comparator
xloadp compp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xloadn compn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* ---------------------------------------------------------------- analysis
.options method=gear reltol=1e-4 vntol=1e-6 abstol=1e-13
.save v(topp) v(topn) v(vinp) v(vinn) v(vinp_s) v(vinn_s) v(vref) v(phi_top)
+ v(xdut.bp_d1a) v(xdut.bn_d1a) v(xdut.bp_d2a) v(xdut.bp_d3a) i(vrefs) i(vinp) i(vinn)
* A 1 ns step limit in place of 0.5 ns moved the input capacitance by 0.3%
* and the sampled input's lag by 9 ps at tt, and left the model's codes of
* 2001 DC inputs unchanged, in 84% of the time.
.tran 0.5n 4000n 0 1n

* charge from vref when the phases move
.meas tran q_phi_on   integ i(vrefs) from=124n to=160n
.meas tran q_phi_off  integ i(vrefs) from=719n to=740n

* input steps with the top plates held
.meas tran q_inp_up integ i(vrefs) from=219n to=298n
.meas tran inp_up_before find v(vinp) at=218n
.meas tran inp_up_after find v(vinp) at=298n
.meas tran q_inp_down integ i(vrefs) from=349n to=428n
.meas tran inp_down_before find v(vinp) at=348n
.meas tran inp_down_after find v(vinp) at=428n
.meas tran q_inp_back integ i(vrefs) from=479n to=558n
.meas tran inp_back_before find v(vinp) at=478n
.meas tran inp_back_after find v(vinp) at=558n
.meas tran q_inn_up integ i(vrefs) from=559n to=638n
.meas tran inn_up_before find v(vinn) at=558n
.meas tran inn_up_after find v(vinn) at=638n
.meas tran q_inn_back integ i(vrefs) from=639n to=718n
.meas tran inn_back_before find v(vinn) at=638n
.meas tran inn_back_after find v(vinn) at=718n

* switch on-resistance at 0.45, 0.85 and 0.05 V: drop across the switch, 20 uA off and on
.meas tran ron_mid_off find par('v(vinp)-v(xdut.bp_d1a)') at=168n
.meas tran ron_mid_on find par('v(vinp)-v(xdut.bp_d1a)') at=208n
.meas tran ron_mid_level find v(vinp) at=168n
.meas tran ron_high_off find par('v(vinp)-v(xdut.bp_d1a)') at=298n
.meas tran ron_high_on find par('v(vinp)-v(xdut.bp_d1a)') at=338n
.meas tran ron_high_level find v(vinp) at=298n
.meas tran ron_low_off find par('v(vinp)-v(xdut.bp_d1a)') at=428n
.meas tran ron_low_on find par('v(vinp)-v(xdut.bp_d1a)') at=468n
.meas tran ron_low_level find v(vinp) at=428n

* top-plate step when phi_top falls
.meas tran inject_topp_before find v(topp) at=718n
.meas tran inject_topp_after find v(topp) at=739n
.meas tran inject_topn_before find v(topn) at=718n
.meas tran inject_topn_after find v(topn) at=739n

* whole array with the top plates floating
.meas tran float_p_up_vinp_before find v(vinp) at=739n
.meas tran float_p_up_vinp_after find v(vinp) at=799n
.meas tran float_p_up_topp_before find v(topp) at=739n
.meas tran float_p_up_topp_after find v(topp) at=799n
.meas tran float_p_up_topn_before find v(topn) at=739n
.meas tran float_p_up_topn_after find v(topn) at=799n
.meas tran float_p_down_vinp_before find v(vinp) at=799n
.meas tran float_p_down_vinp_after find v(vinp) at=859n
.meas tran float_p_down_topp_before find v(topp) at=799n
.meas tran float_p_down_topp_after find v(topp) at=859n
.meas tran float_p_down_topn_before find v(topn) at=799n
.meas tran float_p_down_topn_after find v(topn) at=859n
.meas tran float_n_up_vinn_before find v(vinn) at=859n
.meas tran float_n_up_vinn_after find v(vinn) at=919n
.meas tran float_n_up_topp_before find v(topp) at=859n
.meas tran float_n_up_topp_after find v(topp) at=919n
.meas tran float_n_up_topn_before find v(topn) at=859n
.meas tran float_n_up_topn_after find v(topn) at=919n
.meas tran float_n_down_vinn_before find v(vinn) at=919n
.meas tran float_n_down_vinn_after find v(vinn) at=979n
.meas tran float_n_down_topp_before find v(topp) at=919n
.meas tran float_n_down_topp_after find v(topp) at=979n
.meas tran float_n_down_topn_before find v(topn) at=919n
.meas tran float_n_down_topn_after find v(topn) at=979n

* bottom plates when phi_s falls
.meas tran inject_bp_d1a_before find v(xdut.bp_d1a) at=978n
.meas tran inject_bp_d1a_after find v(xdut.bp_d1a) at=998n
.meas tran inject_bn_d1a_before find v(xdut.bn_d1a) at=978n
.meas tran inject_bn_d1a_after find v(xdut.bn_d1a) at=998n

* start pattern
.meas tran q_start integ i(vrefs) from=999n to=1019n
.meas tran start_topp find v(topp) at=1019n
.meas tran start_topn find v(topn) at=1019n

* each driver step: both top plates before and after, vref after, and vref's charge
.meas tran dp0_down_topp find v(topp) at=1019n
.meas tran dp0_down_topn find v(topn) at=1019n
.meas tran dp0_down_q integ i(vrefs) from=1019n to=1039n
.meas tran dp0_down_vref find v(vref) at=1039n
.meas tran dp0_up_topp find v(topp) at=1039n
.meas tran dp0_up_topn find v(topn) at=1039n
.meas tran dp0_up_q integ i(vrefs) from=1039n to=1059n
.meas tran dp0_up_vref find v(vref) at=1059n
.meas tran dp1_up_topp find v(topp) at=1059n
.meas tran dp1_up_topn find v(topn) at=1059n
.meas tran dp1_up_q integ i(vrefs) from=1059n to=1079n
.meas tran dp1_up_vref find v(vref) at=1079n
.meas tran dp1_down_topp find v(topp) at=1079n
.meas tran dp1_down_topn find v(topn) at=1079n
.meas tran dp1_down_q integ i(vrefs) from=1079n to=1099n
.meas tran dp1_down_vref find v(vref) at=1099n
.meas tran dp2_down_topp find v(topp) at=1099n
.meas tran dp2_down_topn find v(topn) at=1099n
.meas tran dp2_down_q integ i(vrefs) from=1099n to=1119n
.meas tran dp2_down_vref find v(vref) at=1119n
.meas tran dp2_up_topp find v(topp) at=1119n
.meas tran dp2_up_topn find v(topn) at=1119n
.meas tran dp2_up_q integ i(vrefs) from=1119n to=1139n
.meas tran dp2_up_vref find v(vref) at=1139n
.meas tran dp3_up_topp find v(topp) at=1139n
.meas tran dp3_up_topn find v(topn) at=1139n
.meas tran dp3_up_q integ i(vrefs) from=1139n to=1159n
.meas tran dp3_up_vref find v(vref) at=1159n
.meas tran dp3_down_topp find v(topp) at=1159n
.meas tran dp3_down_topn find v(topn) at=1159n
.meas tran dp3_down_q integ i(vrefs) from=1159n to=1179n
.meas tran dp3_down_vref find v(vref) at=1179n
.meas tran dp4_down_topp find v(topp) at=1179n
.meas tran dp4_down_topn find v(topn) at=1179n
.meas tran dp4_down_q integ i(vrefs) from=1179n to=1199n
.meas tran dp4_down_vref find v(vref) at=1199n
.meas tran dp4_up_topp find v(topp) at=1199n
.meas tran dp4_up_topn find v(topn) at=1199n
.meas tran dp4_up_q integ i(vrefs) from=1199n to=1219n
.meas tran dp4_up_vref find v(vref) at=1219n
.meas tran dp5_up_topp find v(topp) at=1219n
.meas tran dp5_up_topn find v(topn) at=1219n
.meas tran dp5_up_q integ i(vrefs) from=1219n to=1239n
.meas tran dp5_up_vref find v(vref) at=1239n
.meas tran dp5_down_topp find v(topp) at=1239n
.meas tran dp5_down_topn find v(topn) at=1239n
.meas tran dp5_down_q integ i(vrefs) from=1239n to=1259n
.meas tran dp5_down_vref find v(vref) at=1259n
.meas tran dp6_down_topp find v(topp) at=1259n
.meas tran dp6_down_topn find v(topn) at=1259n
.meas tran dp6_down_q integ i(vrefs) from=1259n to=1279n
.meas tran dp6_down_vref find v(vref) at=1279n
.meas tran dp6_up_topp find v(topp) at=1279n
.meas tran dp6_up_topn find v(topn) at=1279n
.meas tran dp6_up_q integ i(vrefs) from=1279n to=1299n
.meas tran dp6_up_vref find v(vref) at=1299n
.meas tran dp7_up_topp find v(topp) at=1299n
.meas tran dp7_up_topn find v(topn) at=1299n
.meas tran dp7_up_q integ i(vrefs) from=1299n to=1319n
.meas tran dp7_up_vref find v(vref) at=1319n
.meas tran dp7_down_topp find v(topp) at=1319n
.meas tran dp7_down_topn find v(topn) at=1319n
.meas tran dp7_down_q integ i(vrefs) from=1319n to=1339n
.meas tran dp7_down_vref find v(vref) at=1339n
.meas tran dp8_down_topp find v(topp) at=1339n
.meas tran dp8_down_topn find v(topn) at=1339n
.meas tran dp8_down_q integ i(vrefs) from=1339n to=1359n
.meas tran dp8_down_vref find v(vref) at=1359n
.meas tran dp8_up_topp find v(topp) at=1359n
.meas tran dp8_up_topn find v(topn) at=1359n
.meas tran dp8_up_q integ i(vrefs) from=1359n to=1379n
.meas tran dp8_up_vref find v(vref) at=1379n
.meas tran dp9_up_topp find v(topp) at=1379n
.meas tran dp9_up_topn find v(topn) at=1379n
.meas tran dp9_up_q integ i(vrefs) from=1379n to=1399n
.meas tran dp9_up_vref find v(vref) at=1399n
.meas tran dp9_down_topp find v(topp) at=1399n
.meas tran dp9_down_topn find v(topn) at=1399n
.meas tran dp9_down_q integ i(vrefs) from=1399n to=1419n
.meas tran dp9_down_vref find v(vref) at=1419n
.meas tran dp10_down_topp find v(topp) at=1419n
.meas tran dp10_down_topn find v(topn) at=1419n
.meas tran dp10_down_q integ i(vrefs) from=1419n to=1439n
.meas tran dp10_down_vref find v(vref) at=1439n
.meas tran dp10_up_topp find v(topp) at=1439n
.meas tran dp10_up_topn find v(topn) at=1439n
.meas tran dp10_up_q integ i(vrefs) from=1439n to=1459n
.meas tran dp10_up_vref find v(vref) at=1459n
.meas tran dp11_up_topp find v(topp) at=1459n
.meas tran dp11_up_topn find v(topn) at=1459n
.meas tran dp11_up_q integ i(vrefs) from=1459n to=1479n
.meas tran dp11_up_vref find v(vref) at=1479n
.meas tran dp11_down_topp find v(topp) at=1479n
.meas tran dp11_down_topn find v(topn) at=1479n
.meas tran dp11_down_q integ i(vrefs) from=1479n to=1499n
.meas tran dp11_down_vref find v(vref) at=1499n
.meas tran dp12_down_topp find v(topp) at=1499n
.meas tran dp12_down_topn find v(topn) at=1499n
.meas tran dp12_down_q integ i(vrefs) from=1499n to=1519n
.meas tran dp12_down_vref find v(vref) at=1519n
.meas tran dp12_up_topp find v(topp) at=1519n
.meas tran dp12_up_topn find v(topn) at=1519n
.meas tran dp12_up_q integ i(vrefs) from=1519n to=1539n
.meas tran dp12_up_vref find v(vref) at=1539n
.meas tran dp13_up_topp find v(topp) at=1539n
.meas tran dp13_up_topn find v(topn) at=1539n
.meas tran dp13_up_q integ i(vrefs) from=1539n to=1559n
.meas tran dp13_up_vref find v(vref) at=1559n
.meas tran dp13_down_topp find v(topp) at=1559n
.meas tran dp13_down_topn find v(topn) at=1559n
.meas tran dp13_down_q integ i(vrefs) from=1559n to=1579n
.meas tran dp13_down_vref find v(vref) at=1579n
.meas tran dp14_down_topp find v(topp) at=1579n
.meas tran dp14_down_topn find v(topn) at=1579n
.meas tran dp14_down_q integ i(vrefs) from=1579n to=1599n
.meas tran dp14_down_vref find v(vref) at=1599n
.meas tran dp14_up_topp find v(topp) at=1599n
.meas tran dp14_up_topn find v(topn) at=1599n
.meas tran dp14_up_q integ i(vrefs) from=1599n to=1619n
.meas tran dp14_up_vref find v(vref) at=1619n
.meas tran dp15_up_topp find v(topp) at=1619n
.meas tran dp15_up_topn find v(topn) at=1619n
.meas tran dp15_up_q integ i(vrefs) from=1619n to=1639n
.meas tran dp15_up_vref find v(vref) at=1639n
.meas tran dp15_down_topp find v(topp) at=1639n
.meas tran dp15_down_topn find v(topn) at=1639n
.meas tran dp15_down_q integ i(vrefs) from=1639n to=1659n
.meas tran dp15_down_vref find v(vref) at=1659n
.meas tran dp16_down_topp find v(topp) at=1659n
.meas tran dp16_down_topn find v(topn) at=1659n
.meas tran dp16_down_q integ i(vrefs) from=1659n to=1679n
.meas tran dp16_down_vref find v(vref) at=1679n
.meas tran dp16_up_topp find v(topp) at=1679n
.meas tran dp16_up_topn find v(topn) at=1679n
.meas tran dp16_up_q integ i(vrefs) from=1679n to=1699n
.meas tran dp16_up_vref find v(vref) at=1699n
.meas tran dp17_up_topp find v(topp) at=1699n
.meas tran dp17_up_topn find v(topn) at=1699n
.meas tran dp17_up_q integ i(vrefs) from=1699n to=1719n
.meas tran dp17_up_vref find v(vref) at=1719n
.meas tran dp17_down_topp find v(topp) at=1719n
.meas tran dp17_down_topn find v(topn) at=1719n
.meas tran dp17_down_q integ i(vrefs) from=1719n to=1739n
.meas tran dp17_down_vref find v(vref) at=1739n
.meas tran dp18_up_topp find v(topp) at=1739n
.meas tran dp18_up_topn find v(topn) at=1739n
.meas tran dp18_up_q integ i(vrefs) from=1739n to=1759n
.meas tran dp18_up_vref find v(vref) at=1759n
.meas tran dp18_down_topp find v(topp) at=1759n
.meas tran dp18_down_topn find v(topn) at=1759n
.meas tran dp18_down_q integ i(vrefs) from=1759n to=1779n
.meas tran dp18_down_vref find v(vref) at=1779n
.meas tran dn0_down_topp find v(topp) at=1779n
.meas tran dn0_down_topn find v(topn) at=1779n
.meas tran dn0_down_q integ i(vrefs) from=1779n to=1799n
.meas tran dn0_down_vref find v(vref) at=1799n
.meas tran dn0_up_topp find v(topp) at=1799n
.meas tran dn0_up_topn find v(topn) at=1799n
.meas tran dn0_up_q integ i(vrefs) from=1799n to=1819n
.meas tran dn0_up_vref find v(vref) at=1819n
.meas tran dn1_up_topp find v(topp) at=1819n
.meas tran dn1_up_topn find v(topn) at=1819n
.meas tran dn1_up_q integ i(vrefs) from=1819n to=1839n
.meas tran dn1_up_vref find v(vref) at=1839n
.meas tran dn1_down_topp find v(topp) at=1839n
.meas tran dn1_down_topn find v(topn) at=1839n
.meas tran dn1_down_q integ i(vrefs) from=1839n to=1859n
.meas tran dn1_down_vref find v(vref) at=1859n
.meas tran dn2_down_topp find v(topp) at=1859n
.meas tran dn2_down_topn find v(topn) at=1859n
.meas tran dn2_down_q integ i(vrefs) from=1859n to=1879n
.meas tran dn2_down_vref find v(vref) at=1879n
.meas tran dn2_up_topp find v(topp) at=1879n
.meas tran dn2_up_topn find v(topn) at=1879n
.meas tran dn2_up_q integ i(vrefs) from=1879n to=1899n
.meas tran dn2_up_vref find v(vref) at=1899n
.meas tran dn3_up_topp find v(topp) at=1899n
.meas tran dn3_up_topn find v(topn) at=1899n
.meas tran dn3_up_q integ i(vrefs) from=1899n to=1919n
.meas tran dn3_up_vref find v(vref) at=1919n
.meas tran dn3_down_topp find v(topp) at=1919n
.meas tran dn3_down_topn find v(topn) at=1919n
.meas tran dn3_down_q integ i(vrefs) from=1919n to=1939n
.meas tran dn3_down_vref find v(vref) at=1939n
.meas tran dn4_down_topp find v(topp) at=1939n
.meas tran dn4_down_topn find v(topn) at=1939n
.meas tran dn4_down_q integ i(vrefs) from=1939n to=1959n
.meas tran dn4_down_vref find v(vref) at=1959n
.meas tran dn4_up_topp find v(topp) at=1959n
.meas tran dn4_up_topn find v(topn) at=1959n
.meas tran dn4_up_q integ i(vrefs) from=1959n to=1979n
.meas tran dn4_up_vref find v(vref) at=1979n
.meas tran dn5_up_topp find v(topp) at=1979n
.meas tran dn5_up_topn find v(topn) at=1979n
.meas tran dn5_up_q integ i(vrefs) from=1979n to=1999n
.meas tran dn5_up_vref find v(vref) at=1999n
.meas tran dn5_down_topp find v(topp) at=1999n
.meas tran dn5_down_topn find v(topn) at=1999n
.meas tran dn5_down_q integ i(vrefs) from=1999n to=2019n
.meas tran dn5_down_vref find v(vref) at=2019n
.meas tran dn6_down_topp find v(topp) at=2019n
.meas tran dn6_down_topn find v(topn) at=2019n
.meas tran dn6_down_q integ i(vrefs) from=2019n to=2039n
.meas tran dn6_down_vref find v(vref) at=2039n
.meas tran dn6_up_topp find v(topp) at=2039n
.meas tran dn6_up_topn find v(topn) at=2039n
.meas tran dn6_up_q integ i(vrefs) from=2039n to=2059n
.meas tran dn6_up_vref find v(vref) at=2059n
.meas tran dn7_up_topp find v(topp) at=2059n
.meas tran dn7_up_topn find v(topn) at=2059n
.meas tran dn7_up_q integ i(vrefs) from=2059n to=2079n
.meas tran dn7_up_vref find v(vref) at=2079n
.meas tran dn7_down_topp find v(topp) at=2079n
.meas tran dn7_down_topn find v(topn) at=2079n
.meas tran dn7_down_q integ i(vrefs) from=2079n to=2099n
.meas tran dn7_down_vref find v(vref) at=2099n
.meas tran dn8_down_topp find v(topp) at=2099n
.meas tran dn8_down_topn find v(topn) at=2099n
.meas tran dn8_down_q integ i(vrefs) from=2099n to=2119n
.meas tran dn8_down_vref find v(vref) at=2119n
.meas tran dn8_up_topp find v(topp) at=2119n
.meas tran dn8_up_topn find v(topn) at=2119n
.meas tran dn8_up_q integ i(vrefs) from=2119n to=2139n
.meas tran dn8_up_vref find v(vref) at=2139n
.meas tran dn9_up_topp find v(topp) at=2139n
.meas tran dn9_up_topn find v(topn) at=2139n
.meas tran dn9_up_q integ i(vrefs) from=2139n to=2159n
.meas tran dn9_up_vref find v(vref) at=2159n
.meas tran dn9_down_topp find v(topp) at=2159n
.meas tran dn9_down_topn find v(topn) at=2159n
.meas tran dn9_down_q integ i(vrefs) from=2159n to=2179n
.meas tran dn9_down_vref find v(vref) at=2179n
.meas tran dn10_down_topp find v(topp) at=2179n
.meas tran dn10_down_topn find v(topn) at=2179n
.meas tran dn10_down_q integ i(vrefs) from=2179n to=2199n
.meas tran dn10_down_vref find v(vref) at=2199n
.meas tran dn10_up_topp find v(topp) at=2199n
.meas tran dn10_up_topn find v(topn) at=2199n
.meas tran dn10_up_q integ i(vrefs) from=2199n to=2219n
.meas tran dn10_up_vref find v(vref) at=2219n
.meas tran dn11_up_topp find v(topp) at=2219n
.meas tran dn11_up_topn find v(topn) at=2219n
.meas tran dn11_up_q integ i(vrefs) from=2219n to=2239n
.meas tran dn11_up_vref find v(vref) at=2239n
.meas tran dn11_down_topp find v(topp) at=2239n
.meas tran dn11_down_topn find v(topn) at=2239n
.meas tran dn11_down_q integ i(vrefs) from=2239n to=2259n
.meas tran dn11_down_vref find v(vref) at=2259n
.meas tran dn12_down_topp find v(topp) at=2259n
.meas tran dn12_down_topn find v(topn) at=2259n
.meas tran dn12_down_q integ i(vrefs) from=2259n to=2279n
.meas tran dn12_down_vref find v(vref) at=2279n
.meas tran dn12_up_topp find v(topp) at=2279n
.meas tran dn12_up_topn find v(topn) at=2279n
.meas tran dn12_up_q integ i(vrefs) from=2279n to=2299n
.meas tran dn12_up_vref find v(vref) at=2299n
.meas tran dn13_up_topp find v(topp) at=2299n
.meas tran dn13_up_topn find v(topn) at=2299n
.meas tran dn13_up_q integ i(vrefs) from=2299n to=2319n
.meas tran dn13_up_vref find v(vref) at=2319n
.meas tran dn13_down_topp find v(topp) at=2319n
.meas tran dn13_down_topn find v(topn) at=2319n
.meas tran dn13_down_q integ i(vrefs) from=2319n to=2339n
.meas tran dn13_down_vref find v(vref) at=2339n
.meas tran dn14_down_topp find v(topp) at=2339n
.meas tran dn14_down_topn find v(topn) at=2339n
.meas tran dn14_down_q integ i(vrefs) from=2339n to=2359n
.meas tran dn14_down_vref find v(vref) at=2359n
.meas tran dn14_up_topp find v(topp) at=2359n
.meas tran dn14_up_topn find v(topn) at=2359n
.meas tran dn14_up_q integ i(vrefs) from=2359n to=2379n
.meas tran dn14_up_vref find v(vref) at=2379n
.meas tran dn15_up_topp find v(topp) at=2379n
.meas tran dn15_up_topn find v(topn) at=2379n
.meas tran dn15_up_q integ i(vrefs) from=2379n to=2399n
.meas tran dn15_up_vref find v(vref) at=2399n
.meas tran dn15_down_topp find v(topp) at=2399n
.meas tran dn15_down_topn find v(topn) at=2399n
.meas tran dn15_down_q integ i(vrefs) from=2399n to=2419n
.meas tran dn15_down_vref find v(vref) at=2419n
.meas tran dn16_down_topp find v(topp) at=2419n
.meas tran dn16_down_topn find v(topn) at=2419n
.meas tran dn16_down_q integ i(vrefs) from=2419n to=2439n
.meas tran dn16_down_vref find v(vref) at=2439n
.meas tran dn16_up_topp find v(topp) at=2439n
.meas tran dn16_up_topn find v(topn) at=2439n
.meas tran dn16_up_q integ i(vrefs) from=2439n to=2459n
.meas tran dn16_up_vref find v(vref) at=2459n
.meas tran dn17_up_topp find v(topp) at=2459n
.meas tran dn17_up_topn find v(topn) at=2459n
.meas tran dn17_up_q integ i(vrefs) from=2459n to=2479n
.meas tran dn17_up_vref find v(vref) at=2479n
.meas tran dn17_down_topp find v(topp) at=2479n
.meas tran dn17_down_topn find v(topn) at=2479n
.meas tran dn17_down_q integ i(vrefs) from=2479n to=2499n
.meas tran dn17_down_vref find v(vref) at=2499n
.meas tran dn18_up_topp find v(topp) at=2499n
.meas tran dn18_up_topn find v(topn) at=2499n
.meas tran dn18_up_q integ i(vrefs) from=2499n to=2519n
.meas tran dn18_up_vref find v(vref) at=2519n
.meas tran dn18_down_topp find v(topp) at=2519n
.meas tran dn18_down_topn find v(topn) at=2519n
.meas tran dn18_down_q integ i(vrefs) from=2519n to=2539n
.meas tran dn18_down_vref find v(vref) at=2539n
.meas tran end_topp find v(topp) at=2539n
.meas tran end_topn find v(topn) at=2539n

* ---------------------------------------------------------------- input network
* switch drops for 20 uA, off and on
.meas tran rtop_p_off find par('v(vref)-v(topp)') at=2638n
.meas tran rtop_p_on find par('v(vref)-v(topp)') at=2678n
.meas tran rtop_n_off find par('v(vref)-v(topn)') at=2638n
.meas tran rtop_n_on find par('v(vref)-v(topn)') at=2678n
.meas tran ron_d2a_off find par('v(vinp)-v(xdut.bp_d2a)') at=2638n
.meas tran ron_d2a_on find par('v(vinp)-v(xdut.bp_d2a)') at=2678n
.meas tran ron_d3a_off find par('v(vinp)-v(xdut.bp_d3a)') at=2638n
.meas tran ron_d3a_on find par('v(vinp)-v(xdut.bp_d3a)') at=2678n
.meas tran ron_small_level find v(vinp) at=2678n

* charge that each input gives for the differential step
.meas tran q_in_p integ i(vinp) from=2759n to=2830n
.meas tran q_in_n integ i(vinn) from=2759n to=2830n
.meas tran step_in_p_before find v(vinp_s) at=2758n
.meas tran step_in_p_after find v(vinp_s) at=2830n
.meas tran step_in_n_before find v(vinn_s) at=2758n
.meas tran step_in_n_after find v(vinn_s) at=2830n

* input ramps: mid-scale crossings, each source's slope and its value at the
* fall of phi_top, tops still before the ramp and floating after it
.meas tran up_src_p when v(vinp_s)=0.45 rise=1 td=2950n
.meas tran up_vin_p when v(vinp)=0.45 rise=1 td=2950n
.meas tran up_bottom_p when v(xdut.bp_d1a)=0.45 rise=1 td=2950n
.meas tran up_src_p_early find v(vinp_s) at=2940n
.meas tran up_src_p_late find v(vinp_s) at=2990n
.meas tran up_slope_p param='(up_src_p_late-up_src_p_early)/50e-9'
.meas tran up_src_p_phi find v(vinp_s) when v(phi_top)='vdd/2' fall=1 td=2990n
.meas tran up_src_p_final find v(vinp_s) at=3100n
.meas tran up_topp_still find v(topp) at=2898n
.meas tran up_topp_final find v(topp) at=3100n
.meas tran up_src_n when v(vinn_s)=0.45 fall=1 td=2950n
.meas tran up_vin_n when v(vinn)=0.45 fall=1 td=2950n
.meas tran up_bottom_n when v(xdut.bn_d1a)=0.45 fall=1 td=2950n
.meas tran up_src_n_early find v(vinn_s) at=2940n
.meas tran up_src_n_late find v(vinn_s) at=2990n
.meas tran up_slope_n param='(up_src_n_late-up_src_n_early)/50e-9'
.meas tran up_src_n_phi find v(vinn_s) when v(phi_top)='vdd/2' fall=1 td=2990n
.meas tran up_src_n_final find v(vinn_s) at=3100n
.meas tran up_topn_still find v(topn) at=2898n
.meas tran up_topn_final find v(topn) at=3100n
.meas tran down_src_p when v(vinp_s)=0.45 fall=1 td=3250n
.meas tran down_vin_p when v(vinp)=0.45 fall=1 td=3250n
.meas tran down_bottom_p when v(xdut.bp_d1a)=0.45 fall=1 td=3250n
.meas tran down_src_p_early find v(vinp_s) at=3240n
.meas tran down_src_p_late find v(vinp_s) at=3290n
.meas tran down_slope_p param='(down_src_p_late-down_src_p_early)/50e-9'
.meas tran down_src_p_phi find v(vinp_s) when v(phi_top)='vdd/2' fall=1 td=3290n
.meas tran down_src_p_final find v(vinp_s) at=3400n
.meas tran down_topp_still find v(topp) at=3198n
.meas tran down_topp_final find v(topp) at=3400n
.meas tran down_src_n when v(vinn_s)=0.45 rise=1 td=3250n
.meas tran down_vin_n when v(vinn)=0.45 rise=1 td=3250n
.meas tran down_bottom_n when v(xdut.bn_d1a)=0.45 rise=1 td=3250n
.meas tran down_src_n_early find v(vinn_s) at=3240n
.meas tran down_src_n_late find v(vinn_s) at=3290n
.meas tran down_slope_n param='(down_src_n_late-down_src_n_early)/50e-9'
.meas tran down_src_n_phi find v(vinn_s) when v(phi_top)='vdd/2' fall=1 td=3290n
.meas tran down_src_n_final find v(vinn_s) at=3400n
.meas tran down_topn_still find v(topn) at=3198n
.meas tran down_topn_final find v(topn) at=3400n

* vref ramps: vref's slope and its value at the fall of phi_top, tops after
.meas tran rise_vref_early find v(vref) at=3560n
.meas tran rise_vref_late find v(vref) at=3590n
.meas tran rise_vref_slope param='(rise_vref_late-rise_vref_early)/30e-9'
.meas tran rise_vref_phi find v(vref) when v(phi_top)='vdd/2' fall=1 td=3590n
.meas tran rise_topp_final find v(topp) at=3650n
.meas tran rise_topn_final find v(topn) at=3650n
.meas tran fall_vref_early find v(vref) at=3860n
.meas tran fall_vref_late find v(vref) at=3890n
.meas tran fall_vref_slope param='(fall_vref_late-fall_vref_early)/30e-9'
.meas tran fall_vref_phi find v(vref) when v(phi_top)='vdd/2' fall=1 td=3890n
.meas tran fall_topp_final find v(topp) at=3950n
.meas tran fall_topn_final find v(topn) at=3950n
.end
