# Power-up settling time held inside its own window

## 1. Failure

The stand-in tests of the powerup measurement drive vreff with an ideal exponential from 0 to 0.9 V after the supply ramp. With a time constant of 1.5 us vref is still 32 mV from its final value when rst_n rises, and its true settling time into 0.5 LSB is 10.4 us. The measurement printed vref_settle_us = 4.94 us, which meets the 5 us row. A time constant of 5 us gave 4.97 us.

## 2. Cause

The band of 0.5 LSB is held around vref's own value 10 ns before rst_n rises, 4.99 us after the end of the ramp, and the settling time is the last moment before then at which vref is outside the band. The figure can never exceed 4.99 us, so the row could not fail, and a slow drift carries the end value along with it.

## 3. Fix

The bench would have to run longer to see the final value, which changes what it simulates. The measurement now prints no vref_settle_us, and so fails the row, when either copy leaves the band within the last microsecond before its end value. For a single exponential this refuses every vref whose true settling time is over 5 us, and it also refuses some between 4.0 and 5 us. A figure that is printed reads at most 0.12 us short of the true settling time. At tt (signoff sim, schematic) the deck still prints 0.666 us.
