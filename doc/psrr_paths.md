# Supply rejection at 1 MHz, path by path

<!-- Written by doc/psrr_paths.py, with doc/psrr_paths.sp. Edit the script, not this file. -->

The regulator makes the analog rail from a noisy digital VIN, and at 1 MHz it passes most of that noise to VOUT. The small-signal model gives 7.9 dB of rejection at ss_hot with 10 mA and 100 pF, where the extracted cell measures 6.3 dB against the stretch target of 20 dB. This section splits VOUT/VIN at 1 MHz into the paths by which VIN enters the cell, in the model and in simulation, and weighs changes to the design against the split.

It was made at commit 6e7d4d8 with uncommitted changes by `python3 doc/psrr_paths.py --tables build/lut/ldo_analog_rail`, on tables made by `icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`, with the design of `make design` in build/ldo_analog_rail. The script runs these simulations on the schematic netlist:

- `signoff sim signoff/ldo_analog_rail.toml loop --schematic --corner tt,ss_hot --at iload=0.1m,10m --out build/psrr-paths/loop -j 2`, for the loop gain
- ngspice on doc/psrr_paths.sp, which the script writes, with a copy of the schematic netlist whose VIN pins are split by group (build/psrr-paths/split/ldo_analog_rail_paths.spice), one run at each corner and load in build/psrr-paths/split

## Loop gain and output impedance at 1 MHz

Every figure is taken at 1 MHz with CLOAD of 100 pF. The output impedance of the cell is what the load current and CLOAD see in parallel, with VIN quiet, and 100 pF alone is 1.59 kohm there. The simulated impedance is the one at VOUT with CLOAD, less the admittance of CLOAD.

| case | loop gain at 1 MHz, model | simulated | UGF and PM, model | output impedance of the cell, model | simulated | VOUT/VIN, model |
|---|---|---|---|---|---|---|
| tt, 0.1 mA | 5.2 dB, -83 deg | 5.2 dB, -83 deg | 2.15 MHz, 64.1 deg | 160 ohm, +67 deg | 160 ohm, +67 deg | -9.6 dB, +98 deg |
| tt, 10 mA | 5.0 dB, -67 deg | 4.9 dB, -67 deg | 2.45 MHz, 103.0 deg | 4 ohm, +67 deg | 4 ohm, +67 deg | -10.5 dB, +100 deg |
| ss_hot, 0.1 mA | 3.3 dB, -89 deg | 3.5 dB, -88 deg | 1.61 MHz, 69.7 deg | 242 ohm, +63 deg | 239 ohm, +63 deg | -6.7 dB, +85 deg |
| ss_hot, 10 mA | 3.0 dB, -68 deg | 3.1 dB, -68 deg | 1.71 MHz, 105.8 deg | 6 ohm, +62 deg | 6 ohm, +62 deg | -7.9 dB, +89 deg |

The loop gain left at 1 MHz is 5.2 dB at tt with 0.1 mA, so the loop can do little against VIN there, and the output impedance of the cell is a few hundred ohm, well below the impedance of CLOAD.

## Paths from VIN

In the model each group of terminals on VIN below has a VIN rail of its own, and in the simulation a source of its own at the corner's VDD. The bench's 2 uA IBIAS source stays on the main VIN source, which carries no AC in any run, because an ideal current source passes no signal. M13 has no pin on VIN, so its share comes in through C1.

| group | devices with a pin on VIN | source in the simulation |
|---|---|---|
| of which Cgs of M1 | the gate-source capacitance of M1 | cut as described below |
| M1 | M1 | VIN_1 |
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

At tt, model and simulation agree within 0.4 dB for every group. M1 is the largest part at every case, through the channel of M1: VIN moves the source of M1 while vg does not follow it exactly, so the difference is amplified by gm1 into VOUT.

## vg and the paths from VOUT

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

## Candidate changes

Each change is made in the model alone, at the five corners, with the rest of the design as built. The added MIM capacitor from VIN to vg takes the capacitor corner of Cc. Rc three times its value would fail the check of Rc·gm1 at the least load (`python -m icecap.rc_check`), so that row shows what Rc could buy and is no candidate as it stands.

PSRR at 1 MHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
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
| Cc at 2/3, Rc three times | 9.7 / 10.7 / 10.7 | 12.4 / 12.9 / 12.9 | 12.6 / 13.2 / 13.2 | 12.3 / 13.2 / 13.2 | 15.6 / 16.0 / 16.0 | 9.7 |
| Cc to va | 14.7 / 14.8 / 14.8 | 14.2 / 14.2 / 14.2 | 15.1 / 15.2 / 15.2 | 16.8 / 16.9 / 16.9 | 16.5 / 16.5 / 16.5 | 14.2 |
| Cc at 2/3 to va | 14.1 / 14.2 / 14.2 | 13.9 / 13.9 / 13.9 | 14.7 / 14.8 / 14.8 | 16.4 / 16.4 / 16.4 | 16.3 / 16.3 / 16.3 | 13.9 |
| Cc to va, C1 and C3 at 1/2 | 20.1 / 20.2 / 20.2 | 19.6 / 19.7 / 19.7 | 20.7 / 20.7 / 20.7 | 22.5 / 22.6 / 22.6 | 22.2 / 22.2 / 22.2 | 19.6 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 22.6 / 22.7 / 22.7 | 22.2 / 22.3 / 22.3 | 23.0 / 23.1 / 23.1 | 24.5 / 24.6 / 24.6 | 24.2 / 24.3 / 24.3 | 22.2 |
| Cc to va, without C1 and C3 | 41.7 / 39.5 / 39.5 | 45.5 / 43.1 / 43.1 | 43.3 / 42.3 / 42.3 | 40.7 / 40.2 / 40.2 | 44.0 / 43.6 / 43.6 | 39.5 |

PSRR at 10 kHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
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
| Cc at 2/3, Rc three times | 56.0 / 55.6 / 55.6 | 51.9 / 51.6 / 51.6 | 56.8 / 56.5 / 56.5 | 57.6 / 58.1 / 58.1 | 58.4 / 58.2 / 58.2 | 51.6 |
| Cc to va | 46.0 / 45.9 / 45.9 | 46.0 / 45.9 / 45.9 | 48.2 / 48.1 / 48.1 | 50.8 / 50.8 / 50.8 | 51.0 / 50.9 / 50.9 | 45.9 |
| Cc at 2/3 to va | 46.0 / 45.9 / 45.9 | 46.0 / 45.9 / 45.9 | 48.2 / 48.1 / 48.1 | 50.7 / 50.7 / 50.7 | 51.0 / 50.9 / 50.9 | 45.9 |
| Cc to va, C1 and C3 at 1/2 | 51.6 / 51.3 / 51.3 | 51.6 / 51.3 / 51.3 | 53.5 / 53.3 / 53.3 | 55.0 / 55.2 / 55.2 | 55.6 / 55.5 / 55.5 | 51.3 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 51.6 / 51.3 / 51.3 | 51.6 / 51.3 / 51.3 | 53.5 / 53.3 / 53.3 | 55.0 / 55.2 / 55.2 | 55.6 / 55.5 / 55.5 | 51.3 |
| Cc to va, without C1 and C3 | 58.8 / 57.6 / 57.6 | 59.4 / 57.6 / 57.6 | 59.2 / 58.6 / 58.6 | 57.7 / 58.3 / 58.3 | 59.2 / 59.0 / 59.0 | 57.6 |

phase margin at 0.1 mA (deg), with 100 pF / with none, model:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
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
| Cc at 2/3, Rc three times | 60.3 / 105.0 | 62.8 / 107.9 | 55.4 / 102.5 | 50.7 / 97.5 | 52.1 / 99.2 | 50.7 |
| Cc to va | 99.5 / 104.5 | 99.3 / 105.1 | 94.4 / 102.6 | 88.1 / 99.4 | 86.7 / 99.0 | 86.7 |
| Cc at 2/3 to va | 80.3 / 98.6 | 79.7 / 97.8 | 69.0 / 95.0 | 56.7 / 92.5 | 55.6 / 91.1 | 55.6 |
| Cc to va, C1 and C3 at 1/2 | 101.5 / 106.2 | 101.0 / 106.8 | 96.0 / 104.2 | 89.4 / 100.8 | 87.5 / 100.2 | 87.5 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 113.3 / 117.2 | 111.8 / 117.6 | 105.4 / 114.3 | 96.7 / 109.4 | 92.6 / 107.5 | 92.6 |
| Cc to va, without C1 and C3 | 104.3 / 108.6 | 103.6 / 109.4 | 98.4 / 106.7 | 91.5 / 102.9 | 88.7 / 102.1 | 88.7 |

The changes that the schematic can take as they are were also simulated, with benches/psrr.sp and benches/loop.sp on copies of the schematic netlist in build/psrr-paths/candidates, at the same cases:

PSRR at 1 MHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
|---|---|---|---|---|---|---|
| as built | 6.8 / 8.0 / 8.0 | 10.1 / 10.7 / 10.7 | 9.6 / 10.5 / 10.5 | 8.7 / 9.9 / 9.9 | 12.5 / 13.0 / 13.1 | 6.8 |
| Cc at 2/3 (4 of 6 units) | 9.3 / 10.3 / 10.3 | 12.1 / 12.5 / 12.5 | 12.1 / 12.8 / 12.8 | 11.9 / 12.8 / 12.8 | 15.1 / 15.5 / 15.5 | 9.3 |
| C2 and C4 twice | 7.6 / 8.7 / 8.8 | 11.1 / 11.6 / 11.6 | 10.4 / 11.2 / 11.3 | 9.4 / 10.5 / 10.5 | 13.1 / 13.6 / 13.6 | 7.6 |
| Cc to va | 14.6 / 14.7 / 14.7 | 14.2 / 14.2 / 14.2 | 15.0 / 15.1 / 15.1 | 16.6 / 16.7 / 16.7 | 16.3 / 16.3 / 16.3 | 14.2 |
| Cc to va, C1 and C3 at 1/2 | 19.6 / 19.7 / 19.7 | 19.1 / 19.2 / 19.2 | 20.3 / 20.4 / 20.4 | 22.2 / 22.3 / 22.3 | 21.9 / 21.9 / 21.9 | 19.1 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 22.0 / 22.1 / 22.1 | 21.6 / 21.7 / 21.7 | 22.6 / 22.7 / 22.7 | 24.3 / 24.3 / 24.3 | 23.9 / 23.9 / 23.9 | 21.6 |
| Cc to va, without C1 and C3 | 42.0 / 39.7 / 39.7 | 46.1 / 43.6 / 43.6 | 43.5 / 42.4 / 42.4 | 40.7 / 40.2 / 40.2 | 44.0 / 43.5 / 43.5 | 39.7 |

PSRR at 10 kHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
|---|---|---|---|---|---|---|
| as built | 58.0 / 56.8 / 56.8 | 57.0 / 56.1 / 56.1 | 59.0 / 58.4 / 58.4 | 52.8 / 52.9 / 52.9 | 58.5 / 58.3 / 58.3 | 52.8 |
| Cc at 2/3 (4 of 6 units) | 56.0 / 55.6 / 55.6 | 52.0 / 51.7 / 51.7 | 56.8 / 56.5 / 56.5 | 57.4 / 58.0 / 58.0 | 58.2 / 58.1 / 58.1 | 51.7 |
| C2 and C4 twice | 58.2 / 56.9 / 56.9 | 57.1 / 56.2 / 56.2 | 59.1 / 58.5 / 58.5 | 52.8 / 52.9 / 52.9 | 58.6 / 58.3 / 58.3 | 52.8 |
| Cc to va | 46.1 / 46.0 / 46.0 | 46.2 / 46.0 / 46.0 | 48.2 / 48.1 / 48.1 | 50.6 / 50.6 / 50.6 | 50.8 / 50.7 / 50.7 | 46.0 |
| Cc to va, C1 and C3 at 1/2 | 51.3 / 51.0 / 51.0 | 51.3 / 51.0 / 51.0 | 53.2 / 53.0 / 53.0 | 54.7 / 55.0 / 55.0 | 55.3 / 55.2 / 55.2 | 51.0 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 51.3 / 51.0 / 51.0 | 51.3 / 51.0 / 51.0 | 53.2 / 53.1 / 53.1 | 54.7 / 55.0 / 55.0 | 55.3 / 55.2 / 55.2 | 51.0 |
| Cc to va, without C1 and C3 | 58.8 / 57.6 / 57.6 | 59.5 / 57.7 / 57.7 | 59.1 / 58.6 / 58.6 | 57.5 / 58.2 / 58.2 | 59.1 / 58.8 / 58.8 | 57.5 |

phase margin at 0.1 mA (deg), with 100 pF / with none, simulated:

| change | ss_hot | ss_cold | tt | ff_hot | ff_cold | least |
|---|---|---|---|---|---|---|
| as built | 68.9 / 101.9 | 67.6 / 101.4 | 63.7 / 99.7 | 61.4 / 97.2 | 60.4 / 96.6 | 60.4 |
| Cc at 2/3 (4 of 6 units) | 51.4 / 95.4 | 50.6 / 94.2 | 47.0 / 92.6 | 45.6 / 91.2 | 44.9 / 89.9 | 44.9 |
| C2 and C4 twice | 70.4 / 111.9 | 67.9 / 109.4 | 63.8 / 107.9 | 62.5 / 105.6 | 59.9 / 102.9 | 59.9 |
| Cc to va | 99.5 / 104.8 | 98.8 / 105.1 | 94.5 / 103.0 | 88.7 / 100.1 | 87.1 / 99.7 | 87.1 |
| Cc to va, C1 and C3 at 1/2 | 101.4 / 106.5 | 100.4 / 106.7 | 96.0 / 104.7 | 90.0 / 101.5 | 87.9 / 101.1 | 87.9 |
| Cc to va, C1 and C3 at 1/2, C2 and C4 twice | 112.6 / 116.9 | 110.1 / 116.8 | 104.7 / 114.6 | 97.0 / 110.5 | 92.1 / 108.7 | 92.1 |
| Cc to va, without C1 and C3 | 104.6 / 109.1 | 103.1 / 109.5 | 98.5 / 107.3 | 92.3 / 103.8 | 89.0 / 103.2 | 89.0 |

