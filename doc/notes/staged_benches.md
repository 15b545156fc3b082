# Whole-macro benches in stages

## 1 Cause

A whole-macro transient runs under a 0.5 ns step limit, because the CLK
edges of the routed sequencer collapsed the step at 1 ns (design note Time
step collapse on CLK edges). The sequencer's cells also cost more a step
than the whole analog part. Runs of the same 2 us at 0.5 ns at tt, one with
the analog part alone and one with the sequencer, took 15 s and 75 s of CPU
time. A wake after the hold row's 100 ms of power-down would be about 2e8
steps at 0.5 ns, and `make sim` took 6.7 minutes at tt.

## 2 Fix

The wake, tone, power-down and supply-order benches run in stages. Each
stage ends with ngspice's `wrnodev`, which writes every node voltage as an
`.ic` line, and the next stage starts from those voltages
(measure/stages.py). The sources of the bench fixture are not carried,
since each stage sets its own, and a carried node that the next stage lacks
stops the bench, because ngspice drops it with only a warning. A stage that
continues a running clock and tone starts them on their grid and in phase
(`decks.continued`).

| stage                               | netlist                          | step limit |
|-------------------------------------|----------------------------------|------------|
| supplies up, EN low, CLK and tone stopped | whole macro                 | 2 ns       |
| 100 ms of power-down (wake bench)   | analog part, sequencer's timing  | 50 us      |
| power-down with CLK running (pd bench) | whole macro                   | 5 ns       |
| CLK starts, EN rises, until READY   | whole macro                      | 0.5 ns     |
| after READY                         | analog part, sequencer's outputs held | 2 ns  |

After READY the clock gate is closed and every node of the sequencer is
static until EN falls, so the last stage runs the analog part with
EN_CORE, CAP_ON and OUT_ON held at DVDD through 1 kOhm. The bench checks
that the sequencer's outputs and READY are high where it hands over, and
fails otherwise. The supply bench keeps the whole macro, because it reads
the sequencer's DVDD current.

## 3 Checks

The tone of the landed design at tt, code 3, was carried from 3.8 us (just
after READY) to 11 us and fitted over the last two periods (a scratch
command bench, not committed). The lag matches the single run of the tone
bench, 90.15 deg, at 2 ns and drifts at 10 ns.

| after READY                      | step limit | lag        | time points | CPU time |
|----------------------------------|------------|------------|-------------|----------|
| whole macro                      | 2 ns       | 90.1517 deg| 15240       | 166 s    |
| analog part, outputs held        | 2 ns       | 90.1522 deg| 3693        | 7.6 s    |
| analog part, outputs held        | 10 ns      | 90.2235 deg| 822         | 2.3 s    |

The first form of the staged tone bench printed its progress from pauses of
the counting stage (`stop when` and `resume`), and ngspice stopped with
'timestep too small' on the latch of the EN level shifter right after the
first pause, at 0.5 us. The counting stage now runs without pauses, and the
progress lines come between the stages.

The supply-order bench first ran its supply stage with the tone at IN.
With the sequencer of commit b97f225 at tt, ngspice stopped there with
'timestep too small' at 6.60 us, as DVDD passed 0.72 V on its late ramp,
and named the tone's node. The sequencer's outputs were all below 2 mV
then, and VCM stood at 0.49 V, so nothing of the macro was switching. The
same deck ran through with the tone at 0, or with a 2 ns step. The supply
stage now stops the tone, as the wake bench's sleep does. With the buffer
drawn and extracted, the same stage stopped again at slow, at 6.47 us on the
bench's IREF mirror (sign-off run at commit 19156fc), so its step is now
held to 2 ns, which ran through at slow in 3.9 minutes. The cause inside
ngspice was not found.

The pd bench's power-down stages took a 0.5 ns step at first. No node of
the sequencer toggles there since CLK was gated by EN, and at tt a 5 ns
step gave 5.65 nA against 5.93 nA of power-down current and a clock share
of 0.08 against 0.51 nA, in 3.2 against 5.2 minutes (`signoff sim
signoff/apf.toml pd --corner tt`, once with each step).
