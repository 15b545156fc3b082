# Headroom of the X sources at slow and hot

The operating-point bench at the crossing of slow transistors and passives
with 85 C and 3.0 V gave -28.9 mV with Y at 1.8 V (`signoff sim
signoff/apf_phase.toml dccii_op --corner rc_slow_hot --schematic`). The
cascodes MI1NC and MI1PC of the X current sources left saturation, while at
every corner of the sign-off the least margin was above 100 mV.

## Cause

XP and XN sit about 0.35 V above Y when hot, because the followers of the X
stages need more gate voltage than the input follower M0. With Y at 1.8 V
the X nodes reach 2.15 V, and the cascodes, whose gates sit on VCP, need
their drain no higher than about VCP plus one threshold. VCP came from a
1u/2u diode at 5 uA, which left the top source devices 240 mV and the
cascodes nothing.

## Fix

The VCP diode (M6 of the bias cell) is now 1.5u/2u, which moves VCP up and
shares the headroom between the sources and their cascodes. The table gives
the least margin of the core at the crossings, with the diode at each width
(schematic).

| M6 width | slow     | rc_slow_hot | rc_fast_cold | fast at 3.0 V |
|----------|----------|-------------|--------------|---------------|
| 1u       | 139 mV   | -29 mV      | 154 mV       | 24 mV         |
| 1.3u     | 139 mV   | 80 mV       | 145 mV       | 129 mV        |
| 1.5u     | 109 mV   | 134 mV      | 104 mV       | 124 mV        |
| 2u       | 32 mV    | 34 mV       | not run      | not run       |

The operating-point bench now finds the devices by model and terminal
(benches/op.py), so it runs on the extracted core, and the project's
configuration keeps the case as the row headroom (at least 50 mV at slow,
fast, fast at 3.0 V and both crossings of passives against temperature).
