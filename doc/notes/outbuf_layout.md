# Layout of the output buffer

## 1 Floorplan

The output buffer is drawn by layout/outbuf.tcl from the kit's device
generators and covers 42.34 by 25.2 um (1067.0 um2, the sign-off figure
outbuf.area_um2). The NMOS devices stand in one row over a substrate tie
strip (VSS). The top current source stands in a PMOS row in one AVDD n-well
over its well tie strip, and the follower XMFOLLOW stands at the right end of
the same row in its own n-well, whose tie strip is joined in Metal1 to the
follower's source strips (OUT). The two n-wells are 3.0 um apart. The order
of each row is given in the following table, from the left.

| row  | devices                                                          |
|------|------------------------------------------------------------------|
| PMOS | XMCLAMPT, XMTOPDIODE, XMTOP (23 fingers), then XMFOLLOW (8 fingers) in its own well |
| NMOS | XMFEEDSW, XMFEED, XMSINKSW, XMSINK (4 fingers), XMCLAMPM, XMPULL, XMDIODE, XMSHUNT (4 fingers), then RBREAK |

XMFOLLOW sits just right of XMSHUNT and over RBREAK, so that the
shunt loop (SENSE, RBREAK, MIRROR, XMSHUNT and back to OUT) closes within
the right third of the cell. The SENSE track runs only under the follower,
RBREAK's upper head rises straight to it, and the OUT and MIRROR trunks stand
on XMSHUNT and XMDIODE. XMTOPDIODE is one finger of the same size as the 23
fingers of XMTOP beside it. No matched pair is otherwise needed in this cell,
so no dummies are drawn.

Sources on a supply drop to their tie strip in Metal1. Every other net runs
on one Metal3 track in each routing channel it reaches. Drains, and both
terminals of XMFEED and XMSINK, leave their strips on Metal2 towards the
channel under their row, gates leave their pads on Metal2 towards the channel
over it, and Metal4 trunks join a net's tracks. The channels are listed in
the following table, from the bottom of the cell.

| channel              | nets                                          |
|----------------------|-----------------------------------------------|
| under the NMOS row   | TOPBIAS, FEEDFOOT, SINKFOOT, MIRROR, OUT      |
| over the NMOS row    | RELH, VBN, RELHB, MIRROR (NMOS gates)         |
| under the PMOS row   | TOPBIAS, OUT, SENSE                           |
| over the PMOS row    | RELH, TOPBIAS, Z (PMOS gates)                 |

RBREAK is one rppd of 1 by 4 um with the generator's guard ring, placed 3.2
um right of the NMOS row. At 2.2 um the ring's active came 0.27 um from the
thick-oxide marker that Magic derives over the tie strip (TGO.b, 1 marker),
so it was moved out by 1 um. The pins are labelled in the top cell as given
below.

| pin           | layer  | place                                            |
|---------------|--------|--------------------------------------------------|
| AVDD          | Metal1 | well tie strip of XMTOP, left end                |
| VSS           | Metal1 | substrate tie strip, left end                    |
| Z             | Metal3 | Z track over XMFOLLOW                            |
| OUT           | Metal3 | OUT track under the PMOS row, at the OUT trunk   |
| VBN           | Metal3 | VBN track over the NMOS row                      |
| RELH          | Metal3 | RELH track over the NMOS row                     |
| RELHB         | Metal3 | RELHB track over the NMOS row                    |
| VCN, VBP, VCP | Metal3 | short stubs at the bottom left, not connected    |

VCN, VBP and VCP are pins of the schematic that no device uses. They are
kept on unconnected stubs, so that the drawn cell has the schematic's ports.

![Drawn output buffer](../outbuf_layout.png)

## 2 DRC and LVS

The results of `signoff run signoff/outbuf.toml` at commit dcd5611 and of
`python3 layout/layout_rules.py build/gds/outbuf.gds` (the rule script of
`make rules`) on the same GDS are listed below.

| check                                  | result                              |
|----------------------------------------|-------------------------------------|
| kit DRC (KLayout deck)                 | no errors                           |
| LVS (netgen)                           | circuits match uniquely, 10 ports   |
| LU.b                                   | worst 4.60 um against 20 um         |
| wide-line spacing (M1.e, M3.e, M4.e)   | no violations                       |
| extraction (capacitance only)          | 86.19 fF of wiring                  |

Magic's own DRC style, antenna rules and a resistance extraction were not
run.

## 3 Extraction

The largest couplings of the extraction of section 2 are listed in the
following table.

| nets             | capacitance |
|------------------|-------------|
| OUT, AVDD        | 18.08 fF    |
| TOPBIAS, AVDD    | 12.93 fF    |
| OUT, SENSE       | 6.80 fF     |
| VBN, VSS         | 6.55 fF     |
| MIRROR, VSS      | 6.38 fF     |
| OUT, VSS         | 5.08 fF     |
| TOPBIAS, VSS     | 4.27 fF     |
| TOPBIAS, OUT     | 3.37 fF     |
| Z, OUT           | 3.32 fF     |

The schematic's estimates, now removed, are compared with the extracted
totals below.

| net     | estimate (CW1 to CW4) | extracted total |
|---------|-----------------------|-----------------|
| Z       | 10 fF                 | 5.47 fF         |
| OUT     | 30 fF                 | 38.87 fF        |
| MIRROR  | 10 fF                 | 11.41 fF        |
| TOPBIAS | 10 fF                 | 21.33 fF        |

Most of OUT's wiring is the OUT track under XMTOP, which runs along the AVDD
tie strip, and OUT's load is 2 pF outside the cell. Z carries 3.3 fF to OUT,
which the follower bootstraps. TOPBIAS is a DC node.

## 4 Wire estimates tripled

Before CW1 to CW4 left the schematic, the trim bench was run on the buffer's
schematic at commit d0a2f1a (`signoff sim signoff/apf.toml trim --corner tt`,
the buffer as a schematic and the six other drawn cells extracted), once with
the estimates as they were and once with every estimate tripled in an
uncommitted copy of build/netlist/outbuf.spice.

| estimates                             | code | phase after trim |
|---------------------------------------|------|------------------|
| as drawn (10, 30, 10 and 10 fF)       | 3    | 90.168 deg       |
| tripled (30, 90, 30 and 30 fF)        | 3    | 90.293 deg       |

The phase moved by 0.125 deg, and every code of the search moved by the
same amount, so the trim bench does see the buffer's wiring, mostly through
the load on OUT. This is about 6 % of one trim step (about 2.3 deg).

## 5 Results

The locked row is the phase after trim with the extracted buffer and the
other cells as schematics. Its figures from `signoff run
signoff/outbuf.toml` at commit dcd5611, which ended SIGNOFF PASS, are listed
below beside the same bench on the buffer's schematic without the estimates
(`signoff sim signoff/outbuf.toml trim --corner tt,slow,fast --schematic`,
commit 8e4c2b0).

| corner | code | extracted buffer | buffer schematic | limit        |
|--------|------|------------------|------------------|--------------|
| tt     | 3    | 89.725 deg       | 89.769 deg       | 85 to 95 deg |
| slow   | 0    | 92.058 deg       | 92.097 deg       | 85 to 95 deg |
| fast   | 7    | 87.417 deg       | 87.466 deg       | 85 to 95 deg |

With the buffer extracted in signoff/apf.toml as well (commit 8e4c2b0, every
drawn cell extracted), `signoff sim signoff/apf.toml trim --corner tt` gives
code 3 and 90.062 deg, against 90.168 deg with the buffer's schematic and its
estimates.

The stab bench (`signoff sim signoff/apf.toml stab --corner CORNER`, commit
8e4c2b0, every drawn cell extracted) gives the loop margins below. Every loop
keeps at least 50 deg. The buffer's loop had 57.2 deg at tt in the sign-off
run at commit d1d4bc1, with the buffer as a schematic.

| loop          | tt        | slow      | fast      |
|---------------|-----------|-----------|-----------|
| buffer        | 55.67 deg | 61.11 deg | 55.03 deg |
| XN stage      | 61.32 deg | 63.15 deg | 59.90 deg |
| XP stage      | 55.05 deg | 58.01 deg | 53.66 deg |
| Z to XP       | 85.11 deg | 90.10 deg | 84.38 deg |

The buffer bench `signoff sim signoff/apf.toml outbuf_hd2 --corner tt` at
commit 8e4c2b0 is compared below with the same bench run with `--schematic`
(every cell a schematic, no estimates).

| figure              | schematic | extracted |
|---------------------|-----------|-----------|
| HD2                 | -77.21 dB | -78.16 dB |
| THD                 | -77.15 dB | -78.10 dB |
| output conductance  | 2.406 mS  | 2.394 mS  |
| input capacitance   | 7.31 fF   | 4.57 fF   |
| current             | 67.02 uA  | 66.42 uA  |

The current stays within the 70 uA of the buffer's budget.

## 6 Margins and the phase samples

The first run of `signoff run -j 1 signoff/apf_phase.toml` with the buffer
extracted (commit 97e6892) failed the headroom row with no value at every
corner. The op bench found the buffer's top source and follower by their
nets and required exactly one device of each, which the schematic has. The
extracted cell gives XMTOP as 23 fingers and XMFOLLOW as 8, and Magic writes
about half of them with drain and source swapped, so the bench stopped with
"12 current sources on OUT and 4 followers of Z". benches/op.py now takes
every finger between OUT and AVDD as the top source and every finger with
its gate on Z and one side on OUT as the follower, and reports the least
margin of each group (tests/test_op_buffer.py).

`signoff run -j 2 signoff/apf_phase.toml` at commit 416495c, with every drawn
cell extracted, then ended SIGNOFF PASS. Its figures are listed below beside
those of the datasheet's run at commit d1d4bc1, where the buffer was a
schematic with its estimates. The buffer margin of the tt row is from
`signoff sim signoff/apf.toml op --corner tt` at the same commit.

| corner       | phase_samples       | same, buffer schematic | headroom  | buffer margin |
|--------------|---------------------|------------------------|-----------|---------------|
| tt           | not sampled         | not sampled            | 117.3 mV  | 262.8 mV      |
| slow         | 92.48 to 92.81 deg  | 92.59 to 92.93 deg     | 103.4 mV  | 30.4 mV       |
| fast         | 87.70 to 88.10 deg  | 87.81 to 88.22 deg     | 129.4 mV  | 499.5 mV      |
| fast_low     | not sampled         | not sampled            | 126.2 mV  | 199.3 mV      |
| rc_slow_hot  | 94.06 to 94.40 deg  | 94.19 to 94.53 deg     | 87.1 mV   | 72.6 mV       |
| rc_fast_cold | 86.11 to 86.52 deg  | 86.21 to 86.63 deg     | 98.7 mV   | 460.6 mV      |

Every sample moved down by about 0.1 deg, as at tt in section 5. The buffer
margins are within 5 mV of the datasheet's table of the output level.

## 7 Not run

- signoff/apf.toml was not run in full with the buffer extracted. Of its
  benches, stab was run at tt, slow and fast, and trim, outbuf_hd2, supply
  and op at tt only. The supply bench at commit
  8e4c2b0 gives 325.1 uA of active current at tt (at most 400 uA).
- `signoff sim signoff/apf.toml noise_devices --corner tt` at commit
  5ca7dd8 gives 114.78 nV/rtHz at OUT, 1.10 % of it from the buffer. The
  mismatch bench offset_pairs was run with 2 samples only, to see that it
  groups the extracted buffer's fingers, and its figures are not given.
- The tripled-estimate run was made at tt only.
- Magic's full DRC style, a resistance extraction and a mismatch run of the
  buffer's own devices were not made.

## 8 Proposed text

For section 9 of the datasheet: "The output buffer covers 42.34 by 25.2 um.
The follower stands in its own n-well tied to OUT at the right end of the
PMOS row, over RBREAK and beside the shunt device, so that the shunt loop
stays short. The 23 fingers of the top source fill the AVDD well to its left.
Every bench simulates the buffer extracted."

For the configuration table of the README:

| configuration          | kind   | what it judges                                                          |
|------------------------|--------|-------------------------------------------------------------------------|
| signoff/outbuf.toml    | analog | DRC, LVS and extraction of the drawn output buffer, and its locked phase row |
