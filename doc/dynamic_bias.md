# Dynamic biasing and the rejection of VIN

The gate of the pass device M1 sits between two bias currents: IBIAS2, which the pfet mirror MB6-MB7 sources into
`vg`, and IBIAS3, which MB3 sinks from it. With static mirrors both are fixed copies of IBIAS. The dynamic biasing
of the paper's Fig. 2 raises them while VIN moves. In Fig. 2a, M13 feeds the pfet mirror, and its gate `vx` is
coupled from VIN by C1 and from VOUT by C2 and held at DC by R1, so a rising VIN adds current to IBIAS2. That current
is what `vg` needs to follow VIN across Cc and Cgd of M1 and keep the source-gate voltage of M1. In Fig. 2b, the
amplifier M21 to M27 drives IBIAS3 through M24, with its input `vy` coupled by C3 and C4 and held by R2 and its
reference `vxf` filtered by R3 and C5, so a falling VIN adds current to IBIAS3. Expression 1 of the paper sizes C1
and C3 for a 0.36 V step of VIN in 1 us (the sizer's ramp form, README section on sizing).

This document gives what each part buys on the extracted cell, the study of PSRR at 1 MHz that followed, and the
change to the compensation that came out of it.

## What each part buys

Every figure below is the worst over the corners, loads and CLOAD of its row, on the extracted netlist, with the
case that gives it. The columns are:

| column | design | run |
|---|---|---|
| static | the cell before the dynamic biasing: MB3 and MB4 fed from IBIAS, MB8 feeding MB9, MB10's gate on VREF, no M13, M21 to M27, R1 to R3 or C1 to C5 (`make static`) | `signoff sim signoff/ldo_analog_rail.toml dc psrr loop load_step line_step --corner CORNER` at ss_hot, tt, ff_hot and ss_cold on the layout of `make static`, at commit f51aff9 of the variant, with all of Cc on `vg` |
| dynamic | the dynamic biasing as sized at commit ce654ea, with all of Cc on `vg` | the sign-off run of `.ci/run` on a clean clone of commit ce654ea (five corners) |
| C1, C3 half | as dynamic, with C1 and C3 at half their area (side times 0.707) | `signoff sim signoff/ldo_analog_rail.toml dc psrr loop load_step line_step --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on the layout drawn by `icecap layout` from the sizes of commit ce654ea so changed |
| C1, C3 twice | as dynamic, with C1 and C3 at twice their area (side times 1.414) | the same command on that layout |
| split | the design of this issue: Cc split between `vg` and the cascode source `va`, C1 to C4 from expression 1 for the smaller Cc on `vg` | `signoff sim signoff/ldo_analog_rail.toml psrr loop` and then `dc load_step line_step`, `--samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, on the layout of commit d2ed82c, the sizer's output with the split |

| figure | static | dynamic | C1, C3 half | C1, C3 twice | split |
|---|---|---|---|---|---|
| line-step overshoot | 32.5 mV (ss_hot 100p 0.1m) | 25.5 mV (ss_hot 100p 0.1m) | 26.8 mV (ss_hot 100p 0.1m) | 37.3 mV (ss_hot 100p 0.1m) | 19.8 mV (ss_cold 100p 0.1m) |
| line-step undershoot | 44.7 mV (ss_hot 100p 10m) | 39.1 mV (ss_cold 100p 0.1m) | 32.0 mV (ss_hot 100p 0.1m) | 99.3 mV (ss_cold 100p 0.1m) | 27.7 mV (ss_cold 100p 0.1m) |
| load-step undershoot | 140.6 mV (ss_hot 100p) | 135.1 mV (ss_hot 100p) | 134.6 mV (ss_hot 100p) | no value (ss_hot 0 not settled) | 78.3 mV (ss_hot 100p) |
| load-step overshoot | 136.5 mV (ss_hot 0) | 132.9 mV (ss_hot 0) | 132.5 mV (ss_hot 0) | no value (ss_hot 0 not settled) | 103.6 mV (ss_hot 0) |
| PSRR at 10 kHz | 44.2 dB (ss_hot 0 10m) | 51.9 dB (ss_cold 0 10m) | 50.3 dB (ff_hot 0 10m) | 42.6 dB (ss_cold 0 10m) | 51.1 dB (ss_cold 0 10m) |
| PSRR at 1 MHz | 5.6 dB (ss_hot 100p 10m) | 6.3 dB (ss_hot 100p 10m) | 7.0 dB (ss_hot 100p 10m) | 5.0 dB (ss_hot 100p 10m) | 11.0 dB (ss_hot 100p 10m) |
| phase margin at 0.1 mA | 54.3 deg (ff_hot 100p 0.1m) | 57.4 deg (ff_hot 100p 0.1m) | 58.2 deg (ff_hot 100p 0.1m) | 56.7 deg (ff_hot 100p 0.1m) | 71.9 deg (ff_hot 100p 0.1m) |
| quiescent current | 55.3 uA (ff_hot 0.1m) | 57.2 uA (ff_hot 0.1m) | 57.2 uA (ff_hot 0.1m) | 57.2 uA (ff_hot 0.1m) | 57.2 uA (ff_hot 0.1m) |

The static column was run at ss_hot, tt, ff_hot and ss_cold only, and its dc bench ran with the mismatch samples
of its rows as well; the other columns cover the five corners. A case in parentheses gives the corner, CLOAD and
ILOAD of the worst figure. For C1 and C3 at twice their area the load step at ss_hot with no CLOAD gives no figure
(see below).

The dynamic biasing buys most at 10 kHz, where PSRR rises by 7.7 dB over the static cell. The line step improves by
7 mV in overshoot and 5.6 mV in undershoot, the load step by 3.6 to 5.5 mV, and the phase margin at 0.1 mA by
3.1 deg. It costs 1.9 uA of quiescent current and 674 um²
of MIM capacitor in C1 to C5, and at 1 MHz it buys only 0.7 dB.

Halving C1 and C3 leaves every binding row met and moves each figure by less than 2 mV or 2 dB, except the line-step
undershoot, which falls from 39.1 to 32.0 mV. PSRR at 1 MHz gains 0.7 dB. Doubling them costs more than it buys: the
line-step undershoot reaches 99.3 mV at ss_cold with 100 pF, PSRR at 10 kHz falls to 42.6 dB at ss_cold against the
40 dB limit, PSRR at 1 MHz falls to 5.0 dB, and the load step at ss_hot with no CLOAD no longer settles within 0.1 mV
in its 10 us hold (it moves by 0.109 mV), so that run gives no figure and the row would fail. A smaller C1 pays at
1 MHz, and the split of Cc below halves C1 and C3 through expression 1.

## PSRR at 1 MHz

The supply reaches VOUT at 1 MHz by several paths, and the split below, made on the design before the split of Cc
(the sizes of commit ce654ea), shows which one matters. The section is generated by `make psrr-paths`; run on the
design of today it would split the paths of the cell with Ca.

<!-- Begin of the section written by doc/psrr_paths.py. Edit the script, not this section. -->



The regulator makes the analog rail from a noisy digital VIN, and at 1 MHz it passes most of that noise to VOUT. The small-signal model gives 7.9 dB of rejection at ss_hot with 10 mA and 100 pF, and the sign-off of the extracted cell measured 6.3 dB there, as the pending list records, against the stretch target of 20 dB. This section splits VOUT/VIN at 1 MHz into the paths by which VIN enters the cell, in the model and in simulation, and weighs changes to the design against the split.

The section is generated at commit c91c233 by `python3 doc/psrr_paths.py --tables build/lut/ldo_analog_rail`, on tables made by `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`, with the design of `make design` in build/ldo_analog_rail. You can make it again with `make psrr-paths`, which runs the same command. The script runs these simulations on the schematic netlist:

- `signoff sim signoff/ldo_analog_rail.toml loop --schematic --corner tt,ss_hot --at iload=0.1m,10m --out build/psrr-paths/loop -j 2`, for the loop gain
- ngspice on doc/psrr_paths.sp, which the script writes, with a copy of the schematic netlist whose VIN pins are split by group (build/psrr-paths/split/ldo_analog_rail_paths.spice), one run at each corner and load in build/psrr-paths/split

### Loop gain and output impedance at 1 MHz

Every figure is taken at 1 MHz with CLOAD of 100 pF. The output impedance of the cell is what the load current and CLOAD see in parallel, with VIN quiet, and 100 pF alone is 1.59 kohm there. The simulated impedance is the one at VOUT with CLOAD, less the admittance of CLOAD.

| case | loop gain at 1 MHz, model | simulated | UGF and PM, model | output impedance of the cell, model | simulated | VOUT/VIN, model |
|---|---|---|---|---|---|---|
| tt, 0.1 mA | 5.2 dB, -83 deg | 5.2 dB, -83 deg | 2.15 MHz, 64.1 deg | 160 ohm, +67 deg | 160 ohm, +67 deg | -9.6 dB, +98 deg |
| tt, 10 mA | 5.0 dB, -67 deg | 4.9 dB, -67 deg | 2.45 MHz, 103.0 deg | 4 ohm, +67 deg | 4 ohm, +67 deg | -10.5 dB, +100 deg |
| ss_hot, 0.1 mA | 3.3 dB, -89 deg | 3.5 dB, -88 deg | 1.61 MHz, 69.7 deg | 242 ohm, +63 deg | 239 ohm, +63 deg | -6.7 dB, +85 deg |
| ss_hot, 10 mA | 3.0 dB, -68 deg | 3.1 dB, -68 deg | 1.71 MHz, 105.8 deg | 6 ohm, +62 deg | 6 ohm, +62 deg | -7.9 dB, +89 deg |

The loop gain left at 1 MHz is 5.2 dB at tt with 0.1 mA and 3.3 dB at ss_hot, so the loop can do little against VIN there. The output impedance of the cell is 160 ohm at tt with 0.1 mA and 4 ohm with 10 mA, well below the impedance of CLOAD, so CLOAD changes little at 1 MHz.

### Paths from VIN

In the model each group of terminals on VIN below has a VIN rail of its own, and in the simulation a source of its own at the corner's VDD. The bench's 2 uA IBIAS source stays on the main VIN source, which carries no AC in any run, because an ideal current source passes no signal. M13 has no pin on VIN, so its share comes in through C1.

| group | devices with a pin on VIN | source in the simulation |
|---|---|---|
| M1 | M1 (source and bulk) | VIN_1 |
| of which Cgs of M1 | the gate-source capacitance of M1 | cut as described below |
| C1 | C1 | VIN_2 |
| dynamic biasing | C3, M22, M23, M25 | VIN_3 |
| pfet mirror | MB6, MB7 | VIN_4 |

A group's part is VOUT/VIN with AC 1 on its rail alone. By superposition the parts add up to the whole, and the script stops when they miss it by more than 1e-09 of it (the largest miss here is 4e-11). A group's cut is VOUT/VIN with the group's AC set to 0 and its DC kept, which is the whole less the part. Cgs of M1 cannot be taken out of a device, so it is cut in the simulation by -Cgs(M1) from vg to the source of the M1 group and +Cgs(M1) from vg to a source at VIN's DC level with no AC, both ideal capacitors of the study's copy of the netlist. The value comes from ngspice's operating point of M1 (-cgs plus cgso: 0.632 pF at tt and 0.1 mA, against 0.632 pF in the model, and Cgb, -cgb plus cgbo, 0.540 pF). Its simulated part is the whole less that cut. In the model, the Cgs branch of M1 takes a rail of its own.

At tt, 0.1 mA with 100 pF, where the parts of the model add up to the whole within 1e-12 of it:

| path | VOUT/VIN, model | simulated | difference (dB) | vg/VIN, model | simulated | cut, model | cut, simulated |
|---|---|---|---|---|---|---|---|
| every terminal on VIN (whole) | -9.6 dB, +98 deg | -9.6 dB, +98 deg | +0.0 | 1.4 dB, +0 deg | 1.4 dB, +0 deg |  |  |
| M1 | -9.0 dB, +64 deg | -9.0 dB, +64 deg | +0.0 | 1.2 dB, -3 deg | 1.2 dB, -3 deg | -14.0 dB, +178 deg | -13.9 dB, +178 deg |
| of which Cgs of M1 | -34.1 dB, -116 deg | -34.1 dB, -116 deg | +0.0 | -42.9 dB, +134 deg | -42.9 dB, +134 deg | -9.2 dB, +96 deg | -9.2 dB, +97 deg |
| C1 | -15.2 dB, +178 deg | -15.2 dB, +177 deg | +0.1 | -24.2 dB, +68 deg | -24.1 dB, +67 deg | -9.3 dB, +68 deg | -9.3 dB, +68 deg |
| dynamic biasing | -32.7 dB, +174 deg | -32.7 dB, +175 deg | +0.0 | -41.5 dB, +64 deg | -41.5 dB, +64 deg | -9.8 dB, +94 deg | -9.7 dB, +94 deg |
| pfet mirror | -46.4 dB, -143 deg | -46.0 dB, -143 deg | +0.4 | -55.3 dB, +106 deg | -54.9 dB, +107 deg | -9.6 dB, +97 deg | -9.5 dB, +98 deg |
| sum of the groups | -9.6 dB, +98 deg | -9.6 dB, +98 deg |  |  |  |  |  |

At tt, 10 mA with 100 pF, where the parts of the model add up to the whole within 4e-11 of it:

| path | VOUT/VIN, model | simulated | difference (dB) | vg/VIN, model | simulated | cut, model | cut, simulated |
|---|---|---|---|---|---|---|---|
| every terminal on VIN (whole) | -10.5 dB, +100 deg | -10.5 dB, +100 deg | +0.0 | 0.5 dB, -1 deg | 0.5 dB, -1 deg |  |  |
| M1 | -9.7 dB, +66 deg | -9.7 dB, +66 deg | +0.0 | 0.5 dB, -1 deg | 0.5 dB, -1 deg | -14.8 dB, -178 deg | -14.7 dB, -179 deg |
| of which Cgs of M1 | -29.2 dB, -112 deg | -29.1 dB, -112 deg | +0.1 | -53.5 dB, +76 deg | -53.3 dB, +76 deg | -9.7 dB, +97 deg | -9.7 dB, +97 deg |
| C1 | -16.0 dB, -179 deg | -15.9 dB, -179 deg | +0.1 | -40.2 dB, +9 deg | -40.1 dB, +8 deg | -10.0 dB, +70 deg | -10.0 dB, +70 deg |
| dynamic biasing | -33.7 dB, +178 deg | -33.7 dB, +178 deg | +0.0 | -57.9 dB, +6 deg | -57.9 dB, +6 deg | -10.6 dB, +96 deg | -10.6 dB, +96 deg |
| pfet mirror | -47.7 dB, -137 deg | -47.3 dB, -137 deg | +0.4 | -72.0 dB, +50 deg | -71.6 dB, +51 deg | -10.5 dB, +99 deg | -10.4 dB, +100 deg |
| sum of the groups | -10.5 dB, +100 deg | -10.5 dB, +100 deg |  |  |  |  |  |

At ss_hot, 0.1 mA with 100 pF, where the parts of the model add up to the whole within 4e-12 of it:

| path | VOUT/VIN, model | simulated | difference (dB) | vg/VIN, model | simulated | cut, model | cut, simulated |
|---|---|---|---|---|---|---|---|
| every terminal on VIN (whole) | -6.7 dB, +85 deg | -6.8 dB, +86 deg | -0.1 | 1.8 dB, -1 deg | 1.8 dB, -1 deg |  |  |
| M1 | -6.5 dB, +58 deg | -6.6 dB, +58 deg | -0.1 | 1.5 dB, -5 deg | 1.5 dB, -5 deg | -13.1 dB, +164 deg | -13.1 dB, +164 deg |
| of which Cgs of M1 | -33.2 dB, -122 deg | -33.3 dB, -122 deg | -0.1 | -40.7 dB, +133 deg | -40.8 dB, +133 deg | -6.3 dB, +84 deg | -6.4 dB, +85 deg |
| C1 | -14.3 dB, +163 deg | -14.3 dB, +163 deg | +0.0 | -21.9 dB, +58 deg | -21.9 dB, +58 deg | -6.7 dB, +61 deg | -6.8 dB, +62 deg |
| dynamic biasing | -32.1 dB, +160 deg | -32.1 dB, +161 deg | -0.0 | -39.5 dB, +55 deg | -39.5 dB, +56 deg | -6.8 dB, +82 deg | -6.9 dB, +83 deg |
| pfet mirror | -43.7 dB, -154 deg | -43.4 dB, -153 deg | +0.3 | -51.1 dB, +101 deg | -50.8 dB, +102 deg | -6.6 dB, +85 deg | -6.7 dB, +86 deg |
| sum of the groups | -6.7 dB, +85 deg | -6.8 dB, +86 deg |  |  |  |  |  |

At ss_hot, 10 mA with 100 pF, where the parts of the model add up to the whole within 4e-11 of it:

| path | VOUT/VIN, model | simulated | difference (dB) | vg/VIN, model | simulated | cut, model | cut, simulated |
|---|---|---|---|---|---|---|---|
| every terminal on VIN (whole) | -7.9 dB, +89 deg | -8.0 dB, +90 deg | -0.0 | 0.5 dB, -1 deg | 0.5 dB, -1 deg |  |  |
| M1 | -7.6 dB, +62 deg | -7.7 dB, +62 deg | -0.1 | 0.4 dB, -1 deg | 0.4 dB, -1 deg | -14.3 dB, +170 deg | -14.2 dB, +170 deg |
| of which Cgs of M1 | -28.2 dB, -116 deg | -28.1 dB, -115 deg | +0.0 | -52.1 dB, +73 deg | -52.0 dB, +74 deg | -7.2 dB, +87 deg | -7.2 dB, +87 deg |
| C1 | -15.5 dB, +169 deg | -15.4 dB, +169 deg | +0.0 | -39.5 dB, -2 deg | -39.3 dB, -2 deg | -7.8 dB, +65 deg | -7.9 dB, +65 deg |
| dynamic biasing | -33.5 dB, +166 deg | -33.5 dB, +167 deg | -0.0 | -57.5 dB, -5 deg | -57.4 dB, -4 deg | -8.0 dB, +86 deg | -8.1 dB, +87 deg |
| pfet mirror | -46.2 dB, -143 deg | -45.8 dB, -142 deg | +0.4 | -70.1 dB, +46 deg | -69.7 dB, +47 deg | -7.9 dB, +88 deg | -7.9 dB, +89 deg |
| sum of the groups | -7.9 dB, +89 deg | -8.0 dB, +90 deg |  |  |  |  |  |

At tt, model and simulation agree within 0.4 dB for every group, and within 0.4 dB at ss_hot as well. The M1 group is the largest part in every case, and nearly all of it comes through the channel of M1, because its Cgs alone gives -34.1 dB at tt and 0.1 mA. VIN moves the source of M1, and vg must move with it for M1 to hold its current. C1 is the second part, -15.2 dB at tt and 0.1 mA, and it lies well over 90 deg from the M1 part, so it takes a little off the whole. The other dynamic-biasing devices and the pfet mirror each give at most 0.07 of the whole in magnitude.

### vg and the paths from VOUT

Cc with Rc, and Cgd of M1, join vg to VOUT, so they carry no VIN terminal of their own and show in the voltage of vg per unit VIN (the tables above) and in the currents into vg. The table gives those currents at 1 MHz with every terminal on VIN driven, per volt of VIN, from the model. They add up to nothing.

| current into vg | tt, 0.1 mA | tt, 10 mA | ss_hot, 0.1 mA | ss_hot, 10 mA |
|---|---|---|---|---|
| Cc | 83 uA/V, -107 deg | 76 uA/V, -107 deg | 95 uA/V, -114 deg | 84 uA/V, -114 deg |
| Cgd of M1 | 1 uA/V, -105 deg | 1 uA/V, -105 deg | 1 uA/V, -112 deg | 1 uA/V, -112 deg |
| Cgs and Cgb of M1 | 1 uA/V, -87 deg | 1 uA/V, -104 deg | 2 uA/V, -95 deg | 1 uA/V, -111 deg |
| MB7 | 37 uA/V, +42 deg | 37 uA/V, +41 deg | 39 uA/V, +39 deg | 38 uA/V, +37 deg |
| M3 | 54 uA/V, +97 deg | 48 uA/V, +100 deg | 62 uA/V, +84 deg | 53 uA/V, +88 deg |
| MB3 | 4 uA/V, +39 deg | 4 uA/V, +37 deg | 4 uA/V, +37 deg | 4 uA/V, +35 deg |
| the rest | 0 uA/V, -84 deg | 0 uA/V, +89 deg | 0 uA/V, -116 deg | 0 uA/V, -123 deg |

At tt and 0.1 mA vg moves by 1.17 V per volt of VIN, in phase with it, while vc, the node between Rc and Cc, moves by 0.37 V, so Cc draws 83 uA/V out of vg. The capacitances of M1 to vg carry about 1 uA/V each. The current for Cc comes from M3 (54 uA/V), which passes the current of M2, and from MB7 (37 uA/V), which the C1 path drives through M13 and the mirror. M2 has a gm of 169 uS, so the current of M3 needs 0.32 V per volt of VIN at VOUT, against 0.33 from the split. The rejection at 1 MHz is therefore set by the charge that Cc needs from the error path while vg follows VIN. A smaller Cc, or a Cc whose current does not load vg, helps, and a capacitor from VIN to vg does not, because vg already moves with VIN.

### Candidate changes

Each change below is made to the design as built, in the model and, where the schematic can take it, on a copy of the schematic netlist. Cc is made of six units, so a share of Cc is a number of units, and a unit moved to va has its plate on vg moved to va, the source of the cascode M3, which is a low-impedance node that passes the current of Cc on to vg through M3. C1 to C4 are scaled by their width, because the kit's MIM capacitance is its area. The added MIM capacitor from VIN to vg takes the capacitor corner of Cc. Rc is kept, so the check of Rc·gm1 is not moved. The rows that bind here are pm_0p1ma (45 deg), psrr_10k (40 dB at 10 mA), ring_excess (59.7 %), the load step and the line step (150 mV each), and the stretch row psrr_1meg (20 dB at 10 mA).

PSRR at 1 MHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 6.7 / 7.9 / 8.0 | 10.0 / 10.6 / 10.6 | 9.6 / 10.5 / 10.6 | 8.9 / 10.0 / 10.0 | 12.7 / 13.2 / 13.2 | 6.7 |
| Cc at 2/3 (4 of 6 units) | 9.3 / 10.2 / 10.3 | 12.0 / 12.5 / 12.5 | 12.2 / 12.9 / 12.9 | 12.1 / 12.9 / 13.0 | 15.3 / 15.7 / 15.7 | 9.3 |
| Cc at 1/2 (3 of 6 units) | 10.9 / 11.6 / 11.6 | 12.9 / 13.3 / 13.3 | 13.5 / 14.0 / 14.0 | 14.0 / 14.7 / 14.7 | 16.4 / 16.8 / 16.8 | 10.9 |
| MIM of 1 pF from VIN to vg | 6.5 / 7.9 / 7.9 | 9.9 / 10.6 / 10.6 | 9.5 / 10.5 / 10.5 | 8.7 / 10.0 / 10.0 | 12.5 / 13.2 / 13.2 | 6.5 |
| MIM of 2 pF from VIN to vg | 6.4 / 7.8 / 7.9 | 9.8 / 10.5 / 10.6 | 9.4 / 10.5 / 10.5 | 8.5 / 9.9 / 9.9 | 12.4 / 13.1 / 13.1 | 6.4 |
| MIM of 4 pF from VIN to vg | 6.1 / 7.8 / 7.8 | 9.6 / 10.5 / 10.5 | 9.2 / 10.4 / 10.4 | 8.2 / 9.8 / 9.8 | 12.2 / 13.0 / 13.0 | 6.1 |
| C1 twice | 5.1 / 6.4 / 6.5 | 7.5 / 8.1 / 8.2 | 7.7 / 8.7 / 8.7 | 7.9 / 9.2 / 9.2 | 10.7 / 11.3 / 11.3 | 5.1 |
| C3 twice | 6.5 / 7.8 / 7.8 | 9.7 / 10.4 / 10.4 | 9.4 / 10.3 / 10.3 | 8.7 / 9.9 / 9.9 | 12.4 / 13.0 / 13.0 | 6.5 |
| C1 to C4 twice | 6.0 / 7.3 / 7.3 | 8.7 / 9.3 / 9.3 | 8.6 / 9.5 / 9.5 | 8.5 / 9.6 / 9.7 | 11.3 / 11.9 / 11.9 | 6.0 |
| C2 and C4 twice | 7.6 / 8.7 / 8.7 | 11.0 / 11.6 / 11.6 | 10.5 / 11.3 / 11.3 | 9.6 / 10.6 / 10.6 | 13.3 / 13.8 / 13.8 | 7.6 |
| Cc to va | 14.7 / 14.8 / 14.8 | 14.2 / 14.2 / 14.2 | 15.1 / 15.2 / 15.2 | 16.8 / 16.9 / 16.9 | 16.5 / 16.5 / 16.5 | 14.2 |
| Cc to va, C1 and C3 at 1/2 | 20.1 / 20.2 / 20.2 | 19.6 / 19.7 / 19.7 | 20.7 / 20.7 / 20.7 | 22.5 / 22.6 / 22.6 | 22.2 / 22.2 / 22.2 | 19.6 |
| Cc to va, without C1 and C3 | 41.7 / 39.5 / 39.5 | 45.5 / 43.1 / 43.1 | 43.3 / 42.3 / 42.3 | 40.7 / 40.2 / 40.2 | 44.0 / 43.6 / 43.6 | 39.5 |
| 2 of 6 units of Cc to va | 9.5 / 10.4 / 10.4 | 12.1 / 12.6 / 12.6 | 12.3 / 13.0 / 13.0 | 12.1 / 13.0 / 13.0 | 15.3 / 15.7 / 15.7 | 9.5 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 10.3 / 11.0 / 11.1 | 12.1 / 12.4 / 12.5 | 12.8 / 13.4 / 13.4 | 13.5 / 14.3 / 14.3 | 15.9 / 16.2 / 16.3 | 10.3 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 12.2 / 12.9 / 12.9 | 15.4 / 15.7 / 15.7 | 15.3 / 15.8 / 15.8 | 14.6 / 15.3 / 15.3 | 18.5 / 18.8 / 18.8 | 12.2 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 12.6 / 13.2 / 13.2 | 16.3 / 16.5 / 16.5 | 15.5 / 16.0 / 16.0 | 14.3 / 14.9 / 14.9 | 18.2 / 18.5 / 18.5 | 12.6 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 14.4 / 14.9 / 15.0 | 16.6 / 16.9 / 16.9 | 17.4 / 17.8 / 17.9 | 17.7 / 18.3 / 18.3 | 20.9 / 21.2 / 21.2 | 14.4 |

PSRR at 10 kHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 57.9 / 56.7 / 56.7 | 56.9 / 56.0 / 56.0 | 59.1 / 58.4 / 58.4 | 53.0 / 53.1 / 53.1 | 58.7 / 58.5 / 58.5 | 53.0 |
| Cc at 2/3 (4 of 6 units) | 56.0 / 55.6 / 55.6 | 51.9 / 51.6 / 51.6 | 56.8 / 56.5 / 56.5 | 57.6 / 58.1 / 58.1 | 58.4 / 58.2 / 58.2 | 51.6 |
| Cc at 1/2 (3 of 6 units) | 52.5 / 52.3 / 52.3 | 50.1 / 49.9 / 49.9 | 54.0 / 53.9 / 53.9 | 57.6 / 58.1 / 58.1 | 56.4 / 56.3 / 56.3 | 49.9 |
| MIM of 1 pF from VIN to vg | 57.8 / 56.6 / 56.6 | 57.0 / 56.1 / 56.1 | 59.0 / 58.4 / 58.4 | 52.9 / 52.9 / 52.9 | 58.7 / 58.4 / 58.4 | 52.9 |
| MIM of 2 pF from VIN to vg | 57.7 / 56.4 / 56.4 | 57.1 / 56.2 / 56.2 | 58.9 / 58.3 / 58.3 | 52.8 / 52.8 / 52.8 | 58.6 / 58.3 / 58.3 | 52.8 |
| MIM of 4 pF from VIN to vg | 57.6 / 56.2 / 56.2 | 57.2 / 56.3 / 56.3 | 58.8 / 58.2 / 58.2 | 52.6 / 52.6 / 52.6 | 58.5 / 58.2 / 58.2 | 52.6 |
| C1 twice | 48.7 / 48.6 / 48.6 | 45.3 / 45.2 / 45.2 | 50.3 / 50.2 / 50.2 | 57.7 / 58.2 / 58.2 | 53.5 / 53.4 / 53.4 | 45.2 |
| C3 twice | 59.7 / 58.4 / 58.4 | 54.3 / 53.9 / 53.9 | 59.7 / 59.1 / 59.1 | 54.5 / 54.6 / 54.6 | 59.5 / 59.3 / 59.3 | 53.9 |
| C1 to C4 twice | 47.2 / 47.2 / 47.2 | 44.4 / 44.3 / 44.3 | 49.0 / 48.9 / 48.9 | 56.6 / 56.9 / 56.9 | 52.3 / 52.2 / 52.2 | 44.3 |
| C2 and C4 twice | 58.0 / 56.8 / 56.8 | 57.0 / 56.1 / 56.1 | 59.2 / 58.5 / 58.5 | 53.0 / 53.1 / 53.1 | 58.8 / 58.5 / 58.5 | 53.0 |
| Cc to va | 46.0 / 45.9 / 45.9 | 46.0 / 45.9 / 45.9 | 48.2 / 48.1 / 48.1 | 50.8 / 50.8 / 50.8 | 51.0 / 50.9 / 50.9 | 45.9 |
| Cc to va, C1 and C3 at 1/2 | 51.6 / 51.3 / 51.3 | 51.6 / 51.3 / 51.3 | 53.5 / 53.3 / 53.3 | 55.0 / 55.2 / 55.2 | 55.6 / 55.5 / 55.5 | 51.3 |
| Cc to va, without C1 and C3 | 58.8 / 57.6 / 57.6 | 59.4 / 57.6 / 57.6 | 59.2 / 58.6 / 58.6 | 57.7 / 58.3 / 58.3 | 59.2 / 59.0 / 59.0 | 57.6 |
| 2 of 6 units of Cc to va | 56.0 / 55.6 / 55.6 | 52.0 / 51.7 / 51.7 | 56.8 / 56.6 / 56.6 | 57.6 / 58.1 / 58.1 | 58.4 / 58.2 / 58.2 | 51.7 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 52.6 / 52.4 / 52.4 | 50.1 / 49.9 / 49.9 | 54.1 / 53.9 / 53.9 | 57.6 / 58.1 / 58.1 | 56.4 / 56.3 / 56.3 | 49.9 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 58.5 / 57.3 / 57.3 | 58.8 / 57.3 / 57.3 | 59.1 / 58.6 / 58.6 | 55.9 / 56.1 / 56.1 | 59.1 / 58.8 / 58.8 | 55.9 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 54.0 / 53.3 / 53.3 | 57.7 / 56.3 / 56.3 | 55.8 / 55.5 / 55.5 | 53.6 / 53.6 / 53.6 | 56.9 / 56.7 / 56.7 | 53.3 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 58.1 / 57.3 / 57.3 | 56.3 / 55.4 / 55.4 | 58.6 / 58.2 / 58.2 | 57.7 / 58.2 / 58.2 | 59.1 / 58.9 / 58.9 | 55.4 |

phase margin at 0.1 mA (deg), with 100 pF / with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 69.7 / 102.0 | 68.8 / 101.7 | 64.1 / 99.5 | 61.1 / 96.7 | 60.2 / 96.1 | 60.2 |
| Cc at 2/3 (4 of 6 units) | 52.5 / 96.1 | 52.0 / 95.0 | 47.9 / 93.0 | 45.9 / 91.2 | 45.3 / 90.0 | 45.3 |
| Cc at 1/2 (3 of 6 units) | 41.9 / 90.7 | 41.6 / 90.0 | 37.9 / 88.1 | 36.7 / 86.6 | 36.0 / 85.6 | 36.0 |
| MIM of 1 pF from VIN to vg | 68.1 / 101.7 | 67.0 / 101.4 | 62.6 / 99.2 | 59.9 / 96.5 | 58.9 / 95.9 | 58.9 |
| MIM of 2 pF from VIN to vg | 66.8 / 101.4 | 65.5 / 101.1 | 61.3 / 99.0 | 58.9 / 96.3 | 57.8 / 95.7 | 57.8 |
| MIM of 4 pF from VIN to vg | 64.5 / 100.8 | 62.7 / 100.5 | 59.2 / 98.5 | 57.3 / 95.8 | 56.0 / 95.3 | 56.0 |
| C1 twice | 67.6 / 99.4 | 67.4 / 99.3 | 62.7 / 97.4 | 59.7 / 95.1 | 59.4 / 94.6 | 59.4 |
| C3 twice | 69.3 / 101.4 | 68.5 / 101.2 | 63.7 / 99.0 | 60.7 / 96.2 | 59.9 / 95.6 | 59.9 |
| C1 to C4 twice | 69.6 / 107.7 | 68.4 / 106.4 | 63.2 / 104.2 | 60.6 / 101.6 | 59.3 / 99.7 | 59.3 |
| C2 and C4 twice | 72.1 / 112.7 | 69.9 / 110.5 | 64.8 / 108.2 | 62.7 / 105.0 | 60.2 / 102.4 | 60.2 |
| Cc to va | 99.5 / 104.5 | 99.3 / 105.1 | 94.4 / 102.6 | 88.1 / 99.4 | 86.7 / 99.0 | 86.7 |
| Cc to va, C1 and C3 at 1/2 | 101.5 / 106.2 | 101.0 / 106.8 | 96.0 / 104.2 | 89.4 / 100.8 | 87.5 / 100.2 | 87.5 |
| Cc to va, without C1 and C3 | 104.3 / 108.6 | 103.6 / 109.4 | 98.4 / 106.7 | 91.5 / 102.9 | 88.7 / 102.1 | 88.7 |
| 2 of 6 units of Cc to va | 67.0 / 95.5 | 65.8 / 94.5 | 60.9 / 92.7 | 57.5 / 90.2 | 56.2 / 88.7 | 56.2 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 65.5 / 88.5 | 65.3 / 88.4 | 60.5 / 86.8 | 56.3 / 84.6 | 56.1 / 84.0 | 56.1 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 66.8 / 89.9 | 66.1 / 89.7 | 61.3 / 88.0 | 57.2 / 85.7 | 56.5 / 85.0 | 56.5 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 67.7 / 91.0 | 66.7 / 90.7 | 61.9 / 89.0 | 57.8 / 86.4 | 56.9 / 85.7 | 56.9 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 68.1 / 86.9 | 68.3 / 87.2 | 63.3 / 85.7 | 58.5 / 83.6 | 58.6 / 83.4 | 58.5 |

phase margin of the Miller loop through Rc at 0.1 mA (deg), with 100 pF / with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 86.2 / 81.9 | 85.8 / 77.5 | 86.5 / 82.9 | 89.7 / 88.4 | 88.4 / 85.1 | 77.5 |
| Cc at 2/3 (4 of 6 units) | 84.1 / 82.7 | 83.4 / 78.3 | 84.1 / 83.7 | 88.2 / 89.2 | 86.2 / 86.1 | 78.3 |
| Cc at 1/2 (3 of 6 units) | 81.9 / 83.4 | 80.9 / 79.2 | 81.8 / 84.5 | 86.7 / 90.1 | 83.9 / 87.0 | 79.2 |
| MIM of 1 pF from VIN to vg | 85.9 / 85.3 | 85.0 / 81.6 | 86.3 / 86.1 | 90.1 / 90.8 | 88.3 / 88.3 | 81.6 |
| MIM of 2 pF from VIN to vg | 85.9 / 87.4 | 84.5 / 84.4 | 86.2 / 88.2 | 90.7 / 92.5 | 88.3 / 90.3 | 84.4 |
| MIM of 4 pF from VIN to vg | 86.2 / 90.0 | 84.1 / 87.6 | 86.6 / 90.9 | 92.2 / 94.7 | 88.9 / 93.1 | 84.1 |
| C1 twice | 87.0 / 82.0 | 86.6 / 77.5 | 87.2 / 82.9 | 90.0 / 88.4 | 89.0 / 85.1 | 77.5 |
| C3 twice | 86.3 / 81.8 | 85.9 / 77.3 | 86.6 / 82.7 | 89.8 / 88.2 | 88.5 / 84.9 | 77.3 |
| C1 to C4 twice | 83.1 / 81.5 | 83.1 / 76.8 | 83.0 / 82.3 | 85.7 / 87.9 | 84.9 / 84.4 | 76.8 |
| C2 and C4 twice | 81.9 / 81.6 | 81.9 / 77.1 | 81.8 / 82.5 | 84.9 / 88.1 | 83.9 / 84.7 | 77.1 |
| Cc to va | 26.0 / 43.8 | 24.0 / 44.0 | 28.4 / 48.4 | 31.8 / 54.4 | 29.7 / 55.1 | 24.0 |
| Cc to va, C1 and C3 at 1/2 | 26.8 / 44.4 | 24.6 / 44.6 | 29.0 / 49.1 | 32.1 / 55.2 | 30.1 / 55.9 | 24.6 |
| Cc to va, without C1 and C3 | 27.8 / 46.0 | 25.4 / 46.0 | 29.8 / 50.8 | 32.3 / 57.0 | 30.6 / 57.5 | 25.4 |
| 2 of 6 units of Cc to va | 80.1 / 83.4 | 80.0 / 79.3 | 80.7 / 84.5 | 82.9 / 89.8 | 82.3 / 86.9 | 79.3 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 74.1 / 84.3 | 73.1 / 80.5 | 75.3 / 85.5 | 78.1 / 90.8 | 76.7 / 88.0 | 73.1 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 73.6 / 84.3 | 72.8 / 80.6 | 74.8 / 85.6 | 77.5 / 90.9 | 76.3 / 88.2 | 72.8 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 73.2 / 84.4 | 72.6 / 80.7 | 74.4 / 85.7 | 77.1 / 90.9 | 75.9 / 88.3 | 72.6 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 63.0 / 85.5 | 61.6 / 82.1 | 64.5 / 86.9 | 67.9 / 92.2 | 65.9 / 89.8 | 61.6 |

The changes that the schematic can take were simulated with benches/psrr.sp, benches/loop.sp, benches/ring.sp, benches/load_step.sp and benches/line_step.sp on copies of the schematic netlist in build/psrr-paths/candidates, one folder a change, at the same cases:

PSRR at 1 MHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 6.8 / 8.0 / 8.0 | 10.1 / 10.7 / 10.7 | 9.6 / 10.5 / 10.5 | 8.7 / 9.9 / 9.9 | 12.5 / 13.0 / 13.1 | 6.8 |
| Cc at 2/3 (4 of 6 units) | 9.3 / 10.3 / 10.3 | 12.1 / 12.5 / 12.5 | 12.1 / 12.8 / 12.8 | 11.9 / 12.8 / 12.8 | 15.1 / 15.5 / 15.5 | 9.3 |
| C2 and C4 twice | 7.6 / 8.7 / 8.8 | 11.1 / 11.6 / 11.6 | 10.4 / 11.2 / 11.3 | 9.4 / 10.5 / 10.5 | 13.1 / 13.6 / 13.6 | 7.6 |
| Cc to va | 14.6 / 14.7 / 14.7 | 14.2 / 14.2 / 14.2 | 15.0 / 15.1 / 15.1 | 16.6 / 16.7 / 16.7 | 16.3 / 16.3 / 16.3 | 14.2 |
| Cc to va, C1 and C3 at 1/2 | 19.6 / 19.7 / 19.7 | 19.1 / 19.2 / 19.2 | 20.3 / 20.4 / 20.4 | 22.2 / 22.3 / 22.3 | 21.9 / 21.9 / 21.9 | 19.1 |
| Cc to va, without C1 and C3 | 42.0 / 39.7 / 39.7 | 46.1 / 43.6 / 43.6 | 43.5 / 42.4 / 42.4 | 40.7 / 40.2 / 40.2 | 44.0 / 43.5 / 43.5 | 39.7 |
| 2 of 6 units of Cc to va | 9.5 / 10.4 / 10.4 | 12.2 / 12.6 / 12.7 | 12.2 / 12.9 / 12.9 | 11.9 / 12.8 / 12.8 | 15.1 / 15.5 / 15.5 | 9.5 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 10.3 / 11.1 / 11.1 | 12.2 / 12.5 / 12.6 | 12.8 / 13.3 / 13.3 | 13.3 / 14.1 / 14.1 | 15.6 / 16.0 / 16.0 | 10.3 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 12.2 / 12.9 / 12.9 | 15.3 / 15.7 / 15.7 | 15.2 / 15.7 / 15.8 | 14.5 / 15.2 / 15.2 | 18.3 / 18.6 / 18.6 | 12.2 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 12.8 / 13.3 / 13.4 | 16.5 / 16.7 / 16.7 | 15.6 / 16.0 / 16.0 | 14.2 / 14.8 / 14.8 | 18.1 / 18.4 / 18.4 | 12.8 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 14.4 / 14.9 / 14.9 | 16.4 / 16.7 / 16.7 | 17.2 / 17.6 / 17.7 | 17.6 / 18.1 / 18.1 | 20.6 / 20.9 / 20.9 | 14.4 |

PSRR at 10 kHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 58.0 / 56.8 / 56.8 | 57.0 / 56.1 / 56.1 | 59.0 / 58.4 / 58.4 | 52.8 / 52.9 / 52.9 | 58.5 / 58.3 / 58.3 | 52.8 |
| Cc at 2/3 (4 of 6 units) | 56.0 / 55.6 / 55.6 | 52.0 / 51.7 / 51.7 | 56.8 / 56.5 / 56.5 | 57.4 / 58.0 / 58.0 | 58.2 / 58.1 / 58.1 | 51.7 |
| C2 and C4 twice | 58.2 / 56.9 / 56.9 | 57.1 / 56.2 / 56.2 | 59.1 / 58.5 / 58.5 | 52.8 / 52.9 / 52.9 | 58.6 / 58.3 / 58.3 | 52.8 |
| Cc to va | 46.1 / 46.0 / 46.0 | 46.2 / 46.0 / 46.0 | 48.2 / 48.1 / 48.1 | 50.6 / 50.6 / 50.6 | 50.8 / 50.7 / 50.7 | 46.0 |
| Cc to va, C1 and C3 at 1/2 | 51.3 / 51.0 / 51.0 | 51.3 / 51.0 / 51.0 | 53.2 / 53.0 / 53.0 | 54.7 / 55.0 / 55.0 | 55.3 / 55.2 / 55.2 | 51.0 |
| Cc to va, without C1 and C3 | 58.8 / 57.6 / 57.6 | 59.5 / 57.7 / 57.7 | 59.1 / 58.6 / 58.6 | 57.5 / 58.2 / 58.2 | 59.1 / 58.8 / 58.8 | 57.5 |
| 2 of 6 units of Cc to va | 56.1 / 55.7 / 55.7 | 52.1 / 51.8 / 51.8 | 56.8 / 56.5 / 56.5 | 57.4 / 58.0 / 58.0 | 58.3 / 58.1 / 58.1 | 51.8 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 52.6 / 52.4 / 52.4 | 50.2 / 50.0 / 50.0 | 54.0 / 53.9 / 53.9 | 57.4 / 58.0 / 58.0 | 56.3 / 56.1 / 56.1 | 50.0 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 58.9 / 57.6 / 57.6 | 58.5 / 57.1 / 57.1 | 59.2 / 58.6 / 58.6 | 55.7 / 56.0 / 56.0 | 58.9 / 58.7 / 58.7 | 55.7 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 54.8 / 54.0 / 54.0 | 58.7 / 57.0 / 57.0 | 56.2 / 55.8 / 55.8 | 53.5 / 53.6 / 53.6 | 56.8 / 56.6 / 56.6 | 53.5 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 57.8 / 57.0 / 57.0 | 55.8 / 55.1 / 55.1 | 58.4 / 58.0 / 58.0 | 57.5 / 58.1 / 58.1 | 58.9 / 58.7 / 58.7 | 55.1 |

phase margin at 0.1 mA (deg), with 100 pF / with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 68.9 / 101.9 | 67.6 / 101.4 | 63.7 / 99.7 | 61.4 / 97.2 | 60.4 / 96.6 | 60.4 |
| Cc at 2/3 (4 of 6 units) | 51.4 / 95.4 | 50.6 / 94.2 | 47.0 / 92.6 | 45.6 / 91.2 | 44.9 / 89.9 | 44.9 |
| C2 and C4 twice | 70.4 / 111.9 | 67.9 / 109.4 | 63.8 / 107.9 | 62.5 / 105.6 | 59.9 / 102.9 | 59.9 |
| Cc to va | 99.5 / 104.8 | 98.8 / 105.1 | 94.5 / 103.0 | 88.7 / 100.1 | 87.1 / 99.7 | 87.1 |
| Cc to va, C1 and C3 at 1/2 | 101.4 / 106.5 | 100.4 / 106.7 | 96.0 / 104.7 | 90.0 / 101.5 | 87.9 / 101.1 | 87.9 |
| Cc to va, without C1 and C3 | 104.6 / 109.1 | 103.1 / 109.5 | 98.5 / 107.3 | 92.3 / 103.8 | 89.0 / 103.2 | 89.0 |
| 2 of 6 units of Cc to va | 65.9 / 95.2 | 64.3 / 93.9 | 60.3 / 92.7 | 57.7 / 90.7 | 56.3 / 89.2 | 56.3 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 65.0 / 88.7 | 64.4 / 88.4 | 60.3 / 87.1 | 56.7 / 85.1 | 56.5 / 84.5 | 56.5 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 66.2 / 90.2 | 65.1 / 89.7 | 61.0 / 88.3 | 57.6 / 86.2 | 57.0 / 85.5 | 57.0 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 67.0 / 91.2 | 65.6 / 90.6 | 61.6 / 89.3 | 58.3 / 87.0 | 57.4 / 86.3 | 57.4 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 68.0 / 87.4 | 67.8 / 87.6 | 63.4 / 86.1 | 59.1 / 84.0 | 59.2 / 83.9 | 59.1 |

ring_excess after a load step of a tenth of ILOAD (%), at 0.1 mA with 100 pF / 0.1 mA with none / 1 mA with 100 pF / 10 mA with 100 pF, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 35.6 / 0.0 / 0.0 / 0.0 | 36.3 / 0.0 / 0.6 / 0.0 | 43.6 / 0.0 / 0.4 / 0.0 | 44.0 / 0.0 / 0.0 / 0.0 | 45.6 / 0.0 / 0.9 / 0.0 | 45.6 |
| Cc at 2/3 (4 of 6 units) | 77.3 / 1.7 / 5.4 / 1.2 | 76.1 / 2.6 / 6.3 / 2.4 | 89.3 / 2.4 / 6.7 / 2.1 | 90.7 / 1.3 / 6.1 / 1.1 | 91.1 / 2.7 / 7.1 / 2.5 | 91.1 |
| C2 and C4 twice | 55.9 / 1.2 / 3.4 / 0.5 | 56.1 / 2.3 / 4.8 / 1.7 | 66.5 / 2.3 / 5.2 / 1.6 | 65.1 / 1.0 / 4.0 / 0.5 | 68.0 / 2.7 / 5.9 / 2.2 | 68.0 |
| Cc to va | 475.5 / 136.8 / 15367.6 / 1243.9 | 730.1 / 143.0 / 30279.7 / 1931.9 | 454.9 / 113.7 / 7650.6 / 1602.4 | 357.8 / 83.8 / 1655.2 / 950.2 | 503.4 / 88.6 / 3073.1 / 1091.7 | 30279.7 |
| Cc to va, C1 and C3 at 1/2 | 437.7 / 139.0 / 25762.4 / 1470.5 | 678.4 / 144.9 / 30189.5 / 2462.7 | 422.7 / 116.2 / 9787.9 / 1914.5 | 341.9 / 83.8 / 1628.6 / 1037.4 | 474.7 / 90.0 / 3225.6 / 1200.5 | 30189.5 |
| Cc to va, without C1 and C3 | 387.9 / 137.8 / 25094.8 / 1911.9 | 610.9 / 142.6 / 29656.4 / 3722.8 | 383.1 / 114.5 / 13050.8 / 2446.8 | 328.3 / 80.4 / 1544.6 / 1131.3 | 442.9 / 90.6 / 3317.8 / 1334.7 | 29656.4 |
| 2 of 6 units of Cc to va | 46.3 / 0.2 / 1.3 / 0.0 | 44.8 / 1.0 / 2.4 / 0.7 | 55.0 / 0.8 / 2.3 / 0.5 | 58.9 / 0.0 / 1.6 / 0.0 | 58.7 / 1.1 / 3.0 / 0.9 | 58.9 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 35.7 / 0.0 / 0.0 / 0.0 | 34.7 / 0.0 / 0.0 / 0.0 | 43.0 / 0.0 / 0.0 / 0.0 | 49.7 / 0.0 / 0.0 / 0.0 | 48.4 / 0.0 / 0.3 / 0.0 | 49.7 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 39.0 / 0.0 / 0.0 / 0.0 | 37.6 / 0.0 / 0.3 / 0.0 | 46.2 / 0.0 / 0.0 / 0.0 | 52.2 / 0.0 / 0.0 / 0.0 | 51.4 / 0.0 / 0.4 / 0.0 | 52.2 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 41.3 / 0.0 / 0.0 / 0.0 | 39.7 / 0.0 / 0.4 / 0.0 | 48.5 / 0.0 / 0.0 / 0.0 | 53.8 / 0.0 / 0.0 / 0.0 | 53.5 / 0.0 / 0.5 / 0.0 | 53.8 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 44.6 / 0.0 / 0.0 / 0.0 | 50.0 / 0.0 / 0.0 / 0.0 | 50.3 / 0.0 / 0.0 / 0.0 | 54.8 / 0.0 / 0.4 / 0.0 | 58.4 / 0.0 / 0.7 / 0.0 | 58.4 |

undershoot of the load step from 0.1 to 10 mA (mV), with 100 pF / with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 125.3 / 110.9 | 65.7 / 57.3 | 90.0 / 78.4 | 121.9 / 106.2 | 62.5 / 53.6 | 125.3 |
| Cc at 2/3 (4 of 6 units) | 115.4 / 98.3 | 60.3 / 50.5 | 82.9 / 69.5 | 112.8 / 94.8 | 57.5 / 47.3 | 115.4 |
| C2 and C4 twice | fails / fails | 63.9 / 55.3 | 87.6 / 75.7 | 119.2 / 102.9 | 61.0 / 51.8 | fails |
| Cc to va | 33.8 / 37.7 | 19.1 / 21.8 | 25.4 / 27.6 | 35.1 / 37.1 | 19.3 / 19.1 | 37.7 |
| Cc to va, C1 and C3 at 1/2 | 33.5 / 37.5 | 18.9 / 21.6 | 25.2 / 27.4 | 35.0 / 36.9 | 19.2 / 18.9 | 37.5 |
| Cc to va, without C1 and C3 | 33.1 / 37.1 | 18.6 / 21.3 | 25.0 / 27.1 | 35.0 / 36.6 | 19.1 / 18.7 | 37.1 |
| 2 of 6 units of Cc to va | 91.1 / 79.2 | 48.5 / 41.2 | 66.5 / 56.4 | 90.8 / 77.4 | 47.0 / 39.5 | 91.1 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 78.9 / 64.6 | 43.1 / 34.2 | 57.8 / 46.4 | 78.6 / 63.5 | 41.6 / 32.8 | 78.9 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 78.7 / 64.4 | 42.9 / 34.1 | 57.7 / 46.3 | 78.5 / 63.5 | 41.5 / 32.7 | 78.7 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 78.6 / 64.4 | 42.8 / 34.0 | 57.6 / 46.3 | 78.6 / 63.5 | 41.4 / 32.7 | 78.6 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 68.1 / 51.4 | 37.1 / 28.2 | 49.5 / 37.4 | 66.4 / 50.5 | 36.0 / 26.8 | 68.1 |

overshoot of the load step back to 0.1 mA (mV), with 100 pF / with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 98.2 / 124.5 | 52.0 / 63.5 | 67.9 / 84.9 | 89.8 / 114.2 | 47.4 / 57.9 | 124.5 |
| Cc at 2/3 (4 of 6 units) | 80.8 / 104.0 | 43.5 / 53.7 | 56.8 / 72.3 | 75.0 / 97.6 | 40.0 / 49.4 | 104.0 |
| C2 and C4 twice | fails / fails | 50.2 / 61.4 | 65.8 / 82.5 | 87.3 / 111.3 | 46.0 / 56.4 | fails |
| Cc to va | 26.8 / 39.5 | 14.5 / 19.8 | 20.0 / 28.4 | 28.5 / 42.9 | 15.0 / 19.9 | 42.9 |
| Cc to va, C1 and C3 at 1/2 | 26.6 / 38.9 | 14.4 / 19.6 | 19.8 / 28.1 | 28.4 / 41.6 | 14.9 / 19.7 | 41.6 |
| Cc to va, without C1 and C3 | 26.4 / 38.7 | 14.2 / 19.2 | 19.7 / 27.7 | 28.2 / 42.4 | 14.9 / 19.6 | 42.4 |
| 2 of 6 units of Cc to va | 85.0 / 108.6 | 45.0 / 55.6 | 58.9 / 75.5 | 78.9 / 103.1 | 41.2 / 51.5 | 108.6 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 77.1 / 100.7 | 40.8 / 51.3 | 53.5 / 69.8 | 71.5 / 95.6 | 37.3 / 47.5 | 100.7 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 76.8 / 100.3 | 40.6 / 51.1 | 53.4 / 69.5 | 71.3 / 95.4 | 37.2 / 47.4 | 100.3 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 76.7 / 100.1 | 40.5 / 50.9 | 53.3 / 69.4 | 71.2 / 95.2 | 37.1 / 47.3 | 100.1 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 65.4 / 88.4 | 34.6 / 44.6 | 45.8 / 61.2 | 61.3 / 84.6 | 31.8 / 41.6 | 88.4 |

undershoot of the line step from 1.62 to 1.98 V and back with 100 pF (mV), at 0.1 mA / at 10 mA, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 26.4 / 21.4 | 26.0 / 22.4 | 20.7 / 16.7 | 24.3 / 19.4 | 16.8 / 13.5 | 26.4 |
| Cc at 2/3 (4 of 6 units) | 26.7 / 22.9 | 30.6 / 28.1 | 21.9 / 19.0 | 17.3 / 13.6 | 16.1 / 13.7 | 30.6 |
| C2 and C4 twice | 26.0 / 20.6 | 23.4 / 19.5 | 20.4 / 16.1 | 23.8 / 18.6 | 16.5 / 13.0 | 26.0 |
| Cc to va | 31.7 / 32.2 | 36.7 / 37.0 | 26.0 / 26.4 | 16.9 / 17.4 | 18.5 / 18.9 | 37.0 |
| Cc to va, C1 and C3 at 1/2 | 15.1 / 15.4 | 16.2 / 16.4 | 11.8 / 12.0 | 7.7 / 8.0 | 8.1 / 8.3 | 16.4 |
| Cc to va, without C1 and C3 | 0.9 / 1.1 | 0.7 / 0.8 | 0.8 / 1.0 | 1.1 / 1.2 | 0.8 / 0.9 | 1.2 |
| 2 of 6 units of Cc to va | 24.4 / 21.2 | 28.3 / 26.2 | 20.2 / 17.6 | 16.0 / 12.8 | 14.9 / 12.8 | 28.3 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 27.0 / 24.7 | 31.5 / 30.0 | 21.8 / 20.0 | 14.4 / 12.1 | 15.8 / 14.2 | 31.5 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 14.2 / 11.3 | 13.8 / 11.8 | 11.3 / 8.9 | 13.4 / 10.5 | 9.3 / 7.3 | 14.2 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 15.2 / 12.3 | 10.5 / 8.4 | 12.1 / 9.6 | 14.3 / 11.3 | 9.9 / 7.8 | 15.2 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 13.8 / 11.6 | 14.8 / 13.3 | 10.8 / 9.0 | 9.2 / 7.0 | 7.8 / 6.2 | 14.8 |

overshoot of the line step with 100 pF (mV), at 0.1 mA / at 10 mA, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| as built | 22.6 / 18.6 | 17.5 / 14.5 | 17.9 / 14.6 | 21.1 / 17.1 | 14.5 / 11.9 | 22.6 |
| Cc at 2/3 (4 of 6 units) | 20.6 / 16.7 | 19.6 / 17.0 | 16.9 / 13.8 | 15.7 / 12.6 | 12.7 / 10.3 | 20.6 |
| C2 and C4 twice | 22.3 / 18.0 | 16.6 / 13.4 | 17.6 / 14.1 | 20.7 / 16.5 | 14.2 / 11.5 | 22.3 |
| Cc to va | 20.8 / 21.4 | 19.2 / 19.5 | 16.7 / 17.0 | 12.9 / 13.4 | 12.3 / 12.6 | 21.4 |
| Cc to va, C1 and C3 at 1/2 | 12.1 / 12.5 | 11.5 / 11.7 | 9.4 / 9.6 | 6.8 / 7.1 | 6.7 / 6.9 | 12.5 |
| Cc to va, without C1 and C3 | 0.9 / 1.0 | 0.8 / 0.8 | 0.9 / 0.9 | 1.1 / 1.1 | 0.8 / 0.9 | 1.1 |
| 2 of 6 units of Cc to va | 19.7 / 16.1 | 19.2 / 16.7 | 16.2 / 13.3 | 15.0 / 12.1 | 12.2 / 10.0 | 19.7 |
| 3 of 6 units of Cc to va, C2 and C4 at 1/2 | 21.2 / 18.2 | 20.2 / 18.0 | 17.0 / 14.7 | 12.9 / 10.2 | 12.8 / 10.8 | 21.2 |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 13.7 / 10.9 | 11.7 / 9.5 | 10.8 / 8.6 | 12.9 / 10.2 | 8.9 / 7.0 | 13.7 |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 14.6 / 11.7 | 10.0 / 8.0 | 11.6 / 9.1 | 13.7 / 10.7 | 9.4 / 7.4 | 14.6 |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 12.5 / 9.9 | 12.3 / 10.5 | 9.8 / 7.7 | 9.1 / 7.0 | 7.2 / 5.5 | 12.5 |

These runs failed their measurement, and the tables show them as failing:

- C2 and C4 twice, undershoot_mv at ss_hot with 100 pF of CLOAD: measure load_step: load step: VOUT moves by 0.121 mV in the second half of the hold ending at 8 us, not settled
- C2 and C4 twice, overshoot_mv at ss_hot with 100 pF of CLOAD: measure load_step: load step: VOUT moves by 0.121 mV in the second half of the hold ending at 8 us, not settled
- C2 and C4 twice, undershoot_mv at ss_hot with 0 pF of CLOAD: measure load_step: load step: VOUT moves by 0.118 mV in the second half of the hold ending at 8 us, not settled
- C2 and C4 twice, overshoot_mv at ss_hot with 0 pF of CLOAD: measure load_step: load step: VOUT moves by 0.118 mV in the second half of the hold ending at 8 us, not settled

#### What the changes buy

As built, the worst PSRR at 1 MHz is 6.7 dB in the model and 6.8 dB on the schematic, both at ss_hot with 0.1 mA. The figures below are the worst over the five corners, on the schematic where it was simulated.

- A smaller Cc raises the loop gain at 1 MHz, but Cc at 2/3 gains only +2.6 dB and leaves 44.9 deg of phase margin and a ring_excess of 91 %, so it misses pm_0p1ma and ring_excess. Cc at 1/2 leaves 36.0 deg in the model.
- A MIM capacitor from VIN to vg lowers the rejection (by 0.6 dB with 4 pF) and the phase margin (to 56.0 deg), because vg already moves with VIN and the capacitor only loads it.
- C1 twice costs 1.6 dB at 1 MHz and brings PSRR at 10 kHz down to 45.2 dB, because the C1 path is what cancels most of the M1 path at 10 kHz. C3 twice and C1 to C4 twice change 1 MHz by -0.2 and -0.7 dB.
- C2 and C4 twice gain +0.9 dB, with a ring_excess of 68 % and a load step that does not settle in its hold, so they miss ring_excess and the load step.
- With every unit of Cc on va, the current of Cc no longer loads vg, and the rejection rises by +7.4 dB, with load steps of at most 43 mV. Without C1 and C3 as well it reaches 39.7 dB, so once Cc has left vg the C1 and C3 paths set the rejection at 1 MHz. The Miller loop through Rc is then nearly unstable, with 24.0 deg in the model, and ring_excess reaches 30280 %, which the phase margin at the probe does not show.
- Moving part of Cc leaves the Miller loop most of its phase margin. Halving C2 and C4 with it keeps ring_excess below its limit, and a smaller C1 and C3 take down the path that is left.

#### Three attempts

These are the changes to try on extracted layouts, in this order. None of them reaches 20 dB at ss_hot on the schematic, and the sign-off of the extracted cell as built measured less than the schematic (6.3 against 6.8 dB).

| change | PSRR at 1 MHz (dB) | at 10 kHz (dB) | PM (deg) | PM of the Miller loop, model (deg) | ring_excess (%) | load step (mV) | line step (mV) | rows missed |
|---|---|---|---|---|---|---|---|---|
| as built | 6.8 | 52.8 | 60.4 | 77.5 | 45.6 | 125.3 | 26.4 | no row |
| 3 of 6 units of Cc to va, C1 to C4 at 1/2 | 12.2 | 55.7 | 57.0 | 72.8 | 52.2 | 100.3 | 14.2 | no row |
| 4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4 | 14.4 | 55.1 | 59.1 | 61.6 | 58.4 | 88.4 | 14.8 | no row |
| 3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2 | 12.8 | 53.5 | 57.4 | 72.6 | 53.8 | 100.1 | 15.2 | no row |

The load and line steps give the larger of the undershoot and the overshoot, and the last column names the binding rows listed above that the change misses on the schematic. The other rows, such as start-up and the other ring figures, were not run for the candidates.

The first keeps coupling_ratio and has the most margin on ring_excess. The second moves one more unit and gains more, with the least margin on ring_excess, which extraction can use up. The third keeps the coupling from VOUT of the first and cuts the coupling from VIN further. A smaller C1 or C3 also lowers the swing that the dynamic biasing gives M13 and M27 in a line step, which the sizer sets for the VIN range, and the line-step column shows that the cell still holds its rows. The sizer was not changed for these candidates, so each runs on a copy of sizes.toml and of the schematic netlist changed to match.

<!-- End of the section written by doc/psrr_paths.py. -->

## Three attempts, and the split of Cc

Each attempt was first run on the schematic at the five corners, 10 mA and 0 and 100 pF, with every binding row's
testbench where the row could move. The table gives PSRR at 1 MHz at each corner (the worse of the two CLOAD) and the
binding rows each attempt misses. The runs were made with `signoff sim signoff/ldo_analog_rail.toml BENCHES
--schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on copies of the schematic netlist of commit
ce654ea so changed. Attempts 3 and 4 ran the loop and PSRR benches alone, because 3 lowered PSRR and 4 already
missed two binding rows of the loop.

| attempt | ss_hot | ss_cold | tt | ff_hot | ff_cold | benches run | binding rows missed (worst) |
|---|---|---|---|---|---|---|---|
| as built (psrr and loop only) | 8.0 | 10.7 | 10.5 | 9.9 | 13.0 | 5 rows | none |
| 1: Cc at 5 of 6 units | 9.0 | 11.6 | 11.6 | 11.2 | 14.3 | 19 rows | ring_excess 63.7 (ff_cold cload=100p iload=0.1m) |
| 2: C1 and C3 at half | 8.4 | 11.6 | 10.9 | 9.8 | 13.1 | 19 rows | none |
| 1 and 2 together | 9.7 | 12.9 | 12.3 | 11.2 | 14.6 | 19 rows | ring_excess 65.8 (ff_cold cload=100p iload=0.1m) |
| 3: 4 MIM units from VIN to vg | 7.7 | 10.5 | 10.2 | 9.5 | 12.7 | 5 rows | none |
| 4: all of Cc on va, C1 and C3 at half, C2 and C4 twice | 22.2 | 21.8 | 22.7 | 24.3 | 24.0 | 5 rows | pm_1ma -12.0 (ff_cold cload=100p iload=1m); pm_10ma 3.9 (ss_hot cload=100p iload=10m) |
| 5: 1 unit of Cc on vg and 5 on va, C1 and C3 at half | 18.8 | 19.5 | 20.6 | 21.9 | 23.0 | 22 rows | ring_excess 127.3 (ff_cold cload=100p iload=0.1m) |
| 6: 3 units on vg and 6 on va, C1 and C3 at half (adopted) | 13.9 | 16.6 | 16.4 | 15.7 | 18.9 | 22 rows | none |

Fewer Cc units raise the loop gain at 1 MHz, but the ringing of the loop at 0.1 mA with 100 pF grows past the
ring_excess limit before PSRR gains 2 dB. A capacitor from VIN to `vg` should make `vg` follow VIN, but four units
(about 7 pF) lower PSRR at 1 MHz by 0.3 dB on the schematic, and in the model 1 to 4 pF lower it as well, with the
phase margin falling by up to 4.2 deg, because the capacitor loads `vg` and costs loop gain at 1 MHz. Moving Cc to
the source of the cascode M3 (`va`) is the classic cascode compensation: the current of Cc reaches `vg` through M3,
so moving Cc there keeps the loop's bandwidth. The path study above shows why it helps: at 1 MHz `vg` follows VIN,
so a Cc from `vg` to VOUT draws a current that M3 can supply only when the error transistor sees VOUT move, while
`va` does not follow VIN and a capacitor there draws none. It gives more than 20 dB at every corner on the
schematic, but with all of Cc on `va` a pole pair near 30 MHz crosses the loop gain at 1 and 10 mA (-12 deg of phase
margin at ff_cold). A part of Cc on `vg` damps that pair, and the rest of the capacitance on `va` sets how much PSRR
is kept. With half of the Cc of expression 3 on `vg` and the whole of it again on `va` (attempt 6, with C2 and C4 at
their old size), every binding row holds on the schematic with ring_excess at 48.0 % against 59.7 %, and this split
went into the sizer (sizing.cc_miller_share and sizing.cc_cascode_share, README section on sizing) and the design.
It costs three MIM units (area 41137 um² against 34942 um², within the 50000 um² of the area row).

The sizer's design differs from attempt 6 in C2 and C4, which coupling_ratio halves with C1 and C3; on the schematic
it gives 13.35 dB at ss_hot and ring_excess 36.2 % (the fresh review of the change, R15-9 of the design review).
After extraction the split gives PSRR at 1 MHz of 11.0 dB at ss_hot with 100 pF and 10 mA, 12.8 dB at ss_cold, 13.0
dB at tt and ff_hot and 15.2 dB at ff_cold, against 6.3 dB at ss_hot before it (the split column above). The same
split also takes the load step from 135.1 to 78.3 mV of undershoot and from 132.9 to 103.6 mV of overshoot at
ss_hot, the line step to 19.8 and 27.7 mV, and the phase margin at 0.1 mA to 71.9 deg, while ring_excess is 45.0 %
at ff_hot with 100 pF and 0.1 mA (the ring bench at ff_hot and ff_cold, the corners where it peaks, on the same
layout), and the quiescent current does not move. The stretch row of 20 dB is still missed at every corner, and
signoff/pending keeps it with this figure, the three attempts and the study above.

## Crossings

`make crossings` ran once on the design with the split of Cc, with every bench of the crossing run (load_reg, dc,
loop, psrr, startup, ring, load_step and line_step) on the schematic at the 13 crossings of process, supply,
temperature and passives, and ended at 2026-12-25 10:39 UTC ("Corner crossings of ldo_analog_rail"). Every binding
row is met at every crossing. The ring_quiet miss of 0.149 % at ff_hot_1v62 of the run before, at commit 353bb49, is
gone: that crossing now gives 0.013 %. PSRR at 1 MHz, a stretch row, lies between 13.2 dB (ff_rchigh_hot) and
19.0 dB (ss_rclow_cold) on the schematic.
