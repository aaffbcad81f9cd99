# Bootstrap bench on the real load

## 1. Failure

bootstrap_track loaded each bootstrap cell with one nfet_01v8 of W = 40 um and a 5 pF MIM plate. In the converter the P and N cells drive the bottom-plate switches of their side of the extracted array, 20 switches of 10.3 um in all, and the third cell drives the two top-plate reset switches (2 um each) with its input on vref. The boost, droop and stress figures therefore belonged to a gate load about four times the real one, and the reset driver was not simulated at all.

## 2. Cause

The bench predated the drawn array and was not moved onto it.

## 3. Fix

The bench now holds the top level around the cell as the converter has it: bias and refbuf make vref, the three cells xbootp, xbootn and xboott drive vgp, vgn and vgt of the cdac cell, which is the extracted array in every signoff deck, and the comparator loads the top plates. phi_s and phi_top each come from a copy of the dfrtn_1 output stage. The array drivers follow a converter that resolves every sample: the start pattern 10 ns after tracking, the pattern of the sample just taken one clock period after drv_en rises, so every tracking phase starts from a full-scale reversal with the top plates near vref. The top-level routes not yet drawn carry metal2 estimates (0.081 fF/um from the kit's Magic technology file), 200 um on phi_s, 150 um on phi_top and 50 um on each gate line.

The measure judges all three cells. boost_v is the lowest boost of any cell in any phase, boost_droop_pct the largest droop, track_error_mv the largest error of the D1 a halves of either side, and the stress covers the 40 devices of each cell (120 in all).

With 10 ps steps the bench would take about 30 minutes a corner on the array, so it runs gear at reltol 1e-4 and trtol 1 with a 0.5 ns step limit. Over the first 1.4 us at fast (ngspice on the deck that `signoff sim` wrote on commit 43f264e) the stress of every device agreed within 0.4 mV with a run held to 10 ps steps, which took 694 s against 38 s. A full run takes 1.5 to 2 minutes a corner.
