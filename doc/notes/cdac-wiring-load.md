# Small groups unsettled at the slow corner after extraction

## 1. Failure

cdac_weights on the first extraction gave an inl_lsb of 0.253 LSB at the slow corner against 0.052 at typical. The weights of decisions 5 to 8 read 0.06 to 0.25 LSB low (decision 7: 11.75 against 12). The bottom plates of decision 7 were still 34 mV short of vref 55 ns after their edge.

## 2. Cause

The drivers were sized for the units alone (0.1 um of pull-up a unit, 0.42 um at least), with estimated wiring of 5 fF plus 0.5 fF a unit. The extraction put 93 to 950 fF of wiring on each bottom plate: every column held up to nine metal1 trunks at 0.4 um pitch under the grounded metal2 plane, and decisions 1 to 3 had a trunk in all 16 columns of their side. A unit of decision 9 saw ten times its own capacitance, and a minimum LVT pull-up with 0.9 V of gate drive slews such a load slowly at ss and -40 C.

## 3. Fix

- The units are shared out so that decision 1 takes every other column and no column holds more than six nets. Trunks are 0.14 um wide at 0.8 um pitch, and each bus spans only its connections. The wiring fell to 3.9 pF a side from 7.8 pF.
- Each driver is sized by its whole load, units plus extracted wiring in unit capacitors (parameter wire of cdac_group, the same table in layout/cdac.tcl). The pull-up of decision 1 grows from 11.4 to 17.2 um, that of decision 9 from 0.42 to 0.8 um.

cdac_weights then gives 0.074, 0.055 and 0.098 LSB at tt, slow and fast. A run at fast ten times tighter (reltol 1e-5, vntol 1e-7) gave 0.09788 against 0.09795 LSB.

## 4. Effect on the converter

The bottom-plate wiring to ground is charged from vref at every switching event, so the extracted array draws about 1.7 times the charge of the schematic with its estimates. The kick on vref, the refbuf_kick and ref_settling figures and the DC rows must be read on the extracted array. The wire values hold for this drawing only: a change of layout/cdac.tcl that moves the trunks needs a new extraction and a new table.

## 5. Redraw

The redrawn array ends each metal1 trunk at the last unit of its net in its column, where it used to run the full column height. The trunks total 8,775 um on P and 9,639 um on N against 11,171 and 12,035 um, and the extracted bottom-plate wiring fell from 3.81 and 3.91 pF to 3.31 and 3.42 pF a side. The wire table was made again from that extraction (the largest of the four groups of each decision in unit capacitors of 9.25 fF, rounded up): 57, 31, 25, 21, 20, 14, 9, 8, 5 and 5 for decisions 1 to 10, against 58, 32, 25, 22, 29, 19, 14, 11, 7 and 6. A second extraction with the new drivers gave the same table. cdac_settle at tt gave 3.87e-5 LSB against 3.88e-5 on the first drawing, and the start-pattern kick in refbuf_kick fell from 83.3 to 79.7 mV (`signoff sim signoff/betsar.toml refbuf_kick cdac_settle top_reset --corner tt` on commits 00298f9 and f5aebb8).
