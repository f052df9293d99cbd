# Attempts at the zero-current comparator delay (zcd_delay)

The project row holds the delay of the zero-current comparator to the plan's 20 ns, measured by zcd_trip as the trip current on a real low-side turn-off edge against the static trip on a slow ramp. The input is the sw voltage across the low-side switch, which moves only about 0.15 mV/ns near the trip, and the first stage runs on 6 uA into a 48/4 um input device. Each attempt below starts from the one before it. The figures come from zcd_trip on the schematic, driven from the bias cell, run while the block was designed (`signoff sim` at each corner, backward-Euler solver options without the node shunt).

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Start | 48/4 um inputs (R18), cmp held at ground between windows | 41.9 | | | |
| 1 | cmp precharged to vb, input and vb branches kept on between windows | 37.1 | 43.1 | | |
| 2 | load from 200 to 100 kOhm, second stage from 2 to 8 uA | 30.5 | 37.8 | 30.7 | 28.1 |
| 3 | second-stage input from 8/2 to 4/1 um, matched switch in the vb branch, follower clamp removed | 22.0 | 30.9 | 23.6 | 19.8 |
| 4 | cascode removed, PMOS mirrors to 6/6 um for matching | 24.2 | 28.9 | 25.3 | 22.9 |

Attempt 3 came closest, but its mismatch row failed (mean plus 3 sigma of the trip current at 18.3 mA against 15 mA), so attempt 4 traded about 2 ns for matching. The limit is the first stage's gain-bandwidth: 6 uA in the input device against 50 to 70 fF at cmp. At ss_cold, cmp crossed vb about 20 ns after the input balanced, and the second stage fell 8 ns later. A faster first stage needs more branch current, which the controller's quiescent budget at 2 mA does not leave, so the row stays open with its figures in the pending list. The trip current itself, which is what the delay costs, stays inside its own row at every corner.
