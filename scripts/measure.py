import math
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_WINDOW_CYCLES = 16
LOG_FIELDS = ("time_ps", "phase_error_ui", "eps", "count", "code", "period_stages")
SPUR_FLOOR_RAD = 1e-15  # keeps a noiseless carrier finite

FrequencyError = namedtuple("FrequencyError", ["absolute_ppm", "signed_ppm"])  # signed > 0: DCO fast


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _as_vector(values, name, min_length=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} holds {array.size} values, needs at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _as_number(value, name, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and number <= 0.0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _check_increasing(times, name):
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError(f"{name} must be strictly increasing")


def _check_window(t_start, t_stop):
    t_start = _as_number(t_start, "t_start")
    t_stop = _as_number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"empty window: t_start {t_start} is not before t_stop {t_stop}")
    return t_start, t_stop


def _window_cycles(t_start, t_stop, f_ref):
    # a window of exactly 16 cycles must not lose one to rounding
    cycles = int(math.floor((t_stop - t_start) * f_ref + 1e-6))
    if cycles < MIN_WINDOW_CYCLES:
        raise MeasureError(f"window holds {cycles} reference cycles, needs at least {MIN_WINDOW_CYCLES}")
    return cycles


# NGSPICE WRDATA

def read_wrdata(path):
    if path is None:
        raise MeasureError("wrdata path is missing")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            rows.append(None)
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a numeric row: {line.strip()!r}") from None
        if rows[-1] and not all(math.isfinite(value) for value in rows[-1]):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

    # blank lines are allowed only at the end
    while rows and rows[-1] is None:
        rows.pop()
    if not rows:
        raise MeasureError(f"{path}: no data")
    if None in rows:
        raise MeasureError(f"{path}:{rows.index(None) + 1}: blank line inside the data")

    width = len(rows[0])
    if width < 2 or width % 2:
        raise MeasureError(f"{path}:1: expected time value pairs, got {width} columns")
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
    table = np.array(rows)

    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    if time.size < 2:
        raise MeasureError(f"{path}: only one time point")
    _check_increasing(time, f"{path}: time")
    return time, table[:, 1::2]


# THRESHOLD CROSSINGS

def crossings(t, v, level, edge="rise"):
    t = _as_vector(t, "t", 2)
    v = _as_vector(v, "v", 2)
    level = _as_number(level, "level")
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length ({t.size} and {v.size})")
    _check_increasing(t, "t")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# EDGE PHASE

def _edge_phase(edges, time):
    # Extrapolate at most one period past the first or last edge, so a run that
    # stops just after t_stop still reads its window.
    last = edges.size - 1
    if time < edges[0]:
        period = edges[1] - edges[0]
        if edges[0] - time > period:
            raise MeasureError(f"no edge within a period before {time}")
        return (time - edges[0]) / period
    if time > edges[last]:
        period = edges[last] - edges[last - 1]
        if time - edges[last] > period:
            raise MeasureError(f"no edge within a period after {time}")
        return last + (time - edges[last]) / period
    index = min(int(np.searchsorted(edges, time, side="right")) - 1, last - 1)
    return index + (time - edges[index]) / (edges[index + 1] - edges[index])


def frequency_error_ppm(ckv_rise_times, t_start, t_stop, f_target):
    edges = _as_vector(ckv_rise_times, "ckv_rise_times", 2)
    _check_increasing(edges, "ckv_rise_times")
    t_start, t_stop = _check_window(t_start, t_stop)
    f_target = _as_number(f_target, "f_target", positive=True)

    inside = np.count_nonzero((edges >= t_start) & (edges <= t_stop))
    if inside < 2:
        raise MeasureError(f"window holds {inside} ckv edges, needs at least 2")

    cycles = _edge_phase(edges, t_stop) - _edge_phase(edges, t_start)
    signed = (cycles / (t_stop - t_start) / f_target - 1.0) * 1e6
    return FrequencyError(abs(float(signed)), float(signed))


# LOOP LOG

@dataclass
class LoopLog:
    time_ps: np.ndarray
    phase_error_ui: np.ndarray
    eps: np.ndarray
    count: np.ndarray
    code: np.ndarray
    period_stages: np.ndarray

    @property
    def time_s(self):
        return self.time_ps * 1e-12


def parse_loop_log(path):
    if path is None:
        raise MeasureError("loop log path is missing")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    previous_time = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(LOG_FIELDS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(LOG_FIELDS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        if previous_time is not None and row[0] <= previous_time:
            raise MeasureError(f"{path}:{number}: time does not increase")
        if row[5] <= 0.0:
            raise MeasureError(f"{path}:{number}: period_stages must be positive")
        previous_time = row[0]
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    return LoopLog(*(table[:, column] for column in range(len(LOG_FIELDS))))


# LOCK PHASE ERROR

def phase_error_steps(phase_error_ui, times, period_stages, t_start, t_stop):
    error = _as_vector(phase_error_ui, "phase_error_ui")
    times = _as_vector(times, "times")
    if times.size != error.size:
        raise MeasureError(f"times and phase_error_ui differ in length ({times.size} and {error.size})")
    _check_increasing(times, "times")
    t_start, t_stop = _check_window(t_start, t_stop)

    if np.ndim(period_stages) == 0:
        period = np.full(error.size, _as_number(period_stages, "period_stages", positive=True))
    else:
        period = _as_vector(period_stages, "period_stages")
        if period.size != error.size:
            raise MeasureError("period_stages and phase_error_ui differ in length")
        if np.any(period <= 0.0):
            raise MeasureError("period_stages must be positive")

    inside = (times >= t_start) & (times <= t_stop)
    cycles = int(np.count_nonzero(inside))
    if cycles < MIN_WINDOW_CYCLES:
        raise MeasureError(f"window holds {cycles} reference cycles, needs at least {MIN_WINDOW_CYCLES}")
    return float(np.max(np.abs(error[inside]) * period[inside]))


def log_phase_error_steps(log, t_start, t_stop):
    if not isinstance(log, LoopLog):
        raise MeasureError(f"expected a parsed loop log, got {type(log).__name__}")
    return phase_error_steps(log.phase_error_ui, log.time_s, log.period_stages, t_start, t_stop)


# REFERENCE SPUR

def spur_dbc(ckv_rise_times, t_start, t_stop, f_ref):
    edges = _as_vector(ckv_rise_times, "ckv_rise_times", 2)
    _check_increasing(edges, "ckv_rise_times")
    t_start, t_stop = _check_window(t_start, t_stop)
    f_ref = _as_number(f_ref, "f_ref", positive=True)

    # whole reference cycles only, so f_ref falls on an exact bin
    cycles = _window_cycles(t_start, t_stop, f_ref)
    t_end = t_start + cycles / f_ref
    window = edges[(edges >= t_start) & (edges < t_end)]
    if window.size < 4 * cycles:
        raise MeasureError(f"{window.size} ckv edges in {cycles} reference cycles, too few to resolve f_ref")
    intervals = np.diff(window)
    if np.max(intervals) > 1.5 * np.median(intervals):
        raise MeasureError("ckv edge missing inside the window")

    # time-interval error against a straight line
    index = np.arange(window.size)
    slope, offset = np.polyfit(index, window, 1)
    tie = window - (offset + slope * index)
    phase = -2.0 * np.pi * tie / slope

    component = 2.0 * np.mean(phase * np.exp(-2j * np.pi * f_ref * (window - t_start)))
    beta = abs(component)
    return 20.0 * math.log10(max(float(beta) / 2.0, SPUR_FLOOR_RAD))


# SAMPLING CLEARANCE

def fs_distance_ui(fs_rise_times, ckv_rise_times, t_start, t_stop):
    fs = _as_vector(fs_rise_times, "fs_rise_times")
    ckv = _as_vector(ckv_rise_times, "ckv_rise_times", 2)
    _check_increasing(ckv, "ckv_rise_times")
    t_start, t_stop = _check_window(t_start, t_stop)

    fs = fs[(fs >= t_start) & (fs <= t_stop)]
    if fs.size == 0:
        raise MeasureError("no fs edge inside the window")
    after = np.searchsorted(ckv, fs, side="left")
    if np.any(after == 0) or np.any(after == ckv.size):
        raise MeasureError("an fs edge in the window is not enclosed by ckv edges")
    next_edge = ckv[after]
    previous_edge = ckv[after - 1]
    distance = np.minimum(fs - previous_edge, next_edge - fs) / (next_edge - previous_edge)
    return float(np.min(distance))


# CPU TIME

def cpu_seconds_per_ns(cpu_seconds, simulated_seconds):
    cpu = _as_number(cpu_seconds, "cpu_seconds", positive=True)
    simulated = _as_number(simulated_seconds, "simulated_seconds", positive=True)
    return cpu / (simulated * 1e9)


# MODEL AGREEMENT

MODEL_LOG_FIELDS = ("time_s", "error_ui", "true_error_ui", "code", "frequency_hz", "eps", "count", "period_stages")
MODEL_LOG_COLUMNS = len(MODEL_LOG_FIELDS)


def read_model_log(path, field="error_ui"):
    """One column of a model run's log, every loop cycle: by default the logic's phase error in UI."""
    if field not in MODEL_LOG_FIELDS:
        raise MeasureError(f"a model log has no field {field!r}")
    if path is None:
        raise MeasureError("model log path is missing")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    errors = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != MODEL_LOG_COLUMNS:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {MODEL_LOG_COLUMNS}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        errors.append(row[MODEL_LOG_FIELDS.index(field)])
    if not errors:
        raise MeasureError(f"{path}: no data rows")
    return np.array(errors)


def model_error_pct(model_ui, transistor_ui):
    """rms difference of the two phase-error responses over the rms transistor response, cycle by cycle from the step."""
    transistor = _as_vector(transistor_ui, "transistor_ui", 2)
    model = _as_vector(model_ui, "model_ui", transistor.size)
    model = model[:transistor.size]
    reference = math.sqrt(float(np.mean(transistor ** 2)))
    if reference == 0.0:
        raise MeasureError("the transistor response is zero, so there is no step to compare")
    return 100.0 * math.sqrt(float(np.mean((model - transistor) ** 2))) / reference


def true_phase_error_ui(log, ckv_rise_times, fs_rise_times, sample_times=None):
    """Phase error of every logged loop cycle from the waveforms, aligned to the logic's first error.

    A cycle logged at an fs edge holds the sample of the fs edge before it. The error is 0.5 UI less the
    time from the last ckv rising edge to that fs edge, as a share of its ckv period, and the whole
    sequence is moved so that its first value is the logic's, as the model aligns its own true error.
    With sample_times, one for each fs edge, the phase is read at those instants in place of the fs
    edges, which is how the sampling dither is taken out.
    """
    if not isinstance(log, LoopLog):
        raise MeasureError(f"expected a parsed loop log, got {type(log).__name__}")
    ckv = _as_vector(ckv_rise_times, "ckv_rise_times", 2)
    _check_increasing(ckv, "ckv_rise_times")
    fs = _as_vector(fs_rise_times, "fs_rise_times", 2)
    instants = fs if sample_times is None else _as_vector(sample_times, "sample_times", fs.size)
    if instants.size != fs.size:
        raise MeasureError(f"{instants.size} sample times for {fs.size} fs edges")
    errors = []
    for logged in log.time_s:
        index = int(np.argmin(np.abs(fs - logged)))
        if abs(fs[index] - logged) > 1e-12 or index == 0:
            raise MeasureError(f"no fs edge before the cycle logged at {logged:.6g} s")
        sample = instants[index - 1]
        after = np.searchsorted(ckv, sample)
        if after == 0 or after == ckv.size:
            raise MeasureError(f"the fs edge at {sample:.6g} s has no ckv edge on both sides")
        fraction = (sample - ckv[after - 1]) / (ckv[after] - ckv[after - 1])
        errors.append(0.5 - fraction)
    errors = np.array(errors)
    shift = log.phase_error_ui[0] - errors[0]
    return np.mod(errors + shift - log.phase_error_ui + 0.5, 1.0) - 0.5 + log.phase_error_ui


def reference_grid(fs_rise_times, period, first):
    """The fs edges from index first on, moved onto an exact grid of the reference period.

    The dither moves each fs edge by its own code, and the reference edges that start them are exact, so the
    undithered instants are a grid whose offset is the edges' mean. The offset is the mean dither delay, which
    only shifts every phase alike. Edges before first (the wake pulse) are kept as they are.
    """
    fs = _as_vector(fs_rise_times, "fs_rise_times", 1)
    _check_increasing(fs, "fs_rise_times")
    period = _as_number(period, "period", positive=True)
    first = int(_as_number(first, "first"))
    if first < 0 or fs.size - first < 2:
        raise MeasureError(f"{fs.size} fs edges leave fewer than two on the grid from edge {first}")
    steps = np.arange(fs.size - first)
    offset = np.mean(fs[first:] - steps * period)
    grid = fs.copy()
    grid[first:] = offset + steps * period
    if np.max(np.abs(grid[first:] - fs[first:])) > 0.25 * period:
        raise MeasureError("the fs edges do not follow the reference period")
    return grid


def profile_average(values, period, skip_periods, periods):
    """Mean over whole profile periods after skip_periods, with its own mean removed; one value per cycle of a period."""
    period = int(_as_number(period, "period", positive=True))
    skip_periods = int(_as_number(skip_periods, "skip_periods"))
    periods = int(_as_number(periods, "periods", positive=True))
    values = _as_vector(values, "values", (skip_periods + periods) * period)
    if skip_periods < 0:
        raise MeasureError(f"skip_periods must not be negative, got {skip_periods}")
    start = skip_periods * period
    stacked = values[start:start + periods * period].reshape(periods, period)
    averaged = stacked.mean(axis=0)
    return averaged - averaged.mean()


# TDC SAMPLES

def sampled_delays(fs_rise_times, fref_rise_times, sampled_edges):
    """Delay of a clock edge (fs or a sampler clock) after its reference edge (s), for each index in sampled_edges.

    Each clock edge is paired with the last reference edge before it, which must lie within 10 ns.
    """
    fs = _as_vector(fs_rise_times, "fs_rise_times", 1)
    fref = _as_vector(fref_rise_times, "fref_rise_times", 1)
    _check_increasing(fs, "fs_rise_times")
    _check_increasing(fref, "fref_rise_times")
    delays = []
    for index in sampled_edges:
        if not 0 <= index < fs.size:
            raise MeasureError(f"fs edge {index} is outside the run's {fs.size} edges")
        before = np.searchsorted(fref, fs[index]) - 1
        if before < 0 or fs[index] - fref[before] > 10e-9:
            raise MeasureError(f"fs edge {index} at {fs[index]:.6g} s has no reference edge within 10 ns before it")
        delays.append(fs[index] - fref[before])
    return np.array(delays)


def chain_levels(rise_times, fall_times, sample_times):
    """Level of a clock, 1 or 0, at each sample time, from its rising and falling edges."""
    rise = _as_vector(rise_times, "rise_times", 1)
    fall = _as_vector(fall_times, "fall_times", 1)
    _check_increasing(rise, "rise_times")
    _check_increasing(fall, "fall_times")
    times = np.asarray(sample_times, dtype=float)
    last_rise = np.searchsorted(rise, times, side="right") - 1
    last_fall = np.searchsorted(fall, times, side="right") - 1
    if np.any((last_rise < 0) & (last_fall < 0)):
        raise MeasureError("a sample lies before the clock's first edge")
    rise_at = np.where(last_rise >= 0, rise[np.maximum(last_rise, 0)], -np.inf)
    fall_at = np.where(last_fall >= 0, fall[np.maximum(last_fall, 0)], -np.inf)
    return (rise_at > fall_at).astype(int)


def newest_rise_stage(levels):
    """Age in stages of the newest rising edge in a chain's samples (bit i holds stage i + 1), or None.

    A rising edge between samples i and i + 1 reads i + 1.5 stages old, as the logic takes it.
    """
    bits = np.asarray(levels)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("samples must be a row of 0 and 1")
    rises = np.nonzero((bits[:-1] == 1) & (bits[1:] == 0))[0]
    return float(rises[0] + 1.5) if rises.size else None


def sample_bits(word, stages=48):
    """Samples of a chain from the logic's word, bit i first."""
    if not isinstance(word, (int, np.integer)) or word < 0 or word >> stages:
        raise MeasureError(f"{word!r} is not a word of {stages} samples")
    return np.array([(int(word) >> i) & 1 for i in range(stages)])


# WANDER IN LOCK

Wander = namedtuple("Wander", ["rms_steps", "peak_steps", "drift_ppm"])


def lock_wander(error_ui, fcw, step_ui):
    """rms and peak of a phase error about its mean, in TDC steps, and its drift over the run in ppm.

    A phase error that rises by fcw * n * 1e-6 UI over n reference cycles is a DCO 1 ppm slow.
    """
    error = _as_vector(error_ui, "error_ui", 2)
    fcw = _as_number(fcw, "fcw", positive=True)
    step_ui = _as_number(step_ui, "step_ui", positive=True)
    centred = error - np.mean(error)
    return Wander(float(np.sqrt(np.mean(centred ** 2)) / step_ui), float(np.max(np.abs(centred)) / step_ui),
                  float((error[-1] - error[0]) / (fcw * (error.size - 1)) * 1e6))


def nearest_edges(times, edges, limit):
    """For each time, the edge nearest it, which must lie within limit (s)."""
    times = _as_vector(times, "times", 1)
    edges = _as_vector(edges, "edges", 1)
    _check_increasing(edges, "edges")
    limit = _as_number(limit, "limit", positive=True)
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(times - before) <= np.abs(after - times), before, after)
    far = np.abs(nearest - times) > limit
    if np.any(far):
        raise MeasureError(f"no edge within {limit:.3g} s of {times[far][0]:.6g} s")
    return nearest
