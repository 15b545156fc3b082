# Time step collapse on CLK edges

EN was moved 20 ns after a CLK edge in every whole-macro bench but wake, so
that the transients could run with a 1 ns step instead of 0.5 ns. With the
1 ns step, THD at slow still stopped with 'Timestep too small' at 3.125 us on
node irefo, the output of the bench's IREF mirror. That time falls on a CLK
edge, not on an edge of EN.

## What was tried

The IREF current was read on the supply side of the mirror's output device
instead of by a 0 V source on the IREF node. THD at slow then stopped at
2.375 us on node clk, the pd bench at slow and at fast with 3.0 V on the
mirror's gate node, and THD at slow with a 0.5 ns step at 2.157 us on the
same gate node, where the first cut had run. Runs of the first 3 us of the THD deck at
slow with the supply-side reading gave these results.

| maximum step   | CLK edges | result             | CPU time |
|----------------|-----------|--------------------|----------|
| 1 ns           | 1 ns      | stops at 2.375 us  | none     |
| 1 ns, maxord 2 | 1 ns      | stops at 2.375 us  | none     |
| 0.8 ns         | 1 ns      | runs               | 67 s     |
| 0.5 ns         | 1 ns      | runs               | 80 s     |
| 1 ns           | 2 ns      | runs               | 66 s     |

## Outcome

The CLK edges are 1 ns by the architecture, and a shorter step saved little,
so the whole-macro transients stay at a 0.5 ns step, and EN stays 20 ns after
a CLK edge. The collapse on CLK edges with a 1 ns step is not understood.

Even at 0.5 ns, the first whole sign-off run of the redesigned core stopped
the tone bench at slow on the IREF node and the pd bench at tt on the
mirror's gate node. The bench fixture now decouples the mirror's gate by
1 pF, and only the pd and supply benches, which report the IREF current, keep
the 0 V source in series with IREF. The next whole run still stopped the
tone bench at slow (node clk, on the CLK edge at 3.0 us), the wake bench at
tt and the hold bench at slow and 85 C. The tone deck of that run at slow
passed the edge with vntol of 10 uV instead of 1 uV, and with abstol of
100 pA instead of 1 pA, while a larger iteration limit (itl4 = 100) did not
help. Every deck now sets vntol=1e-5. The hold droop is a leakage of a few
pA, so abstol stays at its default.

The pd and wake benches were shortened at the same time, because the whole
sign-off run took 111 CPU-minutes. The pd bench measures 2 us before and 2 us
after an active spell of 2 us (12 us in all instead of 18 us), and the wake
bench sleeps for 4 us instead of 10 us (19 us in all instead of 25 us).

## Retry with the bench fixture

The tone bench was run again with a 1 ns step once the whole-macro decks
shared the bench fixture (decoupled mirror gate, vntol of 10 uV, no ammeter
on IREF), one run a corner on one core. The table gives the results against
the 0.5 ns step of `make sim`.

| corner | step   | result                          | lag       | run time |
|--------|--------|---------------------------------|-----------|----------|
| tt     | 0.5 ns | runs (make sim)                 | 88.92 deg | 7.0 min  |
| tt     | 1 ns   | runs                            | 88.92 deg | 6.0 min  |
| fast   | 1 ns   | runs                            | 88.67 deg | 6.1 min  |
| slow   | 1 ns   | stops at 2.657 us on node iref  |           |          |

A 1 ns step saves only a seventh of the run time at tt and still stops at
slow, so the whole-macro transients keep the 0.5 ns step.

## Routed sequencer

The first whole CI run with the routed sequencer (commit 4132aef) stopped 9
of the 15 whole-macro transients with 'timestep too small', every one a few
tenths of a ns into a rising CLK edge: tone at slow and fast, pd at slow and
fast, wake and thd at fast, and hold at 85 C at all three corners. The
sequencer alone, with CLK and EN through 1 kOhm as in the bench fixture,
stopped the same way at slow (2.44 us) and at fast, so the analog part is not
needed for it. Which edge fails moves with any small change of the step
history (a 0.45 ns step, a tighter vntol and an abstol of 100 pA each passed
one failing tone deck at slow, and a 1e-3 reltol failed it sooner), so a
single passing run proves little.

The runs of the sequencer alone to 12 us at the three corners gave these
results.

| bench change                              | slow        | tt          | fast        |
|-------------------------------------------|-------------|-------------|-------------|
| none                                      | stops 2.13 us | runs      | stops 3.38 us |
| method=trap                               | runs        | stops 2.69 us | runs      |
| 50 fF at CLK                              | runs        | runs        | runs        |
| method=trap, 50 fF at CLK                 | runs        | runs        | runs        |

Only the clock gate's input loads the CLK pin (about 7 fF with its wire), so
the pin follows the 1 kOhm source with a time constant of a few ps. The bench
fixture now puts 50 fF on CLK and on EN, the wire from the clock source and
the enable's driver to the macro, and the routed netlist carries the wire
capacitance of each net that OpenROAD extracts (0.2 to 7.8 fF). With both,
the six failing tone, pd, wake and thd transients ran at their corners
(signoff sim, one bench and corner a run). The hold bench at 85 C still
stopped at tt and fast. It runs under a 50 us step limit, and ngspice ties
its least step to that limit (6e-17 s against 6e-22 s under 0.5 ns), so a
CLK edge that needs a smaller step stops it. Forcing a 0.5 ns step over the
active spell by a source with a corner every 0.5 ns did not help. The hold
bench now drives the analog part's EN_CORE, CAP_ON and OUT_ON with the
sequencer's timing for the same EN (2.125, 2.625 and 3.625 us, all low at
6.02 us) through 1 kOhm, and leaves the sequencer out (sequencer=0 of the
bench fixture). It gave 16.7, 18.8 and 23.8 mV at tt, slow and fast at 85 C,
against 17.3, 19.5 and 23.3 mV with the sequencer. The whole CI run that followed is the check across every bench.
The cause inside ngspice is not understood.
