# Start-pattern charge without the wiring between bottom plates

## 1. Failure

The first charge model of the array knew each bottom plate's own capacitance and the coupling through the two top plates only. At tt it gave 3.82 pC for the charge that the start pattern draws from vref, where the array run measured 4.39 pC, 13% more. The decap fitted to the kick, and with it every later kick, came out 13% too small.

## 2. Cause

The bottom-plate nets of halves a and b run side by side in the trunks of the array. The extracted cdac holds 1.15 pF of wiring capacitance between the nets of the halves a and those of the other nodes. At the start pattern the halves a rise and the others fall, so this capacitance sees about twice the swing of a single half, which the model did not hold.

## 3. Fix

The model reads the capacitance between every two bottom-plate nets from the cdac subcircuit of the netlist and adds it to the charge sharing of every event. The start-pattern charge is now 4.33 pC against 4.39 pC measured at tt, 4.75 against 4.81 at slow and 3.95 against 4.07 at fast (runs build/runs/sndr_tt, sndr_slow and sndr_fast).
