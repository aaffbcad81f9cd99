# Input network of the model

## 1. Failure

A 490 kHz sine at -0.5 dBFS on the whole converter gave transistor codes that matched an ideal quantiser of the bench's source 6.3 to 8.5 ns before the fall of phi_top, at every corner. The model lagged the source by under 1 ns, so on the same sampled inputs its codes were 8 to 10 LSB from the transistors'. Model agreement was held on DC inputs only, where no lag shows.

## 2. Cause

The model's tracking held one time constant, the bottom-plate switch of decision 1 half a with its own plate (788 ohm and about 1.1 pF at tt). The input network holds much more. Each 500 ohm bench source drives 7.96 pF at tt (every bottom plate with its wiring, the three-stated drivers and the bootstrap cell), which alone is 4.0 ns. The top plates are held at vref through their reset switches (459 ohm at tt), which carry the current of the whole side, another 2.4 ns. The top-plate switch opens a fraction of a nanosecond after phi_top falls, which takes a little of it back.

## 3. Fix

model/sampling.py holds the network to first order. On a steady ramp of slope S, bottom plate k lags its source by R_s C_in + R_k C_k, and each held top plate stands R_t times its side's current above vref. The charge is frozen an aperture delay after phi_top falls. convert() takes the source voltage at the fall of phi_top and its slope.

The array run (benches/cdac_halves.sp) gains a second tracking phase for the network. Test currents give the top-plate switches' resistance and those of the bottom-plate switches of decisions 2 and 3, which scale the other nodes of the same width. A differential step gives C_in from the charge of each source. Two differential ramps of 1.5 mV/ns a side run through a fall of phi_top, and the floating top plates then give the source voltage that was sampled, which is the measured delay. Two ramps of vref with the inputs still sample vref a known lag before the top plates open, and the rest of their delay is the aperture. The up and down ramps of each pair straddle the delay by the top plate's charge step, so their mean is free of it. The model's delay, composed from the measured resistances and capacitances, must come within 0.5 ns of the measured one, or the model stops.

Table 1 gives the figures of the array run at each corner, from the conversion bench's block runs at tt and slow (runs build/run_sine_conv and build/run_sine_conv_slow) and the sine record's at fast (run build/sine/fast), all on the tree of commit 3eb9c1c. Each pair is the model's composed figure and the array run's measured one, side P. Side N is within 0.06 ns of side P.

| Figure | tt | slow | fast |
|---|---|---|---|
| C_in, each input (pF) | 7.960 | 9.050 | 7.003 |
| Top-plate switch, P and N (ohm) | 459, 457 | 499, 493 | 468, 467 |
| Bottom-plate switch of decision 1 half a at 0.05, 0.45, 0.85 V (ohm) | 741, 788, 821 | 758, 841, 884 | 787, 813, 841 |
| Aperture delay, P and N (ns) | 0.395, 0.372 | 0.570, 0.512 | 0.288, 0.281 |
| Input node behind its source, model and run (ns) | 3.980, 4.000 | 4.525, 4.545 | 3.502, 3.520 |
| Decision 1 half a behind its source, model and run (ns) | 5.158, 5.125 | 5.963, 5.920 | 4.561, 4.535 |
| Sampled input behind the fall of phi_top, model and run (ns) | 7.176, 7.176 | 8.558, 8.593 | 6.299, 6.289 |

The array run's CPU time went from 55 to 60 s before this section to 62 to 74 s with it.

## 4. Sine in model agreement

The conversion bench adds a co-simulated job of eight conversions of a 464.286 kHz sine (13/28 MHz) at -0.5 dBFS, whose eight samples fall on both steepest slopes, on the positive peak and at 97.5% of the negative one. Its codes count in model_agreement with the DC jobs. Each job prints the instant of every fall of phi_top, and the model converts the source voltage and slope at those instants. Table 2 gives the sine job of the conversion bench at tt (run build/run_sine_conv). phi_top falls 2.7 to 3.0 ns after the P3 rise of the clock in the co-simulated jobs, whose cell models carry a unit delay of 1 ns, and 0.90 ns after it in the transistor-logic job.

| Conversion | Source at the fall of phi_top (V) | Slope (V/us) | Ideal code there | Transistor code | Model code |
|---|---|---|---|---|---|
| 1 | +0.0067 | +2.479 | 515.30 | 505 | 505 |
| 2 | +0.1824 | -2.421 | 615.29 | 625 | 625 |
| 3 | -0.3626 | +2.242 | 305.21 | 296 | 296 |
| 4 | +0.5244 | -1.950 | 809.85 | 818 | 818 |
| 5 | -0.6602 | +1.560 | 135.94 | 130 | 130 |
| 6 | +0.7623 | -1.095 | 945.14 | 949 | 950 |
| 7 | -0.8268 | +0.570 | 41.12 | 39 | 39 |
| 8 | +0.8496 | -0.020 | 994.84 | 995 | 995 |

At slow the model's codes of conversions 1, 5 and 6 are 503, 128 and 951 against the transistors' 504, 129 and 950, and at fast all eight are equal. Table 3 gives the conversion bench at each corner, `signoff sim signoff/betsar.toml conversion --corner NAME` on the tree of commit 3eb9c1c (runs build/run_sine_conv, build/run_sine_conv_slow and build/run_sine_conv_fast). The one code of difference at tt is the DC input +0.74 V (933 against 932), as in earlier runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| dc_error_lsb | 0.5222 | 0.5222 | 0.4778 |
| model_code_error_lsb, DC and sine | 1 | 1 | 0 |
| Sine codes that differ from the model | 1 of 8 | 3 of 8 | 0 of 8 |
| Supply current of the transistor job (uA) | 289.68 | 209.04 | 436.48 |
| phi_top after the P3 rise, transistor logic (ns) | 0.90 | 1.21 | 0.76 |
| CPU of the transistor-logic job (s) | 883 | 876 | 963 |
| CPU of the sine job (s) | 356 | 301 | 340 |
| CPU of the other co-simulated jobs (s) | 97, 187, 184, 161, 157 | 75, 147, 181, 176, 179 | 93, 162, 187, 183, 181 |
| CPU of the model's block runs (s) | 108.7 | 92.7 | 115.1 |

The sine job adds about 330 CPU-seconds at each corner, and the longer array run about 15 s to every command that takes the model's parameters. The sine job's codes were not repeated at a tolerance ten times tighter.

## 5. Aperture on the edge of the co-simulated logic

After the bootstrap cell was repaired (design note on bootstrap device stress), the clean-clone CI run of commit 5694ef7 failed model_agreement at slow with 4 LSB, on the sine job. The transistor codes there matched an ideal quantiser of the source at the fall of phi_top within about 1.5 LSB, so the sampled input lagged by about 1 ns, while the model, with the aperture of the array run (5.34 ns at slow), put it 4.1 ns behind.

The array run drove phi_top from a source through 100 ohm, with a sharp edge. In the co-simulated jobs phi_top comes from the bridge of the and2_0 cell that drives it in the gate netlist, through that cell's series resistance from its Liberty (20.85 kohm at ss, 11.17 kohm at tt, 8.15 kohm at ff) onto the 23 fF wire estimate and the bootstrap cell's input, so it falls over several nanoseconds. The repaired bootstrap cell responds to it later than to a sharp edge, by about 3 ns at slow. The transistor-logic job's own phi_top falls 0.9 to 1.2 ns after the P3 rise, against 3.2 to 4.8 ns in the co-simulated jobs.

The array run now drives phi_top through the resistance and wire load that the co-simulated jobs give it at the corner (model/blocks.py), and prints them. Run offline on the slow netlists of that CI run, the model then gave the transistor codes of the sine job within 1 LSB (517, 614, 307, 810, 138, 945, 42 and 996 against 517, 615, 307, 810, 138, 945, 42 and 996). In the CI run of 41ad982 the aperture reads 4.07, 8.54 and 2.61 ns at tt, slow and fast, and model_agreement 0, 1 and 1 LSB. The aperture of the converter with its transistor logic is the shorter one of the sharp edge (3.11, 5.34 and 2.25 ns in the run of 5694ef7). The sampling instant that the model follows is therefore that of the co-simulated logic, which is what the agreement row compares it with. A fixed aperture moves the phase of a sine and not its SNDR.
