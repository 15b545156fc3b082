# Copy mirrors of the DCCII, second cut

The first cut took the XN shunt current to Z through an NMOS copy and a PMOS
turnaround. Its balance term e had a sigma of about 1.7 %, the phase after
trim spread by about 1 degree (sigma) at slow, and five mismatch samples at
the crossing of slow passives with 85 C lay up to 96.68 degrees.

## 1 Design

The XN copy MM3N now sinks from XP. The XP shunt MM2P then carries the XP
current less the XN copy, and its copy MM3P puts both into Z with the right
signs, so the turnaround and its pole are gone. MZ sources the standing
current of MM3P into Z. The balance term is e = dkN + dkP/2, as the DCCII
paper's Eq. 1 gives with aN = kN kP and aP = kP.

The four shunt and copy devices are 20u/1.25u in two fingers over a 2 kOhm
rppd unit (4 um wide). The degeneration takes about half of the threshold
mismatch out of the copy ratio, and the resistor pairs are wide enough that
their own mismatch stays below that of the devices. The cascodes of these
devices sit on a local line VCX, a diode over four times the degeneration
resistor at a quarter of the current, so VCX rises with the drop on the
resistors over process. The table gives the currents of the cell at typical.

| branch                             | current |
|------------------------------------|---------|
| input follower (MS0)               | 10 uA   |
| XN source (MI1N), follower 20 uA   | 60 uA   |
| XP source (MI1P), follower 20 uA   | 100 uA  |
| Z source (MZ)                      | 30 uA   |
| cascode bias VCX (MB)              | 10 uA   |
| total                              | 210 uA  |

MZ is one unit short of the 35 uA that MM3P sinks at rest, so 5 uA flows
from XP through R2 and holds Z 0.16 V below XP. This keeps the output
buffer off AVDD at slow (design note Buffer headroom at slow).

## 2 Matching

The device-pair bench gives the kit's own matching of the hv devices, and the
port bench with 30 samples gives the spread of the port gains. Both figures
are in the document apf matching and magnitude budget, sections 1 and 2. The
sigma of e is 0.30 % over 30 samples at tt on the extracted core, against
1.7 % in the first cut and a target of 0.5 %.

## 3 Attempts on the phase samples

The project's row phase_samples takes five fixed-seed samples at slow, fast
and the two crossings of passives against temperature. Each attempt below was
run with `signoff sim signoff/apf_phase.toml trim --corner CORNER --samples 5`
on the schematic, and the magnitude with `signoff sim signoff/apf.toml ac
--corner CORNER --samples 10`.

| attempt | change                                                                 | rc_slow_hot        | rc_fast_cold       | magnitude, worst | X loops, tt                    |
|---------|------------------------------------------------------------------------|--------------------|--------------------|------------------|--------------------------------|
| 1       | XN Miller capacitor 40 fF (first cut)                                   | 93.87 to 96.68 deg | 85.24 to 88.85 deg | 0.72 dB at tt    | 65.0 and 67.4 deg              |
| 2       | XN copy into XP, copies 40u/1.25u over 4 kOhm, followers at 30 uA       | 95.53 to 95.78 deg | 86.77 to 87.03 deg | 0.95 dB at slow  | 43.9 and 15.1 deg              |
| 3       | copies 20u/1.25u over 4 kOhm, followers at 40 uA                        | 94.60 to 94.90 deg | 86.02 to 86.35 deg | 1.02 dB at slow  | 27.3 and 9.6 deg               |
| adopted | copies 20u/1.25u over 2 kOhm, followers at 20 uA, 10u/1u single finger  | 95.62 to 95.99 deg | 87.00 to 87.40 deg | 0.83 dB at slow  | 68.8 and 52.3 deg              |

The mismatch spread is now small (sigma 0.15 degree at slow), so the misses
are systematic. On the extracted core the adopted design gives 95.52 to
95.86 deg at rc_slow_hot and 86.89 to 87.19 deg at rc_fast_cold
(`signoff run signoff/apf_phase.toml`). Attempt 3 met the row, but its magnitude at slow passed 1 dB
and its X loops had almost no phase margin, so it could not be kept. The
margins of attempts 2 and 3 were measured afterwards with the stab bench with
the same sizes.

## 4 Why the window is missed

Every lag that lowers the excess also lowers the gain at 4 MHz, and the two
move together at about 0.33 dB for each degree. The adopted design has an
excess lag of about 2.1 degrees at tt (91.30 degrees at code 3, against 89.2
ideal), of which about 0.8 degree comes from the copies (aN lags by 1.1
degrees at 1 MHz), 0.4 degree from the inductive part of rXN and the rest from
Z, CNODE and the buffer. The lag of each copy is w CDN/gm2, and the lead of
the conductance at DN (e about -1.6 %) already spends 0.25 dB of the
magnitude. The window of 0.64 to 0.95 degree would need the copy and Z lags
halved at the same current, or a wider trim. The row stays in the pending list
with its best figure.
