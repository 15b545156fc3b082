# Gate pads of the hold switch

The first drawn holdsw failed the kit's KLayout deck with 48 M2.b markers
(metal2 space 0.21 um) along its gate pads (`signoff run
signoff/holdsw.toml --only drc,lvs,pex`). Each pad carried the 0.28 um wide
metal2 that layout/dccii.tcl puts over the gate contacts of a short device.
At the 0.83 um strip pitch of a 0.45 um gate, the corner of that metal2 came
within 0.204 um of the corner of the generator's metal2 on the next strip.
The short devices of the DCCII have 0.5 um gates at a pitch of 0.88 um, so
they pass with the wider pad.

The pad metal2 of the hold switch keeps the generator's width of 0.23 um and
is 0.66 um tall. It then has 0.152 um2 of area (M2.d asks 0.144 um2) and
lies 0.226 um from the strip corner. The KLayout deck and Magic's full DRC
style both report no error on the cell.
