# Code bench of the control logic

## 1. Bench

The logic bench drives sar_ctrl with decision streams and compares each dout with the code sum of the model (model/code_sum.py). A comparator model in the testbench takes the next decision at each comp_clk rise and sets comp_n to it 6 ns later, and its output holds until the next pulse. dout and dout_valid are read 10 ns after each P0 rise, counted from the third rising clk edge after rst_n is released. Read 0 precedes the first conversion and must have dout_valid low. Every later read must hold the code of the conversion before it with dout_valid high, and that conversion must have had 11 comp_clk pulses. dout and dout_valid may move only between a P0 rise and its read. Each unknown output, wrong code, missing conversion, wrong pulse count and moved output counts as one failure.

Table 1 gives the streams. The same 608 conversions run on the RTL and on the gate netlist of flow/synth.tcl with the kit's functional cell models.

| Streams | Conversions |
|---|---|
| All decisions 0, all decisions 1 | 2 |
| A redundant decision (D1 to D7) wrong in either direction, then corrected | 206 |
| Random decisions, seed 11 | 400 |

A corrected error is taken from an ideal comparator. For every decision with redundancy, every history of earlier decisions and each direction, the input with the largest error that the later decisions still correct is used, so the stream's code sum is the ideal code of that input.

## 2. Results

`signoff sim signoff/betsar.toml logic --corner tt --out build/runs/logic_bench` printed failures = 0 and reset_unknowns = 0 in about 2 s. The planted fault logic_weight swaps the weights of D7 and D8 in the code sum. Applied by hand to a copy in build/fault_logic_weight and rebuilt with its build command, the same bench gave failures = 604 (302 on each form) and reset_unknowns = 0, in build/fault_logic_weight/build/runs/logic_weight.
