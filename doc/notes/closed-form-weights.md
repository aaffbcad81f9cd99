# Closed-form weights against the weights in use

## 1. Method

model/closed_form.py sizes the eleven weights from the start-pattern kick and tau_ref with the effective-reference model of "Behavioral Model for High-Speed SAR ADCs With On-Chip References", Section III: the droop that each step leaves on the decap, its single-pole recovery with tau_ref, and the worst residue that it leaves before each later decision. A decision with redundancy q must cover that residue plus 3 sigma of comparator noise with q/2 LSB. The last decisions whose reference error is within the 0.5 LSB of the ref_settling row get none, and the rest of the redundancy goes to the decision of smallest margin.

## 2. Result

Table 1 gives the sizing at the slow corner, from `python3 model/closed_form.py --kick-mv 72.5 --tau-ns 36.4 --noise-lsb 0.098`. The kick and decay time are those of `signoff sim signoff/betsar.toml refbuf_kick comp_noise --corner slow --out build/runs/kick_noise_slow` on the extracted array, and the noise is its 164 uV referred to the input through the model's top-plate attenuation of 0.95. r is the worst residue error before the decision and the margin is q/2 - r - 3 sigma, both in LSB.

| Decision | W in use | q | r | Margin | W derived | q | r | Margin |
|---|---|---|---|---|---|---|---|---|
| D1 | 456 | 112 | 0.00 | +55.71 | 508 | 8 | 0.00 | +3.71 |
| D2 | 252 | 64 | 2.66 | +29.05 | 250 | 16 | 3.03 | +4.68 |
| D3 | 140 | 36 | 4.26 | +13.44 | 124 | 18 | 4.70 | +4.01 |
| D4 | 80 | 16 | 3.90 | +3.81 | 64 | 14 | 3.84 | +2.87 |
| D5 | 44 | 8 | 2.85 | +0.85 | 34 | 10 | 2.48 | +2.22 |
| D6 | 24 | 4 | 1.81 | -0.11 | 18 | 8 | 1.47 | +2.24 |
| D7 | 12 | 4 | 1.07 | +0.64 | 10 | 6 | 0.83 | +1.88 |
| D8 to D11 | 8 4 2 1 | 0 | 0.57 to 0.10 | | 8 4 2 1 | 0 | 0.47 to 0.10 | |

The weights in use leave D6 no margin and put 56 LSB of unused tolerance on D1, where the residue is zero because no step has been taken. The derived weights move it to D2 to D7. With the weights in use the closed form leaves 0.58 LSB on vref before D8, and 0.47 LSB with the derived ones. With tau_ref at its 40 ns limit and the noise at the 450 uV limit of the comp_noise row, no set of eleven weights covers the closed form's residues (1410 of 1024 units of redundancy needed).

## 3. Caveat

The single-pole recovery of the closed form is an envelope of the buffer's two-pole recovery, which overshoots. The model with the fitted poles reads 0.45 LSB before D8 at slow for its worst history and the transistors 0.35 LSB (design note on the reference error behind the model's worst history), so the closed form is the most pessimistic of the three. The weights in use stay as they are, in model/code_sum.py and the logic.
