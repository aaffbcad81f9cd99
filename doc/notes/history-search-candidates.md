# Worst-history search that dropped history-sensitive inputs

## 1. Failure

The first history search ran every measured input behind one full-scale history, kept the eight worst inputs for each decision, ran those behind all 125 histories, and doubled the list while the history had moved a candidate's error by more than the gap to the next input. On a stand-in converter whose worst case was an input that reads 0.5 LSB behind the full-scale history and 0.9 LSB behind another, while the neighbours of a 0.7 LSB input that no history moves filled the list, it returned the 0.7 LSB input.

## 2. Cause

The history effect was measured on the candidates alone, which the history did not move, so nothing sent the search back for the input that it did.

## 3. Fix

model/history.py now screens every measured input behind three histories that differ in each conversion (+FS -FS +FS, 0 0 0 and -FS +FS -FS), and carries into the second step every input whose screened error plus the largest change that a history made before that decision exceeds the worst error found. The stand-in's 0.9 LSB case is found in both orders of the two inputs (tests/test_history.py). The search also calls the converter's reset() before every run, so that no run depends on the one before it.
