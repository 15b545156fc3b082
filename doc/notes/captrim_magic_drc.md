# Magic DRC of the drawn trim capacitor

The kit's KLayout deck and layout/layout_rules.py pass build/gds/captrim.gds.
Magic's full DRC style was also run, on the flattened cell at the end of
layout/captrim.tcl and on the GDS read back. On the flattened cell it first
reported 40 error boxes of Metal3 overlap of via2 under 0.045 um (M3.c1),
at the ends of the Metal3 straps over the switch strips and gate pads.

## Fix

The straps now reach 0.05 um past the outermost via2, where they ended flush
with it, and M3.c1 is gone.

## What Magic still reports

The table below gives the error boxes that remain. The KLayout deck raises
none of them.

| rule   | flattened cell | GDS read back | where                                   |
|--------|----------------|---------------|-----------------------------------------|
| Slt.c  | 15             | 23            | TopMetal1 plates of CM1 to CM4, 53 um wide |
| MIM.e  | 26             | 44            | see below                               |

Slt.c has no exception in Magic for plates over MIM, and the kit's deck
exempts them (Slt.e1). On the flattened cell, MIM.e is raised where the
TopMetal1 bridges of CNODE leave a MIM, although they are on the top plate's
own net. On the GDS read back it is raised along every MIM edge, as it is for
a lone cap_cmim from the generator and for the capacitors in
build/gds/dccii.gds.
