# Record: hbm

Made by `make hbm` (model/records.py; generated, committed with its generator).

Human-body-model discharges into the unpowered rail (1 nF on it), PD low, on the model at tt: 100 pF
charged to the voltage, then switched through 7.5 uH and 1.5 kohm (the HBM simulator circuit of
ANSI/ESDA/JEDEC JS-001, "Electrostatic Discharge Sensitivity Testing - Human Body Model (HBM) -
Component Level"; the values as given in L. Lou's dissertation on SCR-based ESD protection, section
1.4.1, Figure 1.2). Reported, gates nothing.

| charge (kV) | peak clamp current (A) | peak rail (V) |
|---|---|---|
| 2 | 1.233 | 3.657 |
| 4 | 2.452 | 5.368 |

Failed: none
