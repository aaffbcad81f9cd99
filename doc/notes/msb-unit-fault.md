# Size of the planted MSB-unit fault

## 1. Failure

The planted fault was meant to leave a single unit of decision 1 off the drawn array. Two things stopped it. First, `signoff extract` matches the layout against the schematic before it extracts. In a patched scratch copy it refused a layout that lacked one unit in each half of decision 1 (XXC1[455] and three more, area 452 against 456 um2), so no extracted array with units left off the layout alone ever reaches the model. Second, one unit of decision 1 is a code gap of about one LSB at mid-scale. With the parameters of run build/runs/sndr_tt and one unit's coupling taken off half a of P by hand, the model gave 58.9 to 59.3 dB over four seeds, above the 56 dB row.

## 2. Cause

A weight error of one LSB at mid-scale costs about 2 dB of SNDR at 60 dB, since the quantisation error absorbs much of it. An ideal quantiser with a 0.85 LSB gap at mid-scale gives 59.5 dB against 61.4 dB without it. With the same hand change the model needed three units off one half (53.5 to 53.9 dB) before the row failed, and two units off gave 56.0 to 56.6 dB.

## 3. Fix

tests/faults/msb_unit_off.patch leaves the four unit sites at the lower left corner of the array empty and drops the same four units from the schematic, so that LVS matches and the array is extracted. The four sites hold one unit of each half of decision 1, whose step falls from 228 to 226 units a side while its code weight stays 456. In a patched copy of the worktree, after `make build`, `signoff sim signoff/betsar.toml sndr --corner tt` gave sndr_db = 51.41 (worst of eight seeds, 51.41 to 51.79 dB), against 60.36 dB on the clean array (run build/runs/sndr_tt).
