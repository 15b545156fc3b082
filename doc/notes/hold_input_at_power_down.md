# Hold droop with a signal on IN at power-down

The hold switch captures CNODE at whatever level the signal leaves it as EN
falls, because EN is asynchronous and the switch opens at once. The node
then rises in power-down, faster the lower in its swing it was held. With
a signal still on IN as EN falls, the node can move by more than the
specification's 50 mV over 100 ms at 85 C, which fails the hold limit.
This was found in runs of the analog part outside the project's benches,
which were not repeated here, so no figure of them is given.

The hold bench does not see the case. It powers down 4 us after the first
wake after power-up, with the tone stopped at a zero crossing 20 ns before
EN falls. In that first power-down the trim units that are switched off
still carry, on their floating bottom plates, the charge step of the hold
switch's closing, and their leak offsets part of the node's rise. After a
long active spell that charge is gone and the droop is larger.

No circuit fix is made yet. The datasheet requires IN at VCM with no
signal for at least 1 us before EN falls (datasheet, section 7.3), and the
case stays on the pending list as hold_droop_signal_at_en_fall.
