# Time-step control with XSPICE devices

## 1. Failure

A two-conversion job at tt with the logic co-simulated (inputs +0.40 V and -0.40 V) took 65 s of CPU time, against 43 s for the same deck once the setting below was made. Both gave codes 739 and 284 and the same supply current within 0.35 uA (the comparator's average current moved from 2.22 to 2.57 uA). The log of the slower run held "Reducing trtol to 1 for xspice 'A' devices".

## 2. Cause

ngspice sets trtol to 1 for the whole circuit as soon as a deck holds an XSPICE device (the bridges and d_cosim). The transistor-logic job has none and keeps the default of 7. The two logic forms would then run the analog blocks under different truncation-error control, which is a difference that the comparison of their codes should not contain.

## 3. Fix

Every whole-converter job sets the control variable xtrtol to the trtol of the chosen tolerance (7) in its .spiceinit and states trtol in its .options line, so both forms run under the same control. The log then says "Override trtol to 7 for xspice 'A' devices". Whether 7 is tight enough is settled by the recorded tolerance pair (design note on the tolerance of the whole converter), whose tighter run keeps trtol at 7 and divides reltol and vntol by ten.
