# Finger width of multi-finger devices

## 1. Failure

Seven devices of the reference buffer and the comparator were drawn with nf above 1 (M3 and M4 with 2 fingers, M6 and M6c with 56, M7 with 21, MINP and MINN with 2). ngspice runs every bench here without the kit's `ngbehavior=hsa`, and in that mode a device with nf above 1 is not the same device as its fingers. At 0.9 V gate and drain at tt, an nfet_01v8 of W=56 um and L=0.5 um with nf=56 drew 1.079 mA, while 56 single fingers of 1 um (nf=1, m=56) drew 0.940 mA, the same as nf=56 with `ngbehavior=hs`. A single 56 um finger drew 1.180 mA. The kit's width terms were taken at the total width.

## 2. Cause

The kit's subcircuits compute width-dependent terms (threshold shift, mismatch) from their w parameter. Without the HSPICE compatibility mode, w is the total width of all fingers, so a narrow finger was modelled as part of one wide device. The kit's own ngspice set-up asks for the compatibility mode for this reason, but the deck benches run with the simulator's defaults.

## 3. Fix

Every wide device is now mult copies of one finger with nf=1 (W is the finger's width, mult and m the count), so that the model sees the finger's width in any mode. The operating point of the whole converter at tt is then the same to every printed digit with and without `ngbehavior=hs` (549 nodes compared). The whole-converter harness refuses a netlist with nf other than 1, and tests/test_single_fingers.py checks the built cells and the two modes. At tt the buffer's phase margin moved from 67.47 to 67.34 degrees and its current from 244 to 244.4 uA.

`ngbehavior=hs` itself was tried as a way to cut the setup of the transistor-logic job (Section 4 of the design note on the CI budget) and rejected: it cut the setup from about 320 s to about 10 s but made the transient 58% slower.
