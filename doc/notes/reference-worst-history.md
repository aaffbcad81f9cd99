# Reference error behind the model's worst history

## 1. Result

ref_settling now applies the history that the model finds worst at the corner (model/history.py) instead of the fixed history of full-scale jumps then -0.400 V. The model's worst input leaves vref more than twice as far from its DC value before D8 as the fixed history did on the transistors at tt (0.105 LSB on the schematic array, design note on the reference error against a recovering vref). The row still holds at every corner.

Table 1 gives one run at each corner, `signoff sim signoff/betsar.toml ref_settling --corner NAME --out build/runs/ref_settling_NAME`, on the schematic netlists with the extracted cdac, logic co-simulated, at reltol 1e-4. The model's figure is for the same history, at nominal matching with its noise off.

| Corner | History, then measured input (V) | Last code | D8 transistors (LSB) | D8 model (LSB) | ref_error_lsb | CPU of the job (s) |
|---|---|---|---|---|---|---|
| tt | -0.899 -0.899 -0.899, then +0.83392 | 986 | +0.346 | +0.471 | 0.346 | 112 |
| slow | -0.898 0 -0.898, then -0.75590 | 81 | +0.350 | +0.446 | 0.350 | 144 |
| fast | -0.450 -0.450 0, then +0.87609 | 1010 | +0.339 | +0.507 | 0.339 | 156 |

D8 is the worst of D8 to D11 at every corner. Every error is positive, on the overshoot of the buffer's recovery, and the model reads 0.10 to 0.17 LSB more than the transistors.

## 2. History

No history of the grid moved the model's error by more than 1e-10 LSB, so every history tied and the runs above took the one that the search met first. The search now breaks such ties towards the largest steps between inputs: at tt it picks -0.899 +0.899 -0.899, then the same +0.83392 V, with the same model figures. That history was not run on the transistors, where the history moved the error by less than 0.001 LSB in the earlier runs.

## 3. Cost

The model's block runs and search add 92 s of CPU time to the bench at tt, 105 s at slow and 117 s at fast, less than its one whole-converter job at each corner. The search converts 65,700 to 84,200 times, which took 18 to 22 s at tt.
