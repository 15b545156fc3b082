# Run time of the side-by-side sign-off

The configurations ran one after another in `.ci/run` until the capacitor
node was drawn, and each new configuration would have added its slowest
corner. They now run side by side, each with `signoff run -j` and its share
of the cores.

The first form read each configuration's CPU time from `times | tail -1`.
A builtin in a pipe runs in a subshell of its own, which has no children,
so it printed zero for every configuration. `times` now writes to a file in
the shell that waited for the run, and its second line is read back.

The first shares gave apf 5 of 8 cores. Its spec check took 1702 s and the
whole run 1892 s (commit cd4194b), above the 30 minutes aimed at, while
apf_phase and the three drawn cells were done within 135 s. apf now takes 7
of 8 cores, and the others one or two each, so the cores are oversubscribed
for the first two minutes only. That run took 1772 s but 153.8
CPU-minutes, which the THD bench then cut (design note THD bench on the
analog part).

With the wake, tone, pd and supply-order benches in stages (design note
Whole-macro benches in stages), the run on a clean clone at commit fc85581
took 590 s of wall time and 59.2 CPU-minutes, apf 531 s of it on 7 cores.
With the VCM filter and the new block benches, which no row reads and so
no sign-off run starts, the run on a clean clone at commit e73e187 took
550 s of wall time and 53.7 CPU-minutes.
