# Tolerance of the whole converter

## 1. Failure

At reltol 1e-3 the -0.40 V input converted to 283 at tt and to 284 at reltol 1e-4 (ideal centre 283.94), on the same netlists, and reltol 1e-3 allows about 0.9 mV on the 0.9 V vref node, more than the 0.88 mV of the ref_settling row. The DC jobs had run at reltol 1e-3, so part of the printed DC error was the simulator's.

## 2. Cause

The converter's code is a chain of comparator decisions on residues of a fraction of an LSB, and ref_settling reads vref to a small fraction of an LSB. Both are below the error that a loose relative tolerance lets through.

## 3. Fix

Every whole-converter job then ran at reltol 1e-4, vntol 1e-6 V, abstol 1e-12 A, trtol 7, a step limit of 0.5 ns and the gear method. The co-simulated jobs later moved to reltol 3e-5 and vntol 3e-7 (Sections 4 and 5). The run ten times tighter in reltol and vntol (1e-5 and 1e-7 V, all else equal) gave the same code for every DC input at tt and moved every other figure by less than a hundredth of its limit.

The two runs were made on the schematic netlists at tt, with these commands:

```
BETSAR_JOBS=1 signoff sim signoff/betsar.toml conversion --corner tt --out build/tol/normal
BETSAR_JOBS=2 BETSAR_TIGHTER=10 signoff sim signoff/betsar.toml conversion --corner tt --out build/tol/tight
signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_normal
BETSAR_TIGHTER=10 signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_tight
```

Table 1 gives every code. Each input's conversion is listed with the job that made it (T for the transistor-logic job, C for co-simulated logic).

| Input (V) | Job | Code, reltol 1e-4 | Code, reltol 1e-5 | Error (LSB) |
|---|---|---|---|---|
| +0.7867 | T transistor | 959 | 959 | -0.04 |
| -0.4000 | T transistor | 284 | 284 | +0.06 |
| +0.7867 | C transistor_twin | 959 | 959 | -0.04 |
| -0.4000 | C transistor_twin | 284 | 284 | +0.06 |
| +0.8990 | C ends | 1023 | 1023 | +0.07 |
| -0.8990 | C ends | 0 | 0 | -0.07 |
| +0.7400 | C ends | 933 | 933 | +0.52 |
| -0.7867 | C ends | 64 | 64 | +0.04 |
| -0.7400 | C inner | 90 | 90 | -0.52 |
| +0.0009 | C inner | 512 | 512 | -0.01 |
| +0.4000 | C inner | 739 | 739 | -0.06 |
| -0.8500 | C inner | 28 | 28 | +0.06 |
| -0.7444 | C near | 88 | 88 | -0.02 |
| +0.8851 | C near | 1015 | 1015 | -0.02 |
| -0.1000 | C near | 455 | 455 | +0.39 |
| +0.6000 | C near | 853 | 853 | +0.17 |
| +0.7444 | C far | 935 | 935 | +0.02 |
| -0.8851 | C far | 8 | 8 | +0.02 |
| +0.1000 | C far | 568 | 568 | -0.39 |
| -0.6000 | C far | 170 | 170 | -0.17 |

Table 2 gives the other figures. A tenth of the limit is 50 uA for idd_ua and 0.05 LSB for each reference error.

| Figure | reltol 1e-4 | reltol 1e-5 | Change | Limit |
|---|---|---|---|---|
| dc_error_lsb | 0.5222 | 0.5222 | 0 | 2 |
| idd_ua | 298.60 | 298.58 | 0.02 | 500 |
| ref_error_d8_lsb | +0.1052 | +0.1055 | 0.0003 | 0.5 |
| ref_error_d9_lsb | +0.0510 | +0.0509 | 0.0001 | 0.5 |
| ref_error_d10_lsb | +0.0533 | +0.0532 | 0.0001 | 0.5 |
| ref_error_d11_lsb | +0.0331 | +0.0332 | 0.0001 | 0.5 |
| vref DC value (V) | 0.899415 | 0.899415 | 0 | |

Table 3 gives the CPU time of each ngspice job, read from the rusage of the process, and the whole command from /usr/bin/time. The peak memory of a transistor-logic job is 3.07 GB and of a co-simulated job 0.53 GB at both tolerances.

| Job | Conversions | CPU at reltol 1e-4 (s) | CPU at reltol 1e-5 (s) |
|---|---|---|---|
| transistor (transistor logic) | 2 | 1261 | 2147 |
| transistor_twin | 2 | 44 | 71 |
| ends | 4 | 75 | 130 |
| inner | 4 | 80 | 128 |
| near | 4 | 84 | 136 |
| far | 4 | 82 | 140 |
| conversion bench, whole command | 20 | 1635 | 2762 |
| ref_settling (co-simulated) | 4 | 79 | 124 |

The ±0.74 V inputs sit 0.02 LSB from an ideal code transition and still gave the same codes at both tolerances.

## 4. Extracted array

The pair was repeated at tt once the extracted array had replaced the schematic one. Commits 3620b6d to 9411932 simulate the same circuit. The figures at reltol 1e-4 are from the clean-clone CI run of commit 9411932, and the runs ten and a hundred times tighter were made on a clean clone of that commit with these commands:

```
BETSAR_JOBS=2 BETSAR_TIGHTER=10 signoff sim signoff/betsar.toml conversion --corner tt --out build/tol/tight
BETSAR_TIGHTER=10 signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_tight
BETSAR_TIGHTER=100 signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_1e6
```

The co-simulated jobs at reltol 1e-6 and vntol 1e-8 are the decks of build/tol/tight with their .options line edited and run by hand with ngspice. Table 4 gives every code.

| Input (V) | Job | Code, reltol 1e-4 | Code, reltol 1e-5 | Code, reltol 1e-6 |
|---|---|---|---|---|
| +0.7867 | T transistor | 959 | 959 | not run |
| -0.4000 | T transistor | 284 | 284 | not run |
| +0.7867 | C transistor_twin | 959 | 959 | 959 |
| -0.4000 | C transistor_twin | 284 | 284 | 284 |
| +0.8990 | C ends | 1023 | 1023 | 1023 |
| -0.8990 | C ends | 0 | 0 | 0 |
| +0.7400 | C ends | 932 | 933 | 933 |
| -0.7867 | C ends | 64 | 64 | 64 |
| -0.7400 | C inner | 90 | 90 | 90 |
| +0.0009 | C inner | 512 | 512 | 512 |
| +0.4000 | C inner | 739 | 739 | 739 |
| -0.8500 | C inner | 28 | 28 | 28 |
| -0.7444 | C near | 88 | 88 | 88 |
| +0.8851 | C near | 1015 | 1015 | 1015 |
| -0.1000 | C near | 455 | 455 | 455 |
| +0.6000 | C near | 853 | 853 | 853 |
| +0.7444 | C far | 935 | 935 | 935 |
| -0.8851 | C far | 8 | 8 | 8 |
| +0.1000 | C far | 568 | 568 | 568 |
| -0.6000 | C far | 170 | 170 | 170 |

The +0.74 V input converted to 932 at reltol 1e-4 and to 933 at 1e-5 and 1e-6. Its ideal code centre is 932.48, so it lies 0.02 LSB (35 uV) from a transition, and at reltol 1e-4 the co-simulated job no longer met the rule. The DC error did not move, because the -0.74 V input sets it at -0.52 LSB at every tolerance. The co-simulated jobs, in the conversion and the ref_settling benches, then ran at reltol 1e-5 and vntol 1e-7, where the run ten times tighter gave the same codes, and later at 3e-5 (Section 5). The transistor-logic job stays at reltol 1e-4, where its run ten times tighter gave the same codes and supply current, because at 1e-5 it took 2,183 CPU-seconds against 1,189.

Table 5 gives the other figures, each against the run ten times tighter at its job's tolerance.

| Figure | Job's tolerance | Ten times tighter | Change | Limit |
|---|---|---|---|---|
| idd_ua (transistor logic, reltol 1e-4) | 289.47 | 289.45 | 0.02 | 500 |
| ref_error_d8_lsb (reltol 1e-5) | +0.3062 | +0.3088 | 0.0026 | 0.5 |
| ref_error_d9_lsb (reltol 1e-5) | +0.1157 | +0.1174 | 0.0017 | 0.5 |
| ref_error_d10_lsb (reltol 1e-5) | +0.1513 | +0.1537 | 0.0024 | 0.5 |
| ref_error_d11_lsb (reltol 1e-5) | +0.0642 | +0.0653 | 0.0011 | 0.5 |
| vref DC value (V) | 0.899591 | 0.899591 | | |

Every change is below a tenth of its limit (50 uA for idd_ua, 0.05 LSB for each reference error). At reltol 1e-4 the ref_settling errors were +0.3116, +0.1178, +0.1525 and +0.0613 LSB (CI run of 9411932), within 0.006 LSB of those at 1e-5. The ref_settling job took 125 CPU-seconds at reltol 1e-4 in the CI run of 9411932, and 406 s at 1e-6. The CPU times of the tighter runs were read while other simulations shared the machine, so they only bound the cost. The conversion bench at reltol 1e-5 (build/tol/tight) took 51.4 CPU-minutes in all, 2,183 s of them in the transistor-logic job, and the co-simulated jobs at 1e-6 took 192 to 439 s each.

## 5. Co-simulated jobs at reltol 3e-5

At reltol 1e-5 the co-simulated jobs took about 900 CPU-seconds a corner against 558 s at 1e-4, and the clean-clone CI run of commit 1aa4ce0 took 157.9 CPU-minutes, over the budget of 150 (design note on the CI budget). At reltol 3e-5 and vntol 3e-7 the ends job at tt took 139 CPU-seconds against 177 s at 1e-5, run side by side. The co-simulated jobs now run at 3e-5. The pair at tt was made on the extracted array with the decks of that CI run, their .options line edited and run by hand with ngspice (folders /tmp/att), and with these commands for ref_settling on commit 1aa4ce0 with the new tolerance:

```
signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_3e5
BETSAR_TIGHTER=10 signoff sim signoff/betsar.toml ref_settling --corner tt --out build/tol/ref_3e6
```

Table 6 gives the codes of the co-simulated jobs. Every code is the same at reltol 3e-5, 3e-6, 1e-5 and 1e-6, and +0.74 V converts to 933 at each.

| Job | Inputs (V) | Codes, reltol 3e-5 | Codes, reltol 3e-6 | CPU at 3e-5 and 3e-6 (s) |
|---|---|---|---|---|
| transistor_twin | +0.7867, -0.4000 | 959, 284 | 959, 284 | 75, 125 |
| ends | +0.8990, -0.8990, +0.7400, -0.7867 | 1023, 0, 933, 64 | 1023, 0, 933, 64 | 139, 236 |
| inner | -0.7400, +0.0009, +0.4000, -0.8500 | 90, 512, 739, 28 | 90, 512, 739, 28 | 143, 239 |
| near | -0.7444, +0.8851, -0.1000, +0.6000 | 88, 1015, 455, 853 | 88, 1015, 455, 853 | 141, 240 |
| far | +0.7444, -0.8851, +0.1000, -0.6000 | 935, 8, 568, 170 | 935, 8, 568, 170 | 141, 237 |

Table 7 gives ref_settling on the model's worst history at tt (-0.899, +0.899 and -0.899 V, then +0.834 V). Each change is below a tenth of the 0.5 LSB limit.

| Figure | reltol 3e-5 | reltol 3e-6 | Change | Limit |
|---|---|---|---|---|
| ref_error_d8_lsb | +0.3437 | +0.3446 | 0.0009 | 0.5 |
| ref_error_d9_lsb | +0.1322 | +0.1233 | 0.0089 | 0.5 |
| ref_error_d10_lsb | +0.1732 | +0.1740 | 0.0008 | 0.5 |
| ref_error_d11_lsb | +0.0680 | +0.0692 | 0.0012 | 0.5 |
| vref DC value (V) | 0.899591 | 0.899591 | 0 | |

The ref_settling job took 141 CPU-seconds at 3e-5 and 238 s at 3e-6. The runs shared the machine with each other, so their CPU times only bound the cost. `.options klu` was tried on the ends job at 1e-5 as well, and stopped at the first time point with "Timestep too small" at vrefin#branch, as it had on the transistor-logic job.

## 6. Step limit of 2 ns and the sine job

The co-simulated jobs then took a step limit of 2 ns in place of 0.5 ns. One co-simulated job of six conversions (-0.899, +0.899 and -0.899 V, +0.819, +0.787 and -0.400 V) was run at tt on the netlists of commit 9912b85 with both step limits, each at reltol 3e-5 and at 3e-6, by a script around benches/harness.py in build/cost. Every code was the same in all four runs (0, 1023, 0, 978, 959, 284). Table 8 gives vref before D8 and D11 of the last three conversions against its DC value. The largest change against the run at 0.5 ns and 3e-6 is 0.018 LSB, below a tenth of the 0.5 LSB limit. The job took 278 CPU-seconds at 0.5 ns and 235 s at 2 ns.

| Figure (LSB) | 0.5 ns, 3e-5 | 2 ns, 3e-5 | 0.5 ns, 3e-6 | 2 ns, 3e-6 |
|---|---|---|---|---|
| conversion 4, before D8 | +0.3431 | +0.3517 | +0.3438 | +0.3612 |
| conversion 4, before D11 | +0.0764 | +0.0767 | +0.0788 | +0.0781 |
| conversion 5, before D8 | +0.1625 | +0.1742 | +0.1603 | +0.1691 |
| conversion 5, before D11 | +0.0607 | +0.0616 | +0.0626 | +0.0620 |
| conversion 6, before D8 | +0.3121 | +0.3104 | +0.3093 | +0.3126 |
| conversion 6, before D11 | +0.0608 | +0.0657 | +0.0642 | +0.0633 |

The sine job of the conversion bench (eight conversions of 464.3 kHz at -0.5 dBFS) was run at tt on the netlists of the conversion bench's run build/run_main_conv2 (commit 1ab13a3), at the tolerance of the co-simulated jobs and at reltol 1e-5, 3e-6 and 1e-6, by /tmp scripts around benches/harness.py. Table 9 gives the codes beside the model's.

| Conversion | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| reltol 3e-5 | 507 | 626 | 297 | 818 | 131 | 951 | 40 | 996 |
| reltol 1e-5 | 507 | 625 | 297 | 818 | 131 | 950 | 40 | 996 |
| reltol 3e-6 | 507 | 626 | 297 | 818 | 131 | 950 | 40 | 996 |
| reltol 1e-6 | 507 | 626 | 298 | 818 | 131 | 950 | 40 | 996 |
| model | 506 | 626 | 297 | 818 | 131 | 951 | 40 | 996 |

The DC codes follow the rule, and the sine codes do not. Conversions 2, 3 and 6 sit on slopes of 1.1 to 2.4 V/us, where one LSB is 0.7 to 1.6 ns of sampling instant, and each moved by one code between two of the tolerances, with no tolerance down to 1e-6 at which they stopped moving. A sample on the steep part of a sine is therefore resolved by the simulator only to one code, and the figure that the sine job feeds, model_code_error_lsb, is 1 at every one of the four tolerances against its limit of 1. The job took 277, 440, 555 and 819 CPU-seconds at 3e-5, 1e-5, 3e-6 and 1e-6.

The transistor-logic job then took the 2 ns step limit too. Its one input (+0.7867 V) was converted at tt on the netlists of the clean-clone CI run of commit 5694ef7 by a script around benches/harness.py (build/tjob), at 0.5 ns and at 2 ns with reltol 1e-4, and at 2 ns with reltol 1e-5. Every run gave code 960. The supply current was 293.32, 293.52 and 293.37 uA, a change of 0.2 uA against a tenth of the limit of 50 uA. The job took 961, 882 and 1,470 CPU-seconds, with other runs on the machine.
