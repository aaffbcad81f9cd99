# Output-stage transconductance at the slow corner

## 1. Failure

The target for the slow corner is gm2 of at least 3.0 mS. The operating point of refbuf_loop at slow gives gm2 = 2.71 mS for M6, which carries 156 uA there.

## 2. Cause

The bias cell delivers 0.70 of its typical current at the slow corner, so M6 has 156 uA of its 210 uA. The LVT pfet at L=0.7 reaches gm/Id of only about 17 at that current, and a wider M6 adds more gate capacitance at the first-stage node than it gains in gm. Reaching 3.0 mS needs about 11% more current in M6, which the 250 uA budget at typical does not leave.

## 3. Status

Not fixed. The figures that the target protects are still met at slow: phase margin 69.6 deg, UGB 3.60 MHz, and a kick envelope decay of 39.6 ns (refbuf_kick) against the 40 ns limit for tau_ref. The margin on the decay is small, so a change of the CDAC load or of the bias current at slow must be checked with refbuf_kick.
