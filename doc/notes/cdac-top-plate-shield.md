# Decision 1 weight moved by a driver gate beside the N top plate

## 1. Failure

On the first drawn array, cdac_weights gave decision 1 a weight error of +0.118, +0.087 and +0.161 LSB at tt, slow and fast, while every other decision stayed within 0.016 LSB. That error alone set the row's figure (0.074, 0.055 and 0.098 LSB). Trunks that end at their last unit and top-plate routes of equal length left it where it was: a scratch copy of the redrawn script without the grounded columns below gave +0.118 LSB at tt (inl_lsb 0.073).

## 2. Cause

The N top plate leaves the array on a metal1 column in its top-plate slice at the left end of the driver strip. The first slice to its right drives bp_d1a, and its pull-up and pull-down gate columns (xg1[3]_gp and xg1[3]_gn) ran 0.57 um from that column. The extraction put 0.555 and 0.125 fF between them and topn. These gates swing the full supply in the opposite sense to the bottom plate that they drive, so each edge of decision 1 put a step on topn that no unit accounts for. The P top plate had static neighbours only (vgt and rst_n).

## 3. Fix

Each top-plate slice now carries a grounded metal1 column (vss, at the R2 position) between the top plate's column and the next slice, from below the hold switch up to the via stack. The coupling from topn to xg1[3]_gp fell to 0.008 fF, and both top plates now see the same neighbours (2.095 fF to vref, 0.15 fF to vgt). Decision 1's weight error became -0.016, -0.013 and -0.019 LSB, and cdac_weights gave 0.0215, 0.0178 and 0.0260 LSB at tt, slow and fast (`signoff run -j 2 signoff/cdac.toml`, commit f5aebb8).
