* cdac_weights: decision weights of the drawn array
* ----------------------------------------------------------------------------
* cdac_weights.sp
* Top-plate steps of every decision and of the whole array
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vsup   vdd    0 {vdd}
vhi    hi     0 {vdd}
vrefs  vref_s 0 {vref}
rref   vref_s vref 20
xdecap1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* ---------------------------------------------------------------- input and its step
* vinp 0.25 -> 0.65 V and vinn 0.65 -> 0.25 V at 110 ns, with the top plates floating
vinp   vinp_s 0 pwl(0 0.25 110n 0.25 111n 0.65)
vinn   vinn_s 0 pwl(0 0.65 110n 0.65 111n 0.25)
rinp   vinp_s vinp 500
rinn   vinn_s vinn 500

* ---------------------------------------------------------------- phases
* Stand-ins for the boosted gates: vin + vdd while tracking, vref + vdd on the reset switch.
vgp    vgp_s 0 pwl(0 {vdd+0.25} 110n {vdd+0.25} 111n {vdd+0.65} 200n {vdd+0.65} 201n 0)
vgn    vgn_s 0 pwl(0 {vdd+0.65} 110n {vdd+0.65} 111n {vdd+0.25} 200n {vdd+0.25} 201n 0)
vgt    vgt_s 0 pwl(0 {vdd+vref} 100n {vdd+vref} 101n 0)
ven    en_s  0 pwl(0 0 210n 0 211n {vdd})
rgp    vgp_s vgp 100
rgn    vgn_s vgn 100
rgt    vgt_s vgt 100
ren    en_s  drv_en 100
rrst   hi    rst_n 100

* ---------------------------------------------------------------- decisions
* Start pattern: halves a at vref, halves b and decision 10 at ground. Decision i
* goes up (P b up, N a down) for 60 ns, then down (P a down, N b up) for 60 ns.
* decision 1: up 300 ns, down 360 ns
vdp0  sdp0  0 pwl(0 {vdd} 360n {vdd} 361n 0 420n 0 421n {vdd})
vdp1  sdp1  0 pwl(0 0 300n 0 301n {vdd} 360n {vdd} 361n 0)
vdn0  sdn0  0 pwl(0 {vdd} 300n {vdd} 301n 0 360n 0 361n {vdd})
vdn1  sdn1  0 pwl(0 0 360n 0 361n {vdd} 420n {vdd} 421n 0)
* decision 2: up 420 ns, down 480 ns
vdp2  sdp2  0 pwl(0 {vdd} 480n {vdd} 481n 0 540n 0 541n {vdd})
vdp3  sdp3  0 pwl(0 0 420n 0 421n {vdd} 480n {vdd} 481n 0)
vdn2  sdn2  0 pwl(0 {vdd} 420n {vdd} 421n 0 480n 0 481n {vdd})
vdn3  sdn3  0 pwl(0 0 480n 0 481n {vdd} 540n {vdd} 541n 0)
* decision 3: up 540 ns, down 600 ns
vdp4  sdp4  0 pwl(0 {vdd} 600n {vdd} 601n 0 660n 0 661n {vdd})
vdp5  sdp5  0 pwl(0 0 540n 0 541n {vdd} 600n {vdd} 601n 0)
vdn4  sdn4  0 pwl(0 {vdd} 540n {vdd} 541n 0 600n 0 601n {vdd})
vdn5  sdn5  0 pwl(0 0 600n 0 601n {vdd} 660n {vdd} 661n 0)
* decision 4: up 660 ns, down 720 ns
vdp6  sdp6  0 pwl(0 {vdd} 720n {vdd} 721n 0 780n 0 781n {vdd})
vdp7  sdp7  0 pwl(0 0 660n 0 661n {vdd} 720n {vdd} 721n 0)
vdn6  sdn6  0 pwl(0 {vdd} 660n {vdd} 661n 0 720n 0 721n {vdd})
vdn7  sdn7  0 pwl(0 0 720n 0 721n {vdd} 780n {vdd} 781n 0)
* decision 5: up 780 ns, down 840 ns
vdp8  sdp8  0 pwl(0 {vdd} 840n {vdd} 841n 0 900n 0 901n {vdd})
vdp9  sdp9  0 pwl(0 0 780n 0 781n {vdd} 840n {vdd} 841n 0)
vdn8  sdn8  0 pwl(0 {vdd} 780n {vdd} 781n 0 840n 0 841n {vdd})
vdn9  sdn9  0 pwl(0 0 840n 0 841n {vdd} 900n {vdd} 901n 0)
* decision 6: up 900 ns, down 960 ns
vdp10 sdp10 0 pwl(0 {vdd} 960n {vdd} 961n 0 1020n 0 1021n {vdd})
vdp11 sdp11 0 pwl(0 0 900n 0 901n {vdd} 960n {vdd} 961n 0)
vdn10 sdn10 0 pwl(0 {vdd} 900n {vdd} 901n 0 960n 0 961n {vdd})
vdn11 sdn11 0 pwl(0 0 960n 0 961n {vdd} 1020n {vdd} 1021n 0)
* decision 7: up 1020 ns, down 1080 ns
vdp12 sdp12 0 pwl(0 {vdd} 1080n {vdd} 1081n 0 1140n 0 1141n {vdd})
vdp13 sdp13 0 pwl(0 0 1020n 0 1021n {vdd} 1080n {vdd} 1081n 0)
vdn12 sdn12 0 pwl(0 {vdd} 1020n {vdd} 1021n 0 1080n 0 1081n {vdd})
vdn13 sdn13 0 pwl(0 0 1080n 0 1081n {vdd} 1140n {vdd} 1141n 0)
* decision 8: up 1140 ns, down 1200 ns
vdp14 sdp14 0 pwl(0 {vdd} 1200n {vdd} 1201n 0 1260n 0 1261n {vdd})
vdp15 sdp15 0 pwl(0 0 1140n 0 1141n {vdd} 1200n {vdd} 1201n 0)
vdn14 sdn14 0 pwl(0 {vdd} 1140n {vdd} 1141n 0 1200n 0 1201n {vdd})
vdn15 sdn15 0 pwl(0 0 1200n 0 1201n {vdd} 1260n {vdd} 1261n 0)
* decision 9: up 1260 ns, down 1320 ns
vdp16 sdp16 0 pwl(0 {vdd} 1320n {vdd} 1321n 0 1380n 0 1381n {vdd})
vdp17 sdp17 0 pwl(0 0 1260n 0 1261n {vdd} 1320n {vdd} 1321n 0)
vdn16 sdn16 0 pwl(0 {vdd} 1260n {vdd} 1261n 0 1320n 0 1321n {vdd})
vdn17 sdn17 0 pwl(0 0 1320n 0 1321n {vdd} 1380n {vdd} 1381n 0)
* decision 10: up 1380 ns, down 1440 ns
vdp18 sdp18 0 pwl(0 0 1380n 0 1381n {vdd} 1440n {vdd} 1441n 0)
vdn18 sdn18 0 pwl(0 0 1440n 0 1441n {vdd} 1500n {vdd} 1501n 0)
* control source impedance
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

* ---------------------------------------------------------------- array
xdut topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18
+ vdd 0 cdac

* comparator input, as in the converter
xcompp topp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcompn topn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* ---------------------------------------------------------------- analysis
.options method=gear reltol=1e-4 vntol=1e-6 abstol=1e-13
.save v(topp) v(topn) v(vinp) v(vinn) v(vref)
.tran 0.5n 1500n

* whole array: the input step on every unit
.meas tran top_before find par('v(topp)-v(topn)') at=105n
.meas tran top_after  find par('v(topp)-v(topn)') at=195n
.meas tran in_before  find par('v(vinp)-v(vinn)') at=105n
.meas tran in_after   find par('v(vinp)-v(vinn)') at=195n
.meas tran top_start  find par('v(topp)-v(topn)') at=295n
.meas tran top_up1    find par('v(topp)-v(topn)') at=355n
.meas tran top_down1  find par('v(topp)-v(topn)') at=415n
.meas tran vref_up1   find v(vref) at=355n
.meas tran vref_down1  find v(vref) at=415n
.meas tran top_up2    find par('v(topp)-v(topn)') at=475n
.meas tran top_down2  find par('v(topp)-v(topn)') at=535n
.meas tran vref_up2   find v(vref) at=475n
.meas tran vref_down2  find v(vref) at=535n
.meas tran top_up3    find par('v(topp)-v(topn)') at=595n
.meas tran top_down3  find par('v(topp)-v(topn)') at=655n
.meas tran vref_up3   find v(vref) at=595n
.meas tran vref_down3  find v(vref) at=655n
.meas tran top_up4    find par('v(topp)-v(topn)') at=715n
.meas tran top_down4  find par('v(topp)-v(topn)') at=775n
.meas tran vref_up4   find v(vref) at=715n
.meas tran vref_down4  find v(vref) at=775n
.meas tran top_up5    find par('v(topp)-v(topn)') at=835n
.meas tran top_down5  find par('v(topp)-v(topn)') at=895n
.meas tran vref_up5   find v(vref) at=835n
.meas tran vref_down5  find v(vref) at=895n
.meas tran top_up6    find par('v(topp)-v(topn)') at=955n
.meas tran top_down6  find par('v(topp)-v(topn)') at=1015n
.meas tran vref_up6   find v(vref) at=955n
.meas tran vref_down6  find v(vref) at=1015n
.meas tran top_up7    find par('v(topp)-v(topn)') at=1075n
.meas tran top_down7  find par('v(topp)-v(topn)') at=1135n
.meas tran vref_up7   find v(vref) at=1075n
.meas tran vref_down7  find v(vref) at=1135n
.meas tran top_up8    find par('v(topp)-v(topn)') at=1195n
.meas tran top_down8  find par('v(topp)-v(topn)') at=1255n
.meas tran vref_up8   find v(vref) at=1195n
.meas tran vref_down8  find v(vref) at=1255n
.meas tran top_up9    find par('v(topp)-v(topn)') at=1315n
.meas tran top_down9  find par('v(topp)-v(topn)') at=1375n
.meas tran vref_up9   find v(vref) at=1315n
.meas tran vref_down9  find v(vref) at=1375n
.meas tran top_up10   find par('v(topp)-v(topn)') at=1435n
.meas tran top_down10 find par('v(topp)-v(topn)') at=1495n
.meas tran vref_up10  find v(vref) at=1435n
.meas tran vref_down10 find v(vref) at=1495n
.end
