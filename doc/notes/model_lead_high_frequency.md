# Model of the lead branch above 4 MHz

The model carries the lead branch across R1 with the values of the
schematic's CLEAD and RLEAD at the corner, fitted from a sweep of the two
devices alone. At 1 MHz it agrees with the transistors within 0.07 to
0.22 deg (model bench of the sign-off run at commit cd4194b). Above 4 MHz
its lag falls below the transistors' faster than before the branch. The
table gives the difference, model less transistors, at code 3 from the
frequency record of `make sweep` at tt (extracted cells).

| frequency | before the branch (commit 412a556) | with the branch |
|-----------|------------------------------------|-----------------|
| 3.16 MHz  | -0.36 deg, -0.09 dB                | -0.44 deg, -0.09 dB |
| 5.01 MHz  | -0.43 deg, -0.23 dB                | -1.02 deg, -0.30 dB |
| 10.0 MHz  | -0.24 deg, -0.93 dB                | -3.59 deg, -1.22 dB |

One cause was tried and ruled out. The port bench loads XN with R1 and the
branch, while the fit divided the XN transfer back by (1 + rXN/R1) alone.
Dividing by (1 + rXN Y) of the whole load made the model at tt worse at
3 MHz (-0.64 deg against -0.39 deg, model bench at tt), so that change was
not kept.

The rows judge the model at 1 MHz only, and the magnitude row's band ends at
4 MHz, so nothing that gates the design reads the model above 4 MHz. The
datasheet states the difference beside the agreement plot.
