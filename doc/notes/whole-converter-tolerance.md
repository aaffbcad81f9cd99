# Tolerance of the whole converter

## 1. Failure

At reltol 1e-3 the -0.40 V input converted to 283 at tt and to 284 at reltol 1e-4 (ideal centre 283.94), on the same netlists, and reltol 1e-3 allows about 0.9 mV on the 0.9 V vref node, more than the 0.88 mV of the ref_settling row. The DC jobs had run at reltol 1e-3, so part of the printed DC error was the simulator's.

## 2. Cause

The converter's code is a chain of comparator decisions on residues of a fraction of an LSB, and ref_settling reads vref to a small fraction of an LSB. Both are below the error that a loose relative tolerance lets through.

## 3. Fix

Every whole-converter job now runs at reltol 1e-4, vntol 1e-6 V, abstol 1e-12 A, trtol 7, a step limit of 0.5 ns and the gear method. The run ten times tighter in reltol and vntol (1e-5 and 1e-7 V, all else equal) gave the same code for every DC input at tt and moved every other figure by less than a hundredth of its limit.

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
