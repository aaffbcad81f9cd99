# Agreement of the two logic forms

## 1. Run

The conversion bench runs its transistor-logic job, in which sar_ctrl is the kit's 262 cells as transistors, and a co-simulated twin on the same inputs in the same order, both from an operating point with the logic in reset. In the twin the Yosys gate netlist runs in Icarus with the kit's functional cell models, behind threshold bridges at vdd/2 and edge bridges with the driving cell's series resistance (7.4 kOhm for the flip-flops and 11.2 kOhm for and2_0 at tt, from the kit's Liberty). Both jobs ran at reltol 1e-4, vntol 1e-6 V, trtol 7 and a 0.5 ns step limit on the schematic netlists, with `signoff sim signoff/betsar.toml conversion --corner NAME`.

## 2. Result

Table 1 gives the codes. The two forms gave the same code on every input at every corner, including +0.7867 V at the slow corner, which both converted to 960, one code above the ideal 959.04. An earlier pair of jobs at tt on +0.40 V and -0.40 V also agreed (739 and 284 in both forms).

| Corner | Input (V) | Transistor logic | Co-simulated logic | CPU, transistor job (s) | CPU, twin (s) |
|---|---|---|---|---|---|
| tt | +0.7867, -0.4000 | 959, 284 | 959, 284 | 1261 | 44 |
| slow | +0.7867, -0.4000 | 960, 284 | 960, 284 | 1362 | 38 |
| fast | +0.7867, -0.4000 | 959, 284 | 959, 284 | 1445 | 56 |

The transistor-logic job took 3.07 GB at its peak and the twin 0.53 GB. The same tt pair agreed at reltol 1e-5 as well (design note on the tolerance of the whole converter). The co-simulated flip-flops switch about 2 ns after their clock edge, against 0.31 to 0.39 ns for dfrtn_1 in the kit's Liberty at tt, because the functional models carry a unit delay of 1 ns. Every decision still has more than 28 ns to settle, and no code moved.
