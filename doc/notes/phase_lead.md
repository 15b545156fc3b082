# Phase lead across R1

At slow transistors and passives with 85 C the trim stops at code 0, and the
section lagged by 95.51 to 95.83 deg after trim over the five fixed-seed
samples, above the 95 deg limit of the row phase_samples. The excess is the
phase error of the XN branch, whose current through C is copied into Z. A
capacitor across R1 turns R1 into R1/(1 + sR1CLEAD), which leads by about
wR1CLEAD at 1 MHz and lowers the lag and the magnitude ripple together.

## 1 Design

CLEAD (cap_cmim) in series with RLEAD (rppd) runs from XN to CAP beside R1,
with the internal node LEAD between them. CLEAD alone would load XN at high
frequency and lower the second pole of the XN loop. RLEAD parts it from XN
above about 40 MHz and barely touches the lead at 1 MHz. The table gives the
adopted devices.

| device | part     | size               | value    | nodes     |
|--------|----------|--------------------|----------|-----------|
| RLEAD  | rppd     | w 2 um, l 61.64 um | 8.0 kOhm | XN, LEAD  |
| CLEAD  | cap_cmim | 17.5 um square     | 0.46 pF  | LEAD, CAP |

RLEAD is one unit of the R1 row. It is drawn as a row of its own at x = 14.5
um, opposite RB, so the row R2 R2 R1 R2 R2 and its dummies are untouched and
keep their common centroid. CLEAD lies under the XP degeneration pair, inside
the outline of the core before the branch (14532 um2). The larger CCP of
section 4 later took the core to 15089 um2. Its bottom plate
meets CAP at the foot of R1 in Metal5, and its top plate reaches the foot of
RLEAD through TopMetal1 and a Metal4 strap.

## 2 Choice of values

Each pair was drawn, extracted and simulated on the extracted core with the
other cells as schematics. The lags are the nominal sample of `signoff sim
signoff/apf_phase.toml trim --corner rc_slow_hot` (and rc_fast_cold) with
`--samples 0`. The magnitude is mag_pp_db of `signoff sim signoff/apf.toml ac
--corner tt|slow|fast --samples 0`, and the margins are those of the stab
bench (`signoff sim signoff/apf.toml stab` at tt, slow and fast,
`signoff/apf_phase.toml` at the two crossings), given as XN / XP. The first
row is the core before the branch (commit 83c0bd5).

| CLEAD             | RLEAD               | lag, rc_slow_hot | lag, rc_fast_cold | magnitude tt / slow / fast | margins, tt | margins, slow | margins, fast | margins, rc_slow_hot | margins, rc_fast_cold |
|-------------------|---------------------|------------------|-------------------|----------------------------|-------------|---------------|---------------|----------------------|-----------------------|
| none              | none                | 95.67 deg        | 87.02 deg         | 0.62 / 0.74 / 0.65 dB      | 72.1 / 51.0 | 72.7 / 51.2   | 71.9 / 49.3   | 73.3 / 54.4          | 70.8 / 46.2           |
| 0.39 pF (16 um)   | 3.0 kOhm (22.9 um)  | 94.23 deg        | 86.21 deg         | 0.49 / 0.56 / 0.54 dB      | 49.4 / 51.7 | 50.4 / 51.9   | 50.5 / 49.7   | 50.0 / 54.8          | 49.7 / 46.7           |
| 0.39 pF (16 um)   | 6.0 kOhm (46 um)    | 94.24 deg        | 86.21 deg         | 0.47 / 0.54 / 0.52 dB      | 56.8 / 51.5 | 59.0 / 51.7   | 56.2 / 49.6   | 57.7 / 54.7          | 56.7 / 46.5           |
| 0.46 pF (17.5 um) | 6.0 kOhm (46 um)    | 93.96 deg        | 86.05 deg         | 0.44 / 0.51 / 0.49 dB      | 57.6 / 51.4 | 60.1 / 51.6   | 56.5 / 49.4   | 58.5 / 54.6          | 57.4 / 46.4           |
| 0.46 pF (17.5 um) | 8.0 kOhm (61.64 um) | 93.96 deg        | 86.06 deg         | 0.43 / 0.49 / 0.48 dB      | 61.2 / 51.4 | 63.5 / 51.6   | 59.8 / 49.4   | 62.1 / 54.6          | 60.9 / 46.4           |

The lead follows CLEAD at about 3.7 deg per pF at rc_slow_hot and 2.1 deg per
pF at rc_fast_cold, because R1 and CLEAD are both high at the first corner
and both low at the second. RLEAD sets the XN margin and leaves the lag
alone, so it was taken as long as the row allows. The last row is adopted.

## 3 Figures of the adopted pair

The five fixed-seed samples of the trim bench lie at 93.69 to 94.13 deg at
rc_slow_hot and 85.71 to 86.23 deg at rc_fast_cold (`--samples 5`). A whole
run of `signoff run signoff/apf_phase.toml` gave every sample of the row
phase_samples inside the window, as below (extracted core).

| corner       | five samples after trim |
|--------------|-------------------------|
| slow         | 92.09 to 92.53 deg      |
| fast         | 87.29 to 87.82 deg      |
| rc_slow_hot  | 93.69 to 94.13 deg      |
| rc_fast_cold | 85.71 to 86.23 deg      |

The worst sample at rc_slow_hot leaves 0.47 deg to 94.6 deg. At about 0.3 deg
per 0.1 pF, this covers some 0.15 pF more at CNODE from the drawn capacitor
node. The other figures of the pair are in the next table (extracted core).

| figure                         | run                                                                                          | result                         | target     |
|--------------------------------|----------------------------------------------------------------------------------------------|--------------------------------|------------|
| magnitude, worst of 10 samples | `signoff sim signoff/apf.toml ac --samples 10`, tt / slow / fast                             | 0.51 / 0.55 / 0.58 dB          | 0.8 dB max |
| least X-loop margin            | stab bench, five corners                                                                     | 46.4 deg (XP, rc_fast_cold)    | 50 deg min |
| sigma of e, 30 samples         | `signoff sim signoff/apf.toml dccii_ports --corner tt --samples 30`                          | 0.42 %                         | 0.5 % max  |
| active current                 | `signoff sim signoff/apf.toml supply --corner tt`                                            | 331.7 uA                       | 380 uA max |
| headroom                       | `signoff sim signoff/apf_phase.toml op`, slow / fast / fast_low / rc_slow_hot / rc_fast_cold | 109 / 128 / 124 / 134 / 104 mV | 50 mV min  |

The sigma of e was 0.30 % before the branch. The new devices change the order
of the mismatch draws, so every sample differs. A run with CLEAD shrunk to a
3 um square, which keeps the draws and removes the lead, gave 0.42 % as well,
so the rise comes from the draw and not from the branch.

The sign-off of the core (`signoff run signoff/dccii.toml`) passes with DRC,
LVS, extraction, its phase row and the fault r2_bridge_missing, and
`python3 layout/layout_rules.py build/gds/dccii.gds` passes. The fault
patches copy_finger_on_shunt and r2_bridge_missing still apply, with line
offsets, so they were left as they are.

## 4 XP loop margin

The branch leaves the XP loop where it was (49.4 deg at fast, 46.4 deg at
rc_fast_cold), below the 50 deg target. The XP loop holds the Z pole behind
R2, which its Miller capacitor CCP must cover, and a larger CCP is the
cheapest fix, because it needs no new device or node. The table gives the
runs with the adopted branch (extracted core, same commands as section 2).

| CCP               | XP margin tt / slow / fast / rc_slow_hot / rc_fast_cold | rc_slow_hot | rc_fast_cold | magnitude tt / slow / fast |
|-------------------|---------------------------------------------------------|-------------|--------------|----------------------------|
| 0.30 pF (14 um)   | 51.4 / 51.6 / 49.4 / 54.6 / 46.4 deg                    | 93.96 deg   | 86.06 deg    | 0.43 / 0.49 / 0.48 dB      |
| 0.41 pF (16.5 um) | 55.7 / 55.7 / 54.1 / 58.7 / 51.0 deg                    | 94.05 deg   | 86.14 deg    | 0.34 / 0.41 / 0.39 dB      |
| 0.49 pF (18 um)   | 57.7 / 57.6 / 56.2 / 60.5 / 53.2 deg                    | 94.11 deg   | 86.19 deg    | 0.29 / 0.35 / 0.33 dB      |

CCP at 18 um (ccXP 18.0 in layout/dccii.tcl, w = l = 18e-6 in the schematic)
is the smallest size tried that keeps 50 deg with the well junctions of
section 5. With it, the five samples lie at 93.82 to 94.28 deg at rc_slow_hot
and 85.82 to 86.37 deg at rc_fast_cold, the worst magnitude of 10 samples is
0.37 / 0.42 / 0.43 dB at tt, slow and fast, the sigma of e is 0.41 % and the
XN margins do not move. The core's sign-off passed with it. It was not
committed, because the XP stage is outside this change.

## 5 Well junctions of the followers

The extraction holds capacitance only and no wells. The followers MM1N and
MM1P each sit in an n-well of 10.2 um by 12.52 um tied to its X node, and M0
sits in an isolated p-well of 5.48 um by 12.88 um on A, over nBuLay and inside
an n-well ring on AVDD. The junctions were estimated from the kit's isolbox
models (doutcaparea, doutcapcorner and dincaparea in diodes.lib) at the
operating point of the stab bench at fast (X at 2.13 V, A at 1.21 V,
AVDD 3.6 V). The operating point at rc_fast_cold gives the same values within
1 fF.

| junction                    | nodes   | area, perimeter    | zero bias | at the operating point |
|-----------------------------|---------|--------------------|-----------|------------------------|
| n-well of MM1N to substrate | XN, VSS | 127.7 um2, 45.4 um | 36 fF     | 22 fF                  |
| n-well of MM1P to substrate | XP, VSS | 127.7 um2, 45.4 um | 36 fF     | 22 fF                  |
| p-well of M0 to nBuLay      | A, AVDD | 70.6 um2, 36.7 um  | 84 fF     | 51 fF                  |

These were added once as fixed capacitors inside the dccii subcircuit of a
copy of each stab deck, and the decks were run again with ngspice. The table
gives the margins as XN / XP / Z to XP.

| case                     | fast                   | rc_fast_cold           |
|--------------------------|------------------------|------------------------|
| adopted branch, no wells | 59.8 / 49.4 / 72.4 deg | 60.9 / 46.4 / 74.0 deg |
| adopted branch, wells    | 57.9 / 47.2 / 67.9 deg | 58.9 / 43.5 / 68.8 deg |
| X-node wells only        | not run                | 59.1 / 43.1 / 70.0 deg |
| p-well of M0 only        | not run                | 60.6 / 46.9 / 72.8 deg |
| CCP 0.49 pF, wells       | 58.2 / 54.3 / 77.9 deg | 59.1 / 50.6 / 80.2 deg |

The n-wells on X cost the X loops about 2 to 3 deg and the loop from Z to XP
about 5 deg. The p-well on A moves every loop by about 1 deg or less. With CCP at
0.49 pF every X loop keeps 50 deg with the wells.

## 6 With the capacitor node drawn

The trim capacitor and the hold switch were drawn after the pairs above were
run. Their extraction at code 0 adds 110.6 fF at CNODE beyond the MIMs' own,
69.5 fF more than the schematic with its wire estimate (design note Wire
estimate in the trim capacitor's schematic). At about 0.3 deg per 0.1 pF at
rc_slow_hot this costs about 0.2 deg, which the 0.47 deg left in section 3
covers, so the pair was frozen as it stands and CCP was raised as in
section 4.

The model bench at rc_slow_hot then fitted the adopted circuit with every
drawn cell extracted (`signoff sim signoff/apf_phase.toml model --corner
rc_slow_hot`, code 0). It gives 94.26 deg against 94.15 deg on the
transistors, and a ripple of 0.457 dB against 0.409 dB. It fits CLEAD and
RLEAD at 0.523 pF and 8.65 kOhm there, from the schematic's devices at the
corner. The levers of the phase window, each moved alone in the model, cost
the following.

| lever                                     | value at the corner      | lag      | ripple    |
|-------------------------------------------|--------------------------|----------|-----------|
| lead branch taken out                     | 0.523 pF, 8.65 kOhm      | +1.74 deg | +0.50 dB |
| buffer pole halved                        | 1.27 ns                  | -0.22 deg | -0.01 dB |
| Z pole halved                             | 1.67 ns                  | -0.29 deg | -0.01 dB |
| XN-owned delay halved (follower and copy) | 0.71 and 2.19 ns         | -0.52 deg | -0.16 dB |
| 50 fF less at CNODE                       | 19.17 pF                 | -0.14 deg | 0.00 dB  |

Only the lead branch is used. The buffer and Z poles would cost current or a
smaller follower for about a quarter of a degree each, the XN-owned delay is
held by the X-loop margins (the second cut's attempt 3), and the drawn node
already keeps its units at the array's edge.

The confirming runs of the adopted circuit, with CCP at 0.49 pF and every
drawn cell extracted, are given below.

| run                                                                | result                                   |
|--------------------------------------------------------------------|------------------------------------------|
| `signoff sim signoff/apf_phase.toml trim --corner rc_slow_hot`     | five samples 93.87 to 94.29 deg, code 0  |
| `signoff sim signoff/apf_phase.toml trim --corner rc_fast_cold`    | five samples 85.78 to 86.28 deg, code 7  |
| `signoff sim signoff/apf_phase.toml stab --corner rc_fast_cold`    | XN 60.86, XP 53.17, Z to XP 84.35 deg    |
| `signoff sim signoff/apf.toml model --corner tt`                   | model against transistors 0.07 deg       |
| `signoff run signoff/dccii.toml`                                   | SIGNOFF PASS, 15089 um2                  |

The rows at every corner come from the sign-off run given in the README.
