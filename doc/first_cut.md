# First cut of ldo_analog_rail

This note keeps the hand calculation of the first cut, which design/ldo_analog_rail/sizes.toml held until
`icecap size` took its place (the first-cut file is in the history at commit c240906). The section "Hand values
beside the sized ones" sets the two side by side. Unless a section says otherwise, the figures come from the
schematic netlist of the first cut, so they carry no layout parasitics.

## Hand values beside the sized ones

The sized column is what `icecap size specs/ldo_analog_rail.toml -o build/ldo_analog_rail` writes from the
specification's [sizing] choices. Widths are those of one finger, in um.

| item | first cut (hand) | sized | why they differ |
|---|---|---|---|
| M1 | 10.5/0.18, 128 fingers (1344 um) | 11/0.18, 128 fingers (1408 um) | the sizer takes VSG 1.196 V at dropout (1.2 V in the hand calculation) and confirms the width with an operating point of one finger |
| M2 | 2.75/0.35, 12 fingers, 9 uA | 2.2/0.35, 11 fingers, 11 uA | more current for the load step, at a gm/ID of 15 so that gm2 and Cc grow less |
| MR | 1.5/0.35, 2 fingers, 1 uA | 2.2/0.35, 1 finger, 1 uA | one finger of M2, so both run at one current density and VOUT follows VREF at every corner |
| M3 | 4/0.5, 6 fingers, 11 uA | 1.5/0.5, 13 fingers, 13 uA | more current for the overshoot, one unit a finger at gm/ID 20 |
| nfet mirror | 4/2, 1 uA a finger | 4/2, 1 uA a finger | gm/ID 20 |
| pfet mirror | 12/2, 1 uA a finger | 9.75/2, 1 uA a finger | gm/ID 16 |
| IBIAS1, IBIAS2 | 20 uA, 12 uA | 24 uA, 14 uA | the M2 and M3 currents above |
| MB9 | 1/8 | 1.05/8 | gm/ID 5 |
| MB10 | 4/0.5, 2 fingers | 0.95/8, 1 finger | MB4 keeps 50 mV above vdsat at every corner and MB10 takes the rest |
| quiescent current | 52 uA | 56 uA | the M2 and M3 currents |
| gm1 at the least load, tt | 2.07 mS | 2.085 mS | the current of M1 now includes 11 uA of M2 |
| Rc | 483 ohm, 5.73 x 1.24 um | 479.6 ohm, 5.73 x 1.27 um | the sizer fits the kit's resistance against length at two lengths, read with 10 mV across it about 1.2 V as Rc sits in the cell |
| Cc | 5 units of 30 x 30 um, 9.09 pF at tt | 6 units of 29.4 x 29.4 um, 10.48 pF at tt | expression 3 with a target of 48 deg (45 deg and 3 deg of design margin) in place of 55 deg, with gm2 of 11 uA |

The hand calculation asked for 6.1 units at ff_hot for 55 deg and kept 5, because more Cc slowed the load step. The
sizer holds to the rule and takes the design margin from the agreement of the small-signal model with
simulation instead (doc/small_signal_model.md), so Cc follows from the specification alone.

## Circuit

The regulator is the static core of the cascoded FVF ("Internally compensated LDO regulator based on the Cascoded
FVF", section 2). M1 passes the load current from VIN to VOUT. M2 senses VOUT at its source (VSNS) against `vset`,
and its drain current is folded through the cascode M3 into the gate node `vg` of M1. The replica MR sets `vset`
one source-gate voltage below VREF at the current density of M2, so VOUT settles at VREF. Rc and Cc form the
Miller network from VOUT to `vg` (section 3 of the paper).

Every bias current is mirrored from the 2 uA that you feed into IBIAS, so the quiescent current scales with it. At
ff_hot (57.2 uA at 0.1 mA, the worst figure of the sign-off run of CI at commit 9ce66fa) the iq row holds only while
IBIAS stays within 4.8 % above 2 uA (2.096 uA). The nfet mirror (MB1 to MB5, MB11) and the
pfet mirror (MB6 to MB8) are built from identical fingers that carry 1 uA each, so every current is set by a finger
count.

| device | function | current |
|---|---|---|
| MB1 | diode for the IBIAS reference | 2 uA |
| MB2 | IBIAS1, sink at `va` | 20 uA |
| MB7 | IBIAS2, source into `vg` | 12 uA |
| MB3 | IBIAS3, sink at `vg` | 1 uA |
| M3 | cascode, IBIAS2 less IBIAS3 | 11 uA |
| M2 | error transistor, IBIAS1 less the M3 current | 9 uA |
| MR, MB5 | replica and its sink, drawn from VREF | 1 uA |
| MB4, MB10, MB6 | feed of the pfet mirror, cascoded by MB10 from VREF | 2 uA |
| MB8, MB9 | bias of `vcn` | 2 uA |
| MB11 | bleeder on VOUT | 24 uA |

Two devices were added to the first guessed list. MB10 cascodes MB4, because MB4 otherwise sees the whole VIN swing
at its drain, and the resulting change of IBIAS2 goes straight into the M2 current. In trial runs at tt this took
line regulation from 4.4 mV/V to 2.2 mV/V. The gate of MB10 is on VREF rather than on `vcn`. With `vcn`, which the
pfet mirror itself supplies, the bias had a state with no current, in which the start-up testbench left VOUT at VIN
at three of the five corners. MB11 loads VOUT with 24 uA, which lifts gm1 at the minimum load. At 20 uA it gave
about 4 deg of phase margin at 0.1 mA and 100 pF in trial runs.

The currents at `vg` set the load step. When the load rises, M2 turns off and `vg` is discharged by at most the M2
current (IBIAS1 + IBIAS3 - IBIAS2). When it falls, M3 turns off and `vg` is charged by at most the M3 current
(IBIAS2 - IBIAS3). Both flow into Cc and the gate of M1. With 6 uA in M2 and 8 uA in M3 the undershoot and
overshoot reached 166 mV and 165 mV at ss_hot. The M2 current is therefore 9 uA and the M3 current 11 uA. Because
M2 runs in weak inversion, its gm rises with its current, so the faster slewing costs phase margin at 0.1 mA. The
bleeder was raised from 20 uA to 24 uA to win part of it back, since it also raises the current that M1 carries
when the step starts.

## Hand calculation

### Current budget

The VIN and VREF sources deliver 2 uA (IBIAS) + 20 uA (IBIAS1) + 1 uA (IBIAS3) + 2 uA (pfet mirror feed) + 2 uA
(`vcn` bias) + 24 uA (bleeder) + 1 uA (replica) = 52 uA beside the load, which is 87 % of the 60 uA limit. IBIAS2
and the M2 current are not counted again, because both end in IBIAS1.

### Operating points and gm/ID

M2 and MR run in weak inversion, M2 at 0.27 uA/um (9 uA in 12 fingers of 2.75 um) and MR at 0.33 uA/um (1 uA in 2
fingers of 1.5 um). M2 is a little wider than equal density would give, because at equal density VOUT settles at 1.212
V at tt, which uses up part of the 2 % window for mismatch. Their length is 0.35 um, because a long pfet_01v8 (1 um at
0.25 uA/um) needs a source-gate voltage of about 1.17 V at ss_cold even in weak inversion, which would leave `vset`
near 0.03 V and MB5 out of saturation. At 0.35 um, `vset` is 0.15 V at ss_cold and 0.51 V at ff_hot. The mirror
fingers (nfet 4/2 um, pfet 12/2 um) sit in weak to moderate inversion with a saturation voltage near 0.08 V, so `va`
between 0.21 V and 0.35 V keeps IBIAS1 saturated. MB9 is a long, narrow diode (1/8 um) in strong inversion, so that
`vcn` sits about 0.3 V above the source-gate voltage of M3, which places `va` at 0.27 V at tt.

| device | gm/ID at tt (1/V) |
|---|---|
| M1 at 10 mA | 8.7 |
| M1 at the 0.1 mA load | 15.4 |
| M2 | 16.4 |
| M3 (at 8 uA, not measured at 11 uA) | 21.9 |
| nfet mirror | 20.0 |
| pfet mirror | 16.4 |
| MB9 | 4.9 |

### Pass device

M1 must carry 10 mA in the slowest corner (ss_cold, -40 C) with VSD = 0.2 V and VSG = 1.2 V, which is VIN at
dropout less the lowest `vg` that M3 and IBIAS1 can reach. At L = 0.18 um a finger carries 7.47 uA/um there, so M1
needs 1338 um. Because M1 may have at most 128 fingers, the finger width is 10.5 um (128 fingers, 1344 um).

The length is 0.18 um rather than the 0.15 um minimum. At ff_hot and 0.1 mA, a 0.15 um array needs only 0.18 V of
source-gate voltage, so `vg` rises to within 0.18 V of VIN, IBIAS2 leaves saturation and line regulation reached
4 mV/V. At 0.18 um the source-gate voltage is 0.39 V in that corner.

### Rc

Rc is 1/gm1 at the minimum load (expression 2 of the paper). At 0.1 mA of load, M1 carries 0.134 mA (load,
bleeder and M2), and gm1 is 2.07 mS at tt, so Rc = 483 ohm. One res_xhigh_po segment 5.73 um wide has two heads
of 26.6 ohm and a body of 2000 ohm/sq, so its length is 1.24 um (486 ohm).

### Cc

Cc is sized with the zero of Rc and Cc taken as cancelled and with no credit for z2, so that Cc does not depend on
Rc. The phase margin is then PM = 90 deg - atan(UGF/p2), with UGF = gm2/(2 pi Cc) and p2 = gm1/(2 pi (CLOAD +
Cout)). The worst case is 0.1 mA and 100 pF, where p2 is lowest. Cout (drain of M1 and of MB11) is taken as 1 pF.
For the target of 55 deg (the 45 deg limit and 10 deg of margin), UGF may be at most tan(35 deg) = 0.700 times p2,
which gives Cc >= gm2 (CLOAD + Cout) / (0.700 gm1).

The unit is a 30 by 30 um cap_mim_m3_1. Its capacitance follows the capacitor corner of each sign-off corner.

| corner | gm1 (mS) | gm2 (uS) | Cc needed (pF) | unit (pF) | units | PM with 5 units (deg) |
|---|---|---|---|---|---|---|
| tt | 2.07 | 137.8 | 9.60 | 1.82 | 5.28 | 53.5 |
| ss_hot | 1.73 | 116.2 | 9.70 | 2.04 | 4.76 | 56.3 |
| ss_cold | 2.68 | 171.2 | 9.23 | 2.04 | 4.52 | 57.7 |
| ff_cold | 2.64 | 163.2 | 8.92 | 1.61 | 5.54 | 52.2 |
| ff_hot | 1.65 | 113.1 | 9.87 | 1.61 | 6.13 | 49.4 |

Cc is 5 units (9.1 pF at tt, 4500 um2), which is below the 6.1 units that this estimate asks for at ff_hot. The
estimate gives 49 to 58 deg with 5 units, and the loop testbench gives 54.9 to 61.4 deg (see the table of simulated
figures). Cc was not raised, because the slew rate of `vg` falls with it. With 7 units the phase margin at 0.1 mA is
62.5 deg, but the load step at ss_hot reaches 154 mV of undershoot and 156 mV of overshoot (`signoff sim
build/tune/v30/cfg.toml load_step loop dc --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out
build/tune/v30/out -j 3`, a copy of the configuration on the netlist of that variant). The gm values are operating
points of the schematic netlist at 0.1 mA, printed by `signoff sim build/tune/trial.toml op --schematic --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=0.1m,10m --out build/tune/op -j 3`, and the finger current by the `finger`
testbench of the first trial configuration at ss_cold. Both testbenches live under build/ and are not kept in the
repository.

## Simulated figures

Every testbench of the sign-off configuration was run in one call on the schematic netlist of these sizes, at all
five sign-off corners, through a copy of the configuration under build/ that points at that netlist and has no
layout:

- `signoff sim build/tune/cfg.toml dc load_reg loop ring startup psrr load_step --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/tune/signoff -j 3`

The VREF current comes from the `op` trial testbench named under Cc. The dc testbench also ran the 30 mismatch
samples of the vout_mismatch row at each corner of the call. The row alone, `signoff sim build/tune/cfg.toml dc
--schematic --samples 30 --corner tt --out build/tune/mismatch -j 3`, gives the same range at tt.

Each entry is the worst value over the conditions of its row (both loads, both CLOAD values).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| iq (uA) | at most 60 | 52.7 | 53.3 | 52.6 | 52.0 | 52.9 |
| VREF current (uA) | at most 2 | 0.96 | 0.98 | 0.90 | 0.94 | 1.01 |
| VOUT at 10 mA (V) | | 1.205 | 1.199 | 1.211 | 1.208 | 1.196 |
| VOUT over 30 mismatch samples (V) | 1.176 to 1.224 | 1.191 to 1.216 | | | | |
| phase margin at 0.1 mA (deg) | at least 45 | 57.7 | 60.0 | 61.4 | 56.8 | 54.9 |
| phase margin at 1 mA (deg) | at least 45 | 84.0 | 84.6 | 85.8 | 83.0 | 82.2 |
| phase margin at 10 mA (deg) | at least 45 | 88.9 | 89.4 | 90.2 | 88.0 | 87.8 |
| load regulation (mV/mA) | at most 0.5 | 0.081 | 0.122 | 0.060 | 0.062 | 0.143 |
| line regulation (mV/V) | at most 5 | 1.11 | 1.17 | 0.47 | 0.48 | 1.38 |
| PSRR at 10 kHz, 10 mA (dB) | at least 40 | 46.5 | 44.2 | 44.1 | 48.6 | 45.7 |
| dropout at 10 mA (mV) | below 200 | 83 | 80 | 115 | 82 | 65 |
| PSRR at 1 MHz, 10 mA (dB) | at least 20 | 7.6 | 5.7 | 8.5 | 9.6 | 6.9 |
| load step undershoot (mV) | at most 150 | 101.5 | 141.1 | 74.3 | 70.6 | 136.2 |
| load step overshoot (mV) | at most 150 | 91.7 | 135.5 | 68.1 | 62.3 | 123.7 |
| ring_excess (%) | at most 59.7 | 19.4 | 15.0 | 16.6 | 21.5 | 25.8 |
| start-up overshoot (mV) | at most 24 | 6.1 | 6.9 | 4.6 | 5.6 | 8.2 |
| start-up settling (us) | at most 20 | 9.8 | 9.9 | 10.2 | 10.1 | 9.9 |

The worst undershoot is at ss_hot with 100 pF and the worst overshoot at ss_hot with no CLOAD. Over the mismatch
samples of the other corners VOUT stays within 1.183 V and 1.222 V.

The loop testbench breaks only the path through M2, so the Miller loop through Rc and Cc stays closed in it. The
ringing testbench shows that this loop settles on its own after a 10 % load step at every load and CLOAD, and
the start-up testbench shows that the bias starts at every corner.

### After extraction

The sizes above were drawn by `icecap layout` (141.85 by 178.81 um) and signed off with `signoff run
signoff/ldo_analog_rail.toml -j 5` (run of 2026-12-24, 06:25 UTC, SIGNOFF OPEN only because the two load-step rows
were still on the pending list). Every row below was simulated on the RC-extracted netlist. Each entry is the worst
value over the corners and conditions of its row.

| row | limit | worst after extraction | where |
|---|---|---|---|
| iq | at most 60 uA | 53.2 uA | ff_hot, 0.1 mA |
| pm_0p1ma | at least 45 deg | 54.3 deg | ff_hot, 100 pF |
| pm_1ma | at least 45 deg | 81.3 deg | ff_hot, 100 pF |
| pm_10ma | at least 45 deg | 87.0 deg | ff_hot, 100 pF |
| load_step_undershoot | at most 150 mV | 149.35 mV | ss_hot, 100 pF |
| load_step_overshoot | at most 150 mV | 139.7 mV | ss_hot, no CLOAD |
| psrr_10k | at least 40 dB | 43.6 dB | ss_hot, no CLOAD |
| load_regulation | at most 0.5 mV/mA | 0.142 mV/mA | ff_hot |
| line_regulation | at most 5 mV/V | 1.36 mV/V | ff_hot, 0.1 mA |
| ring_excess | at most 59.7 % | 28.5 % | ss_cold, 1 mA, no CLOAD |
| startup_settle | at most 20 us | 10.15 us | ss_cold, 100 pF, 0.1 mA |
| startup_overshoot | at most 24 mV | 8.3 mV | ff_hot, 100 pF, 0.1 mA |
| dropout (stretch) | below 200 mV | 122 mV | ss_cold |
| psrr_1meg (stretch) | at least 20 dB | 5.2 dB | ss_hot, 100 pF |
| vout_mismatch (stretch) | 1.176 to 1.224 V | 1.1927 to 1.2205 V | tt, 30 samples at each load |

The undershoot at ss_hot with 100 pF meets its limit by only 0.65 mV after extraction.

## Open points

The load step meets its limit at every corner, with 8.9 mV of margin on the undershoot at ss_hot on the schematic
and 0.65 mV after extraction. The phase margin at 0.1 mA has fallen to 54.9 deg at ff_hot, and the hand
estimate of Cc above no longer holds 55 deg at every corner. The dynamic biasing of IBIAS2 and IBIAS3 (Fig. 2 of
the paper) is the intended remedy for both, because it raises the slew current only during a step and so lets the
static currents and Cc return toward the first cut.

PSRR at 1 MHz is 5.7 to 9.6 dB, far from the 20 dB stretch limit, because the loop gain has fallen to about 1 there.

At the fs crossings at -40 C, VOUT settles at 1.217 V to 1.218 V on the schematic (`make crossings`, doc/crossings.md),
outside the 1 % band that the start-up testbench holds VOUT to. The offset follows from the unequal current
densities of M2 and MR that centre VOUT at tt, and it is listed as pending.
