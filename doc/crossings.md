# apf runs at the crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on the extracted core with the other cells as
schematics. The crossings are slow and cold (the slow corner), fast and hot at
low supply (ff, 3.0 V, 85 C, bcs), and passives against temperature
(rc_slow_hot: ss, 3.0 V, 85 C, wcs; rc_fast_cold: ff, 3.6 V, -40 C, bcs). The
commands were `signoff sim signoff/apf.toml BENCH --corner slow`, `signoff sim
signoff/apf.toml BENCH --corner fast --at vdd=3.0` and `signoff sim
signoff/apf_phase.toml BENCH --corner rc_slow_hot` (or rc_fast_cold). They
were made before every deck set vntol to 10 uV. The sign-off run gave the
same phase at slow before and after that change (93.99 deg).

## 1 Results

The table gives the main figure of each bench. The trim figures at the two
passive crossings are the range over five mismatch samples.

| bench        | figure                        | slow, cold  | ff, 3.0 V, 85 C | rc_slow_hot        | rc_fast_cold       |
|--------------|-------------------------------|-------------|-----------------|--------------------|--------------------|
| trim         | code, phase after trim        | 0, 93.99 deg | 7, 88.65 deg   | 0, 95.52 to 95.86 deg | 7, 86.89 to 87.19 deg |
| op           | least saturation margin       | 109 mV      | 124 mV          | 134 mV             | 104 mV             |
| dccii_ports  | aN, aP                        | 0.987, 0.993 | 0.986, 0.993   | 0.987, 0.993       | 0.987, 0.993       |
| dccii_ports  | e, rXN                        | -1.55 %, 52.7 Ohm | -1.82 %, 61.0 Ohm | -1.72 %, 67.8 Ohm | -1.54 %, 43.8 Ohm |
| stab         | XN, XP, Z to XP, buffer       | 72.7, 51.2, 86.0, 56.2 deg | 71.8, 49.7, 76.2, 53.6 deg | 73.3, 54.4, 81.7, 55.4 deg | 70.8, 46.2, 78.8, 52.5 deg |
| outbuf_loop  | buffer loop margin            | 47.7 deg    | 50.5 deg        | 51.4 deg           | 45.5 deg           |
| vcmref       | VCM - AVDD/2, current         | -0.9 mV, 7.3 uA | -2.0 mV, 18.3 uA | -1.7 mV, 10.5 uA | -1.3 mV, 17.8 uA |
| pd           | power-down current, READY     | 0.157 uA, 1.61 us | 0.754 uA, 1.61 us | 0.172 uA, 1.61 us | 0.362 uA, 1.61 us |

## 2 Misses and their mends

Three cases failed at first and were mended.

| case | crossing | failure | mend | kept as |
|------|----------|---------|------|---------|
| op, Y at 1.8 V | rc_slow_hot | -28.9 mV, the X-source cascodes out of saturation | VCP diode 1.5u/2u (design note Headroom of the X sources at slow and hot) | row headroom of signoff/apf_phase.toml at five corners |
| pd | rc_fast_cold | 'Timestep too small' on the gate of the bench's IREF mirror | the bench mirror's gate decoupled by 1 pF | pd row at every corner |
| trim, phase after trim | rc_slow_hot | 95.52 to 95.86 deg, above 95 deg | none, after three attempts (design note Copy mirrors of the DCCII, second cut) | row phase_samples, listed in signoff/pending |
