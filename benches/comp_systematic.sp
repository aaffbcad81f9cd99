comp_systematic: systematic offset of the extracted comparator, no mismatch
* ----------------------------------------------------------------------------
* comp_systematic.sp
* Systematic offset of the drawn comparator
* ----------------------------------------------------------------------------

* The comparator is the extraction of its layout, with every device at its
* nominal size, so the offset that the search finds is that of the drawing:
* wiring that loads one integration node or latch node more than its mirror.
* Source network, clock and loads are those of comp_offset. The search halves
* a range of +-40 mV fourteen times, a step of about 5 uV.
.csparam steps_c  = 14
.include comp_offset.cir

.control
set num_threads=1
set offset_figure = systematic_offset_mv
.include comp_offset.meas
.endc

.end
