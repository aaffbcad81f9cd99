# Reset switch stress with the drawn bootstrap driver

## 1. Failure

With the extraction of the drawn bootstrap driver in all three places (xbootp, xbootn and xboott), the clean-clone CI run of commit 5754a8a missed reset_switch_stress at slow: the top plate reached 1.6223 V against the 1.62 V supply in top_reset, 2.3 mV beyond it. With the schematic driver the same bench had given 1.6041 V (16 mV of headroom) in the CI run of 00298f9. Every other row of that run was met or already open.

## 2. Cause

The waveforms of top_reset at slow show the mechanism. phi_s and phi_top rise together at the start of tracking. Each driver first lifts its gate line to about vdd, and its boost follows some nanoseconds later. The input drivers' switches conduct at once, because their sources sit near the input, and the bottom plates jump with the full-scale input. The reset switch's source sits at vref (0.9 V), so with its gate at about 1.55 V it barely conducts until its boost arrives, and the top plate follows the bottom plates up to about vref + 0.72 V for some nanoseconds.

The peak therefore depends on how the reset driver's boost is timed against the input drivers' gates. The drawn driver is slower than the schematic one, because of its wiring (cbot 141 fF and ctop 89 fF of extracted capacitance). Table 1 gives top_reset at slow with each driver taken from the extraction or the schematic without wire loads. The first row is `signoff sim` of top_reset with the bootstrap's extraction left out of the configuration, the second the CI run of 5754a8a, and the last two that run's saved deck with the subcircuit of one or two drivers swapped for the schematic's.

| Input drivers | Reset driver | Top plate peak (V) | Headroom (mV) |
|---|---|---|---|
| schematic | schematic | 1.6033 | +16.7 |
| extracted | extracted | 1.6223 | -2.3 |
| extracted | schematic | 1.4929 | +62.7 |
| schematic | extracted | 1.6951 | -75.1 |

## 3. Attempts

Each attempt changed the drawing and the schematic alike and ran `signoff sim signoff/betsar.toml top_reset` at slow on a copy of the tree.

1. CBOOST 28 x 28 um in place of 24 x 24 um, to restore the boost that the wiring takes: the boost rose by 30 mV at slow, and the headroom fell to -6.7 mV because the larger plate slows the rise of cbot.
2. CBT 13 x 13 um in place of 15 x 15 um, so that cbot's load with its wiring is that of the schematic: headroom +0.4 mV at slow.
3. CBT 12 x 12 um: headroom +1.7 mV at slow.

None of them is kept, because none of them leaves a margin, and each works on the speed of one driver against an identical one.

## 4. A later phi_s

The saved top_reset deck of the CI run of 5754a8a at slow (all three drivers drawn) was run again with only the rise of phi_s at the bench's source moved later, phi_top unchanged. Table 2 gives the result. The rerun with no delay gave -0.4 mV in place of the -2.3 mV of the CI run.

| Rise of phi_s after phi_top | Headroom (mV) | Top-plate residue at sampling (LSB) |
|---|---|---|
| 0 | -0.4 | 0.039 |
| 5 ns | +118.2 | 0.010 |
| 10 ns | +100.4 | 0.021 |
| 31 ns | -63.5 | 0.078 |

A few nanoseconds let the reset driver's boost arrive before the bottom plates move. A whole half period is too long, because the reset gate then sits boosted above top plates that the inputs pull down, and the gate-drain voltage rises to 1.68 V. tt and fast were not run.

## 5. State

The drawn bootstrap driver stays out of the converter, and the converter simulates the schematic driver with its wire-load estimates. The repair is a sequence in which the top-plate reset switch is fully on before the bottom-plate switches close, with phi_s rising a few nanoseconds after phi_top at every corner. That delay must hold over the corners, and it changes the phases of every block bench that drives the bootstrap cells, so it is not made here.
