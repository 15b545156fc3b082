# Tracking of VCM with AVDD/2

## 1 Design

The reference divides AVDD with two equal rhigh resistors, RT and RB, which
MSW switches at the top. Two replica diodes, MD2 and MD1, sit at the foot of
the string, so the tap is AVDD/2 plus one diode VGS, and the follower MF takes
one VGS off again. MF is twice as wide as each diode, and its sink MS mirrors
MD1 by two. MF therefore runs at the current density of the diodes whatever
the string current is, and its VGS equals theirs. The diodes and MF have their
bodies tied to their sources. VBN and VCN stay on the symbol but are not used
inside the cell.

The devices are listed in the following table. The figures at tt come from a
hand run of the bench deck with 0 V sources in series with MF and with the
string.

| device   | kit device   | W / L           | function                          | at tt               |
|----------|--------------|-----------------|-----------------------------------|---------------------|
| MSW      | sg13_hv_pmos | 8 um / 0.45 um  | string switch, off with ENHB high | 2.9 mV drop         |
| RT, RB   | rhigh        | 0.5 um / 64 um  | equal halves of the string        | 207 kOhm, 4.37 uA   |
| MD2, MD1 | sg13_hv_nmos | 7 um / 2 um     | replica diodes                    | 742.4 mV each       |
| MF       | sg13_hv_nmos | 14 um / 2 um    | follower to VCM                   | 9.14 uA, 742.4 mV   |
| MS       | sg13_hv_nmos | 14 um / 2 um    | sink of MF, mirror of MD1 by two  | 9.14 uA             |
| CD       | cap_cmim     | 36 um x 36 um   | decoupling of VCM                 | about 2 pF          |

The VGS of MF matched that of a diode within 0.02 mV at tt, slow and fast in
the same hand runs. What is left of the error is half the drop across MSW.

In power-down MSW is off and D1 falls to VSS, which turns MS and MF off as
well. The cell then draws leakage only, and VCM floats on CD.

## 2 Cause of the first-cut error

In the first cut MF was sunk by a unit cascode sink on VBN and VCN, which
carries about 9.5 uA at every corner, while the diodes carried the string
current (AVDD - 2 VGS)/(RT + RB). The rhigh value and the headroom of the
string both move with the corner, so the diodes matched the density of MF near
tt only. The table below gives the first cut in hand runs of the bench deck
with the same sense sources.

| corner | string current | MF current | diode VGS | MF VGS   | MSW drop | VCM - AVDD/2 |
|--------|----------------|------------|-----------|----------|----------|--------------|
| tt     | 4.77 uA        | 9.53 uA    | 910.7 mV  | 908.2 mV | 23.2 mV  | -9.1 mV      |
| slow   | 2.65 uA        | 9.25 uA    | 904.1 mV  | 977.9 mV | 15.6 mV  | -81.5 mV     |
| fast   | 8.31 uA        | 9.67 uA    | 951.0 mV  | 836.5 mV | 35.1 mV  | +96.9 mV     |

The error is the diode VGS less the VGS of MF, less half the drop across MSW.
The 1 um wide switch alone took 8 to 18 mV off VCM.

## 3 Fix

The cell was changed in three steps.

1. The gate of MS was moved from VBN to D1 and the cascode was removed, so the
   follower current is twice the string current at every corner.
2. MF, MS and the diodes were widened to 14 um and 7 um. With the first-cut
   widths the follower current falls with the string current at slow, and the
   output resistance there rose from 15.9 to 23.4 kOhm (hand run with the gate
   of MS moved and the cascode kept). The wider devices run in moderate
   inversion and give back more than that.
3. MSW was widened from 1 to 8 um. RT and RB were lengthened from 47 to 64 um
   to keep the current at tt within the budget, because the wider devices have
   a lower VGS and the string current rises with it.

The width of MF sets a trade between output resistance and wake-up. While CD
charges from 0 V, MF is deep in strong inversion, and the charge of its gate
capacitance lifts TAP when VCM catches up. VCM then overshoots and comes back
at the sink current only, which is least at slow. The widths below were
compared at slow. The first cut and the 14 and 16 um cells were run on the
bench (`signoff sim signoff/apf.toml vcmref --corner slow`, and `--corner tt`
for the current), the others on hand runs of the bench deck.

| MF and MS / diodes          | RT, RB | current at tt | output resistance at slow | settling at slow |
|-----------------------------|--------|---------------|---------------------------|------------------|
| 4 / 2 um, first cut         | 47 um  | 14.30 uA      | 15.86 kOhm                | 188 ns           |
| 4 / 2 um, MS on D1          | 47 um  | 13.76 uA      | 23.42 kOhm                | not run          |
| 12 / 6 um                   | 64 um  | 13.27 uA      | 15.43 kOhm                | 192 ns           |
| 14 / 7 um, this cell        | 64 um  | 13.50 uA      | 14.43 kOhm                | 184 ns           |
| 16 / 8 um                   | 64 um  | 13.69 uA      | 13.62 kOhm                | 235 ns           |

Of the widths tried, 14 um settles fastest at slow, and it is the only one
that is no worse than the first cut there in both output resistance and
settling.

## 4 Results

VCM - AVDD/2 must stay within 20 mV at the three corners and at the three
crossings below, and the cell may draw 15 uA at tt. Every figure comes from
the vcmref block bench on the schematic, run by the command in the following
table. The crossings are the corners of the sign-off configuration moved by
`--at`. At ff_lowv_hot DVDD stays at 1.32 V, which the bench does not use.

| point        | process, AVDD, temperature, passives | command                                                          |
|--------------|--------------------------------------|------------------------------------------------------------------|
| tt           | tt, 3.3 V, 27 C, typical             | `signoff sim signoff/apf.toml vcmref --corner tt`                |
| slow         | ss, 3.0 V, -40 C, wcs                | `signoff sim signoff/apf.toml vcmref --corner slow`              |
| fast         | ff, 3.6 V, 85 C, bcs                 | `signoff sim signoff/apf.toml vcmref --corner fast`              |
| ff_lowv_hot  | ff, 3.0 V, 85 C, bcs                 | `signoff sim signoff/apf.toml vcmref --corner fast --at vdd=3.0` |
| rc_slow_hot  | ss, 3.0 V, 85 C, wcs                 | `signoff sim signoff/apf.toml vcmref --corner slow --at temp=85` |
| rc_fast_cold | ff, 3.6 V, -40 C, bcs                | `signoff sim signoff/apf.toml vcmref --corner fast --at temp=-40`|

The error and the supply current of the cell are given below for the first
cut and for this cell, both on the same bench.

| point        | VCM - AVDD/2, first cut | VCM - AVDD/2, now | current, first cut | current, now |
|--------------|-------------------------|-------------------|--------------------|--------------|
| tt           | -9.13 mV                | -1.43 mV          | 14.30 uA           | 13.50 uA     |
| slow         | -81.53 mV               | -0.95 mV          | 11.90 uA           | 7.35 uA      |
| fast         | +96.91 mV               | -2.23 mV          | 17.99 uA           | 24.41 uA     |
| ff_lowv_hot  | +30.95 mV               | -1.95 mV          | 15.67 uA           | 18.34 uA     |
| rc_slow_hot  | -62.95 mV               | -1.69 mV          | 13.17 uA           | 10.53 uA     |
| rc_fast_cold | +39.43 mV               | -1.27 mV          | 15.87 uA           | 17.84 uA     |

The current now follows the string, so it is highest at fast. At tt the
current is 11.47 uA at 3.0 V and 15.56 uA at 3.6 V, with errors of -1.30 and
-1.55 mV (`signoff sim signoff/apf.toml vcmref --corner tt --at vdd=3.0,3.6`).

The bench also gives the output resistance (VCM per unit current at 1 kHz,
below the pole of CD) and the settling of a second copy of the cell. That copy
is switched on at 1 us with VCM at 0 V and the bias lines already on, and the
settling time runs until VCM stays within 1 mV of its final level. The
power-down current is that of the second copy before it is switched on.

| point        | output resistance, first cut | now        | settling, first cut | now    | power-down current, now |
|--------------|------------------------------|------------|---------------------|--------|-------------------------|
| tt           | 17.09 kOhm                   | 10.70 kOhm | 198 ns              | 123 ns | 0.003 nA                |
| slow         | 15.86 kOhm                   | 14.43 kOhm | 188 ns              | 184 ns | 0.012 nA                |
| fast         | 18.49 kOhm                   | 8.04 kOhm  | 204 ns              | 106 ns | 0.449 nA                |
| ff_lowv_hot  | 18.53 kOhm                   | 9.61 kOhm  | 203 ns              | 97 ns  | 0.322 nA                |
| rc_slow_hot  | 19.57 kOhm                   | 14.30 kOhm | 259 ns              | 174 ns | 0.030 nA                |
| rc_fast_cold | 14.94 kOhm                   | 7.86 kOhm  | 148 ns              | 128 ns | 0.013 nA                |

The bench keeps the bias lines on in power-down, which leaves the sink of the
first cut running there, so its power-down current is not comparable and is
not given.

## 5 Effect on the macro

The offset bench prints VCM - AVDD/2 for every mismatch sample
(`signoff sim signoff/apf.toml offset --corner tt --samples 30`). Over the 30
samples the sigma is 5.53 mV, from -16.62 to +7.97 mV, where the first cut
gave 8.41 mV, from -36.02 to +1.49 mV.

With VCM centred, IN sits 80 mV higher at slow than before, and the THD at
slow is -47.68 dB (`signoff sim signoff/apf.toml thd --corner slow`). The same
run with the first-cut cell gave -50.17 dB. The row still holds, with 1.7 dB
to spare, but the loss was not traced further. The tone, wake, supply and pd
rows of the macro were not rerun with this cell.
