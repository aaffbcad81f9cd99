# Systematic offset of the integration-node imbalance

## 1. Failure

The comparator schematic now carries a stated imbalance of 1 fF on intp. comp_noise finds the offset of the mismatch-free comparator with it by the search of comp_offset, and gives 1.60 mV at tt, 1.21 mV at slow and 2.23 mV at fast (signoff sim of comp_noise on commit 538fbd0). That is 0.91, 0.69 and 1.27 LSB, against the 0.25 LSB (0.44 mV) that the DC error budget at typical gives systematic offset. No row of the specification is missed by it in the benches run here (comp_offset_sigma stays at 2.65 mV, because the sigma is taken about the mean). The conversion bench was not run.

## 2. Cause

Both integration nodes start at vdd and fall at the preamp's drain currents until the latch pair turns on. A node with a fraction dC/C more capacitance falls more slowly, which the latch reads as an input of about (Id/gm)(dC/C). Id/gm of the weak-inversion input pair grows with temperature, which fits the offset being largest at the fast corner (125 C) and smallest at slow (-40 C). A run of the same deck at fast with the imbalance set to 0.2 fF gave 0.51 mV, so the offset is close to proportional to the imbalance.

## 3. Status

Not fixed in the circuit. Two things follow for the converter.

- The drawn comparator must hold the imbalance between intp and intn to about 0.2 fF to keep within the 0.25 LSB of the budget at the fast corner, or the budget must give systematic offset about 1.3 LSB. Mirrored integration capacitors and routes of equal length in a common-centroid layout are the usual means.
- The model takes its comparator offset from the held operating point of comp_noise (the preamp's differential current at zero input), which a capacitance imbalance does not move (the sndr bench at tt on commit 538fbd0 printed a comparator offset of -0.000 mV from it). Its codes will then differ from the transistors' by the systematic offset, up to 1.27 LSB at fast, which the model_agreement row (1 LSB) may not hold. The comparator block run of the model must take its offset from the transient search instead, that is from the systematic_offset_mv figure of the same deck, turned to the model's convention of topn - topp, in which it reads -1.60 mV at tt.
