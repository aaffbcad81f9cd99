# Bootstrap device stress above the supply

## 1. Failure

The bootstrap_stress row holds the largest voltage between any two terminals of a bootstrap device to the corner's supply. After the delay stage was mended (see the note on the delay stage) the cell still exceeded the supply by 20 to 56 mV at every corner.

## 2. Cause

Three things remain. The cell's input, phi_s, is driven in the bench like the output of the dfrtn_1 that drives it in the logic, and that output overshoots the supply by about 30 mV through the Miller capacitance of its own output stage, so MINVN sees 30 mV more than vdd from gate to source whatever the cell does. When MTOP turns on, the charge that it moves into the switch gates pulls cbot below vss through MBOT, and gatep follows it through MGON. When phi_s rises, its edge kicks gatep above vdd through MGOFF and MGON before MGON conducts.

## 3. Attempts

| Attempt | Change | Largest stress at fast (vdd 1.98 V) |
|---|---|---|
| 1 | MBOT 4 to 6 um, 2 um by 2 um MIM on gatep and on phib, bench driver sized like the dfrtn_1 output | 2.012 V (gatep kicked above vdd, phi_s overshoot) |
| 2 | ramped boost for the top-plate reset (MIN weak, MIM on cbot, MPRE and MEN) | 2.036 V (cbot dip on MPRE, MEN and MGON) |
| 3 | MBOT 6 to 10 um | 2.012 V (MCHG and MTOP, MINVN from phi_s) |

With the third attempt the row reads -0.032 V at tt, -0.036 V at slow and -0.032 V at fast (signoff sim of the block benches at the three corners). The residue is at the level of the overshoot of the driving logic cell, which no change inside the cell can remove, so the row stays listed in the open items with that figure.
