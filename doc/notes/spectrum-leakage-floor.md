# Coherence check against the median bin

## 1. Failure

analyse() first judged a record coherent when the mean power of the six bins beside the signal stayed within 20 dB of the median bin. An ideal 10-bit quantiser of a full-scale sine at zero phase, 2007 cycles in 4096 samples, failed the check at 24.5 dB, although its SNDR is the textbook 61.9 dB.

## 2. Cause

A sine at zero phase quantised by a mid-rise quantiser is odd about its mid-point, so every second bin holds almost nothing (about -120 dBFS) and the median is not the noise floor.

## 3. Fix

The floor is now the mean power of the noise bins other than the six beside the signal, and the limit is 13 dB. Over 60 random coherent sines at 256 to 16384 samples the ideal quantiser stayed below 10 dB, and a sine 0.001 bin off reached 17 dB at 1024 samples, which is now the shortest record that analyse() takes.
