# Layout of the VCM reference

## 1 Floorplan

The reference is drawn by layout/vcmref.tcl from the kit's device generators
and covers 95.2 by 62.1 um. The transistors sit in one row along the bottom
edge, over a substrate tap strip and an AVDD bus in Metal3. The rhigh units
fill one row above them, and the two MIM capacitors take the right side. A
Metal3 channel between the transistor row and the resistor row carries one
net for each track (ENHB, VCM, D1, D2, TAPF), with Metal4 drops to the
devices and to the resistor heads.

The transistor row holds, from the left:

| group          | devices      | well                                             |
|----------------|--------------|--------------------------------------------------|
| string switch  | MSW, MFS     | one n-well on AVDD with its tap                  |
| clamp          | MCLF         | substrate                                        |
| mirror         | MD1, MS      | substrate, side by side                          |
| replica diode  | MD2          | isolated p-well on D1, nBuLay and AVDD n-well ring |
| follower       | MF           | isolated p-well on VCM, nBuLay and AVDD n-well ring |

MD1 and MS share the substrate row and the same 2 um gate, and MD2 sits
next to them in its own well with MF beyond it. The isolated wells follow the
input follower of the core: the generator's guard ring is the body and is
joined to the source strip in Metal1, both gate ends carry contacts (pSD.j1),
and the n-well ring has its tap along the bottom edge on the AVDD bus.

All resistors are rhigh units of 0.5 by 32 um in one row of 52. The string
is placed as dummy, RT, RT, RB, RB, dummy, so both halves see the same
neighbours. The 45 units of the tap filter (1440 um in all) follow as one serpentine
joined in Metal1 at alternate heads, and a last dummy closes the row. The
first cut matched the schematic's four 360 um units (RF0 to RF3) only
because LVS merges series resistors, and the noise_devices and offset_pairs
benches, which match the extracted units to schematic devices one by one,
then failed. The schematic now draws the string as RT0, RT1, RB0 and RB1 and
the filter as RF0 to RF44, the layout's own units (commit d1d4bc1). The generator's guard ring around the row is the VSS tie of the
resistors and is tied to the substrate strip in Metal4. CD (36 um) and CF
(20 um) have their Metal5 bottom plates on the resistor ring and their top
plates reached in TopMetal1 from the left.

![Drawn VCM reference](../vcmref_layout.png)

## 2 Checks

The results below come from `signoff run signoff/vcmref.toml -j 2` at commit
f88edcb and from `make rules` on the same GDS.

| check                    | result                                     |
|--------------------------|--------------------------------------------|
| KLayout DRC of the kit   | clean                                      |
| netgen LVS               | unique match, 19 devices and 12 nets       |
| LU.b (layout_rules.py)   | worst 10.79 um against 20 um               |
| wide-line spacing        | no violation                               |
| extraction (C only)      | 282.9 fF of wiring                         |

Two fixes were needed on the way. Magic writes an rhigh without the nSD
layer (7/0) that the kit needs over its body, and a flat GDS no longer tells
an rhigh from an rppd. layout/resistor_layers.py therefore takes `--rhigh`,
which adds nSD over every resistor and its heads with the 0.18 um margin of
its pSD, and the Makefile passes it for the cells listed in RHIGH_CELLS.
The generator's 0.3 um PMOS (MFS) places its strip metal1 within 0.168 um of
its own gate pad (M1.b). The script cuts 0.02 um off the top of both strips
after the cell is flattened, which leaves the contacts enclosed by 0.07 um
along the strip.

## 3 Extraction

The extraction gives 282.9 fF of wiring in all. The largest part is
155.6 fF from the heads and Metal1 bridges of the resistor row to VSS, about
3.5 fF on each inner node of the serpentine, and 47.7 fF between neighbouring
bridges. This is in addition to the body capacitance of the rhigh model
(about 34 fF for every 360 um), which is simulated in the schematic too. The
table lists the largest couplings between named nets (capacitance only,
extracted netlist of the run above).

| nets            | capacitance |
|-----------------|-------------|
| VCM to VSS      | 12.20 fF    |
| TAPF to VSS     | 9.73 fF     |
| D1 to VSS       | 8.17 fF     |
| D1 to D2        | 6.42 fF     |
| VCM to TAPF     | 6.16 fF     |
| AVDD to VCM     | 4.25 fF     |
| D2 to TAP       | 3.18 fF     |
| AVDD to VSS     | 3.15 fF     |

TAP carries 7.95 fF in all, against the 5 fF estimate (CW2), and VCM
25.5 fF against 20 fF (CW1). VCM to TAPF is the follower's gate to its own
source, which the follower bootstraps.

## 4 Wire estimates

CW1 and CW2 were removed from xschem/vcmref.sch, because the sign-off tool
refuses ideal elements in a schematic that a layout is matched against.
Before that, the trim bench was run on the schematic with the estimates as
they were and tripled in a copy of the netlist (`signoff sim signoff/apf.toml
trim --corner tt` at commit 8f0c2bc, drawn core, trim capacitor and hold
switch, vcmref schematic).

| CW1 on VCM | CW2 on TAP | code | phase        |
|------------|------------|------|--------------|
| 20 fF      | 5 fF       | 3    | 90.1509 deg  |
| 60 fF      | 15 fF      | 3    | 90.1509 deg  |

The phase does not move in the fourth decimal. VCM and TAP are held at DC in
the trim search, so their wiring does not reach the row. The wake and the
release step do see it, and they are judged by the block bench of the
reference in signoff/apf.toml, which now reads the drawn cell.

## 5 Results

The locked row on the extracted cell, with the other cells as schematics,
is given in the table below (`signoff run signoff/vcmref.toml -j 2`, commit
f88edcb).

| corner | phase       | limit        |
|--------|-------------|--------------|
| tt     | 89.8313 deg | 85 to 95 deg |
| slow   | 92.1639 deg | 85 to 95 deg |
| fast   | 87.5237 deg | 85 to 95 deg |

With every drawn cell extracted, the trim bench of signoff/apf.toml gives
90.155 deg at code 3 (`signoff sim signoff/apf.toml trim --corner tt`,
commit 4d469fe).

The block bench of the reference is compared in the table below between the
drawn cell (signoff/apf.toml at commit 4d469fe) and the schematic without
the estimates (signoff/apf.toml as at commit 8f0c2bc, run on the tree of
commit f88edcb), both at tt. The schematic with the estimates gave 2.13 us
and 1.16 mV at commit 1c515ce.

| figure                     | drawn cell | schematic |
|----------------------------|------------|-----------|
| VCM                        | 1.6486 V   | 1.6486 V  |
| VCM error from AVDD/2      | -1.429 mV  | -1.431 mV |
| supply current             | 13.48 uA   | 13.50 uA  |
| output resistance at 1 kHz | 10.71 kOhm | 10.70 kOhm |
| settling after a wake      | 1.07 us    | 2.17 us   |
| step at release            | 0.87 mV    | 1.18 mV   |

The settling time is the last time VCM is outside 1 mV of its final level.
On the schematic the release step exceeds 1 mV, so the time ends after the
release at 1.5 us. On the drawn cell the step stays inside the band and the
time ends with the wake itself. The smaller step was not traced to one
cause. The drawn cell adds the head capacitance along the filter and
simulates its transistors with drawn junction areas (pre_layout=0).

The same two runs at slow and fast are compared in the next table (drawn
cell at commit 4def1c7, schematic as above).

| figure                               | slow, drawn | slow, schematic | fast, drawn | fast, schematic |
|--------------------------------------|-------------|-----------------|-------------|-----------------|
| VCM error from AVDD/2                | -0.946 mV   | -0.947 mV       | -2.255 mV   | -2.259 mV       |
| supply current                       | 7.34 uA     | 7.35 uA         | 24.36 uA    | 24.41 uA        |
| settling after a wake                | 1.54 us     | 1.49 us         | 1.79 us     | 2.38 us         |
| step at release                      | 0.85 mV     | 1.08 mV         | 1.02 mV     | 1.42 mV         |
| VCM 0.2 us after release, from final | -0.79 mV    | 0.13 mV         | 1.05 mV     | 1.44 mV         |

At slow, VCM 0.2 us after release lies 0.79 mV below its final level on the
drawn cell and 0.13 mV above it on the schematic, which points to a filtered
tap that has settled less by release. At fast it is 1.05 mV on the drawn
cell against 1.44 mV on the schematic.

## 6 Proposed text

For section 9 of the datasheet:

> The VCM reference covers 95.2 by 62.1 um. Its string and the 45 units of
> the tap filter are 0.5 by 32 um rhigh units in one row with dummies, and
> the replica diode MD2 and the follower MF each sit in an isolated p-well
> tied to its source, beside the mirror MD1 and MS. The drawn cell adds
> 282.9 fF of wiring, mostly at the filter's heads, and settles within 1 mV
> 1.07 us after a wake with a 0.87 mV step at release (block bench at tt,
> extracted cells).

For the README's table of drawn cells:

| configuration | cell area                   | row        | tt        | slow      | fast      | layout               |
|---------------|-----------------------------|------------|-----------|-----------|-----------|----------------------|
| vcmref        | 95.2 by 62.1 um             | phase      | 89.83 deg | 92.16 deg | 87.52 deg | doc/vcmref_layout.png |
