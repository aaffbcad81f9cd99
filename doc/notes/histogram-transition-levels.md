# Histogram INL read from hit ratios

## 1. Failure

The first sine-wave histogram code took DNL as H(i) / Hideal(i) - 1 and INL as the running sum of DNL, the first-order form of "Performance degradation of a charge-redistribution SAR ADC from buffer and comparator offset", Section IV, equations (9), (10) and (13). On a stand-in quantiser with code 300 0.5 LSB wide and code 700 1.5 LSB wide, so that every transition between them sits 0.5 LSB early, it found both codes with the right sign but read the INL at code 500 as -0.456 LSB. With the narrow code at 700 it read +0.453 LSB.

## 2. Cause

Hideal(i) is the share of the sine that falls between the ideal places of a code's transitions. A code that has moved by d LSB collects the hits of its new place, which differ by d times the slope of the log density of the sine. Over the 200 codes from 300 to 500 that slope adds up to ln(1.094) for a sine of 522 LSB, so the sum lost 0.045 LSB.

## 3. Fix

model/histogram.py now inverts the sine's distribution at every transition, T(k) = Vos - A cos(pi CH(k) / Ns), with Vos and A from the end codes as equations (8) and (11) give them, and takes DNL and INL from the transition levels. Both stand-ins now read -0.5 and +0.5 LSB within 0.03 LSB at the planted codes and on the INL plateau (tests/test_histogram.py).
