# Small-signal model

<!-- Written by doc/small_signal_model.py (make model-report). -->

The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it predicts with simulations of the committed design. Its operating points come from the device tables: the bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances are then read at that bias and scaled by the fingers of each device. Every resistor and capacitor takes the kit's value at each corner, read by one operating point and one AC point of the passives alone.

This report was made at commit 55751c9 by `python3 doc/small_signal_model.py --tables build/lut/ldo_analog_rail`, the script of `make model-report`, on tables made by `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`. The script runs these simulations on the schematic netlist:

- `signoff sim signoff/ldo_analog_rail.toml loop --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/model-report/loop -j 2`
- `signoff sim signoff/ldo_analog_rail.toml psrr --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=0.1m,1m,10m --out build/model-report/psrr -j 2`

## Circuit

Every transistor of the cell appears with gm, gmb, gds and its gate-source, gate-drain, gate-bulk, drain-bulk and source-bulk capacitances, the bias mirrors and the differential amplifier included. The gates of the mirrors (IBIAS, `vbp`, `vb3` and the diode nets of the differential amplifier) stay nodes of the circuit, so each mirror is more than its output conductance. Holding them still misses supply rejection. In the static cell (the report at commit b0ad812), a first form of the model that did so missed the simulated PSRR at 10 kHz by 2.8 dB at ss_cold, where MB10 had left saturation and `vbp` no longer followed VIN.

Every resistor is a conductance with half of its body capacitance to VSS at each end, and every capacitor a capacitance between its plates. Resistors also carry their DC current in the bias search. The nets `vx`, `vy` and `vxf` have no DC path but through R1, R2 and R3, so they settle at the voltage of the net at the other end. VREF and VSS are AC ground, and VIN is the supply's input. The load is CLOAD and, where given, RLOAD, because the load current source of the testbenches has no conductance.

The nodal equations of the closed loop are shown below, with `s` the Laplace variable and `v(VIN)` the supply's input. The loop testbench's probe splits VSNS from VOUT, so for the loop gain the terms of M2's source move to a node VSNS of their own.

```
IBIAS: (G_R1 + gds_MB1 + gm_MB1 + s*(Cbody_R1_p + Cdb_MB1 + Cgb_M21 + Cgb_MB1 + Cgb_MB11 + Cgb_MB2 + Cgb_MB5 + Cgd_M21 + Cgd_MB11 + Cgd_MB2 + Cgd_MB5 + Cgs_M21 + Cgs_MB1 + Cgs_MB11 + Cgs_MB2 + Cgs_MB5)) v(IBIAS) + (-Cgd_MB11*s) v(VOUT) + (-Cgd_MB2*s) v(va) + (-Cgd_MB5*s) v(vset) + (-Cgd_M21*s) v(vt) + (-G_R1) v(vx) = 0
VOUT: (-Cgd_MB11*s + gm_MB11) v(IBIAS) + (G_Rc + gds_M1 + gds_M2 + gds_MB11 + gm_M2 + s*(C_C2 + C_C4 + C_LOAD + Cbody_Rc_p + Cdb_M1 + Cdb_M2 + Cdb_MB11 + Cgb_M2 + Cgd_M1 + Cgd_MB11 + Cgs_M2)) v(VOUT) + (-Cdb_M2*s - gds_M2) v(va) + (-G_Rc) v(vc) + (-Cgd_M1*s + gm_M1) v(vg) + (-gm_M2 - s*(Cgb_M2 + Cgs_M2)) v(vset) + (-C_C2*s) v(vx) + (-C_C4*s) v(vy) + (-Cdb_M1*s - gds_M1 - gm_M1) v(VIN) = 0
va: (-Cgd_MB2*s + gm_MB2) v(IBIAS) + (-Cdb_M2*s - gds_M2 - gm_M2) v(VOUT) + (gds_M2 + gds_M3 + gds_MB2 + gm_M3 + gmb_M3 + s*(Cdb_M2 + Cdb_MB2 + Cgd_M2 + Cgd_MB2 + Cgs_M3 + Csb_M3)) v(va) + (-Cgs_M3*s - gm_M3) v(vcn) + (-gds_M3) v(vg) + (-Cgd_M2*s + gm_M2) v(vset) = 0
vb3: (gds_M23 + gds_M24 + gm_M24 + s*(Cdb_M23 + Cdb_M24 + Cgb_M24 + Cgb_MB3 + Cgd_M23 + Cgd_MB3 + Cgs_M24 + Cgs_MB3)) v(vb3) + (-Cgd_M23*s + gm_M23) v(vd2) + (-Cgd_MB3*s) v(vg) + (-Cdb_M23*s - gds_M23 - gm_M23) v(VIN) = 0
vbn: (gds_M13 + gds_MB10 + gm_MB10 + gmb_MB10 + s*(Cdb_M13 + Cgd_M13 + Cgs_MB10)) v(vbn) + (-gds_MB10) v(vbp) + (-Cgs_MB10*s - gm_MB10) v(vcn) + (-Cgd_M13*s + gm_M13) v(vx) = 0
vbp: (-gds_MB10 - gm_MB10 - gmb_MB10) v(vbn) + (gds_MB10 + gds_MB6 + gm_MB6 + s*(Cdb_MB10 + Cdb_MB6 + Cgb_MB6 + Cgb_MB7 + Cgd_MB10 + Cgd_MB7 + Cgs_MB6 + Cgs_MB7)) v(vbp) + (-Cgd_MB10*s + gm_MB10) v(vcn) + (-Cgd_MB7*s) v(vg) + (-gds_MB6 - gm_MB6 - s*(Cdb_MB6 + Cgb_MB6 + Cgb_MB7 + Cgs_MB6 + Cgs_MB7)) v(VIN) = 0
vc: (-G_Rc) v(VOUT) + (G_Rc + s*(C_Cc + Cbody_Rc_n)) v(vc) + (-C_Cc*s) v(vg) = 0
vcn: (-Cgs_M3*s) v(va) + (-Cgs_MB10*s) v(vbn) + (-Cgd_MB10*s) v(vbp) + (G_R2 + G_R3 + G_RB1 + gds_MB9 + gm_MB9 + s*(Cbody_R2_p + Cbody_R3_p + Cbody_RB1_n + Cdb_MB9 + Cgb_M3 + Cgb_MB10 + Cgb_MB9 + Cgd_M3 + Cgd_MB10 + Cgs_M3 + Cgs_MB10 + Cgs_MB9)) v(vcn) + (-Cgd_M3*s) v(vg) + (-G_R3) v(vxf) + (-G_R2) v(vy) = 0
vd2: (-Cgd_M23*s) v(vb3) + (gds_M22 + gds_M26 + gm_M22 + s*(Cdb_M22 + Cdb_M26 + Cgb_M22 + Cgb_M23 + Cgd_M23 + Cgd_M26 + Cgs_M22 + Cgs_M23)) v(vd2) + (-gds_M26 - gm_M26 - gmb_M26) v(vt) + (-Cgd_M26*s + gm_M26) v(vxf) + (-gds_M22 - gm_M22 - s*(Cdb_M22 + Cgb_M22 + Cgb_M23 + Cgs_M22 + Cgs_M23)) v(VIN) = 0
vd5: (gds_M25 + gds_M27 + gm_M25 + s*(Cdb_M25 + Cdb_M27 + Cgb_M25 + Cgd_M27 + Cgs_M25)) v(vd5) + (-gds_M27 - gm_M27 - gmb_M27) v(vt) + (-Cgd_M27*s + gm_M27) v(vy) + (-gds_M25 - gm_M25 - s*(Cdb_M25 + Cgb_M25 + Cgs_M25)) v(VIN) = 0
vg: (-Cgd_M1*s) v(VOUT) + (-gds_M3 - gm_M3 - gmb_M3) v(va) + (-Cgd_MB3*s + gm_MB3) v(vb3) + (-Cgd_MB7*s + gm_MB7) v(vbp) + (-C_Cc*s) v(vc) + (-Cgd_M3*s + gm_M3) v(vcn) + (gds_M3 + gds_MB3 + gds_MB7 + s*(C_Cc + Cdb_M3 + Cdb_MB3 + Cdb_MB7 + Cgb_M1 + Cgd_M1 + Cgd_M3 + Cgd_MB3 + Cgd_MB7 + Cgs_M1)) v(vg) + (-gds_MB7 - gm_MB7 - s*(Cdb_MB7 + Cgb_M1 + Cgs_M1)) v(VIN) = 0
vset: (-Cgd_MB5*s + gm_MB5) v(IBIAS) + (-s*(Cgb_M2 + Cgs_M2)) v(VOUT) + (-Cgd_M2*s) v(va) + (gds_MB5 + gds_MR + gm_MR + s*(Cdb_MB5 + Cdb_MR + Cgb_M2 + Cgb_MR + Cgd_M2 + Cgd_MB5 + Cgs_M2 + Cgs_MR)) v(vset) = 0
vt: (-Cgd_M21*s + gm_M21) v(IBIAS) + (-gds_M26) v(vd2) + (-gds_M27) v(vd5) + (gds_M21 + gds_M26 + gds_M27 + gm_M26 + gm_M27 + gmb_M26 + gmb_M27 + s*(Cdb_M21 + Cgd_M21 + Cgs_M26 + Cgs_M27 + Csb_M26 + Csb_M27)) v(vt) + (-Cgs_M26*s - gm_M26) v(vxf) + (-Cgs_M27*s - gm_M27) v(vy) = 0
vx: (-G_R1) v(IBIAS) + (-C_C2*s) v(VOUT) + (-Cgd_M13*s) v(vbn) + (G_R1 + s*(C_C1 + C_C2 + Cbody_R1_n + Cgb_M13 + Cgd_M13 + Cgs_M13)) v(vx) + (-C_C1*s) v(VIN) = 0
vxf: (-G_R3) v(vcn) + (-Cgd_M26*s) v(vd2) + (-Cgs_M26*s) v(vt) + (G_R3 + s*(C_C5 + Cbody_R3_n + Cgb_M26 + Cgd_M26 + Cgs_M26)) v(vxf) = 0
vy: (-C_C4*s) v(VOUT) + (-G_R2) v(vcn) + (-Cgd_M27*s) v(vd5) + (-Cgs_M27*s) v(vt) + (G_R2 + s*(C_C3 + C_C4 + Cbody_R2_n + Cgb_M27 + Cgd_M27 + Cgs_M27)) v(vy) + (-C_C3*s) v(VIN) = 0
```

Three transfer functions are solved.

| transfer | how it is solved |
|---|---|
| loop gain | Tian's probe between VOUT and VSNS, a voltage run and a current run combined as the loop testbench combines them; the Miller loop stays closed |
| inner loop gain | the same probe between VOUT and the VOUT end of Rc, with VSNS held at AC ground, so that the regulation loop is open |
| supply gain | VOUT over VIN with VSNS on VOUT, as the psrr testbench measures it |

The responses are solved numerically at the testbench's frequencies, and A0, UGF and phase margin are taken by the measurement code of the loop testbench. The loop gain is also solved as a ratio of polynomials in s by Cramer's rule with exact rational coefficients, and its poles and zeros are the roots of those polynomials. A pole and a zero closer than 10 % of the pole's magnitude are dropped as a doublet, and p1, p2 and p3 are the remaining poles by rising magnitude. A zero is named after the capacitance that sets it: z2 is the zero whose magnitude falls as 1/Cc when Cc is raised by 1 %, and z1 the one that falls as 1/Cgd of M1, each within 0.5 of that sensitivity. The inner loop's margin is the distance of its phase from -180 deg at each crossing of 1, the smallest taken.

## Predictions against simulation

The simulated p2 and z2 are read from a rational fit (vector fitting, at most 12 poles) of the loop gain that each loop run wrote. The simulated p2 is the fitted pole nearest to the model's p2, and the simulated z2 the fitted zero nearest to the model's z2. The roots are paired by nearness rather than picked again by the doublet rule, because the rule is knife-edged where a pole pair and a zero pair lie about 10 % apart. In the static cell, at tt, 0.1 mA and 100 pF, a complex pole pair at 2.9 MHz and a complex zero pair at 3.1 MHz were 9.6 % apart in the model and 10.1 % apart in the fit, so the rule dropped them in one and kept them in the other, although the two sets of roots lay within 3 % of each other. The tolerances are 10 deg on phase margin, 3 dB on A0 and PSRR at 10 kHz, and 30 % on UGF, p2 and z2.

| corner | ILOAD (mA) | CLOAD (pF) | A0 (dB) | UGF | PM (deg) | p2 | z2 | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 69.48 / 69.48 | 2.23 MHz / 2.24 MHz | 103.6 / 103.7 | 2.3 MHz / 2.34 MHz | 328 MHz / 326 MHz | 54.48 / 54.47 | 9.99 / 9.96 |
| tt | 0.1 | 100 | 69.48 / 69.48 | 2.18 MHz / 2.19 MHz | 65.97 / 65.62 | 1.9 MHz / 1.91 MHz | 328 MHz / 485 MHz (miss) | 54.48 / 54.47 | 9.18 / 9.15 |
| tt | 1 | 0 | 76.64 / 76.63 | 2.39 MHz / 2.4 MHz | 107.6 / 107.8 | 2.36 MHz / 2.41 MHz | 36 MHz / 34.6 MHz | 54.38 / 54.36 | 10.2 / 10.1 |
| tt | 1 | 100 | 76.64 / 76.63 | 2.47 MHz / 2.49 MHz | 100.7 / 100.7 | 2.36 MHz / 2.4 MHz | 36 MHz / 30.7 MHz | 54.38 / 54.36 | 10.1 / 10 |
| tt | 10 | 0 | 77.14 / 77.1 | 2.36 MHz / 2.37 MHz | 108.4 / 108.6 | 2.36 MHz / 2.41 MHz | 32.4 MHz / 31 MHz | 54.29 / 54.27 | 10.1 / 10.1 |
| tt | 10 | 100 | 77.14 / 77.1 | 2.38 MHz / 2.39 MHz | 107.2 / 107.3 | 2.36 MHz / 2.41 MHz | 32.4 MHz / 31 MHz | 54.29 / 54.27 | 10.1 / 10 |
| ss_hot | 0.1 | 0 | 67.28 / 67.33 | 1.57 MHz / 1.6 MHz | 106.8 / 106.6 | 1.93 MHz / 1.98 MHz | 485 MHz / 898 MHz (miss) | 53.47 / 53.54 | 7.65 / 7.7 |
| ss_hot | 0.1 | 100 | 67.28 / 67.33 | 1.62 MHz / 1.65 MHz | 72.67 / 71.85 | 1.59 MHz / 1.6 MHz | 485 MHz / 379 MHz | 53.47 / 53.54 | 6.45 / 6.5 |
| ss_hot | 1 | 0 | 75.81 / 75.88 | 1.66 MHz / 1.7 MHz | 110.7 / 110.6 | 1.98 MHz / 2.02 MHz | none / none (miss) | 53.33 / 53.41 | 7.84 / 7.89 |
| ss_hot | 1 | 100 | 75.81 / 75.88 | 1.73 MHz / 1.77 MHz | 104.8 / 104.5 | 1.98 MHz / 2.02 MHz | none / none (miss) | 53.33 / 53.41 | 7.68 / 7.72 |
| ss_hot | 10 | 0 | 75.45 / 75.49 | 1.62 MHz / 1.65 MHz | 111.5 / 111.4 | 1.97 MHz / 2.02 MHz | 25.7 MHz / 24.9 MHz | 53.27 / 53.35 | 7.73 / 7.77 |
| ss_hot | 10 | 100 | 75.45 / 75.49 | 1.63 MHz / 1.67 MHz | 110.6 / 110.4 | 1.98 MHz / 2.02 MHz | 25.7 MHz / 24.8 MHz | 53.27 / 53.35 | 7.7 / 7.74 |
| ss_cold | 0.1 | 0 | 72.11 / 72.2 | 2.41 MHz / 2.49 MHz | 106 / 105.7 | 2.38 MHz / 2.44 MHz | 62.2 MHz / 59.8 MHz | 48.79 / 48.93 | 9.87 / 9.96 |
| ss_cold | 0.1 | 100 | 72.11 / 72.2 | 2.44 MHz / 2.5 MHz | 71.14 / 69.95 | 2.06 MHz / 2.08 MHz | 62.2 MHz / 49.5 MHz | 48.79 / 48.93 | 9.29 / 9.39 |
| ss_cold | 1 | 0 | 79.62 / 79.75 | 2.57 MHz / 2.65 MHz | 109.8 / 109.6 | 2.45 MHz / 2.51 MHz | 26.8 MHz / 26.6 MHz | 48.7 / 48.84 | 10 / 10.1 |
| ss_cold | 1 | 100 | 79.62 / 79.75 | 2.65 MHz / 2.74 MHz | 103.7 / 103.2 | 2.45 MHz / 2.51 MHz | 26.8 MHz / 27.7 MHz | 48.7 / 48.84 | 9.94 / 10 |
| ss_cold | 10 | 0 | 78.25 / 78.35 | 2.53 MHz / 2.61 MHz | 110.5 / 110.4 | 2.44 MHz / 2.5 MHz | 25.1 MHz / 24.7 MHz | 48.64 / 48.78 | 9.94 / 10 |
| ss_cold | 10 | 100 | 78.25 / 78.35 | 2.55 MHz / 2.63 MHz | 109.4 / 109.1 | 2.45 MHz / 2.5 MHz | 25.1 MHz / 24.6 MHz | 48.64 / 48.78 | 9.92 / 10 |
| ff_cold | 0.1 | 0 | 69.59 / 69.47 | 3.09 MHz / 3.04 MHz | 99.27 / 99.96 | 2.68 MHz / 2.72 MHz | none / none (miss) | 56.64 / 56.46 | 12.6 / 12.4 |
| ff_cold | 0.1 | 100 | 69.59 / 69.47 | 2.88 MHz / 2.85 MHz | 61.54 / 61.9 | 2.29 MHz / 2.31 MHz | none / none (miss) | 56.64 / 56.46 | 12 / 11.9 |
| ff_cold | 1 | 0 | 74.84 / 74.66 | 3.3 MHz / 3.24 MHz | 103 / 103.7 | 2.75 MHz / 2.8 MHz | 47.3 MHz / 37.4 MHz | 56.59 / 56.41 | 12.7 / 12.5 |
| ff_cold | 1 | 100 | 74.84 / 74.66 | 3.38 MHz / 3.32 MHz | 95.51 / 96.17 | 2.74 MHz / 2.81 MHz | 47.3 MHz / 467 MHz (miss) | 56.59 / 56.41 | 12.6 / 12.5 |
| ff_cold | 10 | 0 | 75.52 / 75.31 | 3.29 MHz / 3.23 MHz | 103.7 / 104.4 | 2.75 MHz / 2.8 MHz | 43 MHz / 37.7 MHz | 56.49 / 56.31 | 12.6 / 12.5 |
| ff_cold | 10 | 100 | 75.52 / 75.31 | 3.31 MHz / 3.25 MHz | 102.2 / 102.9 | 2.75 MHz / 2.8 MHz | 43 MHz / 37.4 MHz | 56.49 / 56.31 | 12.6 / 12.5 |
| ff_hot | 0.1 | 0 | 62.68 / 62.58 | 2.01 MHz / 1.98 MHz | 100.4 / 100.9 | 2.21 MHz / 2.27 MHz | 95.5 MHz / 76.6 MHz | 56.11 / 55.85 | 9.89 / 9.78 |
| ff_hot | 0.1 | 100 | 62.68 / 62.58 | 1.89 MHz / 1.88 MHz | 62.95 / 63.31 | 1.77 MHz / 1.78 MHz | 95.5 MHz / 76.6 MHz | 56.11 / 55.85 | 8.79 / 8.66 |
| ff_hot | 1 | 0 | 70.69 / 70.57 | 2.15 MHz / 2.11 MHz | 104.4 / 104.9 | 2.27 MHz / 2.31 MHz | 52.7 MHz / 58.9 MHz | 56.56 / 56.39 | 10 / 9.93 |
| ff_hot | 1 | 100 | 70.69 / 70.57 | 2.22 MHz / 2.19 MHz | 96.93 / 97.48 | 2.26 MHz / 2.31 MHz | 52.7 MHz / 58.1 MHz | 56.56 / 56.39 | 9.89 / 9.78 |
| ff_hot | 10 | 0 | 72.84 / 72.71 | 2.13 MHz / 2.1 MHz | 105.2 / 105.7 | 2.27 MHz / 2.33 MHz | 44.2 MHz / 40.6 MHz | 56.51 / 56.36 | 9.99 / 9.87 |
| ff_hot | 10 | 100 | 72.84 / 72.71 | 2.15 MHz / 2.11 MHz | 104 / 104.5 | 2.27 MHz / 2.31 MHz | 44.2 MHz / 46.3 MHz | 56.51 / 56.36 | 9.96 / 9.85 |

Each cell gives the model's figure, then the simulated one. The worst error of each kind is listed below.

| figure | tolerance | worst error | where |
|---|---|---|---|
| pm_deg | 10 | +1.19 | ss_cold 0.1 mA 100 pF |
| a0_db | 3 | +0.21 | ff_cold 10 mA 0 pF |
| psrr_10k_db | 3 | +0.25 | ff_hot 0.1 mA 0 pF |
| ugf_hz | 0.3 (relative) | -3.2% | ss_cold 1 mA 100 pF |
| p2_hz | 0.3 (relative) | -2.8% | ss_hot 0.1 mA 0 pF |
| z2_hz | 0.3 (relative) | -89.9% | ff_cold 1 mA 100 pF |

The largest z2 error, at ff_cold 1 mA 100 pF, is that of a zero 14 times above the UGF, where it has no weight in the phase margin. Out there several zeros and poles of both the model and the fit lie within a factor of two of each other, so pairing by nearness is loose, and a miss of z2 there says more about the pairing than about the circuit. Above 100 MHz the model's loop gain also falls below the simulated one at 0.1 mA with 100 pF (by 10 dB at 300 MHz at tt, in the static cell as well), so a zero out there is not resolved by either.

The model has no parasitics of the layout, so its figures stand for the schematic netlist. The tables describe each finger as extraction writes it, while the schematic netlist writes a device as one instance of nf fingers, so small differences of bias between the two are expected.

## Poles, zeros and the inner loop

| corner | ILOAD (mA) | CLOAD (pF) | p1 | p2 | p3 | z1 | z2 | poles 10 times apart | inner PM (deg) | inner UGF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 324 Hz | 2.3 MHz | 49.4 MHz | 592 MHz | 328 MHz | yes | 83 | 167 MHz |
| tt | 0.1 | 100 | 324 Hz | 1.9 MHz | 2.96 MHz | 592 MHz | 328 MHz | no | 85.2 | 3.4 MHz |
| tt | 1 | 0 | 146 Hz | 2.36 MHz | 46.4 MHz | none | 36 MHz | yes | 63.5 | 688 MHz |
| tt | 1 | 100 | 146 Hz | 2.36 MHz | 25.9 MHz | none | 36 MHz | yes | 88.6 | 21.3 MHz |
| tt | 10 | 0 | 137 Hz | 2.36 MHz | 46.2 MHz | none | 32.4 MHz | yes | 70.7 | 1.35 GHz |
| tt | 10 | 100 | 137 Hz | 2.36 MHz | 46.2 MHz | none | 32.4 MHz | yes | 70.6 | 103 MHz |
| ss_hot | 0.1 | 0 | 314 Hz | 1.93 MHz | 44.1 MHz | 357 MHz (right) | 485 MHz | yes | 82.1 | 140 MHz |
| ss_hot | 0.1 | 100 | 313 Hz | 1.59 MHz | 4.32 MHz | 357 MHz (right) | 485 MHz | no | 85 | 2.86 MHz |
| ss_hot | 1 | 0 | 120 Hz | 1.98 MHz | 41.5 MHz | none | none | yes | 61.5 | 563 MHz |
| ss_hot | 1 | 100 | 120 Hz | 1.98 MHz | 20.2 MHz | none | none | yes | 88.5 | 17.1 MHz |
| ss_hot | 10 | 0 | 124 Hz | 1.97 MHz | 41.2 MHz | none | 25.7 MHz | yes | 70.6 | 1.09 GHz |
| ss_hot | 10 | 100 | 124 Hz | 1.98 MHz | 41.2 MHz | none | 25.7 MHz | yes | 72 | 86.9 MHz |
| ss_cold | 0.1 | 0 | 211 Hz | 2.38 MHz | 13.3 MHz | none | 62.2 MHz | no | 77.7 | 193 MHz |
| ss_cold | 0.1 | 100 | 211 Hz | 2.06 MHz | 5.94 MHz | none | 62.2 MHz | no | 84.6 | 4.24 MHz |
| ss_cold | 1 | 0 | 90.8 Hz | 2.45 MHz | 13.2 MHz | none | 26.8 MHz | no | 58.5 | 703 MHz |
| ss_cold | 1 | 100 | 90.8 Hz | 2.45 MHz | 13.3 MHz | none | 26.8 MHz | no | 85.4 | 26.5 MHz |
| ss_cold | 10 | 0 | 105 Hz | 2.44 MHz | 13.2 MHz | none | 25.1 MHz | no | 70.9 | 1.22 GHz |
| ss_cold | 10 | 100 | 105 Hz | 2.45 MHz | 13.2 MHz | none | 25.1 MHz | no | 65.5 | 109 MHz |
| ff_cold | 0.1 | 0 | 446 Hz | 2.68 MHz | 3.44 MHz | none | none | no | 85.3 | 206 MHz |
| ff_cold | 0.1 | 100 | 445 Hz | 2.29 MHz | 3.41 MHz | none | none | no | 87.1 | 4.19 MHz |
| ff_cold | 1 | 0 | 250 Hz | 2.75 MHz | 3.43 MHz | none | 47.3 MHz | no | 68.9 | 824 MHz |
| ff_cold | 1 | 100 | 250 Hz | 2.74 MHz | 3.42 MHz | none | 47.3 MHz | no | 90 | 26.1 MHz |
| ff_cold | 10 | 0 | 231 Hz | 2.75 MHz | 3.43 MHz | none | 43 MHz | no | 76.3 | 1.54 GHz |
| ff_cold | 10 | 100 | 231 Hz | 2.75 MHz | 3.42 MHz | none | 43 MHz | no | 72.2 | 120 MHz |
| ff_hot | 0.1 | 0 | 808 Hz | 2.21 MHz | 45.2 MHz | none | 95.5 MHz (right) | yes | 88.5 | 144 MHz |
| ff_hot | 0.1 | 100 | 807 Hz | 1.77 MHz | 4.4 MHz | none | 95.5 MHz (right) | no | 88.3 | 2.77 MHz |
| ff_hot | 1 | 0 | 332 Hz | 2.27 MHz | 42.3 MHz | none | 52.7 MHz | yes | 71.1 | 652 MHz |
| ff_hot | 1 | 100 | 332 Hz | 2.26 MHz | 19.8 MHz | none | 52.7 MHz | no | 92 | 16.6 MHz |
| ff_hot | 10 | 0 | 258 Hz | 2.27 MHz | 242 MHz | none | 44.2 MHz | yes | 73.8 | 1.44 GHz |
| ff_hot | 10 | 100 | 258 Hz | 2.27 MHz | 176 MHz | none | 44.2 MHz | yes | 78 | 93.2 MHz |

A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc and Cc moves far out (between 62.2 MHz and 485 MHz where it is named) and at some corners into the right half plane, where it meets the feedforward zero of Cgd1. The inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least 59 deg of margin over every load, CLOAD and corner.

## Dynamic biasing

The dynamic biasing of Fig. 2 of "Internally compensated LDO regulator based on the Cascoded FVF" replaces the fixed sink of the pfet mirror and the gate bias of MB3. M13, whose gate `vx` is held at the voltage of IBIAS through R1, sinks the current that the diode MB6 mirrors into `vg` through MB7. C1 and C2 couple `vx` from VIN and VOUT. The differential pair M26 and M27 compares `vy`, which R2 holds at `vcn` and C3 and C4 couple from VIN and VOUT, with `vxf`, the same voltage filtered by R3 and C5. M23 mirrors the load M22 of the reference side into the diode M24, whose gate `vb3` drives MB3. `vcn` itself is now fed from VREF through RB1, which carries the current of MB9, so `vcn` sits 312 mV below VREF at tt.

The kit's values at tt are listed below, with the body capacitance of each resistor, which the model splits between the resistor's two ends.

| device | value | body capacitance |
|---|---|---|
| C1 | 39.6 fF | - |
| C2 | 39.6 fF | - |
| C3 | 117 fF | - |
| C4 | 117 fF | - |
| C5 | 2530 fF | - |
| R1 | 1289 kohm | 5.78 fF |
| R2 | 1289 kohm | 5.78 fF |
| R3 | 5156 kohm | 23.1 fF |
| RB1 | 496.9 kohm | 2.3 fF |

### Poles and zeros

Section 3 of the paper leaves the RC coupling and the differential amplifier out of its analysis, because their poles lie at a very high frequency. The table below lists the poles and zeros of the loop gain that each new device sets at tt. A device's capacitance (every pin capacitance of a transistor) or resistance is raised by 1 %, and a root is listed where its magnitude moves by at least half as much. The figure in parentheses is that sensitivity, d ln|s| / d ln x, and a root within 10 % of one of the other kind is marked with its distance. A device that sets no root is left out.

| device | 0.1 mA, 0 pF | 0.1 mA, 100 pF | 1 mA, 100 pF | 10 mA, 100 pF |
|---|---|---|---|---|
| UGF | 2.23 MHz | 2.18 MHz | 2.47 MHz | 2.38 MHz |
| C1 | zero 2.36 GHz (+0.52) (right) | zero 2.36 GHz (+0.52) (right) | none | none |
| C2 | zero 2.36 GHz (-1.66) (right) | zero 2.36 GHz (-1.66) (right) | pole 146 Hz (-0.51) | pole 137 Hz (-0.52) |
| C5 | pole 11.6 kHz (-0.99), 0.85 % from a zero; zero 11.7 kHz (-0.99), 0.84 % from a pole | pole 11.6 kHz (-0.99), 0.85 % from a zero; zero 11.7 kHz (-0.99), 0.84 % from a pole | pole 11.6 kHz (-0.99), 0.85 % from a zero; zero 11.7 kHz (-0.99), 0.85 % from a pole | pole 11.6 kHz (-0.99), 0.84 % from a zero; zero 11.7 kHz (-0.99), 0.83 % from a pole |
| R1 | zero 692 kHz (-0.96); zero 3.26 MHz (-0.98), 8.3 % from a pole; zero 3.27 MHz (+0.93), 8.5 % from a pole | zero 692 kHz (-0.96); zero 3.26 MHz (-0.98), 9.3 % from a pole; zero 3.27 MHz (+0.93), 9.5 % from a pole | pole 146 Hz (-0.51); zero 692 kHz (-0.96) | pole 137 Hz (-0.52); zero 692 kHz (-0.96) |
| R2 | zero 443 kHz (-0.87), 2.8 % from a pole; pole 455 kHz (-0.80), 2.7 % from a zero | zero 443 kHz (-0.87), 2.8 % from a pole; pole 456 kHz (-0.80), 2.8 % from a zero | zero 443 kHz (-0.87), 2.7 % from a pole; pole 455 kHz (-0.80), 2.7 % from a zero | zero 443 kHz (-0.87), 2.7 % from a pole; pole 455 kHz (-0.80), 2.6 % from a zero |
| R3 | pole 11.6 kHz (-0.97), 0.85 % from a zero; zero 11.7 kHz (-0.97), 0.84 % from a pole | pole 11.6 kHz (-0.97), 0.85 % from a zero; zero 11.7 kHz (-0.97), 0.84 % from a pole | pole 11.6 kHz (-0.97), 0.85 % from a zero; zero 11.7 kHz (-0.97), 0.85 % from a pole | pole 11.6 kHz (-0.97), 0.84 % from a zero; zero 11.7 kHz (-0.97), 0.83 % from a pole |
| M13 | zero 692 kHz (-0.51); zero 3.26 MHz (-0.59), 8.3 % from a pole; zero 3.27 MHz (+0.58), 8.5 % from a pole; zero 2.36 GHz (+1.49) (right) | zero 692 kHz (-0.51); zero 3.26 MHz (-0.59), 9.3 % from a pole; zero 3.27 MHz (+0.58), 9.5 % from a pole; zero 2.36 GHz (+1.49) (right) | zero 692 kHz (-0.51) | zero 692 kHz (-0.51) |
| M25 | zero 32 MHz (-0.97), 0.0015 % from a pole; pole 32 MHz (-0.97), 0.0015 % from a zero | zero 32 MHz (-0.97), 0.00076 % from a pole; pole 32 MHz (-0.97), 0.00076 % from a zero | zero 32 MHz (-0.97), 0.00031 % from a pole; pole 32 MHz (-0.97), 0.00031 % from a zero | pole 32 MHz (-0.97), 0.00035 % from a zero; zero 32 MHz (-0.97), 0.00035 % from a pole |

The coupling network puts its roots below the UGF, not above it, because its resistors are megohms. At 0.1 mA with 100 pF (UGF 2.18 MHz), R3 with C5 sets a pole at 11.6 kHz, 0.85 % from a zero, R2 with the capacitance at `vy` (C3, C4 and the gate of M27) sets a pole at 456 kHz, 2.8 % from a zero, and R1 with the capacitance at `vx` (C1, C2 and the gate of M13) sets a zero at 692 kHz with no pole within 10 %. A pole with a zero a few per cent away leaves the loop gain almost as it was. The zero of R1 stands alone and lifts the phase about the UGF, which is why the phase margin exceeds 90 deg without CLOAD. The devices of the differential amplifier set roots at 13 times the UGF or higher, so for the differential amplifier the paper's assumption holds.

### The dominant pole and p2

The coupling also moves the two lowest poles that the doublet rule keeps. The table gives p1 and p2 with and without C1 to C4, and the sensitivity of p2 to the capacitances of each device about the mirror path that feeds `vg` (every pin capacitance of a transistor, or Cc).

| case | p1, with and without C1 to C4 | p2, with and without C1 to C4 | p2 against MB6 | p2 against MB7 | p2 against MB10 | p2 against M13 | p2 against Cc | p2 against M2 |
|---|---|---|---|---|---|---|---|---|
| 0.1 mA, 0 pF | 324 Hz / 721 Hz | 2.3 MHz / 2.74 MHz | -0.05 | -0.37 | -0.00 | -0.26 | -0.28 | +0.00 |
| 0.1 mA, 100 pF | 324 Hz / 720 Hz | 1.9 MHz / 2.35 MHz | -0.03 | -0.23 | -0.00 | -0.21 | -0.18 | +0.00 |
| 1 mA, 100 pF | 146 Hz / 339 Hz | 2.36 MHz / 2.74 MHz | -0.06 | -0.39 | -0.00 | -0.25 | -0.28 | +0.00 |
| 10 mA, 100 pF | 137 Hz / 318 Hz | 2.36 MHz / 2.76 MHz | -0.06 | -0.39 | -0.00 | -0.26 | -0.29 | +0.00 |

In the static cell p2 was the output pole, near 46 MHz at tt without CLOAD, and the poles of the mirror nodes `vbn` and `vbp` (a few MHz) had zeros beside them, because little signal entered the mirror. Now M13 drives `vbn` from `vx`, MB10 takes its gate from `vcn`, and C2 closes a fast path from VOUT into the mirror, so the mirror's poles stay in the loop gain. The p2 above is such a pole pair near the UGF, which no single device sets (no sensitivity exceeds 0.39), and the output pole is now p3.

C2 and R1 also lower p1. Below the corner of R1 with the capacitance at `vx`, the path from VOUT through C2, M13 and the mirror into `vg` acts as a second Miller capacitance of C2·R1·gm13 times the mirror ratio of MB7 to MB6, 13.6 pF at tt against 10.5 pF of Cc. Above that corner it fades, so the UGF stays where it was and the zero of R1 adds phase.

### Phase margin and supply rejection

The model is solved with the coupling capacitors left out in turn. C1 and C3 couple VIN into `vx` and `vy`, and C2 and C4 couple VOUT, which closes fast inner paths from VOUT to `vg` through M13, MB10 and MB7 and through the differential pair, M23, M24 and MB3. The cell without C1 to C4 is also simulated, on a copy of the schematic netlist with XC1 to XC4 removed. Each cell gives the model's figure, then the simulated one, at tt.

| ILOAD (mA) | CLOAD (pF) | PM (deg) | PM without C1 to C4 | PM without C1 and C3 | PM without C2 and C4 | UGF, with and without C1 to C4 |
|---|---|---|---|---|---|---|
| 0.1 | 0 | 103.6 / 103.7 | 86.1 / 86.06 | 110.8 | 85.86 | 2.23 MHz / 2.16 MHz |
| 0.1 | 100 | 65.97 / 65.62 | 57.68 / 57.64 | 70.75 | 57.49 | 2.18 MHz / 1.89 MHz |
| 1 | 0 | 107.6 / 107.8 | 89.96 / 89.91 | 114.5 | 89.72 | 2.39 MHz / 2.33 MHz |
| 1 | 100 | 100.7 / 100.7 | 84.27 / 84.22 | 107.9 | 84.05 | 2.47 MHz / 2.32 MHz |
| 10 | 0 | 108.4 / 108.6 | 90.48 / 90.43 | 115.3 | 90.24 | 2.36 MHz / 2.32 MHz |
| 10 | 100 | 107.2 / 107.3 | 89.43 / 89.36 | 114.2 | 89.19 | 2.38 MHz / 2.32 MHz |

| ILOAD (mA) | CLOAD (pF) | 10 kHz (dB) | 10 kHz without C1 to C4 | 10 kHz without C1 and C3 | 10 kHz without C2 and C4 | 1 MHz (dB) | 1 MHz without C1 to C4 | 1 MHz without C1 and C3 | 1 MHz without C2 and C4 |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 0 | 54.48 / 54.47 | 46.98 / 46.97 | 46.98 | 54.41 | 9.992 / 9.957 | 8.146 / 8.129 | 10.69 | 8.203 |
| 0.1 | 100 | 54.48 / 54.47 | 46.98 / 46.97 | 46.98 | 54.41 | 9.184 / 9.148 | 7.113 / 7.094 | 9.932 | 7.166 |
| 1 | 0 | 54.38 / 54.36 | 46.96 / 46.94 | 46.96 | 54.31 | 10.16 / 10.13 | 8.14 / 8.124 | 10.69 | 8.398 |
| 1 | 100 | 54.38 / 54.36 | 46.96 / 46.94 | 46.96 | 54.31 | 10.06 / 10.02 | 8.005 / 7.988 | 10.59 | 8.262 |
| 10 | 0 | 54.29 / 54.27 | 46.81 / 46.79 | 46.81 | 54.21 | 10.1 / 10.07 | 8.032 / 8.014 | 10.59 | 8.344 |
| 10 | 100 | 54.29 / 54.27 | 46.81 / 46.79 | 46.81 | 54.21 | 10.08 / 10.05 | 8.007 / 7.989 | 10.57 | 8.319 |

In the model the coupling capacitors raise the phase margin by +8.3 to +17.9 deg and PSRR at 10 kHz by +7.4 to +7.5 dB over the six cases. The phase comes from C2 and C4 (+8.5 to +18.2 deg), the rejection from C1 and C3 (+7.4 to +7.5 dB at 10 kHz), and each pair alone does little for the other figure.

The simulated figures with every coupling capacitor come from the loop and psrr runs listed at the top. Those without C1 to C4 come from `benches/loop.sp` and `benches/psrr.sp`, run by the script through `icecap.spice` on the copy of the netlist in `build/model-report/uncoupled`, at commit 55751c9.

## Expressions of the paper

Expressions 5 to 8 of "Internally compensated LDO regulator based on the Cascoded FVF" (section 3) are evaluated as printed with the same operating points, with R_B1, R_B2 and R_B3 taken as the output resistances of MB2, MB7 and MB3. Expression 3 is evaluated with the model's UGF, p2 and z2, and expression 4 with the model's A0, z1, z2 and p2 at the model's UGF, where a loop gain is 1. The expressions are compared with the model where its poles are at least 10 times apart, and they must agree within 20 % there.

| corner | ILOAD (mA) | CLOAD (pF) | apart | z1 (5) | z2 (6) | p1 (7) | p2 (8) | PM (3) (deg) | gain of (4) at UGF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | yes | 3.77 GHz / 592 MHz (+536%) | 31.7 MHz / 328 MHz (-90%) | 1.89e-05 Hz / 324 Hz (-100%) | 25.9 MHz / 2.3 MHz (+1028%) | 46.2 / 104 | 2.14e+03 |
| tt | 0.1 | 100 | no | 3.77 GHz / 592 MHz (+536%) | 31.7 MHz / 328 MHz (-90%) | 1.89e-05 Hz / 324 Hz (-100%) | 416 kHz / 1.9 MHz (-78%) | 41.5 / 66 | 1.96e+03 |
| tt | 1 | 0 | yes | 31 GHz / none | 31.7 MHz / 36 MHz (-12%) | 0.000141 Hz / 146 Hz (-100%) | 82.4 MHz / 2.36 MHz (+3392%) | 48.5 / 108 | 4.79e+03 |
| tt | 1 | 100 | yes | 31 GHz / none | 31.7 MHz / 36 MHz (-12%) | 0.000141 Hz / 146 Hz (-100%) | 1.5 MHz / 2.36 MHz (-36%) | 47.6 / 101 | 4.7e+03 |
| tt | 10 | 0 | yes | 187 GHz / none | 31.7 MHz / 32.4 MHz (-2%) | 0.00101 Hz / 137 Hz (-100%) | 407 MHz / 2.36 MHz (+17120%) | 49.2 / 108 | 5.1e+03 |
| tt | 10 | 100 | yes | 187 GHz / none | 31.7 MHz / 32.4 MHz (-2%) | 0.00101 Hz / 137 Hz (-100%) | 8.24 MHz / 2.36 MHz (+249%) | 49 / 107 | 5.08e+03 |
| ss_hot | 0.1 | 0 | yes | 2.98 GHz / 357 MHz (+734%) | 25.1 MHz / 485 MHz (-95%) | 8.63e-06 Hz / 314 Hz (-100%) | 19.8 MHz / 1.93 MHz (+925%) | 51.1 / 107 | 1.8e+03 |
| ss_hot | 1 | 0 | yes | 21.8 GHz / none | 25.1 MHz / none | 6.37e-05 Hz / 120 Hz (-100%) | 57.3 MHz / 1.98 MHz (+2797%) | none / 111 | none |
| ss_hot | 1 | 100 | yes | 21.8 GHz / none | 25.1 MHz / none | 6.37e-05 Hz / 120 Hz (-100%) | 1.03 MHz / 1.98 MHz (-48%) | none / 105 | none |
| ss_hot | 10 | 0 | yes | 124 GHz / none | 25.1 MHz / 25.7 MHz (-2%) | 0.00065 Hz / 124 Hz (-100%) | 340 MHz / 1.97 MHz (+17140%) | 54.3 / 111 | 4.59e+03 |
| ss_hot | 10 | 100 | yes | 124 GHz / none | 25.1 MHz / 25.7 MHz (-2%) | 0.00065 Hz / 124 Hz (-100%) | 6.92 MHz / 1.98 MHz (+250%) | 54.1 / 111 | 4.58e+03 |
| ff_hot | 0.1 | 0 | yes | 3.38 GHz / none | 42.8 MHz / 95.5 MHz (-55%) | 1.73e-05 Hz / 808 Hz (-100%) | 26.4 MHz / 2.21 MHz (+1092%) | 49 / 100 | 1.01e+03 |
| ff_hot | 1 | 0 | yes | 29.6 GHz / none | 42.8 MHz / 52.7 MHz (-19%) | 0.000127 Hz / 332 Hz (-100%) | 97.5 MHz / 2.27 MHz (+4203%) | 48.9 / 104 | 2.49e+03 |
| ff_hot | 10 | 0 | yes | 224 GHz / none | 42.8 MHz / 44.2 MHz (-3%) | 0.000869 Hz / 258 Hz (-100%) | 504 MHz / 2.27 MHz (+22095%) | 49.6 / 105 | 3.2e+03 |
| ff_hot | 10 | 100 | yes | 224 GHz / none | 42.8 MHz / 44.2 MHz (-3%) | 0.000869 Hz / 258 Hz (-100%) | 9.83 MHz / 2.27 MHz (+332%) | 49.4 / 104 | 3.19e+03 |

Each cell gives the expression, then the model, at tt and at every other corner, load and CLOAD where the poles are 10 times apart (tt 0.1 mA 0 pF, tt 1 mA 0 pF, tt 1 mA 100 pF, tt 10 mA 0 pF, tt 10 mA 100 pF, ss_hot 0.1 mA 0 pF, ss_hot 1 mA 0 pF, ss_hot 1 mA 100 pF, ss_hot 10 mA 0 pF, ss_hot 10 mA 100 pF, ff_hot 0.1 mA 0 pF, ff_hot 1 mA 0 pF, ff_hot 10 mA 0 pF, ff_hot 10 mA 100 pF). Where they are, expressions 5, 7 and 8 miss the model by far more than 20 %, and so does expression 6 at 0.1 mA, so the tool uses the model throughout. The causes are these.

- Expression 5 takes gm1/Cgd1 alone. In this cell the zero of Cgd1 meets the zero of Rc and Cc, and the two share their sensitivity to both capacitances.
- Expression 6 leaves out the 1/gm1 that the output node puts in series with Rc. With Rc = 1/gm1 at the minimum load (expression 2) the two cancel, which pushes the zero out by an order of magnitude. At 10 mA, where Rc is far above 1/gm1, the expression holds within a few per cent.
- Expression 7 is dimensionally inconsistent as printed. A pure number is added to ro3 and ro2, and two resistances are multiplied, so the result is not a frequency.
- Expression 8 takes the resistance of the output node with Cc left out. The Miller loop ties the output to gm1 through Cc, which moves the output pole up to about gm1/CLOAD (pole splitting). With the dynamic biasing the model's p2 is no longer the output pole but a pole pair of the mirror path near the UGF (see Dynamic biasing), which the expression does not describe.
- Expression 4 has no dominant pole, so its gain never falls to 1 and it cannot give a UGF.
- Expression 3, given the model's own p2 and z2, misses the model's phase margin by -61 to -19 deg. It counts one pole and one zero above the UGF, while the dynamic biasing puts a zero of R1 below the UGF and a pole pair near it.

## Faults

Each fault of the specification is planted in the model as it would be built. Rc from expression 2 at the maximum load is 1/gm1 at 10 mA at tt, scaled with the resistor corner. A shorted Rc joins its two nets. Half the pass fingers halve M1, and the bias is found again. Phase margins are the worst over both CLOAD values at 0.1 mA, and load regulation comes from the bias at 0.1 mA and 10 mA.

| corner | PM at 0.1 mA (deg) | Rc at maximum load | Rc shorted | half the pass fingers | load regulation (mV/mA) | with half the pass fingers |
|---|---|---|---|---|---|---|
| tt | 66 | 60.7 (-5.2) | 60.6 (-5.4) | 67.1 (+1.2) | 0.0765 | 0.0868 (+0.0104) |
| ss_hot | 72.7 | 67.5 (-5.1) | 67.4 (-5.3) | 73 (+0.4) | 0.1196 | 0.1320 (+0.0124) |
| ss_cold | 71.1 | 63.5 (-7.7) | 63.3 (-7.9) | 72.4 (+1.3) | 0.0588 | 0.0722 (+0.0135) |
| ff_cold | 61.5 | 56.8 (-4.7) | 56.7 (-4.8) | 62.9 (+1.4) | 0.0543 | 0.0632 (+0.0089) |
| ff_hot | 63 | 59.8 (-3.2) | 59.7 (-3.2) | 63.6 (+0.6) | 0.1326 | 0.1370 (+0.0043) |

In the model, a shorted Rc lowers the phase margin at 0.1 mA by 3.2 to 7.9 deg, against 2.2 to 5.6 deg measured after extraction by the sign-off of the static cell, before the dynamic biasing. Rc at the maximum load lowers it by 3.2 to 7.7 deg, against 2.1 to 5.5 deg measured, and half the pass fingers raise load regulation by 0.0043 to 0.0135 mV/mA, against 0.005 to 0.015 mV/mA measured. The lowest phase margin of any fault at any corner is 56.7 deg, above the 45 deg limit, and the highest load regulation is 0.137 mV/mA against 0.5 mV/mA. The model therefore expects none of the three rows (pm_0p1ma for the two faults of Rc, load_regulation for half the pass fingers) to catch its fault. LVS catches the two layout faults, and the check of Rc·gm1 at 0.1 mA (`python -m icecap.rc_check`) catches fault 1.
