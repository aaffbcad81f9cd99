# Whole-converter jobs slowed by the extracted array's fingers

## 1. Failure

With the drawn cdac's extraction in place of its schematic, the co-simulated ref_settling job at tt took 340 s of CPU time against 80 s on the schematic array, and the transistor-logic job of the conversion bench took 1665 s against 1261 s. At that rate the three corners of the conversion bench alone would take more than the 150 CPU-minutes that the whole CI run may use.

## 2. Cause

Magic extracts each gate stripe of a multi-finger transistor as a device of its own, so the 432 transistors of the schematic array came out as 670, and each kit transistor instance carries its own model. On the first conversion of the ref_settling deck (1.4 us, `.options acct`) both netlists took about 6,000 time points, but the extracted one had 4,296 circuit equations against 3,106, 43 s of load time against 19 s and 31 s of factor time against 4 s. With KLU the same deck took 201 s, so the solver is not the lever.

## 3. Fix

tools/merge_fingers.py writes the extraction with the fingers of each device, those with the same nets, model, width and length, as one instance with m copies and the kit's mult parameter set to the same count. Their junction areas and perimeters are averaged, so that their sums stay as extracted, and every capacitor is kept. `make build` writes build/extracted/cdac_merged.spice, which betsar.toml gives as the cdac's extracted netlist. The first conversion of the same deck then took 46 s with the machine fully loaded (3,106 equations, 25 s of load and 13 s of factor time), and its codes and vref value were exactly those of the unmerged netlist.

A first form of the merge gave each device nf fingers and the summed width. At the slow corner ngspice stopped with "Pclm = -0.015415 is not positive" in bin 24 of nfet_01v8: the kit's models pick their bin by the whole width (3 to 5 um for three fingers of 1.145 um) and then evaluate one finger with it. A single device of the summed width is no answer either, because at the slow corner it drew 8.6% more current than its three fingers. Three separate fingers and one finger with m=3 drew the same current to the printed 0.1 uA at tt, slow and fast (a `signoff sim` of a scratch deck, 1,476.2, 1,135.5 and 1,749.4 uA).
