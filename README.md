# betsar

betsar is a 10-bit, 1 MS/s differential successive-approximation ADC for the
telemetry channel of a power-management chip on SKY130 (sky130A, 1.8 V
devices). It runs its capacitive DAC from its own reference buffer and on-chip
decap instead of a reference pin, and tolerates the code-dependent reference
kick with an 11-cycle redundant CDAC. Its main figure is 56 dB SNDR held from
1.62 to 1.98 V and from -40 to 125 C.

```
 vinp ──[bootstrap p]──► bottom plates P ┐                 ┌─► comparator ─► sar_ctrl ─► dout[9:0]
 vinn ──[bootstrap n]──► bottom plates N ┤ cdac  topp/topn ┤        ▲            │  dp/dn[18:0], drv_en
                                         │  (drivers)      └────────┘            │  phi_s, phi_top, comp_clk
 vref_in ─► refbuf ─► vref (40 pF MIM) ──┘ driver supply, top-plate reset        ▼
            ▲ ibias                      [bootstrap t] boosts the reset gate  back to cdac and bootstrap
 bias (beta multiplier, start-up)
```

## 1. Results

Table 1 gives every row of the specification and the project's own rows. Each
figure is from the CI run of commit 75cf5cb, `.ci/run` on a clean clone with
an empty HOME, which ran `signoff run` on signoff/cdac.toml,
signoff/comparator.toml and signoff/betsar.toml. The whole-converter rows and
the rows marked "extracted" ran with the extracted CDAC array and comparator
and the schematic netlists of the other blocks, each with its estimated wire
loads. The rows marked "model" are from the behavioural model, with its
parameters from block runs at the same corner on the extracted cells.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| dc_error_typ, DC error with offset and gain | at most 2 LSB | 0.61 | | | met, extracted |
| dc_error, DC error with offset and gain | at most 3 LSB | 0.61 | 0.94 | 0.61 | met, extracted |
| supply_current | at most 500 uA | 294.4 | | | met, extracted |
| ref_settling, before D8 to D11, model's worst histories | at most 0.5 LSB | 0.289 | 0.269 | 0.245 | met, extracted |
| buffer_phase_margin | at least 55 deg | 67.4 | 69.3 | 66.1 | met, extracted |
| bias_startup, error 5 us after 1.62 V | at most 10 % | 1.08 | 0.03 | 2.55 | met |
| comp_offset_sigma, 30 seeds | at most 8 mV | 2.89 | | | met, extracted |
| model_agreement, DC inputs and a 464 kHz sine | at most 1 LSB | 1 | 1 | 1 | met, model and extracted |
| sndr, worst of 8 seeds | at least 56 dB | 60.63 | 60.83 | 60.14 | met, model |
| sndr_stretch | at least 59 dB | 60.63 | 60.83 | 60.14 | met, model, gates nothing |
| logic_bench, code bench failures | 0 | 0 | | | met |
| logic_reset, unknown outputs in Icarus | 0 | 0 | | | met |
| flow setup slack, 5% derate (slow and fast libraries) | at least 0 ns | | 1.613 | 3.779 | met |
| flow hold slack, 5% derate (slow and fast libraries) | at least 0 ns | | 0.616 | 0.147 | met |
| flow_violations | 0 | 0 | | | met |
| cdac_weights (signoff/cdac.toml) | at most 0.5 LSB | 0.021 | 0.018 | 0.026 | met, extracted; DRC and LVS clean |
| comp_systematic_offset (signoff/comparator.toml) | at most 0.44 mV in size | -0.076 | -0.051 | -0.081 | met, extracted; DRC and LVS clean |
| bias_final_low and bias_final_high | 5 to 20 uA | 10.37 | 7.27 | 15.63 | met |
| tau_ref, envelope decay after a kick | at most 40 ns | 30.1 | 35.6 | 26.3 | met, extracted |
| cdac_settle, 31 ns after the largest step | at most 0.1 LSB | 3.9e-5 | 3.5e-5 | 3.3e-5 | met, extracted |
| top_reset, residue at sampling | at most 0.1 LSB | 0.0094 | 0.0348 | 0.0015 | met, extracted |
| vref_powerup, vref settled after the ramps | at most 5 us | 0.82 | 0.95 | 0.64 | met |
| comp_noise, estimate from .noise | at most 450 uV | 186 | 149 | 251 | met |
| reset_switch_stress, headroom at the first tracking phase | at least 0 V | 0.090 | 0.014 | 0.116 | met, extracted |
| reset_switch_stress_powerup, headroom at power-up | at least 0 V | 0.078 | 0.065 | 0.104 | met |
| bootstrap_stress, headroom of every bootstrap device | at least 0 V | -0.016 | -0.016 | -0.016 | missed after six attempts, pending |

The drawn comparator's wiring leaves a systematic offset under 0.09 mV at
every corner, against 1.2 to 2.2 mV from the 1 fF imbalance that its
schematic stated before it was drawn, and the DC error fell by about one LSB
with it. The ref_settling figure is the worst
vref error before D8 to D11 against vref's value in reset. The model searches
the history of three conversions and the measured input that leave vref
furthest from it before each decision, and the bench converts those histories
on the whole converter. The flow is timed at the kit's ss library at 1.60 V
and -40 C and its ff library at 1.95 V and -40 C. The datasheet gives the
spectrum, DNL and INL, the rate sweep, the sine agreement, the transistor
sine records, the sampling instant, the wire-load basis, the crossings, the
mismatch figures, the block figures and the layout.

The last CI run, of a1341bc on a clean clone with a copy of the shared
documents beside it (so that the lock check ran and passed), took 32.4
minutes of wall time and 191.5 CPU-minutes on 8 cores (read by /usr/bin/time
around `.ci/run`), with at most 13.63 GB in use (`free -m` sampled every 5 s)
and 3.19 GB in the largest process. It gave every figure of the run of
75cf5cb again, and differs from it only in how the offset benches and the
Magic scripts share their common parts. The run of 75cf5cb took 27.0 minutes
and 160.6 CPU-minutes. Every job of the later run took 15 to 30% more CPU
time on the same decks, and the cause was not found. Both runs miss the CPU
budget of 150 CPU-minutes and the later one the 30 minutes too, so the budget
stays in signoff/pending as ci:budget (the design note on the CI budget gives
every run and every cut).
The run of 00298f9, with the first drawing of the array and the schematic
comparator, took 28.8 minutes and 169.3 CPU-minutes, and that of 41ad982,
with three jobs at once in each conversion bench, 30.6 minutes and 182.8
CPU-minutes. Table 2 gives the time of the benches at tt in the run of
75cf5cb. The command benches print their own CPU time. For the deck benches
it is the wall time of each run, from the file times of its run folder, with
one ngspice thread a run.

| Bench | Time at tt | Read from |
|---|---|---|
| conversion, transistor-logic job (one conversion) | 898 s | CPU, printed |
| conversion, two co-simulated DC jobs (18 conversions) | 729 s | CPU, printed |
| conversion, sine job (eight conversions, co-simulated) | 328 s | CPU, printed |
| model block runs, in each of conversion, ref_settling and sndr | about 115 s | CPU, printed |
| ref_settling job (seven conversions, co-simulated) | 242 s | CPU, printed |
| bootstrap_track | 115 s | wall, run folder |
| powerup | 55 s | wall, run folder |
| cdac_settle, top_reset | 45 s each | wall, run folder |
| comp_offset | 2 to 3 s a sample, 30 samples | wall, run folder |
| refbuf_kick, comp_noise | 11 to 24 s each | wall, run folder |
| bias_startup, refbuf_loop | under 5 s each | wall, run folder |
| flow (OpenROAD, two threads, slow and fast timing) | 108 s | wall, run folder |

One co-simulated conversion took about 41 CPU-seconds in the CI run of 75cf5cb
(45 in that of 00298f9 and 50 in that of 41ad982), and 35 CPU-seconds in a run
of the same kind of job at tt with fewer runs beside it (build/run_main_conv2,
job ends, 142 s for four conversions). The CI run of d398c37 took 714
CPU-seconds for 18 co-simulated conversions at tt, 40 s each, with the 0.5 ns
step limit.

## 2. Use

Two commands build and check the converter. Both build everything from source
first: xschem netlists the leaf cells, Yosys synthesises the control logic,
Magic draws the CDAC array and the comparator from layout/cdac.tcl and
layout/comparator.tcl, and `signoff extract` extracts them.

| Command | Action |
|---|---|
| `make typ` | the whole converter at the typical corner, converting every DC input of the conversion bench |
| `make test` | the unit tests, then `signoff run` on signoff/cdac.toml, signoff/comparator.toml and signoff/betsar.toml |

Table 3 lists the other targets.

| Target | Action |
|---|---|
| `make corners` | the conversion bench at tt, slow and fast |
| `make blocks` | every block bench at tt, slow and fast |
| `make extract CELL=cdac` | draw, check (DRC and LVS) and extract a drawn cell (cdac or comparator) |
| `make crossings` | every block bench at the four crossing corners of benches/crossings.toml, never in CI |
| `make refbuf-offset` | the reference buffer's offset over 30 fixed seeds, never in CI |
| `make model FS=1e6 FIN=490e3` | one spectrum through the behavioural model with mismatch, figures and a plot in build/model/spectrum |
| `make sweep-fs` | the model from 0.25 to 1 MS/s, clock scaled, in build/model/sweep_fs |
| `make histogram` | sine-wave histogram DNL and INL on the model, in build/model/histogram |
| `make sine CORNER=tt` | 132 samples of a near-Nyquist sine on the whole converter and on the model, sine-fit SINAD of both, in build/sine/CORNER, never in CI |

The three model targets and `make sine` run at tt unless CORNER names another
corner, and never in CI.

## 3. Sign-off

`signoff` is the project's sign-off command and a required tool. `make test`
runs it on the three configurations in signoff/. signoff/cdac.toml, of kind
analog, judges the drawn array alone (DRC, LVS, extraction and the
cdac_weights row) and includes the locked signoff/cdac.limits.toml.
signoff/comparator.toml, of kind analog, judges the drawn comparator alone
(DRC, LVS, extraction and its systematic offset on the extraction).
signoff/betsar.toml judges the whole converter and every block and includes
the locked signoff/betsar.limits.toml. Only a run whose last line is
`SIGNOFF PASS` is signed off. While any row or part stays in signoff/pending
the last line of the converter's run is `SIGNOFF OPEN`, which CI accepts, and
no release is made.

## 4. Requirements

The tools are those of the machine image: ngspice 45, xschem, Yosys, Icarus
Verilog, Magic, netgen, KLayout, OpenROAD with the OpenROAD flow scripts at
`FLOW_HOME`, and signoff, with the sky130A kit under `PDK_ROOT` (default
/opt/pdk). The behavioural model needs Python 3 with numpy and scipy, and
pytest runs the unit tests. `.ci/run` installs pytest, numpy and scipy from
the package index and make, rsync and patch where they are missing, checks
that the other tools and the flow scripts are there, and calls `make test`.
tools/plot_datasheet.py, tools/plot_floorplan.py, tools/plot_comparator.py
and the plots of the model targets also need matplotlib, which CI does not
use.

## 5. Layout of the repository

Table 4 lists the folders.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the cdac drawn from a group cell and unit arrays |
| layout/ | the Magic scripts of the drawn CDAC array and comparator |
| spice/ | the SPICE top level |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the Yosys script of the converter's gate netlist, and the stock OpenROAD flow of sar_ctrl with its constraints |
| model/ | the behavioural model in Python: block-run parameters, converter, spectrum, histogram, worst-history search and closed-form weights |
| benches/ | ngspice decks with their measurement files, the command benches, and the configurations of the crossings, the buffer offset and the model targets |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tools/ | the Yosys-to-SPICE writer, the finger merge of the extracted array and the plot scripts |
| tests/ | unit tests, the logic testbenches, the planted faults and test cases |
| doc/ | datasheet, design review table, design notes and the datasheet plots |
