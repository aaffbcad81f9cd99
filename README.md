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
figure is from the CI run of commit 978c396 (2026-12-22), `.ci/run` on a clean
clone, which runs `signoff run -j 4 signoff/betsar.toml` on the schematic
netlists of the leaf cells with estimated wire loads. The slow and fast
figures of ref_settling and every block row are from the sign-off run of
commit 99314b5, whose circuit differs only in the clocking of the decision
registers, which no block bench uses. No figure is from an extracted layout
or from the model, which are not built yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| dc_error_typ, DC error with offset and gain | at most 2 LSB | 1.52 | | | met |
| dc_error, DC error with offset and gain | at most 3 LSB | 1.52 | 1.52 | 1.48 | met on the schematic array |
| supply_current | at most 500 uA | 302 | | | met |
| model_agreement | at most 1 LSB | | | | model not built, pending |
| ref_settling, before D11, fixed history | at most 0.5 LSB | 0.015 | 0.436 | 0.293 | met on a fixed history |
| buffer_phase_margin | at least 55 deg | 67.6 | 69.6 | 66.4 | met |
| bias_startup, error 5 us after 1.62 V | at most 10 % | 1.09 | 0.20 | 2.56 | met |
| comp_offset_sigma, 30 seeds | at most 8 mV | 2.51 | | | met |
| sndr | at least 56 dB | | | | model not built, pending |
| logic_reset, unknown outputs in Icarus | 0 | 0 | | | met |
| logic_bench, flow rows | | | | | not built, pending |
| bias_final_low and bias_final_high | 5 to 20 uA | 10.37 | 7.27 | 15.63 | met |
| tau_ref, envelope decay after a kick | at most 40 ns | 33.5 | 38.0 | 29.6 | met |
| cdac_settle, 31 ns after the largest step | at most 0.1 LSB | 1.3e-5 | 2.5e-5 | 1.6e-5 | met |
| top_reset, residue at sampling | at most 0.1 LSB | 3e-7 | 3e-7 | 2.7e-5 | met |
| vref_powerup, vref settled after the ramps | at most 5 us | 0.67 | 0.88 | 0.53 | met |
| comp_noise, estimate from .noise | at most 450 uV | 214 | 167 | 295 | met |

The dc_error row is met on the schematic array. The specification holds it on
the extracted array, which is not drawn yet (cdac_layout in signoff/pending).
An earlier run missed it at slow and fast because decision registers were
loaded at the wrong clock edge (doc/notes/). The ref_settling row is met on a
fixed input history of -0.74 V. The worst history will come from the model.

Table 2 gives the CPU time of each bench at the typical corner, with one
ngspice thread a run. The whole-converter times are from the run of commit
99314b5, with the logic as it was before its last fix, and the deck times from
running each deck of that run again alone.

| Bench | CPU at tt |
|---|---|
| conversion (two jobs of five conversions) | 1208 s + 1230 s |
| ref_settling (one conversion) | 697 s |
| comp_offset | 22 s a sample, 30 samples |
| powerup | 63 s |
| cdac_settle | 20 s |
| top_reset | 8 s |
| bias_startup, refbuf_loop, refbuf_kick, comp_noise | under 2 s each |
| logic (Icarus, no corners) | under 5 s |

The sign-off run of commit 99314b5 took 29.5 minutes on eight cores, of which
the spec check took 1768 s. The CI run of commit 978c396 was still running
after 50 minutes when this table was written, so its wall time is not given
here. Each whole-converter job needs about 2.8 GB of memory, so
make test gives signoff four cores.

## 2. Use

Two commands build and check the converter. Both build everything from source
first: xschem netlists the leaf cells, Yosys synthesises the control logic,
Magic draws the CDAC array from layout/cdac.tcl, and `signoff extract`
extracts it.

| Command | Action |
|---|---|
| `make typ` | the whole converter at the typical corner, converting every DC input of the conversion bench |
| `make test` | the unit tests, then `signoff run` on signoff/cdac.toml and signoff/betsar.toml |

Table 3 lists the other targets.

| Target | Action |
|---|---|
| `make corners` | the conversion bench at tt, slow and fast |
| `make blocks` | every block bench at tt, slow and fast |
| `make extract CELL=cdac` | draw, check (DRC and LVS) and extract the drawn array |
| `make crossings` | every block bench at the four crossing corners of benches/crossings.toml, never in CI |
| `make refbuf-offset` | the reference buffer's offset over 30 fixed seeds, never in CI |
| `make model`, `make sweep-fs`, `make histogram` | not built yet, each stops with an error |

## 3. Sign-off

`signoff` is the project's sign-off command and a required tool. `make test`
runs it on the two configurations in signoff/. signoff/cdac.toml, of kind
analog, judges the drawn array alone (DRC, LVS, extraction and the
cdac_weights row) and includes the locked signoff/cdac.limits.toml.
signoff/betsar.toml judges the whole converter and every block and includes
the locked signoff/betsar.limits.toml. Only a run whose last line is
`SIGNOFF PASS` is signed off. While any row or part stays in signoff/pending
the last line of the converter's run is `SIGNOFF OPEN`, which CI accepts, and
no release is made.

## 4. Requirements

The tools are those of the machine image: ngspice 45, xschem, Yosys, Icarus
Verilog, Magic, netgen, KLayout and signoff, with the sky130A kit under
`PDK_ROOT` (default /opt/pdk). Python 3 with pytest runs the unit tests.
`.ci/run` installs pytest, make, rsync and patch where they are missing,
checks that the other tools are on the path, and calls `make test`.
tools/plot_datasheet.py also needs matplotlib, which CI does not use.

## 5. Layout of the repository

Table 4 lists the folders.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the cdac drawn from a group cell and unit arrays |
| layout/ | the Magic script of the drawn CDAC array |
| spice/ | the SPICE top level |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the Yosys script |
| benches/ | ngspice decks with their measurement files, the command benches, and the configurations of the crossings and the buffer offset |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tools/ | the Yosys-to-SPICE writer, the finger merge of the extracted array and the plot scripts |
| tests/ | unit tests, the logic testbenches, the planted faults and test cases |
| doc/ | datasheet, design review table, design notes and the datasheet plots |
