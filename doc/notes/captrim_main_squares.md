# Main capacitor squares cut to 30 um

The first build of layout/captrim.tcl drew CM1 to CM4 as 30 um squares in
place of 53.49 um. The kit's cap_cmim generator stops at its default wmax and
lmax of 30 um. It printed "Capacitor width must be <= 30.0" into
build/gds/captrim.magic.log and drew the clipped square, so the script ran on
and wrote the GDS. The layout plot showed it before LVS was run.

## Fix

The script passes wmax 60 and lmax 60 to the generator for the main squares.
The 30 um is the generator's own default. The kit limits one MIM to 5625 um2
(MIM.g), and a 53.49 um square is 2861 um2.

Magic's full DRC style still flags the TopMetal1 plate of each main square as
wider than 30 um without slots (Slt.c). The kit's KLayout deck, which the drc
check of sign-off runs, asks for no slits on MIM (Slt.e1) and passes the cell.
