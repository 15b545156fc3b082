# THD bench on the analog part

The sign-off run of `.ci/run` at commit d711514 took 153.8 CPU-minutes,
above the 150 that CI allows. The whole-macro transients with the routed
sequencer took almost all of it, judged from the times of their run
folders. The wake bench took 46 minutes over three corners, thd 31, tone 28
and pd 24. Their step is held to 0.5 ns by the CLK edges (design note Time
step collapse on CLK edges).

The THD bench measures from 7 to 12 us, long after READY, when no output of
the sequencer moves. It now runs the analog part alone with the sequencer's
timing for its EN, as the hold bench does, with one CLK pulse at the start
and a 1 ns step. At slow (`signoff sim signoff/apf.toml thd --corner slow`)
it gives -51.052 dB, the same figure as the whole macro in the run at
commit d711514, in 48 s against 716 s.

The wake, tone and pd benches keep the sequencer, because their rows read
READY or the sequencer's current.
