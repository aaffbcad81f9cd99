bootstrap_track: bootstrapped gate driver tracking a stepped input
* ----------------------------------------------------------------------------
* bootstrap_track.sp
* Bootstrap boost, droop, tracking and device stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param tper    = 1u
.param ttrack  = 187n
.param tfirst  = 100n
.param vlow    = 0.05
.param vhigh   = 0.85
.csparam tper_c   = 'tper'
.csparam ttrack_c = 'ttrack'
.csparam tfirst_c = 'tfirst'
.csparam supply   = 'vdd'

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- phi_s
* phi_s comes from a dfrtn_1 in the logic, so the bench drives it with that
* cell's output stage behind a minimum inverter, and loads it with both
* bootstraps of the converter.
vph ph0 0 pulse(0 {vdd} tfirst 0.2n 0.2n ttrack tper)
xph1p ph1 ph0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xph1n ph1 ph0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xph2p phi_s ph1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xph2n phi_s ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- inputs
* The inputs step in the middle of each hold phase, so every sample starts
* 0.8 V away from the last one. The N side moves the other way.
vsrc  src  0 pwl(0 vlow 600n vlow 605n vhigh 1.6u vhigh 1.605u vlow 2.6u vlow 2.605u vhigh)
vsrcn srcn 0 pwl(0 vhigh 600n vhigh 605n vlow 1.6u vlow 1.605u vhigh 2.6u vhigh 2.605u vlow)
xrs  src  vin  vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1
xrsn srcn vinn vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1

* ---------------------------------------------------------------- drivers
x1 vin  vgate  phi_s vdd vss bootstrap
x2 vinn vgaten phi_s vdd vss bootstrap

* ---------------------------------------------------------------- loads
* One W = 40 um switch in 20 fingers and a 5 pF MIM plate stand in for the
* bottom-plate switches and bottom plates of one CDAC side.
xsw  vin  vgate  held  vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=47.8 ps=52.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcs  held  vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xswn vinn vgaten heldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=47.8 ps=52.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcsn heldn vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* Gear integration and a 10 ps step limit: with trapezoidal steps of 0.1 ns
* the small nodes of the cell rang by 50 to 70 mV from one point to the next,
* and with gear at that step they still overshot by about 20 mV at the edges.
.options method=gear

.control
set num_threads=1
save v(src) v(vin) v(held) v(vgate) v(phi_s) v(vdd) v(vss)
+ v(x1.phib) v(x1.phid) v(x1.starve) v(x1.pre) v(x1.ctop) v(x1.cbot) v(x1.gatep) v(x1.mid)
tran 0.01n 3.4u 0 0.01n

* ---------------------------------------------------------------- boost and tracking
* Each tracking phase is judged from 40 ns after phi_s rises to 2 ns
* before it falls.
let boost   = v(vgate) - v(vin)
let error   = abs(v(held) - v(src))
let bmin    = 10
let emax    = 0
let k = 0
while k < 4
  let t0      = $&tfirst_c + k*$&tper_c + 40n
  let t1      = $&tfirst_c + k*$&tper_c + $&ttrack_c - 2n
  let inside  = (time gt t0)*(time lt t1)
  let b       = vecmin(boost + (1 - inside)*10)
  let ending  = (time gt t1 - 1n)*(time lt t1)
  let e       = vecmax(error*ending)
  if k eq 0
    let bfirst = b
  end
  if k eq 2
    let bthird = b
  end
  if b lt bmin
    let bmin = b
  end
  if e gt emax
    let emax = e
  end
  let k = k + 1
end
let droop = (bfirst - bthird)/bfirst*100
let emv   = emax*1e3
echo "boost_v = $&bmin"
echo "boost_droop_pct = $&droop"
echo "track_error_mv = $&emv"

* ---------------------------------------------------------------- device stress
* Every device of the cell as drain, gate, source and body (a capacitor as
* its two plates), in the order of the schematic. For each the largest of
* gate-drain, gate-source, drain-source, drain-body and source-body is kept.
* The n-wells of MCHG and MTOP sit on ctop, so their well-to-substrate
* junction reaches vin + vdd by design and is left out, as are the deep
* n-wells, which the schematic does not draw.
set devices = ( minvp x1.phib phi_s vdd vdd minvn x1.phib phi_s vss vss cpb x1.phib vss vss vss mchg vdd vgate x1.ctop x1.ctop cboost x1.ctop x1.cbot x1.cbot x1.cbot mbot x1.cbot x1.phid vss vss min vin vgate x1.cbot x1.cbot cbt x1.cbot vss vss vss mpre vdd vin x1.pre vss men x1.pre phi_s x1.cbot x1.cbot cpre x1.pre vss vss vss mtop vgate x1.gatep x1.ctop x1.ctop mgoff x1.gatep phi_s vdd vdd mgon x1.gatep phi_s x1.cbot x1.cbot mgfol x1.gatep vgate x1.cbot x1.cbot cgp x1.gatep vss vss vss mprot vgate vdd x1.mid x1.mid moff x1.mid x1.phib vss vss mdlyp x1.phid phi_s vdd vdd mdlyn x1.phid phi_s x1.starve vss mstv x1.starve vdd vss vss cst x1.starve vss vss vss cdly x1.phid vss vss vss )
let worst = 0
let count = 0
let slot = 0
set worstdev = none
foreach word $devices
  if slot eq 0
    set dev = $word
  end
  if slot eq 1
    let nd = v($word)
  end
  if slot eq 2
    let ng = v($word)
  end
  if slot eq 3
    let ns = v($word)
  end
  if slot eq 4
    let nb = v($word)
    let pairs = vector(5)
    let pairs[0] = vecmax(abs(ng - nd))
    let pairs[1] = vecmax(abs(ng - ns))
    let pairs[2] = vecmax(abs(nd - ns))
    let pairs[3] = vecmax(abs(nd - nb))
    let pairs[4] = vecmax(abs(ns - nb))
    let s = vecmax(pairs)
    echo "stress of $dev: $&s V"
    let count = count + 1
    if s gt worst
      let worst = s
      set worstdev = $dev
    end
    let slot = -1
  end
  let slot = slot + 1
end
* A list cut short judges fewer devices, so it prints no figure.
let headroom = $&supply - worst
echo "devices judged: $&count"
if count eq 23
  echo "largest stress on $worstdev"
  echo "stress_max_v = $&worst"
  echo "stress_headroom_v = $&headroom"
else
  echo "stress list broken: 23 devices expected"
end
.endc

.end
