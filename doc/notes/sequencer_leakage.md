# Leakage of the sequencer in power-down

## 1 Clock gate

The sequencer's clock gate is an AND of CLK, EN and the output of a latch
(sg13g2_and3_1 and sg13g2_dllrq_1, instantiated by hand). EN enters the AND
directly, so in power-down the AND's output stays low and only its CLK input
moves. CLK drives the AND's lowest NMOS, next to VSS, so no node inside the
AND moves with it either. The latch is transparent while the gated clock is
low and takes the inverse of READY, so it closes the gate on the first low
phase of CLK after READY rises. From then on only the AND's CLK input moves
until EN falls. EN also resets the latch, which holds the gate closed in
power-down whatever READY was.

In the first cut, CLK reached the kit's integrated clock gate (sg13g2_lgcp_1)
directly, and its internal latch and inverters toggled in power-down. The gate
also stayed open after READY, so CLK reached every flip-flop in the active
state as well.

EN is asynchronous to CLK, and the AND sees three cases.

- EN rising while CLK is low gives a full first pulse at the next CLK edge.
- EN rising while CLK is high passes the rest of that CLK pulse, which may be
  a runt. Every flip-flop except the first synchroniser stage is then still in
  reset or holds D equal to Q, so only that stage can count it. It then has at
  least half a period to settle before en_core samples it, and the partial
  pulse is the synchroniser's usual uncertainty of one edge. The testbench's
  reference model accepts one edge more in this case.
- EN falling can cut a pulse short but never start one, while it resets every
  flip-flop, so no edge arrives while the resets assert.

cap_on and READY come from flip-flops, and out_on from two inverters behind
READY, so none of them can glitch. en_core holds the settling counter in
reset, so EN falling clears the counter through en_core without a clock. The
STA of the flow times the path from READY into the latch but not the latch's
output into the AND, which is a clock input there. That output moves only while
the gated clock is low or as EN falls, because the latch is transparent only
then and EN resets it.

With the partial first pulse, READY rises 1.531 to 1.625 us after EN, while
the first cut gave 1.563 to 1.625 us. en_core rises 0.5 to 2 CLK periods
after EN, against 1 to 2 periods before.

## 2 Where the current sits

The command bench wakeseq_cells runs the routed netlist alone, with each
cell's VDD pin behind its own 0 V source, CLK driven through 1 kOhm with
50 fF as in the bench fixture and EN held low. It prints the mean current of
every cell over whole clock periods, with CLK held low and with CLK running.
The groups below are its figures with CLK held low, from `signoff sim
signoff/apf.toml wakeseq_cells --corner tt` and `--corner fast` on the
routed netlist of this change and on that of commit 348fdf5 (first cut).

| cells                    | first cut                 | tt      | fast     | now                        | tt      | fast     |
|--------------------------|---------------------------|---------|----------|----------------------------|---------|----------|
| flip-flops               | 8 dfrbpq_1                | 3.03 nA | 159.1 nA | 8 dfrbpq_1                 | 3.03 nA | 159.1 nA |
| clock gate               | lgcp_1                    | 0.33 nA | 16.9 nA  | dllrq_1, and3_1, inv_1     | 0.50 nA | 24.2 nA  |
| counter logic            | 10 cells                  | 1.42 nA | 66.4 nA  | 8 cells                    | 1.13 nA | 53.0 nA  |
| clock tree               | 3 buf_1                   | 0.29 nA | 17.7 nA  | none                       |         |          |
| port and EN buffers      | 6 buf_1                   | 0.58 nA | 35.4 nA  | inv_1 for out_on           | 0.05 nA | 4.7 nA   |
| hold buffer              | dlygate4sd3_1             | 0.35 nA | 13.9 nA  | none                       |         |          |
| tie cell                 | tiehi                     | 0.06 nA | 0.4 nA   | none                       |         |          |
| total                    | 30 cells                  | 6.06 nA | 309.8 nA | 20 cells                   | 4.71 nA | 241.0 nA |

The flip-flops hold two thirds of the leakage now. Each dfrbpq_1 leaks 19.8
to 20.3 nA at fast, the most of any cell, and a thermometer count with its
outputs straight from flip-flops needs all eight.

The kit's Liberty leakage gives 6.30 nA for the first cut and 4.99 nA for this
one at typ (1.2 V, 25 C), close to the tt runs. Its fast Liberty is at -40 C
and gives only 12.1 and 9.6 nA, so it says nothing about the fast corner at
85 C.

## 3 Changes and what they saved

Each change below saved the current given, from the groups of section 2 with
CLK held low, and for the first row from the wakeseq_pd bench of section 4.

| change                                                          | tt       | fast     |
|-----------------------------------------------------------------|----------|----------|
| CLK stopped at the gate's AND in power-down                     | 223.9 nA | 479.6 nA |
| no clock tree (CTS given the CLK net alone)                     | 0.29 nA  | 17.7 nA  |
| no port buffers, and no EN buffer since en_core resets the counter, less the inverter for out_on | 0.53 nA | 30.8 nA |
| no hold margin, so no hold buffer                               | 0.35 nA  | 13.9 nA  |
| EN as D of the first synchroniser stage, so no tie cell         | 0.06 nA  | 0.4 nA   |
| counter without a count enable                                  | 0.29 nA  | 13.4 nA  |
| latch, AND and inverter in place of lgcp_1                      | -0.17 nA | -7.4 nA  |

Without port buffers, out_on and READY would share one net, and the routed
SPICE netlist then leaves the out_on pin unconnected. out_on therefore has an
inverter of its own, fed by the inverse of READY that the latch takes too.

The gate's AND drives nine clock pins, one over the Liberty default fanout of
8, and the flow's final report lists it. Its transition and load are well
inside the kit's limits. After routing the sequencer has 20 cells and 541 um2
of cell area (635 um2 before), a worst setup slack of 6.043 ns and a worst
hold slack of 0.087 ns, both at least 0 ns over the slow and fast Liberty
corners, and no routing violation (`make logic`).

## 4 Power-down bench

The block bench wakeseq_pd runs the routed sequencer alone on DVDD, with CLK
and EN through 1 kOhm and 50 fF as in the bench fixture and 10 fF on each
output. It gives the mean DVDD current over whole clock periods with EN low
and CLK held low, with EN low and CLK running, and with READY high and CLK
running, and the READY time after EN rises 20 ns into a high phase of CLK.
The two power-down currents must differ by at most 20 nA. The figures below
come from `signoff sim signoff/apf.toml wakeseq_pd --corner CORNER` on this
change and on the first cut.

| corner               | design    | CLK held low | CLK running | difference | READY high | READY    |
|----------------------|-----------|--------------|-------------|------------|------------|----------|
| tt, 1.2 V, 27 C      | first cut | 6.06 nA      | 229.9 nA    | 223.9 nA   | 3929 nA    | 1.606 us |
| tt, 1.2 V, 27 C      | now       | 4.71 nA      | 4.70 nA     | -0.01 nA   | 5.45 nA    | 1.544 us |
| slow, 1.08 V, -40 C  | first cut | 0.42 nA      | 157.3 nA    | 156.9 nA   | 3372 nA    | 1.607 us |
| slow, 1.08 V, -40 C  | now       | 0.32 nA      | 0.34 nA     | 0.02 nA    | 0.58 nA    | 1.544 us |
| fast, 1.32 V, 85 C   | first cut | 309.8 nA     | 790.1 nA    | 480.3 nA   | 5356 nA    | 1.606 us |
| fast, 1.32 V, 85 C   | now       | 241.0 nA     | 241.7 nA    | 0.68 nA    | 285.2 nA   | 1.544 us |

The difference left at fast is the AND's own leakage, which depends on the
level of its CLK input. READY comes one period earlier than in the first cut,
because EN rises while CLK is high and the partial pulse is counted.

## 5 Not run

The whole-macro benches (pd, wake, tone, thd, supply) were not run with this
sequencer, so the power-down current of the macro and the times of the
datasheet are those of the sign-off run at commit cd4194b. The bench fixture
gives the analog part of the hold and thd benches the first cut's times for
EN rising at 2.02 us (2.125, 2.625 and 3.625 us), and the sequencer now gives
each one period earlier for that EN. A longer time step after READY in the whole-macro benches
was not tried. The logic bench runs the gates without delays, so runt pulses
on EN and CLK are checked for their logic only. On transistors, the partial
first pulse was simulated in the wakeseq_pd bench and in copies of its deck
at tt with EN rising 1.3, 0.8, 0.3 and 0.1 ns before CLK starts to fall. The
gated clock reached at least 1.19 V in each, the first synchroniser stage
took the pulse, and en_core and READY rose at the same CLK edges every time.
No runt shorter than that was simulated.
