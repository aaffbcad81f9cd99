# Bootstrap delay stage past the rails

## 1. Failure

bootstrap_track printed stress_max_v = 2.03 at fast (vdd 1.98 V). With every device of the cell judged on every terminal pair, gear integration and a 10 ps step, the same cell gave 2.30 V across MBOT and 2.35 V across MDLYP at fast. The old stress list still named phib as the gate of MBOT and left out MDLYP, MDLYN and CDLY, and its trapezoidal steps of 0.1 ns made the small nodes ring by 50 to 70 mV from one point to the next.

## 2. Cause

MDLYN, the long pull-down (W = 0.42 um, L = 4 um) of the inverter that makes phid, was gated by phi_s. Its gate capacitance coupled each edge of phi_s into phid, which rose to 2.27 V when phi_s rose and fell to -0.36 V when phi_s fell. MBOT, gated by phid, then held 2.30 V from gate to drain.

## 3. Fix

MDLYN is now a minimum device in series with MSTV (W = 0.42 um, L = 4 um), whose gate sits on vdd, so the delay still comes from a long channel but no moving gate of any size touches phid. A 2 um by 2 um MIM on the node between them keeps it above vss when phi_s falls. The bench runs with gear and a 10 ps step and lists all devices of the cell. At fast the largest stress fell from 2.35 V to 2.01 V.
