.. ---------------------------------------------------------------------------
.. datasheet.rst
.. betsar converter datasheet
.. ---------------------------------------------------------------------------

===================================================
betsar: 10-bit 1 MS/s differential SAR ADC, SKY130
===================================================

1. Description
==============

betsar is a 10-bit differential successive-approximation ADC for the
telemetry channel of a power-management chip. It runs on the 1.8 V devices of
sky130A from 1.62 to 1.98 V and from -40 to 125 C. The bottom plates of a
split-capacitor CDAC sample the input through bootstrapped switches, and a
comparator with an integrating preamplifier and a StrongARM latch decides
eleven times a conversion. The CDAC is driven from an on-chip reference buffer
with a 40 pF MIM decap, not from a reference pin. The reference kick that
each decision leaves on the decap is absorbed by redundant weights in the
first seven decisions, so the buffer only has to recover fully before the
last four.

Every figure in this datasheet is from transistor-level simulation of the
schematic netlists in ngspice with the kit's models. None is from silicon, from
a drawn layout or from the behavioural model, which is not built yet.

2. Pins
=======

Table 1 lists the pins of the top level (spice/betsar.spice).

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, each 0 to 0.9 V around a common mode of 0.45 V
   * - vref_in
     - analog in
     - Reference input, 0.9 V, buffered on chip to vref
   * - clk
     - digital in
     - Conversion clock, 16 MHz for 1 MS/s
   * - rst_n
     - digital in
     - Active-low reset and ready condition (Section 3.3)
   * - dout[9:0]
     - digital out
     - Output code, registered at the start of the next conversion
   * - dout_valid
     - digital out
     - High while dout holds the code of a whole conversion
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V supply and ground

3. Operation
============

3.1 Conversion
--------------

One conversion takes 16 clock periods, P0 to P15. The sequence in Table 2 is
set by rtl/sar_ctrl.sv.

.. list-table:: Table 2. Conversion sequence
   :header-rows: 1
   :widths: 25 75

   * - Edge
     - Event
   * - P0 rise
     - dout and dout_valid are registered, the drivers are three-stated
   * - P0 fall
     - phi_s and phi_top rise and tracking starts
   * - P3 rise
     - phi_top falls, which is the sampling instant
   * - P3 fall
     - phi_s falls and the bottom-plate switches open
   * - P4 rise
     - The drivers turn on with the start pattern
   * - P5 to P15 rise
     - The comparator decides D1 to D11
   * - P5 to P14 fall
     - The decision is latched and the next weight is switched

3.2 Output code
---------------

The code is the sum of the weights of the decisions that are 1, where a
decision is 1 when topn is above topp. Table 3 gives the weights.

.. list-table:: Table 3. Decision weights
   :header-rows: 1

   * - Decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - Weight
     - 456
     - 252
     - 140
     - 80
     - 44
     - 24
     - 12
     - 8
     - 4
     - 2
     - 1

A differential input of vid gives the code nearest to vid/LSB + 511.5, with
an LSB of 2 x 0.9 V / 1024 = 1.758 mV. Code 0 is -0.9 V and code 1023 is
+0.9 V.

3.3 Reset and power-up
----------------------

rst_n is the ready condition of the converter. The logic has no internal
wait, so rst_n must be held low for at least 5 us after vdd has passed
1.62 V and vref_in is at its final value. While rst_n is low phi_s is low,
the drivers are three-stated and dout_valid is low. The first conversion
starts at the third rising edge of clk after rst_n rises, and its code is
valid at the P0 rise that follows it.

The powerup bench ramps vdd and vref_in together in 0.1 us and in 100 us
with both inputs at 0.9 V, and measures when vref last enters 0.5 LSB of its
final value. Section 4 gives the result, which is well inside the 5 us hold
time at every corner.

4. Performance
==============

Table 4 gives the rows of the specification and the project's own rows.
Every figure is from the CI run of commit 978c396 (2026-12-22), which ran
`signoff run` on the schematic netlists, except the slow and fast figures of
the reference row. Those are from the sign-off run of commit 99314b5, whose
circuit differs only in the clocking of the decision registers.

.. list-table:: Table 4. Performance, schematic netlists
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - DC error with offset and gain (LSB)
     - 2 at tt, 3 at every corner
     - 1.52
     - 1.52
     - 1.48
     - met, schematic array
   * - Supply current at 1.8 V, 1 MS/s (uA)
     - at most 500
     - 302
     -
     -
     - met
   * - vref error before D11, fixed history (LSB)
     - at most 0.5
     - 0.015
     - 0.436
     - 0.293
     - met, fixed history
   * - Reference buffer phase margin (deg)
     - at least 55
     - 67.6
     - 69.6
     - 66.4
     - met
   * - Bias current error 5 us after 1.62 V (%)
     - at most 10
     - 1.09
     - 0.20
     - 2.56
     - met
   * - Bias current of the live state (uA)
     - 5 to 20
     - 10.37
     - 7.27
     - 15.63
     - met
   * - Comparator offset sigma, 30 seeds (mV)
     - at most 8
     - 2.51
     -
     -
     - met
   * - Comparator input noise, estimate (uV rms)
     - at most 450
     - 214
     - 167
     - 295
     - met
   * - Reference envelope decay after a kick (ns)
     - at most 40
     - 33.5
     - 38.0
     - 29.6
     - met
   * - Array settling 31 ns after the largest step (LSB)
     - at most 0.1
     - 1.3e-5
     - 2.5e-5
     - 1.6e-5
     - met
   * - Top-plate residue at sampling (LSB)
     - at most 0.1
     - 3e-7
     - 3e-7
     - 2.7e-5
     - met
   * - vref settled after the supply ramps (us)
     - at most 5
     - 0.67
     - 0.88
     - 0.53
     - met
   * - Unknown logic outputs after reset (Icarus)
     - 0
     - 0
     -
     -
     - met
   * - SNDR at 1 MS/s near Nyquist (dB)
     - at least 56
     -
     -
     -
     - not built

Table 5 splits the supply current at typical over the blocks. Each figure is
the larger of the two conversion jobs, averaged over their five conversions
each, so the blocks add up to about the total.

.. list-table:: Table 5. Supply current at typical
   :header-rows: 1
   :widths: 40 20

   * - Block
     - uA
   * - refbuf
     - 266.2
   * - bias
     - 16.7
   * - sar_ctrl and clock
     - 15.6
   * - comparator
     - 2.8
   * - cdac drivers
     - 0.7
   * - bootstrap, three copies
     - 0.3
   * - Total
     - 302.2

5. Blocks
=========

Table 6 gives the figures of each block that the rows do not hold. They were
printed by `signoff sim` runs of refbuf_loop, refbuf_kick, comp_noise and
bootstrap_track at each corner on 2026-12-22, on the same leaf-cell netlists
as the sign-off run (the cells did not change between them).

.. list-table:: Table 6. Block figures, schematic netlists
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Reference buffer current (uA)
     - 244
     - 173
     - 366
   * - Reference buffer DC gain (dB)
     - 71.6
     - 71.1
     - 67.8
   * - Reference buffer unity-gain frequency (MHz)
     - 4.48
     - 3.60
     - 5.50
   * - vref at DC (V)
     - 0.8996
     - 0.8993
     - 0.9000
   * - Kick of the start-pattern size (mV)
     - 44.4
     - 42.4
     - 39.8
   * - Kick overshoot (mV)
     - 9.2
     - 8.1
     - 8.9
   * - Comparator input capacitance (fF)
     - 15.9
     - 16.5
     - 15.4
   * - Comparator decision time, 0.2 mV input (ns)
     - 7.0
     - 9.4
     - 5.7
   * - Bootstrap boost voltage (V)
     - 1.70
     - 1.54
     - 1.85
   * - Largest device voltage in the bootstrap (V)
     - 1.86
     - 1.74
     - 2.03

The largest device voltage in the bootstrap exceeds the supply by 0.05 V at
the fast corner, during a short undershoot of an inner gate node at the rising
edge of phi_s.

6. Figures
==========

Figure 1 shows the code error of every DC input of the conversion bench at the
three corners, from a `signoff sim` run of the conversion bench on the
netlists of commit 978c396. Figure 2 shows vref after a
kick of the size of the start pattern, from the refbuf_kick runs of Section 5.
Both were drawn by tools/plot_datasheet.py.

.. figure:: figures/dc_error.png

   Figure 1. DC error with offset and gain, schematic netlists

.. figure:: figures/vref_kick.png

   Figure 2. Reference recovery from a start-pattern kick, schematic

7. Limitations
==============

The behavioural model, the drawn CDAC and the logic's place-and-route flow
are not built yet. Until they are, the SNDR, the model agreement and the
timing slack are not known, the DC and reference rows run on the schematic
array with estimated wire loads, and the reference error is taken on a fixed
input history rather than the worst one. signoff/pending lists each open
item with its reason.
