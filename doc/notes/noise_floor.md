# Noise floor of the DCCII and the attempts on it

## 1 Floor

The section's magnitude is flat, so the input-referred noise is the output
noise over the gain from the source to OUT (0.955 at tt). At 1 MHz almost
all of it is current noise at Z, which reaches OUT through R2/(1 + aP),
16.06 kOhm at tt (design note Output noise by device, section 6). R1 and R2
alone give 27.6 nV/rtHz at OUT. The stretch limit of 45 nV/rtHz at the input
is 43.0 nV/rtHz at OUT, so every MOS device and the reference together may
add sqrt(43.0^2 - 27.6^2) = 33.0 nV/rtHz at OUT, or 2.05 pA/rtHz at Z.

A saturated device that reaches Z at about unity adds
4kT gm (gamma + gm Rs)/(1 + gm Rs)^2, which tends to 4kT/Rs = 4kT I/V_R once
gm Rs is well above 1, where V_R is the drop on its degeneration. The table
gives the devices at Z with their operating point at tt (schematic, from
the noise bench's deck at commit b8e29c4 with `op` and the PSP gm and ids)
and their density at OUT from the noise_devices bench (extracted cells,
commit 7cee6df). The effective gamma is the density's current squared over
4kT gm.

| device            | current  | gm       | gm/ID  | degeneration     | at OUT, nV/rtHz | effective gamma |
|-------------------|----------|----------|--------|------------------|-----------------|-----------------|
| MI1P              | 103.3 uA | 0.463 mS | 4.5 /V | none             | 44.2            | 1.09            |
| MI1N              | 62.0 uA  | 0.278 mS | 4.5 /V | none             | 34.1            | 1.08            |
| MZ                | 31.0 uA  | 0.139 mS | 4.5 /V | none             | 24.4            | 1.10            |
| MI2N, MI2P        | 20.1 uA  | 0.120 mS | 6.0 /V | none             | 38.2, 36.4      | 3.1, 2.8        |
| MM2N, MM3N        | 41.9 uA  | 0.330 mS | 7.9 /V | 2 kOhm, gm Rs 0.66 | 21.3          |                 |
| MM2P, MM3P        | 36.2 uA  | 0.303 mS | 8.4 /V | 2 kOhm, gm Rs 0.61 | 21.0          |                 |

MI2N and MI2P reach OUT with more than their own channel noise (an
effective gamma near 3), because their current enters DN and DP, the gates
of the copies, and is copied into Z through both X loops.

The nine devices carry about 390 uA at tt. For 2.05 pA/rtHz at Z the sum of
gamma gm over them must stay under (2.05 pA)^2/4kT = 0.25 mS, or, with
every device degenerated well beyond gm Rs = 1, the sum of I/V_R under
0.25 mS. At the present currents that is 1.6 V of degeneration on every
device. The X sources MI1N and MI1P must pass XN and XP up to Y = 1.85 V at
slow (VCM plus the input's 0.35 V peak), and AVDD is 3.0 V there, so a
source, its degeneration and its cascode share 1.15 V, of which the op bench
leaves 38 mV above the headroom row's 50 mV at ss, 3.0 V, 85 C, wcs
(sign-off run of signoff/apf_phase.toml by `.ci/run` at commit fc85581).
The currents cannot fall far either. XN must carry the input's 0.35 V peak
into R1 and C (about 31 uA peak at 1 MHz, where wCR1 = 1) and XP into R2,
with a class-A stage, and the copies mirror those currents into Z. Even at
half of today's current at Z (about 200 uA), 45 nV/rtHz would need 0.8 V of
degeneration on every device, which the headroom above does not hold. The
stretch row is therefore out of reach of this topology within the
active-current limit of 400 uA and the 3.0 V supply, and the levers below
aim at the lower target of 100 nV/rtHz.

## 2 Attempt 1: VCM tap filtered at the follower's gate

The reference string's tap reached VCM through the follower, and the source
returns to VCM, so the string's 110 kOhm Thevenin resistance (5.6 % and
5.5 % for RB and RT) reached the input at unity. The tap now feeds the
follower MF through RF0 to RF3 (3.9 MOhm of rhigh in four units) with CF
(0.6 pF) at MF's gate. MFS, a 0.3 um PMOS gated by RELH, shorts the filter's
resistor until the buffer is released at count 24, so the tap settles
through the string alone before the filter goes in. MCLF empties CF in
power-down.

| figure                                      | before      | after       | run |
|---------------------------------------------|-------------|-------------|-----|
| noise at the input, tt, extracted cells     | 125.17      | 120.33 nV/rtHz | `signoff sim signoff/apf.toml noise --corner tt`, commits fc85581 and 1c515ce |
| VCM reference's share of the output power   | 14.18 %     | 7.14 %      | noise_devices at tt, commits bfe8cb1 and 1c515ce |
| VCM within 1 mV of its level, after ENHB falls, tt, slow, fast | | 2.13, 1.50, 2.35 us | vcmref block bench (schematic), commit 1c515ce |
| VCM step when the filter goes in, tt, slow, fast | | 1.16, 1.07, 1.39 mV | same |

Kept. The first cut used 10 MOhm in ten units and 0.65 pF. The units' own
capacitance to the substrate (about 34 fF each) still lagged at release,
and VCM was 8.8 mV short of its level at tt, so the resistor was cut to four
units. With 0.8 pF a 1 um MFS stepped VCM by 3.1 mV at release by charge
injection, and the 0.3 um device by 0.9 mV, but at slow the tap was still
5.2 mV short at release. With 0.6 pF it is within 1 mV at release at slow
(0.08 mV), for 0.6 nV/rtHz more noise at tt than with 0.8 pF. The wake-up
row after 100 ms of power-down was met at tt, slow and fast with 0.8 pF
(2.6631, 2.6634 and 2.6629 us, wake bench at each corner on the tree of
commit b8e29c4) and is judged again with 0.6 pF by the sign-off run.

With the filter alone, CF kept MF's gate up for microseconds after EN fell,
and MF fed VCM from AVDD meanwhile. The pd bench then read 9.0 nA of
difference between its windows with CLK running and stopped at fast, which
was this decay and not the clock. MCLF, a minimum NMOS on ENHB, empties CF
in power-down, and the difference fell back to 0.9 nA (`signoff sim
signoff/apf.toml pd --corner fast`, commit 8338790). The reference bench's second copy, held in power-down for its
operating point, made the operating point fail at slow once the filtered
tap was added, and the first copy then took a wrong level (1.01 V). A
1 GOhm path from that copy's VCM to ground, in the bench only, mends it.

## 3 Attempt 2: MI2N and MI2P degenerated, VBD from a quarter replica

MI2N and MI2P took 17 kOhm of rppd in their sources (0.35 V at 20 uA), with
their gates on a new line VBD from biasgen: a PMOS half unit on VBP (5 uA)
into a quarter-size NMOS diode over four units of the same resistor. DN keeps
0.4 V above saturation at slow with the drop.

| figure                                   | attempt 1 | attempt 2 | run |
|------------------------------------------|-----------|-----------|-----|
| noise at the input, tt, schematic        | 120.26    | 117.46 nV/rtHz | noise bench with `--schematic`, a copy of the tree at b8e29c4 with the change |
| buffer loop margin, tt and fast          | 53.35 deg at tt | 44.3, 43.2 deg | stab bench with `--schematic`, same copy |
| XP loop margin, tt and fast              | 59.17 deg at tt | 47.6, 45.8 deg | same |

Taken back: it misses the stability row (45 deg) at tt and fast. The sinks'
own noise fell to a few percent, but VBD carried the PMOS half unit's noise
and the VBP line's, multiplied by four through the replica, to both sinks,
and that noise does not cancel at Z as VBN's does. The degenerated sinks
raise the impedance at DN and DP, and the XP loop and the buffer's loop lost
about 10 deg.

## 4 Attempt 3: as attempt 2 with a full-size replica

The replica was made equal to MI2N at 20 uA (one 17 kOhm unit), so the
line's noise reaches the sinks at unity, for 15 uA more.

| figure                                   | attempt 1 | attempt 3 | run |
|------------------------------------------|-----------|-----------|-----|
| noise at the input, tt, schematic        | 120.26    | 114.56 nV/rtHz | noise bench with `--schematic`, copy of the tree at b8e29c4 with the change |
| buffer loop margin, tt, slow, fast       | 53.35 deg at tt | 44.02, 46.38, 42.88 deg | stab bench with `--schematic`, same copy |
| XP loop margin, tt, slow, fast           | 59.17 deg at tt | 47.0, 48.3, 45.2 deg | same |
| phase after trim, slow and fast          |           | 92.45, 87.68 deg | trim bench with `--schematic`, same copy |
| THD at slow, 0.3 V peak                  |           | -50.95 dB | thd bench with `--schematic`, same copy |

Taken back: it misses the stability row at tt and fast. With 7.5 kOhm in
place of 17 kOhm (0.15 V) the noise was 117.45 nV/rtHz and the buffer's loop
still 42.8 deg at fast, so the loss does not follow the drop.

## 5 Attempt 4: the VBP sources degenerated

MI1N, MI1P, MZ and MB, with biasgen's M2, M4 and M6, took a source resistor
of 0.11 V at their current (1.1 kOhm for MI1P), so that VBP and the
currents stay as they are, and VCP falls by the same drop, so that the
sources keep their margin and the cascodes give it up.

| figure                                   | attempt 1 | attempt 4 | run |
|------------------------------------------|-----------|-----------|-----|
| noise at the input, tt, schematic        | 120.26    | 113.79 nV/rtHz | noise bench with `--schematic`, copy of the tree at b8e29c4 with ideal resistors in the netlists |
| least core margin, slow                  | 108.9 mV  | 101.7 mV  | op bench with `--schematic`, same copy |
| least core margin, ss, 3.0 V, 85 C, wcs  | 87.9 mV   | -70.2 mV  | op bench of signoff/apf_phase.toml with `--schematic`, same copy |
| least loop margin, tt, slow, fast        | 53.35 deg at tt | 53.16, 54.34, 52.84 deg | stab bench with `--schematic`, same copy |
| phase after trim, tt, slow, fast         |           | 89.83, 92.16, 87.52 deg | trim bench with `--schematic`, same copy |
| THD at slow                              |           | -50.99 dB | thd bench with `--schematic`, same copy |

Taken back: the X-source cascodes leave saturation at ss, 3.0 V, 85 C with Y
at VCM plus 0.35 V, and the headroom row needs 50 mV there. With 0.08 V the
noise was 115.2 nV/rtHz. The room at that crossing (38 mV) allows about
0.03 V, which by these runs would be worth 1 to 2 nV/rtHz (not run).

## 6 Where it stands

The best figure kept is 120.33 nV/rtHz at tt on the extracted cells
(attempt 1), and 120.15 nV/rtHz once the bias cell, the VCM reference and
the level shifters were drawn as well (sign-off run at commit d1d4bc1). The target of 100 nV/rtHz is missed. Attempts 2 and 3 show
that the sinks' noise can be taken out only with a new compensation of the
XP loop and the buffer's loop, and attempt 4 that the sources at Z have no
headroom left at the hot slow crossing. The stretch row stays in
signoff/pending with this figure.
