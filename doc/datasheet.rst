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

The CDAC array is drawn in Magic as a common-centroid array of both sides with
its dummies, shields, drivers and bottom-plate switches, and every
whole-converter figure below is simulated on its extracted netlist. The other
blocks are schematic netlists. Every figure is from transistor-level
simulation in ngspice with the kit's models, except the SNDR, SFDR, ENOB, DNL
and INL, which are from the behavioural model (Section 4.4). None is from
silicon.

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
the drivers are three-stated, dout_valid is low and both top plates are held
at vref through an unboosted pfet_01v8_lvt switch. The first tracking phase
therefore starts from the same top-plate voltage as every later one. The
first conversion starts at the third rising edge of clk after rst_n rises,
and its code is valid at the P0 rise that follows it.

The powerup bench ramps vdd and vref_in together in 0.1 us and in 100 us
with both inputs at 0.9 V, and measures when vref last enters 0.5 LSB of its
final value. Section 4 gives the result, which is well inside the 5 us hold
time at every corner.

4. Performance
==============

4.1 Rows of the specification
-----------------------------

Table 4 gives every row of the specification and the project's own rows at
the three corners of the sign-off (tt at 1.8 V and 27 C, slow at ss, 1.62 V
and -40 C, fast at ff, 1.98 V and 125 C). Every figure is from the CI run of
commit d398c37, `.ci/run` on a clean clone, which ran `signoff run` on
signoff/betsar.toml. The whole-converter rows (DC error, supply current and
reference settling) and the block rows marked "extracted array" ran with the
extracted CDAC and the schematic netlists of the other blocks. An empty cell
is a corner that the row does not name.

.. list-table:: Table 4. Performance
   :header-rows: 1
   :widths: 36 16 9 9 9 21

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - DC error with offset and gain, extracted array (LSB)
     - 2 at tt, 3 at every corner
     - 0.52
     - 0.52
     - 0.48
     - met
   * - Supply current at 1.8 V, 1 MS/s (uA)
     - at most 500
     - 289.5
     - -
     - -
     - met
   * - vref error before D8 to D11, model's worst history, extracted array (LSB)
     - at most 0.5
     - 0.344
     - 0.344
     - 0.323
     - met
   * - Model codes against transistor codes (LSB)
     - at most 1
     - 1
     - 0
     - 0
     - met
   * - SNDR at 1 MS/s near Nyquist, model with mismatch, worst of 8 seeds (dB)
     - at least 56 (59 stretch)
     - 60.36
     - 60.64
     - 59.67
     - met, stretch met
   * - Reference buffer phase margin with the extracted array (deg)
     - at least 55
     - 67.3
     - 69.3
     - 66.1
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
   * - Comparator offset sigma, 30 fixed seeds (mV)
     - at most 8
     - 2.64
     - -
     - -
     - met
   * - Failures of the logic code bench
     - 0
     - 0
     - -
     - -
     - met
   * - Unknown logic outputs after reset (Icarus)
     - 0
     - 0
     - -
     - -
     - met
   * - Setup slack, stock flow, 5% derate (ns)
     - at least 0
     - -
     - 1.613
     - 3.779
     - met
   * - Hold slack, stock flow, 5% derate (ns)
     - at least 0
     - -
     - 0.616
     - 0.147
     - met
   * - Routing and DRC violations, stock flow
     - 0
     - 0
     - -
     - -
     - met
   * - Reference envelope decay after a kick, extracted array (ns)
     - at most 40
     - 30.7
     - 36.4
     - 26.6
     - met
   * - Array settling 31 ns after the largest step, extracted array (LSB)
     - at most 0.1
     - 3.9e-5
     - 3.4e-5
     - 3.6e-5
     - met
   * - Top-plate residue at sampling, extracted array (LSB)
     - at most 0.1
     - 0.0061
     - 0.0249
     - 0.0019
     - met
   * - vref settled after the supply ramps (us)
     - at most 5
     - 0.68
     - 0.89
     - 0.56
     - met
   * - Comparator input noise, estimate from .noise (uV rms)
     - at most 450
     - 211
     - 164
     - 292
     - met
   * - Supply less the largest voltage across a reset switch, first tracking phase (V)
     - at least 0
     - 0.034
     - 0.025
     - 0.049
     - met
   * - Supply less the largest voltage across a reset switch, power-up (V)
     - at least 0
     - 0.023
     - 0.020
     - 0.036
     - met
   * - Supply less the largest voltage across a bootstrap device (V)
     - at least 0
     - -0.032
     - -0.036
     - -0.032
     - missed, Section 10

The flow rows have no process corner of the converter. The flow times its own
slow corner (ss, 1.60 V, -40 C) and fast corner (ff, 1.95 V, -40 C), the
nearest libraries of the kit, and Section 4.5 gives the reason for each.

The vref error is the worst of the four errors before D8, D9, D10 and D11,
taken against vref's value in reset after the operating point. The model
searches the history of three conversions and the measured input that leave
vref furthest from that value (Section 4.4), and the bench converts that
history on the whole converter. Table 5 gives the history and the four errors
beside the model's figures for the same history.

.. list-table:: Table 5. vref error before each of the last four decisions, model's worst history (LSB)
   :header-rows: 1

   * - Corner
     - History, then measured input (V)
     - D8
     - D9
     - D10
     - D11
   * - tt
     - -0.899, +0.899, -0.899, then +0.834
     - 0.344 (model 0.471)
     - 0.132 (0.223)
     - 0.173 (0.124)
     - 0.068 (0.096)
   * - slow
     - +0.898, -0.898, +0.898, then -0.756
     - 0.344 (0.446)
     - 0.221 (0.243)
     - 0.102 (0.116)
     - 0.011 (0.073)
   * - fast
     - -0.899, +0.899, -0.899, then +0.876
     - 0.323 (0.507)
     - 0.192 (0.239)
     - 0.088 (0.115)
     - 0.078 (0.097)

4.2 DC conversion
-----------------

The conversion bench converts 20 inputs at each corner. One job keeps the
control logic as the kit's transistor cells and converts two of them (+0.7867
and -0.4000 V). Five jobs co-simulate the same gate netlist in Icarus and
convert those two again and 16 more, from both ends of the range to the
centre. The transistor-logic and co-simulated jobs gave the same two codes
at every corner. Figure 1 shows the error of every code against its ideal
code centre, offset and gain included. The largest error is -0.52 LSB at tt
and slow (-0.7400 V, code 90) and -0.48 LSB at fast (+0.7400 V, code 932).
Both inputs lie 0.02 LSB from an ideal code transition.

.. figure:: figures/dc_error.png

   Figure 1. DC error of every input at the three corners, extracted array

4.3 Supply current
------------------

Table 6 splits the supply current over the blocks. Each figure is the
average over the two conversions of the transistor-logic job.

.. list-table:: Table 6. Supply current (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow
     - fast
   * - refbuf
     - 253.1
     - 180.9
     - 373.2
   * - bias
     - 16.7
     - 11.6
     - 25.1
   * - sar_ctrl and clock
     - 15.0
     - 12.0
     - 28.9
   * - comparator
     - 2.2
     - 2.0
     - 2.9
   * - cdac drivers
     - 1.4
     - 1.2
     - 6.5
   * - bootstrap, three copies
     - 1.2
     - 0.9
     - 2.6
   * - Total
     - 289.5
     - 208.6
     - 439.1

4.4 Dynamic performance, behavioural model
------------------------------------------

The behavioural model (model/) follows "Behavioral Model for High-Speed SAR
ADCs With On-Chip References", Sections II to IV. It keeps the charge of both
top plates after the sampling instant, with the gain of every bottom-plate
half on both top plates taken from a run on the extracted array. Every
switching event shares charge between the decap and the halves that it puts
on vref, and vref recovers along the two closed-loop poles fitted to the kick
run at the corner. Comparator offset and the .noise estimate are added to
every decision, with sampled kT/C, the switch steps and capacitor mismatch
from the kit's sw_mm_cmim, all from a fixed seed. Each command makes its own
block runs at its corner (the array on the extracted netlist, the buffer kick
and the comparator), about 76 CPU-seconds a corner, and keeps no cache.

Table 6a gives the sndr bench of the CI run: 4096 samples at 1 MS/s, an input
of 489.990 kHz at -0.5 dBFS, and the worst of eight mismatch seeds. The noise
of the comparator is an estimate from .noise, since ngspice has no periodic
noise analysis.

.. list-table:: Table 6a. Dynamic performance at 1 MS/s, model with mismatch
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
   * - tt
     - 60.36
     - 81.93
     - 9.73
   * - slow
     - 60.64
     - 81.15
     - 9.78
   * - fast
     - 59.67
     - 78.93
     - 9.62

Figure 4 shows the spectrum of `make model FS=1e6 FIN=490e3` at tt (8192
samples, 490.112 kHz, seed 1), made on commit 1aa4ce0 by
benches/model_bench.py: SNDR 60.39 dB, SFDR 82.38 dB, SNR 60.42 dB, THD
-82.25 dB and ENOB 9.74.

.. figure:: figures/model_spectrum.png

   Figure 4. Output spectrum of the model at tt, 1 MS/s, written by benches/model_bench.py

`make sweep-fs` ran the model at tt from 0.25 to 1 MS/s with the clock
scaled, from one set of block runs, on the same commit. The SNDR stayed
between 60.36 and 60.55 dB (Figure 5).

.. figure:: figures/model_sweep_fs.png

   Figure 5. SNDR of the model against the conversion rate at tt, written by benches/model_bench.py

`make histogram` gave the sine-wave histogram DNL and INL of the model at tt
on the same commit. The sample count for a DNL resolution of B = 0.1 LSB at
95% confidence (Z = 1.960) in every code is Ns = pi A Z^2 / B^2, following
"Performance degradation of a charge-redistribution SAR ADC from buffer and
comparator offset", Section IV. The fitted amplitude of A = 522.1 LSB needs
630,084 samples, and 648,816 were taken (a sine of 1.02 times full scale at
9.998 kHz). The largest DNL is +0.338 LSB at code 44 and the largest INL
+0.340 LSB at code 979, both end-point figures.

The model converts the inputs of the conversion bench at each corner with
nominal matching and no noise, and its codes are held against the transistor
codes (row model_agreement, Table 4). The one difference in the CI run was
the +0.74 V input at tt, which the transistors converted to 933 and the model
to 932. It lies 0.02 LSB from a code transition.

The model also searches the worst code history for ref_settling. Every input
on a grid of 4096 levels is converted behind three histories, the candidates
are converted behind all 125 histories of three conversions from the levels
0, +-0.5 and +-0.999 of full scale, and the worst is converted again from
reset. No history moved the model's error by more than 1e-10 LSB, because
vref recovers within each conversion's tracking phase, so ties go to the
largest steps between inputs. The model reads 0.10 to 0.18 LSB more than the
transistors before D8, because its poles are fitted to the large start-pattern
kick (Table 5).

model/closed_form.py re-derives the weights in closed form from the kick and
tau_ref at the slow corner (72.5 mV, 36.4 ns and 0.098 LSB of comparator
noise). Table 6b compares them with the weights in use. The closed form takes a
single-pole recovery, which is the most pessimistic of the three estimates,
and leaves 0.58 LSB on vref before D8 with the weights in use, against 0.45
LSB from the model and 0.34 LSB from the transistors. The weights in use stay.

.. list-table:: Table 6b. Weights in use against the closed form at slow
   :header-rows: 1

   * - Decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8 to 11
   * - W in use
     - 456
     - 252
     - 140
     - 80
     - 44
     - 24
     - 12
     - 8, 4, 2, 1
   * - W derived
     - 508
     - 250
     - 124
     - 64
     - 34
     - 18
     - 10
     - 8, 4, 2, 1

4.5 Control logic
-----------------

The logic bench drives sar_ctrl, as RTL and as the Yosys gate netlist with the
kit's functional cell models in Icarus, with 608 conversions of decisions:
all zero, all one, every redundant decision (D1 to D7) wrong in either
direction and then corrected, and 400 random streams from seed 11. Each dout
is held against the model's code sum (model/code_sum.py). The CI run found no
failure and no unknown output after reset.

flow/run_flow.py takes sar_ctrl through the stock OpenROAD flow of the
sky130hd platform to a routed layout, and times it at the ss library at 1.60
V and -40 C and the ff library at 1.95 V and -40 C with a 5% derate. The kit
has no library at 1.62 V, 1.98 V or 125 C, and the cold libraries gave less
slack than the hot ones at both. The clock is 62.5 ns, comp_n arrives 1 to
20 ns after the clk rise, and every output must settle within 5 ns of its
clk edge into 50 fF. The routed design had no violation, and Table 4 gives
the slack.

5. Mismatch
===========

There is no trim, so every offset is untrimmed. The comparator's offset sigma
over 30 fixed seeds is 2.64 mV at tt (Table 4) and 2.62 to 2.73 mV at the
four crossings of Section 6.

The reference buffer's offset moves vref and so sets the gain error. Over 30
fixed seeds at tt (`make refbuf-offset`, run once on the cells of commit
3620b6d), the offset has a mean of -1.01 mV and a sigma of 2.42 mV, from
-6.69 to +3.92 mV. The resulting gain error has a mean of -0.112% and a
sigma of 0.269%, about 0.11% for each mV. Without mismatch the offset is
-0.41 mV (vout_dc at tt in Table 8). The run's own stretch row, which holds
the sigma against the 0.6 mV of vref error that the DC budget allows for
systematic errors, is missed, because the DC rows run at nominal matching
and random offsets are outside that budget.

6. Crossings
============

Each block's shortest bench ran once outside CI at the four crossings of
benches/crossings.toml, with `make crossings` on the cells of commit 3620b6d.
Table 7 gives the results. The four corners are ss at 1.98 V and -40 C, ff
at 1.62 V and 125 C, ss at 1.62 V and -40 C with resistors and capacitors
low, and ff at 1.98 V and 125 C with resistors and capacitors high. Every row
is met except the bootstrap's device stress, which misses by 35 to 36 mV as
at the sign-off corners.

.. list-table:: Table 7. Block rows at the crossings
   :header-rows: 1
   :widths: 36 12 13 13 13 13

   * - Row
     - Limit
     - ss, 1.98 V, -40 C
     - ff, 1.62 V, 125 C
     - ss, 1.62 V, -40 C, RC low
     - ff, 1.98 V, 125 C, RC high
   * - Buffer phase margin (deg)
     - at least 55
     - 69.3
     - 67.1
     - 67.7
     - 68.6
   * - Bias current error 5 us after 1.62 V (%)
     - at most 10
     - 3.71
     - 0.06
     - 0.20
     - 2.41
   * - Bias current of the live state (uA)
     - 5 to 20
     - 9.12
     - 12.09
     - 10.78
     - 10.56
   * - Comparator offset sigma, 30 seeds (mV)
     - at most 8
     - 2.62
     - 2.72
     - 2.62
     - 2.73
   * - Reference envelope decay after a kick (ns)
     - at most 40
     - 27.5
     - 33.2
     - 23.4
     - 39.2
   * - Array settling 31 ns after the largest step (LSB)
     - at most 0.1
     - 3.9e-5
     - 6.4e-5
     - 4.7e-5
     - 2.5e-5
   * - Top-plate residue at sampling (LSB)
     - at most 0.1
     - 0.0019
     - 0.0128
     - 0.0071
     - 0.0156
   * - Reset switch headroom, first tracking phase (V)
     - at least 0
     - 0.036
     - 0.037
     - 0.032
     - 0.040
   * - Reset switch headroom, power-up (V)
     - at least 0
     - 0.023
     - 0.027
     - 0.024
     - 0.030
   * - Bootstrap device headroom (V)
     - at least 0
     - -0.035
     - -0.036
     - -0.036
     - -0.036
   * - vref settled after the supply ramps (us)
     - at most 5
     - 0.75
     - 0.62
     - 0.65
     - 0.77
   * - Comparator input noise, estimate (uV rms)
     - at most 450
     - 174
     - 281
     - 175
     - 274

The envelope decay at ff, 1.98 V, 125 C with high resistors and capacitors
is the closest to its limit, 0.8 ns inside it.

7. Blocks and the drawn array
=============================

7.1 Block figures
-----------------

Table 8 gives the figures of each block that the rows do not hold. They were
printed by the refbuf_loop, refbuf_kick, comp_noise and bootstrap_track
benches of the CI run of commit d398c37.

.. list-table:: Table 8. Block figures
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Reference buffer current (uA)
     - 244.4
     - 171.2
     - 367.9
   * - Reference buffer DC gain (dB)
     - 71.6
     - 71.0
     - 67.8
   * - Reference buffer unity-gain frequency (MHz)
     - 4.47
     - 3.58
     - 5.48
   * - vref at DC with 0.9 V in (V)
     - 0.89959
     - 0.89926
     - 0.90004
   * - Start-pattern kick on vref, extracted array (mV)
     - 82.7
     - 72.5
     - 89.1
   * - Kick overshoot (mV)
     - 17.4
     - 15.0
     - 20.0
   * - Comparator input capacitance (fF)
     - 15.9
     - 16.5
     - 15.4
   * - Comparator decision time, 0.2 mV input (ns)
     - 7.3
     - 10.2
     - 5.9
   * - Bootstrap boost voltage (V)
     - 1.69
     - 1.53
     - 1.84
   * - Bootstrap boost droop over three cycles (%)
     - 0.44
     - 0.42
     - 0.52
   * - Largest voltage across a bootstrap device (V)
     - 1.83
     - 1.66
     - 2.01

Figure 2 shows vref after the start-pattern kick at the three corners, from
the refbuf_kick decks of the CI run of commit 9411932 (the same deck and
circuit), drawn again by tools/plot_datasheet.py. The script could not redraw
it from the final run, whose saved deck it failed to read, and the figure was
kept.

.. figure:: figures/vref_kick.png

   Figure 2. Reference recovery from the start-pattern kick, extracted array

7.2 Drawn array
---------------

layout/cdac.tcl draws both sides of the CDAC as one 32 x 32 common-centroid
array of cap_mim_m3_1 units with a ring of dummies, a grounded metal-2 shield
under the top-plate wiring, and the drivers and bottom-plate switches in a
strip along one edge. Figure 3 shows the layout. It covers 39,965 um2. In the
CI run of commit d398c37, signoff/cdac.toml found no DRC error and an LVS
match, and the cdac_weights row on the extracted array gave 0.074 LSB at tt,
0.055 LSB at slow and 0.098 LSB at fast (at most 0.5 LSB). Each decision's
top-plate step is divided there by the step of the whole array, termination
unit included, so an error that every decision shares is not fitted away.
The extracted wiring adds about 3.9 pF to each side's bottom plates, which
is why the start-pattern kick is larger on the extracted array than on the
schematic (49 mV at tt).

.. figure:: figures/cdac_layout.png

   Figure 3. Layout of the CDAC array, drawn by layout/cdac.tcl

8. Simulator tolerance
======================

The whole-converter benches run at abstol 1e-12 A, trtol 7, a step limit of
0.5 ns and the gear method. The transistor-logic job runs at reltol 1e-4 and
vntol 1e-6 V, and the co-simulated jobs at reltol 3e-5 and vntol 3e-7 V. Each
was run again at tt on the extracted array with reltol and vntol ten times
tighter. Every code stayed the same, the supply current moved by 0.02 uA and
each reference error by at most 0.009 LSB. At reltol 1e-4 the co-simulated
job had converted +0.74 V, which lies 0.02 LSB from a code transition, one
code lower than at every tolerance from 3e-5 to 1e-6, which is why those jobs
run tighter. The design note on the tolerance of the whole converter gives
the runs. The cdac_weights row at fast moved from 0.09795 to 0.09788 LSB at a
ten times tighter tolerance.

9. Run cost
===========

The CI run of commit d398c37 took 25.8 minutes of wall time and 147.2
CPU-minutes on the 8 cores of this machine, read by /usr/bin/time around
`.ci/run`, with at most 13.22 GB in use (sampled every 5 s) and 3.15 GB in the
largest process. That meets the budget of 30 minutes, 150 CPU-minutes and
16 GB, with 2.8 CPU-minutes to spare. The transistor-logic job of each corner
took 1,158 to 1,293 CPU-seconds and each co-simulated job 84 to 170
CPU-seconds. The model's block runs took about 76 CPU-seconds for each command
at each corner. The design note on the CI budget gives the earlier runs.

10. Limitations
===============

Only the CDAC array is drawn. The comparator, the buffer and its decap, the
bootstrap cells and the bias are schematic netlists with estimated wire loads,
and the comparator carries a stated imbalance of 1 fF on its integration
nodes. That imbalance alone gives 1.2 to 2.2 mV of systematic offset, more
than the 0.25 LSB that the DC budget allows, so the drawn comparator must
hold its integration nodes to about 0.2 fF of each other. The DC error of
Section 4.2 includes this offset.

The largest voltage across a bootstrap device still exceeds the supply by 13
to 21 mV at every corner and crossing, because switching edges couple through
overlap capacitance into nodes that a small or switching-off device holds at
a rail. The row stays open after the attempts recorded in the design notes.

The SNDR, DNL and INL are from the behavioural model. Its comparator noise is
an estimate from .noise, and its sampling instant follows phi_top as the
co-simulated logic drives it. phi_top comes from an and2_0 cell of the
synthesised logic, whose fall at the slow corner takes several nanoseconds
into the bootstrap cell, so the aperture delay depends on the corner. A fixed
delay moves the phase of a sine and not its SNDR.

ref_settling converts the model's worst history for each of D8 to D11, but
not every history within 0.1 LSB of a decision's worst, which at tt covers
most of the input range. One unit left off a single half of decision 1 costs
only about 1.5 dB in the model, below what the sndr row can catch. The flow
is timed at the kit's nearest libraries (1.60 V and 1.95 V, -40 C), not at
1.62 V, 1.98 V or 125 C. signoff/pending lists each open item with its
reason.
