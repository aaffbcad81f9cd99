# Transistor sine record

## 1. Record

`make sine CORNER=NAME` runs benches/sine.py through benches/sine.toml at one corner. The whole converter converts 132 samples of a 492.424 kHz sine (65 cycles in 132 samples, so every sample falls on its own phase) at 0.8497 V peak differential (-0.5 dBFS) through the bench's 500 ohm sources, at 1 MS/s. The record is split into six co-simulated jobs of 22 conversions, at most three at once, each from an operating point with the logic in reset. The model converts the same six jobs from its own reset state, with nominal matching and no noise, on the source voltage and slope at every fall of phi_top that the jobs printed. Both records go through the same four-parameter sine fit (model/sinefit.py), and every sample is written to record.csv in the run folder.

## 2. Results

Table 1 gives both records at tt and fast, from `make sine CORNER=tt` and `make sine CORNER=fast` on commit 3eb9c1c (runs build/sine/tt and build/sine/fast). The delay is how long before the fall of phi_top the fitted sine of the codes stood where the source stands at that instant.

| Corner | Record | SINAD (dB) | ENOB | Residual (LSB rms) | Delay (ns) |
|---|---|---|---|---|---|
| tt | transistors | 61.29 | 9.888 | 0.295 | 7.153 |
| tt | model | 61.52 | 9.927 | 0.287 | 7.110 |
| fast | transistors | 61.71 | 9.959 | 0.280 | 6.220 |
| fast | model | 61.54 | 9.930 | 0.286 | 6.247 |

At tt 14 of the 132 model codes differ from the transistor codes and at fast 4, each by 1 LSB. An ideal quantiser gives 61.46 dB for this sine, and 132 samples hold its estimate to about 0.5 dB either way, so both records are at the quantisation floor at both corners.

Table 2 gives the CPU time of the jobs.

| Corner | CPU of each job (s) | CPU of the jobs (s) | Block runs of the model (s) |
|---|---|---|---|
| tt | 1011, 971, 990, 1078, 1099, 1117 | 6266 | 68.3 array, 31.6 kick, 1.8 comparator |
| fast | 839, 839, 850, 850, 854, 883 | 5113 | 65.9 array, 30.7 kick, 1.8 comparator |

Each run took about 35 minutes of wall time with three jobs at once, beside the runs of another worktree on the same machine.

## 3. Remaining difference

At fast the transistors carry less error than the model, so nothing was added to the model. At tt they carry 0.068 LSB rms more (0.295 against 0.287 LSB), 0.23 dB of SINAD. A least-squares fit of the code difference (transistor less model) on the input x and slope y, both normalised to their peaks, gives -0.164 x - 0.109 x y LSB at tt and -0.044 x + 0.025 x y LSB at fast. The x term is a 0.035% smaller amplitude of the transistor record. The x y term is a lag that changes with the input level, about 0.07 ns over the full scale. Both are below the scatter that 132 samples resolve, about 0.04 LSB on each harmonic, so no mechanism was put into the model for them, and the 0.23 dB at tt stands as the gap between the model's SNDR and the transistors'. The record was not run at slow.

## 4. SNDR row

The sndr bench converts its 4096 samples with the slope of each, so it carries the input network's lag and aperture as the conversion bench does. A constant delay only shifts the phase of a sine, and the network's dependence on level is small, so the row moved by less than 0.1 dB. Table 3 gives `signoff sim signoff/betsar.toml sndr --corner tt,slow,fast -j 1` on commit 5aa8ded, before the input network (run build/run_sndr_before), and on commit 3eb9c1c (run build/run_sndr_after).

| Corner | sndr_db before | sndr_db after | sfdr_db after | enob after |
|---|---|---|---|---|
| tt | 60.361 | 60.382 | 83.159 | 9.7378 |
| slow | 60.642 | 60.706 | 83.653 | 9.7916 |
| fast | 59.670 | 59.616 | 79.174 | 9.6106 |

The 0.23 dB by which the transistors' sine record fell short of the model's at tt is not in these figures.
