"""Tests of the testbench measurements"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icecap import measure
from icecap.measure import MeasureError


def write_table(path, names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole(frequency, dc_gain, first_hz, second_hz):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def crossing_gain(margins):
    """A loop gain that crosses 1 once for each margin, downwards and upwards in turn, exactly at a point."""
    magnitude = [100.0]
    phase = [0.0]
    for index, margin in enumerate(margins):
        magnitude += [1.0, 0.5 if index % 2 == 0 else 2.0]
        phase += [margin - 180, margin - 180]
    magnitude += [0.1]
    phase += [phase[-1]]
    frequency = np.logspace(0, len(magnitude) - 1, len(magnitude))
    return frequency, np.array(magnitude) * np.exp(1j * np.radians(phase))


# Data files

def test_table_reads_real_and_complex_columns(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "v(VOUT)", "v(VOUT)", "i(vprobe)", "i(vprobe)"],
                       [[1, 0.5, -0.25, 1e-6, 2e-6], [10, 0.4, -0.5, 3e-6, 4e-6]])
    table = measure.read_table(path, ["v(vout)", "i(vprobe)"])
    assert table["v(vout)"][1] == pytest.approx(0.4 - 0.5j)
    assert table["i(vprobe)"][0] == pytest.approx(1e-6 + 2e-6j)
    assert list(table["_scale"]) == [1, 10]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt", ["v(vout)"])


def test_table_garbled_line_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(VOUT)\n 1.8 1.2\n 1.7 1.2x\n")
    with pytest.raises(MeasureError, match=r"dc.txt:3: not a number"):
        measure.read_table(path, ["v(vout)"])


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(VOUT)\n 1.8 1.2\n 1.7\n")
    with pytest.raises(MeasureError, match="1 columns, the header names 2"):
        measure.read_table(path, ["v(vout)"])


def test_table_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "v(VOUT)"], [[1.8, 1.2]])
    with pytest.raises(MeasureError, match=r"no column i\(vin\)"):
        measure.read_table(path, ["v(vout)", "i(vin)"])


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(VOUT)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        measure.read_table(path, ["v(vout)"])


def test_table_nan_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(VOUT)\n 1.8 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_table(path, ["v(vout)"])


# Loop gain

def test_phase_margin_of_two_pole_loop_matches_closed_form():
    dc_gain, first, second = 1000.0, 1e3, 1e6
    frequency = np.logspace(0, 10, 401)
    figures = measure.loop_figures(frequency, two_pole(frequency, dc_gain, first, second))

    # unity gain from the quadratic in the square of the frequency, then the phase of both poles
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))

    assert margin == pytest.approx(51.90, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.005)
    assert figures["gain_db"] == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("margins", [(70, 40, 55), (40, 70, 55), (55, 70, 40)])
def test_phase_margin_takes_smallest_crossing(margins):
    frequency, gain = crossing_gain(margins)
    assert measure.loop_figures(frequency, gain)["pm_deg"] == pytest.approx(40)


def test_phase_margin_just_below_limit():
    frequency, gain = crossing_gain((60, 44.99, 80))
    assert measure.loop_figures(frequency, gain)["pm_deg"] == pytest.approx(44.99)


def test_phase_unwrapped_past_minus_180():
    # three equal poles and a gain of 100 cross at sqrt(100 ** (2 / 3) - 1) times the pole
    frequency = np.logspace(0, 8, 321)
    gain = 100 / (1 + 1j * frequency / 1e3) ** 3
    margin = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    assert margin == pytest.approx(-52.7, abs=0.1)
    assert measure.loop_figures(frequency, gain)["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_gain_below_one_at_first_point_fails():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(MeasureError, match="loop gain below 1 at the first point"):
        measure.loop_figures(frequency, two_pole(frequency, 0.999, 1e3, 1e6))


def test_gain_above_one_at_last_point_fails():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="loop gain above 1 at the last point"):
        measure.loop_figures(frequency, two_pole(frequency, 1e6, 1e3, 1e7))


def test_gain_that_only_touches_one_fails():
    frequency = np.logspace(0, 2, 3)
    with pytest.raises(MeasureError, match="never crosses 1"):
        measure.loop_figures(frequency, np.array([1.0, 1.0, 1.0], dtype=complex))


def test_probe_without_current_fails():
    ones = np.ones(3)
    with pytest.raises(MeasureError, match="without current"):
        measure.tian_gain({"v(vout)": -ones, "v(vsns)": ones}, {"i(vprobe)": np.array([1e-6, 0, 1e-6])})


def test_falling_frequency_fails():
    frequency = np.array([10.0, 1.0, 100.0])
    with pytest.raises(MeasureError, match="do not rise"):
        measure.loop_figures(frequency, np.array([10, 1, 0.1], dtype=complex))


def test_tian_gain_of_loaded_loop():
    # M2 modelled as transconductance m, VOUT and VSNS loaded by admittances a and b
    frequency = np.logspace(0, 9, 10)
    a = 1e-4 + 2j * np.pi * frequency * 1e-12
    b = 5e-5 + 2j * np.pi * frequency * 2e-13
    m = 0.1 / (1 + 1j * frequency / 1e3)
    total = a + b + m
    voltage_run = {"v(vout)": -(m + b) / total, "v(vsns)": a / total}
    current_run = {"i(vprobe)": -b / total}
    assert np.allclose(measure.tian_gain(voltage_run, current_run), m / (a + b))


# Operating point and regulation

def test_quiescent_current_counts_vin_and_vref_once():
    load = 10e-3
    vin_current = -(load + 57.999e-6)
    vref_current = -2.002e-6
    assert measure.quiescent_ua(vin_current, vref_current, load) == pytest.approx(60.001, abs=1e-6)


def test_line_regulation_just_past_limit():
    vin = np.arange(1.98, 0.999, -0.005)
    vout = 1.2 + (vin - 1.8) * 5.001e-3
    assert measure.line_regulation_mv_per_v(vin, vout) == pytest.approx(5.001, abs=1e-6)
    assert measure.line_regulation_mv_per_v(vin[::-1], vout[::-1]) == pytest.approx(5.001, abs=1e-6)


def test_line_regulation_outside_sweep_fails():
    vin = np.linspace(1.7, 1.98, 20)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.line_regulation_mv_per_v(vin, np.full(20, 1.2))


def test_load_regulation_just_past_limit():
    load = np.linspace(0.1e-3, 10e-3, 100)
    vout = 1.2 - (load - 0.1e-3) * 0.501
    assert measure.load_regulation_mv_per_ma(load, vout) == pytest.approx(0.501, abs=1e-6)
    assert measure.load_regulation_mv_per_ma(load[::-1], vout[::-1]) == pytest.approx(0.501, abs=1e-6)


def test_dropout_just_past_limit():
    vin = np.arange(1.98, 0.999, -0.005)
    vout = np.minimum(1.2, vin - 0.2001)
    assert measure.dropout_mv(vin, vout, 1.2) == pytest.approx(200.1, abs=1e-6)
    assert measure.dropout_mv(vin[::-1], vout[::-1], 1.2) == pytest.approx(200.1, abs=1e-6)


def test_dropout_takes_first_dip_from_the_top():
    vin = np.arange(1.98, 0.999, -0.005)
    vout = np.minimum(1.2, vin - 0.1)
    vout[(vin > 1.6) & (vin < 1.7)] = 1.1
    # VOUT crosses 1.176 V between 1.2 V at VIN 1.700 V and 1.1 V at 1.695 V
    assert measure.dropout_mv(vin, vout, 1.2) == pytest.approx(1698.8 - 1176, abs=0.01)


def test_dropout_never_reached_fails():
    vin = np.arange(1.98, 0.999, -0.005)
    with pytest.raises(MeasureError, match="stays within 2 %"):
        measure.dropout_mv(vin, np.full(len(vin), 1.2), 1.2)


# Ringing

EDGE = 1e-6


def ring_time(after=4e-6, step=1e-9, quiet=EDGE):
    return np.linspace(0, quiet + after, int(round((quiet + after) / step)) + 1)


def since(time):
    return np.clip(time - EDGE, 0, None)


def damped(time, amplitude, frequency, zeta):
    omega = 2 * np.pi * frequency
    decay = zeta * omega / math.sqrt(1 - zeta ** 2)
    return amplitude * np.exp(-decay * since(time)) * np.sin(omega * since(time))


def lobes(time, sizes_mv, width=100e-9):
    """VOUT at 1.2 V with half-sine lobes of the given sizes one after another from the step."""
    vout = np.full(len(time), 1.2)
    for index, size in enumerate(sizes_mv):
        start = EDGE + index * width
        inside = (time > start) & (time < start + width)
        vout[inside] += size * 1e-3 * np.sin(np.pi * (time[inside] - start) / width)
    return vout


def slow_dip(time):
    after = since(time)
    return 1.2 - 5e-3 * (np.exp(-after / 300e-9) - np.exp(-after / 20e-9)) / 0.88


def fast_dip(time):
    after = since(time)
    return 1.2 - 5e-3 * (np.exp(-after / 60e-9) - np.exp(-after / 5e-9)) / 0.8


def recovery(time, constant):
    after = since(time)
    return 1.2 - 5e-3 * (np.exp(-after / constant) - np.exp(-after / 20e-9))


def ring(time, vout):
    return measure.ring_figures(time, vout, EDGE)


def test_swing_of_monotonic_path_is_its_change():
    assert measure.swing(np.linspace(0, 3, 50), 0.0, 0.1) == pytest.approx(3)


def test_swing_drops_reversal_within_band():
    values = np.array([1.0, 2.0, 1.95, 3.0])
    assert measure.swing(values, 0.0, 0.1) == pytest.approx(3)
    assert measure.swing(values, 0.0, 0.01) == pytest.approx(3.1)


def test_ring_excess_of_falling_lobes_is_2r_over_1_minus_r():
    ratio = 0.2
    time = ring_time()
    figures = ring(time, lobes(time, [-10 * (-ratio) ** index for index in range(8)]))
    assert figures["ring_first_mv"] == pytest.approx(10, abs=1e-3)
    assert figures["ring_excess_pct"] == pytest.approx(100 * 2 * ratio / (1 - ratio), abs=0.05)


def test_ring_excess_just_past_limit():
    time = ring_time()
    figures = ring(time, lobes(time, [-10, 2.5, -0.486]))
    assert figures["ring_excess_pct"] == pytest.approx(59.72, abs=0.005)


def test_ring_of_healthy_slow_dip_passes():
    time = ring_time()
    figures = ring(time, slow_dip(time))
    assert figures["ring_excess_pct"] < 0.01
    assert figures["ring_decay_pct"] == 0
    assert figures["ring_residual_pct"] < 0.1
    assert figures["ring_quiet_pct"] == 0
    assert figures["ring_shift_mv"] < 0.01


def test_ring_of_45_degree_loop_sits_at_limit():
    # the damping of 45 deg gives lobes falling by 23.3 %, a little past the 23 % that the limit takes
    time = ring_time()
    figures = ring(time, 1.2 + damped(time, -5e-3, 2e6, 2 ** -1.25))
    assert 59.7 < figures["ring_excess_pct"] < 61


@pytest.mark.parametrize("zeta, share", [(0.02, 0.3), (0.05, 0.3), (0.1, 0.6)])
def test_ring_fast_mode_on_slow_dip_fails(zeta, share):
    # R3-2: the mode never takes VOUT across its settled value
    time = ring_time()
    vout = slow_dip(time) + damped(time, -5e-3 * share, 50e6, zeta)
    assert ring(time, vout)["ring_excess_pct"] > 200


@pytest.mark.parametrize("start", [0.005, 0.001])
def test_ring_growing_fast_mode_fails(start):
    # R3-3: a 20 MHz mode growing 3.5 times in 2 us
    time = ring_time()
    growth = math.log(3.5) / 2e-6
    mode = -5e-3 * start * np.exp(growth * since(time)) * np.sin(2 * np.pi * 20e6 * since(time))
    assert ring(time, fast_dip(time) + mode)["ring_decay_pct"] > 200


def test_ring_sustained_limit_cycle_fails():
    # R3-3: 0.1 mV at 10 MHz before and after the step
    time = ring_time()
    figures = ring(time, fast_dip(time) + 0.1e-3 * np.sin(2 * np.pi * 10e6 * time))
    assert figures["ring_decay_pct"] > 90
    assert figures["ring_quiet_pct"] > 1


def test_ring_limit_cycle_beside_slow_tail_fails():
    # a slow tail in the earlier window dilutes the decay, so the total variation must catch this one
    time = ring_time()
    figures = ring(time, slow_dip(time) + 0.06e-3 * np.sin(2 * np.pi * 10e6 * time))
    assert figures["ring_excess_pct"] > 59.7


def test_ring_sustained_slow_oscillation_fails():
    # R3-3: 0.2 mV at 300 kHz, throughout or from the step on
    time = ring_time()
    throughout = ring(time, fast_dip(time) + 0.2e-3 * np.sin(2 * np.pi * 300e3 * time))
    assert throughout["ring_decay_pct"] > 25
    assert throughout["ring_quiet_pct"] > 0.1
    from_step = ring(time, fast_dip(time) + 0.2e-3 * np.sin(2 * np.pi * 300e3 * since(time)))
    assert from_step["ring_decay_pct"] > 25


def test_ring_coarse_steps_fail():
    # R3-4: steps of 10 ns
    time = ring_time(step=10e-9)
    with pytest.raises(MeasureError, match="coarser than 1 ns"):
        ring(time, slow_dip(time))


def test_ring_lobes_beside_large_shift_fail():
    # R3-5: a 1 mV shift no longer widens the band
    time = ring_time()
    vout = 1.2 - 1e-3 * (time > EDGE) + damped(time, -4e-3, 2e6, 0.2)
    figures = ring(time, vout)
    assert figures["ring_excess_pct"] > 150
    assert figures["ring_shift_mv"] == pytest.approx(1, abs=0.01)


def test_ring_slow_monotonic_recovery_passes():
    # R3-6: a time constant of 0.6 us
    time = ring_time()
    figures = ring(time, recovery(time, 0.6e-6))
    assert figures["ring_excess_pct"] < 0.01
    assert figures["ring_decay_pct"] == pytest.approx(100 * math.exp(-1.5 / 0.6), rel=0.01)
    assert figures["ring_residual_pct"] < 5


def test_ring_decay_just_past_limit():
    time = ring_time()
    assert 25 < ring(time, recovery(time, 1.09e-6))["ring_decay_pct"] < 25.5


def test_ring_residual_just_past_limit():
    time = ring_time()
    vout = lobes(time, [-10])
    last = time >= time[-1] - 1.5e-6
    vout[last] += 0.2505e-3 * np.sin(2 * np.pi * (time[last] - time[last][0]) / 0.25e-6)
    assert ring(time, vout)["ring_residual_pct"] == pytest.approx(5.01, abs=0.01)


def test_ring_quiet_just_past_limit():
    time = ring_time()
    vout = lobes(time, [-10])
    vout[time < EDGE] += 5.05e-6 * np.sin(2 * np.pi * 10e6 * time[time < EDGE])
    assert ring(time, vout)["ring_quiet_pct"] == pytest.approx(0.101, abs=0.001)


def test_ring_shift_just_past_limit():
    time = ring_time()
    vout = lobes(time, [-10]) - np.where(time > EDGE, 1.001e-3, 0)
    assert ring(time, vout)["ring_shift_mv"] == pytest.approx(1.001, abs=1e-4)


@pytest.mark.parametrize("sizes", [(-6, 4), (-4, 6)])
def test_ring_takes_largest_excursion(sizes):
    time = ring_time()
    figures = ring(time, lobes(time, sizes))
    assert figures["ring_first_mv"] == pytest.approx(6, abs=1e-3)
    assert figures["ring_excess_pct"] == pytest.approx(100 * 8 / 6, abs=0.05)


@pytest.mark.parametrize("earlier, later", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_ring_decay_compares_late_windows_in_order(earlier, later):
    time = ring_time()
    vout = lobes(time, [-10])
    last = time >= time[-1] - 1.5e-6
    previous = (time >= time[-1] - 3e-6) & ~last
    vout[previous] += earlier * np.sin(2 * np.pi * 10e6 * time[previous])
    vout[last] += later * np.sin(2 * np.pi * 10e6 * time[last])
    assert ring(time, vout)["ring_decay_pct"] == pytest.approx(100 * later / earlier, rel=0.01)


def test_ring_short_quiet_interval_fails():
    time = ring_time(quiet=0.1e-6) + EDGE - 0.1e-6
    with pytest.raises(MeasureError, match="less than 1 us"):
        ring(time, slow_dip(time))


def test_ring_short_window_after_step_fails():
    time = ring_time(after=2e-6)
    with pytest.raises(MeasureError, match="less than 4 us"):
        ring(time, slow_dip(time))


def test_ring_of_step_to_another_state_alone_has_no_excess_but_a_shift():
    time = ring_time()
    figures = ring(time, np.where(time > EDGE, 1.93, 1.228))
    assert figures["ring_excess_pct"] == 0
    assert figures["ring_shift_mv"] == pytest.approx(702, abs=0.01)


def test_ring_without_movement_fails():
    time = ring_time()
    with pytest.raises(MeasureError, match="does not move"):
        ring(time, np.full(len(time), 1.2))


def test_ring_edge_outside_window_fails():
    time = ring_time()
    with pytest.raises(MeasureError, match="outside the window"):
        measure.ring_figures(time, np.full(len(time), 1.2), 7e-6)


def test_ring_time_not_rising_fails():
    time = ring_time()[::-1]
    with pytest.raises(MeasureError, match="does not rise"):
        measure.ring_figures(time, np.full(len(time), 1.2), EDGE)


# Start-up

def startup_run(settle=18e-6, overshoot=0.0, end=40e-6, vdd=1.8, ideal_bias=False):
    """VIN and IBIAS ramping from zero over 10 us, VOUT following VIN up to 1.2 V with a bump of `overshoot` at
    13 us, then a tail from 1.18 V at 15 us that enters the 1 % band at `settle`."""
    time = np.linspace(1e-9, end, 8001)
    vin = vdd * np.minimum(time / 10e-6, 1)
    bias = np.full(len(time), 2e-6) if ideal_bias else 2e-6 * vin / vdd
    vout = np.minimum(vin, 1.2)
    bump = (time > 12e-6) & (time < 14e-6)
    vout[bump] += overshoot * np.sin(np.pi * (time[bump] - 12e-6) / 2e-6)

    # tail crossing the band edge at `settle`
    tail = (time > 15e-6) & (time <= settle)
    vout[tail] = 1.2 - 0.02 + (0.02 - 0.012) * (time[tail] - 15e-6) / (settle - 15e-6)
    return time, vin, vout, bias


def test_startup_settle_is_last_exit_from_band():
    figures = measure.startup_figures(*startup_run(settle=18e-6))
    assert figures["startup_settle_us"] == pytest.approx(18, abs=0.006)
    assert figures["startup_overshoot_mv"] == pytest.approx(0, abs=1e-9)


def test_startup_settle_just_past_limit():
    figures = measure.startup_figures(*startup_run(settle=20.01e-6))
    assert figures["startup_settle_us"] == pytest.approx(20.01, abs=0.006)


def test_startup_overshoot_just_past_limit():
    figures = measure.startup_figures(*startup_run(overshoot=24.01e-3))
    assert figures["startup_overshoot_mv"] == pytest.approx(24.01, abs=0.005)


@pytest.mark.parametrize("peaks", [(50e-3, 30e-3), (30e-3, 50e-3)])
def test_startup_overshoot_takes_highest_peak(peaks):
    time, vin, vout, bias = startup_run(settle=16e-6)
    for peak, start in zip(peaks, (20e-6, 25e-6)):
        inside = (time > start) & (time < start + 1e-6)
        vout[inside] += peak * np.sin(np.pi * (time[inside] - start) / 1e-6)
    figures = measure.startup_figures(time, vin, vout, bias)
    assert figures["startup_overshoot_mv"] == pytest.approx(50, abs=0.1)
    assert figures["startup_settle_us"] > 25


def test_startup_stalled_at_vin_fails():
    # R3-1: VOUT stays at VIN because the bias never starts
    time, vin, _, bias = startup_run()
    with pytest.raises(MeasureError, match="VOUT is 1.8 V at 40 us, not within 1 %"):
        measure.startup_figures(time, vin, vin.copy(), bias)


def test_startup_with_ideal_bias_fails():
    # DR14: an IBIAS at full value from the start hides a bias that fails to start
    with pytest.raises(MeasureError, match="IBIAS at 2e-06 A at the start"):
        measure.startup_figures(*startup_run(ideal_bias=True))


def test_startup_bias_that_does_not_follow_vin_fails():
    time, vin, vout, bias = startup_run()
    bias = 2e-6 * np.minimum(time / 5e-6, 1)
    with pytest.raises(MeasureError, match="does not scale with VIN"):
        measure.startup_figures(time, vin, vout, bias)


def test_startup_short_run_fails():
    with pytest.raises(MeasureError, match="before 30 us"):
        measure.startup_figures(*startup_run(settle=16e-6, end=25e-6))


def test_startup_from_regulated_output_fails():
    time, vin, vout, bias = startup_run()
    with pytest.raises(MeasureError, match="from the start, not from zero"):
        measure.startup_figures(time, vin, np.full(len(time), 1.2), bias)


def test_startup_late_start_fails():
    time, vin, vout, bias = startup_run()
    with pytest.raises(MeasureError, match="not at the start of the ramp"):
        measure.startup_figures(time + 1e-6, vin, vout, bias)


# Command line, as the benches' post

def write_dc_run(folder, line_points=(1.62, 1.8), ramp_start=1.98, vref_current=-1e-6):
    write_table(folder / "dc_op.txt", ["vin", "v(VOUT)", "i(vin)", "i(vref)", "load"],
                [[1.8, 1.2, -(1e-3 + 20e-6), vref_current, 1e-3]])
    for name, supply in zip(("low", "nominal"), line_points):
        write_table(folder / f"dc_{name}.txt", ["vin", "v(VIN)", "v(VOUT)"],
                    [[supply, supply, 1.2 + (supply - 1.8) * 1e-3]])
    vin = np.arange(ramp_start, 0.999, -0.005)
    vout = np.minimum(1.2 + (vin - 1.8) * 1e-3, vin - 0.1)
    time = np.linspace(0, 1e-3, len(vin))
    write_table(folder / "dc_ramp.txt", ["time", "v(VIN)", "v(VOUT)"], np.column_stack([time, vin, vout]))


def test_dc_post_prints_figures(tmp_path, capsys):
    write_dc_run(tmp_path)
    assert measure.main(["dc", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_ua"]) == pytest.approx(21)
    assert float(printed["vref_ua"]) == pytest.approx(1)
    assert float(printed["vout_v"]) == pytest.approx(1.2)
    assert float(printed["line_reg_mv_per_v"]) == pytest.approx(1)
    assert float(printed["dropout_mv"]) == pytest.approx(100, abs=0.01)


def test_dc_post_with_line_point_off_its_supply_fails(tmp_path, capsys):
    write_dc_run(tmp_path, line_points=(1.62, 1.62))
    assert measure.main(["dc", str(tmp_path)]) == 1
    assert "not at 1.62, 1.8 and 1.98 V" in capsys.readouterr().err


def test_dc_post_with_ramp_from_wrong_supply_fails(tmp_path, capsys):
    write_dc_run(tmp_path, ramp_start=1.8)
    assert measure.main(["dc", str(tmp_path)]) == 1
    assert "not at 1.62, 1.8 and 1.98 V" in capsys.readouterr().err


def write_load_reg_run(folder, loads=(0.1e-3, 10e-3), change_mv=-0.501 * 9.9):
    write_table(folder / "load_reg_low.txt", ["v(VIN)", "load", "v(VOUT)"], [[1.8, loads[0], 1.2]])
    write_table(folder / "load_reg_high.txt", ["v(VIN)", "load", "v(VOUT)"],
                [[1.8, loads[1], 1.2 + change_mv * 1e-3]])


def test_load_reg_post_just_past_limit(tmp_path, capsys):
    write_load_reg_run(tmp_path)
    assert measure.main(["load_reg", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "load_reg_mv_per_ma = 0.501\n"


def test_load_reg_post_with_wrong_load_fails(tmp_path, capsys):
    write_load_reg_run(tmp_path, loads=(0.1e-3, 1e-3))
    assert measure.main(["load_reg", str(tmp_path)]) == 1
    assert "not 0.1 mA and 10 mA" in capsys.readouterr().err


def test_post_with_missing_file_fails_in_one_line(tmp_path, capsys):
    write_table(tmp_path / "load_reg_low.txt", ["v(VIN)", "load", "v(VOUT)"], [[1.8, 0.1e-3, 1.2]])
    assert measure.main(["load_reg", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert "load_reg_high.txt: missing" in captured.err


def test_post_with_garbled_file_fails_in_one_line(tmp_path, capsys):
    write_load_reg_run(tmp_path)
    (tmp_path / "load_reg_high.txt").write_text(" v(VIN) load v(VOUT)\n 1.8 1e-2 ******\n")
    assert measure.main(["load_reg", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert "load_reg_high.txt:2: not a number" in captured.err


def test_loop_post_names_failure_and_prints_no_margin(tmp_path, capsys):
    frequency = np.logspace(0, 6, 61)
    gain = two_pole(frequency, 1e6, 1e3, 1e7)
    # voltage run with v(vsns) = 1 returns -gain at VOUT, current run injects into a VSNS that takes nothing
    ones = np.ones(len(frequency))
    names = ["frequency", "v(VOUT)", "v(VOUT)", "v(VSNS)", "v(VSNS)", "i(vprobe)", "i(vprobe)"]
    write_table(tmp_path / "loop_voltage.txt", names, np.column_stack(
        [frequency, -gain.real, -gain.imag, ones, 0 * ones, 0 * ones, 0 * ones]))
    write_table(tmp_path / "loop_current.txt", names, np.column_stack(
        [frequency, ones, 0 * ones, ones, 0 * ones, -1e-12 * ones, 0 * ones]))

    assert measure.main(["loop", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert captured.out.startswith("gain_db = 120")
    assert "loop gain above 1 at the last point" in captured.err


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["dc"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def write_ring_run(folder, rise=1e-9):
    time = ring_time()
    load = np.where(time <= EDGE, 1e-3, 1.1e-3)
    rising = (time > EDGE) & (time < EDGE + rise)
    load[rising] = 1e-3 + 0.1e-3 * (time[rising] - EDGE) / rise
    write_table(folder / "ring.txt", ["time", "v(VOUT)", "@iload[current]"],
                np.column_stack([time, slow_dip(time), load]))


def test_ring_post_prints_figures(tmp_path, capsys):
    write_ring_run(tmp_path)
    assert measure.main(["ring", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["ring_first_mv", "ring_excess_pct", "ring_decay_pct", "ring_residual_pct",
                             "ring_quiet_pct", "ring_shift_mv"]


def test_ring_post_with_slow_edge_fails(tmp_path, capsys):
    # R3-4: a 10 ns edge has a spectral null at 100 MHz
    write_ring_run(tmp_path, rise=10e-9)
    assert measure.main(["ring", str(tmp_path)]) == 1
    assert "rises in 10 ns, slower than 1 ns" in capsys.readouterr().err


@pytest.mark.parametrize("bench, name", [("ring", "ring.txt"), ("startup", "startup.txt")])
def test_post_of_transient_with_missing_file_fails_in_one_line(tmp_path, capsys, bench, name):
    assert measure.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip().splitlines() == [f"measure {bench}: {tmp_path / name}: missing"]


@pytest.mark.parametrize("bench, name", [("ring", "ring.txt"), ("startup", "startup.txt")])
def test_post_of_transient_with_garbled_file_fails_in_one_line(tmp_path, capsys, bench, name):
    (tmp_path / name).write_text(" time v(VIN) v(VOUT) i(vbias) @iload[current]\n 0 1.8 1.2 2e-6 #\n")
    assert measure.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert f"{name}:2: not a number" in captured.err


def test_startup_post_prints_figures(tmp_path, capsys):
    time, vin, vout, bias = startup_run()
    write_table(tmp_path / "startup.txt", ["time", "v(VIN)", "v(VOUT)", "i(vbias)"],
                np.column_stack([time, vin, vout, bias]))
    assert measure.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["startup_settle_us"]) == pytest.approx(18, abs=0.006)


def test_startup_post_of_stalled_cell_fails_in_one_line(tmp_path, capsys):
    time, vin, _, bias = startup_run()
    write_table(tmp_path / "startup.txt", ["time", "v(VIN)", "v(VOUT)", "i(vbias)"],
                np.column_stack([time, vin, vin, bias]))
    assert measure.main(["startup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert "VOUT is 1.8 V at 40 us" in captured.err


# Supply rejection

def rc_response(frequency, corner_hz):
    """VOUT of VIN driving a series R into a capacitor to ground, for 1 V on VIN."""
    return 1 / (1 + 1j * frequency / corner_hz)


def test_psrr_of_rc_filter_matches_hand_calculation():
    # 1 kohm and 1.5915 uF put the corner at 100.0 Hz, so the rejection is 10 log10(1 + (f / 100 Hz) ** 2),
    # 40.00 dB at 10 kHz and 80.00 dB at 1 MHz; the grid of 7 points a decade holds neither frequency
    print("checking the rejection of a 100 Hz RC filter")
    corner = 1 / (2 * math.pi * 1e3 * 1.5915e-6)
    assert corner == pytest.approx(100.0, abs=0.01)
    frequency = np.logspace(1.1, 8.1, 50)
    figures = measure.psrr_figures(frequency, np.ones(len(frequency)), rc_response(frequency, corner))
    assert figures["psrr_10k_db"] == pytest.approx(40.00, abs=0.01)
    assert figures["psrr_1meg_db"] == pytest.approx(80.00, abs=0.01)


def test_psrr_divides_by_vin():
    frequency = np.logspace(1, 8, 71)
    vin = np.full(len(frequency), 0.5 + 0.5j)
    figures = measure.psrr_figures(frequency, vin, 0.01 * vin)
    assert figures["psrr_10k_db"] == pytest.approx(40, abs=1e-9)


def test_psrr_of_amplified_ripple_is_negative():
    frequency = np.logspace(1, 8, 71)
    figures = measure.psrr_figures(frequency, np.ones(len(frequency)), np.full(len(frequency), -2.0))
    assert figures["psrr_1meg_db"] == pytest.approx(-6.021, abs=0.001)


def test_psrr_just_past_limits():
    # 39.9 dB at 10 kHz falling by 10 dB a decade to 19.9 dB at 1 MHz
    print("checking 39.9 dB and 19.9 dB against limits of 40 dB and 20 dB")
    frequency = np.logspace(1, 8, 71)
    rejection = 39.9 - 10 * (np.log10(frequency) - 4)
    figures = measure.psrr_figures(frequency, np.ones(len(frequency)), 10 ** (-rejection / 20))
    assert figures["psrr_10k_db"] == pytest.approx(39.9, abs=1e-6)
    assert figures["psrr_1meg_db"] == pytest.approx(19.9, abs=1e-6)
    assert figures["psrr_10k_db"] < 40 and figures["psrr_1meg_db"] < 20


def test_psrr_outside_sweep_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="1e\\+06 Hz lies outside the sweep"):
        measure.psrr_figures(frequency, np.ones(len(frequency)), np.full(len(frequency), 0.01))


def test_psrr_without_ac_on_vin_fails():
    frequency = np.logspace(1, 8, 71)
    with pytest.raises(MeasureError, match="no AC voltage"):
        measure.psrr_figures(frequency, np.zeros(len(frequency)), np.full(len(frequency), 0.01))


def test_psrr_falling_frequency_fails():
    frequency = np.logspace(8, 1, 71)
    with pytest.raises(MeasureError, match="do not rise"):
        measure.psrr_figures(frequency, np.ones(len(frequency)), np.full(len(frequency), 0.01))


# Load step

STEP_TIMES = [0, 2e-6, 3e-6, 8e-6, 9e-6, 14e-6]
STEP_LOADS = [0.1e-3, 0.1e-3, 10e-3, 10e-3, 0.1e-3, 0.1e-3]
LIGHT_V = 1.2
HEAVY_V = 1.195


def step_time():
    return np.linspace(0, 14e-6, 1401)


def step_load(time, times=STEP_TIMES, loads=STEP_LOADS):
    return np.interp(time, times, loads)


def edge_response(time, start, before, after, excursion, turn, constant):
    """VOUT moving linearly from `before` by `excursion` over `turn` after `start`, then back to `after`
    exponentially with time constant `constant`."""
    since_start = time - start
    extreme = before + excursion
    ramp = before + excursion * np.clip(since_start, 0, None) / turn
    tail = after + (extreme - after) * np.exp(-np.clip(since_start - turn, 0, None) / constant)
    return np.where(since_start <= turn, ramp, tail)


def step_vout(time, under=120e-3, over=110e-3, turns=(0.2e-6, 1e-6), constants=(0.3e-6, 0.2e-6)):
    """VOUT falling by `under` below 1.2 V at the rising edge and settling at 1.195 V, then rising by `over` above
    1.195 V at the falling edge and settling back at 1.2 V."""
    rising = edge_response(time, 2e-6, LIGHT_V, HEAVY_V, -under, turns[0], constants[0])
    falling = edge_response(time, 8e-6, HEAVY_V, LIGHT_V, over, turns[1], constants[1])
    return np.where(time < 2e-6, LIGHT_V, np.where(time < 8e-6, rising, falling))


def add_lobe(time, vout, start, height):
    inside = (time > start) & (time < start + 0.5e-6)
    vout[inside] += height * np.sin(np.pi * (time[inside] - start) / 0.5e-6)
    return vout


def test_load_step_matches_hand_calculation():
    # undershoot 120 mV and overshoot 110 mV from the settled values before each edge. Edge one re-enters
    # 1 % of 1.195 V after 0.2 us + 0.3 us * ln(115 mV / 11.95 mV) = 0.8793 us, edge two re-enters 1 % of 1.2 V
    # after 1 us + 0.2 us * ln(105 mV / 12 mV) = 1.4338 us.
    print("checking a known step response against its hand calculation")
    time = step_time()
    figures = measure.load_step_figures(time, step_vout(time), step_load(time))
    assert figures["undershoot_mv"] == pytest.approx(120, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(110, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(1.4338, abs=0.001)


def test_load_step_just_past_limits():
    print("checking 150.1 mV excursions against a limit of 150 mV")
    time = step_time()
    figures = measure.load_step_figures(time, step_vout(time, under=150.1e-3, over=150.1e-3), step_load(time))
    assert figures["undershoot_mv"] == pytest.approx(150.1, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(150.1, abs=1e-6)


# Settle fast, so the lobes in the holds sit on flat levels.
FAST = (0.15e-6, 0.15e-6)


@pytest.mark.parametrize("rising, falling", [(130e-3, 120e-3), (120e-3, 130e-3)])
def test_load_step_undershoot_takes_larger_edge(rising, falling):
    # a lobe after the falling edge reaching `falling` below 1.195 V, the level before that edge
    time = step_time()
    vout = add_lobe(time, step_vout(time, under=rising, constants=FAST), 10.5e-6, -(falling + LIGHT_V - HEAVY_V))
    figures = measure.load_step_figures(time, vout, step_load(time))
    assert figures["undershoot_mv"] == pytest.approx(130, abs=0.01)


@pytest.mark.parametrize("rising, falling", [(130e-3, 120e-3), (120e-3, 130e-3)])
def test_load_step_overshoot_takes_larger_edge(rising, falling):
    # a lobe after the rising edge reaching `rising` above 1.2 V, the level before that edge
    time = step_time()
    vout = add_lobe(time, step_vout(time, over=falling, constants=FAST), 4.5e-6, rising + LIGHT_V - HEAVY_V)
    figures = measure.load_step_figures(time, vout, step_load(time))
    assert figures["overshoot_mv"] == pytest.approx(130, abs=0.01)


@pytest.mark.parametrize("turns, longer", [((0.2e-6, 0.5e-6), 0), ((0.2e-6, 1e-6), 1)])
def test_load_step_settle_takes_longer_edge(turns, longer):
    time = step_time()
    constants = (0.4e-6, 0.2e-6)
    figures = measure.load_step_figures(time, step_vout(time, turns=turns, constants=constants), step_load(time))
    settle = [turns[0] + constants[0] * math.log(115 / 11.95), turns[1] + constants[1] * math.log(105 / 12)]
    assert settle[longer] > settle[1 - longer]
    assert figures["settle_us"] == pytest.approx(settle[longer] * 1e6, abs=0.001)


def test_load_step_within_band_settles_at_once():
    time = step_time()
    figures = measure.load_step_figures(time, step_vout(time, under=8e-3, over=8e-3), step_load(time))
    assert figures["settle_us"] == 0


def test_load_step_on_a_still_node_fails():
    time = step_time()
    with pytest.raises(MeasureError, match="VOUT does not move"):
        measure.load_step_figures(time, np.full(len(time), 1.2), step_load(time))


def test_load_step_unsettled_hold_fails():
    time = step_time()
    with pytest.raises(MeasureError, match=r"moves by 1.\d+ mV in the second half of the hold ending at 8 us"):
        measure.load_step_figures(time, step_vout(time, constants=(0.8e-6, 0.2e-6)), step_load(time))


def test_load_step_slow_edge_fails():
    time = step_time()
    load = step_load(time, times=[0, 2e-6, 4e-6, 8e-6, 9e-6, 14e-6])
    with pytest.raises(MeasureError, match="edge at 2 us takes 2 us, not 1 us"):
        measure.load_step_figures(time, step_vout(time), load)


def test_load_step_short_of_full_load_fails():
    time = step_time()
    with pytest.raises(MeasureError, match="reach 10 mA"):
        measure.load_step_figures(time, step_vout(time), step_load(time) / 2)


def test_load_step_repeated_step_fails():
    time = step_time()
    load = step_load(time, times=[0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 8e-6, 9e-6, 14e-6],
                     loads=[0.1e-3, 0.1e-3, 5e-3, 0.1e-3, 0.1e-3, 10e-3, 10e-3, 0.1e-3, 0.1e-3])
    with pytest.raises(MeasureError, match="steps more than once"):
        measure.load_step_figures(time, step_vout(time), load)


# Line step

LINE_CASE = Path(__file__).parent / "cases" / "line_step" / "ss_hot_10m_100p.txt"
LINE_NAMES = ["time", "v(VIN)", "v(VOUT)"]
LINE_SHIFT = 0.3e-3


def line_time():
    # parse each point from its decimal text, as the times of a wrdata file are
    return np.array([float(f"{step}e-8") for step in range(1401)])


def line_vin(time, rise=1e-6, fall=1e-6, rest=2e-6):
    return np.interp(time, [0, rest, rest + rise, 8e-6, 8e-6 + fall, 14e-6], [1.62, 1.62, 1.98, 1.98, 1.62, 1.62])


def line_vout(time, vin, rising=(30e-3, 10e-3), falling=(10e-3, 30e-3)):
    """VOUT at 1.2 V and 0.3 mV higher at 1.98 V, with a lobe above and then one below after each edge that reach
    the given (over, under) from VOUT before that edge."""
    vout = 1.2 + LINE_SHIFT * (vin - 1.62) / 0.36
    for start, (over, under), before, after in [(3e-6, rising, 1.2, 1.2 + LINE_SHIFT),
                                                (9e-6, falling, 1.2 + LINE_SHIFT, 1.2)]:
        add_lobe(time, vout, start, over + before - after)
        add_lobe(time, vout, start + 0.5e-6, -(under - before + after))
    return vout


def drift(time, vout, start, end, size):
    """VOUT moving by `size` over the second half of the hold from `start` to `end`, and keeping the offset."""
    middle = (start + end) / 2
    return vout + size * np.clip((time - middle) / (end - middle), 0, 1)


def line_figures(rising, falling):
    time = line_time()
    vin = line_vin(time)
    return measure.line_step_figures(time, vin, line_vout(time, vin, rising, falling))


@pytest.mark.parametrize("gap, passes", [(100e-9, True), (100.2e-9, False)])
def test_step_benches_refuse_a_step_past_100_ns(gap, passes):
    print(f"a gap of {gap * 1e9:g} ns in the hold after the second edge of the load and line steps")
    for figures, time, columns in (
            (measure.load_step_figures, step_time(), lambda time: (step_vout(time), step_load(time))),
            (measure.line_step_figures, line_time(), lambda time: (line_vin(time), line_vout(time, line_vin(time))))):
        time = np.concatenate([time[time <= 12e-6], [12e-6 + gap], time[time >= 12e-6 + gap + 5e-9]])
        if passes:
            figures(time, *columns(time))
        else:
            with pytest.raises(MeasureError, match="coarser than 100 ns"):
                figures(time, *columns(time))


def test_line_step_matches_hand_calculation():
    print("checking lobes of known size after both edges of the line step")
    figures = line_figures(rising=(30e-3, 5e-3), falling=(12e-3, 40e-3))
    assert figures["overshoot_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("rising, falling", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_line_step_overshoot_takes_larger_edge(rising, falling):
    figures = line_figures(rising=(rising, 10e-3), falling=(falling, 10e-3))
    assert figures["overshoot_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("rising, falling", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_line_step_undershoot_takes_larger_edge(rising, falling):
    figures = line_figures(rising=(10e-3, rising), falling=(10e-3, falling))
    assert figures["undershoot_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(10, abs=1e-6)


# the two holds that end at an edge and the one that ends the run, from their start to their end
LINE_HOLDS = [(0.0, 2e-6), (3e-6, 8e-6), (9e-6, 14e-6)]


@pytest.mark.parametrize("start, end", LINE_HOLDS)
def test_line_step_hold_drift_just_under_limit_passes(start, end):
    print(f"checking a drift of 0.099 mV in the hold ending at {end * 1e6:g} us")
    time = line_time()
    vin = line_vin(time)
    vout = drift(time, line_vout(time, vin), start, end, 0.099e-3)
    figures = measure.line_step_figures(time, vin, vout)
    assert figures["overshoot_mv"] > 0 and figures["undershoot_mv"] > 0


@pytest.mark.parametrize("start, end", LINE_HOLDS)
def test_line_step_hold_drift_just_over_limit_fails(start, end):
    time = line_time()
    vin = line_vin(time)
    vout = drift(time, line_vout(time, vin), start, end, 0.101e-3)
    with pytest.raises(MeasureError, match=rf"moves by 0.101 mV in the second half of the hold ending at "
                                           rf"{end * 1e6:g} us, not settled"):
        measure.line_step_figures(time, vin, vout)


# An edge from 3 us to 3.99 us in decimal time points comes out 1 % and a rounding error short of 1 us.
@pytest.mark.parametrize("edges", [dict(rise=0.99e-6), dict(fall=0.99e-6), dict(rise=0.99e-6, rest=3e-6)])
def test_line_step_edge_within_one_percent_passes(edges):
    time = line_time()
    vin = line_vin(time, **edges)
    figures = measure.line_step_figures(time, vin, line_vout(time, vin))
    assert figures["overshoot_mv"] > 29 and figures["undershoot_mv"] > 29


@pytest.mark.parametrize("edges, start", [(dict(rise=1.02e-6), 2), (dict(fall=1.02e-6), 8)])
def test_line_step_edge_past_one_percent_fails(edges, start):
    time = line_time()
    vin = line_vin(time, **edges)
    with pytest.raises(MeasureError, match=rf"edge at {start} us takes 1.02 us, not 1 us"):
        measure.line_step_figures(time, vin, line_vout(time, vin))


def test_line_step_on_a_still_node_fails():
    time = line_time()
    with pytest.raises(MeasureError, match="VOUT does not move"):
        measure.line_step_figures(time, line_vin(time), np.full(len(time), 1.2))


# Supply rejection and load step, as the benches' post

def write_psrr_run(folder, frequency, vin, vout):
    names = ["frequency", "v(VIN)", "v(VIN)", "v(VOUT)", "v(VOUT)"]
    write_table(folder / "psrr.txt", names, np.column_stack([frequency, vin.real, vin.imag, vout.real, vout.imag]))


def test_psrr_post_prints_figures(tmp_path, capsys):
    frequency = np.logspace(1, 8, 71)
    write_psrr_run(tmp_path, frequency, np.ones(len(frequency), dtype=complex), rc_response(frequency, 100.0))
    assert measure.main(["psrr", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["psrr_10k_db", "psrr_1meg_db"]
    assert float(printed["psrr_10k_db"]) == pytest.approx(40.00, abs=0.01)


def test_load_step_post_prints_figures(tmp_path, capsys):
    time = step_time()
    write_table(tmp_path / "load_step.txt", ["time", "v(VOUT)", "@iload[current]"],
                np.column_stack([time, step_vout(time), step_load(time)]))
    assert measure.main(["load_step", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["undershoot_mv", "overshoot_mv", "settle_us"]
    assert float(printed["undershoot_mv"]) == pytest.approx(120, abs=1e-4)


# A load range other than the testbench's own, as icecap size runs it

WIDE_LOADS = [0.1e-3, 0.1e-3, 20e-3, 20e-3, 0.1e-3, 0.1e-3]


def write_wide_step(folder):
    time = step_time()
    write_table(folder / "load_step.txt", ["time", "v(VOUT)", "@iload[current]"],
                np.column_stack([time, step_vout(time), step_load(time, loads=WIDE_LOADS)]))


def test_load_step_post_measures_the_ends_it_is_given(tmp_path, capsys):
    write_wide_step(tmp_path)
    assert measure.main(["load_step", "--step", "0.0001,0.02", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undershoot_mv"]) == pytest.approx(120, abs=1e-4)
    assert float(printed["overshoot_mv"]) == pytest.approx(110, abs=1e-4)


def test_load_step_post_refuses_a_step_other_than_the_one_asked(tmp_path, capsys):
    write_wide_step(tmp_path)
    assert measure.main(["load_step", str(tmp_path)]) == 1
    assert "reach 10 mA" in capsys.readouterr().err
    assert measure.main(["load_step", "--step", "0.0001,0.0199", str(tmp_path)]) == 1
    assert "reach 19.9 mA" in capsys.readouterr().err


@pytest.mark.parametrize("words, reason", [
    (["load_step", "--step", "0.0001", "x"], "not two loads in A"),
    (["load_step", "--step", "0.02,0.0001", "x"], "positive and rising"),
    (["load_step", "--step"], "needs its value"),
    (["psrr", "--step", "0.0001,0.02", "x"], "belongs to load_step"),
    (["load_step", "--step", "0.0001,inf", "x"], "positive and rising"),
    (["load_step", "--step", "nan,0.01", "x"], "positive and rising"),
    (["load_step", "--step=0.0001,0.01", "x"], "after a space"),
    (["load_step", "--step", "0.0001,0.01", "--step", "0.0001,0.02", "x"], "give --step once"),
])
def test_load_step_post_with_garbled_ends_stops(words, reason, capsys):
    assert measure.main(words) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and reason in lines[0]


@pytest.mark.parametrize("bench, name", [("psrr", "psrr.txt"), ("load_step", "load_step.txt")])
def test_post_of_new_bench_with_missing_file_fails_in_one_line(tmp_path, capsys, bench, name):
    assert measure.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip().splitlines() == [f"measure {bench}: {tmp_path / name}: missing"]


@pytest.mark.parametrize("bench, name, text", [
    ("psrr", "psrr.txt", " frequency v(VIN) v(VIN) v(VOUT) v(VOUT)\n 10 1 0 1e-2 0\n 12.5 1 0 1e-2 -nan\n"),
    ("load_step", "load_step.txt", " time v(VOUT) @iload[current]\n 0 1.2 1e-4\n 1e-8 1.2 1.0e-4x\n"),
])
def test_post_of_new_bench_with_garbled_file_fails_in_one_line(tmp_path, capsys, bench, name, text):
    (tmp_path / name).write_text(text)
    assert measure.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert f"{name}:3:" in captured.err


def test_load_step_post_with_missing_column_fails_in_one_line(tmp_path, capsys):
    time = step_time()
    write_table(tmp_path / "load_step.txt", ["time", "v(VOUT)"], np.column_stack([time, step_vout(time)]))
    assert measure.main(["load_step", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.strip().splitlines() == [
        f"measure load_step: {tmp_path / 'load_step.txt'}: no column @iload[current]"]


# Line step, as the benches' post

def hand_line_figures(path):
    """overshoot_mv and undershoot_mv read row by row: VOUT in the last row at rest before VIN moves, and the
    highest and lowest VOUT from there to the next such row or the end."""
    rows = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip():
            rows.append([float(field) for field in line.split()])

    # find the last row at rest before each edge
    starts = []
    for index in range(1, len(rows)):
        resting = any(abs(rows[index - 1][1] - supply) < 1e-9 for supply in (1.62, 1.98))
        if resting and abs(rows[index][1] - rows[index - 1][1]) > 1e-9:
            starts.append(index - 1)
    assert len(starts) == 2

    over = under = 0.0
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(rows) - 1
        level = rows[start][2]
        for row in rows[start:stop + 1]:
            over = max(over, row[2] - level)
            under = max(under, level - row[2])
    return over * 1e3, under * 1e3


def case_columns():
    run = measure.read_table(LINE_CASE, ["v(vin)", "v(vout)"])
    return run["_scale"], run["v(vin)"], run["v(vout)"]


def run_measure(*words):
    """python3 -m icecap.measure as the sign-off runs it, on the sources under test."""
    source = str(Path(measure.__file__).resolve().parents[1])
    path = os.pathsep.join(filter(None, [source, os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "icecap.measure", *words], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=path))


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_line_step_of_extracted_run_matches_row_by_row_reading(tmp_path):
    print("reading the line step at ss_hot, 10 mA and 100 pF row by row")
    over, under = hand_line_figures(LINE_CASE)
    assert over == pytest.approx(29.437, abs=0.001)
    assert under == pytest.approx(43.921, abs=0.001)

    figures = measure.line_step_figures(*case_columns())
    assert figures["overshoot_mv"] == pytest.approx(over, abs=1e-9)
    assert figures["undershoot_mv"] == pytest.approx(under, abs=1e-9)

    print("running python3 -m icecap.measure line_step on it")
    (tmp_path / "line_step.txt").write_text(LINE_CASE.read_text())
    result = run_measure("line_step", str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert list(printed) == ["overshoot_mv", "undershoot_mv"]
    assert printed["overshoot_mv"] == pytest.approx(over, abs=1e-4)
    assert printed["undershoot_mv"] == pytest.approx(under, abs=1e-4)


def write_line_run(folder, time, vin, vout):
    write_table(folder / "line_step.txt", LINE_NAMES, np.column_stack([time, vin, vout]))


def with_row(folder, change):
    # row 701 of the file lies in the hold at 1.98 V
    lines = LINE_CASE.read_text().splitlines()
    lines[700] = change(lines[700].split())
    (folder / "line_step.txt").write_text("\n".join(lines) + "\n")


def garbled_field(folder):
    with_row(folder, lambda fields: " ".join(fields[:2] + [fields[2] + "x"]))


def short_row(folder):
    with_row(folder, lambda fields: " ".join(fields[:2]))


def cut_in_hold(folder):
    time, vin, vout = case_columns()
    kept = time <= 6e-6
    write_line_run(folder, time[kept], vin[kept], vout[kept])


def no_file(folder):
    """Leave the folder empty."""


def vin_short_of_high(folder):
    time, vin, vout = case_columns()
    write_line_run(folder, time, 1.62 + (vin - 1.62) / 2, vout)


def slow_edge(folder):
    time, _, vout = case_columns()
    vin = np.interp(time, [0, 2e-6, 4e-6, 8e-6, 9e-6, 14e-6], [1.62, 1.62, 1.98, 1.98, 1.62, 1.62])
    write_line_run(folder, time, vin, vout)


def unsettled_hold(folder):
    # a tail of 2 mV that decays with 1.5 us from the end of the rising edge moves 0.305 mV from 5.5 to 8 us
    time, vin, vout = case_columns()
    tail = np.where(time >= 3e-6, 2e-3 * np.exp(-(time - 3e-6) / 1.5e-6), 0)
    write_line_run(folder, time, vin, vout + tail)


SPOILED_RUNS = [
    (garbled_field, "line_step.txt:701: not a number"),
    (short_row, "line_step.txt:701: 2 columns, the header names 3"),
    (cut_in_hold, "the run ends at 5.995 us with VIN at 1.98 V, not back at 1.62 V"),
    (no_file, "line_step.txt: missing"),
    (vin_short_of_high, "VIN does not reach 1.98 V"),
    (slow_edge, "an edge at 2 us takes 2.005 us, not 1 us"),
    (unsettled_hold, "moves by 0.305 mV in the second half of the hold ending at 8 us, not settled"),
]


@pytest.mark.parametrize("spoil, reason", SPOILED_RUNS, ids=[spoil.__name__ for spoil, _ in SPOILED_RUNS])
def test_line_step_post_of_spoiled_run_fails_in_one_line(tmp_path, spoil, reason):
    print(f"checking that a run with {spoil.__name__.replace('_', ' ')} stops the line step")
    spoil(tmp_path)
    result = run_measure("line_step", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("measure line_step: ")
    assert reason in lines[0], lines[0]


# A line range other than the testbench's own, as a specification with another VIN range sets it

def write_wide_line(folder):
    time, vin, vout = case_columns()
    write_line_run(folder, time, 1.7 + (vin - 1.62) * 0.3 / 0.36, vout)


def test_line_step_post_measures_the_ends_it_is_given(tmp_path, capsys):
    write_wide_line(tmp_path)
    assert measure.main(["line_step", "--line", "1.7,2.0", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    over, under = hand_line_figures(LINE_CASE)
    assert printed["overshoot_mv"] == pytest.approx(over, abs=1e-4)
    assert printed["undershoot_mv"] == pytest.approx(under, abs=1e-4)


def test_line_step_post_refuses_ends_other_than_the_ones_asked(tmp_path, capsys):
    write_wide_line(tmp_path)
    assert measure.main(["line_step", str(tmp_path)]) == 1
    assert "VIN does not reach 1.98 V" in capsys.readouterr().err
    assert measure.main(["line_step", "--line", "1.7,1.99", str(tmp_path)]) == 1
    assert "VIN does not reach 1.99 V" in capsys.readouterr().err
    assert measure.main(["line_step", "--line", "1.69,2.0", str(tmp_path)]) == 1
    assert "VIN starts at 1.7 V, not at 1.69 V" in capsys.readouterr().err


@pytest.mark.parametrize("words, reason", [
    (["line_step", "--line", "1.7", "x"], "not two voltages in V"),
    (["line_step", "--line", "1.7,2.0,2.1", "x"], "not two voltages in V"),
    (["line_step", "--line", "2.0,1.7", "x"], "positive and rising"),
    (["line_step", "--line", "0,1.98", "x"], "positive and rising"),
    (["line_step", "--line"], "needs its value"),
    (["load_step", "--line", "1.7,2.0", "x"], "belongs to line_step"),
    (["line_step", "--step", "0.0001,0.01", "x"], "belongs to load_step"),
    (["line_step", "--line", "1.7,inf", "x"], "positive and rising"),
    (["line_step", "--line", "nan,1.98", "x"], "positive and rising"),
    (["line_step", "--line=1.7,2.0", "x"], "after a space"),
    (["line_step", "--line", "1.7,2.0", "--line", "1.62,1.98", "x"], "give --line once"),
    (["line_step", "x", "--lin", "1.7,2.0"], "one run folder"),
])
def test_line_step_post_with_garbled_ends_stops(words, reason, capsys):
    assert measure.main(words) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and reason in lines[0]


@pytest.mark.parametrize("drawn", [1.999e-6, 2.001e-6])
def test_vref_current_either_side_of_its_limit_is_printed_as_drawn(tmp_path, capsys, drawn):
    # the row judges 2 uA; the figure is the source's delivered current, just inside or just past it
    write_dc_run(tmp_path, vref_current=-drawn)
    assert measure.main(["dc", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vref_ua"]) == pytest.approx(drawn * 1e6)


def test_vref_current_into_the_source_fails(tmp_path, capsys):
    write_dc_run(tmp_path, vref_current=0.5e-6)
    assert measure.main(["dc", str(tmp_path)]) == 1
    assert "VREF takes 0.5 uA in" in capsys.readouterr().err
