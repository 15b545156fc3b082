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
so the bench fixture went back to the 0 V source on the IREF node and the
whole-macro transients stay at a 0.5 ns step. EN stays 20 ns after a CLK
edge. The collapse on CLK edges with a 1 ns step is not understood.
