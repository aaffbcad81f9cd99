# Comparator offset bench and the time step

## 1. Failure

With the transient step limit of comp_offset raised from 0.1 ns to 0.5 ns to shorten the run, the nominal comparator (no mismatch) at tt gave offset_mv = -1.25. The circuit is symmetric, and with a 0.1 ns limit the same deck flips exactly between the decisions at -0.125 mV and +0.125 mV.

## 2. Cause

The decision of a regenerative latch from a residue of a fraction of a millivolt depends on the integration error of the simulator at the moment the latch fires. With large steps the error is larger than the residue and is not symmetric between the two sides.

## 3. Fix

The bench keeps a 0.1 ns step limit. One mismatch sample then takes about 28 s of CPU time. The ramp of 0.25 mV a decision is kept, because the cost of a run is set by the step limit more than by the number of decisions.

The ramp has since given way to a bisection: each sample checks the two ends of a ±40 mV range and halves it ten times, each step one transient of two decisions at the same 0.1 ns step limit. A sample takes about 3.5 s of CPU time at tt, and inputs shifted by +3 mV on inp and +5 mV on inn read -3.01 mV and +4.96 mV.
