# Phase margin of the X stages

The first sizes of the second cut raised the follower current of each X stage
to 30 or 40 uA and used wide followers (40u to 96u), to keep rXN low while
DN and DP carried larger copy devices. The port and trim benches looked
normal, but the stab bench at tt (`signoff sim signoff/apf.toml stab --corner
tt`, schematic) gave 0 degree for both X stages: the loop gain peaked near
55 MHz and its phase passed -180 degrees above 0 dB.

## Cause

The loop of each X stage runs from X through the follower to D and back
through the shunt. Its second pole sits at X, where the follower's well and
source, the current source's drain and the cascode add up. A wide follower
loads X and the shared node A with its gate and well, and a larger follower
current raises the loop's crossover towards that pole. The degeneration of
the shunt lowers its transconductance and brings the pole down further.

## Fix

The followers went back to one 10u/1u finger at 20 uA, the degeneration
to 2 kOhm and CCP to 300 fF.
The table gives the margins of the stab bench on the schematic.

| follower                 | degeneration | CCP    | XN stage  | XP stage  |
|--------------------------|--------------|--------|-----------|-----------|
| 96u/2u, 40 uA            | 4 kOhm       | 200 fF | 0 deg     | 0 deg     |
| 48u/1u, 40 uA            | 4 kOhm       | 200 fF | 10.8 deg  | 2.4 deg   |
| 20u/1u, 20 uA            | 2 kOhm       | 200 fF | 54.1 deg  | 33.5 deg  |
| 10u/1u, 20 uA            | 2 kOhm       | 200 fF | 68.2 deg  | 47.1 deg  |
| 10u/1u, 20 uA (adopted)  | 2 kOhm       | 300 fF | 68.8 deg  | 52.3 deg  |

The stab bench now breaks each loop by net and device terminal, so it runs
on the extracted core too. The crossings table gives its figures there.
