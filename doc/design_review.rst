Design review findings
======================

The plan of the regulator went through one round of design review before any design work (findings DR1 to DR15), a
second reading of the plan raised further cases (R2-1 and up), and a reviewer who had no part in the changes made
while the static core was built worked cases through on those changes (R3-1 and up). A fresh reviewer did the same
for the device tables (R6-1 and up) and for the sizer, the Rc·gm1 check and the sizing rules (R8-1 and up). A
review of the sizer and the tables, made by sizing other specifications and by simulating lone devices between
grid points, found R13-1 to R13-4, and mending R13-2 brought out R13-5. A fresh reviewer then worked cases
through on that change (R13-6 and up). Building the dynamic biasing of Fig. 2 raised R14-1 to R14-4 and R14-15 to
R14-17, and a fresh reviewer's cases on that change are R14-5 to R14-14; R14-18 came from the sign-off run of the change.
The study of PSRR at 1 MHz gave R15-1 to R15-3, and a fresh reviewer's cases on the split of Cc that came of it are
R15-4 and up. The change that brought CI back within its hour on two cores is under R14-17, and a fresh reviewer's
cases on it are R22-1 and up. Each
finding is kept here with the case that fails, its severity, the fix or the reason for none, and the test, run or pending row that covers it.
A pending row is named where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The loop probe at VSNS drove `vg` through Cc when Rc-Cc sat on VSNS, so at 10 mA and no load capacitance the
       crossing fell past the sweep and pm_10ma had no value.
     - high
     - Only M2's source is on VSNS. Rc, Cc (and later C2, C4) are tied to VOUT inside the cell. The sweep runs to
       10 GHz, a loop gain below 1 at the first point or above 1 at the last is a named failure, and a second method
       is compared at 10 mA.
     - tests/test_design.py (only M2 on VSNS), tests/test_measure.py (named failures), tests/test_loop_methods.py
       (Tian probe against the broken loop, 1 deg and 0.5 dB), signoff rows pm_0p1ma, pm_1ma, pm_10ma. With the
       dynamic biasing, C2 and C4 are drawn to VOUT inside the cell, and tests/test_design.py holds M2 alone on
       VSNS among the 32 devices
   * - DR2
     - Rc = 1/gm1 against Rc at the maximum load, or a short, moved the phase margin at 0.1 mA by only 2 to 2.5 deg,
       and re-running the sizer for fault 1 raised Cc and undid the fault.
     - high
     - Cc is sized with the zero taken as cancelled and no credit for z2, so it does not depend on Rc. A fault the
       row cannot catch stays listed with its measured change, and may be caught by an own test of Rc·gm1.
     - `icecap size` sizes Cc by expression 3 with no credit for z2 (tests/test_size.py: Cc is unchanged when Rc is
       tripled). Fault entries rc_max_load (spec:pm_0p1ma) and rc_max_load_rc_gm1, whose command
       `python -m icecap.rc_check` measures gm1 by an operating point of the built netlist at 0.1 mA and fails
       when Rc·gm1 is not within 10 % of 1 (tests/test_rc_check.py: 1.099 and 0.901 pass, 1.101 and 0.899 fail).
       In the sign-off run of 2026-12-24 on the sized design, rc_max_load_rc_gm1 caught the fault (Rc·gm1 of
       0.024, against 1.009 clean), while pm_0p1ma moved by 2.1 to 5.5 deg (52.0 deg at worst against 45) and stays
       listed as ldo_analog_rail:faults:rc_max_load; a shorted Rc moved it by 2.2 to 5.6 deg. doc/sizing.md shows the same on
       the schematic: 52.6 to 57.0 deg at ff_hot from Rc shorted to Rc doubled. tests/test_model_agreement.py
       compares the shorted-Rc change with a simulation at tt (3.29 deg in the model, 3.38 deg simulated)
   * - DR3
     - Nine corners at three temperatures gave about 96 minutes of CI on 2 cores against 60.
     - high
     - Five sign-off corners, each with its own temperature, short-form testbenches, crossings outside CI, and the
       measured time of each whole run recorded in the issue's closing note.
     - the locked corner table; .ci/run prints the time of the sign-off run and of the whole run. The dynamic
       biasing doubled the time of one extracted run: a 2 us ring run at tt on the first extraction of that issue
       took 39.3 s against 19.8 s, with the same 2014 time points and 4028 iterations, and the extracted VSS net has
       400 nodes and 12683 resistors against 242 and 5488 before. R14-17 gives the CI time
   * - DR4
     - The aggressor transient with the extracted pass array took about 29 minutes a run.
     - high
     - The aggressor row runs at tt only, the ring starts from alternating initial conditions, and the window is
       300 ns after a 100 ns lead-in.
     - pending row icecap:bench:aggressor
   * - DR5
     - A 1 um finger width gave an 840-finger pass array, slow and large after extraction.
     - high
     - M1's finger width is chosen for at most 128 fingers, and one run must stay below 1.5 GB.
     - tests/test_design.py (at most 128 fingers); the device tables at 1 and 8 um fingers, checked by
       tests/test_lut_tables.py
   * - DR6
     - Faults were planted before the parts they test, and the schematic and layout changed in different steps.
     - high
     - Each fault comes with the part it tests, and the schematic and the layout change together.
     - this issue plants no fault; pending rows icecap:fault:*
   * - DR7
     - The corner set was ambiguous, and the kit's ss and ff sections carry nominal passives, so the sizer and the
       check never saw the resistor and capacitor corners.
     - high
     - An explicit corner table in the locked limits with res and cap per corner, and the crossings run apart.
     - tests/test_spec.py (corners equal to the locked table), `make crossings` (doc/crossings.md, 13 crossings);
       pending row icecap:tool:check; the crossings of the sized design
       meet every binding row, the load step included (`make crossings` of 2026-12-24)
   * - DR8
     - The mismatch row set no load current, so every sample stopped on an undefined parameter.
     - high
     - The row runs at 0.1 mA and 10 mA, and the dc and load_reg testbenches contain no CLOAD. Every bench is run
       once with `signoff sim` as it is written.
     - benches/dc.sp and benches/load_reg.sp; signoff row vout_mismatch
   * - DR9
     - Rc at the maximum load is about 19 ohm, below the two heads of one res_xhigh_po, so fault 1 could not be
       drawn.
     - medium
     - Small values are drawn as parallel segments.
     - tests/test_layout_passive.py (parallel segments). `icecap size` draws an Rc below one segment of the
       least length as parallel segments: fault rc_max_load gives 11.4 ohm as 19 segments of 0.52 um, which the
       fault builds of the sign-off run of 2026-12-24 drew, extracted and simulated
   * - DR10
     - The check could simulate an extracted netlist older than the layout.
     - medium
     - The check uses the extraction only when it is newer, and records the netlist and its hash.
     - pending row icecap:tool:check
   * - DR11
     - The committed symbol had no built copy to compare with.
     - medium
     - The symbol, the LEF and sizes.toml are built into build/NAME before the sign-off run and compared.
     - `make design` builds the LEF and sizes.toml (written by `icecap size`), and two [[rebuilt]] entries compare
       them with views/ldo_analog_rail.lef and design/ldo_analog_rail/sizes.toml (both passed in the sign-off run
       of 2026-12-24); tests/test_size.py holds the sizer's output equal to the committed sizes; pending row
       icecap:view:symbol
   * - DR12
     - The DC-sweep cgd of a device table may leave out the overlap capacitance.
     - medium
     - The tables store figures seen from the pins: the overlap and drain junction are added and the kit's
       diffusion resistance is solved through. cgg, cgs, cgd and cdd of every device, length and width are compared
       with AC admittances at one bias of each corner, within 10 %.
     - tests/test_lut_tables.py (second simulation at the five corners, worst cgd error below 0.001 %),
       tests/test_lut_build.py (pin figures against a worked calculation), doc/device_tables.md
   * - DR13
     - Quiescent current counted the IBIAS source twice.
     - low
     - Quiescent current is the VIN and VREF source currents less the load current.
     - tests/test_measure.py (quiescent-current arithmetic); signoff row iq
   * - DR14
     - An ideal IBIAS source keeps pushing current while VIN is at 0 V, so a bias that fails to start never shows.
     - low
     - The startup testbench ramps VIN, VREF and IBIAS together, with IBIAS scaled from VIN.
     - benches/startup.sp, tests/test_measure.py (start-up arithmetic), signoff rows startup_settle and
       startup_overshoot
   * - DR15
     - The check judged the specification rows, which sign-off alone judges.
     - medium
     - The check judges its predictions and prints margins only.
     - pending row icecap:tool:check
   * - R2-1
     - The probe at VSNS breaks only M2's path. Loops closed inside the cell (Rc-Cc now, C2-M13 and C4-M24 with
       dynamic biasing) stay closed, so the probe reads M/(1+I) and an inner loop that oscillates can pass pm_deg.
     - high
     - A binding bench of the project's own, ring: a load-current step of a tenth of ILOAD at 0.1, 1 and 10 mA with
       both load capacitances at every corner. The ringing must stay within that of a 45 deg margin, and it must die
       out (see R3-2 to R3-6 for the measure).
     - benches/ring.sp, tests/test_measure.py (ring arithmetic), tests/test_loop_methods.py (a stand-in cell whose
       inner loop the probe passes at 92 deg and the ring bench fails), signoff rows ring_excess, ring_decay,
       ring_residual, ring_quiet and ring_shift. The small-signal model solves the inner loop on its own, with the
       probe between VOUT and Rc and VSNS at AC ground: its phase margin is at least 60.9 deg over every load, CLOAD
       and corner (doc/small_signal_model.md, section Poles, zeros and the inner loop; tests/test_model.py for the
       margin arithmetic). tests/test_model_agreement.py probes the inner loop of the schematic netlist the same way
       at tt: 62.1 deg simulated against 65.6 deg in the model at 1 mA with no CLOAD, the lowest case at tt, and
       93.2 against 93.3 deg at 0.1 mA with 100 pF. With the dynamic biasing the ring bench also covers the loops
       that C2 and C4 close (R14-7): ring_excess is 50.9 % at worst after extraction (ff_hot, 0.1 mA, 100 pF, in the
       run of R14-17), and the sizer runs the bench on the schematic before the layout
   * - R3-1
     - The pfet-mirror feed MB4 was cascoded by MB10 with its gate on `vcn`, while `vcn` was biased from the pfet
       mirror. The loop had a state with no current: with VIN, VREF and IBIAS ramped from zero in 10 us, VOUT sat at
       VIN until 0.63 ms at tt and past 3 ms at ss_cold. No operating point showed it.
     - high
     - The gate of MB10 is tied to VREF, so the pfet mirror is fed from IBIAS alone. The startup testbench was brought
       forward with a binding settling row and a binding overshoot row, because at the hot corners leakage starts
       the late bias in time to settle but only after VOUT has followed VIN.
     - benches/startup.sp (the stalled cell fails at tt, ss_cold and ff_cold, and overshoots by 363 to 729 mV at the
       hot corners), signoff rows startup_settle and startup_overshoot. The dynamic biasing puts the gate of MB10
       on `vcn` again, but `vcn` is now fed from VREF through RB1 and no longer from the pfet mirror, so the mirror
       does not bias its own feed (R14-1); the start-up rows and the crossings cover it
   * - R3-2
     - The first ring measure counted a lobe only where VOUT crossed the settled value, so a fast mode riding on the
       first dip (50 MHz, damping 0.02, 30 % of the dip) passed with 0 % overshoot.
     - high
     - The ring bench limits the total variation of VOUT beyond a single excursion, counting every reversal above
       0.1 % of the first excursion, to the 59.7 % that lobes falling by 23 % give.
     - tests/test_measure.py (the reviewer's waveforms fail), signoff row ring_excess
   * - R3-3
     - Nothing required the ringing to die out. A growing 20 MHz mode or a sustained small oscillation passed, and the
       100 ns before the step were not checked.
     - medium
     - The late peak-to-peak is compared with the window before it, and 0.5 us of quiet before the step after 0.5 us of
       rest is required.
     - tests/test_measure.py, signoff rows ring_decay and ring_quiet
   * - R3-4
     - Gear integration at a 10 ns step damped fast modes, and a 10 ns edge barely excites modes near 100 MHz.
     - low
     - The load edge and every time step are at most 1 ns, and the measure refuses a coarser run.
     - tests/test_measure.py (a coarse run fails)
   * - R3-5
     - The lobe band grew with the settled shift, so with a 1 mV shift later lobes up to 55 % could hide.
     - low
     - The band is set from the first excursion alone.
     - tests/test_measure.py
   * - R3-6
     - A fixed 2 us window failed a healthy monotonic recovery with a 0.6 us time constant.
     - low
     - The window is 4 us after the step, and the decay figure passes a monotonic settle up to a 1.08 us time
       constant.
     - tests/test_measure.py (a healthy recovery passes)
   * - R6-1
     - The first tables used the schematic's device form (nrd and nrs of 0.29/W) while extraction writes one
       instance a finger with the kit's 0.14/w, so id and gm read 4 to 7 % low against the extracted fingers of
       L 0.15 um.
     - high
     - The tables are built as Magic extracts a finger, and ten fingers are checked as ten instances. The schematic's
       form differs by up to 4.9 % in id at tt and 12.0 % at fs and is listed, because changing the netlist writer
       touches LVS.
     - tests/test_lut_tables.py (second simulation, ten fingers; the schematic form as an expected failure);
       pending row icecap:netlist:device_form
   * - R6-2
     - Pin capacitances used only the right-hand factor of the resistance network, so cdd read 7 to 11 % high in
       triode, and at VDS 0 V a pfet's cgs and cgd came out swapped against a second run of the same bias.
     - medium
     - The full form (1 + G R)^-1 C (1 + R G)^-1 with the drain and source rows of the charge matrix, and the mean of
       the two pins at VDS 0 V, where the model's choice of source is arbitrary. Checks run at a triode and a zero-VDS
       bias as well.
     - tests/test_lut_build.py (pin figures against a worked calculation, the zero-VDS mean),
       tests/test_lut_tables.py (three biases at every corner, worst cdd 0.33 %)
   * - R6-3
     - Logarithmic interpolation along VDS read triode currents about 6 % low between VDS points, and a linear
       reading along VSB missed the body effect in weak inversion by half.
     - medium
     - A monotone cubic along VDS, logarithms across VGS and VSB, and ratios formed from their interpolated parts.
     - tests/test_lut.py (a current linear in VDS comes back exactly), tests/test_lut_tables.py (off-grid points in
       weak inversion, saturation and triode against lone devices)
   * - R6-4
     - Sizing rounded 0.007 fingers up to one and returned gm/ID 22.8 /V for a target of 10 /V with exit 0, and a VDS
       inside the first grid cell ended in a traceback.
     - medium
     - A result more than 10 % from the target gm/ID stops with one line naming a narrower finger or a longer L, and
       an undefined gm/ID stops with one line.
     - tests/test_lut.py (one finger too many, zero VDS)
   * - R6-5
     - A table that disagreed with its second simulation was still written and read.
     - medium
     - Any disagreement refuses the table, with exit status 2 and nothing written.
     - tests/test_lut_build.py (a doubled gm is refused)
   * - R6-6
     - The speed ratio mixes the cost of `.lib` with idle cores at -j 8.
     - low
     - The benchmark reports the ratio at -j 8 and with both ways pinned to two cores, and the analysis of the
       shared sweep cost is written down.
     - doc/performance.md, doc/device_tables.md; pending row icecap:lut:speed
   * - R6-7
     - The table's fT, gm/(2π cgg), sits 6 to 8 % below the unity crossing of the current gain, which uses most of
       the 10 % tolerance.
     - low
     - None. The issue asks for the crossing, and the gap comes from the drain transcapacitance, which is written
       down with the check.
     - tests/test_lut_tables.py (worst 8.3 % at ff)
   * - R6-8
     - A table built by an older builder was reported up to date.
     - low
     - The table format number is raised when the stored figures change meaning, and the ngspice release is
       compared too.
     - tests/test_lut.py (another format is refused), tests/test_lut_build.py (release of ngspice)
   * - R8-1
     - Cc had a lower bound only. With a design margin of 12 deg the sizer chose 8 units and ended normally, while
       the schematic's load-step overshoot at ss_hot reached 151.2 mV against 150, and a psrr_10k limit of 46 dB
       passed against the model's 44.7 dB.
     - medium
     - Before it writes anything, the sizer judges the phase margin and psrr_10k from the model and both load-step
       rows from the load_step testbench on the schematic netlist at every corner and CLOAD, and stops on a miss.
     - tests/test_size.py (12 deg of margin stops on load_step_overshoot, 46 dB stops on psrr_10k, and neither
       leaves an output)
   * - R8-2
     - Rc was read with 1 V across it, in the sizer and in the Rc·gm1 check alike. res_xhigh_po reads 2.6 % low
       for the sized Rc and 12 % low for a 0.51 um segment, so a short Rc 10 % high still passed the check.
     - medium
     - Both read Rc with 10 mV across it about 1.2 V, the bias of Rc in the cell. The sized Rc is now 479.6 ohm in
       the circuit (Rc·gm1 1.009).
     - tests/test_rc_check.py (a 0.51 um segment against an AC admittance at 1.2 V, 211.9 ohm both ways),
       tests/test_size.py (Rc and gm1 against an operating point)
   * - R8-3
     - A stop after the outputs were written (in the model or a failed run) left a complete sizes.toml, which make
       then took as up to date.
     - medium
     - The sizer writes into a staging folder and moves sizes.toml, params.spice, the netlist and prediction.json
       into place only after the last check.
     - tests/test_size.py (the two late stops of R8-1 leave no sizes.toml and no staging folder)
   * - R8-4
     - Finger widths were clamped without a word: at cascode_gm_id 12 M3 came out at the least width with gm/ID
       15.6, and at pmirror_gm_id 20 the pfet mirror had 869.65 um fingers.
     - medium
     - gm/ID is read back at the stepped width and a miss of more than 10 % stops with one line naming a longer or
       shorter L; no finger may be wider than sizing.pass_max_w. The printed table gives gm/ID chosen and reached.
     - tests/test_size.py (both cases stop with one line and exit status 2)
   * - R8-5
     - The design tables hold every width at every length of both kinds (70 instances for 15 transistors), so a
       combination no device has can fail its second simulation and stop the sizer, and the build costs time.
     - medium
     - The design tables sweep only the kind, length and finger width of each transistor of the design (10
       instances for the 21 transistors of the sized design with the dynamic biasing, against 108 for every
       combination), and a look-up at a size the table does not hold stops with one line. One corner of the design
       tables took 21.3 s against 333.6 s on one core (`icecap lut --design build/ldo_analog_rail --corners tt
       -j 1`, at commit ce654ea and on the branch of the change, with the machine loaded by other runs).
     - tests/test_lut_build.py (a grid of two sizes in eight sweeps two instances and checks only those two; a
       size it does not hold stops with one line; a gap in a held size is refused and one in a size it does not
       hold is not; grids of other sizes differ in either order)
   * - R8-6
     - The sizer reads the tables at any finger width by interpolating in 1/W between 1 and 8 um, across four model
       bins. Node voltages of the sized design are 6 to 16 mV off an operating point, while the MB4 and MB5
       headroom margins are 11 mV, and at 0.45 um fingers the error reaches 57 to 65 mV of VGS.
     - medium
     - None in this issue. The sized design's rows are met at every corner and crossing on the schematic and after
       extraction, and the load step is now simulated by the sizer itself (R8-1).
     - tests/test_size.py (node voltages at tt within 30 mV); pending row icecap:size:width_interpolation
   * - R8-7
     - pm_margin_deg of 45, 50 or inf, and an output folder that is a file, ended in a traceback.
     - low
     - A choice must be finite, the target must lie below 90 deg, and an OSError stops with one line.
     - tests/test_size.py (the four inputs)
   * - R8-8
     - The header of sizes.toml held the specification's path as typed, so an absolute path failed the rebuilt
       check on a comment. Some values sit within 0.03 % of a rounding step.
     - low
     - The header names the path relative to the project. The rounding margins are left, because three runs and a
       rebuilt table gave identical files on this machine.
     - tests/test_size.py (the header path), the rebuilt check of sizes.toml
   * - R8-9
     - make design checked only that the tables exist, re-sized on a change to any module, and took 3 min 21 s on
       two cores against a 2 minute budget; each Rc fault build repeats the model.
     - low
     - The recipe runs icecap lut every time, which keeps up-to-date tables, and lists the modules the sizer
       imports. The fault builds keep `make design`, which the issue names.
     - the time of make design printed by .ci/run
   * - R8-10
     - A falling iload_ma list sized M1 for 0.1 mA and ended on an unrelated line, and 100pF or 0.1mA were refused.
     - low
     - The loads must rise, and letters after the scale are read as a unit, as ngspice does.
     - tests/test_size.py (the falling list and the SPICE values)
   * - R13-1
     - The ranges of the conditions were not honoured. With cload_pf = [0, 200] the sizer printed and wrote what it
       did for [0, 100], and with iload_ma = [0.1, 20] it sized M1 for 20 mA but predicted the loop and stepped the
       load only up to 10 mA, because its cases came from the rows' points alone.
     - high
     - The sizer designs and predicts at the ends of every range as well as at the rows' points, prints the
       conditions it designs at, and steps the load between the ends of the ILOAD range (the load_step testbench
       takes its ends as parameters, which a run overrides). A range given backwards, a row point outside its range,
       and a VIN or temperature range wider than the locked corners stop with one line. With cload_pf = [0, 200],
       Cc rises from 6 to 12 units and psrr_10k at 100 pF falls to 38.9 dB at ss_hot in the model, so the sizer
       stops on that row. With iload_ma = [0.1, 20] and pass_max_w = 25, M1 becomes 128 fingers of 22.25 um and the
       load step to 20 mA undershoots by 192 mV at ff_hot with 100 pF on the schematic, so the sizer stops on
       load_step_undershoot (runs of `icecap size` on 2026-12-24).
     - tests/test_size.py (both specifications against the default, the backwards ranges, the points just past
       each range, M1 for 20 mA, the load step to 20 mA at tt), tests/test_measure.py (--step),
       tests/test_spice.py (a run's parameter overrides the deck's default)
   * - R13-2
     - The look-up read id and gm about 2 to 2.6 % low and gm/ID about 1 % off between grid points at corners other
       than tt and at -40 C and 125 C, against the 2 % and 1 % of doc/device_tables.md, and gds in weak inversion at
       -40 C 11 % off. Joining the logarithm linearly falls below the curve between VGS points, and four VSB points
       cannot follow a bend of the logarithm near 0.3 V.
     - medium
     - Monotone cubics of the logarithm along VGS, VDS and VSB, and VSB in 0.15 V steps. At 640 points between grid
       points the worst errors fell from -5.45 % to -1.37 % in id, from -8.40 % to -1.92 % in gm, from -3.55 % to
       +0.74 % in gm/ID and from -6.18 % to -1.22 % in gds in saturation. gds in triode in moderate inversion stays
       at -3.52 % against 2 %. The finger widths of the sized design moved by 0.05 to 0.1 um in M3 and the
       mirrors.
     - tests/test_lut_tables.py (points between grid points at ss, ff, sf and fs, -40 C and 125 C; gds in triode
       as an expected failure); pending row icecap:lut:triode_gds
   * - R13-3
     - src/icecap/size.py took its argument parser from src/icecap/cli.py, while cli.py imports the sizer, a
       circle of imports.
     - low
     - The parsers stay in cli.py alone, and the sizer builds the design's tables through a function of the table
       builder.
     - tests/test_imports.py (no module reaches itself through its imports, lazy imports included)
   * - R13-4
     - The progress bar of `icecap lut` printed a whole line at every update when its output was not a terminal,
       36 lines a build in the CI log.
     - low
     - Off a terminal it prints one line as each corner starts and one as it ends.
     - tests/test_lut_build.py (two corners give four lines, a failed corner its end, a terminal one line)
   * - R13-5
     - With the look-up of R13-2, M1 came out as 128 fingers of 10.95 um, which carry 10.017 mA at the dropout point
       at ss_cold against the 10.035 mA asked. The tables hold fingers of 1 and 8 um, and read past 8 um in 1/W they
       put the current of a 10.95 um finger 0.37 % high. The old look-up read 0.2 % low at 8 um and hid it.
     - low
     - The sizer widens M1's fingers until an operating point of one finger, in the form extraction writes, carries
       its share at the slowest corner. M1 is 128 fingers of 11 um again, which carry 10.061 mA there.
     - tests/test_size.py (one finger of M1 at the dropout point, simulated apart from the sizer)
   * - R13-6
     - A test of the change still asked for the 10.95 um fingers of M1 that R13-5 had replaced by 11 um, so CI
       stopped at the tests.
     - high
     - The test asks for 11 um, the width of the committed design.
     - tests/test_lut_build.py (the widths of the committed transistors)
   * - R13-7
     - A load range with equal ends (iload_ma = [10, 10]) stopped only after sizing, the design tables and the
       model, on the load step that had no step to judge.
     - medium
     - The check is made with the conditions, before sizing, whenever the specification has a load-step row.
     - tests/test_size.py (iload_ma = [10, 10] stops with one line)
   * - R13-8
     - Near VGS 0 the tables hold values of about 1e-32 at VDS 0 V, and where they came out positive the whole VDS
       curve of the current was fitted as a logarithm, so the look-up read the current 1e8 to 1e9 times low
       between VDS 0 and 50 mV (41 of 12096 points at tt, all at VGS 12.5 mV, where the device is off).
     - low
     - The current and the transconductances, which vanish at VDS 0 V, are read along VDS as they are, and only gds
       as a logarithm.
     - tests/test_lut.py (the first VDS cell stays between its points, and the cubic near a point equals that of
       the whole axis)
   * - R13-9
     - Each look-up fitted all 259 VDS curves of a slice, so the sizer's reading of the tables took 24 s where it
       took 6 s.
     - low
     - Only the four VDS points around the point are fitted along VGS, which gives the same curve. One look-up
       takes about 100 us against about 40 us before, since the old one kept its curves between calls.
     - tests/test_lut.py (the cubic near a point equals that of the whole axis); the time of make design printed
       by .ci/run
   * - R13-10
     - M1's operating-point loop only widened, so tables that read 3 % or 10 % low gave M1 2.9 % or 10.9 % more
       current than needed.
     - low
     - The width is set again from one finger's operating point in either direction, then widened until a finger
       carries its share.
     - tests/test_size.py (one finger of M1 at the dropout point, simulated apart from the sizer)
   * - R13-11
     - iload_ma = [0.1, inf] ended in a traceback, [nan, 10] named the wrong cause, and the load-step measure
       took --step=LOW,HIGH or a second --step as its run folder and traced back on inf.
     - low
     - Conditions must be finite numbers, and --step must be finite, given once and with its value after a
       space, each refusal in one line.
     - tests/test_size.py and tests/test_measure.py (each input)
   * - R13-12
     - The Rc·gm1 check measured gm1 at 0.1 mA whatever the specification, so for iload_ma = [0.05, 20] it would
       find 1.61 on a correct design.
     - low
     - It measures at the least load that prediction.json records, which the sizer now writes, or at --iload, and
       stops with one line where neither is known. The model's planted faults stay at 0.1 mA and 10 mA, the loads
       of the rows pm_0p1ma and load_regulation that they are judged against.
     - tests/test_rc_check.py (the least load read, a missing or garbled one, and the check at 1 mA failing)
   * - R14-1
     - MB10, the cascode of the pfet-mirror feed with its gate on VREF, had 54 mV less than its vdsat at ss_cold
       from the tables (pending row icecap:design:mb10_headroom), because the pfet diode MB6 leaves vbp at 0.43 V
       there. Dropping the cascode raised line_regulation to 8.2 mV/V and took psrr_10k to 40.2 dB at ss_hot on
       the schematic (scratch runs of the issue of the dynamic biasing).
     - high
     - M13, the dynamic sink of Fig. 2a, feeds MB6 through MB10, whose gate is on `vcn`; `vcn` is fed from VREF
       through RB1, so it does not hang from the pfet mirror (R3-1), and the sizer sets MB10's width so that M13
       and MB10 keep the same least headroom over the corners, 82 mV above vdsat from the tables.
     - the sizer's headroom table, which stops below headroom_v; tests/test_size.py (operating point of the
       sized design, with vt, vd2 and vb3); signoff rows line_regulation, psrr_10k, startup_settle and
       startup_overshoot
   * - R14-2
     - A first C1 chosen before the sizer had the ramp form (about 44 fF with its edges, against 1 Mohm) raised
       IBIAS2 too far, so VOUT fell by 11 to 14 mV during the rising ramp, and the hold after it still moved by
       0.2 mV at ss_hot and ss_cold.
     - medium
     - C1 comes from the ramp form of expression 1, for the swing of M13's gate that raises IBIAS2 by the current
       that slews Cc and Cgd of M1 with VIN (3.80 uA for 0.36 V in 1 us), and C3 likewise for IBIAS3. The printed
       form is printed beside it and not used.
     - tests/test_size.py (the ramp form against a transient of the drawn R1 and C1, 34.47 fF against 34.45 fF
       from the kit's models; a hand calculation; a swing at the ramp's ceiling stops with one line); signoff rows
       line_step_overshoot and line_step_undershoot
   * - R14-3
     - With five resistors in the cell, the planted short of Rc covered the terminals of every resistor, so the
       fault no longer showed a shorted Rc alone.
     - medium
     - The deliberate test bug covers Rc alone.
     - fault entries rc_short_lvs and rc_short_pm
   * - R14-4
     - The line-step measure took an edge of exactly 0.99 us for a wrong edge where its time points were read from
       text, and it did not check that the hold after the falling edge had settled.
     - low
     - The 1 % of the edge check is widened by a millionth of itself, and the last hold must settle as the
       others do.
     - tests/test_measure.py (edges of 0.99 and 1.02 us, a drift of 0.099 and 0.101 mV in each of the three
       holds, a committed run at ss_hot read sample by sample)
   * - R14-5
     - signoff refused both line-step rows at the five corners with SIGNOFF ERROR, because the testbench drives VIN
       itself and never uses {vdd}; one corner at a time, as `make crossings` runs, it passed.
     - high
     - Both rows give that reason.
     - tests/test_dynamic_bias.py (the rows run at the five corners); the sign-off run of R14-17
   * - R14-6
     - The 150 mV line-step rows pass a cell whose coupling capacitors are gone: 41.6 mV of undershoot at ss_hot,
       10 mA and 100 pF on the schematic without C1 to C4, against 26.4 mV with them.
     - medium
     - None in this issue; VOUT at the end of the rising ramp told the two apart before the split of Cc (+1.25
       against +21.5 mV at tt), and the study of what the dynamic biasing buys is where a row belongs. With the split of Cc the undershoot
       is 19.2 mV without C1 to C4 against 10.2 mV with them (signoff sim of line_step on the schematic at commit
       b1614fc), and the rows still pass both cells.
     - pending row icecap:dynamic:dead_coupling; tests/test_dynamic_bias.py as an expected failure
   * - R14-7
     - C2 closes a loop from VOUT through M13 and the pfet mirror to `vg` that the probe at VSNS leaves closed.
       ring_excess reached 50.4 % at ff_hot with 0.1 mA and 100 pF after extraction in the first sign-off run of
       the change, and coupling_ratio = 2 gave 66 to 69 % on the schematic, which the sizer drew without remark.
     - medium
     - The sizer runs the ring testbench on the written netlist at the least load and the greatest CLOAD at every
       corner before the layout, and stops above the ring_excess limit of the sign-off configuration.
     - tests/test_dynamic_bias.py (coupling_ratio = 2 stops); signoff rows ring_excess to ring_shift
   * - R14-8
     - R3 and C5 first filtered the reference with 10 us, so after start-up vxf lagged vcn and VOUT stayed 6 to
       9 mV low for tens of microseconds; at the crossing sf_1v62_hot VOUT was still 1.188 V at 40 us.
     - medium
     - filter_tau_us = 1 with R3 of 1 Mohm. The line step is unchanged (26.4 mV at worst on the schematic with
       1, 2 or 10 us), and start-up at sf_1v62_hot settles in 12.5 us.
     - tests/test_dynamic_bias.py (start-up at sf_1v62_hot); `make crossings` (doc/crossings.md)
   * - R14-9
     - The ramp form saw C1 alone against R, while C2 or C4 and the gate share the charge, so C3/(C3 + C4) capped
       the swing of M27 below what was asked for a VIN range of 1.75 to 1.85 V (36.8 against 53.6 mV).
     - medium
     - The ramp form takes C2 or C4 as coupling_ratio times C and the gate's capacitance from the tables, and a
       swing at or above the share of the ramp that the capacitors pass has no C.
     - tests/test_size.py (the ceiling with C2 as large as C1, and the swing of the solved C)
   * - R14-10
     - The rise of IBIAS3 was a fixed 0.5 uA, so a VIN range of 1.78 to 1.82 V, whose step needs 0.42 uA in all,
       stopped the sizer on C3.
     - low
     - The rise of IBIAS3 is ibias3_boost_share of the slewing current, as boost_share is for IBIAS2.
     - tests/test_dynamic_bias.py (that range is sized)
   * - R14-11
     - vin_v = [1.8, 1.8] passed the conditions and stopped on a gate swing of 0 mV.
     - low
     - check_conditions refuses a VIN range with equal ends, naming conditions.vin_v.
     - tests/test_dynamic_bias.py
   * - R14-12
     - The coupling acts about 100 ns late and outlasts the ramp, so with 100 ns edges the line step undershoots by
       161 mV at tt and 0.1 mA on the schematic, against 38 mV without C1 to C4.
     - low
     - None in this issue; no row judges edges faster than 1 us until the aggressor bench.
     - pending rows icecap:dynamic:fast_edges and icecap:bench:aggressor
   * - R14-13
     - MR and RB1 draw up to 1.84 uA from VREF on the schematic at ff_hot, near the 2 uA of the port table, and
       only the sizer checked it, from tables that read vcn 42 mV high at MB9's narrow finger.
     - low
     - The dc testbench reports vref_ua, which a binding row of the project's own holds within 2 uA.
     - tests/test_measure.py (the figure either side of 2 uA, a source that takes current in fails); signoff row
       vref_current
   * - R14-14
     - ring_quiet is 0.149 % at the crossing ff_hot_1v62 with 0.1 mA and 100 pF on the schematic, against 0.1 %.
     - low
     - None in the issue of the dynamic biasing; VOUT was still settling from the start of the transient in the
       quiet window. With the split of Cc (R15-3) the crossing gives 0.013 %, and no crossing misses a binding row.
     - `make crossings` on the design with the split of Cc, 2026-12-25 10:39 UTC ("Corner crossings of
       ldo_analog_rail")
   * - R14-15
     - The small-signal model took one resistor and one capacitor. With the new devices, the roots of the RC
       networks lie below the UGF, not at the very high frequency that section 3 of the paper gives (at tt, R3 with
       C5 a pole at 132 kHz 1.3 % from a zero, R2 a pole at 465 kHz 4.4 % from a zero, R1 a zero at 877 kHz), while
       the differential amplifier's lie near 71 MHz, about 30 times the UGF (doc/small_signal_model.md at commit
       7e0b68a).
     - medium
     - The model takes every resistor and capacitor at the kit's values, with resistor currents in the bias
       search; at tt it meets the simulated phase margin within 0.5 deg and PSRR within 0.05 dB with and without
       C1 to C4. C2 and C4 add 6.8 to 13.9 deg of phase margin there, and C1 and C3 11.4 to 11.8 dB of PSRR at
       10 kHz.
     - tests/test_model.py, tests/test_model_agreement.py; doc/small_signal_model.md (section Dynamic biasing);
       pending row icecap:model:high_frequency
   * - R14-16
     - Cc is sized by expression 3 with p2 = gm1/CLOAD, while the model's p2 is now a pole pair of the path through
       C2 and the pfet mirror near the UGF and its phase margin lies 19 to 61 deg above expression 3's.
     - medium
     - None in the issue of the dynamic biasing. In the study of PSRR at 1 MHz a smaller Cc bought 1 dB before the
       ring_excess row failed (R15-2), and the split of Cc (R15-3) took the PSRR instead; the phase margin at
       0.1 mA is now 71.9 deg after extraction, so Cc is still larger than the limit needs.
     - pending rows icecap:size:cc_rule and icecap:stretch:psrr_1meg
   * - R14-17
     - With the dynamic biasing every extracted run took about twice as long (DR3), the sizer grew by its model of
       32 devices and its schematic runs, and the tests by the cases of the new devices, so CI on two cores was
       heading past its 60 minutes (make design 387 s, the tests 1022 s in a run of the change).
     - high
     - Ungrouped MOS devices of one kind and body share one guard ring (the extracted VSS net falls from 12683 to
       8043 resistors, and a 2 us ring run at tt from 38 s to 32 s), the tests run in two workers with a test file
       to each (528 s), and the sizer judges its schematic runs before the model, so a design that misses a load
       step stops before the longest step. The whole CI run at commit 8b699ae took 3388 s on two cores (sign-off
       1941 s of simulation and 426 s of faults); it stopped on the line-step rows, whose 5 us holds had not
       settled after extraction (R14-18). CI then took 3662 s on two cores at commit 80eec15. The guard rings are
       now contacted every 3 um, because Magic's resistance extraction joins each tap contact to the substrate
       sheet (the extracted VSS net falls from 8468 to 5285 resistors and a ring run from 64.8 s to 38.4 s). The
       line and load steps let their steps grow to 100 ns with trtol at 0.25, within 0.113 mV of 10 ns steps for
       the line step and nearer 1 ns steps for the load step, and their measures refuse a coarser step. The sizer's
       model finds its roots on a stretched polynomial, five times faster, and the sizer reads kit values and table
       points once. The tests read the model's predictions from the build. CI took 1837 s on two cores at commit
       50126c4.
     - .ci/run on a clean clone pinned to two cores (closing note of the issue of the dynamic biasing); the CI
       runs at 80eec15 and 50126c4 in the performance document, section on the time of a CI run
   * - R14-18
     - After extraction VOUT still drifted by 0.100 to 0.116 mV in the second half of the 5 us holds of the line
       step at tt and ff_hot, so the measure refused 8 of the 20 runs and both line-step rows had no value; on the
       schematic the holds had settled.
     - high
     - The holds are 10 us. On the same extraction every run then settles, with 25.5 mV of overshoot at worst
       (ss_hot, 0.1 mA, 100 pF) and 39.1 mV of undershoot (ss_cold, 0.1 mA, 100 pF), against 32.2 and 43.9 mV of the
       static design.
     - benches/line_step.sp; signoff rows line_step_overshoot and line_step_undershoot
   * - R15-1
     - PSRR at 1 MHz was 6.3 dB at ss_hot with 10 mA and 100 pF after extraction against the 20 dB stretch row. Split
       by the path that VIN takes into the cell, in the small-signal model and on the schematic with each path cut
       in turn, the source of M1 carries almost all of it at every case studied (tt and ss_hot, 0.1 and 10 mA):
       VIN moves the source of M1 while Cc ties `vg` to VOUT, and the loop gain left at 1 MHz is only 3 to 5 dB.
       C1 adds a part of -15.5 dB at ss_hot and 10 mA, and C1 at twice its size lowers PSRR by 1.6 dB in the
       model; Cgs of M1 and the pfet mirror add little.
     - high
     - The study is the section on PSRR at 1 MHz of "Dynamic biasing and the rejection of VIN"; model and
       simulation agree within 0.4 dB for every path at tt. Its candidates led to R15-2 and R15-3.
     - `make psrr-paths` (outside CI) and tests/test_psrr_paths.py (the parts add up to the whole, a cut removes
       its part, an empty group stops)
   * - R15-2
     - Three attempts that kept Cc on `vg` alone: five of its six units (PSRR +1.0 dB at ss_hot on the schematic,
       ring_excess 63.7 % at ff_cold with 100 pF against 59.7 %), C1 and C3 at half (+0.4 dB on the schematic, every
       binding row held, +0.7 dB after extraction), and a MIM capacitor from VIN to `vg` (-0.3 dB with four units).
       With all of Cc on the cascode source `va` PSRR passed 20 dB at every corner on the schematic, but a pole pair
       near 30 MHz left -12 deg of phase margin at 1 mA and ff_cold.
     - high
     - None of these went into the design; each is recorded with its figures at every corner in the section on
       the attempts of "Dynamic biasing and the rejection of VIN".
     - the schematic runs named there; pending row icecap:stretch:psrr_1meg
   * - R15-3
     - A part of Cc on `vg` damps the pole pair of R15-2 while the rest on `va` keeps the PSRR: with half of the Cc
       of expression 3 on `vg` and the whole of it on `va` every binding row held on the schematic.
     - high
     - The sizer draws cc_miller_share of the Cc of expression 3 to `vg` (Cc) and cc_cascode_share of it to `va`
       (Ca), each independent of Rc as DR2 asks, and expression 1 now sizes C1 and C3 for the smaller Cc on `vg`.
       After extraction PSRR at 1 MHz is 11.0 dB at ss_hot with 100 pF (6.3 dB before), the phase margin at
       0.1 mA 71.9 deg at ff_hot with 100 pF, and ring_excess 45.0 % at ff_hot with 100 pF and 0.1 mA.
     - tests/test_size.py (each part is its share of the need, Cc and Ca do not move when Rc is tripled, a missing or
       garbled share stops); the sign-off rows in CI
   * - R15-4
     - The two tests of a CLOAD range of 0 to 200 pF expected the sizer to stop at C3 and read the count of Cc units
       from one line; with the split C3's swing is 52.4 mV and the sizer goes on past the ring, load-step and
       line-step checks, and the count is printed on the next line.
     - high
     - The test of the wider CLOAD range runs the sizer's steps up to the schematic load step and checks what is
       printed, drawn (more units of Cc and Ca) and judged at 200 pF; the second test, which existed because the
       first stopped at C3, is gone. A design margin of 12 deg no longer stops on the load step, so the test of a
       larger margin asks 30 deg, which still does.
     - tests/test_size.py (the two tests of the wider CLOAD range)
   * - R15-5
     - Cc and Ca together are 1.5 times the need of expression 3, and the UGF at ff_hot, 0.1 mA and no CLOAD falls
       from 2.03 to 1.42 MHz on the schematic (1.53 against 2.28 MHz at tt in the model), while the README said the
       loop keeps its bandwidth; the phase margin at 0.1 mA rises from 61.4 to 74.7 deg at ff_hot with 100 pF.
     - medium
     - The README says what the split costs in bandwidth. Shares that add up to 1 were not tried in this issue; PSRR
       at 1 MHz rose by 4.7 dB after extraction in spite of the lower UGF, because the gain is in the current that
       Cc on `vg` draws from the error path, not in the loop gain.
     - pending row icecap:size:cc_rule
   * - R15-6
     - The shares are not checked beyond being positive: a share of 0 for Ca stops, so a plain Miller design
       cannot be written, and low shares (a third each, or a sixth on `vg`) ring past the ring_excess limit (102 %
       and 129 % on the schematic), which the sizer's ring check at the least load and the greatest CLOAD catches
       only after the netlist is written. A tiny share would ask for a MIM side below the kit's 2 um.
     - medium
     - None in this issue; the ring check stops such a design with one line before anything is written.
     - tests/test_dynamic_bias.py (a fifth of Cc on `vg` stops the sizer on ring_excess); pending row
       icecap:size:cc_shares
   * - R15-7
     - The inner loop through Ca and M3, swept on the schematic over the five corners, 0.1 to 10 mA and 0 to 100 pF,
       rings 37.5 % at worst (ff_cold, 0.1 mA, 100 pF), with a second peak of 30.8 % at 10 pF and 10 mA at
       ss_cold, between the rows' points; after extraction ring_excess is 45.0 % at ff_hot.
     - low
     - None needed; the rows' points sample the peak at 100 pF.
     - the ring rows in CI
   * - R15-8
     - The planted Rc faults still escape pm_0p1ma with the split (75.9 deg clean, 70.5 deg with Rc shorted and
       70.6 deg with Rc at full load, ff_cold with 100 pF on the schematic), and the pending fault rows quoted the
       figures of the design before it.
     - medium
     - LVS and the Rc·gm1 check still catch both, and every fault patch still applies. The pending fault rows give
       the figures of the split on the schematic; the closing note of the issue gives those of its sign-off run.
     - the [[fault]] entries in CI
   * - R15-9
     - The study quoted 13.9 dB at ss_hot and ring_excess 48.0 % on the schematic for the split, which a rerun on
       the sizer's design gives as 13.35 dB and 36.2 %: the figures of the study came from the candidate with C2 and
       C4 at their old size, while the sizer halves them with C1 and C3 through coupling_ratio.
     - low
     - The document says which design each figure comes from; after extraction the sizer's design gives 11.0 dB.
     - "Dynamic biasing and the rejection of VIN", the section on the attempts
   * - R15-10
     - The paper's expressions 3, 6 and 7 and the naming of z2 in the model take Cc on `vg` alone, while the
       dominant pole is now set by Cc and Ca together (expression 6 gives 63.3 MHz against a model z2 of 202 MHz at
       tt), and the model moves the phase margin at tt by about a tenth of the simulated change when Rc is shorted.
     - medium
     - None in this issue; the model's own loop gain includes Ca, and its z2 at 0.1 mA now agrees with the fit of the
       simulated loop gain within 30 %.
     - tests/test_model_agreement.py (the fault change as xfail); pending row icecap:model:split_cc
   * - R15-11
     - Start-up, the line step and the load step with the split: 71.7 and 101.1 mV of load-step undershoot and
       overshoot and 12.8 mV of line step at ss_hot on the schematic, against 125.3, 124.5 and 26.4 mV before, and
       start-up settles in 10.34 us with no overshoot.
     - low
     - None needed.
     - the sign-off rows in CI
   * - R15-12
     - The area grows from 34942 to 41137 um², and a CLOAD range of 0 to 200 pF draws 18 units, about 49800 um²
       against the 50000 um² of the area row.
     - low
     - The README gives the area of the split.
     - the stretch row area

   * - R22-1
     - The CI time table could not read the log of the run it was written for: a test name with spaces in its
       parameters (test_garbled_specification_stops[^pm_margin_deg = .*$-...]) was taken for an unreadable line.
     - high
     - The test name runs to the end of the line.
     - tests/test_ci_time.py (a parametrized name with spaces)
   * - R22-2
     - With the contacts 3 um apart, a ring side shorter than about 6.5 um took no contact, because the side cuts
       kept a whole pitch from the corner rows: the rings of MR and M2 (6.45 um tall) had none on either side.
     - medium
     - The side cuts keep only the least cut spacing from the corner rows, so every side takes at least one.
       DRC and LVS pass.
     - tests/test_layout_mos.py (rings of 7 x 5, 4.3 x 4.77 and 1 x 1 um inside, each side with a contact of its
       own); the CI run of this change
   * - R22-3
     - With steps of up to 100 ns, Gear integration damps a mode at 3 to 10 MHz by orders of magnitude per
       microsecond, and the step measures accepted any step, so a later change could coarsen them unseen.
     - medium
     - The load-step and line-step measures refuse a step coarser than 100 ns. A variant that rings past the
       ring_excess limit gave the same step figures within 0.04 mV (line step) and 1.3 mV (load step) as with
       10 ns steps. The ring bench, with its 1 ns steps, stays the bench that judges ringing.
     - tests/test_measure.py (a gap of 100 ns passes, 100.2 ns fails); the runs in the performance document,
       section on coarser steps
   * - R22-4
     - The performance document described tables that were not yet written, and gave the line step's time at
       10 ns steps as 743 s where its runs add up to 713 s.
     - low
     - The tables are written from the two CI runs, and the figure is 713 s.
     - the performance document
   * - R22-5
     - The stretched root search failed on a polynomial with integer or float coefficients (a coercion error, or
       no numerator), which the model never builds but a caller could.
     - low
     - The polynomial is taken as rational first.
     - tests/test_model.py (the same roots over ZZ, QQ and RR)
   * - R22-6
     - The tests' check of the build's predictions did not count the sizer's own code, and asked for `make
       design` where that does nothing after a design table is made again.
     - low
     - size.py is among the sources, and the message says to remove the built sizes.toml first.
     - tests/conftest.py
   * - R22-7
     - The load-step comment named three corners as compared with 1 ns steps where four cases were.
     - low
     - The comment names the cases.
     - benches/load_step.sp
   * - R22-8
     - The pending list kept the old CI time, and R14-6 spoke in the present of a figure from before the split of
       Cc.
     - low
     - The CI time row is gone, since CI takes 1837 s, and R14-6 is in the past tense.
     - signoff/pending
   * - R22-9
     - The CI time table read a sign-off folder with no faults, such as one of `signoff run --only spec`, as a run
       whose faults took no time.
     - low
     - A folder with no faults is refused.
     - tests/test_ci_time.py
   * - R29-1
     - IBIAS had no stated tolerance, and iq exceeds 60 uA at ff_hot once IBIAS is about 5 % high.
     - low
     - The description of the circuit gives the bound, 4.8 %.
     - "First cut of ldo_analog_rail", section "Circuit"
