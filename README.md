# apf: 90-degree all-pass macro on IHP SG13G2

`apf` is a hard macro for a duty-cycled low-IF receiver on IHP SG13G2. It is a
first-order voltage-mode all-pass section that gives 90 degrees of lag at a
1 MHz IF with a flat magnitude. Its core is a CMOS differential current
conveyor (DCCII) with a mixed translinear loop, after "A CMOS DCCII with a
Grounded Capacitor Based Cascadable All-Pass Filter Application" (Metin,
Herencsar, Vrba), sections 2 and 3. R1 (8 kOhm), R2 (32 kOhm, four R1 units)
and one grounded capacitor complete it, so H(s) = (1 - sCR1)/(1 + sCR1). The
capacitor is trimmed by a 3-bit code, found once per process corner at 27 C
and 3.3 V. A wake-up sequencer brings the macro from power-down to a settled
output within microseconds. The DCCII core with R1 and R2, the trim
capacitor, the hold switch, the bias cell, the VCM reference, the level
shifter and the output buffer are drawn in Magic, and every bench simulates
their extracted netlists. The analog part and the top cell are not
assembled as drawn cells yet. The datasheet, with the
pins, operating conditions, characteristics over corners, trim, sequencing
and the main curves, is doc/datasheet.md.

## 1 Block diagram

The signal path and its control are shown below.

```
                  AVDD 3.0 to 3.6 V                        DVDD 1.2 V
  IREF ---> biasgen ---VBN VCN VBP VCP---> dccii, outbuf
  EN, CLK ---> wakeseq (kit cells) ---> lvshift x3 ---> bias on, hold, release
                  '---> READY
  TRIM[2:0] ---------------------------> lvshift x3 ---> captrim switches
  vcmref ---> VCM pin (common mode of the driving stage)

  IN ---> Y +------------- dccii -------------+
            |  XN --R1-- CAP --holdsw-- CNODE --captrim-- VSS
            |  XP --R2-- Z ---> outbuf ---> OUT (2 pF)
            +---------------------------------+
```

The blocks are listed in the following table. Every leaf cell is an xschem
schematic in sg13_hv devices, the level above is hand-written SPICE
(spice/apf_analog.spice for the analog part and spice/apf.spice for the macro,
one file a level), and the sequencer is SystemVerilog placed and routed on the
kit's standard cells by the stock OpenROAD flow (flow/wakeseq), whose routed
netlist, with the extracted wire capacitance of each net, every whole-macro
bench simulates. Every analog cell is also drawn, by its script in
layout/ (layout/dccii.tcl and the others), which share the painting and
device procedures of layout/lib/draw.tcl. model/apf.va is a Verilog-A model of the section.

| cell    | function                                                                  | source              |
|---------|---------------------------------------------------------------------------|---------------------|
| dccii   | input follower, two super-source-follower X stages, degenerated copies into XP and Z, R1, R2 | xschem/dccii.sch, layout/dccii.tcl |
| outbuf  | PMOS follower with its well on OUT and a shunt loop, pull-down until release | xschem/outbuf.sch, layout/outbuf.tcl |
| biasgen | IREF diode, cascode lines VBN VCN VBP VCP, power-down clamps              | xschem/biasgen.sch, layout/biasgen.tcl |
| vcmref  | switched rhigh string with replica diodes, tap filtered at the follower's gate from release on, follower sunk by their mirror, cap_cmim decoupling | xschem/vcmref.sch, layout/vcmref.tcl |
| holdsw  | transmission gate between CAP and CNODE, open in power-down               | xschem/holdsw.sch, layout/holdsw.tcl |
| captrim | 17.2 pF cap_cmim with 0.8, 1.6 and 3.2 pF units switched at the bottom plate | xschem/captrim.sch, layout/captrim.tcl |
| lvshift | 1.2 V to 3.3 V level shifter with true and complement outputs, in power-down whenever DVDD is absent | xschem/lvshift.sch, layout/lvshift.tcl |
| wakeseq | clock gate on CLK, EN and a latch that closes at READY, synchroniser, hold at count 8, release and READY at count 24 | rtl/wakeseq.sv, flow/wakeseq |

## 2 Pins

The pins of the macro are listed in the following table. The subcircuit
`apf` in spice/apf.spice takes them in this order.

| pin       | direction | domain         | function                                                   |
|-----------|-----------|----------------|------------------------------------------------------------|
| AVDD      | supply    | 3.0 to 3.6 V   | analog supply                                              |
| DVDD      | supply    | 1.08 to 1.32 V | sequencer and level-shifter inputs; either supply may come up first |
| VSS       | ground    |                | common ground and substrate                                |
| IN        | input     | AVDD           | Y input, DC coupled, common mode equal to VCM              |
| OUT       | output    | AVDD           | buffered all-pass output, 2 pF load, held at VSS until release; DC level 2.51 to 2.60 V at the three sign-off corners, moving with AVDD and temperature (datasheet, section 4.1), AC coupled into a following stage |
| VCM       | output    | AVDD           | AVDD/2 reference for the driving stage                     |
| IREF      | input     | AVDD           | 10 uA bias current into the macro, required whenever EN is high |
| EN        | input     | DVDD           | 1 active, 0 power-down, asynchronous; brought to 0 before DVDD is removed, and only after IN has sat at VCM with no signal for at least 1 us. With a signal still on IN as EN falls, the held node can move by more than 50 mV over 100 ms at 85 C, which fails the specification's hold limit (datasheet, section 7.3) |
| CLK       | input     | DVDD           | 16 MHz sequencer clock, may keep running while EN is 0     |
| TRIM[2:0] | input     | DVDD           | capacitor trim code, default 3'b011; a change while EN is high settles within 1.8 us |
| READY     | output    | DVDD           | 1 once OUT is released                                     |

## 3 Results

The table below gives the figures of the rows of the specification from one
sign-off run, `signoff run signoff/apf.toml` (its table is
build/signoff/apf/spec/table.md), as run by `.ci/run` at commit 88cbee6. Every
analog cell (dccii, captrim, holdsw, biasgen, vcmref, lvshift and outbuf) is
its extracted layout (capacitance only) in every bench. The hold and THD benches drive the analog part
with the sequencer's timing and leave the sequencer out (design notes Time
step collapse on CLK edges and THD bench on the analog part), and the wake,
tone, pd and supply-order benches run in stages, the whole macro where the
sequencer acts (design note Whole-macro benches in stages). A row that is
not met stands in signoff/pending. The last four rows are the project's
own, on power and wake in real use (signoff/apf.toml).

| row               | limit              | tt            | slow          | fast          | source           | met |
|-------------------|--------------------|---------------|---------------|---------------|------------------|-----|
| phase | 85 to 95 deg | 90.06 deg | 92.44 deg | 87.66 deg | extracted cells | yes |
| magnitude, worst of 10 samples | at most 1.0 dB | 0.37 dB | 0.43 dB | 0.42 dB | extracted cells | yes |
| thd | below -46 dB | -59.2 dB | -50.9 dB | -58.8 dB | extracted cells, analog part | yes |
| active_current | at most 400 uA | 325.1 uA |  |  | extracted cells | yes |
| powerdown_current | at most 1 uA | 0.0054 uA | 0.0009 uA | 0.258 uA | extracted cells | yes |
| wakeup, after 100 ms of power-down | at most 3 us | 2.648 us | 2.648 us | 2.643 us | extracted cells | yes |
| hold_droop, 85 C, first power-down | at most 50 mV | 14.9 mV | 17.3 mV | 38.7 mV | extracted cells, analog part | yes |
| function_typ | 85 to 95 deg | 90.06 deg |  |  | extracted cells | yes |
| function | 85 to 95 deg | 90.06 deg | 92.40 deg | 87.67 deg | extracted cells | yes |
| stability | at least 45 deg | 55.0 deg | 55.0 deg | 53.7 deg | extracted cells | yes |
| logic_bench | 0 failures | 0 |  |  | RTL and routed gates | yes |
| noise, stretch | at most 45 nV/rtHz | 120.1 nV/rtHz |  |  | extracted cells | no |
| offset, stretch | sigma at most 5 mV | 8.5 mV, 30 samples |  |  | extracted cells | no |
| model_agreement | at most 2 deg | 0.07 deg | 0.29 deg | 0.11 deg | model and extracted cells | yes |
| flow_setup | at least 0 ns | 6.043 ns |  |  | routed sequencer, slow and fast Liberty | yes |
| flow_hold | at least 0 ns | 0.087 ns |  |  | routed sequencer, slow and fast Liberty | yes |
| flow_route | 0 violations | 0 |  |  | routed sequencer | yes |
| supply_order_dvdd_absent | at most 1 uA | 0.0003 uA | 0.0002 uA | 0.0036 uA | extracted cells | yes |
| supply_order_wakeup | at most 3 us | 1.543 us | 1.543 us | 1.543 us | extracted cells | yes |
| pd_clock_share | -0.02 to 0.02 uA | 0.0001 uA | 0.0002 uA | 0.0009 uA | extracted cells | yes |
| pd_fast | at most 0.4 uA |  |  | 0.258 uA | extracted cells | yes |

The project's own configuration signoff/apf_phase.toml gives the phase after
trim of five mismatch samples at the trim's ends (row phase_samples), and the
least saturation margin of the core at the crossings (row headroom), from the
same run of `.ci/run`.

| corner        | process, supply, temperature, passives | phase_samples      | headroom | met |
|---------------|-----------------------------------------|--------------------|----------|-----|
| slow | ss, 3.0 V, -40 C, wcs | 92.48 to 92.81 deg | 103 mV | yes |
| fast | ff, 3.6 V, 85 C, bcs | 87.70 to 88.10 deg | 129 mV | yes |
| fast_low | ff, 3.0 V, 85 C, bcs | not sampled | 126 mV | yes |
| rc_slow_hot | ss, 3.0 V, 85 C, wcs | 94.06 to 94.40 deg | 87 mV | yes |
| rc_fast_cold | ff, 3.6 V, -40 C, bcs | 86.11 to 86.52 deg | 99 mV | yes |

The lead branch across R1 (design note Phase lead across R1) closed the
window at rc_slow_hot, where every sample lay at 95.51 to 95.83 deg before
it.

Each drawn cell has a configuration of its own, in which it is extracted and
the other cells are schematics. All seven are clean in the kit's DRC and
match their schematics in LVS, and their rows from the same run are given
below.

| configuration | cell area                   | row        | tt        | slow      | fast      | layout               |
|---------------|-----------------------------|------------|-----------|-----------|-----------|----------------------|
| dccii | 108.4 by 139.2 um | phase | 89.91 deg | 92.24 deg | 87.61 deg | doc/dccii_layout.png |
| captrim | 228.9 by 92.93 um | phase | 90.03 deg | 92.38 deg | 87.65 deg | doc/captrim_layout.png |
| holdsw | 15.2 by 7.64 um | hold_droop, 85 C | 14.3 mV | 16.8 mV | 40.4 mV | doc/holdsw_layout.png |
| biasgen | 36.94 by 15.12 um | phase | 89.78 deg | 92.13 deg | 87.47 deg | doc/biasgen_layout.png |
| vcmref | 95.2 by 62.1 um | phase | 89.77 deg | 92.10 deg | 87.47 deg | doc/vcmref_layout.png |
| lvshift | 37.2 by 32.2 um | AVDD current, DVDD absent | 0.0005 uA | 0.0001 uA | 0.0061 uA | doc/lvshift_layout.png |
| outbuf | 42.34 by 25.2 um | phase | 89.73 deg | 92.06 deg | 87.42 deg | doc/outbuf_layout.png |

## 4 Use

The EDA tools (ngspice, xschem, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, OpenVAF, Icarus Verilog) and the kit
under PDK_ROOT come with the machine. Every make target that runs Python
first installs the packages of requirements.txt, so a fresh clone needs two
commands. The first runs the main job.

```
make sim CORNER=typ
```

The second tests the measurement, trim, loop and layout-rule code.

```
make test
```

The further targets are listed below.

| target                 | what it does                                                              |
|------------------------|---------------------------------------------------------------------------|
| make trim CORNER=slow  | the code nearest 90 degrees, with the phase before and after trim         |
| make layout            | draws every cell of layout/ into build/gds, runs DRC, LVS, extraction and the row of each drawn cell's configuration, then the own rule script |
| make rules             | the own rule script (LU.b and the wide-line spacing) on every drawn cell  |
| make layout-plot       | redraws doc/CELL_layout.png of every drawn cell from its GDS              |
| make blocks CORNER=tt  | the block benches                                                         |
| make match             | the device-pair and DCCII port benches with 30 mismatch samples at tt     |
| make logic-bench       | the sequencer's Icarus bench on the RTL and on the routed gates           |
| make logic             | the Icarus bench, then the worst setup and hold slack of the routed sequencer at its slow and fast Liberty corners with a 5 % derate, and its routing violations |
| make model CORNER=slow | fits the model's parameters to the block benches of the extracted core and prints them with the model's lag against the transistors' at 0.3, 1 and 3 MHz |
| make sweep             | the records too long for CI (6.0 minutes of wall time at commit 2d7d540, the three corners at once): doc/sweeps/*.csv and the datasheet's plots in doc/plots |

`make sim` runs the whole macro with the sequencer at one corner (the tone
bench through `signoff sim`), prints each stage of the run as it starts, and
ends with the trim code, the lag, the OUT/IN ratio, the READY time and the
path of a plot of IN, OUT and READY beside the run. The supplies come up on
a long step with EN low, the sequencer counts from EN to READY on a 0.5 ns
step, and the tone then runs on the analog part with the sequencer's
outputs held (design note Whole-macro benches in stages). It took 1 minute
59 seconds of wall time on one core at tt at commit b75d0a8, which it
prints as 2.0 minutes, with a lag of 90.15 deg, OUT/IN of 0.954 and READY
1.543 us after EN. As one transient it took 7.9 minutes at commit 2430354.

## 5 Sign-off

The project needs the `signoff` command, which judges every row of the
specification at its corners (`signoff help`). `.ci/run` builds everything from
source, runs the tests and the own rule script, then `signoff run` on every
configuration in signoff/ side by side, each with its share of the cores, and
prints each one's wall and CPU time and its own. Only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints.

The configurations are listed below.

| configuration          | kind   | what it judges                                                          |
|------------------------|--------|-------------------------------------------------------------------------|
| signoff/apf.toml       | models | the locked rows of the specification, on the extracted core             |
| signoff/dccii.toml     | analog | DRC, LVS and extraction of the drawn core, and its locked phase row     |
| signoff/apf_phase.toml | models | the project's rows phase_samples and headroom at the trim's ends and the crossings |
| signoff/captrim.toml   | analog | DRC, LVS and extraction of the drawn trim capacitor, and its locked phase row |
| signoff/holdsw.toml    | analog | DRC, LVS and extraction of the drawn hold switch, and its locked hold-droop row at 85 C |
| signoff/biasgen.toml   | analog | DRC, LVS and extraction of the drawn bias cell, and its locked phase row |
| signoff/vcmref.toml    | analog | DRC, LVS and extraction of the drawn VCM reference, and its locked phase row |
| signoff/lvshift.toml   | analog | DRC, LVS and extraction of the drawn level shifter, its locked DVDD-absent row and its layout fault |
| signoff/outbuf.toml    | analog | DRC, LVS and extraction of the drawn output buffer, and its locked phase row |

The run of `.ci/run` on a clean clone at commit 88cbee6 took 883 s of wall
time on 8 cores and 93.2 CPU-minutes in all, and every configuration ended
SIGNOFF PASS, with the two stretch rows printed as missed. Each
configuration's time is given below.

| configuration | cores | wall time | CPU time   |
|---------------|-------|-----------|------------|
| apf | 7 | 820 s | 75.5 min |
| apf_phase | 2 | 267 s | 5.5 min |
| biasgen | 1 | 97 s | 0.9 min |
| captrim | 1 | 165 s | 1.5 min |
| dccii | 1 | 108 s | 0.9 min |
| holdsw | 1 | 268 s | 2.7 min |
| lvshift | 1 | 277 s | 3.0 min |
| outbuf | 1 | 107 s | 0.9 min |
| vcmref | 1 | 108 s | 0.9 min |

The run at commit d1d4bc1, before the buffer was drawn, took 807 s and
85.4 CPU-minutes. With three cells drawn, the run at commit e73e187 took 550 s and 53.7
CPU-minutes, apf 44.9 of them. With the bias cell, the VCM reference and
the six level shifters extracted as well, apf's benches took 72.0
CPU-minutes. Which of them costs most was not measured. The run on a clean clone at commit fc85581 took 590 s and 59.2
CPU-minutes. The run at commit a4e0ce3 had taken 1389 s of wall time and 128.1
CPU-minutes, apf 1321 s of it. The wake, tone, pd and supply-order benches
now run the whole macro only while the sequencer acts (design note
Whole-macro benches in stages), and the sequencer's clock gate closes after
READY. The run at commit bbb08c4 failed its faults check on
hold_gates_swapped, whose faulted trim search lost its operating point at
slow (design note Operating point of the trim search with the capacitor node
floating).

## 6 Block benches

The block benches carry no row. They are run by `make blocks CORNER=tt` or one
at a time by `signoff sim signoff/apf.toml BENCH --corner CORNER`, and the
figures below come from those runs at commit e59f8d7, unless a table names
another run.

The thick-oxide devices were read by the devhv bench (NMOS 4u/2u and PMOS
8u/2u, VDS of 1.5 V, threshold at 100 nA times W/L) at the three corners,
on the kit's device models alone.

| corner | NMOS VTH | NMOS VGS at 10 uA | NMOS gm/ID at 10 uA | PMOS VTH | PMOS VSG at 10 uA | PMOS gm/ID at 10 uA |
|--------|----------|-------------------|---------------------|----------|-------------------|---------------------|
| tt     | 573 mV   | 917 mV            | 5.99 /V             | 689 mV   | 1068 mV           | 4.62 /V             |
| slow   | 679 mV   | 990 mV            | 6.57 /V             | 814 mV   | 1146 mV           | 5.19 /V             |
| fast   | 465 mV   | 843 mV            | 5.49 /V             | 565 mV   | 985 mV            | 4.21 /V             |

The DCCII port bench (dccii_ports, tt, extracted core) gives the port gains
and resistances of the core with its real neighbours.

| figure                                  | tt               |
|-----------------------------------------|------------------|
| bN, bP (XN and XP against Y)            | 0.9821, 0.9933   |
| aN, aP (Z current against XN and XP)    | 0.9869, 0.9932   |
| phase of aN, aP at 1 MHz                | -1.38, -0.69 deg |
| rXN, rXP at 1 MHz (real part)           | 53.8, 65.0 Ohm   |
| R1 with rXN                             | 8045 Ohm         |
| balance error e                         | -1.51 %          |

The same bench with 30 mismatch samples, and the device-pair bench, are in
doc/matching.md with the magnitude budget.

The operating-point bench (op) gives the least margin of VDS over VDSAT of
every MOS device of the core and of the buffer's two devices (XMTOP and
XMFOLLOW), with Y at VCM and at VCM plus and minus 0.35 V, the datasheet's
largest input. At slow (sign-off run of signoff/apf_phase.toml by `.ci/run`
at commit bbb08c4, extracted core) the core keeps 110 mV, 110 mV and 109 mV
at the three inputs, and the buffer's XMTOP 709, 368 and 26 mV, with OUT at
2.166, 2.508 and 2.850 V. It finds the devices by model and terminal, so it
reads the extracted netlist as well as the schematic.

The reference bench (vcmref, schematic) gives VCM against AVDD/2, the current of the
cell, its output resistance at 1 kHz, and the settling of VCM to 1 mV of its
final level when ENHB falls with VCM at 0 V, as after a long power-down. The
tap filter goes in 1.5 us after ENHB falls, as at release, and the step that
it leaves on VCM is given as well. The crossings are in doc/crossings.md.

| corner | VCM     | VCM - AVDD/2 | current  | output resistance | settling | step at release |
|--------|---------|--------------|----------|-------------------|----------|-----------------|
| tt     | 1.649 V | -1.4 mV      | 13.5 uA  | 10.7 kOhm         | 2.13 us  | 1.16 mV         |
| slow   | 1.499 V | -0.9 mV      | 7.3 uA   | 14.4 kOhm         | 1.50 us  | 1.07 mV         |
| fast   | 1.798 V | -2.3 mV      | 24.4 uA  | 8.0 kOhm          | 2.35 us  | 1.39 mV         |

The tap is within 1 mV of its level at release at every corner, and the
settling past 1.5 us is the step that the filter's switch leaves (figures of
commit 1c515ce; design note Noise floor of the DCCII and the attempts on it,
section 2).

The buffer bench (outbuf_hd2) drives the buffer from 16 kOhm with 2 pF on
OUT and a 0.3 V peak tone at 1 MHz. The table gives the schematic with its
wire estimates (commit e59f8d7). The row at 85 C is the tt corner moved to
85 C (`--at temp=85`). The drawn buffer, extracted, gives -78.2 dB of HD2,
2.39 mS and 66.4 uA at tt (commit 8e4c2b0, design note Layout of the
output buffer).

| corner    | HD2       | THD       | output conductance | input capacitance | current |
|-----------|-----------|-----------|--------------------|-------------------|---------|
| tt        | -77.1 dB  | -77.0 dB  | 2.41 mS            | 17.3 fF           | 67.0 uA |
| tt, 85 C  | -77.1 dB  | -77.0 dB  | 2.09 mS            | 17.3 fF           | 64.5 uA |
| slow      | -75.8 dB  | -75.3 dB  | 2.72 mS            | 17.1 fF           | 69.5 uA |
| fast      | -77.2 dB  | -77.2 dB  | 2.18 mS            | 17.6 fF           | 66.6 uA |

The buffer's loop margin is taken from the stab bench on the whole analog
part, whose Z is driven by the core itself. A block bench of the buffer
alone gave 48.3 deg at tt with Z behind a bare 16 kOhm, and 68.8 deg with
the 87 fF of the model's Z pole added (commit 7cee6df, schematic), against
56.8 deg from the stab bench (sign-off run at commit fc85581), so no
resistor and capacitor stand in for the core's Z, and that bench was
removed.

The sequencer's power-down bench (wakeseq_pd, routed netlist) runs the
sequencer alone on DVDD with CLK and EN as in the bench fixture. It gives the
mean DVDD current with EN low, CLK held low and CLK running, and with READY
high, and the READY time for EN rising 20 ns into a high phase of CLK. The
cell bench (wakeseq_cells) gives the power-down current of every cell
(design note Leakage of the sequencer in power-down).

| corner | CLK held low | CLK running | difference | READY high | READY    |
|--------|--------------|-------------|------------|------------|----------|
| tt     | 4.71 nA      | 4.70 nA     | -0.01 nA   | 5.45 nA    | 1.544 us |
| slow   | 0.32 nA      | 0.34 nA     | 0.02 nA    | 0.58 nA    | 1.544 us |
| fast   | 241.0 nA     | 241.7 nA    | 0.68 nA    | 285.2 nA   | 1.544 us |

## 7 Design notes

Each design failure found on the way is kept in doc/notes/ with its cause and
fix. The review of the plan and the test or run that covers each finding are
in doc/design_review.rst. The matching of the devices and of the core, and
the magnitude budget, are in doc/matching.md, and the runs of each block at
the crossings of the ranges are in doc/crossings.md.
