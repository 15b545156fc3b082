# Layout of the level shifter

## 1 Design

The level shifter is drawn by layout/lvshift.tcl from the kit's device
generators and covers 37.2 by 32.2 um (1197.8 um2, the sign-off figure
lvshift.area_um2). The thick-oxide devices stand in two rows. The NMOS row
sits over a substrate tie strip (VSS), and the PMOS row sits in one AVDD
n-well over its well tie strip. Both rows are mirrored about one vertical axis
in the order below, so MP1 faces MP2, MN1 faces MN2, the XB boost pair faces
the X boost pair and each output inverter and delay copy faces its twin. MK
takes the axis.

| row  | left of the axis            | axis | right of the axis           |
|------|-----------------------------|------|-----------------------------|
| PMOS | MP5, MP3, MB1, MB2, MP1     |      | MP2, MB4, MB3, MP4, MP6     |
| NMOS | MN5, MN3, MN1               | MK   | MN2, MN4, MN6               |

The thin-oxide inverter (MI1, MI2) stands at the left, 4.5 um from the
nearest thick diffusion, so that the thick-oxide marker that Magic derives
around the thick devices stays clear of it. MI1 has its own DVDD n-well, 3.1
um from the AVDD well, with its own well tie. MI2 has a thin-oxide substrate
tie, joined in Metal1 to the tie strip of the NMOS row. LU.b is met with
2.60 um at worst.

MN1 and MN2 are drawn as two fingers of 2 um each, because the schematic's
w=4u with ng=2 is the total width. The generators' gate pads are above the
active area on every device.

Sources on a supply drop to their tie strip in Metal1. Every other net runs
on one Metal3 track in each routing channel it reaches. Drains, and both
terminals of MB2 and MB4, leave their strips on Metal2 towards the channel
under their row, and gates leave their pads on Metal2 towards the channel
over it. Metal4 trunks join a net's tracks. The channels are listed in the following
table, from the bottom of the cell.

| channel              | nets                                              |
|----------------------|---------------------------------------------------|
| under the NMOS row   | INB, XB, X, OUT, OUTB, XBDLY, XDLY                |
| over the NMOS row    | IN, INB, XB, X, OUT, OUTB (NMOS gates)            |
| under the PMOS row   | INB, XB, X, OUT, OUTB, XBDLY, XDLY, BXB, BX       |
| over the PMOS row    | IN, XB, X, OUT, OUTB, XBDLY, XDLY (PMOS gates)    |

The trunks of XB and X stand on MN1 and MN2, those of OUT and OUTB on MN3 and
MN4, and those of XBDLY and XDLY on MN5 and MN6, so they are mirrored too. The
track order in each channel is not mirrored.

The pins are labelled in the top cell as given below.

| pin  | layer  | place                                             |
|------|--------|---------------------------------------------------|
| AVDD | Metal1 | well tie strip of the PMOS row, right end         |
| VSS  | Metal1 | substrate tie strip of the NMOS row, right end    |
| DVDD | Metal1 | well tie of the DVDD well, left                   |
| IN   | Metal3 | IN track over the NMOS row, left                  |
| OUT  | Metal3 | OUT track over the PMOS row                       |
| OUTB | Metal3 | OUTB track over the PMOS row                      |

![Drawn level shifter](../lvshift_layout.png)

## 2 DRC and LVS

`signoff run signoff/lvshift.toml` at commit 8eb3189 passes DRC (the kit's
KLayout deck), netgen LVS and the extraction, and `make rules` passes on the
cell. Magic's own DRC style was not run.

The first drawing failed in three ways, each fixed in the script.

- The generator's Metal2 over the gate pad of a 0.13 um thin-oxide device
  comes within 0.12 um of the Metal2 on its strips (M2.b, 4 markers). The
  thin devices are generated without the gate via, and their gates leave the
  pad on Metal1 up to a via1 0.9 um above the active area.
- The strips of the 0.3 um and 0.5 um wide devices carry too little metal
  (M1.d, 4 markers, and M2.d, 8 markers). Every source strip's Metal2 and
  every drain strip's Metal1 is lengthened below the active area.
- LVS read MN1 and MN2 as 8 um wide, from 4 um fingers. They are now 2 um
  fingers.

## 3 Extraction

The capacitance-only extraction (signoff run at commit 8eb3189) adds 53.1 fF
of wiring (lvshift.wiring_fF). The largest couplings are given in the
following table.

| nets       | capacitance |
|------------|-------------|
| X, VSS     | 4.26 fF     |
| XB, VSS    | 3.98 fF     |
| OUTB, VSS  | 3.81 fF     |
| OUT, VSS   | 3.42 fF     |
| INB, VSS   | 3.25 fF     |
| IN, VSS    | 2.97 fF     |
| XDLY, VSS  | 2.78 fF     |
| X, XB      | 2.72 fF     |

OUT and OUTB carry 3.4 and 3.8 fF to VSS and 1.3 and 1.4 fF to AVDD, about
half of the 10 fF that the schematic's estimates CW1 and CW2 gave them.

## 4 Wire estimates tripled

Before CW1 and CW2 left the schematic, the bench of the locked row was run on
the schematic of commit 8f0c2bc with the estimates as they were (10 fF) and
tripled (30 fF, in an uncommitted copy of the netlist), by `signoff sim
signoff/lvshift.toml supply_order --corner CORNER --schematic` with the
configuration of commit 2683d68. The trim bench
was run the same way at tt with apf.toml of commit 078ac47.

| figure                         | corner | 10 fF        | 30 fF        |
|--------------------------------|--------|--------------|--------------|
| AVDD current, DVDD absent      | tt     | 0.3981 nA    | 0.3982 nA    |
| AVDD current, DVDD absent      | slow   | 0.0979 nA    | 0.0988 nA    |
| AVDD current, DVDD absent      | fast   | 6.1809 nA    | 6.1813 nA    |
| phase at the trimmed code 3    | tt     | 90.151 deg   | 90.151 deg   |

Neither figure moves by more than 1 %. The trim bench's figures are the same
to the last digit printed, and again with the cell extracted, so the phase
row does not see the level shifter's wiring.

## 5 Results

The locked row powerdown_dvdd_absent (at most 1 uA) was run by `signoff run
signoff/lvshift.toml` at commit 8eb3189, with the six level shifters
extracted and the other cells as schematics. The configuration ends SIGNOFF
PASS.

| corner | AVDD current, DVDD absent | fault mk_source_open |
|--------|---------------------------|----------------------|
| tt     | 0.515 nA                  | 163.4 uA             |
| slow   | 0.150 nA                  | 93.0 uA              |
| fast   | 6.124 nA                  | 240.0 uA             |

The fault tests/faults/mk_source_open.patch leaves out the Metal1 from MK's
source strip to the substrate tie, so MK floats and X and XB both follow AVDD
up. The row catches it at every corner.

With the cell extracted in apf.toml (commit 8eb3189, tt), the block bench
`signoff sim signoff/apf.toml lvshift --corner tt` gives the figures below,
beside the same bench run with `--schematic` (no wire estimates).

| figure                      | schematic | extracted |
|-----------------------------|-----------|-----------|
| AVDD current, DVDD absent   | 0.018 nA  | 0.036 nA  |
| OUT rise, IN rising         | 0.483 ns  | 0.631 ns  |
| OUTB fall, IN rising        | 0.525 ns  | 0.650 ns  |
| skew, IN rising             | 41.7 ps   | 19.5 ps   |
| OUT fall, IN falling        | 0.650 ns  | 0.866 ns  |
| OUTB rise, IN falling       | 0.611 ns  | 0.791 ns  |
| skew, IN falling            | 39.0 ps   | 75.5 ps   |

Every state figure of the bench is unchanged (power-down with DVDD absent or
late with IN low, active otherwise). The falling skew of 75.5 ps is the
largest seen at tt. It is not a row, but the hold switch's charge cancelling
depends on it. The hold bench `signoff sim signoff/apf.toml hold --corner tt`
at commit 8eb3189 gives 14.874 mV of droop at 85 C (at most 50 mV), with 1.554 mV of
opening step at code 3 and 1.994 mV at code 0. The trim bench at tt gives
90.151 deg at code 3, as on the schematic.

## 6 Not run

- The block bench, the hold bench and the trim bench were run at tt only on
  the extracted cell.
- signoff/apf.toml and signoff/apf_phase.toml were not run in full with the
  cell extracted.
- The supply-order bench was run only with AVDD first and only to the end of
  the DVDD-absent window, as the row needs.
- Magic's full DRC style and a resistance extraction were not run, and no
  mismatch run was made.

## 7 Proposed text

For section 9 of the datasheet: "The level shifter covers 37.2 by 32.2 um.
Its NMOS and PMOS rows are mirrored about one axis, with MP1 against MP2, MN1
against MN2 and the two boost pairs against each other, and MK on the axis.
The thin-oxide input inverter stands apart at the left in its own DVDD
n-well, and every bench simulates the six copies extracted."

For the configuration table of the README:

| configuration          | kind   | what it judges                                                          |
|------------------------|--------|-------------------------------------------------------------------------|
| signoff/lvshift.toml   | analog | DRC, LVS and extraction of the drawn level shifter, and its locked DVDD-absent row |
