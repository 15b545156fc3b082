# Buffer headroom at slow

Once VCM was centred at AVDD/2, THD at slow fell to -41.0 dB (`signoff sim
signoff/apf.toml thd --corner slow`, schematic). A transient of the core and
buffer alone at slow showed Z clean (-52 dB) and OUT clipped, with its
second to fourth harmonics all near -47 dB.

## Cause

The follower of each X stage (10u/1u at 20 uA) needs about 0.3 V more than
the input follower M0 at slow, so XP and Z sat 0.33 V above IN. Z reached
2.11 V at the top of the swing, and OUT, one PMOS gate-source voltage higher,
ran into AVDD at 3.0 V.

## Fix

MZ was made one unit short (30 uA) of the 35 uA that MM3P sinks, so 5 uA
flows from XP through R2 and holds Z 0.16 V below XP. The transient of the
core and buffer then gave -52.3 dB at OUT. A DC current in R2 moves only the
level of Z, not its signal, so phase and magnitude are unchanged.
