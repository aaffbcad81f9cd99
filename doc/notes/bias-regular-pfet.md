# Bias start-up with regular pfets

## 1. Failure

The first bias cell used pfet_01v8 (W=2, L=4) for the core mirror and the output mirror. In bias_startup at tt, the instance on the 100 us supply ramp gave 1.85 uA, 5 us after its supply crossed 1.62 V, against a final current of 8.7 uA (settle_error_pct = 78.8).

## 2. Cause

In this kit's models pfet_01v8 needs a source-gate voltage of about 1.1 to 1.35 V to carry 1 to 2 uA at W/L = 0.5, because its threshold is near 1 V. The core therefore reached its live point only when the supply passed about 1.7 V. The start-up circuit worked, but the core had too little headroom to take its current. The same device would leave the cell dead at the slow corner (1.62 V, -40 C).

## 3. Fix

Every pfet in the cell is pfet_01v8_lvt. The core pfets then sit at about 0.8 V source-gate voltage, and the same bench gives settle_error_pct = 1.09 at tt, 0.20 at slow and 2.56 at fast. The reference buffer uses pfet_01v8_lvt for the same reason.
