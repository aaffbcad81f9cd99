# Stock flow of the control logic

## 1. Flow

flow/run_flow.py takes sar_ctrl from rtl/sar_ctrl.sv through the stock OpenROAD flow (ORFS, platform sky130hd) to a routed and filled layout in build/flow, with its own synthesis (Yosys with the slang front end) and two threads. The flow is given a slow and a fast corner, so that it repairs both. Each corner is then timed in its own OpenROAD session on the routed database with the flow's extracted parasitics and flow/sar_ctrl.sdc. The converter's benches keep the netlist of flow/synth.tcl, which the flow does not touch.

The slow corner is the cold ss library and the fast one the cold ff library. On the Yosys netlist with ideal clocks, ss at -40 C gave 1.77 ns of setup slack against 2.22 ns at 100 C (both 1.60 V), and ff at -40 C gave 0.145 ns of hold slack against 0.160 ns at 100 C (both 1.95 V). The kit has no library at 1.62 V, 1.98 V or 125 C.

## 2. Constraints

Table 1 gives the constraints of flow/sar_ctrl.sdc.

| Item | Value |
|---|---|
| clk | 62.5 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| Derate | 0.95 early and 1.05 late, cells and nets |
| comp_p, comp_n | 1 to 20 ns after the clk rise, driven by inv_2 |
| rst_n | at most 10 ns to the reset pins, no hold check, driven by buf_4 |
| Every output | settled within 5 ns of either clk edge, 50 fF load |

The output budget leaves the rest of each half period to the array, the bootstrap switches and the comparator. The parasitics are those of the flow's own extraction, which has one RC corner.

## 3. Results

Table 2 gives the figures of `signoff sim signoff/betsar.toml flow --corner tt --out build/runs/flow`. The run took 108 s wall and 151 s CPU, as printed by the script (104 s and 142 s in the CI run of d398c37).

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 1.613 | 3.779 |
| Hold slack (ns) | 0.616 | 0.147 |

The router left no violation, check_antennas found no antenna net and the platform's KLayout DRC, run on one thread, gave no marker, so route_violations is 0. The worst setup path is dp[3] from its falling-edge register to the port. The routed netlist of that run (6_final.v) also passed the logic bench, run by hand with `python3 benches/logic.py --netlist` on it (failures 0, reset_unknowns 0).

## 4. Failures met

The first timing of the constraints on the Yosys netlist gave -18.71 ns of setup slack at comp_clk. The SDC then bounded every path from rst_n to 10 ns, and rst_n reaches comp_clk through the AND gate that cuts a pulse in reset. A max delay that ends at an output port loses the port's output delay (26.25 ns), so that path had -16.25 ns to pass. The bound now ends at the registers' asynchronous pins. rst_n has no input delay, so its path to comp_clk is not timed. Its assertion stops a pulse at once and its release acts through the synchroniser, so no bound applies there. The same run then gave 1.77 ns.

In the first flow run every port buffer was a clkdlybuf4s15_1, because the platform leaves the delay cells usable. The one on dp[3] took 1.34 ns, and the setup slack at slow was 1.04 ns. The delay cells are now on the flow's dont-use list, as in flow/synth.tcl, and the slack is 1.613 ns.
