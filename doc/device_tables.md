# Device tables

The sizer, the small-signal model and the check read the devices of sky130A from tables rather than from fresh
simulations. `icecap lut` builds them with ngspice, one process a process corner:

    icecap lut --corners tt,ss,ff,sf,fs --devices nfet_01v8,pfet_01v8 --L 0.15,0.18,0.35,0.5,1,2,8

The lengths are those that `icecap size` may choose (the [sizing] table of the specification), with 0.15, 0.5 and
1 um beside them. A length that the sizer asks for and the tables lack stops it with one line.

The deck of a corner includes the files of the corner's section of `libs.tech/combined/sky130.lib.spice` once and
holds one instance of each device, length and finger width (`--W`, 1 and 8 um by default). Every instance shares
the sweep sources, and a pfet sees them negated, so each bias is a magnitude. VGS and VDS are swept together in
one DC sweep, and VSB and the temperature are changed between sweeps. L is never changed in a running deck,
because sky130 picks a model bin when the netlist is read.

| axis | values |
|---|---|
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0 to 1.8 V in 50 mV steps |
| VSB | 0 to 0.9 V in 0.15 V steps |
| temperature | -40, 27 and 125 C, those of the locked corner table (`--temps=-40,27,125`) |

`-j` sets how many corners run at once, each in a process of its own with ngspice on one thread. A table whose
grid, model files, ngspice release or format differ from those of the run is built again and the others are kept,
so `make lut` costs little once the tables exist. `--force` builds every table again. A table that fails a rule
below or disagrees with its second simulation is not written, and `icecap lut` stops with one line and exit
status 2.

## What a table holds

Each corner is one file, build/lut/sky130A_CORNER.npz, of about 64 MB. It holds float32 arrays indexed by length,
width, temperature, VSB, VDS and VGS, together with the grid, the ngspice version, a SHA-256 hash of the model
files read, the command that built it and the results of its second simulation.

| quantity | unit | meaning |
|---|---|---|
| id | A/um | drain current |
| gm, gds, gmbs | S/um | transconductance, output conductance and body transconductance |
| cgg, cgs, cgd | F/um | gate capacitance, and its parts towards source and drain, overlap included |
| cdd | F/um | drain capacitance, overlap and drain junction included |
| vth, vdsat | V | threshold and saturation voltage as the model reports them |

gm/ID, gm/gds and fT (gm over 2π cgg) are derived when they are read.

A table describes one finger as Magic extracts it: an instance of width W with ad and as of 0.14 W, pd and ps of
W + 0.28 um and no nrd or nrs, so the kit's default of 0.14/W squares of diffusion resistance applies. Sign-off
simulates that form, and a device of N fingers is then N times the figures of one. The schematic netlist writes a
device differently (see the last section).

Every figure is seen from the device's pins, as a lone instance shows it in an AC run. ngspice reports gm, gds
and the charge derivatives of the intrinsic device, behind the diffusion resistance, and its DC-sweep cgs and cgd
leave out the overlap, so a cgd read straight off the sweep is a fraction of an attofarad in saturation (DR12).
`icecap lut` adds the overlap and junction charge and solves the small-signal circuit through the two
resistances, with the full charge matrix of gate, drain and source. At VDS 0 V the model takes either pin as its
source, as the sign of a vanishing VDS decides, and gives the two pins different shares of the channel charge, so
a pfet at one corner shows cgs and cgd swapped between two runs of the same bias. There the table holds the mean
of the two pins.

A table is refused when a figure is missing or not finite, when the drain current is not positive at a VDS above
0 V, when gm/ID exceeds q/kT at the table's temperature (38.7 /V at 27 C) or when the drain current does not rise
with VGS between two neighbouring points that are both in saturation (VDS at least vdsat). At VDS 0 V the current
is zero, so gm/ID is not defined there and is not checked.

## Reading the tables

`icecap.lut.load(corner)` gives a `Table`, refused with one line when the kit's model files or the grid asked for
differ from those it was built on. `Table.value(device, quantity, L, W, temp, vgs, vds, vsb)` returns a stored
quantity or a ratio at any bias inside the grid. The drain current and the conductances are read along VGS, then
VDS, then VSB with monotone cubics (the slopes of SciPy's `PchipInterpolator`). Along VGS and VSB the logarithm is
fitted where the whole curve is positive, because these figures are exponential in VGS and VSB below threshold
and the logarithm of the current still bends in moderate inversion, so a straight line between two logarithms
falls below the curve. Along VDS only gds is fitted as a logarithm, from the four VDS points around the bias. The
current and the transconductances vanish at VDS 0 V, where the tables hold values of about 1e-32 near VGS 0, so
along VDS they are fitted as they are. A curve that reaches zero or below is always fitted as it is.
Capacitances and voltages are interpolated linearly (`RegularGridInterpolator`). A ratio is formed from its
interpolated parts.

`Table.size(device, L, W, temp, gm_id, current, vds, vsb)` returns the VGS and the whole number of fingers of
width W that carry the current at the gm/ID asked for. The gm/ID is met first, then the VGS is set again so that
the rounded number of fingers carries the current exactly, and the gm/ID achieved is given back. A result more
than 10 % from the target stops with a line that names a narrower finger or a longer L. A device, length, width,
temperature or bias outside the table stops with one line that lists what the table holds.

`icecap lookup` gives the same from the command line, for example:

    icecap lookup tt nfet_01v8 gm_id --L 0.5 --W 1 --vgs 0.6 --vds 0.9
    icecap lookup tt pfet_01v8 --L 0.15 --W 8 --vds 0.3 --gm-id 10 --id 1e-3

## Agreement with second simulations

Every table is compared, when it is built, with lone devices of every device, length and width at 27 C, each with
its own sources and a pfet with its source on 1.8 V. Ten fingers are ten instances on the same nodes.

| bias | VGS, VDS, VSB | figures |
|---|---|---|
| saturation | 1.2, 0.9, 0.3 V | all, fT and ten fingers included |
| triode | 1.8, 0.1, 0 V | id, gm, gds, gmbs, cgg, cgs, cgd, cdd |
| zero VDS | 1.0, 0, 0 V | gds, cgg, cgs, cgd, cdd |

The worst errors below are over the five default tables (3780 comparisons), from the `icecap lut` run that built
them on 2026-12-24 with ngspice-45.

| figure | second simulation | tolerance | worst error | where |
|---|---|---|---|---|
| id | drain current of an operating point | 1 % | 0.001 % | sf, pfet, L 8 um, W 1 um |
| gm, gmbs | AC drain current over gate or bulk voltage at 100 kHz | 1 % | 0.001 % | ff, nfet, L 0.15 um, W 8 um, triode |
| gds | AC drain current over drain voltage at 100 kHz | 1 % | 0.17 % | sf, pfet, L 8 um, W 1 um |
| vth, vdsat | reported by the operating point | 1 % | below 0.001 % | |
| id, gm, gds of ten fingers | ten instances on the same nodes | 2 % | 0.17 % | sf, pfet, L 8 um, W 1 um |
| fT | frequency where the AC current gain falls to 1 | 10 % | 8.3 % | ff, nfet, L 0.15 um, W 8 um |
| cgg, cgs, cgd | gate admittance with the gate, source or drain driven | 10 % | 0.001 % | ff, nfet, L 0.15 um, W 8 um |
| cdd | drain admittance with the drain driven | 10 % | 0.35 % | ss, nfet, L 0.18 um, W 8 um |

The AC current gain reaches 1 about 6 to 8 % above gm/(2π cgg), because the drain charge follows the gate, so
|h21| falls to 1 at gm/(2π sqrt(cgg² - cdg²)) with cdg near a third of cgg. Note that a bias with a larger share
of cdg would use up more of the 10 %. Without the conversion to the pins, gm read 8.8 % high for a 1 um nfet
finger of L 0.15 um at the saturation bias.

tests/test_lut_tables.py runs the comparison again on the tables in build/lut, and compares the look-up between
grid points and the sizing with lone devices. The tolerances there are 2 % in id, gm and gds, 1 % in gm/ID and
1 % in the current of a sized device.

## Between grid points

The look-up is compared with lone devices at points that lie between grid points in VGS, VDS and VSB together, at
tt and 27 C and at ss, ff, sf and fs at -40 C and 125 C. At each corner and temperature both devices are taken at
L 0.18, 0.5, 2 and 8 um and W 1 and 8 um, in weak, moderate and strong inversion in saturation and in moderate and
strong inversion in triode (VDS 75 mV). VGS is placed 50 mV below, 50 mV above and 300 mV above the threshold that
the table gives, then moved to the middle between two VGS points. Far below 1 nA/um the drain leakage, which the
tables leave out, is no longer small against the channel current, so no point is placed there.

The worst errors at these 640 points, from tests/test_lut_tables.py on 2026-12-24, with the look-up and the
tables of this guide and, for comparison, with the look-up of commit eb5ccb1 and its VSB grid of 0, 0.3, 0.6 and
0.9 V:

| figure | tolerance | worst error now | where | worst error before |
|---|---|---|---|---|
| id | 2 % | -1.37 % | ff, -40 C, pfet, L 8 um, W 1 um, moderate, triode | -5.45 % |
| gm | 2 % | -1.92 % | ff, -40 C, nfet, L 8 um, W 8 um, moderate, triode | -8.40 % |
| gm/ID | 1 % | +0.74 % | ss, 125 C, pfet, L 8 um, W 8 um, moderate, triode | -3.55 % |
| gds, saturation | 2 % | -1.22 % | fs, -40 C, pfet, L 8 um, W 1 um, weak | -6.18 % |
| gds, triode | 2 % | -3.52 % | ff, -40 C, pfet, L 0.5 um, W 8 um, moderate | +11.23 % |

Two changes brought the errors down. The logarithm is now fitted with monotone cubics along VGS and VSB where it
was joined by straight lines, which read id and gm low between VGS points in moderate inversion. The VSB grid
was refined from 0.3 V to 0.15 V steps, because the logarithm of the current bends sharply along VSB near 0.3 V in
some model bins, which a cubic through four points cannot follow. For a 0.15 um nfet at ff and -40 C (VGS
0.6125 V, VDS 0.925 V) the logarithm of the current falls by 3.9 /V at VSB 0 V and by 2.2 /V just above 0.3 V. The finer grid costs about 70 % more sweeps and table
size. gds in triode stays outside its tolerance in moderate inversion, where it falls steeply along VDS within one
50 mV step. A finer VDS grid near 0 V would mend it at twice the sweep time, so signoff/pending lists it as
icecap:lut:triode_gds and tests/test_lut_tables.py holds it as an expected failure. The devices of the sized
design run in saturation, and M1 reaches triode only at its dropout point, which lies on the grid.

## The schematic's form of a device

The schematic netlist writes a device as one instance of nf fingers, with W the whole width and nrd and nrs of
0.29/W, as the kit's xschem symbol gives them. That form differs from the extracted fingers in two ways. Its
diffusion resistance is about twice the kit's default, and the kit shifts a corner's threshold by a term in 1/w
with w the whole width of the instance, so ten fingers in one instance see a smaller shift than ten extracted
fingers. At the saturation bias the current of ten fingers in the schematic's form differs from the table's by up
to 4.9 % at tt, 3.3 % at ss, 8.8 % at ff, 11.7 % at sf and 12.0 % at fs (the worst device and length at each
corner, from tests/test_lut_tables.py run with `--runxfail` on 2026-12-24). Simulations of the schematic
netlist, such as `make crossings`, therefore do not show the extracted devices exactly. signoff/pending lists this
as icecap:netlist:device_form, and tests/test_lut_tables.py holds it as an expected failure.

## Speed

doc/performance.md gives the time of `icecap lut` against one ngspice start a device and length, the way mosplot
and the gm/ID starter kit sweep. Reading a corner through `.lib` costs about 3.4 s against 0.2 s for including
the section's files, but both ways spend most of their time in the same sweeps. Counted with valgrind's callgrind
on one 2701-point sweep of the tt deck with 16 saved figures an instance, the model evaluation and solution took
1.51 G instructions and the saved operating-point figures 1.12 G more, because ngspice finds each saved figure by
name at every point. The pin figures need 20 saved figures an instance. Three attempts to raise the ratio are
recorded: the KLU solver gave no gain on matrices this small, dropping a saved figure that cdd turned out not to
need saved one of 16 (it came back with the full charge matrix), and reading the sweeps back in a process a
corner instead of a thread cut the default command from 16 s to 12 s at -j 8. signoff/pending lists the ratio
as icecap:lut:speed.
