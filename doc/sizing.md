# Compensation study of ldo_analog_rail

This note shows what Rc and Cc each buy in the sized design. Every variant changes one element of the sizes that
`icecap size` wrote and keeps the rest, and is simulated on its schematic netlist with the loop, load_step and
psrr testbenches of the sign-off configuration. Rc is drawn from res_xhigh_po segments as the sizer draws it,
except the short, which is a 1 mohm resistor in place of Rc. Cc keeps its unit (29.4 x 29.4 um) and changes its count
from 6.

Each figure is the worse of the two CLOAD values (0 and 100 pF) at the corner named. The corners are the two
where the sized design comes closest to its limits: the phase margin at 0.1 mA is lowest at ff_hot, and the
load step and PSRR at 10 kHz are worst at ss_hot. The limits are at least 45 deg, at most 150 mV, at least 40 dB
and, as a stretch row, at least 20 dB.

### ss_hot

| variant | PM at 0.1 mA (deg) | undershoot (mV) | overshoot (mV) | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|
| Rc shorted (0 ohm) | 56.7 | 135.6 | 132.6 | 44.8 | 6.0 |
| Rc = 1/gm1 at 10 mA (11 ohm: 19 x 0.52 um) | 56.8 | 135.5 | 132.6 | 44.8 | 6.0 |
| Rc halved (240 ohm: 1 x 0.59 um) | 58.4 | 133.7 | 131.6 | 44.8 | 6.0 |
| Rc as sized (480 ohm: 1 x 1.27 um) | 60.0 | 131.8 | 131.2 | 44.8 | 6.1 |
| Rc doubled (959 ohm: 1 x 2.63 um) | 63.3 | 128.1 | 130.8 | 44.8 | 6.3 |
| Cc halved (3 units) | 43.4 | 113.8 | 97.0 | 50.6 | 11.1 |
| Cc doubled (12 units) | 73.3 | 161.0 | 177.3 | 38.9 | 2.7 |

### ff_hot

| variant | PM at 0.1 mA (deg) | undershoot (mV) | overshoot (mV) | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|
| Rc shorted (0 ohm) | 52.6 | 130.3 | 120.1 | 46.2 | 7.2 |
| Rc = 1/gm1 at 10 mA (11 ohm: 19 x 0.52 um) | 52.7 | 130.3 | 120.0 | 46.2 | 7.3 |
| Rc halved (240 ohm: 1 x 0.59 um) | 53.7 | 129.2 | 119.4 | 46.2 | 7.3 |
| Rc as sized (480 ohm: 1 x 1.27 um) | 54.8 | 127.9 | 118.7 | 46.2 | 7.3 |
| Rc doubled (959 ohm: 1 x 2.63 um) | 56.9 | 125.5 | 118.1 | 46.2 | 7.4 |
| Cc halved (3 units) | 38.4 | 111.9 | 91.1 | 51.5 | 12.5 |
| Cc doubled (12 units) | 69.2 | 151.9 | 160.3 | 40.5 | 3.3 |

## Reading the tables

Rc buys phase margin at 0.1 mA and little else. At ff_hot the design as sized has 54.8 deg. Shorting Rc gives 52.6
deg, Rc sized at 10 mA 52.7 deg, half of Rc 53.7 deg and twice Rc 56.9 deg. None of them comes near the 45 deg limit,
which is why the phase-margin row cannot catch an Rc fault and the Rc·gm1 check stands beside it. The load-step
undershoot at ss_hot stays between 128.1 and 135.6 mV over the Rc variants, and PSRR at 10 kHz is 44.8 dB for every
one of them.

Cc sets the phase margin and the load step against each other. Halving Cc lowers the phase margin at ff_hot to 38.4
deg and the undershoot at ss_hot to 113.8 mV (overshoot 97.0 mV); doubling it raises the phase margin to 69.2 deg and
the undershoot to 161.0 mV (overshoot 177.3 mV), against 131.8 and 131.2 mV as sized. PSRR at 10 kHz moves from 50.6
to 38.9 dB over the three values of Cc, and PSRR at 1 MHz from 11.1 to 2.7 dB.

The tables come from `python doc/sizing.py -j 4` (`make sizing-study`) at commit b0ad812, run on the design that `make design` sizes
from the specification. Every run is kept under build/sizing-study.

