# apf: 90-degree all-pass macro, IHP SG13G2

## 1 Description

`apf` is a first-order voltage-mode all-pass section for the 1 MHz IF of a
duty-cycled low-IF receiver. It gives 90 degrees of lag at 1 MHz with a flat
magnitude, and drops to leakage in power-down. The section is built around a
CMOS differential current conveyor (DCCII) with a mixed translinear loop,
after "A CMOS DCCII with a Grounded Capacitor Based Cascadable All-Pass Filter
Application" (Metin, Herencsar, Vrba), sections 2 and 3. IN drives Y, XN
drives R1 (8 kOhm) in series with the grounded capacitor C, R2 (32 kOhm)
returns Z to XP, and a PMOS source follower buffers Z to OUT. With unity port
gains the transfer is H(s) = (1 - sCR1)/(1 + sCR1), so the lag is
2 atan(wR1C). A lead branch across R1 (0.46 pF in series with 8 kOhm) takes
out the excess lag of the XN branch, about 1.7 deg at the slow end of the
trim, and lowers the magnitude ripple with it.

C is a 17.2 pF cap_cmim with binary units of 0.8, 1.6 and 3.2 pF switched at
the bottom plate by TRIM[2:0]. A transmission gate between CAP and the
capacitor node holds the capacitor's charge in power-down, so the node is
already at its level when the macro wakes. A sequencer on DVDD counts CLK
cycles after EN rises, closes the hold switch, then releases OUT and raises
READY.

Every figure in this datasheet names the run that made it and its source.
"Extracted core" means the DCCII with R1 and R2 as drawn and extracted
(capacitance only) with the other cells as schematics, "extracted cells"
means every drawn cell extracted with the other cells as schematics (the
DCCII, the trim capacitor and the hold switch up to commit e73e187, and the
bias cell, the VCM reference and the level shifters as well from commit
d1d4bc1, and every analog cell from commit 19156fc), "schematic" means every cell as a
schematic with the kit's junction areas and estimated wire loads, and
"model" means the Verilog-A model of section 6.

## 2 Pins

The pins of the macro are listed in the following table.

| pin       | direction | domain | function                                                   |
|-----------|-----------|--------|------------------------------------------------------------|
| AVDD      | supply    | 3.0 to 3.6 V | analog supply                                        |
| DVDD      | supply    | 1.08 to 1.32 V | sequencer and level-shifter inputs; either supply may come up first (section 7.2) |
| VSS       | ground    |        | common ground and substrate                                |
| IN        | input     | AVDD   | Y input, DC coupled, common mode equal to VCM              |
| OUT       | output    | AVDD   | buffered all-pass output, 2 pF load, held at VSS until release; DC level 2.51 to 2.60 V at the three sign-off corners, moving with AVDD and temperature (section 4.1), so a following stage is AC coupled |
| VCM       | output    | AVDD   | AVDD/2 reference for the driving stage                     |
| IREF      | input     | AVDD   | 10 uA bias current into the macro, required whenever EN is high (section 7.2) |
| EN        | input     | DVDD   | 1 active, 0 power-down, asynchronous; brought to 0 before DVDD is removed (section 7.2), and only after IN has sat at VCM with no signal for at least 1 us. With a signal still on IN as EN falls, the held node can move by more than 50 mV over 100 ms at 85 C, which fails the specification's hold limit (section 7.3) |
| CLK       | input     | DVDD   | 16 MHz sequencer clock, may keep running while EN is 0     |
| TRIM[2:0] | input     | DVDD   | capacitor trim code, default 3'b011; a change while EN is high settles within 1.8 us (section 5) |
| READY     | output    | DVDD   | 1 once OUT is released                                     |

## 3 Operating conditions

The macro is specified under the conditions below. The sign-off corners
combine them as shown in the second table.

| parameter                      | min    | typ    | max    | unit |
|--------------------------------|--------|--------|--------|------|
| AVDD                           | 3.0    | 3.3    | 3.6    | V    |
| DVDD                           | 1.08   | 1.2    | 1.32   | V    |
| temperature                    | -40    | 27     | 85     | C    |
| IREF                           |        | 10     |        | uA   |
| CLK frequency                  |        | 16     |        | MHz  |
| IN amplitude, for THD below -46 dB |    |        | 0.35   | V peak |
| source impedance at IN         |        | 100    |        | Ohm  |
| load at OUT                    |        | 2      |        | pF   |

| corner | process | AVDD  | DVDD   | temperature | resistors and capacitors |
|--------|---------|-------|--------|-------------|--------------------------|
| tt     | tt      | 3.3 V | 1.2 V  | 27 C        | typical                  |
| slow   | ss      | 3.0 V | 1.08 V | -40 C       | wcs                      |
| fast   | ff      | 3.6 V | 1.32 V | 85 C        | bcs                      |

The IN amplitude limit of 0.35 V peak holds -46 dB of THD at every corner.
The table gives the THD bench (analog part with the sequencer's outputs
held, extracted cells) at 0.3 V peak from the sign-off run of `.ci/run` at
commit d1d4bc1, and at the larger amplitudes from `signoff sim
signoff/apf.toml thd --corner CORNER --at peak=P`, run once each at commit
b64edcf, before the VCM reference's filter, which the THD bench does not
see at 1 MHz. At slow the peak of Z and OUT nears the buffer's headroom to AVDD
(section 4), which sets the limit.

| corner | 0.3 V peak | 0.35 V peak | 0.375 V peak | 0.4 V peak |
|--------|------------|-------------|--------------|------------|
| tt     | -59.2 dB   | -57.6 dB    | not run      | not run    |
| slow   | -50.9 dB   | -50.1 dB    | -48.1 dB     | -44.5 dB   |
| fast   | -58.9 dB   | -56.0 dB    | not run      | not run    |

## 4 Electrical characteristics

The figures below come from one sign-off run of signoff/apf.toml by `.ci/run`
(commit 88cbee6), with every analog cell extracted. Min and max are over
the three corners, and typical is the tt
corner.

| parameter                                  | min     | typ     | max     | limit          | source         |
|--------------------------------------------|---------|---------|---------|----------------|----------------|
| lag at 1 MHz after trim                    | 87.66   | 90.06   | 92.44   | 85 to 95 deg   | extracted cells |
| magnitude ripple 0.1 to 4 MHz, worst of 10 samples | 0.37    | 0.37    | 0.43    | 1.0 dB max  | extracted cells |
| THD at 1 MHz, 0.3 V peak                   | -59.2   | -59.2   | -50.9   | -46 dB max     | extracted cells, analog part |
| active supply current (AVDD, DVDD, IREF)   |         | 325.1   |         | 400 uA max at tt | extracted cells |
| power-down current (AVDD, DVDD, IREF), CLK running | 0.0009  | 0.0054  | 0.2584  | 1 uA max; 0.4 uA max at fast (own row) | extracted cells |
| power-down current, CLK running less CLK stopped | 0.0001  | 0.0001  | 0.0009  | -0.02 to 0.02 uA (own row) | extracted cells |
| AVDD current with DVDD at 0 and EN low     | 0.0002  | 0.0003  | 0.0036  | 1 uA max (own row) | extracted cells |
| wake-up after 100 ms of power-down, EN to READY and a settled tone | 2.643   | 2.648   | 2.648   | 3 us max | extracted cells |
| EN to READY after DVDD came up late        | 1.543   | 1.543   | 1.543   | 3 us max (own row) | extracted cells |
| hold droop over 100 ms at 85 C, first power-down | 14.9    | 14.9    | 38.7    | 50 mV max      | extracted cells, analog part |
| lag of the whole macro with the sequencer  | 87.67   | 90.06   | 92.40   | 85 to 95 deg   | extracted cells |
| least phase margin of the feedback loops   | 53.7    | 55.0    | 55.0    | 45 deg min     | extracted cells |
| model lag against the transistors at 1 MHz | 0.07    | 0.07    | 0.29    | 2 deg max      | model and extracted cells |
| input-referred noise at 1 MHz              |         | 120.1   |         | 45 nV/rtHz (stretch) | extracted cells |
| output offset, sigma of 30 samples         |         | 8.5     |         | 5 mV (stretch) | extracted cells |

Figures are in the units of the limit beside them. The two stretch rows are
not met (section 4.2). The hold droop is that of the first power-down after
power-up (section 7.3). The model row comes from the model bench of section 6.
The hold and THD benches drive the analog part with the sequencer's timing
instead of running the sequencer (design notes Time step collapse on CLK
edges and THD bench on the analog part), and the wake, tone, pd and
supply-order benches run the whole macro with the sequencer in the stages
where it acts (design note Whole-macro benches in stages).

### 4.1 Output level

OUT sits about 0.9 V above VCM, at the level that the buffer's PMOS
follower gives above Z, so a following stage must be AC coupled, and a
second section cannot follow DC coupled (its IN must sit at VCM). The table
gives OUT's DC level with Y at VCM and at VCM plus and minus 0.35 V, and
the least margin (drain-source voltage over saturation voltage) of the
buffer's two devices, from the op bench of the sign-off run of
signoff/apf_phase.toml by `.ci/run` (commit bbb08c4) and, for tt, from
`signoff sim signoff/apf.toml op --corner tt` at commit bbb08c4
(schematics of the bias, the reference, the DCCII and the buffer).

| corner                   | OUT, Y at VCM | OUT, Y at VCM - 0.35 V | OUT, Y at VCM + 0.35 V | OUT below AVDD at VCM + 0.35 V | buffer margin |
|--------------------------|---------------|------------------------|------------------------|--------------------------------|---------------|
| tt                       | 2.552 V       | 2.209 V                | 2.895 V                | 405 mV                         | 262 mV        |
| slow                     | 2.508 V       | 2.166 V                | 2.850 V                | 150 mV                         | 26 mV         |
| fast                     | 2.595 V       | 2.252 V                | 2.938 V                | 662 mV                         | 501 mV        |
| ss, 3.0 V, 85 C, wcs     | 2.422 V       | 2.081 V                | 2.765 V                | 235 mV                         | 74 mV         |
| ff, 3.6 V, -40 C, bcs    | 2.676 V       | 2.333 V                | 3.019 V                | 581 mV                         | 457 mV        |
| ff, 3.0 V, 85 C, bcs     | 2.297 V       | 1.954 V                | 2.639 V                | 361 mV                         | 201 mV        |

The phase of five mismatch samples at the trim's ends and at the crossings of
passives against temperature is judged by the project's own row
phase_samples, and every sample is met (sign-off run of
signoff/apf_phase.toml by `.ci/run`, commit d1d4bc1, extracted cells).

| corner                   | five samples after trim |
|--------------------------|-------------------------|
| ss, 3.0 V, -40 C, wcs    | 92.59 to 92.93 deg      |
| ff, 3.6 V, 85 C, bcs     | 87.81 to 88.22 deg      |
| ss, 3.0 V, 85 C, wcs     | 94.19 to 94.53 deg      |
| ff, 3.6 V, -40 C, bcs    | 86.21 to 86.63 deg      |

The trim saturates at code 0 on slow passives and at code 7 on fast ones, so
these corners take mismatch untrimmed. The lead branch across R1 takes out
about 1.7 deg at ss, 3.0 V, 85 C, wcs and 1.1 deg at fast (model bench,
lever of the lead branch).

### 4.2 Noise and offset

The input-referred noise at 1 MHz is almost all current noise at Z, which
reaches OUT through R2/(1 + aP), about 16 kOhm. The table gives the shares
of the output noise power by cell from the noise_devices bench (`signoff
sim signoff/apf.toml noise_devices --corner CORNER`, commit 1c515ce,
extracted cells), which sums the extracted fingers by schematic device.

| cell or group                     | tt       | slow     |
|-----------------------------------|----------|----------|
| DCCII devices                     | 67.6 %   | 67.6 %   |
| DCCII resistors (R1, R2, the copies' degeneration) | 18.5 % | 18.9 % |
| VCM reference                     | 7.1 %    | 6.4 %    |
| bias cell                         | 4.2 %    | 4.6 %    |
| output buffer                     | 1.1 %    | 0.9 %    |
| others (switches, bench source)   | 1.5 %    | 1.6 %    |
| input-referred noise at 1 MHz     | 120.3 nV/rtHz | 117.2 nV/rtHz |

The current sources MI1P, MI1N and MZ and the follower sinks MI2N and MI2P
carry most of the DCCII's share. The 45 nV/rtHz of the stretch row is out of
reach of this topology within the active-current limit and the 3.0 V
supply, because every device at Z would need about 1.6 V of degeneration
(design note Noise floor of the DCCII and the attempts on it). The VCM
reference's tap is filtered at its follower's gate from release on, which
took its share from 14.2 % to 7.1 %.

![Input-referred noise against frequency](plots/apf_noise.png)

The output offset is the mismatch current into Z times the same 16 kOhm,
and the trim does not touch it. The table gives the largest groups' share
of its variance from the offset_pairs bench, which runs each group's draws
alone over the offset row's 30 samples (`signoff sim signoff/apf.toml
offset_pairs --corner tt --samples 30`, commit 8338790, extracted cells).
The shares add to 113.5 %, because 30 samples leave covariances between
independent groups.

| group                                        | sigma at OUT | share of the variance |
|----------------------------------------------|--------------|-----------------------|
| the four copies with their cascodes          | 7.54 mV      | 51.6 %                |
| the follower sinks MI2N and MI2P             | 6.03 mV      | 33.0 %                |
| the XP source MI1P with its cascode          | 2.59 mV      | 6.1 %                 |
| the bias cell's NMOS mirrors                 | 2.40 mV      | 5.2 %                 |
| the XN source MI1N with its cascode          | 2.03 mV      | 3.7 %                 |
| the input follower M0 and its sink           | 1.99 mV      | 3.6 %                 |
| every other group                            | under 1.8 mV each | 10.3 % together  |
| every device                                 | 10.50 mV     |                       |

Both large groups sit in the X loops, and more area or degeneration on them
took 2 to 6 deg from the XP loop or the buffer's loop (design note Output
offset: attempts on the largest groups). A following stage must be AC
coupled in any case (section 4.1), so the offset costs only headroom at
OUT.

## 5 Trim procedure

The code is found once per process corner at 27 C and 3.3 V, and held over
supply and temperature. The trim search simulates the lag at 1 MHz for the
eight codes and picks the one nearest 90 deg, the lower code on a tie
(`make trim CORNER=slow`). The table gives the codes and the lag before trim
(code 3) and after, from the trim bench of the same sign-off run (extracted
core).

| corner | code | lag at code 3 | lag after trim |
|--------|------|---------------|----------------|
| tt     | 3    | 90.15 deg     | 90.15 deg      |
| slow   | 0    | 99.56 deg     | 92.51 deg      |
| fast   | 7    | 79.56 deg     | 87.77 deg      |

A step of the code adds 0.8 pF, about 2.3 deg at 1 MHz (trim bench at tt in
the same run, 87.89 to 90.15 deg from code 2 to 3). The trim covers the RC
product from 0.87 to 1.16 of nominal, so it saturates at code 0 on slow
passives and at code 7 on fast ones.

The held code moves the lag with temperature and supply as below (record
conditions of `make sweep` at commit 2d7d540, section 8, extracted
cells). The lag rises by 1.6 to 1.8 deg from -40 to 85 C. The kit's rppd model rises by
170 ppm/K, 2.1 % over the range, which alone accounts for about 1.2 deg at
90 deg of lag.

| process | code | -40 C    | 27 C     | 85 C     | 3.0 V, 27 C | 3.6 V, 27 C |
|---------|------|----------|----------|----------|-------------|-------------|
| tt      | 3    | 89.37    | 90.15    | 91.01    | 90.14       | 90.15       |
| slow    | 0    | 92.35    | 93.31    | 94.18    | 93.28       | 93.32       |
| fast    | 7    | 86.14    | 86.91    | 87.77    | 86.90       | 86.91       |

The slow process holds its passives at wcs in this sweep, so its rows above
55 C are the crossing that phase_samples judges, at 3.3 V rather than 3.0 V.

TRIM[2:0] may be changed while EN is high. Every unit that the change
switches on shares the charge of its floating bottom plate with the
capacitor, and after a wake those plates stand near 2 V. OUT then steps
down by up to 0.63 V, about twice the input's peak, and its tone is back
within 0.2 dB and 3 deg of its new amplitude and phase within 1.8 us. A
calibration loop must wait at least 2 us after each change before it
measures the lag. The table gives the trim-step bench (`signoff sim
signoff/apf.toml trim_step --corner CORNER`, commit 03e5e3e, extracted
cells), with the change at a positive peak of the input.

| change  | OUT step, tt | settling, tt | OUT step, slow | settling, slow | OUT step, fast | settling, fast |
|---------|--------------|--------------|----------------|----------------|----------------|----------------|
| 3 to 4  | -0.51 V      | 1.41 us      | -0.51 V        | 1.66 us        | -0.51 V        | 1.33 us        |
| 4 to 3  | -0.47 V      | 1.35 us      | -0.46 V        | 1.55 us        | -0.46 V        | 1.33 us        |
| 0 to 7  | -0.63 V      | 1.70 us      | -0.63 V        | 1.77 us        | -0.61 V        | 1.58 us        |
| 7 to 0  | -0.11 V      | 1.18 us      | -0.10 V        | 1.20 us        | -0.12 V        | 1.38 us        |

## 6 Model

model/apf.va is the transfer of the DCCII paper's section 3 written with ddt
on internal nodes: the port relations of Eq. 1 with first-order alpha and beta
poles (Eq. 6), X terminals of rX (1 + s tau), R1 with its lead branch, the
hold switch's resistance, C at the code, and R2. The lead branch takes the
values of the schematic's two devices at the corner, from a sweep of the
devices alone, and is taken out of the R1 measurement of the core. The Z pole and the buffer's pole multiply
both branches, so they are folded into both beta terms, and the capacitance at
the capacitor node is part of C. Its Z row carries one entry that the paper's
conveyor lacks, a Y-to-Z admittance from the currents that the X nodes' own
admittance draws through the copies (design note Model lag short of the
transistors).

The model bench (`make model CORNER=slow`) runs the block benches of the
extracted cells at the corner, fits the parameters by least squares over 0.1
to 10 MHz, and compares the model's lag with the transistors' at the code
that the trim search picks. The table gives the fitted parameters and the
comparison (model bench of the sign-off run at commit cd4194b, extracted
cells).

| parameter                       | tt        | slow      | fast      |
|---------------------------------|-----------|-----------|-----------|
| code                            | 3         | 0         | 7         |
| beta_n, beta_p (with the buffer)| 0.983, 0.987 | 0.981, 0.982 | 0.983, 0.992 |
| tau_beta_n, tau_beta_p          | 3.10, 2.65 ns | 2.96, 3.02 ns | 3.22, 2.33 ns |
| alpha_n, alpha_p                | 0.988, 0.994 | 0.988, 0.994 | 0.988, 0.994 |
| tau_alpha_n, tau_alpha_p        | 3.77, 1.94 ns | 3.44, 1.77 ns | 4.11, 2.13 ns |
| rXN, rXP                        | 53.7, 58.3 Ohm | 52.8, 56.3 Ohm | 56.7, 62.8 Ohm |
| tau of rXN, rXP                 | 179, 599 ns | 163, 594 ns | 188, 570 ns |
| R1, R2                          | 8.00, 31.95 kOhm | 8.72, 34.80 kOhm | 7.28, 29.08 kOhm |
| lead branch, CLEAD and RLEAD    | 0.477 pF, 7.76 kOhm | 0.522 pF, 8.48 kOhm | 0.431 pF, 7.04 kOhm |
| Y-to-Z admittance               | 0.44 uS, 233 fF | 0.35 uS, 194 fF | 0.57 uS, 280 fF |
| hold switch                     | 184 Ohm   | 265 Ohm   | 159 Ohm   |
| C                               | 19.84 pF  | 19.16 pF  | 20.74 pF  |
| buffer pole, Z pole             | 1.06, 1.39 ns | 0.93, 1.38 ns | 1.17, 1.40 ns |
| XN-owned delay, follower and copy | 0.45, 1.83 ns | -0.06, 1.67 ns | 0.89, 1.98 ns |
| ripple 0.1 to 4 MHz, transistors and model | 0.288, 0.304 dB | 0.355, 0.313 dB | 0.330, 0.461 dB |
| lag at 0.3 MHz, transistors and model | 33.67, 33.75 | 35.24, 35.41 | 32.17, 32.16 |
| lag at 1 MHz, transistors and model   | 90.15, 90.22 | 92.51, 92.73 | 87.77, 87.65 |
| lag at 3 MHz, transistors and model   | 141.69, 141.30 | 141.26, 140.91 | 142.15, 141.50 |

The XN-owned delay is what the XN branch adds beyond the XP branch, in its
follower (tau_beta_n less tau_beta_p) and in its copy (tau_alpha_n less
tau_alpha_p). The bench also moves each lever of the phase window alone in
the model and prints what it does to the lag and the ripple (design note
Phase lead across R1, section 6).

The model runs the eight-code sweep from 0.1 to 10 MHz at tt in 0.06 s of CPU
time against 8.67 s for the transistors (record cpu_tt of `make sweep` at
commit 2d7d540, ngspice start-up included), about 140 times faster. Up to
4 MHz its lag stays between 0.74 deg below and 0.12 deg above the
transistors' at every code, and its gain within 0.18 dB (record frequency_tt,
second plot of section 8). Above 4 MHz the model leads the transistors more
and more, by 3.6 deg and 1.2 dB at 10 MHz at code 3, while before the lead
branch it stayed within 0.45 deg and 0.93 dB there. The cause is not found
yet (design note Model of the lead branch above 4 MHz).

## 7 Power-down and wake-up

### 7.1 Sequence

The sequencer's clock gate is an AND of CLK, EN and a latch. EN rising
opens it, and two flip-flops synchronise EN. en_core then turns on the
bias, the reference, the DCCII and the buffer. At count 8 the hold switch
closes, once XN and VCM are back at the held level, and at count 24 the
buffer output is released and READY rises. The latch closes the gate on the
first low phase of CLK after READY, so no node of the sequencer toggles in
the active state either. EN falling opens the hold switch and turns every
block off at once, with no clock needed. In power-down the gate's output
stays low whether CLK runs or not, and OUT is held at VSS. The timing with a
16 MHz CLK is given below.

| event                                   | time after EN rises     | source              |
|-----------------------------------------|-------------------------|---------------------|
| en_core high, bias and core on          | 0.5 to 2 CLK periods    | sequencer RTL       |
| hold switch closed (count 8)            | 0.53 to 0.63 us         | sequencer RTL       |
| OUT released, READY high (count 24)     | 1.543 to 1.544 us (1.531 to 1.625 us over the phase of EN to CLK) | pd bench at each corner, sign-off run at commit d1d4bc1, extracted cells; sequencer RTL |
| OUT tone within 0.2 dB and 3 deg, after 100 ms of power-down | 2.663 to 2.668 us | wake bench at each corner, same run, extracted cells |
| power-down after EN falls               | immediate, asynchronous | sequencer RTL       |

When EN rises while CLK is high, the rest of that CLK pulse reaches the
first synchroniser stage, which may count it (design note Leakage of the
sequencer in power-down, section 1). A duty-cycled receiver should raise EN
at least 3 us before it uses OUT.

The sequencer is placed and routed by the stock OpenROAD flow on the kit's
standard cells (flow/wakeseq), and every whole-macro bench simulates its
routed netlist with the wire capacitance that OpenROAD extracts. Its timing
after routing is given below (flow bench of the sign-off run at commit
d1d4bc1, parasitics extracted by OpenROAD with a 5 % derate; the worst over
its slow, 1.08 V, 125 C and fast, 1.32 V, -40 C Liberty corners).

| figure                         | worst       | limit    |
|--------------------------------|-------------|----------|
| setup slack at 16 MHz          | 6.043 ns    | 0 ns min |
| hold slack                     | 0.087 ns    | 0 ns min |
| detailed-routing violations    | 0           | 0        |

### 7.2 Supplies

AVDD and DVDD may come up in either order, and EN must be low until both
are up. Each level shifter settles in its power-down state whenever DVDD is
absent (design note Supply order of the level shifter), so with AVDD alone
the analog part stays off. DVDD must not be taken away while EN is high:
the level shifters then keep the macro biased, because nothing on AVDD tells
DVDD's absence, until leakage resets them (1 to 10 ms at fast, not within
100 ms at tt). Bring EN low first. A detector for that case is not built
yet.

The current in each state is given below. Every figure is a mean over whole
clock periods of a transient of the whole macro with the extracted cells.

| state                                         | tt        | slow      | fast      | source |
|-----------------------------------------------|-----------|-----------|-----------|--------|
| AVDD up, DVDD at 0, EN low: AVDD              | 0.29 nA   | 0.20 nA   | 4.47 nA   | supply-order bench, sign-off run at commit d1d4bc1 |
| DVDD up, AVDD at 0, EN low: DVDD              | 4.84 nA   | not run   | not run   | supply-order bench with DVDD first, `signoff sim signoff/apf.toml supply_order_dvdd_first --corner tt` at commit b64edcf |
| both up, power-down, CLK running: all         | 5.51 nA   | 0.82 nA   | 259.2 nA  | pd bench, sign-off run at commit d1d4bc1 |
| of which DVDD                                 | 4.72 nA   | 0.26 nA   | 253.4 nA  | same |
| both up, power-down, CLK stopped: all         | 5.23 nA   | 0.55 nA   | 258.4 nA  | same |
| of which DVDD                                 | 4.77 nA   | 0.30 nA   | 253.3 nA  | same |
| active, after READY: all                      | 325.1 uA  |           |           | supply bench, same run |
| of which DVDD                                 | 5.5 nA    |           |           | same |

The power-down current moves by at most 0.9 nA between CLK running and
stopped at any corner, so it does not depend on the clock's frequency or
edges. DVDD's power-down current is the leakage of the sequencer's 20
cells, two thirds of it in its eight flip-flops (design note Leakage of the
sequencer in power-down). With the supplies in either order, READY rose
1.543 us after EN once both were up (supply-order bench at tt, slow and
fast in the same run, and with DVDD first at tt).

IREF must carry 10 uA whenever EN is high. The sequencer does not sense
it, so with IREF open READY still rises 1.543 us after EN, while the core
and the buffer stay unbiased and OUT stays at VSS. VCM keeps its level, and
the macro draws only the reference's current from AVDD, 13.5 uA at tt and
7.3 to 24.4 uA over the corners (`signoff sim signoff/apf.toml iref_open
--corner CORNER`, commit 03e5e3e, extracted cells). READY does not show
that IREF is present.

### 7.3 Long sleeps

The hold switch keeps the capacitor node within 14.9 to 38.7 mV over
100 ms of power-down at 85 C (hold bench of the same run, extracted cells),
so the section needs no recharge of C on waking. These figures hold for a
power-down 4 us after the first wake after power-up, with the tone stopped
at a zero crossing 20 ns before EN falls. After a long active spell the
droop is larger.

IN must sit at VCM with no signal for at least 1 us before EN falls. The
node rises in power-down, faster the lower in its swing it was held, so
with a signal still on IN as EN falls the node can move by more than 50 mV
over 100 ms at 85 C. That case fails the specification's hold limit.

The rest of the analog part drifts: after 100 ms of power-down VCM, IN, XN
and CAP have fallen as below (wake bench of the same run, CLK and the tone
stopped during the sleep). The wake-up figures of section 4 are taken from
that state.

| node after 100 ms of power-down | tt      | slow    | fast    |
|---------------------------------|---------|---------|---------|
| VCM and IN                      | 1.455 V | 1.389 V | 0.502 V |
| XN and CAP                      | 1.494 V | 1.409 V | 0.662 V |
| capacitor node                  | 1.846 V | 1.691 V | 1.999 V |

When EN falls, the hold switch opens while the core turns off, and the
capacitor node takes a capture step: 1.44 to 1.73 mV at code 3 and 1.87 to
2.19 mV at code 0 over the three corners at 85 C (hold bench of the same
run, the node 1 us after EN falls against its value as EN falls). The hold
bench's droop is taken from the value as EN falls, so it counts the step,
and the step lies within the hold budget of 50 mV at every corner.

## 8 Typical characteristics

The plots below are drawn by doc/plot_sweeps.py from the records in
doc/sweeps, which one run of `make sweep` at commit 2d7d540 wrote (6.0
minutes of wall time, the three corners side by side). That commit's VCM
filter had 0.8 pF and no clamp, against 0.6 pF and MCLF since, which moves
the noise at 1 MHz by 0.6 nV/rtHz at tt and nothing else that these plots
show. The frequency responses of every code come from the transistors at
each corner, with the model dashed beside them, the agreement plot compares
the two at tt, and the other plots come from the transistors. Every
transistor run has the extracted cells.
Failed points, where a sweep has them, stay in the records with their
reason.

![Lag and magnitude against frequency for every code, transistors and model](plots/apf_frequency.png)

Above 4 MHz the model leads the transistors more and more in magnitude
(section 6), so the model is not used for figures above 4 MHz.

![Model and transistors at tt](plots/apf_model_agreement.png)

The model's magnitude ripple from 0.1 to 4 MHz differs from the
transistors' by 0.02 dB at tt (0.304 against 0.288 dB), -0.04 dB at slow
(0.313 against 0.355 dB), 0.13 dB at fast (0.461 against 0.330 dB) and
0.05 dB at ss, 3.0 V, 85 C, wcs (0.457 against 0.409 dB), from the model
bench with every drawn cell extracted (sign-off run at commit cd4194b, and
`signoff sim signoff/apf_phase.toml model --corner rc_slow_hot`). Before the
lead branch the model ran about 0.2 dB above the transistors at tt, so the
model ranks the levers, and the ac bench judges the ripple.

![Lag at 1 MHz against temperature and supply at the held code](plots/apf_phase_conditions.png)

![THD at OUT against input amplitude, tt](plots/apf_thd.png)

![Wake-up at tt](plots/apf_wake.png)

## 9 Layout

Every analog cell is drawn by its script in layout/ from the kit's device
generators: the core (the DCCII with R1 and R2), the trim capacitor, the
hold switch, the bias cell, the VCM reference, the level shifter and the
output buffer. Each is clean in the kit's DRC and matches its schematic in
LVS in its own configuration (signoff/CELL.toml), and every bench
simulates all seven extracted (capacitance only). The analog part and the
top cell are not assembled as drawn cells yet.

The core covers 108.4 by 139.2 um. R1 and R2 are five equal
rppd units in one row (R2 R2 R1 R2 R2) with dummies, the copy pairs are placed
A B B A, the two X stages are mirrored about one axis, and the input follower
sits in an isolated p-well tied to its source. The lead branch's resistor is
a row of its own opposite the bias resistor, so the R1 and R2 row keeps its
centroid, and its capacitor lies under the XP degeneration pair.

![Drawn core](dccii_layout.png)

The trim capacitor covers 228.9 by 92.93 um. Four 53.49 um squares of the
17.2 pF part sit in a row over VSS (their Metal5 bottom plates), and the seven
0.8 pF units sit in a row below them in the order 2 2 1 0 1 2 2, so that each
group is centred on the row. Each unit's bottom plate is its switch node,
routed a short way to its stacked switch pair along the VSS edge with the
substrate tie. Every top plate is the capacitor node. At code 0 the drawn
cell adds 110.6 fF at the node beyond the MIMs' own, 8.2 fF for each floating
unit plate and 53.3 fF from the top plates' edges to VSS (extraction of the
cell at tt, ngspice AC at 1 MHz).

![Drawn trim capacitor](captrim_layout.png)

The hold switch covers 15.2 by 7.635 um: the NMOS in four fingers and the
PMOS in eight in its own n-well, with the capacitor node on the shared inner
diffusions, so that the node's junctions are the smaller, and the substrate
and n-well ties along the VSS edge.

![Drawn hold switch](holdsw_layout.png)

The bias cell covers 36.94 by 15.12 um. Its NMOS devices form one row over
the substrate tie and its PMOS devices one row in a single n-well, with the
bias lines in Metal3 between them. The IREF diode and its copies are
interdigitated from 2u/2u units (D M0 M1 M3 M1 M0 D) and the PMOS diode and
its copy from 4u/2u units (D M2 M4 M2 D), with dummies at both ends
(design note Layout of the bias cell).

![Drawn bias cell](biasgen_layout.png)

The VCM reference covers 95.2 by 62.1 um. Its string and the 45 units of
the tap filter are 0.5 by 32 um rhigh units in one row with dummies, and
the replica diode MD2 and the follower MF each sit in an isolated p-well
tied to its source, beside the mirror MD1 and MS. The drawn cell adds
282.9 fF of wiring, mostly at the filter's heads (design note Layout of the VCM
reference).

![Drawn VCM reference](vcmref_layout.png)

The level shifter covers 37.2 by 32.2 um. Its NMOS and PMOS rows are
mirrored about one axis, with MP1 against MP2, MN1 against MN2 and the two
boost pairs against each other, and MK on the axis. The thin-oxide input
inverter stands apart in its own DVDD n-well (design note Layout of the level
shifter).

![Drawn level shifter](lvshift_layout.png)

The output buffer covers 42.34 by 25.2 um. The follower stands in its own
n-well tied to OUT at the right end of the PMOS row, over RBREAK and beside
the shunt device, so that the shunt loop stays short. The 23 fingers of the
top source fill the AVDD well to its left (design note Layout of the output
buffer).

![Drawn output buffer](outbuf_layout.png)
