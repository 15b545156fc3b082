# apf runs at the crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on the extracted core, trim capacitor and hold
switch with the other cells as schematics. The crossings are slow and cold
(the slow corner), fast and hot at low supply (ff, 3.0 V, 85 C, bcs), and
passives against temperature (rc_slow_hot: ss, 3.0 V, 85 C, wcs;
rc_fast_cold: ff, 3.6 V, -40 C, bcs). Every run used `signoff sim
signoff/apf_phase.toml BENCH --corner CORNER`, whose trim bench takes five
mismatch samples. The op, dccii_ports, stab and trim benches ran at commit
cb0c20e, the pd bench at commit 8338790 and the vcmref bench at commit
1c515ce, which differ from cb0c20e only in the VCM reference's filter
(its clamp MCLF and its capacitor).

## 1 Results

The table gives the main figure of each bench.

| bench        | figure                        | slow, cold  | ff, 3.0 V, 85 C | rc_slow_hot        | rc_fast_cold       |
|--------------|-------------------------------|-------------|-----------------|--------------------|--------------------|
| trim         | code, phase after trim, five samples | 0, 92.53 to 93.00 deg | 7, 87.79 to 88.29 deg | 0, 94.18 to 94.60 deg | 7, 86.17 to 86.70 deg |
| op           | least core margin, buffer margin | 109, 26 mV | 124, 201 mV   | 88, 74 mV          | 104, 457 mV        |
| dccii_ports  | aN, aP                        | 0.987, 0.993 | 0.986, 0.993   | 0.986, 0.993       | 0.987, 0.993       |
| dccii_ports  | e, rXN                        | -1.42 %, 52.8 Ohm | -1.75 %, 61.1 Ohm | -1.58 %, 68.0 Ohm | -1.48 %, 43.8 Ohm |
| stab         | XN, XP, Z to XP, buffer       | 63.8, 57.6, 90.9, 58.9 deg | 59.8, 56.6, 81.2, 56.7 deg | 62.4, 60.5, 85.8, 58.3 deg | 60.9, 53.2, 84.4, 55.4 deg |
| vcmref       | VCM - AVDD/2, current, VCM at release less its level | -0.9 mV, 7.3 uA, -1.0 mV | -2.0 mV, 18.3 uA, -1.0 mV | -1.7 mV, 10.5 uA, -0.2 mV | -1.3 mV, 17.8 uA, 0.0 mV |
| pd           | power-down current, READY     | 0.0008 uA, 1.544 us | 0.211 uA, 1.544 us | 0.0052 uA, 1.544 us | 0.0093 uA, 1.543 us |

The op bench takes Y at VCM and at VCM plus and minus 0.35 V, and the
buffer margin is that of XMTOP or XMFOLLOW, whichever is less. The
buffer's loop margin is the stab bench's, which runs the whole analog part,
so that Z sees the core itself. A block bench of the buffer alone read 48.3 deg
at tt with Z behind a bare 16 kOhm and 68.8 deg with the model's Z pole
added, against 56.8 deg from the stab bench, so it was removed (README,
section 6). The worst phase sample at rc_slow_hot moved from 94.29
to 94.60 deg since the last table of this kind, because the VCM
reference's new devices come before the core in the netlist and move the
fixed seeds' draws onto other devices. The sign-off run at commit
e73e187, whose clamp MCLF moves them again, drew 93.77 to 94.31 deg there. None of this round's kept changes moves the X loops, so the wells'
estimate of the followers was not run again.

## 2 Misses and their mends

Three cases failed at first in earlier rounds and were mended.

| case | crossing | failure | mend | kept as |
|------|----------|---------|------|---------|
| op, Y at 1.8 V | rc_slow_hot | -28.9 mV, the X-source cascodes out of saturation | VCP diode 1.5u/2u (design note Headroom of the X sources at slow and hot) | row headroom of signoff/apf_phase.toml at five corners |
| pd | rc_fast_cold | 'Timestep too small' on the gate of the bench's IREF mirror | the bench mirror's gate decoupled by 1 pF | pd row at every corner |
| trim, phase after trim | rc_slow_hot | 95.52 to 95.86 deg, above 95 deg | the lead branch across R1 (design note Phase lead across R1) | row phase_samples |

## 3 Loop margins with the bias cell, the VCM reference and the level shifters drawn

Before the buffer is drawn, every loop of the stab bench must keep at least
50 deg at tt, slow, fast and both crossings of passives against
temperature. The table gives the stab bench with the dccii, captrim,
holdsw, biasgen, vcmref and lvshift extracted, from the sign-off run of
signoff/apf.toml at commit d1d4bc1 (tt, slow, fast) and from `signoff sim
signoff/apf_phase.toml stab --corner CORNER` at commit d0a2f1a for the
crossings.

| loop           | tt       | slow     | fast     | rc_slow_hot | rc_fast_cold |
|----------------|----------|----------|----------|-------------|--------------|
| XN stage       | 60.9 deg | 63.2 deg | 59.4 deg | 61.9 deg    | 60.3 deg     |
| XP stage       | 58.3 deg | 58.0 deg | 56.8 deg | 61.1 deg    | 53.7 deg     |
| Z to XP        | 83.3 deg | 90.1 deg | 80.6 deg | 84.7 deg    | 83.0 deg     |
| buffer         | 57.2 deg | 61.1 deg | 56.3 deg | 58.8 deg    | 55.6 deg     |

The least is the XP loop at rc_fast_cold, 53.7 deg. The followers' wells,
which the capacitance-only extraction leaves out, took 2.2 to 2.9 deg from
that loop in their one estimate (design note Phase lead across R1, section
5), which would leave about 51 deg. That estimate was not run again here.
