# Offset by matched group

## 1 Bench

The offset row takes the sigma of OUT less IN over 30 fixed-seed mismatch
samples at tt, with the sequencer's outputs held high and trim code 3. The
sign-off run at commit fc85581 gave 10.1 mV against a stretch limit of
5 mV (extracted cells). The command bench offset_pairs (benches/offset_pairs.py,
a block bench of signoff/apf.toml) splits that sigma between the matched
groups of the analog part.

For each sample, the bench first runs the offset deck with the header and
seed that signoff gives, and prints every draw of every device. It then runs
the same deck once with every device's draws, once with none, and once for
each group with the draws on the group's devices alone and mm_ok=0 on every
other device instance. The extracted dccii, captrim and holdsw take part
through their fingers. Each finger is matched to its schematic device by
model, gate and bulk nets, drain and source nets in either order, and
length, with nets compared without regard to case. A net that the
extraction renamed (the inner nodes of the R2 chain) is learnt from a finger
that fits exactly one device. A finger that fits no device or several fails
the bench, as do fingers whose widths do not add up to their device's width.
Dummies (drain and source on one net) carry mismatch only in the run with
every device. Parallel schematic devices that no extraction can tell apart
(the capacitor units of captrim) are matched as one device and must lie in
one group.

Each sample prints the offset of every group alone (vos_GROUP_mv), of the
run with every device (vos_all_mv), of the offset deck itself
(vos_reference_mv) and of the run without mismatch (vos_nominal_mv). It also
prints the superposition error, which is the sum of the groups' departures
from nominal less that of the run with every device. The summary reads the
sample folders and gives each group's sigma, its share of the variance
(sigma of the group squared over sigma of the run with every device
squared) and the sum of the shares. A sample takes 27 ngspice runs, and
30 samples took about 9 minutes on two cores. The two commands are given
below.

```
signoff sim signoff/apf.toml offset_pairs --corner tt --samples 30 -j 2
python3 -m benches.offset_pairs --summary build/signoff/apf.sim.offset_pairs/spec/offset_pairs
```

## 2 Draws held on the instances

The kit draws each mismatch parameter with agauss or gauss and a sigma of
(mm_ok != 1 ? 0 : 1). ngspice-45 draws no random number when that sigma is
zero, so mm_ok=0 on one device moves every later device onto other numbers
of the sequence. In a hand run of three resistors drawn by agauss, the third
took the second's number once the second had a sigma of zero. A group run
with the kit's own models would therefore see other draws than the offset
deck, and its figure would depend on which groups come before it in the
netlist.

The bench therefore reads every draw from the offset deck's own run (W, L,
DELVTO and FACTUO of each MOS device and the three NSMM values of each
resistor) and runs the groups on a copy of the kit's model files in the
sample folder. In that copy each draw is taken from an instance parameter
(mm_w, mm_delvto and so on) where mm_ok is 1, and the nominal is kept where
mm_ok is 0. Every subcircuit is copied once for each place it takes, so the
six level shifters keep their own draws. Capacitor draws cannot be read
back and the operating point does not see them, so every capacitor is
nominal in these runs.

The first copy of the models still read the kit's own files, which the
second check below caught. ngspice looked
for the copied libraries' relative includes in the folder of the kit's
bond-pad file, which the header includes by absolute path. The copies now
name every include by absolute path.

Three checks hold in every sample, and a failed one fails the bench.

1. The run with every device reproduces the offset deck's vos within
   0.1 uV. The largest difference over the 30 samples was 0.002 uV.
2. Every draw of a group's devices in the group's own run equals the offset
   deck's.
3. One group a sample is run again with the element lines of every
   subcircuit in reverse order and must agree within 1 uV, so each of the
   24 groups is checked at least once in 30 samples.

The offset deck's figures in the bench equal those of the offset bench for
the same seeds (893.827, 892.404 and 901.340 mV for samples 1 to 3, from
`signoff sim signoff/apf.toml offset --corner tt --samples 3`).

## 3 Results at tt

The table gives each group's sigma at OUT and its share of the variance,
ranked by the extracted run. Both runs were made with
`signoff sim signoff/apf.toml offset_pairs --corner tt --samples 30 -j 2`
at commit 74c7c21, whose design is that of fc85581. The extracted run has
the dccii, captrim and holdsw extracted and the other cells as schematics,
and the schematic run adds `--schematic`. The schematic draws one number
per device where the extraction draws one per finger, so its column is a
second set of 30 samples, not a check of the first.

| group           | devices                                          | extracted, mV | share   | schematic, mV | share   |
|-----------------|--------------------------------------------------|---------------|---------|---------------|---------|
| x_sinks         | MI2N vs MI2P                                     | 6.689         | 44.0 %  | 5.921         | 27.2 %  |
| copies          | MM2N, MM3N, MM2P, MM3P with their cascodes       | 6.673         | 43.8 %  | 5.541         | 23.8 %  |
| bias_nmos       | biasgen M0, M1, M3                               | 2.397         | 5.6 %   | 2.397         | 4.5 %   |
| xn_source       | MI1N and MI1NC                                   | 2.307         | 5.2 %   | 2.891         | 6.5 %   |
| xp_source       | MI1P and MI1PC                                   | 2.253         | 5.0 %   | 4.245         | 14.0 %  |
| input_follower  | M0 and its sink MS0                              | 1.984         | 3.9 %   | 1.379         | 1.5 %   |
| buffer_follower | outbuf MFOLLOW                                   | 1.719         | 2.9 %   | 2.020         | 3.2 %   |
| z_source        | MZ and MZC                                       | 1.658         | 2.7 %   | 1.601         | 2.0 %   |
| buffer_top      | outbuf MTOP, MTOPDIODE, MFEED                    | 1.368         | 1.8 %   | 1.120         | 1.0 %   |
| x_followers     | MM1N vs MM1P                                     | 1.280         | 1.6 %   | 1.601         | 2.0 %   |
| buffer_shunt    | outbuf MDIODE, MSHUNT, RBREAK                    | 1.137         | 1.3 %   | 0.965         | 0.7 %   |
| bias_pmos       | biasgen M2, M4                                   | 1.068         | 1.1 %   | 1.068         | 0.9 %   |
| copy_resistors  | RS2N, RS3N, RS2P, RS3P                           | 0.864         | 0.7 %   | 0.789         | 0.5 %   |
| buffer_sink     | outbuf MSINK                                     | 0.524         | 0.3 %   | 0.481         | 0.2 %   |
| iref_bench      | the bench's IREF mirror                          | 0.432         | 0.2 %   | 0.432         | 0.1 %   |
| r1_r2           | R1 and R2                                        | 0.109         | 0.0 %   | 0.156         | 0.0 %   |
| vcm_string      | vcmref RT, RB, MSW                               | 0.100         | 0.0 %   | 0.100         | 0.0 %   |
| buffer_switches | outbuf release switches and clamps               | 0.047         | 0.0 %   | 0.059         | 0.0 %   |
| vcm_follower    | vcmref MF, MS, MD1, MD2, CD                      | 0.041         | 0.0 %   | 0.041         | 0.0 %   |
| bias_cascode    | biasgen M5, M6                                   | 0.024         | 0.0 %   | 0.024         | 0.0 %   |
| vcx_bias        | MB, MBC, MBD and RB                              | 0.003         | 0.0 %   | 0.002         | 0.0 %   |
| bias_switches   | biasgen MSW and clamps                           | 0.000         | 0.0 %   | 0.000         | 0.0 %   |
| dccii_rest      | MCLN, MCLPD, MCLB, RLEAD, CLEAD, CCN, CCP, CVX   | 0.000         | 0.0 %   | 0.000         | 0.0 %   |
| switches        | level shifters, hold switch, trim switches       | 0.000         | 0.0 %   | 0.000         | 0.0 %   |
| every device    |                                                  | 10.086        |         | 11.354        |         |
| sum of shares   |                                                  |               | 120.1 % |               | 88.0 %  |

The run with every device gives 10.09 mV on the extracted cells, the
offset row's figure, and 11.35 mV on the schematic. The sigma of the
superposition error is 0.15 mV on the extracted cells, so the groups add up
linearly. The draws of different groups are independent, and the sum of the
shares departs from 100 % by the covariances that 30 samples show between
them. With 30 samples each sigma carries about 13 % of its own (one
sigma). Some groups differ between the columns by more than that (xp_source
and input_follower), which the per-finger draws of the extraction may
explain, but this was not traced. The bias and reference groups draw the
same numbers in both runs, because these cells are schematics in both and
come before the dccii in the netlist.

The follower sinks MI2N and MI2P and the four copies with their cascodes
give 88 % of the variance on the extracted cells and 51 % on the schematic,
and they are the first two groups in both. Every group whose devices carry
no DC current (clamps, lead branch, capacitors, switches) gives nothing, as
expected.

## 4 Current at Z

The output offset is the mismatch current into Z times R2/(1 + aP), about
16 kOhm. Five groups feed Z at about unity. MZ sources into Z directly, and
the four copies turn the XN and XP shunt currents into the Z current. The
X loops hold each follower's current at its sink's, so an error in MI2N or
MI2P, or in the sources MI1N or MI1P, lands in the shunt and is copied into
Z at unity. The table gives the current sigma at Z that each of these
groups implies, from the extracted run of section 3.

| group     | sigma at OUT | sigma at Z |
|-----------|--------------|------------|
| x_sinks   | 6.689 mV     | 0.418 uA   |
| copies    | 6.673 mV     | 0.417 uA   |
| xn_source | 2.307 mV     | 0.144 uA   |
| xp_source | 2.253 mV     | 0.141 uA   |
| z_source  | 1.658 mV     | 0.104 uA   |
| all       | 10.086 mV    | 0.630 uA   |

These five groups give 100.7 % of the variance together, and 0.632 uA
added in quadrature. The input follower and the X followers act as
voltages at X, the buffer's follower as a voltage at OUT, and the bias
lines through several currents at once, so no current at Z is given for
them. These other groups add up to 4.4 mV in quadrature. Under the stretch
limit of 5 mV they would leave 2.3 mV, or 0.14 uA at Z, for the five groups
above, against 0.63 uA now, so the limit needs the buffer, the bias lines
and the input follower reduced as well as the sinks and the copies.

## 5 Not run

The bench was run at tt only, with the seeds 1 to 30 that signoff gives.
Slow and fast, and other seeds (`--seed`), were not run.
