# Output noise by device

The noise row reads 125.2 nV/rtHz at the input at tt (section 2) against a
stretch limit of 45 nV/rtHz. The noise_devices block bench splits the
output noise at 1 MHz into the share of every schematic device, so that the
floor of the topology can be read from the devices that set it.

## 1 Bench

The bench runs the deck of the noise bench (the analog part at the corner's
trim code, sourced through 100 Ohm from VCM) with `noise v(out) vsig lin 3
0.5meg 1.5meg 1`. The trailing 1 keeps one vector for every device in the
noise1 plot, which is written as an ASCII rawfile, so that names with spaces
(`onoise_n.xdut.xcore.x59.nr1_body thermal noise`) stand whole on their own
lines. The total vector of each device is summed, and its parts (idid,
flicker, body and end noise) are only checked against it, by position,
because PSP gives two of its parts the name flicker. The sum over all
devices must come to the total output noise within 1 % of its power, or the
bench fails.

The dccii, captrim and holdsw are extracted, and their devices are fingers
with numbered names. Every extracted device is matched to a device of the
same cell's schematic (build/netlist/CELL.spice) by the rules below, and the
powers of its fingers are added. Nets are compared without regard to case.

| kind                      | must agree                                               |
|---------------------------|----------------------------------------------------------|
| MOS                       | model, gate, bulk, drain and source in either order, L   |
| rppd, rhigh               | model, both ends in either order, bulk, W, L and b       |
| cap_cmim                  | model, both ends in either order, W and L                |

A net that the extraction named after no schematic net (the taps of R2, for
example) is bound to the one schematic net under which a single schematic
device fits, and the matching is repeated until nothing more is bound. An
extracted device that then fits no schematic device, or several, fails the
bench, as does a schematic device left without an extracted device.
Dummies (drain on source, or both ends on one net) and the 1 POhm ties that
sign-off puts on floating nodes are summed on lines of their own. Schematic
devices alike in every parameter and net (XCM1 to XCM4 of the trim
capacitor) are joined under one name, because no extraction can tell them
apart.

Before the main run, one rppd unit of R1 (2 by 61.64 um) and one rhigh unit
of the reference string are each run into a noiseless 8 kOhm load. The sum
of their thermal parts must be 4kT times their DC resistance, seen through
the divider, within 3 %, or the bench fails. Both units gave a ratio of
1.0000 at tt and at slow, with 8000.4 and 8715.1 Ohm for the rppd unit.

## 2 Runs

The figures below come from `signoff sim signoff/apf.toml noise_devices
--corner tt` and `--corner slow` at commit bfe8cb1, with the extracted
dccii, captrim and holdsw and the schematics of the other cells. The total
output noise agrees with the noise bench (`signoff sim signoff/apf.toml noise
--corner tt` and slow, same commit) to the printed digit at both corners.
The fast corner, mismatch samples and a schematic run were not run.

| figure                      | tt              | slow            |
|-----------------------------|-----------------|-----------------|
| trim code                   | 3               | 0               |
| output noise at 1 MHz       | 119.564 nV/rtHz | 116.932 nV/rtHz |
| input-referred noise        | 125.167 nV/rtHz | 123.541 nV/rtHz |
| sum of the device shares    | 100.000 %       | 100.000 %       |

## 3 Shares by group

The shares of the output noise power by group are given in the following
table. The DCCII's resistors are R1, RLEAD, the four R2 units, the copy
degeneration resistors RS2N, RS3N, RS2P and RS3P, and RB. The others are the
hold switch, the trim capacitor, the level shifters, the dummies and ties of
the core, and the bench's IREF source and 100 Ohm.

| group                             | tt       | slow     |
|-----------------------------------|----------|----------|
| DCCII devices (MOS and cap_cmim)  | 62.44 %  | 60.84 %  |
| DCCII resistors                   | 17.10 %  | 17.01 %  |
| output buffer                     | 1.03 %   | 0.79 %   |
| bias cell                         | 3.88 %   | 4.14 %   |
| VCM reference                     | 14.18 %  | 15.78 %  |
| others                            | 1.37 %   | 1.44 %   |

At tt the five current sources of the DCCII (MI1P, MI1N, MI2N, MI2P and MZ)
carry 45.5 % of the power, the four copies 12.6 % and their degeneration
resistors 11.8 %. The rhigh string of the VCM reference carries 11.1 %,
because the source returns to VCM, as the driving stage's common mode does
in use. R1 and R2 together carry 5.3 %. The DCCII alone, with every other
cell noiseless, would still give 106.6 nV/rtHz at OUT (111.6 nV/rtHz at the
input), and R1 and R2 alone 27.6 nV/rtHz (28.9 nV/rtHz at the input). The
input-referred figures divide by the bench's gain from the source to OUT,
0.955 at tt.

## 4 Ranked devices at tt

The devices with at least 0.1 % of the output noise power at tt are ranked
in the following table. The current is the sum over the fingers from the
operating point (the body current of a resistor), and the density is that
of the device's fingers together at OUT.

| rank | device                    | fingers | current, uA | at OUT, nV/rtHz | share, % |
|------|---------------------------|---------|-------------|-----------------|----------|
| 1    | xdut.xcore.XMI1P          | 10      | 103.3       | 44.20           | 13.67    |
| 2    | xdut.xcore.XMI2N          | 2       | 20.1        | 38.22           | 10.22    |
| 3    | xdut.xcore.XMI2P          | 2       | 20.1        | 36.37           | 9.25     |
| 4    | xdut.xcore.XMI1N          | 6       | 62.0        | 34.12           | 8.14     |
| 5    | xdut.xvcm.XRB             | 1       | 4.4         | 28.21           | 5.57     |
| 6    | xdut.xvcm.XRT             | 1       | 4.4         | 28.12           | 5.53     |
| 7    | xdut.xcore.XMZ            | 3       | 31.0        | 24.43           | 4.18     |
| 8    | xdut.xcore.XMM3N          | 2       | 41.9        | 21.34           | 3.19     |
| 9    | xdut.xcore.XMM2N          | 2       | 41.9        | 21.27           | 3.17     |
| 10   | xdut.xcore.XMM3P          | 2       | 36.2        | 21.16           | 3.13     |
| 11   | xdut.xcore.XMM2P          | 2       | 36.2        | 20.97           | 3.08     |
| 12   | xdut.xcore.XRS3N          | 1       | 41.9        | 20.96           | 3.07     |
| 13   | xdut.xcore.XRS2N          | 1       | 41.9        | 20.86           | 3.04     |
| 14   | xdut.xcore.XRS3P          | 1       | 36.2        | 20.16           | 2.84     |
| 15   | xdut.xcore.XRS2P          | 1       | 36.2        | 19.98           | 2.79     |
| 16   | xdut.xcore.XMM1N          | 1       | 20.1        | 17.94           | 2.25     |
| 17   | xdut.xbias.XM1            | 1       | 10.4        | 15.66           | 1.72     |
| 18   | xdut.xcore.XR1            | 1       | 0.0         | 15.62           | 1.71     |
| 19   | xiref (bench IREF source) | 2       |             | 13.76           | 1.32     |
| 20   | xdut.xbias.XM2            | 1       | 10.4        | 13.53           | 1.28     |
| 21   | xdut.xcore.XMM1P          | 1       | 20.1        | 13.07           | 1.20     |
| 22   | xdut.xvcm.XMS             | 1       | 9.1         | 12.04           | 1.01     |
| 23   | xdut.xvcm.XMF             | 1       | 9.1         | 12.04           | 1.01     |
| 24   | xdut.xcore.XR2A           | 1       | 5.2         | 11.40           | 0.91     |
| 25   | xdut.xcore.XR2B           | 1       | 5.2         | 11.40           | 0.91     |
| 26   | xdut.xcore.XR2C           | 1       | 5.2         | 11.40           | 0.91     |
| 27   | xdut.xcore.XR2D           | 1       | 5.2         | 11.40           | 0.91     |
| 28   | xdut.xbias.XM0            | 1       | 10.1        | 11.24           | 0.88     |
| 29   | xdut.xcore.XM0            | 2       | 10.1        | 9.81            | 0.67     |
| 30   | xdut.xvcm.XMD1            | 1       | 4.4         | 8.62            | 0.52     |
| 31   | xdut.xvcm.XMD2            | 1       | 4.4         | 8.58            | 0.52     |
| 32   | xdut.xbuf.XMTOPDIODE      | 1       | 2.8         | 6.93            | 0.34     |
| 33   | xdut.xbuf.XMFOLLOW        | 1       | 39.4        | 6.73            | 0.32     |
| 34   | xdut.xcore.XMS0           | 1       | 10.1        | 6.48            | 0.29     |
| 35   | xdut.xbuf.XMFEED          | 1       | 2.8         | 4.95            | 0.17     |
|      | 174 further lines         |         |             | 6.33            | 0.28     |

## 5 Ranked devices at slow

The devices with at least 0.1 % of the output noise power at slow are ranked
in the following table, read as at tt.

| rank | device                    | fingers | current, uA | at OUT, nV/rtHz | share, % |
|------|---------------------------|---------|-------------|-----------------|----------|
| 1    | xdut.xcore.XMI1P          | 10      | 102.1       | 44.88           | 14.73    |
| 2    | xdut.xcore.XMI2N          | 2       | 20.1        | 35.99           | 9.47     |
| 3    | xdut.xcore.XMI1N          | 6       | 61.2        | 34.62           | 8.76     |
| 4    | xdut.xcore.XMI2P          | 2       | 20.1        | 34.26           | 8.59     |
| 5    | xdut.xvcm.XRB             | 1       | 2.4         | 29.39           | 6.32     |
| 6    | xdut.xvcm.XRT             | 1       | 2.4         | 29.31           | 6.28     |
| 7    | xdut.xcore.XMZ            | 3       | 30.6        | 24.80           | 4.50     |
| 8    | xdut.xcore.XRS3N          | 1       | 41.1        | 20.87           | 3.19     |
| 9    | xdut.xcore.XRS2N          | 1       | 41.1        | 20.76           | 3.15     |
| 10   | xdut.xcore.XRS3P          | 1       | 35.7        | 20.16           | 2.97     |
| 11   | xdut.xcore.XRS2P          | 1       | 35.8        | 20.00           | 2.92     |
| 12   | xdut.xcore.XMM3N          | 2       | 41.1        | 19.90           | 2.90     |
| 13   | xdut.xcore.XMM2N          | 2       | 41.1        | 19.82           | 2.87     |
| 14   | xdut.xcore.XMM3P          | 2       | 35.7        | 19.82           | 2.87     |
| 15   | xdut.xcore.XMM2P          | 2       | 35.8        | 19.65           | 2.82     |
| 16   | xdut.xbias.XM1            | 1       | 10.3        | 15.83           | 1.83     |
| 17   | xdut.xcore.XMM1N          | 1       | 20.1        | 15.34           | 1.72     |
| 18   | xdut.xcore.XR1            | 1       | 0.0         | 14.61           | 1.56     |
| 19   | xdut.xbias.XM2            | 1       | 10.3        | 13.83           | 1.40     |
| 20   | xiref (bench IREF source) | 2       |             | 13.74           | 1.38     |
| 21   | xdut.xvcm.XMS             | 1       | 5.0         | 11.97           | 1.05     |
| 22   | xdut.xvcm.XMF             | 1       | 5.0         | 11.96           | 1.05     |
| 23   | xdut.xbias.XM0            | 1       | 10.0        | 11.11           | 0.90     |
| 24   | xdut.xcore.XMM1P          | 1       | 20.1        | 10.98           | 0.88     |
| 25   | xdut.xcore.XR2A           | 1       | 5.1         | 10.48           | 0.80     |
| 26   | xdut.xcore.XR2B           | 1       | 5.1         | 10.48           | 0.80     |
| 27   | xdut.xcore.XR2C           | 1       | 5.1         | 10.48           | 0.80     |
| 28   | xdut.xcore.XR2D           | 1       | 5.1         | 10.48           | 0.80     |
| 29   | xdut.xvcm.XMD1            | 1       | 2.4         | 8.61            | 0.54     |
| 30   | xdut.xvcm.XMD2            | 1       | 2.4         | 8.51            | 0.53     |
| 31   | xdut.xcore.XM0            | 2       | 9.9         | 8.32            | 0.51     |
| 32   | xdut.xbuf.XMTOPDIODE      | 1       | 3.0         | 5.77            | 0.24     |
| 33   | xdut.xbuf.XMFOLLOW        | 1       | 39.6        | 5.75            | 0.24     |
| 34   | xdut.xcore.XMS0           | 1       | 9.9         | 5.37            | 0.21     |
| 35   | xdut.xbuf.XMFEED          | 1       | 3.0         | 4.16            | 0.13     |
|      | 174 further lines         |         |             | 5.95            | 0.26     |

## 6 Path from Z to OUT

A noise current at Z reaches OUT through R2/(1 + aP), about 16 kOhm, not
through R2 alone. The current that R2 takes from Z flows into XP, and its
copy aP is taken from Z as well, so Z sees R2/(1 + aP). R1's share at tt
is predicted in the following table from 4kT/R1 through that path, with aN
and aP from the DCCII port bench (`signoff sim signoff/apf.toml dccii_ports
--corner tt`, commit bfe8cb1, extracted core).

| step                                                            | value                  |
|-----------------------------------------------------------------|------------------------|
| R1, one rppd unit (bench, tt)                                   | 8000.4 Ohm             |
| noise current of R1, sqrt(4kT/R1) at 300.15 K                   | 1.439 pA/rtHz          |
| into XN, times wCR1/sqrt(1 + (wCR1)^2) with wCR1 = 1            | 1.018 pA/rtHz          |
| into Z, times aN = 0.98694                                      | 1.005 pA/rtHz          |
| R2/(1 + aP), 4 x 8000.4 Ohm over 1.99324                        | 16.06 kOhm             |
| at Z                                                            | 16.13 nV/rtHz          |
| at OUT, times 0.955 (source to OUT, taken as the buffer's gain) | 15.41 nV/rtHz          |
| predicted share, (15.41/119.564)^2                              | 1.66 %                 |
| share of XR1 in the run                                         | 1.71 % (15.62 nV/rtHz) |

wCR1 is taken as 1 because the trim sets the lag to 90 degrees at 1 MHz. The
prediction falls 1.4 % short of the run in density. The lead branch across
R1 and the buffer's own gain, taken here from the whole path, were not
separated. With 32 kOhm in place of R2/(1 + aP) the prediction would be
30.7 nV/rtHz and 6.6 %, four times the run's share.
