# First moments of the switched pairs in the CDAC

## 1. Failure

layout/cdac.tcl now sums the first moment of every switched pair about the array's centre (P b with N a, P a with N b) and of each decision on each side, from the units that it draws, and stops when one is off. Two findings came out of the first runs.

- The pairs of decisions 2, 3, 5, 7 and 9, whose halves hold an odd number of units, are one pitch off in x (first moment of 4.4 um, centroid 0.035 um off for decision 2 and 2.2 um off for decision 9). The even decisions and every decision on each side are exact.
- The planted msb_unit fault left the 2 x 2 unit sites at the lower left corner empty. Against the redrawn script the check stopped it: bp_d1b + bn_d1a had a first moment of (132.0, 132.0) um, a centroid 0.58 um off in x and in y, and so did each side's decision 1.

## 2. Cause

A P site's point mirror is a P site, because the columns run P N N P. An odd half has one unit whose mirror belongs to the other half of the same decision, and N draws the same unit in the neighbouring column. The pair therefore keeps the column step between P and N as its moment. For the single-unit halves of decision 9 no placement can do better: the N a unit would have to sit on the mirror of the P b unit, which is a P site.

The old fault removed a unit of each half from the same corner, two P units in one column and two N units in the next, so nothing on the far side of the centre balanced them.

## 3. Fix

The tolerance is one pitch of first moment in x and in y for every pair and every side, the least that decision 9 can reach. For decision 1 that holds the centroid within 0.019 um. Moments are summed in half pitches as integers, so the comparison is exact. A swap that keeps the counts, one unit of bp_d1a exchanged with one of bp_d2a two columns away (entries {d1a d2a 1} and {d2a d1a 1}), passes LVS and is stopped by the check with a first moment of (-4.4, -8.8) um on bp_d1b + bn_d1a. A swap of two units of different halves one site apart still passes, and moves the pair's weight by the gradient across one site only.

The fault now leaves out the two leftmost sites of the bottom row (bp_d1a, bn_d1a) and the two rightmost sites of the row below the top (bp_d1b, bn_d1b). Each pair of decision 1 then sits exactly at the tolerance in x and in y, each side in y, and the patched script draws. Its schematic drops the same four units, so LVS matches and the array is extracted (checked on a patched copy). The fault is meant for the sndr row, not for this check.
