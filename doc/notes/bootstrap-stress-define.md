# Stress figure wrong with ngspice user functions

## 1. Failure

The first bootstrap_track deck computed the stress of each device with user functions made by the ngspice define command (a pairwise absolute difference and an element-wise maximum). At tt it printed 0.85 V across the boost capacitor, which holds about vdd in every phase, and 1.70 V on the phase inverter, whose input swings the whole supply. The printed stress_max_v was 2.20 V on MBOT, a value that the waveforms did not show.

## 2. Cause

The user functions did not return the element-wise results that were expected from them. The exact fault inside ngspice was not traced.

## 3. Fix

The deck computes the three pairwise maxima of each transistor with plain let lines into a three-element vector and takes its maximum. The figures were compared against a dump of the node voltages, which gave the same largest pairs and times. A stress figure that disagrees with the waveforms by this much should be checked the same way.
