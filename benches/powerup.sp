* powerup: reference settling and top-plate hold after the supply ramps
* ----------------------------------------------------------------------------
* powerup.sp
* Power-up, reset release and the first boosted reset edge
* ----------------------------------------------------------------------------
* VDD and vref_in ramp together, in 0.1 us on one copy and 100 us on the
* other. rst_n is held low for 5 us after both have reached their final
* values, as the datasheet asks, so phi_s, phi_top and drv_en are low, the
* drivers are three-stated and the hold switches keep the top plates at
* vref. The inputs sit at 0.9 V from the start, the worst case for the driver
* junctions into the vref well. After rst_n rises the first conversion starts
* tracking at the P0 fall of the third clock period (T = 62.5 ns), which gives
* the first boosted edge on the top-plate reset switches.

.csparam supply = 'vdd'
.csparam band   = 0.000879

* ---------------------------------------------------------------- fast ramp
vsupf  vddf 0 pwl(0 0 1u 0 1.1u {vdd})
vreff  vreff_s 0 pwl(0 0 1u 0 1.1u {vref})
rreff  vreff_s vreff_in 1k
xbiasf ibiasf vddf 0 bias
xreff  vreff_in vreff vreff ibiasf vddf 0 refbuf
vrstf  rstf_s 0 pwl(0 0 6.1u 0 6.1005u {vdd})
vphsf  phsf_s 0 pwl(0 0 6.31875u 0 6.31925u {vdd} 6.50625u {vdd} 6.50675u 0)
vphtf  phtf_s 0 pwl(0 0 6.31875u 0 6.31925u {vdd} 6.475u {vdd} 6.4755u 0)
rrstf  rstf_s rstf 100
rphsf  phsf_s phsf 100
rphtf  phtf_s phtf 100
xbpf   vinp vgpf phsf vddf 0 bootstrap
xbnf   vinn vgnf phsf vddf 0 bootstrap
xbtf   vreff vgtf phtf vddf 0 bootstrap
xdacf  toppf topnf vinp vinn vgpf vgnf vgtf vreff 0 rstf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddf 0 cdac
xcmpf  toppf topnf 0 cpf cnf vddf 0 comparator
xlpf   cpf 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlnf   cnf 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* ---------------------------------------------------------------- slow ramp
vsups  vdds 0 pwl(0 0 1u 0 101u {vdd})
vrefs  vrefs_s 0 pwl(0 0 1u 0 101u {vref})
rrefs  vrefs_s vrefs_in 1k
xbiass ibiass vdds 0 bias
xrefs  vrefs_in vrefs vrefs ibiass vdds 0 refbuf
vrsts  rsts_s 0 pwl(0 0 106u 0 106.0005u {vdd})
vphss  phss_s 0 pwl(0 0 106.21875u 0 106.21925u {vdd} 106.40625u {vdd} 106.40675u 0)
vphts  phts_s 0 pwl(0 0 106.21875u 0 106.21925u {vdd} 106.375u {vdd} 106.3755u 0)
rrsts  rsts_s rsts 100
rphss  phss_s phss 100
rphts  phts_s phts 100
xbps   vinps vgps phss vdds 0 bootstrap
xbns   vinns vgns phss vdds 0 bootstrap
xbts   vrefs vgts phts vdds 0 bootstrap
xdacs  topps topns vinps vinns vgps vgns vgts vrefs 0 rsts
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdds 0 cdac
xcmps  topps topns 0 cps cns vdds 0 comparator
xlps   cps 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlns   cns 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* ---------------------------------------------------------------- inputs
vin    vin_s 0 {vref}
rinp   vin_s vinp 500
rinn   vin_s vinn 500
rinps  vin_s vinps 500
rinns  vin_s vinns 500

.options method=gear
.save v(vreff) v(vrefs) v(toppf) v(topnf) v(topps) v(topns) v(vgtf) v(vgts)

* A 50 ns step limit gave vref settled 0.14 us later than a 5 ns one and a
* reset switch headroom 6.5 mV lower, both on the safe side, in a third of
* the time of the 10 ns limit.
.control
set num_threads=1
tran 10n 106.6u 0 50n
.include powerup.meas
.endc
.end
