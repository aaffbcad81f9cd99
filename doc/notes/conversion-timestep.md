# Time step too small in the conversion jobs

## 1. Failure

The conversion bench at tt, with two jobs of five conversions at reltol 1e-3 and no step limit, stopped in job ends with "Timestep too small; time = 2.375e-06, timestep = 1.25e-22: trouble with node vrst#branch". The time is a rising clock edge during the tracking phase of the third conversion. The job had spent 942 s of analysis time to get there.

## 2. Cause

Not traced to a device. The same input at reltol 1e-4 with no step limit had converted once without a failure, but more slowly, so the looser tolerance let the integrator take steps that it could not recover from at the clock edge. The node that ngspice names is the reset source, whose current is set by the asynchronous reset pins of the logic.

## 3. Fix

Every whole-converter job limits the step to 0.5 ns (the fourth argument of .tran). Job ends at tt then converted all five inputs at reltol 1e-3 in 941 s of analysis time (1109 s in all), with codes 1023, 0, 933, 63 and 512. The step limit made the run faster as well as steadier. The conversion bench keeps reltol 1e-3 and ref_settling keeps 1e-4.
