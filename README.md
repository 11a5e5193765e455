# icecap-sizer

`icecap` takes the written specification of a capacitor-less low-dropout regulator to a cell that is laid out,
extracted and signed off on the SkyWater SKY130 1.8 V devices. The regulator is the cascoded flipped-voltage
follower of "Internally compensated LDO regulator based on the Cascoded FVF" (Hinojo, Luján-Martínez, Torralba and
Ramírez-Angulo): pass device M1, error transistor M2, cascode M3, Miller Rc-Cc (drawn part to the gate of M1 and
part to the source of the cascode, Ca), the RC-coupled dynamic biasing of
the paper's Fig. 2 (M13 with C1, C2 and R1 drives IBIAS2, and the differential amplifier M21 to M27 with C3, C4,
R2 and the reference filter R3-C5 drives IBIAS3), and a replica MR that sets the gate of M2 from VREF. It makes the
1.2 V analog rail from the noisy 1.8 V digital supply, so the line step and the rejection of VIN are judged beside
the loop and the load step.

## Quick start

On a fresh machine with the tools listed below, from the project's root:

    make signoff    # build the default design (ldo_analog_rail) and sign it off
    make test       # run the tests

Both commands create a Python virtual environment in build/venv and install the package into it first. Only a
sign-off run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in signoff/pending, which is the list of what is not met or not built yet.

`make test` builds the device tables and the design before it runs the tests, because the tests read them. The
tests take the model's predictions at every corner, load and CLOAD from build/ldo_analog_rail/prediction.json,
which `icecap size` wrote for the committed sizes, rather than run the model again. A test that finds that file
older than the model's code, or the build of other sizes, fails and asks you to run `make design`. The run ends
with a list of its 20 longest tests.

## What you need

| tool | used for |
|---|---|
| Python 3.11 with venv, and PyPI | the `icecap` package, klayout (klayout.db), NumPy, SciPy, SymPy, pytest and pytest-xdist (the tests run in two workers) |
| sky130A under `$PDK_ROOT` | models, xschem symbols, DRC and extraction decks |
| xschem | netlisting the schematic |
| ngspice 45 | the testbenches |
| Magic, Netgen, KLayout | DRC, extraction and LVS, through `signoff` |
| `signoff` | the project's sign-off command (`signoff help`) |

## Flow

| step | command | writes |
|---|---|---|
| device tables | `icecap lut` | build/lut/sky130A_CORNER.npz, gm/ID, gm/gds and fT tables of nfet_01v8 and pfet_01v8 |
| sizing | `icecap size specs/ldo_analog_rail.toml -o build/ldo_analog_rail` | sizes.toml, params.spice, ldo_analog_rail.spice and prediction.json |
| netlist | `icecap netlist build/ldo_analog_rail` | params.spice and ldo_analog_rail.spice from sizes.toml and the xschem schematic of the biasing it records, after you edit sizes.toml |
| layout | `icecap layout build/ldo_analog_rail` | ldo_analog_rail.gds, drawn from sizes.toml with the project's own primitives, and its LEF abstract |
| sign-off | `signoff run signoff/ldo_analog_rail.toml` | build/signoff/ldo_analog_rail/report.json and the tables |

`make lut` builds the tables at tt, ss, ff, sf and fs and keeps any table whose grid, model files and ngspice
release are those of the run. `make test` runs it first, because the tests of the tables read them. You can read one figure, or size
a device for a gm/ID and a current, from the command line:

    icecap lookup tt nfet_01v8 gm_id --L 0.5 --W 1 --vgs 0.6 --vds 0.9
    icecap lookup tt pfet_01v8 --L 0.15 --W 8 --vds 0.3 --gm-id 10 --id 1e-3

doc/device_tables.md describes the tables and how far they agree with second simulations, and
doc/performance.md gives the speed of `icecap lut` (`make lut-benchmark`, outside CI) and where the time of a CI
run on two cores goes, with the table that `benchmarks/ci_time.py` writes from a saved CI log and its sign-off
folder.

The look-up interpolates with SciPy (`RegularGridInterpolator` and `PchipInterpolator`). pygmid on PyPI was not
used: going by its documentation, its look-up reads one table of a single width and temperature in its own MATLAB
or pickle layout and interpolates across L, which sky130 selects by model bin, and it has no inverse in whole
fingers.

### The small-signal model

`icecap model` solves the small-signal circuit of the core by nodal analysis, with the operating points read
from device tables at the design's bias, and writes the predicted A0, UGF, phase margin, poles and zeros, PSRR and
the phase margin of the inner loop at every corner, load and CLOAD to model.json in the design folder:

    make design-lut    # tables at the design's own device sizes, at tt, ss and ff
    icecap model build/ldo_analog_rail --tables build/lut/ldo_analog_rail

The design tables sweep only the device kind, length and finger width of each transistor of the design,
and a look-up at any other size stops with one line naming the sizes the table holds.

`icecap model` also prints the expressions 5 to 8 of the paper beside the model, and the phase-margin and load-regulation
changes of the three faults of the specification. Where the poles are not 10 times apart, the expressions' own
assumption fails, and the tool says so and uses the model. Every resistor and capacitor of the design enters the
circuit at the kit's value for the corner, read by one ngspice run, and the resistors carry their DC current in the
bias search. Rc and Cc are found by name. `make model-report` runs the loop and psrr testbenches
at the five corners with `signoff sim` and writes doc/small_signal_model.md, which compares the two. The exact
poles and zeros come from the determinant of the nodal matrix, solved with SymPy. `make psrr-paths` writes
the section of doc/dynamic_bias.md that splits VOUT/VIN at 1 MHz by the groups of terminals on VIN in the model and
on the schematic, and weighs changes to the compensation and the coupling capacitors against the split.

### Sizing

`icecap size` sizes the core from the specification and the device tables:

    icecap size specs/ldo_analog_rail.toml -o build/ldo_analog_rail

The [sizing] table of the specification holds the designer's choices: the branch currents, the gm/ID and length
of each device group, and the design margin of the phase margin. Every device but M1 is built of fingers that
carry one unit current (1 uA), so a finger count sets a current and gm/ID sets the finger width. The sizer designs
at the rows' loads and CLOAD values and at both ends of the ranges of [conditions], and prints them. VIN and
temperature are those of the corner table, so a VIN or temperature range wider than the corners stops it, as do
a range given backwards and a row whose load or CLOAD lies outside its range. The sizer checks
the quiescent current against the iq row, gives M1 the width for the greatest load at the dropout limit at the
slowest corner in at most 128 fingers (confirmed by an operating point of one finger, because M1's fingers are wider
than the tables' widest), runs MR at the current density of M2, and sizes the cascode MB10 of the pfet-mirror feed
for the headroom of M13 (MB10's gate is on `vcn`, which RB1 feeds from VREF, so both keep room at the slow cold
corner and the bias has no state without current). Rc is 1/gm1 at the least load (expression 2 of the paper), and Cc is the smallest
capacitor that meets the phase-margin limit plus the design margin by expression 3 with no credit for z2, at
every corner, load and CLOAD, with the capacitor corners applied. A share of that capacitance (cc_miller_share) is
drawn from Rc to `vg` as Cc, and another (cc_cascode_share) from Rc to `va`, the source of M3, as Ca. The current of
Ca reaches `vg` through M3. At 1 MHz `vg` follows VIN, and a capacitor from `vg` to VOUT draws a current that the
error path can supply only by letting VOUT move, while on `va`, which does not follow VIN, it draws none. The part
on `vg` damps the pole pair near 30 MHz that Ca alone leaves at 1 and 10 mA. With the default shares the two take
1.5 times the capacitance of expression 3, which lowers the UGF by about a third and raises the phase margin, and
the cell grows to 41137 um² against 34942 um² with all of Cc on `vg`. The dynamic biasing of Fig. 2 follows: C1
and C3 give the gates of M13 and M27 the swing that raises IBIAS2 by the current that slews Cc and Cgd of M1 with
a line step of the VIN range in 1 us, and IBIAS3 by ibias3_boost_ua. Each C is the response of its RC network to
a ramp, dVgate = (dVin/dt) R C (1 - exp(-dt/RC)), solved for C with R1 or R2 at the kit's value. Expression 1 as
printed takes the logarithm of a time, so its value is printed beside it and not used. A swing that reaches the
ramp's own height has no C and stops the sizer. C2 and C4 are C1 and C3 times coupling_ratio, R3 and C5 filter the
reference of the differential pair with the time constant filter_tau_us, and the VREF current of MR and RB1 is
held to vref_max_ua at every corner. The sizer then builds tables at the design's
own sizes, runs the small-signal model at every corner and prints A0, the poles and zeros, UGF and phase margin
beside the paper's expressions with the worst corner and margin of each, and the phase margin under each planted
fault. Before it writes anything it judges the phase margin and psrr_10k from the model and the two load-step rows
from the load_step testbench on the schematic netlist, at every corner and CLOAD, with the load stepped between
the ends of the ILOAD range. It also runs the line_step testbench there and prints its worst overshoot and
undershoot, which the project's own rows in the sign-off configuration judge, and it runs the ring testbench at
the least load and the greatest CLOAD at every corner, because C2 and C4 close loops from VOUT to `vg` that the
probe at VSNS leaves closed, and stops above the ring_excess limit of that configuration. A specification that no design
can meet, a missing or garbled key, and tables that lack a corner or a length stop it with one line and exit status
2, and leave no sizes.toml behind. For example, cload_pf = [0, 200] doubles Cc to 12 units, which takes psrr_10k at
100 pF to 38.9 dB at ss_hot in the model, and iload_ma = [0.1, 20] with pass_max_w = 25 gives M1 128 fingers of
22.25 um and a load step to 20 mA that undershoots by 192 mV at ff_hot, so with the default [sizing] choices
either range stops the sizer on that row.

`make design` runs `icecap lut`, which builds a missing or stale table and keeps the others, then `icecap size`
and `icecap layout`.
design/ldo_analog_rail/sizes.toml is the committed copy of what `icecap size` writes, and sign-off holds the two
equal. doc/first_cut.md keeps the hand calculation of the first cut beside the sized values, and doc/sizing.md
(`make sizing-study`, outside CI) shows what Rc and Cc each buy. `make signoff` runs `make design` and then
`signoff run`.
`make static` builds the cell with the static bias mirrors of the design before the dynamic biasing (`icecap size
--biasing static`) into build/ldo_analog_rail_static, and design/ldo_analog_rail_static/sizes.toml is its committed copy.

`icecap layout` places the drawn devices in rows, each with a channel of met3 trunks below it that the blocks'
pins are strapped down to. The pass device takes the bottom row. The pfet and nfet blocks fill the rows of the
core inside a ring of p-tap on VSS, and the resistors and MIM capacitors fill the rows above it. Each mirror group
is a block in a guard ring of its own. The other MOS devices of one kind and body net, apart from the pass device,
are placed side by side in one shared guard ring, because every further ring on VSS adds a mesh of taps that
swells the extracted VSS net. The rings are contacted every 3 um rather than at the least pitch of the cuts,
because Magic's resistance extraction joins each tap contact to the substrate sheet: at the least pitch the VSS net
of the extracted netlist held 8468 resistors against 5285 now, and every extracted simulation took up to twice as
long (doc/performance.md). Every row is filled tallest part first, and a resistor that would stand taller than
every capacitor is laid on its side. A res_xhigh_po terminal that is too narrow for a strap is given a wider met1
landing pad.

`python -m icecap.rc_check build/ldo_analog_rail` measures gm1 of the built netlist with ngspice at the least load
that prediction.json of the folder records (or at `--iload`, in A), and Rc apart with 10 mV across it about 1.2 V,
and fails when Rc·gm1 is not within 10 % of 1. Sign-off runs it against the planted fault of Rc sized at
the maximum load, which the phase margin alone cannot catch (DR2).

## Files

| path | contents |
|---|---|
| specs/ | the specification, held equal to the locked limits by a test |
| design/ldo_analog_rail/ | the committed sizes written by `icecap size` |
| xschem/ | the schematics of the dynamic and the static biasing, and the script that wrote them |
| views/ | the committed LEF abstract, held equal to the rebuilt one at sign-off |
| benches/ | ngspice testbenches |
| benchmarks/ | the speed benchmark of the device tables and the time table of a CI run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| src/icecap/ | the package |
| doc/ | the first-cut calculation, the sizing study, the device tables, their speed, the small-signal model, the supply paths at 1 MHz and the design review table |
| tests/ | pytest tests, their inputs (tests/cases) and deliberate test bugs (tests/faults) |
