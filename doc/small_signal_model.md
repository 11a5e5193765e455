# Small-signal model

<!-- Written by doc/small_signal_model.py (make model-report). -->

The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it predicts with simulations of the committed design. Its operating points come from the device tables: the bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances are then read at that bias and scaled by the fingers of each device. Every resistor and capacitor takes the kit's value at each corner, read by one operating point and one AC point of the passives alone.

This report was made at commit 7e0b68a by `python3 doc/small_signal_model.py --tables build/lut/ldo_analog_rail`, the script of `make model-report`, on tables made by `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`. The script runs these simulations on the schematic netlist:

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
| tt | 0.1 | 0 | 70.07 / 70.06 | 2.28 MHz / 2.3 MHz | 99.53 / 99.67 | 2.28 MHz / 2.35 MHz | 321 MHz / 187 MHz (miss) | 59.06 / 59.05 | 10.5 / 10.4 |
| tt | 0.1 | 100 | 70.07 / 70.06 | 2.15 MHz / 2.16 MHz | 64.1 / 63.68 | 1.9 MHz / 1.93 MHz | 321 MHz / 220 MHz (miss) | 59.06 / 59.05 | 9.64 / 9.6 |
| tt | 1 | 0 | 77.29 / 77.28 | 2.45 MHz / 2.48 MHz | 103.5 / 103.7 | 2.34 MHz / 2.38 MHz | 35.6 MHz / 35.4 MHz | 59 / 58.99 | 10.6 / 10.6 |
| tt | 1 | 100 | 77.29 / 77.28 | 2.51 MHz / 2.54 MHz | 96.66 / 96.66 | 2.33 MHz / 2.37 MHz | 35.6 MHz / 33.7 MHz | 59 / 58.99 | 10.5 / 10.5 |
| tt | 10 | 0 | 77.82 / 77.78 | 2.44 MHz / 2.46 MHz | 104.3 / 104.5 | 2.34 MHz / 2.4 MHz | 32.3 MHz / 32.6 MHz | 58.45 / 58.43 | 10.6 / 10.5 |
| tt | 10 | 100 | 77.82 / 77.78 | 2.45 MHz / 2.47 MHz | 103 / 103.2 | 2.34 MHz / 2.39 MHz | 32.3 MHz / 32.3 MHz | 58.45 / 58.43 | 10.5 / 10.5 |
| ss_hot | 0.1 | 0 | 67.75 / 67.79 | 1.63 MHz / 1.67 MHz | 102 / 101.9 | 1.91 MHz / 1.97 MHz | 590 MHz / 377 MHz (miss) | 57.9 / 58.04 | 7.93 / 7.97 |
| ss_hot | 0.1 | 100 | 67.75 / 67.79 | 1.61 MHz / 1.64 MHz | 69.71 / 68.95 | 1.58 MHz / 1.59 MHz | 590 MHz / 470 MHz | 57.9 / 58.04 | 6.7 / 6.75 |
| ss_hot | 1 | 0 | 76.36 / 76.43 | 1.74 MHz / 1.79 MHz | 105.9 / 106 | 1.96 MHz / 2.02 MHz | 28.7 MHz / 29.1 MHz | 57.83 / 57.97 | 8.09 / 8.13 |
| ss_hot | 1 | 100 | 76.36 / 76.43 | 1.79 MHz / 1.84 MHz | 99.98 / 99.75 | 1.95 MHz / 1.99 MHz | 28.7 MHz / 28.1 MHz | 57.83 / 57.97 | 7.92 / 7.97 |
| ss_hot | 10 | 0 | 76.02 / 76.05 | 1.7 MHz / 1.74 MHz | 106.7 / 106.8 | 1.96 MHz / 2.01 MHz | 25.7 MHz / 26 MHz | 56.66 / 56.76 | 7.95 / 8 |
| ss_hot | 10 | 100 | 76.02 / 76.05 | 1.71 MHz / 1.75 MHz | 105.8 / 105.8 | 1.96 MHz / 2 MHz | 25.7 MHz / 25.8 MHz | 56.66 / 56.76 | 7.92 / 7.97 |
| ss_cold | 0.1 | 0 | 72.77 / 72.84 | 2.48 MHz / 2.56 MHz | 101.7 / 101.4 | 2.31 MHz / 2.41 MHz | 72.4 MHz / 81.2 MHz | 56.92 / 56.99 | 10.6 / 10.7 |
| ss_cold | 0.1 | 100 | 72.77 / 72.84 | 2.41 MHz / 2.47 MHz | 68.75 / 67.59 | 2.01 MHz / 2.02 MHz | 72.4 MHz / 80.7 MHz | 56.92 / 56.99 | 9.97 / 10.1 |
| ss_cold | 1 | 0 | 80.31 / 80.41 | 2.65 MHz / 2.75 MHz | 105.5 / 105.4 | 2.37 MHz / 2.46 MHz | 26.8 MHz / 27 MHz | 56.67 / 56.74 | 10.7 / 10.8 |
| ss_cold | 1 | 100 | 80.31 / 80.41 | 2.71 MHz / 2.81 MHz | 99.37 / 98.9 | 2.37 MHz / 2.43 MHz | 26.8 MHz / 28.8 MHz | 56.67 / 56.74 | 10.6 / 10.7 |
| ss_cold | 10 | 0 | 78.91 / 78.99 | 2.61 MHz / 2.71 MHz | 106.2 / 106.1 | 2.37 MHz / 2.43 MHz | 25.1 MHz / 24.9 MHz | 56.05 / 56.11 | 10.6 / 10.7 |
| ss_cold | 10 | 100 | 78.91 / 78.99 | 2.63 MHz / 2.72 MHz | 105 / 104.8 | 2.37 MHz / 2.45 MHz | 25.1 MHz / 25.4 MHz | 56.05 / 56.11 | 10.6 / 10.7 |
| ff_cold | 0.1 | 0 | 70.26 / 70.16 | 3.12 MHz / 3.08 MHz | 96.08 / 96.6 | 2.67 MHz / 2.72 MHz | none / none (miss) | 58.73 / 58.54 | 13.2 / 13 |
| ff_cold | 0.1 | 100 | 70.26 / 70.16 | 2.84 MHz / 2.81 MHz | 60.2 / 60.41 | 2.29 MHz / 2.31 MHz | none / none (miss) | 58.73 / 58.54 | 12.7 / 12.5 |
| ff_cold | 1 | 0 | 75.57 / 75.41 | 3.35 MHz / 3.3 MHz | 99.8 / 100.3 | 2.73 MHz / 2.78 MHz | 46.8 MHz / 43.1 MHz | 58.71 / 58.52 | 13.3 / 13.1 |
| ff_cold | 1 | 100 | 75.57 / 75.41 | 3.4 MHz / 3.35 MHz | 92.44 / 92.9 | 2.72 MHz / 2.77 MHz | 46.8 MHz / 29.7 MHz (miss) | 58.71 / 58.52 | 13.2 / 13 |
| ff_cold | 10 | 0 | 76.27 / 76.08 | 3.34 MHz / 3.29 MHz | 100.4 / 100.9 | 2.74 MHz / 2.78 MHz | none / none (miss) | 58.47 / 58.28 | 13.2 / 13.1 |
| ff_cold | 10 | 100 | 76.27 / 76.08 | 3.36 MHz / 3.31 MHz | 98.98 / 99.47 | 2.74 MHz / 2.79 MHz | none / none (miss) | 58.47 / 58.28 | 13.2 / 13 |
| ff_hot | 0.1 | 0 | 63.1 / 63.01 | 2.05 MHz / 2.03 MHz | 96.74 / 97.19 | 2.25 MHz / 2.3 MHz | 92.2 MHz / 74.6 MHz | 53 / 52.81 | 9.99 / 9.87 |
| ff_hot | 0.1 | 100 | 63.1 / 63.01 | 1.86 MHz / 1.85 MHz | 61.13 / 61.39 | 1.8 MHz / 1.87 MHz | 92.2 MHz / 74.6 MHz | 53 / 52.81 | 8.85 / 8.71 |
| ff_hot | 1 | 0 | 71.21 / 71.1 | 2.2 MHz / 2.18 MHz | 100.8 / 101.2 | 2.3 MHz / 2.33 MHz | 53.8 MHz / 54.6 MHz | 53.17 / 53.01 | 10.1 / 9.98 |
| ff_hot | 1 | 100 | 71.21 / 71.1 | 2.25 MHz / 2.23 MHz | 93.35 / 93.79 | 2.28 MHz / 2.31 MHz | 53.8 MHz / 54.6 MHz | 53.17 / 53.01 | 9.95 / 9.83 |
| ff_hot | 10 | 0 | 73.43 / 73.31 | 2.19 MHz / 2.17 MHz | 101.5 / 102 | 2.3 MHz / 2.34 MHz | 44.5 MHz / 44.4 MHz | 53.05 / 52.9 | 10 / 9.92 |
| ff_hot | 10 | 100 | 73.43 / 73.31 | 2.21 MHz / 2.18 MHz | 100.3 / 100.8 | 2.3 MHz / 2.34 MHz | 44.5 MHz / 44.1 MHz | 53.05 / 52.9 | 10 / 9.89 |

Each cell gives the model's figure, then the simulated one. The worst error of each kind is listed below.

| figure | tolerance | worst error | where |
|---|---|---|---|
| pm_deg | 10 | +1.16 | ss_cold 0.1 mA 100 pF |
| a0_db | 3 | +0.19 | ff_cold 10 mA 0 pF |
| psrr_10k_db | 3 | +0.19 | ff_cold 10 mA 0 pF |
| ugf_hz | 0.3 (relative) | -3.5% | ss_cold 1 mA 100 pF |
| p2_hz | 0.3 (relative) | -4.0% | ss_cold 0.1 mA 0 pF |
| z2_hz | 0.3 (relative) | +71.7% | tt 0.1 mA 0 pF |

The largest z2 error, at tt 0.1 mA 0 pF, is that of a zero 141 times above the UGF, where it has no weight in the phase margin. Out there several zeros and poles of both the model and the fit lie within a factor of two of each other, so pairing by nearness is loose, and a miss of z2 there says more about the pairing than about the circuit. Above 100 MHz the model's loop gain also falls below the simulated one at 0.1 mA with 100 pF (by 10 dB at 300 MHz at tt, in the static cell as well), so a zero out there is not resolved by either.

The model has no parasitics of the layout, so its figures stand for the schematic netlist. The tables describe each finger as extraction writes it, while the schematic netlist writes a device as one instance of nf fingers, so small differences of bias between the two are expected.

## Poles, zeros and the inner loop

| corner | ILOAD (mA) | CLOAD (pF) | p1 | p2 | p3 | z1 | z2 | poles 10 times apart | inner PM (deg) | inner UGF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | 373 Hz | 2.28 MHz | 3.04 MHz | 664 MHz | 321 MHz | no | 82.9 | 166 MHz |
| tt | 0.1 | 100 | 373 Hz | 1.9 MHz | 3 MHz | 664 MHz | 321 MHz | no | 86.5 | 3.3 MHz |
| tt | 1 | 0 | 168 Hz | 2.34 MHz | 3.03 MHz | none | 35.6 MHz | no | 63.1 | 683 MHz |
| tt | 1 | 100 | 168 Hz | 2.33 MHz | 3.02 MHz | none | 35.6 MHz | no | 88.8 | 21.3 MHz |
| tt | 10 | 0 | 158 Hz | 2.34 MHz | 3.03 MHz | none | 32.3 MHz | no | 70.3 | 1.35 GHz |
| tt | 10 | 100 | 158 Hz | 2.34 MHz | 3.03 MHz | none | 32.3 MHz | no | 70.5 | 104 MHz |
| ss_hot | 0.1 | 0 | 366 Hz | 1.91 MHz | 43 MHz | 317 MHz (right) | 590 MHz | yes | 81.9 | 138 MHz |
| ss_hot | 0.1 | 100 | 366 Hz | 1.58 MHz | 4.48 MHz | 317 MHz (right) | 590 MHz | no | 86.2 | 2.78 MHz |
| ss_hot | 1 | 0 | 140 Hz | 1.96 MHz | 38.6 MHz | none | 28.7 MHz | yes | 61.2 | 558 MHz |
| ss_hot | 1 | 100 | 140 Hz | 1.95 MHz | 20.7 MHz | none | 28.7 MHz | yes | 88.8 | 17.1 MHz |
| ss_hot | 10 | 0 | 144 Hz | 1.96 MHz | 38.4 MHz | none | 25.7 MHz | yes | 70.2 | 1.09 GHz |
| ss_hot | 10 | 100 | 144 Hz | 1.96 MHz | 38.5 MHz | none | 25.7 MHz | yes | 72 | 87 MHz |
| ss_cold | 0.1 | 0 | 249 Hz | 2.31 MHz | 46.9 MHz | none | 72.4 MHz | yes | 77.5 | 191 MHz |
| ss_cold | 0.1 | 100 | 249 Hz | 2.01 MHz | 3.36 MHz | none | 72.4 MHz | no | 85.8 | 4.13 MHz |
| ss_cold | 1 | 0 | 108 Hz | 2.37 MHz | 45.6 MHz | none | 26.8 MHz | yes | 58.2 | 697 MHz |
| ss_cold | 1 | 100 | 108 Hz | 2.37 MHz | 33.1 MHz | none | 26.8 MHz | yes | 85.7 | 26.5 MHz |
| ss_cold | 10 | 0 | 125 Hz | 2.37 MHz | 45.5 MHz | none | 25.1 MHz | yes | 70.4 | 1.21 GHz |
| ss_cold | 10 | 100 | 125 Hz | 2.37 MHz | 45.5 MHz | none | 25.1 MHz | yes | 65.4 | 109 MHz |
| ff_cold | 0.1 | 0 | 504 Hz | 2.67 MHz | 3.5 MHz | none | none | no | 85.1 | 205 MHz |
| ff_cold | 0.1 | 100 | 504 Hz | 2.29 MHz | 3.46 MHz | none | none | no | 88.4 | 4.08 MHz |
| ff_cold | 1 | 0 | 283 Hz | 2.73 MHz | 3.49 MHz | none | 46.8 MHz | no | 68.5 | 819 MHz |
| ff_cold | 1 | 100 | 283 Hz | 2.72 MHz | 3.48 MHz | none | 46.8 MHz | no | 90.2 | 26.1 MHz |
| ff_cold | 10 | 0 | 261 Hz | 2.74 MHz | 3.49 MHz | none | none | no | 75.9 | 1.54 GHz |
| ff_cold | 10 | 100 | 261 Hz | 2.74 MHz | 3.48 MHz | none | none | no | 72.2 | 120 MHz |
| ff_hot | 0.1 | 0 | 909 Hz | 2.25 MHz | 2.56 MHz | none | 92.2 MHz (right) | no | 88.4 | 143 MHz |
| ff_hot | 0.1 | 100 | 908 Hz | 1.8 MHz | 2.54 MHz | none | 92.2 MHz (right) | no | 89.7 | 2.69 MHz |
| ff_hot | 1 | 0 | 372 Hz | 2.3 MHz | 2.56 MHz | none | 53.8 MHz | no | 70.8 | 648 MHz |
| ff_hot | 1 | 100 | 372 Hz | 2.28 MHz | 2.55 MHz | none | 53.8 MHz | no | 92.3 | 16.6 MHz |
| ff_hot | 10 | 0 | 287 Hz | 2.3 MHz | 2.56 MHz | none | 44.5 MHz | no | 73.4 | 1.43 GHz |
| ff_hot | 10 | 100 | 287 Hz | 2.3 MHz | 2.56 MHz | none | 44.5 MHz | no | 78 | 93.3 MHz |

A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc and Cc moves far out (between 72.4 MHz and 590 MHz where it is named) and at some corners into the right half plane, where it meets the feedforward zero of Cgd1. The inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least 58 deg of margin over every load, CLOAD and corner.

## Dynamic biasing

The dynamic biasing of Fig. 2 of "Internally compensated LDO regulator based on the Cascoded FVF" replaces the fixed sink of the pfet mirror and the gate bias of MB3. M13, whose gate `vx` is held at the voltage of IBIAS through R1, sinks the current that the diode MB6 mirrors into `vg` through MB7. C1 and C2 couple `vx` from VIN and VOUT. The differential pair M26 and M27 compares `vy`, which R2 holds at `vcn` and C3 and C4 couple from VIN and VOUT, with `vxf`, the same voltage filtered by R3 and C5. M23 mirrors the load M22 of the reference side into the diode M24, whose gate `vb3` drives MB3. `vcn` itself is now fed from VREF through RB1, which carries the current of MB9, so `vcn` sits 305 mV below VREF at tt.

The kit's values at tt are listed below, with the body capacitance of each resistor, which the model splits between the resistor's two ends.

| device | value | body capacitance |
|---|---|---|
| C1 | 34.28 fF | - |
| C2 | 34.28 fF | - |
| C3 | 153.5 fF | - |
| C4 | 153.5 fF | - |
| C5 | 1001 fF | - |
| R1 | 999.9 kohm | 4.49 fF |
| R2 | 999.9 kohm | 4.49 fF |
| R3 | 999.9 kohm | 4.49 fF |
| RB1 | 437.7 kohm | 1.98 fF |

### Poles and zeros

Section 3 of the paper leaves the RC coupling and the differential amplifier out of its analysis, because their poles lie at a very high frequency. The table below lists the poles and zeros of the loop gain that each new device sets at tt. A device's capacitance (every pin capacitance of a transistor) or resistance is raised by 1 %, and a root is listed where its magnitude moves by at least half as much. The figure in parentheses is that sensitivity, d ln|s| / d ln x, and a root within 10 % of one of the other kind is marked with its distance. A device that sets no root is left out.

| device | 0.1 mA, 0 pF | 0.1 mA, 100 pF | 1 mA, 100 pF | 10 mA, 100 pF |
|---|---|---|---|---|
| UGF | 2.28 MHz | 2.15 MHz | 2.51 MHz | 2.45 MHz |
| C2 | zero 1.74 GHz (-1.04) (right) | zero 1.74 GHz (-1.04) (right) | none | none |
| C5 | pole 132 kHz (-0.98), 1.3 % from a zero; zero 134 kHz (-0.98), 1.3 % from a pole | pole 132 kHz (-0.98), 1.3 % from a zero; zero 134 kHz (-0.98), 1.3 % from a pole | pole 132 kHz (-0.98), 1.3 % from a zero; zero 134 kHz (-0.98), 1.3 % from a pole | pole 132 kHz (-0.98), 1.3 % from a zero; zero 134 kHz (-0.98), 1.3 % from a pole |
| R1 | zero 877 kHz (-0.94) | zero 877 kHz (-0.94) | zero 877 kHz (-0.94) | zero 877 kHz (-0.94) |
| R2 | zero 445 kHz (-0.87), 4.7 % from a pole; pole 465 kHz (-0.78), 4.4 % from a zero | zero 445 kHz (-0.87), 4.9 % from a pole; pole 466 kHz (-0.77), 4.7 % from a zero | zero 445 kHz (-0.87), 4.7 % from a pole; pole 466 kHz (-0.78), 4.5 % from a zero | zero 445 kHz (-0.87), 4.6 % from a pole; pole 465 kHz (-0.78), 4.4 % from a zero |
| R3 | pole 132 kHz (-0.84), 1.3 % from a zero; zero 134 kHz (-0.84), 1.3 % from a pole | pole 132 kHz (-0.84), 1.3 % from a zero; zero 134 kHz (-0.84), 1.3 % from a pole | pole 132 kHz (-0.84), 1.3 % from a zero; zero 134 kHz (-0.84), 1.3 % from a pole | pole 132 kHz (-0.84), 1.3 % from a zero; zero 134 kHz (-0.84), 1.3 % from a pole |
| M13 | zero 877 kHz (-0.58); zero 1.74 GHz (+1.08) (right) | zero 877 kHz (-0.58); zero 1.74 GHz (+1.08) (right) | zero 877 kHz (-0.58) | zero 877 kHz (-0.58) |
| M25 | pole 70.9 MHz (-0.95), 0.0052 % from a zero; zero 70.9 MHz (-0.95), 0.0052 % from a pole | pole 70.9 MHz (-0.95), 0.0037 % from a zero; zero 70.9 MHz (-0.95), 0.0037 % from a pole | zero 70.9 MHz (-0.95), 0.0031 % from a pole; pole 70.9 MHz (-0.95), 0.0031 % from a zero | zero 70.9 MHz (-0.95), 0.001 % from a pole; pole 70.9 MHz (-0.95), 0.001 % from a zero |

The coupling network puts its roots below the UGF, not above it, because its resistors are megohms. At 0.1 mA with 100 pF (UGF 2.15 MHz), R3 with C5 sets a pole at 132 kHz, 1.3 % from a zero, R2 with the capacitance at `vy` (C3, C4 and the gate of M27) sets a pole at 466 kHz, 4.7 % from a zero, and R1 with the capacitance at `vx` (C1, C2 and the gate of M13) sets a zero at 877 kHz with no pole within 10 %. A pole with a zero a few per cent away leaves the loop gain almost as it was. The zero of R1 stands alone and lifts the phase about the UGF, which is why the phase margin exceeds 90 deg without CLOAD. The devices of the differential amplifier set roots at 28 times the UGF or higher, so for the differential amplifier the paper's assumption holds.

### The dominant pole and p2

The coupling also moves the two lowest poles that the doublet rule keeps. The table gives p1 and p2 with and without C1 to C4, and the sensitivity of p2 to the capacitances of each device about the mirror path that feeds `vg` (every pin capacitance of a transistor, or Cc).

| case | p1, with and without C1 to C4 | p2, with and without C1 to C4 | p2 against MB6 | p2 against MB7 | p2 against MB10 | p2 against M13 | p2 against Cc | p2 against M2 |
|---|---|---|---|---|---|---|---|---|
| 0.1 mA, 0 pF | 373 Hz / 685 Hz | 2.28 MHz / 2.65 MHz | -0.05 | -0.36 | -0.03 | -0.29 | -0.22 | +0.00 |
| 0.1 mA, 100 pF | 373 Hz / 684 Hz | 1.9 MHz / 1.66 MHz | -0.03 | -0.23 | -0.03 | -0.24 | -0.13 | +0.00 |
| 1 mA, 100 pF | 168 Hz / 320 Hz | 2.33 MHz / 2.64 MHz | -0.05 | -0.37 | -0.03 | -0.28 | -0.22 | +0.00 |
| 10 mA, 100 pF | 158 Hz / 300 Hz | 2.34 MHz / 2.66 MHz | -0.05 | -0.37 | -0.03 | -0.28 | -0.23 | +0.00 |

In the static cell p2 was the output pole, near 46 MHz at tt without CLOAD, and the poles of the mirror nodes `vbn` and `vbp` (a few MHz) had zeros beside them, because little signal entered the mirror. Now M13 drives `vbn` from `vx`, MB10 takes its gate from `vcn`, and C2 closes a fast path from VOUT into the mirror, so the mirror's poles stay in the loop gain. The p2 above is such a pole pair near the UGF, which no single device sets (no sensitivity exceeds 0.37), and the output pole is now p3.

C2 and R1 also lower p1. Below the corner of R1 with the capacitance at `vx`, the path from VOUT through C2, M13 and the mirror into `vg` acts as a second Miller capacitance of C2·R1·gm13 times the mirror ratio of MB7 to MB6, 9.0 pF at tt against 10.5 pF of Cc. Above that corner it fades, so the UGF stays where it was and the zero of R1 adds phase.

### Phase margin and supply rejection

The model is solved with the coupling capacitors left out in turn. C1 and C3 couple VIN into `vx` and `vy`, and C2 and C4 couple VOUT, which closes fast inner paths from VOUT to `vg` through M13, MB10 and MB7 and through the differential pair, M23, M24 and MB3. The cell without C1 to C4 is also simulated, on a copy of the schematic netlist with XC1 to XC4 removed. Each cell gives the model's figure, then the simulated one, at tt.

| ILOAD (mA) | CLOAD (pF) | PM (deg) | PM without C1 to C4 | PM without C1 and C3 | PM without C2 and C4 | UGF, with and without C1 to C4 |
|---|---|---|---|---|---|---|
| 0.1 | 0 | 99.53 / 99.67 | 86.1 / 86.08 | 104.3 | 85.89 | 2.28 MHz / 2.2 MHz |
| 0.1 | 100 | 64.1 / 63.68 | 57.45 / 57.43 | 67.82 | 57.28 | 2.15 MHz / 1.91 MHz |
| 1 | 0 | 103.5 / 103.7 | 90.01 / 89.99 | 108.2 | 89.8 | 2.45 MHz / 2.37 MHz |
| 1 | 100 | 96.66 / 96.66 | 84.23 / 84.2 | 101.5 | 84.04 | 2.51 MHz / 2.36 MHz |
| 10 | 0 | 104.3 / 104.5 | 90.54 / 90.52 | 108.9 | 90.33 | 2.44 MHz / 2.36 MHz |
| 10 | 100 | 103 / 103.2 | 89.47 / 89.43 | 107.7 | 89.26 | 2.45 MHz / 2.36 MHz |

| ILOAD (mA) | CLOAD (pF) | 10 kHz (dB) | 10 kHz without C1 to C4 | 10 kHz without C1 and C3 | 10 kHz without C2 and C4 | 1 MHz (dB) | 1 MHz without C1 to C4 | 1 MHz without C1 and C3 | 1 MHz without C2 and C4 |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 0 | 59.06 / 59.05 | 47.22 / 47.21 | 47.22 | 58.96 | 10.48 / 10.43 | 8.277 / 8.263 | 10.22 | 9.399 |
| 0.1 | 100 | 59.06 / 59.05 | 47.22 / 47.21 | 47.22 | 58.96 | 9.641 / 9.597 | 7.258 / 7.242 | 9.418 | 8.378 |
| 1 | 0 | 59 / 58.99 | 47.2 / 47.19 | 47.2 | 58.9 | 10.63 / 10.59 | 8.274 / 8.26 | 10.21 | 9.584 |
| 1 | 100 | 59 / 58.99 | 47.2 / 47.19 | 47.2 | 58.9 | 10.52 / 10.48 | 8.14 / 8.126 | 10.11 | 9.45 |
| 10 | 0 | 58.45 / 58.43 | 47.05 / 47.04 | 47.05 | 58.36 | 10.56 / 10.51 | 8.169 / 8.153 | 10.11 | 9.511 |
| 10 | 100 | 58.45 / 58.43 | 47.05 / 47.04 | 47.05 | 58.36 | 10.54 / 10.49 | 8.144 / 8.128 | 10.1 | 9.487 |

In the model the coupling capacitors raise the phase margin by +6.6 to +13.7 deg and PSRR at 10 kHz by +11.4 to +11.8 dB over the six cases. The phase comes from C2 and C4 (+6.8 to +13.9 deg), the rejection from C1 and C3 (+11.4 to +11.8 dB at 10 kHz), and each pair alone does little for the other figure.

The simulated figures with every coupling capacitor come from the loop and psrr runs listed at the top. Those without C1 to C4 come from `benches/loop.sp` and `benches/psrr.sp`, run by the script through `icecap.spice` on the copy of the netlist in `build/model-report/uncoupled`, at commit 7e0b68a.

## Expressions of the paper

Expressions 5 to 8 of "Internally compensated LDO regulator based on the Cascoded FVF" (section 3) are evaluated as printed with the same operating points, with R_B1, R_B2 and R_B3 taken as the output resistances of MB2, MB7 and MB3. Expression 3 is evaluated with the model's UGF, p2 and z2, and expression 4 with the model's A0, z1, z2 and p2 at the model's UGF, where a loop gain is 1. The expressions are compared with the model where its poles are at least 10 times apart, and they must agree within 20 % there.

| corner | ILOAD (mA) | CLOAD (pF) | apart | z1 (5) | z2 (6) | p1 (7) | p2 (8) | PM (3) (deg) | gain of (4) at UGF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0 | no | 3.77 GHz / 664 MHz (+468%) | 31.7 MHz / 321 MHz (-90%) | 1.81e-05 Hz / 373 Hz (-100%) | 26 MHz / 2.28 MHz (+1038%) | 45.4 / 99.5 | 2.25e+03 |
| tt | 0.1 | 100 | no | 3.77 GHz / 664 MHz (+468%) | 31.7 MHz / 321 MHz (-90%) | 1.81e-05 Hz / 373 Hz (-100%) | 417 kHz / 1.9 MHz (-78%) | 41.9 / 64.1 | 2.11e+03 |
| tt | 1 | 0 | no | 31 GHz / none | 31.7 MHz / 35.6 MHz (-11%) | 0.000135 Hz / 168 Hz (-100%) | 82.5 MHz / 2.34 MHz (+3427%) | 47.6 / 104 | 5.06e+03 |
| tt | 1 | 100 | no | 31 GHz / none | 31.7 MHz / 35.6 MHz (-11%) | 0.000135 Hz / 168 Hz (-100%) | 1.5 MHz / 2.33 MHz (-36%) | 46.8 / 96.7 | 4.99e+03 |
| tt | 10 | 0 | no | 187 GHz / none | 31.7 MHz / 32.3 MHz (-2%) | 0.000974 Hz / 158 Hz (-100%) | 407 MHz / 2.34 MHz (+17282%) | 48.2 / 104 | 5.4e+03 |
| tt | 10 | 100 | no | 187 GHz / none | 31.7 MHz / 32.3 MHz (-2%) | 0.000974 Hz / 158 Hz (-100%) | 8.25 MHz / 2.34 MHz (+252%) | 48 / 103 | 5.39e+03 |
| ss_hot | 0.1 | 0 | yes | 2.98 GHz / 317 MHz (+839%) | 25.1 MHz / 590 MHz (-96%) | 8.32e-06 Hz / 366 Hz (-100%) | 19.9 MHz / 1.91 MHz (+939%) | 49.7 / 102 | 1.86e+03 |
| ss_hot | 1 | 0 | yes | 21.8 GHz / none | 25.1 MHz / 28.7 MHz (-13%) | 6.14e-05 Hz / 140 Hz (-100%) | 57.4 MHz / 1.96 MHz (+2834%) | 51.8 / 106 | 4.92e+03 |
| ss_hot | 1 | 100 | yes | 21.8 GHz / none | 25.1 MHz / 28.7 MHz (-13%) | 6.14e-05 Hz / 140 Hz (-100%) | 1.03 MHz / 1.95 MHz (-47%) | 51 / 100 | 4.85e+03 |
| ss_hot | 10 | 0 | yes | 124 GHz / none | 25.1 MHz / 25.7 MHz (-2%) | 0.000631 Hz / 144 Hz (-100%) | 342 MHz / 1.96 MHz (+17363%) | 52.8 / 107 | 4.78e+03 |
| ss_hot | 10 | 100 | yes | 124 GHz / none | 25.1 MHz / 25.7 MHz (-2%) | 0.000631 Hz / 144 Hz (-100%) | 6.95 MHz / 1.96 MHz (+255%) | 52.6 / 106 | 4.77e+03 |
| ss_cold | 0.1 | 0 | yes | 4.71 GHz / none | 24.7 MHz / 72.4 MHz (-66%) | 2.53e-05 Hz / 249 Hz (-100%) | 26.9 MHz / 2.31 MHz (+1063%) | 45 / 102 | 2.97e+03 |
| ss_cold | 1 | 0 | yes | 35.5 GHz / none | 24.7 MHz / 26.8 MHz (-8%) | 0.000185 Hz / 108 Hz (-100%) | 75 MHz / 2.37 MHz (+3062%) | 47.5 / 105 | 6.94e+03 |
| ss_cold | 1 | 100 | yes | 35.5 GHz / none | 24.7 MHz / 26.8 MHz (-8%) | 0.000185 Hz / 108 Hz (-100%) | 1.44 MHz / 2.37 MHz (-39%) | 46.9 / 99.4 | 6.85e+03 |
| ss_cold | 10 | 0 | yes | 173 GHz / none | 24.7 MHz / 25.1 MHz (-2%) | 0.00171 Hz / 125 Hz (-100%) | 377 MHz / 2.37 MHz (+15817%) | 48.2 / 106 | 5.96e+03 |
| ss_cold | 10 | 100 | yes | 173 GHz / none | 24.7 MHz / 25.1 MHz (-2%) | 0.00171 Hz / 125 Hz (-100%) | 7.95 MHz / 2.37 MHz (+235%) | 48 / 105 | 5.94e+03 |

Each cell gives the expression, then the model, at tt and at every other corner, load and CLOAD where the poles are 10 times apart (ss_hot 0.1 mA 0 pF, ss_hot 1 mA 0 pF, ss_hot 1 mA 100 pF, ss_hot 10 mA 0 pF, ss_hot 10 mA 100 pF, ss_cold 0.1 mA 0 pF, ss_cold 1 mA 0 pF, ss_cold 1 mA 100 pF, ss_cold 10 mA 0 pF, ss_cold 10 mA 100 pF). Where they are, expressions 5, 7 and 8 miss the model by far more than 20 %, and so does expression 6 at 0.1 mA, so the tool uses the model throughout. The causes are these.

- Expression 5 takes gm1/Cgd1 alone. In this cell the zero of Cgd1 meets the zero of Rc and Cc, and the two share their sensitivity to both capacitances.
- Expression 6 leaves out the 1/gm1 that the output node puts in series with Rc. With Rc = 1/gm1 at the minimum load (expression 2) the two cancel, which pushes the zero out by an order of magnitude. At 10 mA, where Rc is far above 1/gm1, the expression holds within a few per cent.
- Expression 7 is dimensionally inconsistent as printed. A pure number is added to ro3 and ro2, and two resistances are multiplied, so the result is not a frequency.
- Expression 8 takes the resistance of the output node with Cc left out. The Miller loop ties the output to gm1 through Cc, which moves the output pole up to about gm1/CLOAD (pole splitting). With the dynamic biasing the model's p2 is no longer the output pole but a pole pair of the mirror path near the UGF (see Dynamic biasing), which the expression does not describe.
- Expression 4 has no dominant pole, so its gain never falls to 1 and it cannot give a UGF.
- Expression 3, given the model's own p2 and z2, misses the model's phase margin by -58 to -16 deg. It counts one pole and one zero above the UGF, while the dynamic biasing puts a zero of R1 below the UGF and a pole pair near it.

## Faults

Each fault of the specification is planted in the model as it would be built. Rc from expression 2 at the maximum load is 1/gm1 at 10 mA at tt, scaled with the resistor corner. A shorted Rc joins its two nets. Half the pass fingers halve M1, and the bias is found again. Phase margins are the worst over both CLOAD values at 0.1 mA, and load regulation comes from the bias at 0.1 mA and 10 mA.

| corner | PM at 0.1 mA (deg) | Rc at maximum load | Rc shorted | half the pass fingers | load regulation (mV/mA) | with half the pass fingers |
|---|---|---|---|---|---|---|
| tt | 64.1 | 59.3 (-4.8) | 59.2 (-4.9) | 65.2 (+1.1) | 0.0707 | 0.0802 (+0.0095) |
| ss_hot | 69.7 | 65.1 (-4.6) | 65 (-4.8) | 70 (+0.3) | 0.1119 | 0.1235 (+0.0116) |
| ss_cold | 68.8 | 61.8 (-7.0) | 61.6 (-7.1) | 69.9 (+1.2) | 0.0540 | 0.0665 (+0.0125) |
| ff_cold | 60.2 | 55.8 (-4.4) | 55.7 (-4.5) | 61.6 (+1.3) | 0.0499 | 0.0580 (+0.0081) |
| ff_hot | 61.1 | 58.3 (-2.9) | 58.2 (-3.0) | 61.7 (+0.6) | 0.1246 | 0.1284 (+0.0037) |

In the model, a shorted Rc lowers the phase margin at 0.1 mA by 3.0 to 7.1 deg, against 2.2 to 5.6 deg measured after extraction by the sign-off of the static cell, before the dynamic biasing. Rc at the maximum load lowers it by 2.9 to 7.0 deg, against 2.1 to 5.5 deg measured, and half the pass fingers raise load regulation by 0.0037 to 0.0125 mV/mA, against 0.005 to 0.015 mV/mA measured. The lowest phase margin of any fault at any corner is 55.7 deg, above the 45 deg limit, and the highest load regulation is 0.128 mV/mA against 0.5 mV/mA. The model therefore expects none of the three rows (pm_0p1ma for the two faults of Rc, load_regulation for half the pass fingers) to catch its fault. LVS catches the two layout faults, and the check of Rc·gm1 at 0.1 mA (`python -m icecap.rc_check`) catches fault 1.
