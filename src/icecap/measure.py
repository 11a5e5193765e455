"""Testbench measurements"""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Points and shares that define the figures
LINE_LOW_V = 1.62
LINE_HIGH_V = 1.98
LINE_NOMINAL_V = 1.8
DROPOUT_FRACTION = 0.02
LOAD_LOW_A = 0.1e-3
LOAD_HIGH_A = 10e-3
RING_QUIET_S = 1e-6
RING_AFTER_S = 4e-6
RING_LATE_S = 1.5e-6
RING_STEP_S = 1e-9
RING_BAND_FRACTION = 1e-3
STARTUP_TARGET_V = 1.2
STARTUP_BAND_FRACTION = 0.01
STARTUP_RAMP_S = 10e-6
STARTUP_TAIL_S = 10e-6
PSRR_POINTS_HZ = {"psrr_10k_db": 10e3, "psrr_1meg_db": 1e6}
STEP_LOW_A = 0.1e-3
STEP_HIGH_A = 10e-3
STEP_EDGE_S = 1e-6
STEP_SETTLED_V = 0.1e-3
STEP_COARSEST_S = 100e-9
STEP_BAND_FRACTION = 0.01


class MeasureError(Exception):
    """A measurement that can't be made; the message is one line."""


# Data files

def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns of the same name (real and imaginary part) and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    data = np.array(rows)

    # group repeated names into complex columns
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    columns["_scale"] = data[:, 0]

    found = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        found[name] = columns[key]
    found["_scale"] = columns["_scale"]
    return found


def _value_at(x, y, target, what):
    """y at x = target, linear between the two nearest points."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    if target < x[0] - 1e-9 or target > x[-1] + 1e-9:
        raise MeasureError(f"{what}: {target} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(target, x, y))


# Loop gain

def tian_gain(voltage_run, current_run):
    """Loop gain from the two injections of Tian's probe.

    Each run holds v(vout), v(vsns) and i(vprobe), with vprobe from VSNS (+) to VOUT and the current injected
    into VOUT. The voltage run drives vprobe, the current run drives the current source.
    """
    if np.any(voltage_run["v(vsns)"] == 0) or np.any(current_run["i(vprobe)"] == 0):
        raise MeasureError("the probe left VSNS at 0 V or without current at a point")
    voltage_ratio = -voltage_run["v(vout)"] / voltage_run["v(vsns)"]
    into_sense = -current_run["i(vprobe)"]
    current_ratio = (1 - into_sense) / into_sense
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def broken_gain(run):
    """Loop gain of the loop broken by the large inductor, driven through the large capacitor at VSNS."""
    if np.any(run["v(vsns)"] == 0):
        raise MeasureError("VSNS is at 0 V at a point")
    return -run["v(vout)"] / run["v(vsns)"]


def loop_figures(frequency, gain):
    """gain_db, ugf_hz and pm_deg of a loop gain, complex, over rising frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2:
        raise MeasureError("loop gain has fewer than two points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain frequencies do not rise")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is zero or not finite at a point")

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError("loop gain below 1 at the first point")
    if magnitude[-1] > 1:
        raise MeasureError("loop gain above 1 at the last point")

    # phase unwrapped from the first point, which is taken within +-180 deg
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)

    level = np.log(magnitude)
    log_frequency = np.log(frequency)
    crossings = []
    for index in range(len(frequency) - 1):
        low, high = level[index], level[index + 1]
        if (low >= 0) == (high >= 0):
            continue
        share = low / (low - high)
        at = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((math.exp(at), 180 + angle))
    if not crossings:
        raise MeasureError("loop gain never crosses 1")

    return {
        "gain_db": 20 * math.log10(magnitude[0]),
        "ugf_hz": crossings[-1][0],
        "pm_deg": min(margin for _, margin in crossings),
    }


# Operating point and regulation

def quiescent_ua(vin_current, vref_current, load_current):
    """Current delivered by the VIN and VREF sources less the load, in uA.

    ngspice gives a source's current into its positive node, so the delivered current is its negative.
    """
    return (-vin_current - vref_current - load_current) * 1e6


def reference_ua(vref_current):
    """Current delivered by the VREF source, in uA; a source that takes current in is refused."""
    if vref_current > 0:
        raise MeasureError(f"VREF takes {vref_current * 1e6:.4g} uA in, where the cell should draw from it")
    return -vref_current * 1e6


def line_regulation_mv_per_v(vin, vout):
    low = _value_at(vin, vout, LINE_LOW_V, "line regulation")
    high = _value_at(vin, vout, LINE_HIGH_V, "line regulation")
    return abs(high - low) * 1e3 / (LINE_HIGH_V - LINE_LOW_V)


def dropout_mv(vin, vout, nominal):
    """VIN less VOUT where VOUT, as VIN falls from its highest value, is first 2 % below `nominal`, its value
    at 1.8 V."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(-vin, kind="stable")
    vin, vout = vin[order], vout[order]
    threshold = (1 - DROPOUT_FRACTION) * nominal
    if vout[0] < threshold:
        raise MeasureError(f"VOUT at VIN {vin[0]:g} V is already 2 % below its 1.8 V value")

    for index in range(1, len(vin)):
        if vout[index] < threshold:
            before, after = vout[index - 1], vout[index]
            share = (before - threshold) / (before - after)
            supply = vin[index - 1] + share * (vin[index] - vin[index - 1])
            return (supply - threshold) * 1e3
    raise MeasureError(f"VOUT stays within 2 % of its 1.8 V value down to VIN {vin[-1]:g} V")


def load_regulation_mv_per_ma(load, vout):
    low = _value_at(load, vout, LOAD_LOW_A, "load regulation")
    high = _value_at(load, vout, LOAD_HIGH_A, "load regulation")
    return abs(high - low) * 1e3 / ((LOAD_HIGH_A - LOAD_LOW_A) * 1e3)


def _fine(time, what, coarsest_s):
    """Refuse a run whose steps grew past those of the testbench, which Gear integration would damp ringing in."""
    coarsest = float(np.max(np.diff(time)))
    if coarsest > coarsest_s * 1.001:
        raise MeasureError(f"{what}: a time step of {coarsest * 1e9:.3g} ns, coarser than {coarsest_s * 1e9:g} ns")


# Ringing after a small load step

def swing(values, start, band):
    """Total variation of `values` from `start`, counting only reversals larger than `band`.

    A reversal that retraces less than the band from the running extreme is dropped, so numerical ripple adds
    nothing. The legs between the turning points that remain, and the last partial leg, are summed.
    """
    total = 0.0
    turning = peak = start
    direction = 0
    for value in values:
        if direction == 0:
            if abs(value - start) > band:
                direction = 1 if value > start else -1
                peak = value
        elif (value - peak) * direction > 0:
            peak = value
        elif (peak - value) * direction > band:
            total += abs(peak - turning)
            turning, peak = peak, value
            direction = -direction
    return total + abs(peak - turning) + abs(values[-1] - peak)


def ring_figures(time, vout, edge):
    """Ringing of VOUT after a load step at time `edge`, from at least 1 us before it to 4 us after it.

    VOUT before the step is the mean over the last half of the quiet interval. ring_first_mv is the largest
    excursion from it after the step. ring_excess_pct is the total variation after the step beyond the least
    that a single excursion needs (out to the largest excursion and on to the last value), as a share of
    ring_first_mv, counting every reversal larger than a tenth of a percent of ring_first_mv. Lobes that fall
    by a ratio r each give 2r/(1-r), which is 59.7 % at the 23 % of a loop with 45 deg of margin.

    The two late windows are the last two 1.5 us of the run. ring_decay_pct is the peak-to-peak of the last as
    a share of the one before, and 0 when the last lies within the band, so a sustained or growing oscillation
    gives about 100 % or more and a monotonic settling with a time constant t gives exp(-1.5 us/t).
    ring_residual_pct is the peak-to-peak of the last window as a share of ring_first_mv, ring_quiet_pct that
    of the last half of the quiet interval, and ring_shift_mv the mean of the last window less VOUT before the
    step, so that a cell that moves to another state fails.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("ring: time does not rise over at least ten points")
    if edge <= time[0] or edge >= time[-1]:
        raise MeasureError(f"ring: the step at {edge:g} s lies outside the window")
    if edge - time[0] < RING_QUIET_S * (1 - 1e-6):
        raise MeasureError(f"ring: {(edge - time[0]) * 1e6:.3g} us before the step, less than 1 us")
    if time[-1] - edge < RING_AFTER_S * (1 - 1e-6):
        raise MeasureError(f"ring: {(time[-1] - edge) * 1e6:.3g} us after the step, less than 4 us")
    _fine(time, "ring", RING_STEP_S)

    # take the level and noise before the step
    quiet = (time >= edge - RING_QUIET_S / 2) & (time <= edge)
    before = float(np.mean(vout[quiet]))
    after = time >= edge
    response = vout[after]
    deviation = response - before
    largest = int(np.argmax(np.abs(deviation)))
    first = float(abs(deviation[largest]))
    if first < 1e-9:
        raise MeasureError("ring: VOUT does not move after the step")
    band = RING_BAND_FRACTION * first

    # add up the variation beyond a single excursion
    extreme = response[largest]
    single = abs(extreme - before) + abs(response[-1] - extreme)
    excess = swing(response, before, band) - single

    # compare the envelopes of the two late windows
    last = time >= time[-1] - RING_LATE_S
    previous = (time >= time[-1] - 2 * RING_LATE_S) & ~last
    late = float(np.ptp(vout[last]))
    earlier = float(np.ptp(vout[previous]))
    if late <= band:
        decay = 0.0
    else:
        decay = 100 * late / max(earlier, 1e-15)

    return {
        "ring_first_mv": first * 1e3,
        "ring_excess_pct": 100 * max(float(excess), 0.0) / first,
        "ring_decay_pct": decay,
        "ring_residual_pct": 100 * late / first,
        "ring_quiet_pct": 100 * float(np.ptp(vout[quiet])) / first,
        "ring_shift_mv": abs(float(np.mean(vout[last])) - before) * 1e3,
    }


# Start-up from zero

def startup_figures(time, vin, vout, bias):
    """Start-up of VOUT while VIN, VREF and IBIAS ramp up together from zero over 10 us.

    startup_settle_us is the time from the start of the ramp after which VOUT stays within 1 % of 1.2 V to the
    end of the run. startup_overshoot_mv is the highest VOUT less the mean over the last 10 us. A VOUT outside
    the band at the end is a failure, named with its value, because no settling time can be given.
    """
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    bias = np.asarray(bias, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("startup: time does not rise over at least ten points")
    # Allow for a first point just after zero, because ngspice writes none at zero with uic.
    if time[0] < 0 or time[0] > 0.01 * STARTUP_RAMP_S:
        raise MeasureError(f"startup: the run starts at {time[0]:g} s, not at the start of the ramp")
    if abs(vin[0]) > 0.01 * abs(vin[-1]) or abs(bias[0]) > 0.01 * abs(bias[-1]):
        raise MeasureError(f"startup: VIN at {vin[0]:g} V and IBIAS at {bias[0]:g} A at the start, not near zero")
    if time[-1] < STARTUP_RAMP_S + 2 * STARTUP_TAIL_S:
        raise MeasureError(f"startup: the run ends at {time[-1] * 1e6:.3g} us, before 30 us")

    # check that IBIAS follows VIN up the ramp
    ramp = (time > 0) & (time <= STARTUP_RAMP_S) & (vin > 0.1 * vin[-1])
    if not np.any(ramp):
        raise MeasureError("startup: VIN does not ramp over the first 10 us")
    ratio = bias[ramp] / vin[ramp]
    if np.ptp(ratio) > 0.01 * abs(np.mean(ratio)) or bias[-1] <= 0:
        raise MeasureError("startup: IBIAS does not scale with VIN on the ramp")

    # find the last time outside the band
    band = STARTUP_BAND_FRACTION * STARTUP_TARGET_V
    outside = np.nonzero(np.abs(vout - STARTUP_TARGET_V) > band)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError(f"startup: VOUT is {vout[-1]:.4g} V at {time[-1] * 1e6:.4g} us, "
                           f"not within 1 % of {STARTUP_TARGET_V:g} V")
    if len(outside) == 0:
        raise MeasureError(f"startup: VOUT is within 1 % of {STARTUP_TARGET_V:g} V from the start, not from zero")
    index = outside[-1]
    edge = STARTUP_TARGET_V + band * np.sign(vout[index] - STARTUP_TARGET_V)
    share = (vout[index] - edge) / (vout[index] - vout[index + 1])
    settle = time[index] + share * (time[index + 1] - time[index])

    tail = time >= time[-1] - STARTUP_TAIL_S
    return {
        "startup_settle_us": settle * 1e6,
        "startup_overshoot_mv": (float(np.max(vout)) - float(np.mean(vout[tail]))) * 1e3,
    }


# Supply rejection

def rejection_db(frequency, vin, vout, target):
    """-20 log10 |v(VOUT)/v(VIN)| at `target`, linear in log frequency between the two nearest points."""
    frequency = np.asarray(frequency, dtype=float)
    vin = np.asarray(vin, dtype=complex)
    vout = np.asarray(vout, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("psrr: frequencies do not rise from above 0 Hz over at least two points")
    if np.any(np.abs(vin) == 0) or np.any(np.abs(vout) == 0):
        raise MeasureError("psrr: VIN or VOUT has no AC voltage at a point")
    if target < frequency[0] * (1 - 1e-9) or target > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"psrr: {target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    rejection = -20 * np.log10(np.abs(vout) / np.abs(vin))
    return float(np.interp(math.log10(target), np.log10(frequency), rejection))


def psrr_figures(frequency, vin, vout):
    return {name: rejection_db(frequency, vin, vout, target) for name, target in PSRR_POINTS_HZ.items()}


# Load step

def step_edges(time, load, low_a=STEP_LOW_A, high_a=STEP_HIGH_A, what="load step", stimulus="the load",
               unit=("mA", 1e3)):
    """Start and end times of the rising and the falling edge of a stimulus that rests at `low_a`, ramps to
    `high_a`, holds and ramps back, each edge in 1 us. `what`, `stimulus` and `unit` name the bench, the
    stimulus and the unit of its ends in messages."""
    time = np.asarray(time, dtype=float)
    load = np.asarray(load, dtype=float)
    tolerance = 1e-6 * high_a
    low = np.abs(load - low_a) <= tolerance
    high = np.abs(load - high_a) <= tolerance
    named = f"{low_a * unit[1]:g} {unit[0]}", f"{high_a * unit[1]:g} {unit[0]}"

    # name the end that is wrong, so a run cut short reads as one
    if not np.any(high):
        raise MeasureError(f"{what}: {stimulus} does not reach {named[1]}")
    if not low[0]:
        raise MeasureError(f"{what}: {stimulus} starts at {load[0] * unit[1]:.4g} {unit[0]}, not at {named[0]}")
    if not low[-1]:
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e6:.4g} us with {stimulus} at "
                           f"{load[-1] * unit[1]:.4g} {unit[0]}, not back at {named[0]}")

    # require one block at the high end with one edge on each side
    top = np.nonzero(high)[0]
    if not np.all(high[top[0]:top[-1] + 1]):
        raise MeasureError(f"{what}: {stimulus} leaves {named[1]} during the hold")
    rise_start = np.nonzero(low[:top[0]])[0][-1]
    fall_end = top[-1] + np.nonzero(low[top[-1]:])[0][0]
    if not (np.all(low[:rise_start + 1]) and np.all(low[fall_end:])):
        raise MeasureError(f"{what}: {stimulus} steps more than once")

    # Widen the 1 % by a millionth of itself, because rounded time points otherwise refuse an edge of exactly
    # 0.99 us on some grids.
    edges = [(time[rise_start], time[top[0]]), (time[top[-1]], time[fall_end])]
    for start, end in edges:
        if abs(end - start - STEP_EDGE_S) > 0.01 * STEP_EDGE_S * (1 + 1e-6):
            raise MeasureError(f"{what}: an edge at {start * 1e6:.4g} us takes {(end - start) * 1e6:.4g} us, "
                               "not 1 us")
    return edges


def _settled(time, vout, start, end, what="load step"):
    """VOUT at `end`, the end of a hold from `start`, which must have moved by less than 0.1 mV over the last
    half of the hold."""
    late = (time >= (start + end) / 2) & (time <= end)
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{what}: too few points in the hold from {start * 1e6:.4g} us to {end * 1e6:.4g} us")
    drift = float(np.ptp(vout[late]))
    if drift > STEP_SETTLED_V:
        raise MeasureError(f"{what}: VOUT moves by {drift * 1e3:.3g} mV in the second half of the hold ending "
                           f"at {end * 1e6:.4g} us, not settled")
    return float(np.interp(end, time, vout))


def _settle_time(time, vout, start, target):
    """Time from `start` after which VOUT stays within 1 % of `target`, 0 when it never leaves the band."""
    band = STEP_BAND_FRACTION * abs(target)
    after = time >= start
    window_time, window_vout = time[after], vout[after]
    outside = np.nonzero(np.abs(window_vout - target) > band)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index == len(window_time) - 1:
        raise MeasureError(f"load step: VOUT is outside 1 % of {target:.4g} V at the end of the run")
    edge = target + band * np.sign(window_vout[index] - target)
    share = (window_vout[index] - edge) / (window_vout[index] - window_vout[index + 1])
    return float(window_time[index] + share * (window_time[index + 1] - window_time[index]) - start)


def load_step_figures(time, vout, load, low_a=STEP_LOW_A, high_a=STEP_HIGH_A):
    """Excursions and settling of VOUT after each edge of the load step.

    The settled value before an edge is VOUT at the end of the hold before it. undershoot_mv and overshoot_mv
    are the largest excursions below and above that value from the start of the edge to the next edge or the
    end of the run, taken over both edges. settle_us is the longest time from the start of an edge after which
    VOUT stays within 1 % of the settled value that follows it.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("load step: time does not rise over at least ten points")
    _fine(time, "load step", STEP_COARSEST_S)
    (rise_start, rise_end), (fall_start, fall_end) = step_edges(time, load, low_a, high_a)
    if np.ptp(vout) < 1e-6:
        raise MeasureError("load step: VOUT does not move, so it is not the loaded output")

    # take the settled values at the ends of the three holds
    levels = [_settled(time, vout, time[0], rise_start),
              _settled(time, vout, rise_end, fall_start),
              _settled(time, vout, fall_end, time[-1])]

    below, above, settle = [], [], []
    for index, (start, stop) in enumerate([(rise_start, fall_start), (fall_start, time[-1])]):
        window = (time >= start) & (time <= stop)
        below.append(levels[index] - float(np.min(vout[window])))
        above.append(float(np.max(vout[window])) - levels[index])
        settle.append(_settle_time(time[time <= stop], vout[time <= stop], start, levels[index + 1]))

    return {
        "undershoot_mv": max(max(below), 0.0) * 1e3,
        "overshoot_mv": max(max(above), 0.0) * 1e3,
        "settle_us": max(settle) * 1e6,
    }


def line_step_figures(time, vin, vout, low_v=LINE_LOW_V, high_v=LINE_HIGH_V):
    """Peak deviations of VOUT from its value before each edge of a step of VIN.

    The value before an edge is VOUT at the start of that edge, at the end of a hold that must have settled.
    overshoot_mv and undershoot_mv are the largest excursions above and below it from the start of the edge to
    the start of the next edge or the end of the run, taken over both edges, each read sample by sample.
    """
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("line step: time does not rise over at least ten points")
    _fine(time, "line step", STEP_COARSEST_S)
    (rise_start, rise_end), (fall_start, fall_end) = step_edges(time, vin, low_v, high_v, "line step", "VIN",
                                                                ("V", 1.0))
    if np.ptp(vout) < 1e-6:
        raise MeasureError("line step: VOUT does not move, so it is not the regulated output")

    before = [_settled(time, vout, time[0], rise_start, "line step"),
              _settled(time, vout, rise_end, fall_start, "line step")]

    # the last hold must settle too, so that a falling VOUT at the end of the run is not taken for its peak
    _settled(time, vout, fall_end, time[-1], "line step")
    below, above = [], []
    for level, (start, stop) in zip(before, [(rise_start, fall_start), (fall_start, time[-1])]):
        window = (time >= start) & (time <= stop)
        below.append(level - float(np.min(vout[window])))
        above.append(float(np.max(vout[window])) - level)
    return {
        "overshoot_mv": max(max(above), 0.0) * 1e3,
        "undershoot_mv": max(max(below), 0.0) * 1e3,
    }


# Benches

def _dc(folder):
    op = read_table(folder / "dc_op.txt", ["v(vout)", "i(vin)", "i(vref)", "load"])
    ramp = read_table(folder / "dc_ramp.txt", ["v(vin)", "v(vout)"])
    if ramp["_scale"][0] != 0:
        raise MeasureError(f"{folder / 'dc_ramp.txt'}: the ramp does not start at its operating point")

    # take the high line point from the start of the ramp, which is the operating point at 1.98 V
    points = [read_table(folder / f"dc_{name}.txt", ["v(vin)", "v(vout)"]) for name in ("low", "nominal")]
    vin = np.array([point["v(vin)"][0] for point in points] + [ramp["v(vin)"][0]])
    vout = np.array([point["v(vout)"][0] for point in points] + [ramp["v(vout)"][0]])
    if not np.allclose(vin, [LINE_LOW_V, LINE_NOMINAL_V, LINE_HIGH_V], atol=1e-6):
        raise MeasureError(f"{folder}: the line points lie at VIN {vin}, not at 1.62, 1.8 and 1.98 V")
    return {
        "iq_ua": quiescent_ua(op["i(vin)"][0], op["i(vref)"][0], op["load"][0]),
        "vref_ua": reference_ua(op["i(vref)"][0]),
        "vout_v": float(op["v(vout)"][0]),
        "line_reg_mv_per_v": line_regulation_mv_per_v(vin, vout),
        "dropout_mv": dropout_mv(ramp["v(vin)"], ramp["v(vout)"], vout[1]),
    }


def _load_reg(folder):
    ends = [read_table(folder / f"load_reg_{name}.txt", ["load", "v(vout)"]) for name in ("low", "high")]
    load = np.array([end["load"][0] for end in ends])
    vout = np.array([end["v(vout)"][0] for end in ends])
    if not np.allclose(load, [LOAD_LOW_A, LOAD_HIGH_A], rtol=1e-6, atol=0):
        raise MeasureError(f"{folder}: the load points are {load} A, not 0.1 mA and 10 mA")
    return {"load_reg_mv_per_ma": load_regulation_mv_per_ma(load, vout)}


def _loop(folder):
    names = ["v(vout)", "v(vsns)", "i(vprobe)"]
    voltage_run = read_table(folder / "loop_voltage.txt", names)
    current_run = read_table(folder / "loop_current.txt", names)
    frequency = voltage_run["_scale"].real
    if len(frequency) != len(current_run["_scale"]) or np.any(current_run["_scale"].real != frequency):
        raise MeasureError(f"{folder}: the two injections have different frequencies")
    return _loop_print(frequency, tian_gain(voltage_run, current_run))


def _loop_break(folder):
    run = read_table(folder / "loop_break.txt", ["v(vout)", "v(vsns)"])
    return _loop_print(run["_scale"].real, broken_gain(run))


def _loop_print(frequency, gain):
    # print the gain before a named failure, so the log shows how far the loop got
    magnitude = np.abs(gain)
    if len(magnitude) and magnitude[0] > 0:
        print(f"gain_db = {20 * math.log10(magnitude[0]):.6g}", flush=True)
    figures = loop_figures(frequency, gain)
    del figures["gain_db"]
    return figures


def _ring(folder):
    path = folder / "ring.txt"
    run = read_table(path, ["v(vout)", "@iload[current]"])
    time, load = run["_scale"], run["@iload[current]"]
    moved = np.nonzero(load != load[0])[0]
    if len(moved) == 0:
        raise MeasureError(f"{path}: the load current never steps")

    # hold the edge to 1 ns, since a slower one hides the fast modes
    edge = float(time[moved[0] - 1])
    top = np.nonzero(np.abs(load - load[-1]) <= 1e-9 * abs(load[-1]))[0]
    if len(top) == 0 or top[0] < moved[0]:
        raise MeasureError(f"{path}: the load current does not step once to its last value")
    rise = float(time[top[0]]) - edge
    if rise > RING_STEP_S * 1.001:
        raise MeasureError(f"{path}: the load step rises in {rise * 1e9:.3g} ns, slower than 1 ns")
    return ring_figures(time, run["v(vout)"], edge)


def _startup(folder):
    run = read_table(folder / "startup.txt", ["v(vin)", "v(vout)", "i(vbias)"])
    return startup_figures(run["_scale"], run["v(vin)"], run["v(vout)"], run["i(vbias)"])


def _psrr(folder):
    run = read_table(folder / "psrr.txt", ["v(vin)", "v(vout)"])
    return psrr_figures(run["_scale"].real, run["v(vin)"], run["v(vout)"])


def _load_step(folder, step=(STEP_LOW_A, STEP_HIGH_A)):
    run = read_table(folder / "load_step.txt", ["v(vout)", "@iload[current]"])
    return load_step_figures(run["_scale"], run["v(vout)"], run["@iload[current]"], *step)


def _line_step(folder, line=(LINE_LOW_V, LINE_HIGH_V)):
    run = read_table(folder / "line_step.txt", ["v(vin)", "v(vout)"])
    return line_step_figures(run["_scale"], run["v(vin)"], run["v(vout)"], *line)


def _ends(option, text, quantity, unit):
    """The two ends LOW,HIGH of a step given with `option`, positive and rising."""
    try:
        low, high = (float(value) for value in text.split(","))
    except ValueError:
        raise MeasureError(f"{option} {text}: not two {quantity} in {unit}, LOW,HIGH") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"{option} {text}: the {quantity} must be positive and rising")
    return low, high


def _step(text):
    """The ends of a load step, LOW,HIGH in A."""
    return _ends("--step", text, "loads", "A")


def _line(text):
    """The ends of a line step, LOW,HIGH in V."""
    return _ends("--line", text, "voltages", "V")


BENCHES = {"dc": _dc, "load_reg": _load_reg, "loop": _loop, "loop_break": _loop_break, "ring": _ring,
           "startup": _startup, "psrr": _psrr, "load_step": _load_step, "line_step": _line_step}

# Step ends and the bench each belongs to
OPTIONS = {"--step": ("load_step", "step", _step), "--line": ("line_step", "line", _line)}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m icecap.measure {{{','.join(BENCHES)}}} [--step LOW,HIGH] [--line LOW,HIGH] "
              "[RUN_FOLDER]", file=sys.stderr)
        return 2
    bench, words = argv[0], argv[1:]

    # take the step's ends, where a run sets them other than the testbench's
    options = {}
    for option, (owner, keyword, parse) in OPTIONS.items():
        if words.count(option) > 1 or any(word.startswith(f"{option}=") for word in words):
            print(f"measure: give {option} once, with its value after a space", file=sys.stderr)
            return 2
        if option not in words:
            continue
        at = words.index(option)
        if bench != owner or at + 1 >= len(words):
            print(f"measure: {option} LOW,HIGH belongs to {owner} and needs its value", file=sys.stderr)
            return 2
        try:
            options[keyword] = parse(words[at + 1])
        except MeasureError as error:
            print(f"measure {bench}: {error}", file=sys.stderr)
            return 2
        del words[at:at + 2]

    # refuse words left over, since a mistyped option would otherwise be dropped unseen
    if len(words) > 1:
        print(f"measure: one run folder, not {' '.join(words)}", file=sys.stderr)
        return 2
    folder = words[0] if words else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(folder), **options)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
