# CI budget

## 1. Failure

The budget of a clean-clone `.ci/run` on this 8-core machine is 30 minutes of wall time, 150 CPU-minutes and 16 GB at the peak. Each run below is a clean-clone `.ci/run` with an empty HOME under /usr/bin/time -v.

| Commit | Wall time | CPU time (user + system) | Largest process | Peak memory in use |
|---|---|---|---|---|
| 2429ad9 | 31 min 45 s | 156.0 min | 3.15 GB | not sampled |
| 3620b6d | 30 min 47 s | 163.7 min | 3.15 GB | 12.96 GB, sampled every 5 s |
| 9411932 | 21 min 36 s | 113.9 min | 3.15 GB | 12.95 GB, sampled every 5 s |
| 1aa4ce0 | 25 min 46 s | 157.9 min | 3.15 GB | 13.22 GB, sampled every 5 s |
| d398c37 | 25 min 49 s | 147.2 min | 3.15 GB | 13.22 GB, sampled every 5 s |
| c0de03c | 26 min 56 s | 151.1 min | 3.15 GB | not sampled |

Every run ended with SIGNOFF PASS for the array and SIGNOFF OPEN for the converter. Commits 3620b6d and 9411932 simulate the same circuit with the same decks (the commit between them labels the netlist in the log and adds tests), and gave the same codes, currents and reference errors.

## 2. Cause

The three transistor-logic conversion jobs, one for each corner, are the longest runs (1,606 to 1,791 CPU-seconds in the second run), and the slow one sets the wall time. Each spends about 330 s before its first time step: the elapsed time less the analysis time in its ngspice log is 332 s at tt, 323 s at slow and 334 s at fast. A co-simulated job, with about 520 transistors in place of 3,663, spends 4 to 12 s there.

`perf record` on that setup put 94% of the samples in strncmp and one routine of ngspice that calls it. Stopping it three times in gdb showed it comparing device nodes (b, s, g) with the names of subcircuit-local model copies such as `xdut.xlogic.xmux2_1_6.x9:nshort_model.10`. Each instance of the kit's transistors carries its own copies of the model bins, and each device is looked up against all of them, so the setup grows with the square of the number of transistors. The analysis itself is about 133 ms a time point, against 9 ms for a co-simulated job.

## 3. Attempts

1. `set ngbehavior=hs` in the jobs' .spiceinit. ngspice then shares the models, and a transistor-logic deck cut to 5 ns took 33 to 44 s in all in place of 317 to 341 s, with 2.3 GB in place of 3.15 GB. The transient was slower: 600 ns of the same deck took 474 s of analysis against 299 s, with the same number of time points, so the whole job would be longer. Rejected. It also showed that a device with nf above 1 is modelled otherwise in that mode (design note on the finger width of multi-finger devices).
2. `.options klu` in the transistor-logic deck. The run stopped at 1 ps with "Timestep too small" at node xdut.xcomp.regp. Rejected; the jobs keep Sparse 1.3.
3. The co-simulated jobs run at niceness 5 and the array's configuration under `nice -n 5`, so that the transistor-logic jobs keep a core each. The wall time went from 31 min 45 s to 30 min 47 s, and the CPU time rose from 156.0 to 163.7 minutes, because the co-simulated jobs took 10 to 20% more CPU time each while they shared cores.

## 4. State

The run of 9411932 met the budget. Its transistor-logic jobs took 1,122 to 1,250 CPU-seconds, against 1,605 to 1,791 in the run of 3620b6d, on the same decks. That run started on a freshly booted machine with nothing else running. Whether anything ran beside the two earlier runs was not recorded, and the cause of the difference was not found. The margin is therefore small and depends on the machine's state, so the next runs record their CPU time again. The lever that remains is the number of transistor instances in the transistor-logic job, which is the synthesised logic's (262 cells, 59 of them flip-flops), or a simulator that indexes its models.

## 5. Model, logic bench and flow

Commit 1aa4ce0 added the behavioural model (its block runs in the conversion, ref_settling and sndr benches and in the msb_unit fault), the logic code bench, the OpenROAD flow, and the co-simulated jobs at reltol 1e-5 (design note on the tolerance of the whole converter). Its run took 157.9 CPU-minutes. The co-simulated jobs took 884 to 918 CPU-seconds a corner, against 558 s at reltol 1e-4 in the run of 9411932, and the model's block runs about 76 s for each command at each corner. Two attempts to cut that cost without cutting what the benches cover were made on the ends job at tt:

1. `.options klu`: the run stopped at the first time point with "Timestep too small" at vrefin#branch. Rejected.
2. reltol 3e-5 and vntol 3e-7: 139 CPU-seconds against 177 s at 1e-5, run side by side, with the same codes as at 1e-5, 3e-6 and 1e-6 for every co-simulated input at tt. Adopted, with its recorded pair.

The run of d398c37, with the co-simulated jobs at reltol 3e-5, took 147.2 CPU-minutes, 25 min 49 s and 13.22 GB, and met the budget with 2.8 CPU-minutes to spare. Its co-simulated jobs took 682 to 714 CPU-seconds a corner.

The run of c0de03c, which differs from d398c37 only in its docs and in one shared sine helper of the model benches (same sndr figures), took 151.1 CPU-minutes, 1.1 over the budget. The same benches therefore land on either side of 150 CPU-minutes from run to run, and the project row ci:budget in signoff/pending holds the miss. Three attempts are recorded above (Section 3) and two more in Section 5.

## 6. Sine agreement, wire loads and the repaired bootstrap

The review of 4d5d962 asked for a co-simulated sine job in the conversion bench, the worst history of each of D8 to D11 on transistors, bootstrap_track on the extracted array, wire loads on every schematic block, and the model's input network, all within 30 minutes and 150 CPU-minutes. The clean-clone run of 4d5d962 had taken 29.3 minutes and 163.7 CPU-minutes. Each change below was measured on a pair of runs that the design note on the tolerance of the whole converter or the bench's own comment gives.

| Change | Saving, one corner |
|---|---|
| transistor-logic job converts one input in place of two | about 350 CPU-seconds |
| co-simulated jobs with a 2 ns step limit in place of 0.5 ns | 16% of each job |
| transistor-logic job with the same limit | 8% of the job |
| powerup with a 50 ns step limit in place of 10 ns | about 110 s of 160 |
| refbuf_kick with its phases 250 ns earlier and a 0.5 ns step limit | about 40% of each kick run, four a corner |
| the model's array run with a 1 ns step limit | 16% of each array run, three a corner and three in the msb_unit fault |
| the DC jobs of the conversion bench in two jobs in place of five | about 30 CPU-seconds for each job dropped |

The additions cost more. Table 2 gives the clean-clone runs of this work, each `.ci/run` with an empty HOME under /usr/bin/time -v, memory sampled every 5 s with free.

| Commit | Wall time | CPU time | Peak memory in use | Largest process |
|---|---|---|---|---|
| 5694ef7 | 35 min 17 s | 211.7 min | 13.55 GB | 3.19 GB |
| 41ad982 | 30 min 33 s | 182.8 min | 15.28 GB | 3.19 GB |

The run of 5694ef7 also failed model_agreement at slow (Section 5 of the design note on the input network of the model). In the run of 41ad982, which was green, the conversion bench took 2,400 to 2,530 CPU-seconds a corner (transistor-logic job 886 to 982 s, ten DC conversions 521 to 552 s, eight DC conversions 375 to 388 s, sine job 429 to 460 s, model block runs about 110 s), ref_settling about 500 s, bootstrap_track about 160 s and powerup about 100 s. The same co-simulated job took 277 s alone at tt and 439 s in CI, so about a third of the CPU time of a CI run is the cost of running 12 to 15 ngspice processes on 8 cores. The budget is missed by 32.8 CPU-minutes and 33 s of wall time, and ci:budget stays in signoff/pending. What remains to cut is coverage (DC inputs, the sine job or the reference histories), which is not done.

## 7. Runs at once

In the run of 41ad982 the converter's configuration ran five benches at once, each conversion bench three jobs and its model's block runs, and the array's configuration two more benches: up to about 16 ngspice runs on 8 cores. A co-simulated job there took 388 to 552 CPU-seconds against 277 s for the same job alone at tt.

To measure what the crowding costs, the near_far job of that run at tt, cut to its first two conversions (2.267 us), ran as 1, 8 and 14 copies at once, each copy in its own folder with one thread (a shell loop of `ngspice -b` under /usr/bin/time, on 24 December 2026, with nothing else running):

| Copies at once | Mean CPU time of a copy | Mean wall time of a copy |
|---|---|---|
| 1 | 84.1 s | 84.3 s |
| 8 | 91.7 s | 91.9 s |
| 14 | 109.1 s | 189.0 s |

So a run takes 9% more CPU time with eight at once and 30% more with fourteen. The conversion bench now runs two jobs at a time in place of three (the transistor-logic job beside one co-simulated job, the other three after each other), so that the converter's five benches at once keep to about eight ngspice runs. No bench, input or tolerance changed.

| Commit | Wall time | CPU time | Peak memory in use | Largest process |
|---|---|---|---|---|
| 00298f9 | 28 min 48 s | 169.3 min | 13.77 GB | 3.19 GB |

The run of 00298f9 gave the same figures and codes as that of 41ad982. Magic runs of other worktrees shared the machine during it, with no ngspice run beside it. The co-simulated jobs took 325 to 462 CPU-seconds against 375 to 552, and the conversion bench at tt took 1,311 s of wall time against 1,326 s, because the transistor-logic job sets it either way. The transistor-logic jobs did not gain (867 to 997 CPU-seconds against 886 to 982). The wall time now meets its 30 minutes, and the CPU time misses 150 CPU-minutes by 19.3. The transistor-logic jobs (2,759 CPU-seconds, about 1,000 of them the setup of Section 2) and the model's block runs, repeated in the conversion, ref_settling and sndr benches and the msb_unit fault at every corner (about 1,100 CPU-seconds), are the largest parts left.

## 8. Drawn comparator and redrawn array

| Commit | Wall time | CPU time | Peak memory in use | Largest process |
|---|---|---|---|---|
| 75cf5cb | 27 min 02 s | 160.6 min | 13.63 GB | 3.19 GB |
| a1341bc | 32 min 22 s | 191.5 min | 13.63 GB | 3.19 GB |

The run of 75cf5cb adds the drawn comparator and its configuration, and the array redrawn with trunks that end at their last unit. Nothing else ran on the machine during it. The co-simulated jobs took 314 to 434 CPU-seconds and the transistor-logic jobs 831 to 961. The redrawn array carries less wiring (3.31 and 3.42 pF of bottom-plate wiring against 3.81 and 3.91 pF) and every job of the run was faster than in the run of 00298f9, but a run of the same decks on the first drawing with nothing beside it was not made, so the share of the drawing in the saving is not known. The CPU time misses 150 CPU-minutes by 10.6, and ci:budget stays in signoff/pending.

The run of a1341bc, with a copy of the shared documents beside the clone so that the lock check ran, gave the same figures as that of 75cf5cb. It differs only in how the offset benches and the Magic scripts share their common parts, and the extractions are the same. Nothing else ran on the machine. Every job took 15 to 30% more CPU time on the same decks (transistor-logic jobs 977 to 1,112 CPU-seconds against 831 to 961), so the run took 191.5 CPU-minutes and 32.4 minutes. As in Section 4, the cause of such a spread between runs of the same decks was not found.
