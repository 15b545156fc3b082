# Cascode headroom of the degenerated copies

With the shunt and copy devices degenerated, their cascodes were first left on
VCN from the bias cell. The operating-point bench at slow (`signoff sim
signoff/apf.toml dccii_op --corner slow --schematic`) gave margins of -590 mV:
VCN sits at 1.18 V there, the cascode's source only 0.28 V above VSS, and the
degeneration alone took 0.27 V of it, so the shunts were in triode and the
X stages had no loop gain.

## Fix

The four cascodes now sit on a local line VCX. MBD, a narrow diode, carries
10 uA over RB, which is four times the degeneration resistor. VCX therefore
rises with the drop on the degeneration over process, and it is 1.48 V at
slow. CVX (0.6 pF) holds the line still, because the four cascode gates share
it and the diode is a high impedance. The least margin of the cell at slow is
now 139 mV with Y at 1.2 V and 149 mV with Y at 1.8 V.
