# Wire estimates of the hold switch

The LVS check of the first holdsw layout failed with "the schematic holds
ideal elements, which can't be drawn: CW1, CW2". These were the 15 fF wire
estimates on CAP and CNODE in xschem/holdsw.sch. The sign-off tool refuses an
ideal capacitor in a schematic that a layout is matched against, and has no
setting to leave one out. The two estimates were removed from the schematic,
as those of the DCCII were when it was drawn, and LVS then matched 2 devices
and 6 ports.

The extraction of the drawn cell gives 19.5 fF of wiring in all. The table
lists the largest couplings (`signoff run signoff/holdsw.toml`, extracted
layout, capacitance only).

| nets           | capacitance |
|----------------|-------------|
| CAP to CNODE   | 8.67 fF     |
| ONHB to AVDD   | 2.31 fF     |
| CAP to VSS     | 1.56 fF     |
| ONH to VSS     | 1.49 fF     |
| CNODE to ONHB  | 1.31 fF     |
| CAP to ONHB    | 1.06 fF     |
| CNODE to VSS   | 0.30 fF     |

Until signoff/apf.toml reads the drawn cell, its benches simulate the holdsw
schematic, which now has neither the 30 fF of estimates nor the extracted
wiring.
