# Unit cell coupling to the neighbouring straps

## 1. Failure

A first draw of the array had the bottom-plate tab of every unit at its lower left. Its extraction (capacitance only) gave each unit 0.355 fF of net coupling to its own top plate in columns of type P N (a P column with the N column on its right) and 0.316 fF in columns of type N P. The 0.04 fF difference is 0.4% of a unit, and it falls on whole columns, so it would have moved the large weights by several tenths of an LSB.

## 2. Cause

The tab and the via stack sat closer to the strap of the column on the left than to the one on the right. In the P N N P column pattern each unit has one neighbour column of its own side and one of the other side, but which one is on the tab side alternates.

## 3. Fix

The unit cell is symmetric about its vertical axis: the tab, the via stack and the pad are centred below the plate, and the trunk slots are placed in pairs about the centre. Each unit now couples equally to both neighbour straps, and the dummy columns carry a topp strap so that the outer columns see the same pattern. The per-unit spread of the net coupling fell to 0.001 fF.
