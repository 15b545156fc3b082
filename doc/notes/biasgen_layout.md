# Layout of the bias cell

## 1 Floorplan

The bias cell is drawn by layout/biasgen.tcl from the kit's device
generators, one finger per device, and covers 36.94 by 15.12 um. The NMOS
devices sit in one row along the bottom edge over the substrate tap, which
is the VSS side in the macro. The PMOS devices sit in one row at the top, in
a single n-well over its own tap. The five bias buses run in Metal3 between
the two rows (VBN, VCN, VCP, VBP and ENH from the bottom), and every drain
and diode gate reaches its bus on a Metal4 riser.

The IREF diode M0 and its copies M1 and M3 are built from 2u/2u units: two
for M0, two for M1 and one for M3. They are placed in the order D M0 M1 M3
M1 M0 D, so that the three devices share one centroid, and every unit has
its drain on its right-hand strip, so that all units face the same way. The
PMOS diode M2 and its copy M4 are built from 4u/2u units in the order
D M2 M4 M2 D. Each dummy (D) has its gate, source and drain tied to the tap
below it in Metal1, to VSS in the NMOS row and to AVDD in the PMOS row. A
single Metal3 strap carries the gates of each mirror, joined to the diode's
drain where its riser crosses the strap.

The power-down clamps MCL1 to MCL4 and the IREF switch MSW sit at the left
end, with the VCP diode M6 beside the PMOS clamps and the VCN diode M5 at the
right end of the NMOS row. The PMOS mirror is set 1.75 um (half a unit
pitch) off the NMOS mirror, so that no column holds two risers of different
nets at the same height. Every device lies within 2.6 um of a tie.

The pins are labelled as listed in the table below.

| pin  | layer  | place                                       |
|------|--------|---------------------------------------------|
| AVDD | Metal1 | n-well tap under the PMOS row               |
| VSS  | Metal1 | substrate tap under the NMOS row            |
| IREF | Metal4 | bottom edge, under MSW                      |
| ENH  | Metal3 | left end of its bus                         |
| ENHB | Metal3 | gate strap of MCL1 and MCL2, left end       |
| VBN  | Metal3 | left end of its bus                         |
| VCN  | Metal3 | left end of its bus                         |
| VBP  | Metal3 | left end of its bus                         |
| VCP  | Metal3 | left end of its bus                         |

The drain strips of M5 (0.5 um wide) are too short to carry a via2 with
its own Metal3 pad. Its drain and gate vias therefore share one Metal3
plate, and the Metal2 of both strips is extended 0.35 um below the active.
The first drawing had the generator's strips alone and failed M2.d (Metal2
area 0.144 um2) at both.

## 2 Checks

The results of `signoff run signoff/biasgen.toml` at commit 2943a3b and of
`make rules` are listed below.

| check                                  | result                                        |
|----------------------------------------|-----------------------------------------------|
| kit DRC (KLayout deck)                 | no errors                                     |
| LVS (netgen)                           | circuits match uniquely, 9 ports              |
| layout/layout_rules.py, LU.b           | worst 2.60 um against 20 um                   |
| layout/layout_rules.py, wide lines     | no violations                                 |
| area figure                            | 558.5 um2                                     |

The 19 drawn transistors meet the 12 of the schematic once the split units
are merged and the four dummies are dropped. Magic's full DRC style was not
run on this cell.

## 3 Extraction

The capacitance-only extraction gives 35.15 fF of wiring in all. The largest
couplings are listed below (same run).

| nets          | capacitance |
|---------------|-------------|
| VBN to VSS    | 7.54 fF     |
| VBP to AVDD   | 6.13 fF     |
| VBP to VSS    | 2.63 fF     |
| VBN to VCN    | 2.45 fF     |
| VCN to VSS    | 2.28 fF     |
| VBP to VCP    | 2.01 fF     |
| VCN to VCP    | 1.64 fF     |
| VCP to AVDD   | 1.55 fF     |

The schematic carried 20 fF on each bias line and 10 fF on IREF (CW1 to CW5)
for the runs to every block, which the drawn cell does not contain. These
estimates were removed from xschem/biasgen.sch, because LVS refuses an ideal
element in a schematic that a layout is matched against.

## 4 Wire estimates tripled

Before the estimates were removed, the trim bench was run on the schematic
at commit 8f0c2bc (`signoff sim signoff/apf.toml trim --corner tt`, the bias
cell as a schematic, the core, trim capacitor and hold switch extracted),
once as drawn and once with every estimate tripled in an edited copy of
build/netlist/biasgen.spice. The results are compared below.

| estimates          | code | phase after trim |
|--------------------|------|------------------|
| as drawn (20 fF, 10 fF) | 3 | 90.1509 deg   |
| tripled (60 fF, 30 fF)  | 3 | 90.1509 deg   |

The phase did not move in the fourth decimal, and the largest move in the
search was 0.001 deg at code 2. The bias lines are DC nodes, and nothing in
the trim bench drives them at 1 MHz, so no short bench sees the cell's
layout.

## 5 Sign-off row

The locked row is the phase after trim with the extracted bias cell and the
other cells as schematics. Its figures from `signoff run
signoff/biasgen.toml` at commit 2943a3b are listed below, beside the same
bench on the bias schematic (`signoff sim signoff/biasgen.toml trim --corner
tt,slow,fast --schematic`, same commit).

| corner | code | extracted bias cell | bias schematic | limit        |
|--------|------|---------------------|----------------|--------------|
| tt     | 3    | 89.8406 deg         | 89.8277 deg    | 85 to 95 deg |
| slow   | 0    | 92.1837 deg         | 92.1553 deg    | 85 to 95 deg |
| fast   | 7    | 87.5228 deg         | 87.5216 deg    | 85 to 95 deg |

The run ended SIGNOFF PASS in 16 s of wall time. The move of up to 0.03 deg
comes with the line voltages of section 6, which shift by a few mV because
the mirrors are split into units and the devices carry drawn junctions.

With the bias cell extracted in signoff/apf.toml as well, `signoff sim
signoff/apf.toml trim --corner tt` at commit 32c7a23 gives code 3 and
90.1643 deg, against 90.1509 deg with the bias schematic and its estimates.

`signoff run -j 2 signoff/apf_phase.toml` at commit e9e1a1a, with the bias
cell extracted, ended SIGNOFF PASS. Its figures are listed below beside
those of the README's run at commit e73e187, where the bias cell was a
schematic with its estimates.

| corner       | phase_samples, extracted bias | same, bias schematic | headroom, extracted bias | same, bias schematic |
|--------------|-------------------------------|----------------------|--------------------------|----------------------|
| slow         | 92.22 to 92.75 deg            | 92.10 to 92.68 deg   | 103.4 mV                 | 109 mV               |
| fast         | 87.42 to 87.97 deg            | 87.30 to 87.95 deg   | 129.4 mV                 | 127 mV               |
| fast_low     | not sampled                   | not sampled          | 126.2 mV                 | 124 mV               |
| rc_slow_hot  | 93.85 to 94.36 deg            | 93.77 to 94.31 deg   | 87.1 mV                  | 88 mV                |
| rc_fast_cold | 85.79 to 86.37 deg            | 85.63 to 86.33 deg   | 98.7 mV                  | 104 mV               |

The headroom at slow and rc_fast_cold fell by about 5 mV and stays above
its limit of 50 mV. The bias lines of the extracted cell differ from the
schematic's by a few mV (section 6), and the line that moves the headroom
was not traced.

## 6 Bias lines and current

The cell alone was run in ngspice at tt and 27 C with AVDD at 3.3 V, 10 uA
from AVDD into IREF, ENH high and ENHB low (an operating point on the
schematic netlist and on the extracted netlist of the run of section 2). The
results are listed below.

| quantity                          | extracted | schematic |
|-----------------------------------|-----------|-----------|
| VBN                               | 0.9184 V  | 0.9200 V  |
| VCN                               | 1.1923 V  | 1.1951 V  |
| VBP                               | 2.2256 V  | 2.2236 V  |
| VCP                               | 1.9649 V  | 1.9616 V  |
| AVDD current with IREF            | 30.80 uA  | 30.86 uA  |

The cell draws 0.8 uA more than the 30 uA of the architecture in both
netlists. The copies M1 and M3 run at a higher drain voltage than M0
(VBP and VCP against VBN), so the lines carry a little more than their
ratios. The drawing does not change this.

## 7 Not run

The full sign-off of signoff/apf.toml with the extracted bias cell (its
benches other than trim at tt), the mismatch benches
(offset, offset_pairs) and the noise benches were not run on the extracted
bias cell. Magic's full DRC style was not run.

## 8 Proposed text

For section 9 of the datasheet:

The bias cell covers 36.94 by 15.12 um. Its NMOS devices form one row over
the substrate tie and its PMOS devices one row in a single n-well, with the
bias lines in Metal3 between them. The IREF diode and its copies are
interdigitated from 2u/2u units (D M0 M1 M3 M1 M0 D) and the PMOS diode and
its copy from 4u/2u units (D M2 M4 M2 D), with dummies at both ends.

For the drawn-cell table of the README:

| configuration | cell area | row | tt | slow | fast | layout |
|---------------|-----------|-----|----|------|------|--------|
| biasgen | 36.94 by 15.12 um | phase | 89.84 deg | 92.18 deg | 87.52 deg | doc/biasgen_layout.png |
