# Performance

## Device tables

You can write this section again with `make lut-benchmark`.

<!-- Begin of the section written by benchmarks/lut_speed.py. Edit the script, not this section. -->

`icecap lut` starts one ngspice a corner, which includes the files of the corner's section of the combined
library once and sweeps every device, length and width in that process. The benchmark below builds the default
tables at the five corners (`icecap lut --force -j 8`) and, in the same run, the same grid the way mosplot
and the gm/ID starter kit sweep, with one ngspice start a device and length that reads the corner through
`.lib` of the combined library. The baseline runs only ngspice, so its time holds no reading of the results, no
checks and no table writing, which the default command's time holds.

| figure | value |
|---|---|
| default command, five corners | 12.7 s at -j 8 |
| one ngspice start a device and length | 25.4 s at 8 at once |
| ratio | 2.00 |
| default command pinned to two cores | 28.1 s at -j 2 |
| one start a device and length pinned to two cores | 85.6 s at 2 at once |
| ratio pinned to two cores | 3.04 |
| peak memory of one corner's ngspice | 119 MB |
| tables on disk, five corners | 79.3 MB |
| largest drain-current difference, baseline against tables | 5.95e-08 |

The targets are a ratio of at least 5 and under 2 minutes for the five corners on two cores. Made by
`make lut-benchmark` at commit 14bb7fb, on this machine (8 cores), on
2026-12-24 10:27 UTC. Wall times on this shared virtual machine vary
from run to run, so compare the ratios rather than single times.

<!-- End of the section written by benchmarks/lut_speed.py. -->

## Time of a CI run on two cores

CI must end within 60 minutes on two cores. The tables below compare two runs of `.ci/run` on a clean clone, each
pinned to two cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`): one at commit 80eec15, before the changes
that this section describes, which took 3662 s, and one at commit 50126c4 after them, which took 1837 s. During the
first run other simulations kept the machine's other six cores busy for most of the time. During the second
nothing else ran but a few test runs of about a second each on another core. A bench's time is that of one ngspice from the
netlist it is given to its last log, read from the run folders of the sign-off, which runs two at once. A fault's
time runs from its patch to its last file, and its build is `make design` or `make layout` in a copy of the
project. You can write the tables again from saved CI logs and their sign-off folders:

    python benchmarks/ci_time.py --run 80eec15 before.log before/build/signoff/ldo_analog_rail \
        --run LABEL after.log after/build/signoff/ldo_analog_rail

<!-- Begin of the section written by benchmarks/ci_time.py. Edit the script, not this section. -->

| part | 80eec15 | 50126c4 |
|---|---|---|
| device tables (make lut) | 119 s | 116 s |
| design (make design) | 273 s | 152 s |
| tests (make test) | 602 s | 184 s |
| sign-off (make signoff) | 2665 s | 1381 s |
| whole run | 3662 s | 1837 s |
| sign-off check spec | 2069 s | 1087 s |
| sign-off check faults | 594 s | 293 s |
| sign-off check pex | 19 s | 16 s |
| sign-off check drc | 11 s | 6 s |
| sign-off check lvs | 5 s | 4 s |
| sign-off check lef | 0 s | 0 s |
| sign-off check lock | 0 s | 0 s |
| sign-off check rebuilt | 0 s | 0 s |

| bench | runs 80eec15 | s a run 80eec15 | s in all 80eec15 | runs 50126c4 | s a run 50126c4 | s in all 50126c4 |
|---|---|---|---|---|---|---|
| ring | 30 | 64.8 | 1944 | 30 | 38.4 | 1151 |
| line_step | 20 | 34.3 | 687 | 20 | 6.5 | 130 |
| dc | 70 | 9.6 | 675 | 70 | 6.0 | 420 |
| loop | 30 | 10.1 | 302 | 30 | 6.5 | 194 |
| load_step | 10 | 23.9 | 239 | 10 | 7.2 | 72 |
| startup | 20 | 8.7 | 173 | 20 | 5.6 | 111 |
| psrr | 10 | 3.8 | 38 | 10 | 3.2 | 32 |
| load_reg | 5 | 5.6 | 28 | 5 | 4.3 | 22 |
| all benches | 195 |  | 4085 | 195 |  | 2133 |

| fault | build 80eec15 | in all 80eec15 | build 50126c4 | in all 50126c4 |
|---|---|---|---|---|
| rc_max_load | 417 s | 551 s | 190 s | 269 s |
| rc_max_load_rc_gm1 | 407 s | 407 s | 188 s | 188 s |
| rc_short_pm | 1 s | 128 s | 1 s | 63 s |
| half_pass | 1 s | 44 s | 1 s | 29 s |
| rc_short_lvs | 1 s | 5 s | 1 s | 4 s |
| half_pass_lvs | 1 s | 4 s | 1 s | 4 s |

| test | 80eec15 | 50126c4 |
|---|---|---|
| tests/test_size_runs.py::test_psrr_row_above_the_model_stops_and_leaves_nothing (call) | - | 46 s |
| tests/test_size_runs.py::test_larger_design_margin_misses_the_load_step_and_stops (call) | - | 33 s |
| tests/test_dynamic_bias.py::test_share_of_cc_that_rings_stops_the_sizer (call) | - | 32 s |
| tests/test_size_runs.py::test_wider_cload_range_is_printed_compensated_and_judged (call) | - | 31 s |
| tests/test_dynamic_bias.py::test_narrow_vin_range_is_sized (call) | - | 16 s |
| tests/test_size.py::test_sizer_gives_the_committed_design (setup) | - | 16 s |
| tests/test_size.py::test_garbled_specification_stops[^pm_margin_deg = .*$-pm_margin_deg = 50-words9] (call) | - | 13 s |
| tests/test_size.py::test_garbled_specification_stops[^pm_margin_deg = .*$-pm_margin_deg = 45-words8] (call) | - | 12 s |
| tests/test_size.py::test_output_folder_that_is_a_file_stops (call) | - | 12 s |
| tests/test_size.py::test_dropout_below_128_fingers_stops (call) | - | 11 s |
| tests/test_static_variant.py::test_sizer_gives_the_committed_static_design (setup) | - | 10 s |
| tests/test_dynamic_bias.py::test_line_step_rows_run_at_every_corner (call) | - | 7 s |
| tests/test_lut_tables.py::test_look_up_between_grid_points_at_the_corners (setup) | - | 6 s |
| tests/test_model_agreement.py::test_prediction_within_tolerance[pm_deg-0.1m] (setup) | - | 4 s |
| tests/test_lut_tables.py::test_table_matches_the_kit_and_the_default_grid[sf] (setup) | - | 4 s |
| tests/test_size.py::test_cc_does_not_depend_on_rc (call) | - | 4 s |
| tests/test_model_agreement.py::test_fault_changes_against_simulation (call) | - | 3 s |
| tests/test_size.py::test_garbled_specification_stops[^cascode_gm_id = .*$-cascode_gm_id = 12-words24] (call) | - | 3 s |
| tests/test_lut_tables.py::test_table_matches_the_kit_and_the_default_grid[fs] (setup) | - | 3 s |
| tests/test_dynamic_bias.py::test_line_step_rows_catch_a_cell_without_coupling (call) | - | 3 s |

<!-- End of the section written by benchmarks/ci_time.py. -->

The run at 80eec15 printed no test durations. The 20 longest tests there, from `pytest -n 2 --dist loadfile
--durations=30` pinned to two cores at that commit while other runs shared the machine (606 s in all), were:

| test | time |
|---|---|
| test_size_runs.py::test_psrr_row_above_the_model_stops_and_leaves_nothing (call) | 221.5 s |
| test_model_agreement.py::test_paper_expression_agrees_where_poles_are_apart[z1] (setup) | 220.9 s |
| test_size_runs.py::test_larger_design_margin_misses_the_load_step_and_stops (call) | 63.8 s |
| test_size_runs.py::test_wider_cload_range_is_printed_compensated_and_judged (call) | 55.8 s |
| test_dynamic_bias.py::test_share_of_cc_that_rings_stops_the_sizer (call) | 51.0 s |
| test_dynamic_bias.py::test_narrow_vin_range_is_sized (call) | 46.5 s |
| test_size.py::test_sizer_gives_the_committed_design (setup) | 36.7 s |
| test_static_variant.py::test_sizer_gives_the_committed_static_design (setup) | 25.6 s |
| test_size.py::test_garbled_specification_stops, pm_margin_deg = 45 (call) | 21.4 s |
| test_size.py::test_garbled_specification_stops, pm_margin_deg = 50 (call) | 20.9 s |
| test_model_agreement.py::test_prediction_within_tolerance (setup) | 17.4 s |
| test_size.py::test_output_folder_that_is_a_file_stops (call) | 16.5 s |
| test_size.py::test_dropout_below_128_fingers_stops (call) | 16.1 s |
| test_size.py::test_cc_does_not_depend_on_rc (call) | 11.6 s |
| test_dynamic_bias.py::test_line_step_rows_run_at_every_corner (call) | 7.5 s |
| test_lut_tables.py::test_look_up_between_grid_points_at_the_corners (setup) | 5.2 s |
| test_size.py::test_garbled_specification_stops, cascode_gm_id = 12 (call) | 3.5 s |
| test_model_agreement.py::test_fault_changes_against_simulation (call) | 3.5 s |
| test_dynamic_bias.py::test_line_step_rows_catch_a_cell_without_coupling (call) | 2.4 s |
| test_size.py::test_garbled_specification_stops, pmirror_gm_id = 20 (call) | 1.8 s |

### Where the time was cut

The extracted netlist dominated every simulation of the sign-off. Magic's resistance extraction joins each tap
contact of a guard ring to the substrate sheet (4.4 kohm a square in the kit's extraction rules), and with the rings
contacted at the least pitch of the cuts the extracted VSS net held 8468 resistors among 365 nodes. A ring run of
1 ns steps at ss_cold, 1 mA and no CLOAD then took 70 s, against 8 s with every resistor of the netlist merged,
nearly all of it in loading and factoring the matrix (ngspice's `rusage all`, one core, commit 80eec15). The rings
are now contacted every 3 um, with at least one contact on every side. The resistors of the extracted netlist fall
as follows (the pex check of `signoff run`). The figures of the sign-off table with the new rings come from
`signoff run --only spec` at commit c9213f1, against those of the CI run at 80eec15.

| net | resistors at 80eec15 | resistors at 8cae5e1 |
|---|---|---|
| VSS | 8468 | 5285 |
| VIN | 4763 | 2497 |
| vg | 1560 | 1560 |
| whole netlist | 16808 | 11140 |

Line regulation at ff_cold and 10 mA is the one figure that moved visibly, from 1.575 to 1.261 mV/V. It is the
difference of two operating points 0.36 V apart, and with reltol at 1e-4 each point stops within about 0.12 mV of
its solution, which is 0.33 mV/V of line regulation. Every other worst figure moved by at most 0.07 of its unit
(ring_excess from 44.955 to 44.885 %, dropout from 122.27 to 122.33 mV).

The line step and the load step let ngspice lengthen its steps to 100 ns in the holds, with trtol at 0.25 in place
of 7 so that the truncation error keeps the steps short where VOUT moves (the next subsection gives the figures).
`icecap size` runs the small-signal model at every corner, and once more for each of the two faults that patch the
sizer. The model's root finding now runs on the polynomial with s stretched by the power of ten nearest the
geometric mean of its roots, which takes a fifth of the time and gives the same roots to 2e-16, and the nudged
loop gains that name z1 and z2 find their zeros alone. One case of the model at tt, 0.1 mA and 100 pF took 5.5 s
before and 3.7 s after (one core). The sizer also reads the kit's values of each set of passive sizes once and looks
up each bias in the tables once, which took its steps before the model from 41 s to 17 s on one core with the same
sizes. The tests read the model's predictions from the build where they compared them before, and the test files
that size the design are handed to the two workers first.

### Coarser steps in the transient benches

These figures come from runs outside CI, with ngspice on copies of the sign-off run folders of commit 80eec15 (its
extracted netlist, with the rings at the least pitch), each variant with the tran line given and the deck otherwise
unchanged. A run's time is its wall time on one core while other runs shared the machine, so it varies by about
20 %, and the time points are exact.

The ring bench at the worst corner of ring_excess (ff_hot, 0.1 mA, 100 pF):

| tran line | time | time points | ring_excess | ring_residual | ring_quiet | ring_shift | ring_first |
|---|---|---|---|---|---|---|---|
| `tran 1n 5u 0 1n` (the bench) | 69.2 s | 5014 | 44.955 % | 0.002727 % | 0.00149 % | 0.02597 mV | 2.8456 mV |
| `tran 1.5n 5u 0 1.5n` | 55.2 s | 3349 | 44.996 % | 0.00273 % | 0.00149 % | 0.02597 mV | 2.8463 mV |
| `tran 2n 5u 0 2n` | 43.7 s | 2516 | 45.064 % | 0.002722 % | 0.00150 % | 0.02597 mV | 2.8467 mV |
| `tran 3n 5u 0 3n` | 21.1 s | 1684 | 45.245 % | 0.002711 % | 0.00151 % | 0.02597 mV | 2.8481 mV |

ring_decay is 0 in every run. Over all 30 cases of the rows, 2 ns steps move ring_excess by at most 0.25 points
where it comes nearest its limit (0.1 mA with 100 pF, always upward), and by up to 1.86 points in the 10 mA cases
with no CLOAD, which lie at 7 to 14 %. The ringing of the design is at 3 to 11 MHz. A variant that rings past the
limit (cc_miller_share of 0.2, on the schematic at ff_cold) gave 125.3 % at 1 ns, 126.3 % at 2 ns and 127.6 % at
3 ns. The ring bench keeps its 1 ns steps, because CI fits its hour without the cut, and 2 ns is the next cut to
weigh when the aggressor bench needs the time.

The line step at its worst case for both rows (ss_cold, 0.1 mA, 100 pF), against 10 ns and 1 ns steps:

| deck lines | time | time points | overshoot | undershoot |
|---|---|---|---|---|
| `.options method=gear klu` with `tran 10n 24u 0 10n` (the bench before) | 39.1 s | 2420 | 19.793 mV | 27.663 mV |
| `tran 10n 24u 0 50n` | 13.1 s | 509 | 19.686 mV | 27.703 mV |
| `tran 10n 24u 0 100n` | 10.9 s | 283 | 19.215 mV | 27.843 mV |
| `.options method=gear klu trtol=0.25` with `tran 10n 24u 0 100n` (the bench now) | 11.7 s | 388 | 19.855 mV | 27.715 mV |
| `tran 1n 24u 0 1n` | 318.9 s | 24020 | 19.720 mV | 27.583 mV |

Over all 20 cases of the rows the bench now lies within 0.113 mV of the 10 ns steps, and the 20 runs took 196 s
against 713 s.

The load step at ss_hot, where both its rows are worst, against 10 ns and 1 ns steps (undershoot / overshoot):

| deck lines | no CLOAD | time | 100 pF | time |
|---|---|---|---|---|
| `.options method=gear klu` with `tran 10n 14u 0 10n` (the bench before) | 60.872 / 103.607 mV | 19.6 s | 78.253 / 79.311 mV | 23.2 s |
| `tran 10n 14u 0 100n` | 60.872 / 102.527 mV | 5.9 s | 75.693 / 75.961 mV | 4.9 s |
| `.options method=gear klu trtol=0.25` with `tran 10n 14u 0 100n` (the bench now) | 60.482 / 104.777 mV | 8.0 s | 78.503 / 79.031 mV | 8.8 s |
| `tran 1n 14u 0 1n` | 60.442 / 105.027 mV | 183.2 s | 78.453 / 79.151 mV | 181.7 s |

With no CLOAD the overshoot peaks about 1 ns after the falling edge ends, so steps held within 10 ns read it up to
1.5 mV low, depending on where the first step after the edge falls. The bench now lies within 0.3 mV of 1 ns steps
at ss_hot (both CLOAD values), ss_cold with 100 pF and ff_hot with no CLOAD, and moves the figures by up to 1.17 mV
against the bench before, toward those of 1 ns steps. The 10 runs took 93 s against 225 s.

A variant that rings (cc_miller_share of 0.2, the one above) was run through both step benches with 10 ns steps
and with the steps they take now, on its schematic at ff_cold, ss_hot and tt with the loads and CLOAD values of the
rows. The line step agreed within 0.04 mV and the load step within 1.3 mV, the same shift as in the design (runs
outside CI at commit 8cae5e1). The measures of both benches refuse a run with a step coarser than 100 ns.

The start-up bench keeps its steps of 100 ns: 200 ns saves about 2 s a run and moves the settling time by 0.01 us.
