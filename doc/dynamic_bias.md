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
| static | the cell before the dynamic biasing: MB3 and MB4 fed from IBIAS, MB8 feeding MB9, MB10's gate on VREF, no M13, M21 to M27, R1 to R3 or C1 to C5 (`make static`) | `signoff sim signoff/ldo_analog_rail.toml dc psrr loop load_step line_step --corner CORNER` at ss_hot, tt, ff_hot and ss_cold on the layout of `make static`, STATIC_RUN |
| dynamic | the dynamic biasing as sized at commit ce654ea, with all of Cc on `vg` | the sign-off run of `.ci/run` on a clean clone of commit ce654ea (five corners) |
| C1, C3 half | as dynamic, with C1 and C3 at half their area (side times 0.707) | `signoff sim signoff/ldo_analog_rail.toml dc psrr loop load_step line_step --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on the layout drawn by `icecap layout` from the sizes of commit ce654ea so changed |
| C1, C3 twice | as dynamic, with C1 and C3 at twice their area (side times 1.414) | the same command on that layout |
| split | the design of this issue: Cc split between `vg` and the cascode source `va`, C1 to C4 from expression 1 for the smaller Cc on `vg` | SPLIT_RUN |

TABLE_PARTS

The dynamic biasing buys most at 10 kHz, where PSRR rises by 7.7 dB over the static cell. The line step improves by
7 mV in overshoot and 5.6 mV in undershoot, the load step by 3.6 to 5.5 mV, and the phase margin at 0.1 mA by
3.1 deg. It costs 1.9 uA of quiescent current (M13's feed, the tail and the reference branch of IBIAS3) and 674 um²
of MIM capacitor in C1 to C5, and at 1 MHz it buys only 0.7 dB.

Halving C1 and C3 leaves every binding row met and moves each figure by less than 2 mV or 2 dB, except the line-step
undershoot, which falls from 39.1 to 32.0 mV. PSRR at 1 MHz gains 0.7 dB. Doubling them costs more than it buys: the
line-step undershoot reaches 99.3 mV at ss_cold with 100 pF, PSRR at 10 kHz falls to 42.6 dB at ss_cold against the
40 dB limit, PSRR at 1 MHz falls to 5.0 dB, and the load step at ss_hot with no CLOAD no longer settles within 0.1 mV
in its 10 us hold (it moves by 0.109 mV), so that run gives no figure and the row would fail. A smaller C1 pays at
1 MHz, and the split of Cc below halves C1 and C3 through expression 1.

## PSRR at 1 MHz

PSRR_STUDY

## Three attempts, and the split of Cc

Each attempt was first run on the schematic at the five corners, 10 mA and 0 and 100 pF, with every binding row's
testbench where the row could move. The table gives PSRR at 1 MHz at each corner (the worse of the two CLOAD) and the
binding rows each attempt misses. The runs were made with `signoff sim signoff/ldo_analog_rail.toml BENCHES
--schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on copies of the schematic netlist of commit
ce654ea so changed.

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
phase margin falling by up to 4.2 deg, because the capacitor loads `vg` and costs loop gain at 1 MHz. Moving Cc to the source of the cascode M3 (`va`) is the classic cascode
compensation: the current of Cc reaches `vg` through M3, so the loop keeps its bandwidth, while `vg` is no longer tied
to VOUT by a large capacitor and follows VIN through Cgs of M1. It gives more than 20 dB at every corner on the
schematic, but with all of Cc on `va` a pole pair near 30 MHz crosses the loop gain at 1 and 10 mA (-12 deg of phase
margin at ff_cold). A part of Cc on `vg` damps that pair, and the rest of the capacitance on `va` sets how much PSRR
is kept. With half of the Cc of expression 3 on `vg` and the whole of it again on `va`, every binding row holds on
the schematic with ring_excess at 48.0 % against 59.7 %, and this split went into the sizer (sizing.cc_miller_share
and sizing.cc_cascode_share, README section on sizing) and the design. It costs three MIM units (area 41137 um²
against 34942 um², within the 50000 um² of the area row).

After extraction the split gives PSRR at 1 MHz of SPLIT_PSRR. The stretch row of 20 dB is still missed at every
corner, and signoff/pending keeps it with this figure, the three attempts and the study above.

## Crossings

CROSSINGS
