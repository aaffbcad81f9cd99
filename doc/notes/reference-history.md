# Reference error against a recovering vref

## 1. Failure

The first ref_settling bench converted once after reset and compared vref before D8 to D11 with vref 0.5 ns before the P4 rise of the same conversion. At the slow corner it printed 0.436 LSB before D11. In that first conversion the top plates started from 0 V, so tracking kicked vref by more than 30 LSB, and at P4 vref was still 0.41 LSB below its DC value. The bench therefore measured against a moving reference, and a droop of the same size in the other direction would have passed unseen.

## 2. Cause

The reference value was read after a sampling phase instead of in a settled state, and the only conversion simulated was one that running operation never sees.

## 3. Fix

vref's DC value is now read at 83.75 ns, while rst_n is still low, after an operating point with the logic in reset and the top plates held at vref. It agreed with the operating-point value to the printed 1 uV at every corner. Three conversions of full-scale jumps precede the measured one, and the logic is co-simulated, so one run takes about 75 s of CPU time.

Table 1 gives the histories tried at the slow corner (schematic netlists, reltol 1e-4), each with the largest vref error before D8 to D11 of its last conversion. The history before the measured conversion moved the error by less than 0.001 LSB, and the measured input set it. The bench keeps +0.899, -0.899, +0.899 V, then -0.400 V, until the model searches the worst history.

| History, then measured input (V) | Last code | Before D8 (LSB) | Worst of D8 to D11 (LSB) |
|---|---|---|---|
| +0.899 -0.899 +0.899, then -0.740 | 90 | +0.039 | 0.078 |
| -0.899 +0.899 -0.899, then +0.740 | 933 | +0.038 | 0.078 |
| +0.899 +0.899 +0.899, then -0.740 | 90 | +0.038 | 0.078 |
| +0.899 -0.899 +0.899, then -0.7444 | 88 | +0.038 | 0.078 |
| -0.899 +0.899 -0.899, then +0.7444 | 935 | +0.038 | 0.078 |
| 0 0 0, then -0.740 | 90 | +0.038 | 0.078 |
| +0.899 -0.899 +0.899, then -0.400 | 284 | +0.142 | 0.142 |
| -0.899 +0.899 -0.899, then -0.400 | 284 | +0.142 | 0.142 |
| +0.899 -0.899 +0.899, then +0.400 | 739 | +0.142 | 0.142 |
| +0.899 -0.899 +0.899, then -0.500 | 227 | +0.137 | 0.137 |
| +0.899 -0.899 +0.899, then -0.200 | 398 | +0.072 | 0.072 |
| +0.899 -0.899 +0.899, then +0.0009 | 512 | +0.097 | 0.097 |
| +0.899 -0.899 +0.899, then -0.7867 | 63 | +0.016 | 0.101 |
| -0.899 +0.899 -0.899, then -0.8851 | 7 | +0.034 | 0.046 |

The first six histories were also run at tt, where each gave 0.057 to 0.058 LSB. Table 2 gives the kept history at every corner, from `signoff sim signoff/betsar.toml ref_settling --corner NAME` on the schematic netlists with the array's estimated wire loads. Every error is positive, so vref is above its DC value before these decisions, on the overshoot of the buffer's two-pole recovery.

| Corner | vref DC (V) | D8 (LSB) | D9 (LSB) | D10 (LSB) | D11 (LSB) | ref_error_lsb | CPU (s) | Peak memory (MB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.899415 | +0.1052 | +0.0510 | +0.0533 | +0.0331 | 0.1052 | 79 | 534 |
| slow | 0.899084 | +0.1424 | +0.0390 | +0.0654 | +0.0356 | 0.1424 | 69 | 533 |
| fast | 0.899809 | +0.0695 | +0.0628 | +0.0385 | +0.0299 | 0.0695 | 77 | 534 |
