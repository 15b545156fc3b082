# Benches on the extracted core

Once the dccii had its layout key, three checks stopped on the extracted
netlist while they had run on the schematic.

1. The stab bench broke each loop at named instances (XMM2N, XMM2P, XR2D)
   and stopped with 'no instance xmm2n'. Magic's extraction renumbers the
   devices (X0, X1 and so on) and writes inner nets in lower case (dn for
   DN). The loops are now broken at every terminal of a given model on a
   given net, with nets compared without regard to case, and the test cases
   of the loop code use an extraction-style netlist.
2. The operating-point bench probed devices by name and stopped with 'no such
   device'. It became a command bench (benches/op.py) that reads the MOS
   devices of the dccii by model and terminal order, leaves out dummies (drain
   and source on one net) and probes each by the name that the netlist gives.
3. The phase row of the drawn core's own configuration failed with 'has no
   layout yet', because its trim bench listed the cells that stay schematics.
   These cells are now read from the [spice] include list of that
   configuration, so the row is judged on the extracted dccii with the other
   cells as schematics, as the locked limits describe it.

The command benches also stop when build/gds/dccii.gds is missing or older
than layout/dccii.tcl, so no bench simulates the extraction of a stale layout.
