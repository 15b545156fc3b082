# TRIM change while active, and IREF open

## 1 TRIM change while active

The trim capacitor switches its 0.8, 1.6 and 3.2 pF units at the bottom
plate, each through two stacked thick-oxide NMOS devices. The plate of an
off unit floats and follows CNODE through the unit itself. When CNODE
first charges to its working level, in the first wake after power-up, it
takes every off plate up with it, to about 2.1 V at tt, and the hold switch
keeps CNODE there through power-down. A unit that is switched on
while the macro is active is pulled to VSS at its bottom plate, and the
charge that its plate held is shared with CNODE. CNODE steps down, OUT
follows, and the core brings CNODE back through R1. TRIM[2:0] is static in
the datasheet, which says nothing about a change while EN is high, and a
calibration loop needs both the size of that step and the time to wait.

### 1.1 Bench

The trim_step bench (benches/trim_step.py) runs each change in two stages
on the analog part, with the 1 MHz tone of 0.3 V peak through 100 Ohm at
IN and a 2 ns step limit.

1. The analog part with the sequencer's timing (bench fixture with
   sequencer=0) at the first code, from the supplies' ramp through EN at
   2.02 us and the release of OUT at 3.56 us to 5 us. CNODE starts
   discharged, as at the first wake after power-up.
2. The analog part with the sequencer's outputs held (sequencer=0,
   active=1) from the node voltages of stage 1. The code changes with a
   1 ns edge 3.25 us into the stage, at a positive peak of the tone's
   source, and the run goes on for 6 us.

The fixture's parameter trim_change sets the time of the change, and
t0_after, t1_after and t2_after the new code. With trim_change at its
default of 0 the fixture's trim sources are the lines they were, so every
other bench is unchanged. The hold bench gave the same figures before and
after the change of the fixture (`signoff sim signoff/apf.toml hold
--corner tt` at commits d00ad73 and 1ba5a9e, droop 14.058 mV at code 3 and
3.73 mV at code 0 in both), and `make test` passed.

The bench prints three figures for each change. They are defined in the
following table.

| figure           | definition |
|------------------|------------|
| step_A_to_B_v    | deviation of OUT from its new steady tone (DC and fundamental fitted over the last two periods of the run and taken back to the change) with the largest magnitude, with its sign, between the change and that fit |
| settle_A_to_B_us | time from the change to the end of the first one-period window, from which every later window (5 ns apart) stays within 0.2 dB and 3 deg of the same fit, as in the wake-up row; it cannot be shorter than 1 us |
| plate_A_to_B_v   | highest bottom plate of the units that the change switches on, just before the change |

The bench fails if the tone has not settled before the change, or if a
stage fails. The mode `--start op` (bench trim_step_op) skips stage 1 and
starts stage 2 from the operating point 8.25 us before the change, so the
off plates sit where the operating point puts them. A run of the four
changes after a wake took 160, 200 and 159 s of CPU time at tt, slow and
fast.

### 1.2 Results

The table gives the figures after a wake from `signoff sim
signoff/apf.toml trim_step --corner CORNER`, one run at each corner at
commit 03e5e3e (extracted cells). The DCCII, the trim capacitor and the
hold switch are extracted in every bench of that configuration, and the
other cells are schematics.

| change | figure       | tt       | slow     | fast     |
|--------|--------------|----------|----------|----------|
| 3 to 4 | OUT step     | -0.515 V | -0.511 V | -0.506 V |
|        | settling     | 1.405 us | 1.655 us | 1.330 us |
|        | plate        | 2.093 V  | 1.918 V  | 2.268 V  |
| 4 to 3 | OUT step     | -0.468 V | -0.457 V | -0.464 V |
|        | settling     | 1.350 us | 1.550 us | 1.325 us |
|        | plate        | 2.091 V  | 1.916 V  | 2.267 V  |
| 0 to 7 | OUT step     | -0.629 V | -0.630 V | -0.613 V |
|        | settling     | 1.695 us | 1.770 us | 1.580 us |
|        | plate        | 2.117 V  | 1.941 V  | 2.293 V  |
| 7 to 0 | OUT step     | -0.110 V | -0.099 V | -0.117 V |
|        | settling     | 1.175 us | 1.200 us | 1.375 us |

Every change that switches a unit on steps OUT down by 0.46 to 0.63 V,
1.5 to 2.1 times the input's peak, and the tone is back within 0.2 dB and
3 deg within 1.77 us at every corner. The change from 0 to 7 is the worst
at each corner. The step from 7 to 0 does not depend on the plates (below),
and part of it is the tone's own move by about 16 deg, which alone gives
about 0.08 V at the peak of IN, where OUT crosses its mean (estimated by
hand from the 0.29 V peak at OUT).

From the operating point the off plates sit near VSS, and the steps are
small. The table gives `signoff sim signoff/apf.toml trim_step_op --corner
tt` at commit bc4686a (extracted cells).

| change | OUT step | settling | plate   |
|--------|----------|----------|---------|
| 3 to 4 | -0.060 V | 1.055 us | 0.142 V |
| 4 to 3 | -0.071 V | 1.120 us | 0.137 V |
| 0 to 7 | +0.077 V | 1.000 us | 0.161 V |
| 7 to 0 | -0.110 V | 1.175 us |         |

The step of a change that switches units on scales with the charge on
their plates, so it is largest soon after a wake, which is when a
calibration loop runs. How fast leakage drains the plates while the macro
stays active was not run. A unit that is switched off floats from VSS and
follows CNODE's swing, so its plate goes below VSS for part of each period,
to -0.39 V at tt in the trim_step run above. The changes were made at the
input's positive peak only.

## 2 IREF open

The bias cell takes IREF into its diode, and every bias line of the core
and the buffer is copied from it. The sequencer and the VCM reference do
not use it. The reference's resistor string and replica diodes are
switched by ENHB alone and its follower is sunk by the diodes' own mirror.

### 2.1 Bench

The iref_open bench (benches/iref_open.py) runs the whole macro with
nothing on the IREF pin, in the stages of the tone bench (design note
Whole-macro benches in stages), with the tone at IN throughout.

1. The whole macro while the supplies ramp, EN low and CLK stopped, for
   1.5 us under a 10 ns step limit.
2. The whole macro from those node voltages. CLK starts, EN rises at
   20 ns, and the sequencer counts until READY and closes its clock gate,
   to 2.5 us under a 0.5 ns step limit.
3. The analog part with the sequencer's outputs held, for 4 us more under
   a 2 ns step limit.

The bench fixture's IREF mirror works into 10 kOhm of its own. ngspice
needed no resistor on the IREF pin, since the pin reaches VSS through the
bias cell's switch and diode, and through their junctions.

The figures are defined below.

| figure   | definition |
|----------|------------|
| ready_us | EN to READY, both at DVDD/2 |
| idvdd_ua | mean DVDD current over the last eight CLK periods of stage 2 (2.0 to 2.5 us), after the clock gate closed, sequencer included |
| iavdd_ua | mean AVDD current over the last two tone periods of stage 3 |
| out_v, vcm_v, iref_v | mean of OUT, VCM and the IREF pin over the same two periods |

### 2.2 Results

The table gives `signoff sim signoff/apf.toml iref_open --corner CORNER`,
one run at each corner at commit 03e5e3e (extracted cells). Each run took
under 2 minutes of CPU time.

| figure                  | tt       | slow     | fast     |
|-------------------------|----------|----------|----------|
| EN to READY             | 1.543 us | 1.543 us | 1.543 us |
| AVDD current            | 13.50 uA | 7.35 uA  | 24.41 uA |
| DVDD current            | 5.84 nA  | 0.66 nA  | 307.7 nA |
| OUT, mean               | -3.4 mV  | -2.9 mV  | -0.2 mV  |
| VCM, mean               | 1.649 V  | 1.499 V  | 1.798 V  |
| IREF pin                | 48 mV    | 42 mV    | 56 mV    |

READY rises at the same time as with IREF, since the sequencer does not
see it. The core and the buffer have no bias, so OUT stays at VSS after
its release. VCM stands at its level with IREF, and the AVDD current
matches the current of the vcmref block bench at each corner within
0.05 uA (13.5, 7.3 and 24.4 uA, section 6 Block benches of the project's
overview), so the reference is the only part that draws current. READY therefore does not
show that the section works. A check of IREF is not built.

## 3 Datasheet text

The two paragraphs below are proposed for the datasheet, for section 5
Trim procedure and section 7 Power-down and wake-up.

TRIM[2:0] may be changed while EN is high. Every unit that the change
switches on shares the charge of its floating bottom plate with the
capacitor, and after a wake those plates stand near 2 V. OUT then steps
down by up to 0.63 V, about twice the input's peak, and its tone is back
within 0.2 dB and 3 deg of its new amplitude and phase within 1.8 us
(trim-step bench at the three corners, extracted cells, changes between
codes 3 and 4 and between 0 and 7 at the input's peak). A calibration loop
must wait at least 2 us after each change before it measures the lag.

IREF must carry 10 uA whenever EN is high. The sequencer does not sense
it, so with IREF open READY still rises 1.543 us after EN, while the core
and the buffer stay unbiased and OUT stays at VSS. VCM keeps its level, and
the macro draws only the reference's current from AVDD, 7.3 to 24.4 uA over
the corners (IREF-open bench, extracted cells). READY does not show that
IREF is present.
