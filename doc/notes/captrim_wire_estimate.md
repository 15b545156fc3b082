# Wire estimate in the trim capacitor's schematic

The first LVS of the drawn trim capacitor (`signoff run signoff/captrim.toml
--only drc,lvs,pex`) failed with "the schematic holds ideal elements, which
can't be drawn: CW1". CW1 was the 30 fF estimate of the top-plate bus in
xschem/captrim.sch, and no drawn cell can match an ideal capacitor.

## Fix

CW1 is taken out of the schematic, as the DCCII's estimates were when its
core was drawn. The trim bench of signoff/captrim.toml simulates the
extracted cell, whose wiring takes the estimate's place. Benches that still
read the schematic see 30 fF less at CNODE.

## Capacitance at CNODE at code 0

The figures below are the capacitance at CNODE beyond the main capacitor
(17.2013 pF) at code 0. They come from an ngspice AC run at 1 MHz, tt and
27 C with CNODE at 1.65 V, on the extracted netlist of `signoff extract
signoff/captrim.toml` and on the schematic netlist, with ammeters in series
with the top plates.

| part                                   | extracted layout | schematic |
|----------------------------------------|------------------|-----------|
| CNODE to VSS, direct                   | 53.3 fF          | 30.0 fF (CW1, now removed) |
| through CU1 (B0)                       | 8.15 fF          | 2.19 fF   |
| through CU2 and CU3 (B1)               | 14.77 fF         | 3.08 fF   |
| through CU4 to CU7 (B2)                | 34.39 fF         | 5.79 fF   |
| total                                  | 110.6 fF         | 41.1 fF   |

An off unit passes almost all of its floating plate's capacitance to CNODE,
about 8.2 fF a plate in the layout. Most of it is the Metal5 plate over the
substrate, and the rest is its route and the off switch's drain. The direct
part is Magic's fringe from the TopMetal1 edges of the main squares onto
their Metal5 plates at VSS.
