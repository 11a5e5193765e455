# Small-signal model

<!-- Written by doc/small_signal_model.py (make model-report). -->

The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it predicts with simulations of the committed design. Its operating points come from the device tables: the bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances are then read at that bias and scaled by the fingers of each device. Rc and Cc are the kit's values at each corner, found by an operating point and an AC point of the two devices alone.

This report was made at commit 03d31f9 by `make model-report`, which runs `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail` and `python3 doc/small_signal_model.py --tables build/lut/ldo_analog_rail`. The script runs these simulations on the schematic netlist:

- `signoff sim signoff/ldo_analog_rail.toml loop --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/model-report/loop -j 4`
- `signoff sim signoff/ldo_analog_rail.toml psrr --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=0.1m,1m,10m --out build/model-report/psrr -j 4`

## Circuit

Every transistor of the cell appears with gm, gmb, gds and its gate-source, gate-drain, gate-bulk, drain-bulk and source-bulk capacitances, the bias mirrors included. The nets IBIAS, `vbn` and `vbp` of the mirrors' gates stay nodes of the circuit, so each mirror is more than its output conductance. A first form of the model held those gates still and kept each mirror output as its output conductance and capacitance alone. In a run of this script on that form, whose report was not kept, it missed the simulated PSRR at 10 kHz by 2.8 dB at ss_cold. There MB10, the cascode of the sink that feeds the diode MB6, has 245 mV across it at ss_cold and 0.1 mA, out of saturation, so `vbp` no longer follows VIN and the supply reaches VOUT through the mirrors MB7 and MB8. With the gates as nodes the model gives 47.4 dB there at 0.1 mA and 100 pF, against 47.6 dB simulated. VREF and VSS are AC ground, and VIN is the supply's input. The load is CLOAD and, where given, RLOAD, because the load current source of the testbenches has no conductance.

The nodal equations of the closed loop are shown below, with `s` the Laplace variable and `v(VIN)` the supply's input. The loop testbench's probe splits VSNS from VOUT, so for the loop gain the terms of M2's source move to a node VSNS of their own.

```
IBIAS: (gds_MB1 + gm_MB1 + s*(Cdb_MB1 + Cgb_MB1 + Cgb_MB11 + Cgb_MB2 + Cgb_MB3 + Cgb_MB4 + Cgb_MB5 + Cgd_MB11 + Cgd_MB2 + Cgd_MB3 + Cgd_MB4 + Cgd_MB5 + Cgs_MB1 + Cgs_MB11 + Cgs_MB2 + Cgs_MB3 + Cgs_MB4 + Cgs_MB5)) v(IBIAS) + (-Cgd_MB11*s) v(VOUT) + (-Cgd_MB2*s) v(va) + (-Cgd_MB4*s) v(vbn) + (-Cgd_MB3*s) v(vg) + (-Cgd_MB5*s) v(vset) = 0
VOUT: (-Cgd_MB11*s + gm_MB11) v(IBIAS) + (G_Rc + gds_M1 + gds_M2 + gds_MB11 + gm_M2 + s*(C_LOAD + Cdb_M1 + Cdb_M2 + Cdb_MB11 + Cgb_M2 + Cgd_M1 + Cgd_MB11 + Cgs_M2)) v(VOUT) + (-Cdb_M2*s - gds_M2) v(va) + (-G_Rc) v(vc) + (-Cgd_M1*s + gm_M1) v(vg) + (-gm_M2 - s*(Cgb_M2 + Cgs_M2)) v(vset) + (-Cdb_M1*s - gds_M1 - gm_M1) v(VIN) = 0
va: (-Cgd_MB2*s + gm_MB2) v(IBIAS) + (-Cdb_M2*s - gds_M2 - gm_M2) v(VOUT) + (gds_M2 + gds_M3 + gds_MB2 + gm_M3 + gmb_M3 + s*(Cdb_M2 + Cdb_MB2 + Cgd_M2 + Cgd_MB2 + Cgs_M3 + Csb_M3)) v(va) + (-Cgs_M3*s - gm_M3) v(vcn) + (-gds_M3) v(vg) + (-Cgd_M2*s + gm_M2) v(vset) = 0
vbn: (-Cgd_MB4*s + gm_MB4) v(IBIAS) + (gds_MB10 + gds_MB4 + gm_MB10 + gmb_MB10 + s*(Cdb_MB4 + Cgd_MB4 + Cgs_MB10)) v(vbn) + (-gds_MB10) v(vbp) = 0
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
| tt | 0.1 | 0 | 69.96 / 69.97 | 2.18 MHz / 2.18 MHz | 86.49 / 86.45 | 49.3 MHz / 46.8 MHz | none / none (miss) | 47.22 / 47.22 | 8.2 / 8.2 |
| tt | 0.1 | 100 | 69.96 / 69.97 | 1.9 MHz / 1.9 MHz | 58.02 / 57.93 | 3.77 MHz / 3.78 MHz | none / none (miss) | 47.22 / 47.22 | 7.17 / 7.18 |
| tt | 1 | 0 | 77.17 / 77.18 | 2.35 MHz / 2.35 MHz | 90.38 / 90.35 | 46.3 MHz / 44.7 MHz | 35.9 MHz / 36.3 MHz | 47.2 / 47.2 | 8.19 / 8.2 |
| tt | 1 | 100 | 77.17 / 77.18 | 2.34 MHz / 2.34 MHz | 84.67 / 84.62 | 26 MHz / 26 MHz | 35.9 MHz / 32.1 MHz | 47.2 / 47.2 | 8.06 / 8.06 |
| tt | 10 | 0 | 77.68 / 77.69 | 2.34 MHz / 2.34 MHz | 90.91 / 90.88 | 46.1 MHz / 43.3 MHz | 32.4 MHz / 32.3 MHz | 47.05 / 47.05 | 8.09 / 8.09 |
| tt | 10 | 100 | 77.68 / 77.69 | 2.34 MHz / 2.34 MHz | 89.85 / 89.81 | 46.1 MHz / 45.2 MHz | 32.4 MHz / 35.6 MHz | 47.05 / 47.05 | 8.06 / 8.07 |
| ss_hot | 0.1 | 0 | 67.92 / 67.97 | 1.65 MHz / 1.67 MHz | 86.81 / 86.71 | 44.2 MHz / 42.3 MHz | 322 MHz / 384 MHz | 45.03 / 45.12 | 6.28 / 6.35 |
| ss_hot | 0.1 | 100 | 67.92 / 67.97 | 1.47 MHz / 1.48 MHz | 60.27 / 60.02 | 3.18 MHz / 3.21 MHz | 322 MHz / 384 MHz | 45.03 / 45.12 | 4.85 / 4.93 |
| ss_hot | 1 | 0 | 76.58 / 76.66 | 1.77 MHz / 1.79 MHz | 90.72 / 90.66 | 41.5 MHz / 39.7 MHz | 29.2 MHz / 29.1 MHz | 44.99 / 45.09 | 6.26 / 6.34 |
| ss_hot | 1 | 100 | 76.58 / 76.66 | 1.77 MHz / 1.78 MHz | 85.31 / 85.17 | 20.3 MHz / 20.2 MHz | 29.2 MHz / 29.3 MHz | 44.99 / 45.09 | 6.06 / 6.14 |
| ss_hot | 10 | 0 | 76.22 / 76.28 | 1.75 MHz / 1.77 MHz | 91.28 / 91.22 | 41.3 MHz / 39.5 MHz | 25.7 MHz / 26.1 MHz | 44.74 / 44.84 | 6.09 / 6.16 |
| ss_hot | 10 | 100 | 76.22 / 76.28 | 1.75 MHz / 1.77 MHz | 90.34 / 90.25 | 41.3 MHz / 39.5 MHz | 25.7 MHz / 26 MHz | 44.74 / 44.84 | 6.06 / 6.13 |
| ss_cold | 0.1 | 0 | 72.65 / 72.77 | 2.35 MHz / 2.4 MHz | 88.18 / 88.14 | 47.6 MHz / 44.8 MHz | 67.4 MHz / 60 MHz | 47.43 / 47.58 | 8.81 / 8.98 |
| ss_cold | 0.1 | 100 | 72.65 / 72.77 | 2.11 MHz / 2.15 MHz | 62.53 / 62.19 | 4.64 MHz / 4.7 MHz | 67.4 MHz / 60 MHz | 47.43 / 47.58 | 8.06 / 8.25 |
| ss_cold | 1 | 0 | 80.15 / 80.34 | 2.52 MHz / 2.58 MHz | 91.88 / 91.92 | 45.9 MHz / 40.8 MHz | 25.8 MHz / 27.8 MHz | 47.45 / 47.6 | 8.81 / 8.99 |
| ss_cold | 1 | 100 | 80.15 / 80.34 | 2.52 MHz / 2.57 MHz | 86.88 / 86.8 | 34.7 MHz / 38.6 MHz | 25.8 MHz / 27.4 MHz | 47.45 / 47.6 | 8.71 / 8.89 |
| ss_cold | 10 | 0 | 78.71 / 78.9 | 2.5 MHz / 2.55 MHz | 92.34 / 92.39 | 45.7 MHz / 40.6 MHz | 24.8 MHz / 25.2 MHz | 47.43 / 47.59 | 8.65 / 8.83 |
| ss_cold | 10 | 100 | 78.71 / 78.9 | 2.5 MHz / 2.55 MHz | 91.32 / 91.32 | 45.8 MHz / 40.8 MHz | 24.8 MHz / 25.2 MHz | 47.43 / 47.59 | 8.63 / 8.81 |
| ff_cold | 0.1 | 0 | 69.85 / 69.74 | 2.87 MHz / 2.82 MHz | 85.98 / 86.03 | 52.4 MHz / 49.5 MHz | none / none (miss) | 49.31 / 49.15 | 10.2 / 10.1 |
| ff_cold | 0.1 | 100 | 69.85 / 69.74 | 2.49 MHz / 2.45 MHz | 56.93 / 57.15 | 4.72 MHz / 4.74 MHz | none / none (miss) | 49.31 / 49.15 | 9.59 / 9.43 |
| ff_cold | 1 | 0 | 75.07 / 74.92 | 3.07 MHz / 3.02 MHz | 89.47 / 89.5 | 269 MHz / 286 MHz | 47.7 MHz / 50.5 MHz | 49.29 / 49.13 | 10.2 / 10.1 |
| ff_cold | 1 | 100 | 75.07 / 74.92 | 3.06 MHz / 3.01 MHz | 83.52 / 83.64 | 33.3 MHz / 32.6 MHz | 47.7 MHz / 46.5 MHz | 49.29 / 49.13 | 10.1 / 9.99 |
| ff_cold | 10 | 0 | 75.76 / 75.59 | 3.07 MHz / 3.02 MHz | 89.95 / 89.98 | 49.6 MHz / 45.1 MHz | 43 MHz / 42.8 MHz | 49.19 / 49.02 | 10.1 / 10 |
| ff_cold | 10 | 100 | 75.76 / 75.59 | 3.07 MHz / 3.02 MHz | 88.77 / 88.8 | 49.6 MHz / 48.6 MHz | 43 MHz / 46.7 MHz | 49.19 / 49.02 | 10.1 / 9.98 |
| ff_hot | 0.1 | 0 | 63.04 / 62.95 | 2.01 MHz / 1.98 MHz | 85.13 / 85.13 | 45.4 MHz / 44.8 MHz | 95 MHz / 76.6 MHz | 46.48 / 46.34 | 7.59 / 7.48 |
| ff_hot | 0.1 | 100 | 63.04 / 62.95 | 1.71 MHz / 1.69 MHz | 54.64 / 54.78 | 3.18 MHz / 3.18 MHz | 95 MHz / 76.6 MHz | 46.48 / 46.34 | 6.24 / 6.11 |
| ff_hot | 1 | 0 | 71.15 / 71.04 | 2.16 MHz / 2.13 MHz | 88.99 / 88.96 | 42.4 MHz / 44.4 MHz | 53.1 MHz / 52.9 MHz | 46.47 / 46.34 | 7.56 / 7.45 |
| ff_hot | 1 | 100 | 71.15 / 71.04 | 2.14 MHz / 2.11 MHz | 82.43 / 82.47 | 20 MHz / 19.7 MHz | 53.1 MHz / 52.7 MHz | 46.47 / 46.34 | 7.38 / 7.27 |
| ff_hot | 10 | 0 | 73.39 / 73.27 | 2.16 MHz / 2.12 MHz | 89.56 / 89.53 | 251 MHz / 260 MHz | 44.2 MHz / 43.5 MHz | 46.36 / 46.23 | 7.47 / 7.36 |
| ff_hot | 10 | 100 | 73.39 / 73.27 | 2.15 MHz / 2.12 MHz | 88.45 / 88.42 | 176 MHz / 174 MHz | 44.2 MHz / 43.4 MHz | 46.36 / 46.23 | 7.44 / 7.33 |

Each cell gives the model's figure, then the simulated one. The worst error of each kind is listed below.

| figure | tolerance | worst error | where |
|---|---|---|---|
| pm_deg | 10 | +0.34 | ss_cold 0.1 mA 100 pF |
| a0_db | 3 | -0.19 | ss_cold 1 mA 100 pF |
| psrr_10k_db | 3 | +0.17 | ff_cold 10 mA 0 pF |
| ugf_hz | 0.3 (relative) | -2.1% | ss_cold 1 mA 0 pF |
| p2_hz | 0.3 (relative) | +12.8% | ss_cold 10 mA 0 pF |
| z2_hz | 0.3 (relative) | +24.0% | ff_hot 0.1 mA 0 pF |

The largest z2 error, at ff_hot 0.1 mA 0 pF, is that of a zero 47 times above the UGF, where it has no weight in the phase margin. Out there several zeros and poles of both the model and the fit lie within a factor of two of each other, so pairing by nearness is loose, and a miss of z2 at 0.1 mA would say more about the pairing than about the circuit.

The model has no parasitics of the layout, so its figures stand for the schematic netlist. The tables describe each finger as extraction writes it, while the schematic netlist writes a device as one instance of nf fingers, so small differences of bias between the two are expected.

## Poles, zeros and the inner loop

| corner | ILOAD (mA) | CLOAD (pF) | p1 | p2 | p3 | z1 | z2 | poles 10 times apart | inner PM (deg) | inner UGF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 690 Hz | 49.3 MHz | 249 MHz | none | none | no | 83.8 | 177 MHz |
| tt | 0.1 | 100 | 689 Hz | 3.77 MHz | 45.7 MHz | none | none | yes | 93.3 | 2.9 MHz |
| tt | 1 | 0 | 323 Hz | 46.3 MHz | 260 MHz | none | 35.9 MHz | no | 65.6 | 723 MHz |
| tt | 1 | 100 | 323 Hz | 26 MHz | 45.3 MHz | none | 35.9 MHz | no | 89 | 21.3 MHz |
| tt | 10 | 0 | 303 Hz | 46.1 MHz | 260 MHz | none | 32.4 MHz | no | 73.4 | 1.39 GHz |
| tt | 10 | 100 | 303 Hz | 46.1 MHz | 168 MHz | none | 32.4 MHz | no | 70.5 | 103 MHz |
| ss_hot | 0.1 | 0 | 663 Hz | 44.2 MHz | 216 MHz | none | 322 MHz (right) | no | 82.7 | 149 MHz |
| ss_hot | 0.1 | 100 | 661 Hz | 3.18 MHz | 40.9 MHz | none | 322 MHz (right) | yes | 92.8 | 2.47 MHz |
| ss_hot | 1 | 0 | 261 Hz | 41.5 MHz | 228 MHz | none | 29.2 MHz | no | 63.4 | 594 MHz |
| ss_hot | 1 | 100 | 261 Hz | 20.3 MHz | 40.7 MHz | none | 29.2 MHz | no | 89 | 17.1 MHz |
| ss_hot | 10 | 0 | 268 Hz | 41.3 MHz | 228 MHz | none | 25.7 MHz | no | 73.4 | 1.12 GHz |
| ss_hot | 10 | 100 | 268 Hz | 41.3 MHz | 145 MHz | none | 25.7 MHz | no | 72 | 86.8 MHz |
| ss_cold | 0.1 | 0 | 546 Hz | 47.6 MHz | 246 MHz | none | 67.4 MHz | no | 78.7 | 205 MHz |
| ss_cold | 0.1 | 100 | 545 Hz | 4.64 MHz | 43.4 MHz | none | 67.4 MHz | no | 92.1 | 3.75 MHz |
| ss_cold | 1 | 0 | 246 Hz | 45.9 MHz | 247 MHz | none | 25.8 MHz | no | 60.9 | 741 MHz |
| ss_cold | 1 | 100 | 246 Hz | 34.7 MHz | 42.4 MHz | none | 25.8 MHz | no | 85.7 | 26.3 MHz |
| ss_cold | 10 | 0 | 286 Hz | 45.7 MHz | 246 MHz | none | 24.8 MHz | no | 73.7 | 1.25 GHz |
| ss_cold | 10 | 100 | 286 Hz | 45.8 MHz | 161 MHz | none | 24.8 MHz | no | 65.4 | 108 MHz |
| ff_cold | 0.1 | 0 | 920 Hz | 52.4 MHz | 329 MHz | none | none | no | 86.1 | 216 MHz |
| ff_cold | 0.1 | 100 | 919 Hz | 4.72 MHz | 49.3 MHz | none | none | yes | 94.8 | 3.61 MHz |
| ff_cold | 1 | 0 | 538 Hz | 269 MHz | 1.37 GHz | none | 47.7 MHz | no | 71.2 | 858 MHz |
| ff_cold | 1 | 100 | 538 Hz | 33.3 MHz | 250 MHz | none | 47.7 MHz | no | 90.3 | 26 MHz |
| ff_cold | 10 | 0 | 496 Hz | 49.6 MHz | 268 MHz | none | 43 MHz | no | 78.8 | 1.57 GHz |
| ff_cold | 10 | 100 | 496 Hz | 49.6 MHz | 198 MHz | none | 43 MHz | no | 72.2 | 120 MHz |
| ff_hot | 0.1 | 0 | 1.41 kHz | 45.4 MHz | 198 MHz | none | 95 MHz (right) | no | 89.1 | 151 MHz |
| ff_hot | 0.1 | 100 | 1.41 kHz | 3.18 MHz | 41.8 MHz | none | 95 MHz (right) | yes | 95.3 | 2.29 MHz |
| ff_hot | 1 | 0 | 594 Hz | 42.4 MHz | 252 MHz | none | 53.1 MHz | no | 73 | 681 MHz |
| ff_hot | 1 | 100 | 593 Hz | 20 MHz | 41.6 MHz | none | 53.1 MHz | no | 92.6 | 16.5 MHz |
| ff_hot | 10 | 0 | 458 Hz | 251 MHz | 2.62 GHz | none | 44.2 MHz | yes | 76.4 | 1.47 GHz |
| ff_hot | 10 | 100 | 458 Hz | 176 MHz | 253 MHz | none | 44.2 MHz | no | 78 | 93.2 MHz |

A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc and Cc moves far out and into the right half plane, where it meets the feedforward zero of Cgd1. The inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least 61 deg of margin over every load, CLOAD and corner.

## Expressions of the paper

Expressions 5 to 8 of "Internally compensated LDO regulator based on the Cascoded FVF" (section 3) are evaluated as printed with the same operating points, with R_B1, R_B2 and R_B3 taken as the output resistances of MB2, MB7 and MB3. Expression 3 is evaluated with the model's UGF, p2 and z2, and expression 4 with the model's A0, z1, z2 and p2 at the model's UGF, where a loop gain is 1. The expressions are compared with the model where its poles are at least 10 times apart, and they must agree within 20 % there.

| corner | ILOAD (mA) | CLOAD (pF) | apart | z1 (5) | z2 (6) | p1 (7) | p2 (8) | PM (3) (deg) | gain of (4) at UGF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | no | 3.77 GHz / none | 31.7 MHz / none | 1.71e-05 Hz / 690 Hz (-100%) | 25.9 MHz / 49.3 MHz (-48%) | none / 86.5 | none |
| tt | 0.1 | 100 | yes | 3.77 GHz / none | 31.7 MHz / none | 1.71e-05 Hz / 689 Hz (-100%) | 415 kHz / 3.77 MHz (-89%) | none / 58 | none |
| tt | 1 | 0 | no | 31 GHz / none | 31.7 MHz / 35.9 MHz (-12%) | 0.000128 Hz / 323 Hz (-100%) | 82.3 MHz / 46.3 MHz (+78%) | 90.8 / 90.4 | 7.22e+03 |
| tt | 1 | 100 | no | 31 GHz / none | 31.7 MHz / 35.9 MHz (-12%) | 0.000128 Hz / 323 Hz (-100%) | 1.5 MHz / 26 MHz (-94%) | 88.6 / 84.7 | 7.2e+03 |
| tt | 10 | 0 | no | 187 GHz / none | 31.7 MHz / 32.4 MHz (-2%) | 0.000927 Hz / 303 Hz (-100%) | 407 MHz / 46.1 MHz (+783%) | 91.2 / 90.9 | 7.67e+03 |
| tt | 10 | 100 | no | 187 GHz / none | 31.7 MHz / 32.4 MHz (-2%) | 0.000927 Hz / 303 Hz (-100%) | 8.24 MHz / 46.1 MHz (-82%) | 91.2 / 89.9 | 7.67e+03 |
| ss_hot | 0.1 | 100 | yes | 2.99 GHz / none | 25.1 MHz / 322 MHz (-92%) | 7.55e-06 Hz / 661 Hz (-100%) | 320 kHz / 3.18 MHz (-90%) | 65.5 / 60.3 | 2.26e+03 |
| ff_cold | 0.1 | 100 | yes | 5.77 GHz / none | 42.1 MHz / none | 5.14e-05 Hz / 919 Hz (-100%) | 611 kHz / 4.72 MHz (-87%) | none / 56.9 | none |
| ff_hot | 0.1 | 100 | yes | 3.38 GHz / none | 42.8 MHz / 95 MHz (-55%) | 1.65e-05 Hz / 1.41 kHz (-100%) | 403 kHz / 3.18 MHz (-87%) | 62.8 / 54.6 | 1.25e+03 |
| ff_hot | 10 | 0 | yes | 224 GHz / none | 42.8 MHz / 44.2 MHz (-3%) | 0.000825 Hz / 458 Hz (-100%) | 504 MHz / 251 MHz (+101%) | 92.3 / 89.6 | 4.68e+03 |

Each cell gives the expression, then the model, at tt and at every other corner, load and CLOAD where the poles are 10 times apart (tt 0.1 mA 100 pF, ss_hot 0.1 mA 100 pF, ff_cold 0.1 mA 100 pF, ff_hot 0.1 mA 100 pF, ff_hot 10 mA 0 pF). Where they are, expressions 5, 7 and 8 miss the model by far more than 20 %, and so does expression 6 at 0.1 mA, so the tool uses the model throughout. The causes are these.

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
| tt | 58 | 54.8 (-3.2) | 54.7 (-3.3) | 59.1 (+1.1) | 0.0721 | 0.0818 (+0.0097) |
| ss_hot | 60.3 | 57.1 (-3.2) | 57 (-3.2) | 60.6 (+0.3) | 0.1072 | 0.1184 (+0.0112) |
| ss_cold | 62.5 | 57.9 (-4.6) | 57.8 (-4.7) | 63.6 (+1.0) | 0.0555 | 0.0685 (+0.0130) |
| ff_cold | 56.9 | 53.8 (-3.1) | 53.8 (-3.2) | 58.1 (+1.2) | 0.0528 | 0.0614 (+0.0086) |
| ff_hot | 54.6 | 52.5 (-2.1) | 52.5 (-2.2) | 55.3 (+0.6) | 0.1246 | 0.1276 (+0.0031) |

In the model, a shorted Rc lowers the phase margin at 0.1 mA by 2.2 to 4.7 deg, against 2.2 to 5.6 deg measured after extraction by the sign-off of the sized design. Rc at the maximum load lowers it by 2.1 to 4.6 deg, against 2.1 to 5.5 deg measured, and half the pass fingers raise load regulation by 0.0031 to 0.0130 mV/mA, against 0.005 to 0.015 mV/mA measured. The lowest phase margin of any fault at any corner is 52.5 deg, above the 45 deg limit, and the highest load regulation is 0.128 mV/mA against 0.5 mV/mA. The model therefore expects none of the three rows (pm_0p1ma for the two faults of Rc, load_regulation for half the pass fingers) to catch its fault. LVS catches the two layout faults, and the check of Rc·gm1 at 0.1 mA (`python -m icecap.rc_check`) catches fault 1.
