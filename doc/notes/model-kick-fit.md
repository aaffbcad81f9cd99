# Reference recovery fitted from its deepest point

## 1. Failure

The first fit of the kick run held the recovery's slope at zero at its deepest point, where vref turns. On the kick waveform of run build/runs/sndr_tt it left a misfit of 6.8% rms of the kick, and 20 ns after the deepest point the fitted response was at -11.6 mV where the transistors were at -4.0 mV.

## 2. Cause

The drivers dump the start pattern's charge over about 4 ns, and the buffer already pushes back while they do, so vref turns sharply at its minimum. Two free poles with zero initial slope can't follow that edge.

## 3. Fix

The fit keeps the initial slope free, leaves out the first 2 ns after the minimum and extrapolates back to it. The misfit is 0.33% at tt, 0.41% at slow and 0.23% at fast (runs build/runs/sndr_tt, sndr_slow and sndr_fast), and the model refuses a fit worse than 2%.
