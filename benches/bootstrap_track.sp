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

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- phi_s
* Two inverters of standard-cell size give phi_s real edges.
vph ph0 0 pulse(0 {vdd} tfirst 0.2n 0.2n ttrack tper)
xph1p ph1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xph1n ph1 ph0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xph2p phi_s ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xph2n phi_s ph1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- input
* The input steps in the middle of each hold phase, so every sample starts
* 0.8 V away from the last one.
vsrc src 0 pwl(0 vlow 600n vlow 605n vhigh 1.6u vhigh 1.605u vlow 2.6u vlow 2.605u vhigh)
xrs src vin vss sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1

* ---------------------------------------------------------------- driver
x1 vin vgate phi_s vdd vss bootstrap

* ---------------------------------------------------------------- load
* One W = 40 um switch in 20 fingers and a 5 pF MIM plate stand in for the
* bottom-plate switches and bottom plates of one CDAC side.
xsw vin vgate held vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=47.8 ps=52.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcs held vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

.control
set num_threads=1
save v(src) v(vin) v(held) v(vgate) v(phi_s) v(vdd) v(vss) v(x1.phib) v(x1.ctop) v(x1.cbot) v(x1.gatep) v(x1.mid)
tran 0.1n 3.4u

* ---------------------------------------------------------------- node vectors
let ns  = v(phi_s)
let nb  = v(x1.phib)
let nd  = v(vdd)
let n0  = v(vss)
let nct = v(x1.ctop)
let ncb = v(x1.cbot)
let ngp = v(x1.gatep)
let nmd = v(x1.mid)
let ng  = v(vgate)
let ni  = v(vin)

* ---------------------------------------------------------------- boost and tracking
* Each tracking phase is judged from 40 ns after phi_s rises to 2 ns
* before it falls.
let boost   = ng - ni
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
* Largest voltage between any two terminals of each device of the cell.
* Every body is on one of the other three terminals, so three pairs cover
* each transistor.
let trio = vector(3)
let trio[0] = vecmax(abs(nb - ns))
let trio[1] = vecmax(abs(nb - nd))
let trio[2] = vecmax(abs(ns - nd))
let s_minvp = vecmax(trio)

let trio[0] = vecmax(abs(nb - ns))
let trio[1] = vecmax(abs(nb - n0))
let trio[2] = vecmax(abs(ns - n0))
let s_minvn = vecmax(trio)

let trio[0] = vecmax(abs(nd - ng))
let trio[1] = vecmax(abs(nd - nct))
let trio[2] = vecmax(abs(ng - nct))
let s_mchg = vecmax(trio)

let trio[0] = vecmax(abs(ncb - nb))
let trio[1] = vecmax(abs(ncb - n0))
let trio[2] = vecmax(abs(nb - n0))
let s_mbot = vecmax(trio)

let trio[0] = vecmax(abs(ni - ng))
let trio[1] = vecmax(abs(ni - ncb))
let trio[2] = vecmax(abs(ng - ncb))
let s_min = vecmax(trio)

let trio[0] = vecmax(abs(ng - ngp))
let trio[1] = vecmax(abs(ng - nct))
let trio[2] = vecmax(abs(ngp - nct))
let s_mtop = vecmax(trio)

let trio[0] = vecmax(abs(ngp - ns))
let trio[1] = vecmax(abs(ngp - nd))
let trio[2] = vecmax(abs(ns - nd))
let s_mgoff = vecmax(trio)

let trio[0] = vecmax(abs(ngp - ns))
let trio[1] = vecmax(abs(ngp - ncb))
let trio[2] = vecmax(abs(ns - ncb))
let s_mgon = vecmax(trio)

let trio[0] = vecmax(abs(ngp - ng))
let trio[1] = vecmax(abs(ngp - ncb))
let trio[2] = vecmax(abs(ng - ncb))
let s_mgfol = vecmax(trio)

let trio[0] = vecmax(abs(ng - nd))
let trio[1] = vecmax(abs(ng - nmd))
let trio[2] = vecmax(abs(nd - nmd))
let s_mprot = vecmax(trio)

let trio[0] = vecmax(abs(nmd - nb))
let trio[1] = vecmax(abs(nmd - n0))
let trio[2] = vecmax(abs(nb - n0))
let s_moff = vecmax(trio)

let s_cboost = vecmax(abs(nct - ncb))
let worst = 0
set worstdev = none
foreach dev minvp minvn mchg mbot min mtop mgoff mgon mgfol mprot moff cboost
  let s = s_$dev
  echo "stress of $dev: $&s V"
  if s gt worst
    let worst = s
    set worstdev = $dev
  end
end
echo "largest stress on $worstdev"
echo "stress_max_v = $&worst"
.endc

.end
