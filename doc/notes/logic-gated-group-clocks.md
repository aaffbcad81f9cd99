# Decision registers loaded at the wrong edge

## 1. Failure

In the first sign-off run on the schematic netlists the conversion bench gave dc_error_lsb = 7.04 at slow (code 952 for +0.7867 V, after a conversion of -0.74 V) and 12.06 at fast (code 296 for -0.40 V). At tt every code was within 1.5 LSB. Probes of the top plates before each decision showed that one step of the array was undone or added at the wrong time. At slow the b half of decision 5 on the N side (dn9) went back down at the P10 rise. At fast the a halves of decisions 3, 4 and 9 on the P side went down together shortly after the P7 rise, and the P side then stopped answering the later decisions. The same -0.40 V input alone gave the same wrong code at fast, so this was not a memory of the previous sample.

## 2. Cause

Each group of bottom-plate registers was clocked by its own latch-based clock gate (dlclkp) on the inverted clock, and every group took its data from the comparator output. The registers changed a few ns after a rising clock edge, which is when the comparator output moves, although a gated clock on the inverted clock should rise only at a falling edge. The exact glitch inside the gates was not traced, because the waveform run that would have shown it lost its output.

## 3. Fix

The group registers and the output register now take a plain enable on their clock edge, with no gated clock. Only the comparator clock keeps a clock gate. The same inputs then gave code 958 for +0.7867 V and 285 for -0.40 V at fast, and 89 for -0.74 V and 959 for +0.7867 V at slow (errors of 1.5 LSB or less). The logic has 262 cells instead of 191 and draws 31.5 uA at fast instead of 17.9 uA, because the 38 group registers are now clocked in every period.
