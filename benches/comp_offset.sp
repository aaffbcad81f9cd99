comp_offset: comparator offset by bisection on short transients
* ----------------------------------------------------------------------------
* comp_offset.sp
* Comparator offset by bisection of a DC input
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- search
* Each transient holds a DC differential input vd and clocks two decisions.
* The second decision is read from outp, which is high when the comparator
* takes inp above inn. The search first checks that the ends of the range
* give opposite decisions, then halves the range a fixed number of times.
.csparam steps_c  = 10
.include comp_offset.cir

.control
set num_threads=1
.include comp_offset.meas
.endc

.end
