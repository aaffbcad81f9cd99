# Setup time and memory of the kit's logic cells

## 1. Failure

The first whole-converter job at tt (one conversion, 1.27 us) took 730 s, of which 497 s was analysis, and 2.8 GB of memory. A plan of one job for each of nine DC inputs, several at once at each of three corners, would not fit in 24 GB nor in the CI time.

## 2. Cause

An operating-point run of the parts alone showed that the cdac takes 4 s and 450 MB to set up, and the 191 cells of sar_ctrl take 143 s and 2.3 GB. With the kit's continuous models each transistor instance carries its own model, at about 1 MB each, and the logic has most of the transistors.

## 3. Fix

The conversion bench runs two jobs of five conversions at each corner, so the setup is paid twice rather than nine times, and every code after the first also tests repeated operation. make test gives signoff four cores (-j 4), which keeps the whole-converter runs of three corners within 24 GB.
