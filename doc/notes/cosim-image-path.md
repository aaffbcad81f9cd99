# Co-simulated logic stuck in reset

## 1. Failure

The first trial runs of the reference history with the logic co-simulated returned code 0 for every conversion, and vref did not move from its DC value at any decision. ngspice finished without an error. Its log held two lines only: "Unable to open input file" for the compiled Icarus image, and "mismatched XSPICE/co-simulator input counts: 4/0" from the d_cosim instance. A two-conversion job run the same way a few minutes earlier had converted correctly.

## 2. Cause

ngspice lowers the case of the whole deck, including the quoted sim_args of the d_cosim model. The image sat in a folder whose name held a capital letter, so Icarus was asked to load a path that did not exist. d_cosim only warns in that case and runs with no ports, so every logic output held its operating-point value of 0 and the converter never left reset.

## 3. Fix

The harness names the image relative to the job's folder, where ngspice runs, so no upper-case path reaches the deck. The harness also treats both log lines as a failed run, so a logic that was never loaded can no longer pass as codes of 0. The unit test of the bridge wiring runs the same code path and reads a known pattern back from every output.
