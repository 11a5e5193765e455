# Small-signal model

<!-- Written by doc/small_signal_model.py (make model-report). -->

The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it predicts with simulations of the committed design. Its operating points come from the device tables: the bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances are then read at that bias and scaled by the fingers of each device. Rc and Cc are the kit's values at each corner, found by an operating point and an AC point of the two devices alone.

This report was made at commit 27cfa32 by `make model-report`, which runs `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail` and `python3 doc/small_signal_model.py --tables build/lut/ldo_analog_rail`. The script runs these simulations on the schematic netlist:

- `signoff sim signoff/ldo_analog_rail.toml loop --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/model-report/loop -j 2`
- `signoff sim signoff/ldo_analog_rail.toml psrr --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=0.1m,1m,10m --out build/model-report/psrr -j 2`

## Circuit

Every transistor of the cell appears with gm, gmb, gds and its gate-source, gate-drain, gate-bulk, drain-bulk and source-bulk capacitances, the bias mirrors included. The nets IBIAS, `vbn` and `vbp` of the mirrors' gates stay nodes of the circuit, so each mirror is more than its output conductance. A first form of the model held those gates still and kept each mirror output as its output conductance and capacitance alone. In a run of this script on that form, whose report was not kept, it missed the simulated PSRR at 10 kHz by 2.8 dB at ss_cold. There MB10, the cascode of the sink that feeds the diode MB6, has 20 mV across it at ss_cold and 0.1 mA, out of saturation, so `vbp` no longer follows VIN and the supply reaches VOUT through the mirrors MB7 and MB8. With the gates as nodes the model gives 44.1 dB there at 0.1 mA and 100 pF, against 44.0 dB simulated. VREF and VSS are AC ground, and VIN is the supply's input. The load is CLOAD and, where given, RLOAD, because the load current source of the testbenches has no conductance.

The nodal equations of the closed loop are shown below, with `s` the Laplace variable and `v(VIN)` the supply's input. The loop testbench's probe splits VSNS from VOUT, so for the loop gain the terms of M2's source move to a node VSNS of their own.

```
IBIAS: (gds_MB1 + gm_MB1 + s*(Cdb_MB1 + Cgb_MB1 + Cgb_MB11 + Cgb_MB2 + Cgb_MB3 + Cgb_MB4 + Cgb_MB5 + Cgd_MB11 + Cgd_MB2 + Cgd_MB3 + Cgd_MB4 + Cgd_MB5 + Cgs_MB1 + Cgs_MB11 + Cgs_MB2 + Cgs_MB3 + Cgs_MB4 + Cgs_MB5)) v(IBIAS) + (-Cgd_MB11*s) v(VOUT) + (-Cgd_MB2*s) v(va) + (-Cgd_MB4*s) v(vbn) + (-Cgd_MB3*s) v(vg) + (-Cgd_MB5*s) v(vset) = 0
VOUT: (-Cgd_MB11*s + gm_MB11) v(IBIAS) + (G_Rc + gds_M1 + gds_M2 + gds_MB11 + gm_M2 + s*(C_LOAD + Cdb_M1 + Cdb_M2 + Cdb_MB11 + Cgb_M2 + Cgd_M1 + Cgd_MB11 + Cgs_M2)) v(VOUT) + (-Cdb_M2*s - gds_M2) v(va) + (-G_Rc) v(vc) + (-Cgd_M1*s + gm_M1) v(vg) + (-gm_M2 - s*(Cgb_M2 + Cgs_M2)) v(vset) + (-Cdb_M1*s - gds_M1 - gm_M1) v(VIN) = 0
va: (-Cgd_MB2*s + gm_MB2) v(IBIAS) + (-Cdb_M2*s - gds_M2 - gm_M2) v(VOUT) + (gds_M2 + gds_M3 + gds_MB2 + gm_M3 + gmb_M3 + s*(Cdb_M2 + Cdb_MB2 + Cgd_M2 + Cgd_MB2 + Cgs_M3 + Csb_M3)) v(va) + (-Cgs_M3*s - gm_M3) v(vcn) + (-gds_M3) v(vg) + (-Cgd_M2*s + gm_M2) v(vset) = 0
vbn: (-Cgd_MB4*s + gm_MB4) v(IBIAS) + (gds_MB10 + gds_MB4 + gm_MB10 + gmb_MB10 + s*(Cdb_MB4 + Cgd_MB4 + Cgs_MB10 + Csb_MB10)) v(vbn) + (-gds_MB10) v(vbp) = 0
vbp: (-gds_MB10 - gm_MB10 - gmb_MB10) v(vbn) + (gds_MB10 + gds_MB6 + gm_MB6 + s*(Cdb_MB10 + Cdb_MB6 + Cgb_MB6 + Cgb_MB7 + Cgb_MB8 + Cgd_MB10 + Cgd_MB7 + Cgd_MB8 + Cgs_MB6 + Cgs_MB7 + Cgs_MB8)) v(vbp) + (-Cgd_MB8*s) v(vcn) + (-Cgd_MB7*s) v(vg) + (-gds_MB6 - gm_MB6 - s*(Cdb_MB6 + Cgb_MB6 + Cgb_MB7 + Cgb_MB8 + Cgs_MB6 + Cgs_MB7 + Cgs_MB8)) v(VIN) = 0
vc: (-G_Rc) v(VOUT) + (C_Cc*s + G_Rc) v(vc) + (-C_Cc*s) v(vg) = 0
vcn: (-Cgs_M3*s) v(va) + (-Cgd_MB8*s + gm_MB8) v(vbp) + (gds_MB8 + gds_MB9 + gm_MB9 + s*(Cdb_MB8 + Cdb_MB9 + Cgb_M3 + Cgb_MB9 + Cgd_M3 + Cgd_MB8 + Cgs_M3 + Cgs_MB9)) v(vcn) + (-Cgd_M3*s) v(vg) + (-Cdb_MB8*s - gds_MB8 - gm_MB8) v(VIN) = 0
vg: (-Cgd_MB3*s + gm_MB3) v(IBIAS) + (-Cgd_M1*s) v(VOUT) + (-gds_M3 - gm_M3 - gmb_M3) v(va) + (-Cgd_MB7*s + gm_MB7) v(vbp) + (-C_Cc*s) v(vc) + (-Cgd_M3*s + gm_M3) v(vcn) + (gds_M3 + gds_MB3 + gds_MB7 + s*(C_Cc + Cdb_M3 + Cdb_MB3 + Cdb_MB7 + Cgb_M1 + Cgd_M1 + Cgd_M3 + Cgd_MB3 + Cgd_MB7 + Cgs_M1)) v(vg) + (-gds_MB7 - gm_MB7 - s*(Cdb_MB7 + Cgb_M1 + Cgs_M1)) v(VIN) = 0
vset: (-Cgd_MB5*s + gm_MB5) v(IBIAS) + (-s*(Cgb_M2 + Cgs_M2)) v(VOUT) + (-Cgd_M2*s) v(va) + (gds_MB5 + gds_MR + gm_MR + s*(Cdb_MB5 + Cdb_MR + Cgb_M2 + Cgb_MR + Cgd_M2 + Cgd_MB5 + Cgs_M2 + Cgs_MR)) v(vset) = 0
```

Three transfer functions are solved.

| transfer | how it is solved |
|---|---|
| loop gain | Tian's probe between VOUT and VSNS, a voltage run and a current run combined as the loop testbench combines them; the Miller loop stays closed |
| inner loop gain | the same probe between VOUT and the VOUT end of Rc, with VSNS held at AC ground, so that the regulation loop is open |
| supply gain | VOUT over VIN with VSNS on VOUT, as the psrr testbench measures it |

The responses are solved numerically at the testbench's frequencies, and A0, UGF and phase margin are taken by the measurement code of the loop testbench. The loop gain is also solved as a ratio of polynomials in s by Cramer's rule with exact rational coefficients, and its poles and zeros are the roots of those polynomials. A pole and a zero closer than 10 % of the pole's magnitude are dropped as a doublet, and p1, p2 and p3 are the remaining poles by rising magnitude. A zero is named after the capacitance that sets it: z2 is the zero whose magnitude falls as 1/Cc when Cc is raised by 1 %, and z1 the one that falls as 1/Cgd of M1, each within 0.5 of that sensitivity. The inner loop's margin is the distance of its phase from -180 deg at each crossing of 1, the smallest taken.

## Predictions against simulation

The simulated p2 and z2 are read from a rational fit (vector fitting, at most 12 poles) of the loop gain that each loop run wrote. The simulated p2 is the fitted pole nearest to the model's p2, and the simulated z2 the fitted zero nearest to the model's z2. The roots are paired by nearness rather than picked again by the doublet rule, because the rule is knife-edged where a pole pair and a zero pair lie about 10 % apart: at tt, 0.1 mA and 100 pF a complex pole pair at 2.9 MHz and a complex zero pair at 3.1 MHz are 9.6 % apart in the model and 10.1 % apart in the fit, so the rule drops them in one and keeps them in the other, although the two sets of roots lie within 3 % of each other. The tolerances are 10 deg on phase margin, 3 dB on A0 and PSRR at 10 kHz, and 30 % on UGF, p2 and z2.

| corner | ILOAD (mA) | CLOAD (pF) | A0 (dB) | UGF | PM (deg) | p2 | z2 | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 69.92 / 69.93 | 2.09 MHz / 2.09 MHz | 86.21 / 86.2 | 39.6 MHz / 38.4 MHz | 454 MHz / 350 MHz | 46.73 / 46.74 | 7.8 / 7.8 |
| tt | 0.1 | 100 | 69.92 / 69.93 | 1.82 MHz / 1.83 MHz | 57.8 / 57.74 | 3.78 MHz / 3.84 MHz | 454 MHz / 350 MHz | 46.73 / 46.74 | 6.7 / 6.7 |
| tt | 1 | 0 | 76.47 / 76.48 | 2.23 MHz / 2.23 MHz | 89.52 / 89.52 | 37.6 MHz / 36.1 MHz | 44.3 MHz / 42.8 MHz | 46.7 / 46.71 | 7.78 / 7.79 |
| tt | 1 | 100 | 76.47 / 76.48 | 2.22 MHz / 2.22 MHz | 84 / 83.98 | 25.2 MHz / 26.5 MHz | 44.3 MHz / 43.4 MHz | 46.7 / 46.71 | 7.64 / 7.64 |
| tt | 10 | 0 | 76.67 / 76.66 | 2.21 MHz / 2.21 MHz | 89.98 / 89.98 | 275 MHz / 278 MHz | 39.4 MHz / 38.2 MHz | 46.53 / 46.53 | 7.66 / 7.66 |
| tt | 10 | 100 | 76.67 / 76.66 | 2.21 MHz / 2.21 MHz | 88.95 / 88.93 | 174 MHz / 170 MHz | 39.4 MHz / 38.2 MHz | 46.53 / 46.53 | 7.64 / 7.64 |
| ss_hot | 0.1 | 0 | 67.98 / 68.03 | 1.57 MHz / 1.59 MHz | 86.58 / 86.53 | 35.5 MHz / 34.4 MHz | 219 MHz / 213 MHz | 44.39 / 44.5 | 5.85 / 5.93 |
| ss_hot | 0.1 | 100 | 67.98 / 68.03 | 1.4 MHz / 1.41 MHz | 60.22 / 59.97 | 3.16 MHz / 3.21 MHz | 219 MHz / 210 MHz | 44.38 / 44.5 | 4.31 / 4.41 |
| ss_hot | 1 | 0 | 75.94 / 76.03 | 1.66 MHz / 1.69 MHz | 89.88 / 89.87 | 232 MHz / 233 MHz | 36 MHz / 34.6 MHz | 44.33 / 44.45 | 5.82 / 5.91 |
| ss_hot | 1 | 100 | 75.94 / 76.03 | 1.66 MHz / 1.68 MHz | 84.7 / 84.61 | 19.8 MHz / 20.5 MHz | 36 MHz / 35.4 MHz | 44.33 / 44.45 | 5.61 / 5.7 |
| ss_hot | 10 | 0 | 75.11 / 75.15 | 1.63 MHz / 1.65 MHz | 90.36 / 90.36 | 233 MHz / 234 MHz | 31.3 MHz / 30.4 MHz | 44.04 / 44.15 | 5.64 / 5.72 |
| ss_hot | 10 | 100 | 75.11 / 75.15 | 1.63 MHz / 1.65 MHz | 89.46 / 89.43 | 151 MHz / 147 MHz | 31.3 MHz / 30.4 MHz | 44.04 / 44.15 | 5.6 / 5.68 |
| ss_cold | 0.1 | 0 | 72.76 / 72.88 | 2.3 MHz / 2.35 MHz | 87.61 / 87.58 | 41.1 MHz / 38.4 MHz | 97.6 MHz / 78.8 MHz | 44.1 / 44.02 | 8.55 / 8.75 |
| ss_cold | 0.1 | 100 | 72.76 / 72.88 | 2.06 MHz / 2.1 MHz | 61.75 / 61.37 | 4.6 MHz / 4.67 MHz | 97.6 MHz / 78.8 MHz | 44.1 / 44.02 | 7.75 / 7.97 |
| ss_cold | 1 | 0 | 79.68 / 79.86 | 2.44 MHz / 2.5 MHz | 90.79 / 90.83 | 39.3 MHz / 34.9 MHz | 32.9 MHz / 30.7 MHz | 44.11 / 44.02 | 8.54 / 8.75 |
| ss_cold | 1 | 100 | 79.68 / 79.86 | 2.43 MHz / 2.49 MHz | 85.85 / 85.77 | 36.9 MHz / 35.1 MHz | 32.9 MHz / 30.9 MHz | 44.11 / 44.02 | 8.43 / 8.64 |
| ss_cold | 10 | 0 | 77.74 / 77.91 | 2.4 MHz / 2.46 MHz | 91.21 / 91.25 | 39.1 MHz / 35.5 MHz | 30.5 MHz / 29.4 MHz | 44.22 / 44.14 | 8.36 / 8.57 |
| ss_cold | 10 | 100 | 77.74 / 77.91 | 2.4 MHz / 2.46 MHz | 90.18 / 90.18 | 39.2 MHz / 35.6 MHz | 30.5 MHz / 29.4 MHz | 44.22 / 44.14 | 8.34 / 8.54 |
| ff_cold | 0.1 | 0 | 69.65 / 69.53 | 2.79 MHz / 2.74 MHz | 85.71 / 85.8 | 43.2 MHz / 41 MHz | 363 MHz / 423 MHz | 48.94 / 48.76 | 9.92 / 9.77 |
| ff_cold | 0.1 | 100 | 69.65 / 69.53 | 2.41 MHz / 2.38 MHz | 56.51 / 56.8 | 4.69 MHz / 4.73 MHz | 363 MHz / 423 MHz | 48.94 / 48.76 | 9.23 / 9.06 |
| ff_cold | 1 | 0 | 74.34 / 74.17 | 2.96 MHz / 2.9 MHz | 88.73 / 88.8 | 41 MHz / 39.7 MHz | 58.2 MHz / 56.6 MHz | 48.91 / 48.73 | 9.9 / 9.75 |
| ff_cold | 1 | 100 | 74.34 / 74.17 | 2.94 MHz / 2.89 MHz | 82.88 / 83.04 | 32.4 MHz / 31.6 MHz | 58.2 MHz / 56.1 MHz | 48.91 / 48.73 | 9.81 / 9.66 |
| ff_cold | 10 | 0 | 74.82 / 74.64 | 2.95 MHz / 2.89 MHz | 89.15 / 89.22 | 40.9 MHz / 37.2 MHz | 52.3 MHz / 50.8 MHz | 48.79 / 48.61 | 9.81 / 9.66 |
| ff_cold | 10 | 100 | 74.82 / 74.64 | 2.95 MHz / 2.89 MHz | 87.98 / 88.05 | 40.9 MHz / 37.2 MHz | 52.3 MHz / 50.8 MHz | 48.79 / 48.61 | 9.79 / 9.64 |
| ff_hot | 0.1 | 0 | 63.07 / 62.98 | 1.92 MHz / 1.89 MHz | 85.08 / 85.13 | 36 MHz / 35.5 MHz | 92.5 MHz / 80.4 MHz | 45.94 / 45.8 | 7.15 / 7.05 |
| ff_hot | 0.1 | 100 | 63.07 / 62.98 | 1.63 MHz / 1.61 MHz | 54.67 / 54.86 | 2.4 MHz / 2.44 MHz | 92.5 MHz / 80.4 MHz | 45.94 / 45.8 | 5.7 / 5.58 |
| ff_hot | 1 | 0 | 70.46 / 70.35 | 2.03 MHz / 2.01 MHz | 88.37 / 88.41 | 34.1 MHz / 33.4 MHz | 65.7 MHz / 62.9 MHz | 45.91 / 45.79 | 7.11 / 7.01 |
| ff_hot | 1 | 100 | 70.46 / 70.35 | 2.02 MHz / 1.99 MHz | 82.07 / 82.17 | 19.4 MHz / 19.6 MHz | 65.7 MHz / 62.9 MHz | 45.91 / 45.79 | 6.92 / 6.82 |
| ff_hot | 10 | 0 | 72.4 / 72.28 | 2.02 MHz / 1.99 MHz | 88.87 / 88.89 | 34 MHz / 33.3 MHz | 53.9 MHz / 52.2 MHz | 45.79 / 45.66 | 7.01 / 6.91 |
| ff_hot | 10 | 100 | 72.4 / 72.28 | 2.02 MHz / 1.99 MHz | 87.79 / 87.82 | 34 MHz / 33.3 MHz | 53.9 MHz / 52.2 MHz | 45.79 / 45.66 | 6.98 / 6.87 |

Each cell gives the model's figure, then the simulated one. The worst error of each kind is listed below.

| figure | tolerance | worst error | where |
|---|---|---|---|
| pm_deg | 10 | +0.38 | ss_cold 0.1 mA 100 pF |
| a0_db | 3 | -0.18 | ss_cold 1 mA 100 pF |
| psrr_10k_db | 3 | +0.18 | ff_cold 10 mA 0 pF |
| ugf_hz | 0.3 (relative) | -2.3% | ss_cold 1 mA 0 pF |
| p2_hz | 0.3 (relative) | +12.6% | ss_cold 1 mA 0 pF |
| z2_hz | 0.3 (relative) | +29.7% | tt 0.1 mA 0 pF |

The largest z2 error, at tt 0.1 mA 0 pF, is that of a zero 217 times above the UGF, where it has no weight in the phase margin. Out there several zeros and poles of both the model and the fit lie within a factor of two of each other, so pairing by nearness is loose, and a miss of z2 at 0.1 mA would say more about the pairing than about the circuit.

The model has no parasitics of the layout, so its figures stand for the schematic netlist. The tables describe each finger as extraction writes it, while the schematic netlist writes a device as one instance of nf fingers, so small differences of bias between the two are expected.

## Poles, zeros and the inner loop

| corner | ILOAD (mA) | CLOAD (pF) | p1 | p2 | p3 | z1 | z2 | poles 10 times apart | inner PM (deg) | inner UGF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 665 Hz | 39.6 MHz | 255 MHz | none | 454 MHz | no | 84.5 | 181 MHz |
| tt | 0.1 | 100 | 664 Hz | 3.78 MHz | 37.1 MHz | none | 454 MHz | no | 93.5 | 2.82 MHz |
| tt | 1 | 0 | 332 Hz | 37.6 MHz | 274 MHz | none | 44.3 MHz | no | 66.1 | 765 MHz |
| tt | 1 | 100 | 332 Hz | 25.2 MHz | 36.7 MHz | none | 44.3 MHz | no | 89.6 | 20.9 MHz |
| tt | 10 | 0 | 321 Hz | 275 MHz | 2.49 GHz | none | 39.4 MHz | no | 73 | 1.49 GHz |
| tt | 10 | 100 | 321 Hz | 174 MHz | 276 MHz | none | 39.4 MHz | no | 73 | 102 MHz |
| ss_hot | 0.1 | 0 | 625 Hz | 35.5 MHz | 215 MHz | 584 MHz | 219 MHz (right) | no | 83.5 | 152 MHz |
| ss_hot | 0.1 | 100 | 624 Hz | 3.16 MHz | 33.3 MHz | 584 MHz | 219 MHz (right) | yes | 92.9 | 2.4 MHz |
| ss_hot | 1 | 0 | 264 Hz | 232 MHz | 908 MHz | none | 36 MHz | no | 64 | 630 MHz |
| ss_hot | 1 | 100 | 264 Hz | 19.8 MHz | 222 MHz | none | 36 MHz | yes | 89.5 | 16.8 MHz |
| ss_hot | 10 | 0 | 285 Hz | 233 MHz | 2.02 GHz | none | 31.3 MHz | no | 73 | 1.2 GHz |
| ss_hot | 10 | 100 | 285 Hz | 151 MHz | 234 MHz | none | 31.3 MHz | no | 74.3 | 85.8 MHz |
| ss_cold | 0.1 | 0 | 527 Hz | 41.1 MHz | 270 MHz | none | 97.6 MHz | no | 79.5 | 211 MHz |
| ss_cold | 0.1 | 100 | 526 Hz | 4.6 MHz | 38.7 MHz | none | 97.6 MHz | no | 92.3 | 3.66 MHz |
| ss_cold | 1 | 0 | 251 Hz | 39.3 MHz | 272 MHz | none | 32.9 MHz | no | 61.2 | 787 MHz |
| ss_cold | 1 | 100 | 251 Hz | 36.9 MHz | 200 MHz | none | 32.9 MHz | no | 86.6 | 25.9 MHz |
| ss_cold | 10 | 0 | 309 Hz | 39.1 MHz | 273 MHz | none | 30.5 MHz | no | 73.5 | 1.33 GHz |
| ss_cold | 10 | 100 | 309 Hz | 39.2 MHz | 167 MHz | none | 30.5 MHz | no | 68.1 | 108 MHz |
| ff_cold | 0.1 | 0 | 915 Hz | 43.2 MHz | 289 MHz | none | 363 MHz | no | 86.8 | 222 MHz |
| ff_cold | 0.1 | 100 | 913 Hz | 4.69 MHz | 40.5 MHz | none | 363 MHz | no | 95 | 3.51 MHz |
| ff_cold | 1 | 0 | 563 Hz | 41 MHz | 295 MHz | none | 58.2 MHz | no | 71.6 | 910 MHz |
| ff_cold | 1 | 100 | 563 Hz | 32.4 MHz | 39.6 MHz | none | 58.2 MHz | no | 91 | 25.5 MHz |
| ff_cold | 10 | 0 | 530 Hz | 40.9 MHz | 295 MHz | none | 52.3 MHz | no | 78.3 | 1.69 GHz |
| ff_cold | 10 | 100 | 530 Hz | 40.9 MHz | 205 MHz | none | 52.3 MHz | no | 74.7 | 118 MHz |
| ff_hot | 0.1 | 0 | 1.34 kHz | 36 MHz | 200 MHz | none | 92.5 MHz (right) | no | 89.7 | 155 MHz |
| ff_hot | 0.1 | 100 | 1.34 kHz | 2.4 MHz | 3.18 MHz | none | 92.5 MHz (right) | no | 95.5 | 2.23 MHz |
| ff_hot | 1 | 0 | 606 Hz | 34.1 MHz | 253 MHz | none | 65.7 MHz | no | 73.6 | 720 MHz |
| ff_hot | 1 | 100 | 606 Hz | 19.4 MHz | 33.5 MHz | none | 65.7 MHz | no | 93 | 16.2 MHz |
| ff_hot | 10 | 0 | 482 Hz | 34 MHz | 254 MHz | none | 53.9 MHz | no | 76 | 1.58 GHz |
| ff_hot | 10 | 100 | 482 Hz | 34 MHz | 182 MHz | none | 53.9 MHz | no | 80.1 | 91.4 MHz |

A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc and Cc moves far out and into the right half plane, where it meets the feedforward zero of Cgd1. The inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least 61 deg of margin over every load, CLOAD and corner.

## Expressions of the paper

Expressions 5 to 8 of "Internally compensated LDO regulator based on the Cascoded FVF" (section 3) are evaluated as printed with the same operating points, with R_B1, R_B2 and R_B3 taken as the output resistances of MB2, MB7 and MB3. Expression 3 is evaluated with the model's UGF, p2 and z2, and expression 4 with the model's A0, z1, z2 and p2 at the model's UGF, where a loop gain is 1. The expressions are compared with the model where its poles are at least 10 times apart, and they must agree within 20 % there.

| corner | ILOAD (mA) | CLOAD (pF) | apart | z1 (5) | z2 (6) | p1 (7) | p2 (8) | PM (3) (deg) | gain of (4) at UGF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | no | 3.89 GHz / none | 38.4 MHz / 454 MHz (-92%) | 1.37e-05 Hz / 665 Hz (-100%) | 24.2 MHz / 39.6 MHz (-39%) | 87.2 / 86.2 | 3.13e+03 |
| tt | 0.1 | 100 | no | 3.89 GHz / none | 38.4 MHz / 454 MHz (-92%) | 1.37e-05 Hz / 664 Hz (-100%) | 371 kHz / 3.78 MHz (-90%) | 64.4 / 57.8 | 2.82e+03 |
| tt | 1 | 0 | no | 32.3 GHz / none | 38.4 MHz / 44.3 MHz (-13%) | 0.000103 Hz / 332 Hz (-100%) | 83.2 MHz / 37.6 MHz (+121%) | 89.5 / 89.5 | 6.66e+03 |
| tt | 1 | 100 | no | 32.3 GHz / none | 38.4 MHz / 44.3 MHz (-13%) | 0.000103 Hz / 332 Hz (-100%) | 1.45 MHz / 25.2 MHz (-94%) | 87.8 / 84 | 6.64e+03 |
| tt | 10 | 0 | no | 192 GHz / none | 38.4 MHz / 39.4 MHz (-2%) | 0.000748 Hz / 321 Hz (-100%) | 419 MHz / 275 MHz (+53%) | 92.7 / 90 | 6.83e+03 |
| tt | 10 | 100 | no | 192 GHz / none | 38.4 MHz / 39.4 MHz (-2%) | 0.000748 Hz / 321 Hz (-100%) | 8.14 MHz / 174 MHz (-95%) | 92.5 / 88.9 | 6.83e+03 |
| ss_hot | 0.1 | 100 | yes | 3.07 GHz / 584 MHz (+426%) | 30.5 MHz / 219 MHz (-86%) | 5.77e-06 Hz / 624 Hz (-100%) | 283 kHz / 3.16 MHz (-91%) | 66.5 / 60.2 | 2.29e+03 |
| ss_hot | 1 | 100 | yes | 22.7 GHz / none | 30.5 MHz / 36 MHz (-15%) | 4.37e-05 Hz / 264 Hz (-100%) | 997 kHz / 19.8 MHz (-95%) | 87.8 / 84.7 | 6.25e+03 |

Each cell gives the expression, then the model, at tt and at every other corner, load and CLOAD where the poles are 10 times apart (ss_hot 0.1 mA 100 pF, ss_hot 1 mA 100 pF). Where they are, expressions 5, 7 and 8 miss the model by far more than 20 %, and so does expression 6 at 0.1 mA, so the tool uses the model throughout. The causes are these.

- Expression 5 takes gm1/Cgd1 alone. In this cell the zero of Cgd1 meets the zero of Rc and Cc, and the two share their sensitivity to both capacitances.
- Expression 6 leaves out the 1/gm1 that the output node puts in series with Rc. With Rc = 1/gm1 at the minimum load (expression 2) the two cancel, which pushes the zero out by an order of magnitude. At 10 mA, where Rc is far above 1/gm1, the expression holds within a few per cent.
- Expression 7 is dimensionally inconsistent as printed. A pure number is added to ro3 and ro2, and two resistances are multiplied, so the result is not a frequency.
- Expression 8 takes the resistance of the output node with Cc left out. The Miller loop ties the output to gm1 through Cc, which moves p2 up to about gm1/CLOAD (pole splitting).
- Expression 4 has no dominant pole, so its gain never falls to 1 and it cannot give a UGF.
- Expression 3, given the model's own p2 and z2, lies within a few degrees of the model's phase margin.

## Faults

Each fault of the specification is planted in the model as it would be built. Rc from expression 2 at the maximum load is 1/gm1 at 10 mA at tt, scaled with the resistor corner. A shorted Rc joins its two nets. Half the pass fingers halve M1, and the bias is found again. Phase margins are the worst over both CLOAD values at 0.1 mA, and load regulation comes from the bias at 0.1 mA and 10 mA.

| corner | PM at 0.1 mA (deg) | Rc at maximum load | Rc shorted | half the pass fingers | load regulation (mV/mA) | with half the pass fingers |
|---|---|---|---|---|---|---|
| tt | 57.8 | 55.3 (-2.5) | 55.2 (-2.6) | 58.9 (+1.1) | 0.0812 | 0.0927 (+0.0114) |
| ss_hot | 60.2 | 57.8 (-2.5) | 57.7 (-2.5) | 60.6 (+0.4) | 0.1228 | 0.1367 (+0.0139) |
| ss_cold | 61.8 | 58.1 (-3.7) | 58 (-3.8) | 62.8 (+1.1) | 0.0610 | 0.0763 (+0.0153) |
| ff_cold | 56.5 | 54 (-2.5) | 54 (-2.5) | 57.8 (+1.3) | 0.0596 | 0.0697 (+0.0101) |
| ff_hot | 54.7 | 53 (-1.6) | 53 (-1.7) | 55.4 (+0.7) | 0.1402 | 0.1455 (+0.0053) |

In the model, a shorted Rc lowers the phase margin at 0.1 mA by 1.7 to 3.8 deg, against 1.8 to 3.9 deg measured after extraction by the sign-off of the first cut. Rc at the maximum load lowers it by 1.6 to 3.7 deg, and half the pass fingers raise load regulation by 0.0053 to 0.0153 mV/mA, against 0.007 to 0.016 mV/mA measured. The lowest phase margin of any fault at any corner is 53.0 deg, above the 45 deg limit, and the highest load regulation is 0.145 mV/mA against 0.5 mV/mA. The model therefore expects none of the three rows (pm_0p1ma for the two faults of Rc, load_regulation for half the pass fingers) to catch its fault. LVS catches the two layout faults, and fault 1 needs a check of its own.
