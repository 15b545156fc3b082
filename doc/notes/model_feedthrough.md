# Model lag short of the transistors

The first fit of the Verilog-A model gave 87.91 deg at 1 MHz at tt against
88.93 deg on the transistors (extracted core, code 2), 1.01 deg short. It held
the port gains of Eq. 1 of the DCCII paper with first-order poles (Eq. 6),
real X resistances, the Z and buffer poles folded into both beta terms and the
hold switch and CNODE capacitance in C.

## Cause

Two terms were missing, found by rebuilding the transfer from the raw port
data of the same run and comparing it point by point with an AC sweep of the
macro.

- rXN and rXP rise with frequency, because the local loop of each X stage
  loses gain. The port bench gives rXN = 53.2 Ohm plus 9.7 uH and rXP =
  56.5 Ohm plus 24.9 uH at tt, flat from 0.1 to 10 MHz. A real rX taken as the
  mean over the band put 59 and 105 Ohm into the model.
- With Y driven, Z takes more current than aP iXP - aN iXN: 0.37 % of aN iXN at
  100 kHz, rising to 0.83 % at 64 deg at 1 MHz. The X nodes' own conductance
  and capacitance (bias sources, copy drains, about 130 fF) draw current from
  the X stages, and the copies carry it into Z. The injection runs of the port
  bench hold XN and XP still, so they never see it. The ideal conveyor has no
  Y entry in its Z row.

The voltage at XN matched the transistors to 0.001 at every frequency, so R1,
rXN, the hold switch and C were right.

## Fix

rX became r0 (1 + s tau) in both X terminals, fitted over 0.1 to 10 MHz, and
the Z row gained a Y entry g_zy + s c_zy, taken from the Y-driven run as what Z
takes beyond aP iXP - aN iXN. The model then gave 88.68, 93.81 and 88.34 deg
against 88.93, 93.99 and 88.66 deg at tt, slow and fast (model bench, extracted
core), an error of 0.25, 0.18 and 0.32 deg against the limit of 2 deg.
