comp_offset: comparator offset from a slow differential ramp
* ----------------------------------------------------------------------------
* comp_offset.sp
* Comparator offset from a slow input ramp
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param tclk    = 62.5n
.param thigh   = 31n
.param tfirst  = 10n
.param vspan   = 30m
.param nramp   = 240
.param tstart  = 'tfirst + 1.5*tclk'
.param tend    = 'tstart + nramp*tclk'
.param tstop   = 'tend + tclk'
.csparam tclk_c   = 'tclk'
.csparam tfirst_c = 'tfirst'
.csparam vspan_c  = 'vspan'
.csparam nramp_c  = 'nramp'
.csparam vhalf_c  = 'vdd/2'
.csparam tstop_c  = 'tstop'

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- input ramp
* Each side moves by half the span, so the common mode stays at vref. The
* ramp climbs 0.25 mV a decision.
vsrcp srcp 0 pwl(0 'vref - vspan/2' tstart 'vref - vspan/2' tend 'vref + vspan/2')
vsrcn srcn 0 pwl(0 'vref + vspan/2' tstart 'vref + vspan/2' tend 'vref - vspan/2')

* ---------------------------------------------------------------- source impedance
* About 1 kOhm of poly and 3.2 pF of MIM stand in for the source and a
* CDAC top plate on each input.
xrsp srcp inp vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xrsn srcn inn vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
xctp inp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xctn inn vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1

* ---------------------------------------------------------------- clock
* Two inverters of standard-cell size give the clock real edges.
vck ck0 0 pulse(0 {vdd} tfirst 0.2n 0.2n thigh tclk)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xck2p clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck2n clk ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- comparator
x1 inp inn clk outp outn vdd vss comparator

* ---------------------------------------------------------------- flip-flop loads
xlp outp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xln outn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* ---------------------------------------------------------------- offset
* The first decision with outp high after the ramp has started marks the
* flip. The offset is taken half a ramp step below the input of that
* decision, and no figure is printed when the output never flips.
.control
set num_threads=1
save v(outp)
tran 0.1n $&tstop_c

let tick    = $&tclk_c
let start   = $&tfirst_c + 2*tick
let high    = v(outp) gt $&vhalf_c
let armed   = time gt start
let flipped = high*armed
let tcand   = time + (1 - flipped)*1
let tflip   = vecmin(tcand)
if tflip lt time[length(time)-1]
  let edge   = floor((tflip - $&tfirst_c)/tick)
  let step   = 2*$&vspan_c/$&nramp_c
  let vdiff  = -$&vspan_c + step*(edge - 1.5) - step/2
  let offset = floor(vdiff*1e6 + 0.5)/1e3
  echo "offset_mv = $&offset"
else
  echo "no decision flip inside the ramp"
end
.endc

.end
