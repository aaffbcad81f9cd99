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

The CDAC array and the comparator are drawn in Magic, and every
whole-converter figure below is simulated on their extracted netlists
(Section 7). The buffer with its decap, the bootstrap cells and the bias are
schematic netlists, each with an estimated capacitance on every routed net
(Section 7.4). Every figure is from transistor-level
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

3.4 Sampling instant
--------------------

The top plates are released by the boosted reset switches when phi_top
falls, and the bottom plates follow the input through the source, the
bottom-plate switches and their wiring. A steady input slope is therefore
sampled as it stood a lag before the fall of phi_top. Table 4 gives the
figures of the model's array run at each corner, which drives phi_top as the
co-simulated logic drives it (an and2_0 cell, through its series resistance
from the kit's Liberty, onto 23 fF of wire) and the inputs through 500 ohm
each. Each lag is the array run's own measurement on a ramp, and the model's
lag composed from the resistances and capacitances agrees with it within
0.07 ns. The figures are from the conversion bench of the CI run of commit
75cf5cb, side P (side N is within 0.07 ns).

.. list-table:: Table 4. Sampling instant, extracted array
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - phi_top drive, series resistance (kohm)
     - 11.17
     - 20.85
     - 8.15
   * - Aperture delay, fall of phi_top to the opening of the top plates (ns)
     - 4.07
     - 8.53
     - 2.61
   * - Capacitance that each input drives (pF)
     - 7.72
     - 8.82
     - 6.76
   * - Top-plate reset switch (ohm)
     - 478
     - 527
     - 484
   * - Input node behind its source (ns)
     - 3.89
     - 4.44
     - 3.41
   * - Bottom plate of decision 1 half a behind its source (ns)
     - 5.08
     - 5.90
     - 4.47
   * - Sampled input behind the fall of phi_top (ns)
     - 3.53
     - 0.77
     - 3.95

With a sharp phi_top edge (100 ohm) the aperture delay was 3.11, 5.34 and
2.25 ns at tt, slow and fast (CI run of commit 5694ef7). With the transistor
cells of the logic, phi_top falls 0.9 to 1.2 ns after the rising clock edge
that starts P3, and 3.2 to 4.8 ns after it with the co-simulated logic.

4. Performance
==============

4.1 Rows of the specification
-----------------------------

Table 5 gives every row of the specification and the project's own rows at
the three corners of the sign-off (tt at 1.8 V and 27 C, slow at ss, 1.62 V
and -40 C, fast at ff, 1.98 V and 125 C). Every figure is from the CI run of
commit 75cf5cb, `.ci/run` on a clean clone, which ran `signoff run` on
signoff/betsar.toml. The whole-converter rows (DC error, supply current and
reference settling) and the block rows marked "extracted array" ran with the
extracted CDAC and comparator and the schematic netlists of the other
blocks. An empty cell is a corner that the row does not name.

.. list-table:: Table 5. Performance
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
     - 0.61
     - 0.94
     - 0.61
     - met
   * - Supply current at 1.8 V, 1 MS/s (uA)
     - at most 500
     - 294.4
     - -
     - -
     - met
   * - vref error before D8 to D11, model's worst histories, extracted array (LSB)
     - at most 0.5
     - 0.289
     - 0.269
     - 0.245
     - met
   * - Model codes against transistor codes, DC inputs and a sine (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - met
   * - SNDR at 1 MS/s near Nyquist, model with mismatch, worst of 8 seeds (dB)
     - at least 56 (59 stretch)
     - 60.63
     - 60.83
     - 60.14
     - met, stretch met
   * - Reference buffer phase margin with the extracted array (deg)
     - at least 55
     - 67.4
     - 69.3
     - 66.1
     - met
   * - Bias current error 5 us after 1.62 V (%)
     - at most 10
     - 1.08
     - 0.03
     - 2.55
     - met
   * - Bias current of the live state (uA)
     - 5 to 20
     - 10.37
     - 7.27
     - 15.63
     - met
   * - Comparator offset sigma, 30 fixed seeds (mV)
     - at most 8
     - 2.89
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
     - 30.1
     - 35.6
     - 26.3
     - met
   * - Array settling 31 ns after the largest step, extracted array (LSB)
     - at most 0.1
     - 3.9e-5
     - 3.5e-5
     - 3.3e-5
     - met
   * - Top-plate residue at sampling, extracted array (LSB)
     - at most 0.1
     - 0.0094
     - 0.0348
     - 0.0015
     - met
   * - vref settled after the supply ramps (us)
     - at most 5
     - 0.82
     - 0.95
     - 0.64
     - met
   * - Comparator input noise, estimate from .noise (uV rms)
     - at most 450
     - 186
     - 149
     - 251
     - met
   * - Supply less the largest voltage across a reset switch, first tracking phase (V)
     - at least 0
     - 0.090
     - 0.014
     - 0.116
     - met
   * - Supply less the largest voltage across a reset switch, power-up (V)
     - at least 0
     - 0.078
     - 0.065
     - 0.104
     - met
   * - Supply less the largest voltage across a bootstrap device (V)
     - at least 0
     - -0.016
     - -0.016
     - -0.016
     - missed, Section 10

The flow rows have no process corner of the converter. The flow times its own
slow corner (ss, 1.60 V, -40 C) and fast corner (ff, 1.95 V, -40 C), the
nearest libraries of the kit, and Section 4.5 gives the reason for each.

The vref error is the worst of the errors before D8, D9, D10 and D11,
taken against vref's value in reset after the operating point. For each of
the four decisions the model searches the history of three conversions and
the measured input that leave vref furthest from that value (Section 4.4).
The bench converts the overall worst history and then the measured inputs of
the other decisions' worst histories in the same job, and the model converts
the same sequence. Table 6 gives the errors before each decision, as the
worst over the measured conversions, beside the model's worst.

.. list-table:: Table 6. vref error before each of the last four decisions, model's worst histories (LSB)
   :header-rows: 1

   * - Corner
     - Converted (V)
     - D8
     - D9
     - D10
     - D11
   * - tt
     - -0.899, +0.899, -0.899, then +0.819, +0.858, -0.879, -0.850
     - 0.289 (model 0.361)
     - 0.173 (0.243)
     - 0.134 (0.154)
     - 0.069 (0.104)
   * - slow
     - -0.898, +0.898, -0.898, then +0.833, +0.864, -0.878, -0.892
     - 0.269 (model 0.377)
     - 0.210 (0.226)
     - 0.160 (0.152)
     - 0.074 (0.097)
   * - fast
     - -0.899, +0.899, -0.899, then +0.876, +0.862, -0.893
     - 0.245 (model 0.354)
     - 0.203 (0.262)
     - 0.101 (0.168)
     - 0.101 (0.136)

4.2 DC conversion
-----------------

The conversion bench converts 19 DC inputs at each corner. One job keeps the
control logic as the kit's transistor cells and converts +0.7867 V. Two jobs
co-simulate the same gate netlist in Icarus, one of them starting with the
same input, and convert 18 inputs from both ends of the range to the centre.
The transistor-logic and co-simulated jobs gave the same code at every
corner, and the bench fails when they differ. Figure 1 shows the error of
every code against its ideal code centre, offset and gain included. The
largest error is -0.61 LSB at tt (-0.1000 V), -0.94 LSB at slow (-0.8500 V)
and -0.61 LSB at fast (-0.1000 V). Before the comparator was drawn, its
schematic carried a stated 1 fF imbalance on its integration nodes, whose
systematic offset of 1.2 to 2.2 mV moved every code up by about one LSB. The
drawn comparator leaves under 0.09 mV (Section 7.3).

.. figure:: figures/dc_error.png

   Figure 1. DC error of every input at the three corners, extracted array and comparator, CI run of 75cf5cb, written by tools/plot_datasheet.py

4.3 Supply current
------------------

Table 7 splits the supply current over the blocks. Each figure is the
average over the one conversion of the transistor-logic job.

.. list-table:: Table 7. Supply current (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow
     - fast
   * - refbuf
     - 253.4
     - 181.6
     - 370.9
   * - bias
     - 16.7
     - 11.6
     - 25.1
   * - sar_ctrl and clock
     - 16.9
     - 13.8
     - 30.7
   * - comparator
     - 3.5
     - 3.1
     - 4.4
   * - cdac drivers
     - 0.8
     - 0.7
     - 5.9
   * - bootstrap, three copies
     - 3.1
     - 3.0
     - 6.1
   * - Total
     - 294.4
     - 213.9
     - 443.0

4.4 Dynamic performance, behavioural model
------------------------------------------

The behavioural model (model/) follows "Behavioral Model for High-Speed SAR
ADCs With On-Chip References", Sections II to IV. It keeps the charge of both
top plates after the sampling instant, with the gain of every bottom-plate
half on both top plates taken from a run on the extracted array. Every
switching event shares charge between the decap and the halves that it puts
on vref, and vref recovers along a complex pair and two real closed-loop
poles fitted to the kick run at the corner, to within 0.0047 to 0.0067 LSB
rms from 2 to 900 ns after the kick. The input network (Section 3.4) sets the
voltage that each bottom plate holds when the top plates open. The
comparator's offset, taken from the transient search of the mismatch-free
drawn comparator's extraction, and its .noise estimate are added to
every decision, with sampled kT/C, the switch steps and capacitor mismatch
from the kit's sw_mm_cmim, all from a fixed seed. Each command makes its own
block runs at its corner (the array on the extracted netlist, the buffer kick
and the comparator), about 110 CPU-seconds a corner, and keeps no cache.

Table 8 gives the sndr bench of the CI run: 4096 samples at 1 MS/s, an input
of 489.990 kHz at -0.5 dBFS, and the worst of eight mismatch seeds. The noise
of the comparator is an estimate from .noise, since ngspice has no periodic
noise analysis.

.. list-table:: Table 8. Dynamic performance at 1 MS/s, model with mismatch
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
   * - tt
     - 60.41
     - 82.60
     - 9.74
   * - slow
     - 60.79
     - 81.77
     - 9.81
   * - fast
     - 59.80
     - 79.64
     - 9.64

Figures 4 and 5 and the histogram figures below were made on commit 1aa4ce0,
before the model took its input network, its comparator offset search and its
four-pole recovery, and were not made again. Figure 4 shows the spectrum of
`make model FS=1e6 FIN=490e3` at tt (8192 samples, 490.112 kHz, seed 1),
made by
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
codes (row model_agreement, Table 5). Besides the DC inputs, a co-simulated
job converts eight samples of a 464.3 kHz sine (13/28 MHz) at -0.5 dBFS
through the same 500 ohm sources, whose samples fall on both steepest slopes,
on the positive peak and at 97.5% of the negative one. The model converts the
source voltage and slope at each fall of phi_top that the job printed. Table 9
gives both sets of codes in the CI run.

.. list-table:: Table 9. Sine job, transistor codes and model codes
   :header-rows: 1

   * - Conversion
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt
     - 512, 512
     - 619, 619
     - 302, 302
     - 813, 813
     - 133, 133
     - 947, 947
     - 40, 40
     - 995, 995
   * - slow
     - 517, 517
     - 614, 614
     - 307, 307
     - 809, 809
     - 137, 137
     - 945, 945
     - 41, 41
     - 995, 995
   * - fast
     - 510, 511
     - 619, 619
     - 301, 301
     - 813, 813
     - 133, 133
     - 947, 947
     - 40, 40
     - 994, 995

The model differs by one code on two sine samples at fast and on two DC
inputs at each corner, -0.1000 V at all three and +0.7400 V at tt, -0.8500 V
at slow and -0.7400 V at fast. `make sine` converts a longer record of 132
samples of a 492.4 kHz sine at -0.5 dBFS on the whole converter, co-simulated,
outside CI, and fits a sine to the codes of the transistors and of the model
on the same samples, with nominal matching and no noise. Table 10 gives the
runs of `make sine CORNER=tt` and `CORNER=fast` on commit 3eb9c1c, which
precedes the wire loads, the repaired bootstrap cell, the model's
comparator offset and the drawn comparator. They were not made again. An ideal quantiser gives
61.46 dB for this record, and 132 samples resolve a SINAD to about 0.5 dB.

.. list-table:: Table 10. Transistor sine record against the model
   :header-rows: 1

   * - Corner
     - Transistors, SINAD (dB)
     - Model, SINAD (dB)
     - Transistors, residual (LSB rms)
     - Model, residual (LSB rms)
     - Codes that differ
   * - tt
     - 61.29
     - 61.52
     - 0.295
     - 0.287
     - 14 of 132, by 1
   * - fast
     - 61.71
     - 61.54
     - 0.280
     - 0.286
     - 4 of 132, by 1

At tt the transistors carry 0.068 LSB rms more error than the model, 0.23 dB,
which a record of 132 samples can't tie to a mechanism. At fast they carry
less. The design note on the transistor sine record gives the fit.

The model also searches the worst code history for ref_settling. Every input
on a grid of 4096 levels is converted behind three histories, the candidates
are converted behind all 125 histories of three conversions from the levels
0, +-0.5 and +-0.999 of full scale, and the worst of each decision is
converted again from reset. No history moved the model's error by more than
3e-9 LSB. Each kick, the reset kick included, decays along poles whose
slowest time constant is about 40 ns, so it is gone well before the next
conversion's first decision, and the kick run shows no tail above 2e-5 LSB
from 700 to 900 ns after the kick. Ties therefore go to the largest steps
between inputs. The model reads up to 0.11 LSB more than the transistors
before D8 to D11, and 0.01 LSB less before D10 at slow (Table 6). Within 0.1 LSB of each decision's worst lie most
of the grid inputs before D10 and D11, and those are not all converted
(signoff/pending).

model/closed_form.py re-derives the weights in closed form from the kick and
tau_ref at the slow corner (72.5 mV, 36.4 ns and 0.098 LSB of comparator
noise), as the run of commit 1aa4ce0 gave them. Table 11 compares them with
the weights in use. The closed form takes a single-pole recovery, which is
the most pessimistic of the three estimates, and leaves 0.58 LSB on vref
before D8 with the weights in use, against 0.46 LSB from the model and 0.34
LSB from the transistors at slow in the CI run of 41ad982, and 0.27 LSB from
the transistors on the redrawn array in that of 75cf5cb. The weights in use
stay.

.. list-table:: Table 11. Weights in use against the closed form at slow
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
clk edge into 50 fF. The routed design had no violation, and Table 5 gives
the slack.

5. Mismatch
===========

There is no trim, so every offset is untrimmed. Without mismatch, the drawn
comparator's extraction gives a systematic offset of -0.076, -0.051 and
-0.081 mV at tt, slow and fast (row comp_systematic_offset, Section 7.3),
well inside the 0.25 LSB (0.44 mV) that the DC budget gives systematic
offset. Its schematic had carried a stated imbalance of 1 fF on its
integration node intp before it was drawn, which gave 1.60, 1.21 and
2.23 mV. The model takes the offset into every decision.

The comparator's offset sigma over 30 fixed seeds is 2.89 mV at tt on the
extraction (Table 5), against 2.65 mV on the schematic, and 2.86 to 3.00 mV at
the four crossings of Section 6.

The reference buffer's offset moves vref and so sets the gain error. Over 30
fixed seeds at tt (`make refbuf-offset`, run once on the cells of commit
3620b6d), the offset has a mean of -1.01 mV and a sigma of 2.42 mV, from
-6.69 to +3.92 mV. The resulting gain error has a mean of -0.112% and a
sigma of 0.269%, about 0.11% for each mV. Without mismatch the offset is
-0.41 mV (vout_dc at tt in Table 13). The run's own stretch row, which holds
the sigma against the 0.6 mV of vref error that the DC budget allows for
systematic errors, is missed, because the DC rows run at nominal matching
and random offsets are outside that budget.

6. Crossings
============

Each block's shortest bench ran once outside CI at the four crossings of
benches/crossings.toml, with `make crossings` on commit 75cf5cb, which
simulates the drawn array and comparator from their extractions and the
other blocks from their schematics with wire loads. Table 12 gives the
results. The four corners are ss at 1.98 V and -40 C, ff at 1.62 V and
125 C, ss at 1.62 V and -40 C with resistors and capacitors low, and ff at
1.98 V and 125 C with resistors and capacitors high. Every row is met except
the bootstrap's device stress, which misses by 13 to 21 mV, as it does at
the sign-off corners.

.. list-table:: Table 12. Block rows at the crossings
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
     - 69.4
     - 67.1
     - 67.8
     - 68.7
   * - Bias current error 5 us after 1.62 V (%)
     - at most 10
     - 3.70
     - 0.05
     - 0.02
     - 2.40
   * - Bias current of the live state (uA)
     - 5 to 20
     - 9.12
     - 12.09
     - 10.78
     - 10.56
   * - Comparator offset sigma, 30 seeds (mV)
     - at most 8
     - 2.86
     - 3.00
     - 2.87
     - 2.99
   * - Reference envelope decay after a kick (ns)
     - at most 40
     - 26.6
     - 32.9
     - 22.8
     - 38.7
   * - Array settling 31 ns after the largest step (LSB)
     - at most 0.1
     - 3.9e-5
     - 6.6e-5
     - 4.7e-5
     - 2.6e-5
   * - Top-plate residue at sampling (LSB)
     - at most 0.1
     - 0.0040
     - 0.0158
     - 0.0123
     - 0.0160
   * - Reset switch headroom, first tracking phase (V)
     - at least 0
     - 0.095
     - 0.091
     - 0.053
     - 0.107
   * - Reset switch headroom, power-up (V)
     - at least 0
     - 0.081
     - 0.080
     - 0.070
     - 0.095
   * - Bootstrap device headroom, repaired cell (V)
     - at least 0
     - -0.020
     - -0.013
     - -0.021
     - -0.013
   * - vref settled after the supply ramps (us)
     - at most 5
     - 0.87
     - 0.79
     - 0.70
     - 0.93
   * - Comparator input noise, estimate (uV rms)
     - at most 450
     - 156
     - 243
     - 156
     - 239

The envelope decay at ff, 1.98 V, 125 C with high resistors and capacitors
is the closest to its limit, 1.3 ns inside it.

7. Blocks and the drawn cells
=============================

7.1 Block figures
-----------------

Table 13 gives the figures of each block that the rows do not hold. They were
printed by the refbuf_loop, refbuf_kick, comp_noise and bootstrap_track
benches of the CI run of commit 75cf5cb.

.. list-table:: Table 13. Block figures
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
     - 3.59
     - 5.49
   * - Peak of the closed-loop output impedance at the array (ohm)
     - 400
     - 413
     - 384
   * - Frequency of that peak (MHz)
     - 6.56
     - 5.33
     - 8.11
   * - vref at DC with 0.9 V in (V)
     - 0.89959
     - 0.89926
     - 0.90004
   * - Start-pattern kick on vref, extracted array (mV)
     - 79.7
     - 70.1
     - 85.5
   * - Kick overshoot (mV)
     - 16.4
     - 14.1
     - 18.9
   * - Comparator systematic offset, extracted (mV)
     - -0.04
     - -0.04
     - -0.12
   * - Comparator input capacitance (fF)
     - 20.0
     - 20.6
     - 19.5
   * - Comparator decision time, 0.2 mV input (ns)
     - 10.7
     - 15.0
     - 8.8
   * - Bootstrap boost voltage, extracted array as load (V)
     - 1.62
     - 1.44
     - 1.78
   * - Bootstrap boost droop over three cycles (%)
     - under 0.01
     - under 0.01
     - under 0.01
   * - Largest voltage across a bootstrap device (V)
     - 1.816
     - 1.636
     - 1.996

The margin of the buffer does not show its ringing. A kick overshoots by
about 20% of its depth, and the closed-loop output impedance that the array
sees peaks at about 400 ohm near 5 to 8 MHz (Figure 6), which is what the
reference error before the late decisions depends on.

Figure 2 shows vref after the start-pattern kick at the three corners, and
Figure 6 the output impedance, both drawn by tools/plot_datasheet.py from
the decks of the CI run of commit 75cf5cb.

.. figure:: figures/vref_kick.png

   Figure 2. Reference recovery from the start-pattern kick, extracted array

.. figure:: figures/vref_zout.png

   Figure 6. Closed-loop output impedance of vref at the array end of its route

7.2 Drawn array
---------------

layout/cdac.tcl draws both sides of the CDAC as one 32 x 32 common-centroid
array of cap_mim_m3_1 units with a ring of dummies, a grounded metal-2 plane
under the bottom-plate trunks and the top-plate routes, and the bottom-plate
switches and drivers in a strip along the lower edge. It covers 39,965 um2.
Figure 3 is its floor plan and Figure 7 the map of its unit sites.

Both top plates leave the array at its left edge and reach their reset
slices at the left end of the strip, where the comparator sits, along routes
of 175.5 um each: the P route runs down from its spine above the array, and
the N route runs up from its spine below the array and back down beside it.
Each top-plate column in the strip has a grounded column beside it, which
keeps the gate columns of the bp_d1a driver off the N top plate (0.555 fF
before, 0.008 fF after). Each bottom-plate trunk ends at the last unit of its
net in its column, and the drivers are sized for the wiring that remains.

The script sums the first moment about the array's centre of every switched
pair (P b with N a, P a with N b) and of each decision on each side, from the
units that it draws, and stops with an error that names the pair when one is
more than one pitch (4.4 um) off in x or in y. That is the least that the
single-unit halves of decision 9 can reach, and it holds the centroid of
decision 1's pairs within 0.019 um. The pairs of decisions 2, 3, 5, 7 and 9
sit one pitch off in x, and every other moment is exact.

Each decision's top-plate step is divided in cdac_weights by the step of the
whole array, termination unit included, so an error that every decision
shares is not fitted away. Table 14 gives the array's figures on the first
drawing (commit 00298f9) and on the redrawn array (commit f5aebb8), each from
`signoff sim signoff/cdac.toml cdac_weights --corner tt,slow,fast` and
`signoff sim signoff/betsar.toml refbuf_kick cdac_settle top_reset --corner
tt` on this machine. On the redrawn array `signoff run signoff/cdac.toml`
found no DRC error, an LVS match and the unit_wrong_bit fault, and ended
SIGNOFF PASS. The first drawing gave the same cdac_weights figures in the CI
run of commit 41ad982, and the redrawn one in that of 75cf5cb.

.. list-table:: Table 14. Figures of the drawn array, extracted
   :header-rows: 1

   * - Figure
     - First drawing
     - Redrawn
   * - cdac_weights at tt, slow and fast (LSB, at most 0.5)
     - 0.074, 0.055, 0.098
     - 0.021, 0.018, 0.026
   * - decision 1 weight error at tt, slow and fast (LSB)
     - +0.118, +0.087, +0.161
     - -0.016, -0.013, -0.019
   * - bottom-plate wiring, P and N (pF)
     - 3.81, 3.91
     - 3.31, 3.42
   * - bottom-plate trunk length, P and N (um)
     - 11,171, 12,035
     - 8,775, 9,639
   * - top-plate route, P and N (um)
     - about 170, 30
     - 175.5, 175.5
   * - topn to the bp_d1a driver's gates (fF)
     - 0.68
     - 0.01
   * - topp and topn to vss (fF)
     - 192.1, 122.7
     - 190.9, 131.9
   * - start-pattern kick at tt (refbuf_kick kick_mv, mV)
     - 83.3
     - 79.7
   * - tau_ref at tt (refbuf_kick decay_ns, ns)
     - 30.2
     - 30.4
   * - cdac_settle at tt (LSB)
     - 3.88e-5
     - 3.87e-5
   * - top_reset at tt (LSB)
     - 0.0089
     - 0.0094

The weight of decision 1 moved because the gates of the bp_d1a driver no
longer couple to topn, as the design note on the top-plate shield shows. The
top plates still differ by about 59 fF to vss, because the dummy columns
carry P straps so that the outer P columns see the same neighbours as the
inner ones. That difference scales the input and the decisions of one side
alike. On the redrawn array with the drawn comparator, the CI run of 75cf5cb
gave a DC error of 0.61, 0.94 and 0.61 LSB and a ref_settling error of 0.289,
0.269 and 0.245 LSB at tt, slow and fast, against 1.39, 1.17 and 1.83 LSB and
0.349, 0.338 and 0.333 LSB on the first drawing with the schematic comparator
(CI run of 41ad982). The kick at tt fell from 83.3 to 79.7 mV.

.. figure:: figures/cdac_layout.png

   Figure 3. Floor plan of the CDAC, commit f5aebb8, written by
   tools/plot_floorplan.py from the plan that `make layout` leaves in
   build/layout/cdac_plan.txt

.. figure:: figures/cdac_unit_map.png

   Figure 7. Unit sites of the CDAC by decision, half and side, from the same
   plan

7.3 Drawn comparator
--------------------

layout/comparator.tcl draws the comparator at its schematic sizes in a cell of
33.5 x 36.2 um (1,211 um2), mirrored about a vertical axis with the P half on
the left. The input pair is one row of four 4/0.5 um fingers in the order
A B B A on a shared tail, with a dummy finger at each end of each half whose
terminals are all on vss. The integration capacitors are 3 x 3 um MIM
plates on both sides of the pair, and the StrongARM latch and the output
latch sit above it, mirrored about the same axis. One vss guard ring
surrounds the cell. The inputs enter on the lower edge, which faces the
array's top-plate routes, and the clock and the outputs leave on the right
edge toward the logic. Figure 8 is its floor plan.

Without mismatch, the offset of the comparator comes from wiring that loads
one node of a pair more than its mirror. Each node of the integration,
regeneration and latch pairs therefore has its lane beside its partner's
between two supply lanes, with stubs of the same length, and the
integration-node lanes change places at the axis. The design note on the
systematic offset of the drawn comparator gives the five layouts that led
there. signoff/comparator.toml judges the cell alone: DRC, LVS against the
schematic, and the comp_systematic_offset row on its extraction (the
comp_offset search with no mismatch, at most 0.44 mV at every corner, the
0.25 LSB that the DC error budget gives systematic offset). Table 15 gives
its figures from the CI run of commit 75cf5cb, which ended SIGNOFF PASS for
signoff/comparator.toml, and Table 13 those of the comparator in the
converter's benches. The latch nodes carry about 12 fF of wiring each,
against the 1.7 fF of their estimate, because their lanes reach three
channels, so the decision takes 10.7, 15.0 and 8.8 ns at tt, slow and fast
against 7.7, 10.3 and 6.3 ns on the schematic, within the 31 ns half
period of comp_clk. The comparator's planted layout fault draws the right
half of the input pair in the left half's order, which crosses the drains
of one finger, and LVS catches it.

.. list-table:: Table 15. Drawn comparator, extracted
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - comp_systematic_offset, at most 0.44 in size (mV)
     - -0.076
     - -0.051
     - -0.081
   * - DRC errors
     - 0
     -
     -
   * - LVS against the schematic
     - match
     -
     -

.. figure:: figures/comparator_layout.png

   Figure 8. Floor plan of the comparator, written by tools/plot_comparator.py
   from the GDS that `make layout` draws

7.4 Wire loads of the schematic blocks
--------------------------------------

Every routed net of the buffer, the bootstrap cell, the bias and the top
level carries an estimated capacitance to vss, an assumed route
length from the floor plan times the kit's capacitance per length of the
layer (area and both fringes, nominal, from the kit's Magic extraction
rules). Table 16 gives the layers in use. The vref route from the buffer to
the array is the kit's metal-3 resistor, 10 um wide and 150 um long
(0.69 ohm), with 15 fF at each end. The design note on the wire-load
estimates gives every length, and each schematic shows its own beside each
capacitor.

.. list-table:: Table 16. Capacitance per length of the wire estimates
   :header-rows: 1

   * - Layer and width
     - fF/um
     - Used for
   * - metal 1, 0.14 um
     - 0.085
     - nets inside the buffer, bootstrap and bias
   * - metal 1, 1 um
     - 0.107
     - the buffer's output-stage nets
   * - metal 2, 0.14 um
     - 0.078
     - routes between blocks at the top level
   * - metal 3, 10 um
     - 0.206
     - the vref route

8. Simulator tolerance
======================

The whole-converter benches run at abstol 1e-12 A, trtol 7, a step limit of
2 ns and the gear method. The transistor-logic job runs at reltol 1e-4 and
vntol 1e-6 V, and the co-simulated jobs at reltol 3e-5 and vntol 3e-7 V. Each
was run again at tt on the extracted array with reltol and vntol ten times
tighter. Every DC code stayed the same, the supply current moved by at most
0.2 uA and each reference error by at most 0.018 LSB. At reltol 1e-4 the
co-simulated job had converted +0.74 V, which lies 0.02 LSB from a code
transition, one code lower than at every tolerance from 3e-5 to 1e-6, which
is why those jobs run tighter. The samples of the sine job on its steepest
slopes, where one code is 0.7 to 1.6 ns of sampling instant, moved by one
code between tolerances down to 1e-6, so the simulator resolves them only to
one code, and model_agreement read 1 LSB at each of the four tolerances. The
design note on the tolerance of the whole converter gives the runs. The
cdac_weights row at fast moved from 0.09795 to 0.09788 LSB at a ten times
tighter tolerance.

9. Run cost
===========

The CI run of commit 75cf5cb took 27.0 minutes of wall time and 160.6
CPU-minutes on the 8 cores of this machine, read by /usr/bin/time around
`.ci/run`, with at most 13.63 GB in use (sampled every 5 s) and 3.19 GB in
the largest process. The run of commit a1341bc gave the same figures in 32.4
minutes and 191.5 CPU-minutes, every job taking 15 to 30% more CPU time on
the same decks. The budget is 30 minutes, 150 CPU-minutes and 16 GB, so the
budget is missed and stays in signoff/pending. Each conversion bench
runs two jobs at a time. The transistor-logic job of each corner took 831 to
961 CPU-seconds, the co-simulated conversions about 41 CPU-seconds each, and
the model's block runs about 115 CPU-seconds for each command at each
corner. The runs of 00298f9 (first drawing of the array, schematic
comparator) and 41ad982 (three jobs at a time) took 169.3 and 182.8
CPU-minutes. The design note on the CI budget gives every run and every cut.

10. Limitations
===============

The buffer with its decap, the bootstrap cells and the bias are not drawn
yet. They are schematic netlists with estimated wire loads, and so are the
routes between the blocks at the top level. A drawing of the bootstrap cell
exists, but with its extraction the reset driver's boost came up after the
input drivers' gates at the start of tracking, and the top plates then
exceeded the supply by 2.3 mV at slow. It stays out of the converter until
the phases close the bottom-plate switches after the reset switch is on.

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
