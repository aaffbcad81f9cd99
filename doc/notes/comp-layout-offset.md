# Systematic offset of the drawn comparator

## 1. Failure

The first LVS-clean draw of layout/comparator.tcl (commit d36b4de) gave a systematic offset of -0.54 mV at tt on its extraction, against the 0.44 mV (0.25 LSB) that the DC error budget gives systematic offset. The second draw (c70ddc9) gave -0.85 mV. Every figure here is from `signoff sim signoff/comparator.toml comp_systematic --corner tt`, the search of comp_offset with a step of 5 uV on the comparator's extraction with no mismatch.

## 2. Cause

Without mismatch, the offset comes from wiring that loads one node of a pair more than its mirror. Table 1 gives the total capacitance of each pair in the extraction, summed over every other net, for each attempt.

| Commit | Change | intp - intn (fF) | latp - latn (fF) | Offset at tt (mV) |
|---|---|---|---|---|
| d36b4de | first draw | +0.330 | -0.575 | -0.540 |
| c70ddc9 | intn's lane drawn as the mirror of intp's | +0.096 | -0.575 | -0.852 |
| 8117f89 | latch-node lanes side by side between supply lanes, stubs of equal length | +0.093 | -0.161 | -0.085 |
| 66499e7 | integration-node lanes change places at the axis | +0.052 | -0.162 | -0.183 |
| f13656a | latp's lane below latn's in channel C2 | +0.075 | -0.012 | -0.076 |

In the first draw the input pair is common-centroid A B B A, so intp's drains are the outer rows and its lane ran 1.6 um further than intn's, 0.33 fF more. The latch nodes had lanes in three channels with different neighbours in each. latn lay beside clkb and clk, and latp beside the regp lane, and latn carried 0.58 fF more. Mending the integration nodes alone made the offset worse, because the latch's imbalance was larger and of the other sign. A rough fit of the first two attempts gives about 1.4 mV for each femtofarad on the integration nodes and 1.7 mV for each on the latch nodes. The totals do not tell the whole story, since the last two attempts do not fit it, and the couplings between the nodes of a pair count as well.

## 3. Fix

Each node of a pair now has its lane beside its partner's, between two supply lanes, and every stub of the pair in a channel runs to the far lane of the two, so that both have stubs of the same length that cross the other's lane once. The integration-node lanes change places at the axis (intp crosses on metal3, intn on metal1), so that each half sees its mirror's neighbours. The offset of commit f13656a is -0.076 mV at tt, -0.051 mV at slow and -0.081 mV at fast, within the 0.44 mV of the row at every corner (`signoff run signoff/comparator.toml`). What remains is about 0.08 fF on intp and a few hundredths of a femtofarad on the latch and regeneration nodes, from the A B B A order of the pair and the single crossing of the integration lanes.

## 4. Other figures on the extraction

With betsar.toml giving the comparator its extraction, `signoff sim signoff/betsar.toml comp_offset comp_noise --corner tt -j 2` at commit f13656a (run folder /tmp/comp/tt) gave the figures of Table 2. The schematic figures are those with the wire-load estimates and the stated imbalance, from the note on the wire-load estimates. The slow and fast corners were not run.

| Figure at tt | Schematic with estimates | Extraction |
|---|---|---|
| systematic_offset_mv (comp_noise, 78 uV step) | 1.60 | -0.04 |
| comp_offset_sigma, 30 seeds (mV) | 2.647 | 2.889 |
| mean of the 30 comp_offset samples (mV) | 2.13 | 0.95 |
| comp_noise (uV) | 206.4 | 186.3 |
| comparator decision time (ns) | 7.74 | 10.72 |
| comparator input capacitance (fF) | 16.8 | 20.0 |

The latch nodes carry about 12 fF each in the extraction, against the 1.7 fF of the estimate, because their lanes reach three channels. That slows the decision by 3 ns. The integration window of the noise estimate was 8.9 ns, and the schematic's window was not rerun for comparison. The decision time has no row of its own here, and the conversion bench, which was not run, is where it counts.
