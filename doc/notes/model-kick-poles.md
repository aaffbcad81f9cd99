# Kick fit held to 0.1 LSB

## 1. Failure

The model's reference recovery was a fit of two closed-loop poles to the kick run, accepted up to 2% rms of the kick's depth. At tt (signoff sim of sndr on commit 5aa8ded) the fit left 0.33% of a 90 mV jump, that is 0.17 LSB rms, and 0.42, 0.30, 0.21 and 0.25 LSB rms over the windows 2 to 20, 20 to 50, 50 to 100 and 100 to 200 ns after the deepest point. That is the same size as the 0.10 to 0.18 LSB by which the model read above the transistors before D8. The run also ended 545 ns after the kick, so a slow tail, the one way a history could matter, could not be seen.

## 2. Cause

The buffer's closed-loop response to a charge step on its decap has more than two poles. Its first stage and the mirror recover faster than the Miller pair, and the pair alone can't follow both the early and the late part of the waveform.

## 3. Fix

The fit takes one complex pair and two real poles, with the residues found by linear least squares for each trial of the poles, on an even 0.5 ns grid from 2 to 900 ns after the deepest point. The model refuses a fit worse than 0.1 LSB rms, and prints the misfit and the mean error from 700 to 900 ns after the kick. refbuf_kick runs for 950 ns after the kick for that window, with its phases 250 ns earlier than before, which leaves its figures unchanged (kick 82.6 mV and decay 30.86 ns at tt). On the kick waveform of that run one pair alone gave 0.164 LSB rms, a pair and one real pole 0.071 LSB, and a pair and two real poles 0.0073 LSB. On the longer kick run of commit 9912b85 the last gave 0.0057 LSB. The poles are -28.6 +- 28.5j, -150 and -224 Mrad/s. The tail shows an error of -5.7e-7 LSB and a misfit of 5.8e-7 LSB rms, so the recovery holds no slow tail. The jump extrapolated to the deepest point is 86.2 mV in place of 90.2 mV, so the decap that the model infers from the start pattern's charge rose from 42.0 to 44.2 pF. The sndr figure at tt moved from 60.361 to 60.369 dB.
