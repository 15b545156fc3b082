# apf matching and magnitude budget

## 1 Device pairs

The device-pair bench (`signoff sim signoff/apf.toml devpair --corner tt
--samples 30`, part of `make match`) measures pairs of sg13_hv devices with
shared gate and drain sources. The threshold is read at 100 nA times W/L, and
the current factor at 0.5 V above each device's own threshold. The table
compares the measured sigma with the kit's figures of 7 mV um (NMOS) and
4.5 mV um (PMOS) for one device, times 1.41 for a pair.

| pair       | size    | sigma of dVT, kit | sigma of dVT, measured | sigma of dbeta/beta |
|------------|---------|-------------------|------------------------|---------------------|
| NMOS small | 4u/2u   | 3.50 mV           | 3.29 mV                | 0.288 %             |
| NMOS large | 20u/5u  | 0.99 mV           | 1.24 mV                | 0.095 %             |
| PMOS small | 8u/2u   | 1.59 mV           | 1.88 mV                | 0.204 %             |
| PMOS large | 20u/5u  | 0.64 mV           | 0.68 mV                | 0.088 %             |

## 2 DCCII ports

The port bench with 30 samples (`signoff sim signoff/apf.toml dccii_ports
--corner tt --samples 30`, extracted core) gives the spread of the port gains
at 1 MHz.

| figure            | nominal   | range over 30 samples | sigma    |
|-------------------|-----------|-----------------------|----------|
| aN                | 0.9872    | 0.9796 to 0.9954      | 0.365 %  |
| aP                | 0.9933    | 0.9888 to 1.0047      | 0.364 %  |
| e                 | -1.59 %   | -2.28 to -1.17 %      | 0.30 %   |
| phase of aN       | -1.14 deg | -1.17 to -1.10 deg    | 0.016 deg|
| rXN, real part    | 53.5 Ohm  | 52.5 to 54.8 Ohm      | 0.67 Ohm |

The sigma of e meets the target of 0.5 %. The nominal e of -1.6 % comes from
the conductance at DN and DP, which takes a little of each X current away from
the shunt.

## 3 Magnitude budget

The ripple from 0.1 to 4 MHz grows by about 16 dB times the effective balance
error. The budget below holds at tt, with the total from the ac bench on the
extracted core (`signoff sim signoff/apf.toml ac --corner tt --samples 0`).

| contributor                          | e         | ripple    | source                        |
|--------------------------------------|-----------|-----------|-------------------------------|
| hold switch, about 150 Ohm           | -1.9 %    | 0.30 dB   | estimate, 16 dB times e       |
| conductance at DN and DP             | -1.6 %    | 0.25 dB   | port bench, 16 dB times e     |
| designed lead                        | none      | 0         |                               |
| poles of Z, the buffer and the rest  |           | 0.07 dB   | remainder of the nominal total|
| nominal total                        |           | 0.62 dB   | ac bench, tt                  |
| mismatch, three sigma of e           | 0.90 %    | 0.14 dB   | port bench, 16 dB times e     |
| budget with mismatch                 |           | 0.76 dB   | against 1.0 dB                |

The ac bench gives 0.62, 0.74 and 0.65 dB nominal at tt, slow and fast, and
0.73, 0.83 and 0.76 dB for the worst of ten samples, on the extracted core.
The 0.17 dB left at slow would buy a designed lead of only about half a
degree, which is why none was added.
