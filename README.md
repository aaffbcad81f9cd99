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

RESULTS

## 2. Use

Two commands build and check the converter. Both build the netlists from
source first (xschem for the leaf cells, Yosys for the control logic).

| Command | Action |
|---|---|
| `make typ` | the whole converter on transistors at the typical corner, converting every DC input of the conversion bench |
| `make test` | the unit tests, then `signoff run signoff/betsar.toml` |

`make corners` runs the conversion bench at all three corners. The targets
`extract`, `model`, `sweep-fs` and `histogram` belong to parts that are not
built yet and stop with an error.

## 3. Sign-off

`signoff` is the project's sign-off command and a required tool. `make test`
runs it on the configuration signoff/betsar.toml, which includes the locked
limits in signoff/betsar.limits.toml. Only a run whose last line is
`SIGNOFF PASS` is signed off. While any row or part stays in signoff/pending
the last line is `SIGNOFF OPEN`, which CI accepts, and no release is made.

## 4. Requirements

The tools are those of the machine image: ngspice 45, xschem, Yosys, Icarus
Verilog and signoff, with the sky130A kit under `PDK_ROOT` (default /opt/pdk).
Python 3 with pytest runs the unit tests. `.ci/run` installs pytest, make,
rsync and patch where they are missing, checks that the other tools are on the
path, and calls `make test`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (cdac.sch is written by tools/gen_cdac.py) |
| spice/ | the SPICE top level |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the Yosys script |
| benches/ | ngspice decks and the command benches with their measurements |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, the logic testbench and test cases |
| doc/ | datasheet, design review table and design notes |
