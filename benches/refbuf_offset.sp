refbuf_offset: reference buffer offset in unity gain, for the gain-error spread
* ----------------------------------------------------------------------------
* refbuf_offset.sp
* Reference buffer offset at its operating point
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vbias_supply  bias_supply_source  0  {vdd}
rbias_supply  bias_supply_source  bias_supply  1
vbuf_supply   buf_supply_source   0  {vdd}
rbuf_supply   buf_supply_source   buf_supply   1
vin_source    vin_source          0  {vref}
rin           vin_source          vin  1k

* ---------------------------------------------------------------- buffer
xbias  ibias  bias_supply  0  bias
xbuf   vin  vout  vout  ibias  buf_supply  0  refbuf

* ---------------------------------------------------------------- offset
* The converter's full scale is vref, so the buffer offset over vref is
* the untrimmed gain error.
.control
set num_threads=1
op
.include refbuf_offset.meas
.endc
.end
