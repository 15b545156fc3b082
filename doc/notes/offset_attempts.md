# Output offset: attempts on the largest groups

## 1 Where it stands

The offset row reads a sigma of 10.09 mV over 30 samples at tt against a
stretch limit of 5 mV and a target of 8 mV (sign-off run of signoff/apf.toml
by `.ci/run` at commit fc85581, extracted cells), and 10.50 mV once the VCM
filter's devices had moved the fixed seeds' draws (commit e73e187). With
the bias cell, the VCM reference and the level shifters extracted as well,
whose fingers draw numbers of their own, it reads 8.18 mV (commit d1d4bc1).
The sigma of 30 samples carries about 13 % of its own (one sigma). The
offset_pairs bench puts 44.0 % of the variance in the follower sinks MI2N
and MI2P and 43.8 % in the four copies with their cascodes at commit
fc85581 (design note Offset by matched group), and 33.0 % and 51.6 % at
commit 8338790 (datasheet, section 4.2). Both groups sit in the X loops. The sinks set the current of the
followers MM1N and MM1P, which the loops return through the shunt copies
and copy into Z, and the copies turn the X currents into the Z current.

## 2 Runs

Every attempt was run on a copy of the tree at commit 10441a6 (the VCM
tap filter in) with the change written into the netlists, on the schematic
(`--schematic`), because each one moves a drawn device of the core. None
of them adds or removes a device, so the 30 samples draw the same numbers,
and the attempt's figure is compared with the same run on the unchanged
copy: 10.37 mV (`signoff sim signoff/apf.toml offset --corner tt --samples
30 --schematic`). Loop margins are from the stab bench with `--schematic`
at tt and at ff, 3.6 V, -40 C, bcs (signoff/apf_phase.toml), where the
unchanged copy gives 53.35 deg (buffer) and 59.17 deg (XP) at tt, and
51.59 and 54.15 deg at the crossing.

## 3 Attempt 1: four times the sinks' area

MI2N and MI2P became 16 um by 4 um in four fingers (8 um by 2 um in two
before), so W/L and the current stay, and the threshold's sigma halves.

| figure                               | unchanged | attempt 1 |
|--------------------------------------|-----------|-----------|
| offset sigma, 30 samples, tt         | 10.37 mV  | 9.35 mV   |
| buffer loop, tt and ff -40 C bcs     | 53.35, 51.59 deg | 49.30, 47.67 deg |
| XP loop, tt and ff -40 C bcs         | 59.17, 54.15 deg | 52.97, 48.88 deg |

Taken back. The longer sinks raise the impedance at DN and DP, as the
degenerated sinks of the noise attempts did, and the XP loop and the
buffer's loop lose 4 to 6 deg, below the 50 deg that every loop must keep
before the buffer is drawn.

## 4 Attempt 2: twice the sinks' area

MI2N and MI2P became 11.2 um by 2.8 um in two fingers.

| figure                               | unchanged | attempt 2 |
|--------------------------------------|-----------|-----------|
| offset sigma, 30 samples, tt         | 10.37 mV  | 9.71 mV   |
| buffer loop, tt and ff -40 C bcs     | 53.35, 51.59 deg | 51.70, 49.83 deg |
| XP loop, ff -40 C bcs                | 54.15 deg | 51.60 deg |

Taken back for the same reason, with the buffer's loop under 50 deg at the
cold fast crossing for 0.66 mV.

## 5 Attempt 3: twice the copies' degeneration

RS2N, RS3N, RS2P and RS3P became 4 kOhm (62 um long, 31 um before), and RB
twice as long, so that VCX rises with the copies' sources.

| figure                               | unchanged | attempt 3 |
|--------------------------------------|-----------|-----------|
| offset sigma, 30 samples, tt         | 10.37 mV  | 9.37 mV   |
| noise at the input, tt               | 120.26 nV/rtHz | 116.35 nV/rtHz |
| phase_samples, ss, 3.0 V, 85 C, wcs  | 93.74 to 94.32 deg | 93.96 to 94.41 deg |
| least core margin, slow and ss 85 C  | 108.9, 87.9 mV | 96.1, 86.9 mV |
| buffer and XP loops, tt              | 53.35, 59.17 deg | 53.29, 54.07 deg |
| XP loop, ff -40 C bcs                | 54.15 deg | 49.77 deg |

Taken back. It lowers the offset and the noise together and costs only
0.09 deg at the hot crossing, but the copies' lower gm takes 4.4 deg from
the XP loop at the cold fast crossing, below 50 deg, and neither target is
reached with it.

## 6 Attempt 4: four times the area of the bias cell's NMOS mirrors

biasgen's M0, M1 and M3 became twice as wide and twice as long.

| figure                               | unchanged | attempt 4 |
|--------------------------------------|-----------|-----------|
| offset sigma, 30 samples, tt         | 10.37 mV  | 10.23 mV  |
| noise at the input, tt               | 120.26 nV/rtHz | 119.39 nV/rtHz |

Taken back. The bias group holds about 6 % of the variance, so the gain is
within the sampling error of 30 samples (about 13 %), and mirrors of 4 um
length against sinks of 2 um would track less well over the corners.

## 7 Conclusion

The two groups that hold 88 % of the variance both sit in the X loops, and
every change that lowers their share (more area or more degeneration)
raises the impedance at DN and DP or lowers the copies' gm, which costs the
XP loop or the buffer's loop 2 to 6 deg where the least margin now stands.
The target of 8 mV would need the X loops compensated again, which this
round did not attempt. The stretch row stays in signoff/pending with
10.09 mV.
