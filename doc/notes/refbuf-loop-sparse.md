# Loop gain lost in the solver at the fast corner

## 1. Failure

With the cdac cell in place of the six MIM units, refbuf_loop at fast printed a phase margin of 76 deg. The loop gain between 1 and 30 MHz jumped by several dB and tens of degrees from one point to the next, and the zero crossing that the measure found was one of those jumps. tt and slow gave smooth curves.

## 2. Cause

The deck has a 1 kH inductor and a 1 F capacitor for the loop break, and the array adds floating top plates whose only DC paths are junction leakages, which are largest at 125 C. Sparse 1.3, the default solver here, lost the small-signal solution. The same deck with KLU gave a smooth curve and a phase margin of 67.8 deg, and with the top plates held at vref by the hold switches 68.6 deg, so the array itself was not the cause.

## 3. Fix

The deck runs with KLU, and it withholds its figures when the loop gain rises by more than 0.1 dB from one point to the next between 1 kHz and twice the UGB, which the Sparse 1.3 run does at 18 points.
