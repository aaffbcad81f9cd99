.. ---------------------------------------------------------------------------
.. design_review.rst
.. Design review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
betsar design review
=========================

1. Method
=========

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below comes with its failing case. The
plan was then fixed, and no limit of the specification was eased. Later cases
were found by a second reading of the plan and the specification, without
simulation, and each was run through the shortest simulation that shows it.

A finding is covered once the named bench or test exists and runs in CI.

2. Findings
===========

Table 1 lists every finding, its severity, the fix and the run that covers it.

.. list-table:: Table 1. Findings of the plan review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Slow corner, cap high, tau_ref 60 ns, worst code history: vref is 0.91 LSB low before D8 and 0.59 LSB
       before D9, which have no redundancy. A row on D11 alone passes and hides it.
     - serious
     - The 0.5 LSB limit applies before each of D8 to D11. tau_ref is held to 40 ns at the slow corner. The
       model re-derives the weights in closed form (model/closed_form.py) and the datasheet compares them
       with the weights in use.
     - ref_settling applies the model's worst history at every corner and prints the error before D8, D9,
       D10 and D11. conversion has DC inputs at -0.74 and +0.74 V. refbuf_kick prints tau_ref at every
       corner. tests/test_closed_form.py.
   * - 2
     - cap_mim_m3_1 adds sw_cap_mim_dw to each edge, so a 2 um unit is 11.24 fF at cap high, 40% above the
       value used for sizing.
     - minor
     - Switches and drivers are sized for cap high.
     - cdac_settle at the slow corner prints the residue of the largest step 31 ns after it.
   * - 3
     - A buffer current set at the slow corner puts the typical total near the 500 uA row.
     - minor
     - The buffer is sized at typical, and its slow-corner speed is shown with the lower bias.
     - conversion prints the current of every block; refbuf_loop prints refbuf_idd_ua at every corner.
   * - 4
     - Phase margin set at one corner falls to about 53 degrees at the fast corner.
     - minor
     - Phase margin target of 65 degrees at slow and fast.
     - refbuf_loop at every corner (row buffer_phase_margin).
   * - 5
     - Comparator noise counted at the comparator, not at the input (top-plate attenuation about 0.87).
     - minor
     - Noise budget referred to the input.
     - comp_noise prints the .noise estimate. The model takes the attenuation of each side from the
       extracted array (cdac_halves run) and refers the noise through it.
   * - 6
     - At power-up, three-stated driver drains at vin forward-bias the n-well on vref while the decap charges.
     - minor
     - Reset holds phi_s low, so the bottom-plate switches stay open. rst_n is held low until vref has settled.
     - powerup prints the time for vref to settle after VDD reaches 1.62 V.
   * - 7
     - CI time of the typical benches in series is about 38 minutes, and the whole-circuit time is unknown.
     - minor
     - One whole-circuit conversion was timed first (about 12 minutes for 1.27 us at typical), and jobs run
       side by side.
     - CPU time of every bench recorded in the README.
   * - 8
     - At typical, a DC input near code 959 or 1015 can reach 2.2 to 2.56 LSB of error.
     - serious
     - DC budget re-split: quantisation and kick 0.89, settling 0.1, offset 0.35, gain 0.65 LSB.
     - conversion has DC inputs at codes 64 and 959 and at both ends, and prints the model's code beside
       each (row model_agreement).
   * - 9
     - The buffer at the slow corner drives about 47.7 pF, and a 1.5 mS second stage leaves a 64 ns decay.
     - serious
     - gm2 at least 3.0 mS, UGB at least 3.6 MHz, p2 at least 2.75 w_u, 250 uA budget, tau_ref from a
       large-signal kick run.
     - refbuf_loop prints PM, UGB and A0 at every corner; refbuf_kick prints tau_ref.
   * - 10
     - A whole-circuit conversion of 7 us would take 17 to 34 minutes of CPU.
     - serious
     - Short jobs from an operating point with the logic in reset, several at once. The setup of the kit's
       logic cells takes about 2.5 minutes and 2.3 GB in each ngspice run, so the bench runs two jobs of five
       conversions rather than one job for each input.
     - conversion runs that way; its CPU time is recorded in the README.
   * - 11
     - The logic draws 40 to 45 uA, and drivers sized for 8 fF units leave 0.93 LSB at 29 ns.
     - minor
     - Logic budget of 60 uA. Drivers sized for 11.24 fF.
     - conversion prints the logic current; cdac_settle at the slow corner.
   * - 12
     - The decap sits on the output of a Miller OTA, so a kick recovers as a damped two-pole response, and a
       single exponential in the model picks the wrong worst history.
     - serious
     - The model fits the two closed-loop poles to the kick run at the corner (tests/test_model.py finds
       known complex and real poles).
     - refbuf_kick prints the recovery at every corner, and the project row tau_ref holds its envelope decay
       time to 40 ns.
   * - 13
     - At ss, 1.62 V, -40 C the top-plate reset nfet has almost no gate drive, so the top plate is not back at
       vref when sampling starts.
     - serious
     - The reset gate is boosted to vref + VDD by a third copy of the bootstrap cell.
     - top_reset steps the bottom plates at the start of tracking and prints the top-plate residue at the
       sampling instant. conversion converts five times in a row in each job, from +FS to -FS first, at every corner.

3. Second reading
=================

Table 2 lists the cases of the second reading and what became of each.

.. list-table:: Table 2. Cases of the second reading
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The logic waits for vref with no way to know that it has settled, and a wait long enough for real start-up
       leaves no code in a 1.3 us bench.
     - serious
     - rst_n is the ready condition. It must stay low until VDD and vref_in are valid and vref has settled, for
       the time given in the datasheet. The logic has no internal wait.
     - powerup ramps VDD and vref_in in 0.1 us and in 100 us at every corner, held by the project row
       vref_powerup (at most 5 us, the stated hold time of rst_n).
   * - 15
     - A bias that never starts reads 0% error when the final current is taken from the end of the same run.
     - serious
     - The final current comes from a separate instance forced into its live state, and must lie in a stated
       band around 10 uA.
     - bias_startup prints ifinal_ua, held by the project rows bias_final_low and bias_final_high.
   * - 16
     - The SNDR row ignores the weight errors of the drawn array.
     - serious
     - The model takes the gain of every half on both top plates from a run on the extracted array.
     - sndr at every corner, and the planted fault msb_unit, which leaves one unit off each half of
       decision 1 in the layout and the schematic and must fail the sndr row.
   * - 17
     - Comparator noise is in the SNDR budget but not among the inputs of the model.
     - serious
     - The model adds the .noise estimate at the same corner to every decision, and the sndr command fails
       without it.
     - tests/test_model.py (test_sndr_bench_fails_without_the_comparator_noise_estimate and
       test_missing_comparator_noise_estimate_stops_the_model).
   * - 18
     - No transistor bench judges a second conversion, so a boost that droops from one conversion to the next
       passes.
     - serious
     - Both jobs of the conversion bench convert five times in a row from one operating point, and the input
       jumps from one end of the range to the other between the first two samples. Every code is held to the
       DC-error rows.
     - conversion at every corner (jobs ends and inner). bootstrap_track prints the boost droop over three
       cycles.

4. Review of the first cut
==========================

The landed first cut was run from a clean clone and read as at a design review, with its netlists, its logs
at every corner and the waveforms of one slow conversion. The revised verification plan was then read once
more. Cases 19 to 25 come from the first reading and 26 to 30 from the second, and case 31 was found while
the cost of the CI run was being cut. Table 3 lists them.

.. list-table:: Table 3. Findings of the review of the first cut
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - At typical the -0.40 V input converts to 283 at reltol 1e-3 and to 284 at reltol 1e-4 (ideal centre
       283.94), so about one LSB of the printed DC error was the simulator's.
     - serious
     - The transistor-logic job runs at reltol 1e-4 and vntol 1e-6 V, the co-simulated jobs at 1e-5 and
       1e-7 V, with a 0.5 ns step limit. At 1e-4 the +0.74 V input, 0.02 LSB from a transition, changed
       code against 1e-5 on the extracted array, so the co-simulated jobs moved to 1e-5. Each job's run
       ten times tighter gave the same code for every DC input at tt on the extracted array.
     - The recorded pair in the design note on the tolerance of the whole converter. BETSAR_TIGHTER=10
       repeats the tighter run.
   * - 20
     - A whole-converter job takes about 4 CPU-minutes a simulated microsecond and 3.1 GB, because 3,142 of
       its 3,663 transistors are the synthesised logic. CI took 42.8 minutes and 233 CPU-minutes.
     - serious
     - At each corner one job keeps the logic as the kit's transistor cells. The other jobs co-simulate the
       same gate netlist in Icarus through d_cosim. comp_offset finds each offset by a bisection of 12
       short transients.
     - conversion prints the CPU time and peak memory of every job. Its co-simulated twin of the transistor
       job prints both sets of codes in every run. tests/test_cosim.py checks the bridge wiring with a
       known pattern.
   * - 21
     - ref_settling compared vref with its value at P4 - 0.5 ns, still 0.41 LSB low after tracking at the
       slow corner, and its only conversion started with the top plates at 0 V.
     - serious
     - vref's DC value is read in reset after the operating point. Three conversions of full-scale jumps
       precede the measured one. The error before each of D8 to D11 is printed and the worst is the figure.
     - ref_settling at every corner, on the extracted array.
   * - 22
     - refbuf_loop and refbuf_kick loaded vref with six 1 pF MIM units in place of the array.
     - minor
     - Both load vref with the cdac cell in its start pattern and the comparator on the top plates.
       refbuf_kick takes its kick from the array's own start-pattern switching.
     - refbuf_loop and refbuf_kick at every corner, on the extracted array.
   * - 23
     - bootstrap_track printed 2.03 V across a device at the fast corner, with a 1.98 V supply.
     - minor
     - The delay stage that threw phid 0.3 V past both rails is starved from a still gate. The bench judges
       every pair of terminals of all 23 devices.
     - Project row bootstrap_stress, on all three cells driving the extracted array. It is unmet by 13 to
       21 mV after six attempts and stays in signoff/pending (design note on bootstrap device stress,
       case 34).
   * - 24
     - The README named a CI run for figures that were read from a partial run and from a separate
       simulation.
     - minor
     - Every figure names the run that made it.
     - README and datasheet.
   * - 25
     - cells/cdac.sch was written by a Python schematic writer, and the array had to be partitioned for
       LVS.
     - minor
     - The cdac is drawn by hand in xschem from a group cell (switch, gate split, driver) placed in
       instance arrays beside the unit arrays. The generator is gone.
     - LVS of the drawn cdac in signoff/cdac.toml.
   * - 26
     - A drawn-array row with its gain fitted to the weights alone passes eleven weights each 0.5 LSB
       heavy, while codes 64 and 959 are then about 1.2 LSB off.
     - serious
     - cdac_weights divides each decision's step by the step of the whole array, termination unit included,
       and never fits a gain.
     - cdac_weights at every corner on the extracted array. tests/test_cdac_weights.py fails eleven weights
       each 0.5 LSB heavy.
   * - 27
     - The tolerance rule covered codes only, while reltol 1e-3 allows about 0.9 mV on vref.
     - serious
     - The recorded tighter run must also move every other figure by less than a tenth of its limit.
     - The same recorded pairs: on the schematic array idd_ua and every ref_settling error moved by less
       than a hundredth of their limits, and on the extracted array by less than a tenth.
   * - 28
     - A three-conversion transistor-logic job at reltol 1e-4 takes about 21 CPU-minutes, so the CI budget
       did not close.
     - serious
     - The transistor-logic job holds two conversions and its first counts, because the top plates start at
       vref.
     - Wall time, CPU time and peak memory of the clean-clone CI run in the README. The run of 9411932
       took 21.6 minutes and 114 CPU-minutes. Two earlier runs of the same circuit missed 30 minutes and
       150 CPU-minutes by a small margin, with three recorded attempts (design note on the CI budget).
   * - 29
     - After reset the top plates floated to 0 V, so the first boosted reset edge put up to 2.88 V across
       the reset switch and drew 5 pC or more from the decap.
     - serious
     - An unboosted pfet_01v8_lvt holds each top plate at vref while rst_n is low. The rebuilt top_reset
       then showed 2.23 V from gate to drain at the first tracking phase, so the bootstrap now boosts in
       two steps.
     - Project rows reset_switch_stress (top_reset) and reset_switch_stress_powerup (powerup) at every
       corner.
   * - 30
     - At slow and fast no gated figure came from the transistor-logic job, so a register-edge fault there
       would pass with co-simulated logic.
     - minor
     - The transistor-logic job's codes count in dc_error and model_agreement at every corner.
     - conversion at every corner.

   * - 31
     - Seven devices of the buffer and the comparator had nf above 1.
       Without the kit's ngbehavior=hsa, which no bench sets, ngspice takes the kit's width terms at the
       total width, so 56 fingers of 1 um drew 15% more current than 56 single fingers.
     - minor
     - Every wide device is mult copies of one finger with nf=1. The whole-converter harness refuses a
       netlist with nf other than 1.
     - tests/test_single_fingers.py checks the built cells and the two modes. The operating point of the
       whole converter is the same in both modes.

   * - 32
     - One unit left off a single half of decision 1 is a code gap of about 1 LSB at mid-scale. The model
       gave 58.9 to 59.3 dB with it at tt, above the 56 dB row, so a planted fault of one MSB unit can't
       fail sndr. signoff extract also refuses a layout with units that the schematic still has.
     - minor
     - The planted fault msb_unit leaves one unit off each of decision 1's four halves, in the layout and
       the schematic, so that its step is 226 units a side against a code weight of 456. The single-unit
       case stays in signoff/pending as a listed miss.
     - The msb_unit [[fault]] on the sndr row (51.4 dB at tt in a patched copy). Design note on the size of
       the MSB-unit fault.
   * - 33
     - With the model built, the worst code history before D8 to D11 is searched on the model, whose vref
       recovers with the fitted two poles and reads 0.10 to 0.17 LSB more than the transistors.
     - minor
     - ref_settling applies the model's worst history to the whole converter at every corner, and prints the
       model's prediction beside the transistor figure.
     - ref_settling at every corner. tests/test_history.py finds a planted worst input and history on a stub
       converter.

5. Review of the landed converter
=================================

The landed converter, with its drawn array, co-simulated logic, model and logic flow, was run from a clean
clone with an empty HOME, and its netlists, benches, model and layout script were read in three
independent reviews, one each for the circuit, the verification and the layout. The converter was also
run on ten DC inputs outside its benches and on a 490 kHz sine of 32 samples at every corner. Table 4
lists the cases that held when checked.

.. list-table:: Table 4. Findings of the review of the landed converter
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - bootstrap_stress was listed as out of reach because the driving flip-flop overshoots the supply.
       At fast MEN (gate on phi_s) conducts for about 1 ns while MBOT (gate on the delayed phase) is
       still on, so ctop reaches 2.006 V and MCHG and MTOP see 2.012 V. With an ideal phi_s the row
       still missed by 32 to 36 mV, so the stated cause was false.
     - minor
     - MEN is held off by a device on the delayed phase until MBOT turns off, and MOFF and MGOFF follow a
       delayed copy that trips as cbot reaches vss. Every net of the cell carries its wire estimate. The
       headroom went from -32 to -36 mV to -13 to -21 mV at every corner and crossing. What remains is
       edges coupled through overlap capacitance into nodes held at a rail by small or switching-off
       devices, and the row stays open after three further attempts.
     - bootstrap_track at every corner and at the four crossings (row bootstrap_stress). The design note
       on bootstrap device stress keeps the earlier cause and why it was wrong.
   * - 35
     - Only the drawn array carried parasitics. A 1 fF routing imbalance on the comparator's integration
       nodes, about 25 fF each, gives about 2.7 mV of offset against the 0.25 LSB that the DC split gives
       systematic offset.
     - serious
     - Every routed net of the comparator, buffer, bootstrap and bias schematics and of the top level
       carries an estimated capacitance with its length and the kit's capacitance per length. The vref
       route is a metal-3 resistor of the kit. The comparator's integration nodes carry a stated 1 fF
       imbalance, whose offset (1.60, 1.21 and 2.23 mV at tt, slow and fast) is above that budget, so the
       drawn comparator must hold the imbalance to about 0.2 fF. The model takes the comparator's offset
       from the transient search that finds it. The comparator is now drawn, and its extraction
       replaces the estimates.
     - comp_noise prints systematic_offset_mv at every corner. comp_offset, refbuf_loop, refbuf_kick and
       conversion at every corner on the loaded netlists. Design note on the wire-load estimates. Row
       comp_systematic_offset of signoff/comparator.toml on the drawn comparator: -0.076, -0.051 and
       -0.081 mV at tt, slow and fast (CI run of 75cf5cb).
   * - 36
     - bootstrap_track loaded the cell with one 40 um switch, four times the real load of about 10.7 um of
       sampling switches a side, so its boost, droop and stress belonged to another circuit.
     - minor
     - bootstrap_track drives the extracted array with all three bootstrap cells.
     - bootstrap_track at every corner and at the four crossings.
   * - 37
     - The buffer's phase margin is 69 degrees at slow, yet a 0.1 pC kick overshoots by 19% and the
       closed-loop output impedance peaks at 411 ohm at 5.25 MHz. The margin row does not show the
       ringing that ref_settling depends on.
     - minor
     - refbuf_loop closes the loop, drives a current into the array end of vref and prints the peak of
       the output impedance and its frequency.
     - refbuf_loop at every corner (zout_peak_ohm, zout_peak_mhz), Figure 6 of the datasheet, stand-in
       tests of the impedance measure in tests/test_deck_measures.py.
   * - 38
     - ref_settling converted only the history that is worst before D8. At fast the model's worst before
       D9 (0.379 LSB) was never simulated on transistors.
     - minor
     - The worst history of every one of D8 to D11 is converted, in one job, and the model converts the
       same sequence. The cases within 0.1 LSB of each decision's worst are counted and printed but not
       converted (765 to 4096 of the 4096 grid inputs at tt, because the errors before D10 and D11 hardly
       depend on the input), and stay in signoff/pending.
     - ref_settling at every corner. A unit test of the job's sequence in tests/test_measure.py.
   * - 39
     - The model accepted a two-pole fit of the kick with up to 2% rms misfit, about 1 LSB. At tt it left
       0.17 LSB rms, as much as the model read above the transistors before D8. A slow tail beyond the
       poles, the one way a history could matter, would pass unseen, and the stated reason for the history
       not mattering was not what the model shows.
     - minor
     - The fit is a complex pair and two real poles, held to 0.1 LSB rms (0.0057 LSB at tt). The kick run
       lasts 950 ns past the kick, and the misfit and mean error from 700 to 900 ns are printed. The
       spread that the history makes is printed for each decision in full.
     - The model's block runs in conversion, ref_settling and sndr at every corner. Tests of the fit on
       known poles and of the tail residual in tests/test_model.py. Design note on the kick fit.
   * - 40
     - The conversion bench printed how many codes of the two logic forms agree, and passed when they
       differed.
     - minor
     - The bench fails when the transistor-logic and co-simulated codes differ on the same input.
     - conversion at every corner. tests/test_measure.py feeds equal and unequal codes in both orders.
   * - 41
     - tools/merge_fingers.py summed drain and source areas by position, so a finger listed source first
       moved junction area between nets.
     - minor
     - Areas and perimeters follow their nets, and fingers with any other differing parameter stay apart.
     - Reversed-finger tests in both orders in tests/test_merge_fingers.py.
   * - 42
     - The clean-clone CI run took 29.3 minutes and 163.7 CPU-minutes, over the 150 CPU-minute budget,
       before any further block is drawn. The three transistor-logic jobs took 70 of them.
     - serious for every later drawn block
     - The transistor-logic job converts one input, which its co-simulated twin converts first. The
       co-simulated jobs take a 2 ns step limit, powerup 50 ns and refbuf_kick starts its phases 250 ns
       earlier, each from recorded runs that leave the figures within a tenth of their limits.
     - Wall, CPU and peak memory of the clean-clone run in the README. The run of 41ad982, with the sine
       job, the longer ref_settling job and bootstrap_track on the extracted array, took 30.6 minutes and
       182.8 CPU-minutes. With two jobs at a time in each conversion bench, the run of 00298f9 took 28.8
       minutes and 169.3 CPU-minutes, so ci:budget stays in signoff/pending. Design note on the CI budget.
   * - 43
     - On a 490 kHz sine the transistor codes match an ideal quantiser of the input 6.3 to 8.5 ns before
       phi_top falls, while the model lagged by under 1 ns, so its codes were 8 to 10 LSB off on the input
       that the SNDR row rests on. The agreement row was held on DC inputs only.
     - serious
     - The model holds the input network to first order (bench source, bottom-plate and top-plate
       switches, every bottom plate with its wiring) and the aperture delay of the top-plate switch, all
       from the array run at the corner, and stops when its composed lag is more than 0.5 ns from the lag
       that the same run measures on a ramp. The conversion bench adds a co-simulated job of eight
       conversions of a 464.3 kHz sine at -0.5 dBFS, whose codes count in model_agreement.
     - conversion at every corner with the sine job (model_agreement 0, 1 and 1 LSB in the CI run of
       41ad982, after the array run drove phi_top as the co-simulated logic does). `make sine` (132
       samples, outside CI) at tt and fast. Ramp tests of the model's network in both slope signs in tests/test_model.py. Design notes on
       the input network and on the transistor sine record.
   * - 44
     - Layout: nothing in layout/cdac.tcl checks the common centroid, the N top plate runs beside
       switching driver columns, the two top-plate routes differ (170 against 30 um), every bottom-plate
       trunk runs the full column height, and the layout figure has no labels.
     - minor
     - Fixed. layout/cdac.tcl stops when the first moment of a switched pair or of a decision on one
       side is more than one pitch off the centre, a grounded column runs beside each top-plate column
       in the strip, both top-plate routes are 175.5 um, every trunk ends at its last unit, and the
       datasheet has an annotated floor plan and a unit map. The driver gates had moved decision 1's
       weight by +0.12 LSB at tt.
     - cdac_weights at tt, slow and fast on the redrawn array (commit f5aebb8): 0.021, 0.018 and
       0.026 LSB against 0.074, 0.055 and 0.098. dc_error 0.61, 0.94 and 0.61 LSB on the redrawn array
       and drawn comparator (CI run of 75cf5cb).

6. Cases that held
==================

These cases were worked through and held for the plan: the start kick is common mode at D1, every switching
event draws its charge from vref, the top plates stay between 0.51 and 1.29 V at full scale, the bootstrap keeps
gate stress near VDD (case 23 gives what remains above it), an unresolved comparator still leaves a valid decision for a tiny input, a missing MSB unit
costs about 3 dB of SNDR, kT/C is 0.03 LSB, unit mismatch is 0.05 LSB at the major transition, CDAC charge from
vref is 3.7 uA, and tracking holds for a source resistance up to 2.9 kOhm at the slow corner.
