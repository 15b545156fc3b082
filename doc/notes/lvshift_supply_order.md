# Supply order of the level shifter

## 1 Design

The level shifter (xschem/lvshift.sch) turns a DVDD-level input into a true
and a complement output at AVDD. A thin-oxide inverter on DVDD makes INB, and
two wide thick-oxide pull-downs, MN1 on IN and MN2 on INB, set a latch of two
weak cross-coupled PMOS, MP1 and MP2. OUT is XB inverted and OUTB is X
inverted. With IN low the cell is in its power-down state: X low, XB at AVDD,
OUT low and OUTB at AVDD. Six copies sit in the analog part, on EN_CORE,
CAP_ON, OUT_ON and TRIM0 to TRIM2.

The devices are listed in the following table. The schematic gives the reason
for each size beside it.

| device   | kit devices                 | W / L (um)     | function                                    |
|----------|-----------------------------|----------------|---------------------------------------------|
| MI1, MI2 | sg13_lv_pmos, sg13_lv_nmos  | 1, 0.5 / 0.13  | input inverter on DVDD, makes INB           |
| MN1, MN2 | sg13_hv_nmos                | 4 / 0.45       | pull-downs of XB and X, gates at DVDD level |
| MP1, MP2 | sg13_hv_pmos                | 0.5 / 2        | weak latch, loses to MN1 and MN2 at 1.08 V  |
| MK       | sg13_hv_nmos                | 0.5 / 1        | pulls X down while XB is high               |
| MB1, MB2 | sg13_hv_pmos                | 2 / 0.45       | boost of XB, gates X and XBDLY              |
| MB3, MB4 | sg13_hv_pmos                | 3 / 0.45       | boost of X, gates XB and XDLY               |
| MP3, MN3 | sg13_hv_pmos, sg13_hv_nmos  | 1, 1.5 / 0.45  | OUT from XB                                 |
| MP4, MN4 | sg13_hv_pmos, sg13_hv_nmos  | 1.5, 2 / 0.45  | OUTB from X                                 |
| MP5, MN5 | sg13_hv_pmos, sg13_hv_nmos  | 0.3 / 2        | XBDLY, a slow copy of XB taken from OUT     |
| MP6, MN6 | sg13_hv_pmos, sg13_hv_nmos  | 0.3 / 2        | XDLY, a slow copy of X taken from OUTB      |

MP1 and MP2 must lose to a pull-down whose gate sees only 1.08 V at -40 C, so
in the first cut the node that had to rise did so through a 0.5 um by 2 um
PMOS. It rose about 1.3 ns after the other node fell, and OUT and OUTB were
1.28 to 1.44 ns apart on every edge. The hold switch takes its NMOS gate from
OUT and its PMOS gate from OUTB so that their charge injections cancel, which
needs the two edges together.

Each latch node now has a boost pair of two PMOS in series. The XB pair
conducts from the moment X falls until XBDLY has followed XB up through the
output inverter and the slow inverter MP5/MN5. The X pair works the same way
with XB and XDLY. In either latched state one device of each pair is off, so
MN1 and MN2 still fight only MP1 and MP2 when IN moves. The X pair is wider
because MN2 lets X go one inverter later than MN1 lets XB go. Both output
inverters have the wider NMOS, so the leading output switches a little later
and the lagging one a little earlier.

## 2 Cause of the fault

With AVDD up and DVDD at 0, IN and INB are both 0 and both pull-downs are
off. The latch is then symmetric, X and XB both follow AVDD up through MP1
and MP2, and both outputs sit low. In the analog part ENHB low turns the PMOS
enables on, VCM comes up and ONHB low turns the PMOS of the hold switch on.

## 3 Fix

MK is an NMOS from X to VSS with its gate on XB. While AVDD rises with DVDD
absent, MK pulls X down as soon as XB passes its threshold, and MP1 then takes
XB to AVDD, which is the power-down state. MK draws leakage only in either
latched state, because X is already low in power-down and XB is low in the
active state. With DVDD present MN1 and MN2 override it, and MK only delays X
until XB has fallen below its threshold. MK also holds X low when DVDD
collapses with IN low, where the first cut left X floating.

When DVDD comes up first, the pull-downs are driven before AVDD rises, so the
latch follows IN from the start.

## 4 Results

The block bench benches/blocks/lvshift.sp loads each copy with the gates of
the hold switch (NMOS 20 um, PMOS 40 um, both 0.45 um). It ramps AVDD over
1 us with DVDD at 0, brings DVDD up late with IN low and, in a second copy,
with IN following DVDD as a trim input does. A third copy ramps DVDD first,
and a fourth lets DVDD collapse under an active latch. Currents are means
into the cell's AVDD over 2 us of the transient. Delays run from IN at half
of DVDD to the output at half of AVDD, with 100 ps input edges.

The table gives the bench's figures, run by `signoff sim signoff/apf.toml
lvshift --corner tt` (and slow, fast) on the schematic. The first cut was run
at tt with the bench of commit b19b829, and the fix at commit a976471.

| figure                               | first cut, tt | tt        | slow      | fast      |
|--------------------------------------|---------------|-----------|-----------|-----------|
| AVDD current, DVDD absent            | 41018 nA      | 0.018 nA  | 0.014 nA  | 0.265 nA  |
| state, DVDD absent                   | both low      | power-down | power-down | power-down |
| AVDD current, DVDD late, IN low      | 0.0013 nA     | 0.0074 nA | 0.0051 nA | 0.258 nA  |
| state, DVDD late, IN low             | power-down    | power-down | power-down | power-down |
| state, DVDD late, IN high            | active        | active    | active    | active    |
| AVDD current, IN high                | 0.0013 nA     | 0.019 nA  | 0.015 nA  | 0.254 nA  |
| state, DVDD first, IN low            | power-down    | power-down | power-down | power-down |
| OUT rise, IN rising                  | 0.305 ns      | 0.564 ns  | 0.744 ns  | 0.472 ns  |
| OUTB fall, IN rising                 | 1.747 ns      | 0.546 ns  | 0.674 ns  | 0.479 ns  |
| skew, IN rising                      | 1442 ps       | 17.5 ps   | 69.7 ps   | 7.0 ps    |
| OUT fall, IN falling                 | 1.761 ns      | 0.679 ns  | 0.846 ns  | 0.592 ns  |
| OUTB rise, IN falling                | 0.478 ns      | 0.667 ns  | 0.847 ns  | 0.578 ns  |
| skew, IN falling                     | 1283 ps       | 12.4 ps   | 1.1 ps    | 14.0 ps   |
| state, DVDD collapsed under IN high  | active        | active    | active    | active    |

The six shifters then leak about 1.6 nA from AVDD at fast. The boost pairs
raised the leakage of the cell at fast from 0.20 to 0.26 nA.

The analog part was run once by hand with a deck that is not kept: apf_analog
of spice/apf.spice with AVDD ramped to the corner's supply over 1 us, DVDD at
0, EN_CORE, CAP_ON, OUT_ON and TRIM0 to TRIM2 at 0 through 1 kOhm, IN at VCM
through 100 Ohm and 2 pF at OUT. The figure is the mean AVDD current from 4
to 6 us, under `signoff sim` with the drawn cells extracted.

| level shifter    | corner | AVDD current, DVDD absent | VCM at 6 us |
|------------------|--------|---------------------------|-------------|
| commit 348fdf5   | tt     | 256.4 uA                  | 1.649 V     |
| commit a976471   | tt     | 0.372 nA                  | 0.491 V     |
| commit a976471   | slow   | 0.255 nA                  | 0.607 V     |
| commit a976471   | fast   | 4.88 nA                   | 0.370 V     |

VCM floats on its decoupling capacitor, as in any power-down, at whatever
level the ramp left it.

Two row benches were run at tt on commit a976471 to see the macro around the
new cell. The pd bench gave 0.231 uA of power-down current, as the sign-off
run of commit cd4194b did. The hold bench gave 14.06 mV of droop against
14.36 mV for the first cut run the same way, because the opening step fell
from 1.58 to 1.30 mV at code 3 and from 2.01 to 1.71 mV at code 0.

## 5 DVDD collapse under an active latch

With IN high the latch holds X at AVDD and XB at 0, and after DVDD has
collapsed every AVDD-side node is exactly as it was. Only a device that sees
IN, INB or DVDD can tell the two cases apart. An NMOS gated by one of them
conducts only while DVDD is present, so it can pull a node down but cannot
release one. A PMOS from AVDD gated by one of them sees at least AVDD less
DVDD, about 2.1 V, and conducts in both cases. Telling DVDD absent therefore
needs a pull-up that fights a DVDD-gated NMOS whenever DVDD is present, which
is a static current.

The cell leaves the latch active in that case. The bench's fourth copy still
had OUT at AVDD and OUTB at 0 V 8 us after DVDD reached 0, at all three
corners. A hand run of that copy alone over 100 ms, not kept, showed XB
rising by leakage once MN1 had let go. At fast the latch fell to power-down
between 1 and 10 ms, while at tt XB had reached only 0.41 V after 100 ms.
This is a leakage effect and must not be relied on.

A collapse during power-down leaves the EN_CORE, CAP_ON and OUT_ON shifters in
power-down, because MK holds their X low, and only the trim shifters keep
their code, which draws no current. A collapse while the macro is active
leaves it biased. Bringing it down would take a DVDD detector on AVDD. A
thick-oxide NMOS gated by DVDD would hold a node low against a pull-up of a
few nA, and that node would drive a pull-down on X in every shifter. The
pull-up current flows in power-down as long as DVDD is present, so it must fit
in the few tens of nA that AVDD may take at fast, and still beat the NMOS's
leakage at every corner. One detector for the six shifters would add a reset
pin to lvshift, while one inside every shifter would need no pin but six
pull-ups. Neither was built or simulated.

## 6 Not run

- Every figure above is of the schematic with its estimated 10 fF wire
  loads CW1 and CW2. The cell has been drawn since (design note Layout of
  the level shifter), and the estimates have left the schematic.
- No mismatch run was made.
- Of the row benches, only pd and hold were run, at tt alone.
- The loads of the trim shifters were not put in the bench. A hand run with
  the gates of the largest trim switch (two 12 um by 1 um NMOS) on OUT, not
  kept, gave an OUT rise of 1.05, 1.23 and 0.96 ns at tt, slow and fast.
- Hand runs with scratch decks, not kept, ramped AVDD over 10 ns to 100 us
  with DVDD at 0, and brought DVDD up over 100 us with IN high. They covered
  the three corners, sf and fs at -40 and 125 C, ss at 125 C, ss at 3.6 V
  and -40 C, and ff at -40 C. Every copy settled in the expected state. The
  bench deck at the same extra corners gave at most 146 ps of skew (sf,
  3.6 V, 1.08 V, 125 C).
