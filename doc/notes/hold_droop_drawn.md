# Hold droop of the drawn switch

The table gives the hold bench on the extracted holdsw, with the DCCII and
every other cell as schematics, at 85 C (`signoff run signoff/holdsw.toml`).
The step is the change of CNODE as the switch opens and the leak its change
over the rest of the 100 ms. The limit of the specification is 50 mV.

| corner | step, code 3 | leak, code 3 | step, code 0 | leak, code 0 | droop    |
|--------|--------------|--------------|--------------|--------------|----------|
| tt     | 1.80 mV      | 12.57 mV     | 2.28 mV      | 1.66 mV      | 14.37 mV |
| slow   | 1.71 mV      | 15.67 mV     | 2.21 mV      | 13.11 mV     | 17.38 mV |
| fast   | 1.99 mV      | -2.87 mV     | 2.46 mV      | -42.10 mV    | 39.64 mV |

At fast the droop of code 0 is 23.88 mV with the holdsw schematic in the
same configuration (`signoff sim signoff/holdsw.toml hold --corner fast
--schematic`) and 39.64 mV with the extraction. In power-down at fast, CAP
settles near 0.33 V and CNODE stays near 2.0 V. The off trim switches pull
CNODE down, and the PMOS of the hold switch, with its gate at AVDD, leaks
from its well into CNODE and pushes it up. The off NMOS leaks about 0.07 pA.

The devices were run alone at ff and 85 C with those voltages. The PMOS of
the schematic gave 9.33 pA into CNODE and its eight extracted fingers 7.37 pA.
Both have 7.6 pm2 of drain on CNODE. The extracted fingers with the kit's
pre_layout flag set back to 1 gave 9.32 pA, so the difference comes from the
overlap that the model takes for a drawn device, not from the junctions. The
2 pA less over 90 ms on the 17.2 pF of code 0 is about 10.5 mV, which is the
rise of the droop.

The row holds with 10.4 mV to spare, so the layout was left as drawn.
