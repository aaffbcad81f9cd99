* top_reset: top-plate reset at the first tracking phase after reset
* ----------------------------------------------------------------------------
* top_reset.sp
* Top-plate residue and reset switch stress
* ----------------------------------------------------------------------------
* The last conversion ended at +full scale, so the P bottom plates are all on
* vref and the N bottom plates all on ground, and the next input is -full
* scale (vinp 0 V, vinn 0.9 V). When tracking starts the P bottom plates fall
* by 0.9 V and the N bottom plates rise by 0.9 V, which throws the top plates
* down and up while the boosted reset switches turn on. rst_n is low in the
* operating point, so the hold switches start the top plates at vref, and it
* rises before the first boosted edge.

.csparam supply = 'vdd'
.csparam vhalf  = 'vdd/2'

* ---------------------------------------------------------------- supplies
vsup  vdd_source 0 {vdd}
rsup  vdd_source vdd 1
vss   vss 0 0
vvin  vref_in_source 0 {vref}
rvin  vref_in_source vref_in 1k
xbias ibias vdd vss bias
xref  vref_in vref vref ibias vdd vss refbuf

* ---------------------------------------------------------------- inputs
vinp  vinp_source 0 0
vinn  vinn_source 0 0.9
rinp  vinp_source vinp 500
rinn  vinn_source vinn 500

* ---------------------------------------------------------------- phases
* T = 62.5 ns. rst_n rises at 10 ns, P0 rises at 62.5 ns (drv_en low), P0
* falls at 93.75 ns (phi_s and phi_top high), P3 rises at 250 ns (phi_top
* low, the sampling instant) and P3 falls at 281.25 ns (phi_s low).
vrst  rst_source  0 pwl(0 0 10n 0 10.5n {vdd})
ven   en_source   0 pwl(0 {vdd} 62.5n {vdd} 63n 0)
vphs  phs_source  0 pwl(0 0 93.75n 0 94.25n {vdd} 281.25n {vdd} 281.75n 0)
vpht  pht_source  0 pwl(0 0 93.75n 0 94.25n {vdd} 250n {vdd} 250.5n 0)
rrst  rst_source  rst_n   100
ren   en_source   drv_en  100
rphs  phs_source  phi_s   100
rpht  pht_source  phi_top 100

* ---------------------------------------------------------------- array
xbootp vinp vgp phi_s   vdd vss bootstrap
xbootn vinn vgn phi_s   vdd vss bootstrap
xboott vref vgt phi_top vdd vss bootstrap
xdac  topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss cdac
xcomp  topp topn vss compp compn vdd vss comparator
xloadp compp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xloadn compn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.options method=gear reltol=1e-4
.save v(topp) v(topn) v(vref) v(vgt) v(rst_n)

.control
set num_threads=1
tran 0.02n 300n 0 0.05n
.include top_reset.meas
.endc
.end
