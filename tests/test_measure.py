from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
F_CARRIER = 1e9
T_START = 0.8e-6
T_STOP = 1.12e-6


def carrier_edges(beta, f_carrier=F_CARRIER, f_modulation=F_REF, t_stop=1.2e-6, offset=0.3):
    # rising edges where 2*pi*f_carrier*t + beta*sin(2*pi*f_modulation*t + offset) = 2*pi*n
    count = int(t_stop * f_carrier)
    ideal = np.arange(1, count + 1) / f_carrier
    edges = ideal.copy()
    for _ in range(30):
        edges = ideal - beta * np.sin(2 * np.pi * f_modulation * edges + offset) / (2 * np.pi * f_carrier)
    return edges


def triangle(period, samples_per_period, periods, low=0.0, high=1.8):
    time = np.arange(samples_per_period * periods + 1) * period / samples_per_period
    position = (time / period) % 1.0
    value = np.where(position < 0.5, low + (high - low) * 2 * position, high - (high - low) * 2 * (position - 0.5))
    return time, value


# WRDATA

def test_read_wrdata_case():
    time, values = measure.read_wrdata(CASES / "wrdata_two_signals.txt")
    assert time.tolist() == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert values.shape == (5, 2)
    assert values[:, 0].tolist() == pytest.approx([0, 0.6, 1.2, 1.8, 1.8])
    assert values[:, 1].tolist() == pytest.approx([1.8, 1.2, 0.6, 0, 0])

    rise = measure.crossings(time, values[:, 0], 0.9, "rise")
    fall = measure.crossings(time, values[:, 1], 0.9, "fall")
    assert rise.tolist() == pytest.approx([1.5e-10], abs=1e-18)
    assert fall.tolist() == pytest.approx([1.5e-10], abs=1e-18)
    assert measure.crossings(time, values[:, 0], 0.9, "fall").size == 0


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(ckv)\n0 0\n1e-10 1\n",
    "0 0 0\n1e-10 1 1e-10\n",
    "0 0 0 1\n1e-10 1 2e-10 1\n",
    "0 0\nnan 1\n",
    "0 0\n1e-10 1\n\n2e-10 1\n",
    "0 0\n0 1\n",
    "0 0\n",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_ragged_case_and_missing_file(tmp_path):
    with pytest.raises(ValueError, match=":2:"):
        measure.read_wrdata(CASES / "wrdata_ragged.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# CROSSINGS

def test_crossings_on_triangle():
    time, value = triangle(1e-9, 7, 4)
    rise = measure.crossings(time, value, 0.45, "rise")
    fall = measure.crossings(time, value, 0.45, "fall")
    assert rise == pytest.approx(np.arange(4) * 1e-9 + 0.125e-9, abs=1e-20)
    assert fall == pytest.approx(np.arange(4) * 1e-9 + 0.875e-9, abs=1e-20)


def test_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.9, 1.8, 1.8])
    assert measure.crossings(time, value, 0.9, "rise").tolist() == [1.0]


@pytest.mark.parametrize("t, v, level, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0], [0.0, float("nan")], 0.5, "rise"),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0], [0.0, 1.0], 0.5, "both"),
    ([0.0, 1.0], [0.0, 1.0], None, "rise"),
    ([], [], 0.5, "rise"),
    (None, [0.0, 1.0], 0.5, "rise"),
])
def test_crossings_reject_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# FREQUENCY ERROR

@pytest.mark.parametrize("error_ppm", [100.0, -250.0])
def test_frequency_error_sign_and_size(error_ppm):
    edges = np.arange(1, 1300) / (F_CARRIER * (1 + error_ppm * 1e-6))
    result = measure.frequency_error_ppm(edges, 0.8013e-6, 1.1207e-6, F_CARRIER)
    assert result.signed_ppm == pytest.approx(error_ppm, abs=0.01)
    assert result.absolute_ppm == pytest.approx(abs(error_ppm), abs=0.01)
    assert result[0] == result.absolute_ppm and result[1] == result.signed_ppm


def test_frequency_error_reads_past_last_edge():
    edges = np.arange(1, 1120) / F_CARRIER
    result = measure.frequency_error_ppm(edges, T_START, 1.1196e-6, F_CARRIER)
    assert result.absolute_ppm == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("edges, t_start, t_stop, f_target", [
    ([1.0e-9, 2.0e-9, 3.0e-9], 1.5e-9, 2.5e-9, F_CARRIER),
    (np.arange(1, 100) * 1e-9, 50e-9, 40e-9, F_CARRIER),
    (np.arange(1, 100) * 1e-9, 50e-9, 200e-9, F_CARRIER),
    (np.arange(1, 100) * 1e-9, 10e-9, 40e-9, 0.0),
    ([1e-9, float("nan"), 3e-9], 0.5e-9, 3e-9, F_CARRIER),
    ([], 0.0, 1e-9, F_CARRIER),
    (None, 0.0, 1e-9, F_CARRIER),
])
def test_frequency_error_rejects_bad_input(edges, t_start, t_stop, f_target):
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(edges, t_start, t_stop, f_target)


# PHASE ERROR

def lock_rows(worst_first):
    times = 1.5e-9 + np.arange(60) / F_REF
    error = np.full(60, 0.01)
    error[10] = 0.3
    inside = np.nonzero((times >= T_START) & (times <= T_STOP))[0]
    first, last = (-0.05, 0.03) if worst_first else (0.03, -0.05)
    error[inside[2]] = first
    error[inside[-2]] = last
    return times, error


@pytest.mark.parametrize("worst_first", [True, False])
def test_phase_error_steps_picks_worst_inside_window(worst_first):
    times, error = lock_rows(worst_first)
    assert measure.phase_error_steps(error, times, 40.0, T_START, T_STOP) == pytest.approx(2.0, abs=1e-9)


def test_phase_error_steps_uses_period_of_each_row():
    times, error = lock_rows(True)
    period = np.full(times.size, 30.0)
    period[np.argmin(error)] = 50.0
    assert measure.phase_error_steps(error, times, period, T_START, T_STOP) == pytest.approx(2.5, abs=1e-9)


def test_phase_error_steps_needs_sixteen_cycles():
    times, error = lock_rows(True)
    assert np.count_nonzero((times >= T_START) & (times <= T_STOP)) == 16
    with pytest.raises(ValueError, match="16"):
        measure.phase_error_steps(error, times, 40.0, T_START, T_STOP - 1 / F_REF)


@pytest.mark.parametrize("error, times, period", [
    ([0.1] * 20, list(range(19)), 40.0),
    ([0.1] * 19 + [float("nan")], list(range(20)), 40.0),
    ([0.1] * 20, list(range(20)), 0.0),
    ([0.1] * 20, list(range(20)), None),
    ([0.1] * 20, list(range(20)), [40.0] * 19),
    ([], [], 40.0),
])
def test_phase_error_steps_rejects_bad_input(error, times, period):
    with pytest.raises(ValueError):
        measure.phase_error_steps(error, times, period, 0.0, 100.0)


# SPUR

def test_spur_known_answer():
    level = measure.spur_dbc(carrier_edges(0.05), T_START, T_STOP, F_REF)
    assert level == pytest.approx(-32.0, abs=0.2)


def test_spur_doubles_with_beta():
    low = measure.spur_dbc(carrier_edges(0.05), T_START, T_STOP, F_REF)
    high = measure.spur_dbc(carrier_edges(0.1), T_START, T_STOP, F_REF)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_of_pure_carrier_is_low():
    assert measure.spur_dbc(carrier_edges(0.0), T_START, T_STOP, F_REF) < -100.0


def test_spur_ignores_other_modulation_frequencies():
    for f_modulation in (2 * F_REF, F_REF / 2):
        edges = carrier_edges(0.05, f_modulation=f_modulation)
        assert measure.spur_dbc(edges, T_START, T_STOP, F_REF) < -60.0


def test_spur_with_fractional_carrier():
    edges = carrier_edges(0.05, f_carrier=0.9871e9)
    assert measure.spur_dbc(edges, T_START, T_STOP, F_REF) == pytest.approx(-32.0, abs=0.2)


def test_spur_needs_sixteen_cycles():
    with pytest.raises(ValueError, match="16"):
        measure.spur_dbc(carrier_edges(0.05), T_START, T_STOP - 1 / F_REF, F_REF)


def test_spur_rejects_missing_edge():
    edges = np.delete(carrier_edges(0.05), 950)
    with pytest.raises(ValueError, match="missing"):
        measure.spur_dbc(edges, T_START, T_STOP, F_REF)


@pytest.mark.parametrize("edges, f_ref", [
    (None, F_REF),
    ([], F_REF),
    (np.arange(1, 1200) * 20e-9, F_REF),
    (np.arange(1, 1200) * 1e-9, float("nan")),
])
def test_spur_rejects_bad_input(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, T_START, T_STOP, f_ref)


# FS CLEARANCE

@pytest.mark.parametrize("worst_first", [True, False])
def test_fs_distance_picks_nearest_edge(worst_first):
    ckv = np.arange(0, 200) * 1e-9
    offsets = [0.8, 0.3, 0.45] if worst_first else [0.45, 0.3, 0.8]
    fs = np.array([20e-9, 40e-9, 60e-9]) + np.array(offsets) * 1e-9
    assert measure.fs_distance_ui(fs, ckv, 10e-9, 100e-9) == pytest.approx(0.2, abs=1e-6)


def test_fs_distance_in_local_period():
    ckv = np.array([0.0, 1.0, 2.0, 4.0, 5.0]) * 1e-9
    fs = np.array([2.5e-9])
    assert measure.fs_distance_ui(fs, ckv, 0.0, 5e-9) == pytest.approx(0.25, abs=1e-9)


def test_fs_distance_ignores_edges_outside_window():
    ckv = np.arange(0, 200) * 1e-9
    fs = np.array([5.01e-9, 50.4e-9])
    assert measure.fs_distance_ui(fs, ckv, 10e-9, 100e-9) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("fs, ckv", [
    ([5e-9], np.arange(0, 200) * 1e-9),
    ([20.5e-9], np.arange(30, 200) * 1e-9),
    ([20.5e-9], [float("nan")] * 3),
    (None, np.arange(0, 200) * 1e-9),
    ([20.5e-9], []),
])
def test_fs_distance_rejects_bad_input(fs, ckv):
    with pytest.raises(ValueError):
        measure.fs_distance_ui(fs, ckv, 10e-9, 100e-9)


# CPU TIME

def test_cpu_seconds_per_ns():
    assert measure.cpu_seconds_per_ns(600.0, 1.12e-6) == pytest.approx(600.0 / 1120.0)


@pytest.mark.parametrize("cpu, simulated", [(0.0, 1e-6), (600.0, 0.0), (-1.0, 1e-6), (None, 1e-6), (600.0, float("nan"))])
def test_cpu_seconds_per_ns_rejects_bad_input(cpu, simulated):
    with pytest.raises(ValueError):
        measure.cpu_seconds_per_ns(cpu, simulated)


# LOOP LOG

def test_parse_loop_log_case():
    log = measure.parse_loop_log(CASES / "loop_log.txt")
    assert log.time_ps.tolist() == [21500, 41500, 61500, 81500]
    assert log.phase_error_ui.tolist() == pytest.approx([0.4, 0.38, 0.148, -0.087])
    assert log.count.tolist() == [20, 8, 28, 16]
    assert log.code[2] == pytest.approx(133.5)
    assert log.period_stages[3] == pytest.approx(36.5)
    assert log.eps[1] == pytest.approx(0.12)
    assert log.time_s[0] == pytest.approx(21.5e-9)


def test_parse_loop_log_garbled_case_names_line():
    with pytest.raises(ValueError, match=":4:"):
        measure.parse_loop_log(CASES / "loop_log_garbled.txt")


@pytest.mark.parametrize("text, line", [
    ("# header only\n", None),
    ("", None),
    ("100 0.1 0.2 3 128 36\n200 0.1 0.2 3 128\n", 2),
    ("100 0.1 0.2 3 128 36\n200 nan 0.2 3 128 36\n", 2),
    ("100 0.1 0.2 3 128 36\n100 0.1 0.2 3 128 36\n", 2),
    ("100 0.1 0.2 3 128 0\n", 1),
])
def test_parse_loop_log_rejects_garbled(tmp_path, text, line):
    path = tmp_path / "loop_log.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=f":{line}:" if line else None):
        measure.parse_loop_log(path)


def test_parse_loop_log_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.parse_loop_log(tmp_path / "loop_log.txt")


def test_phase_error_steps_from_log_rows():
    log = measure.parse_loop_log(CASES / "loop_log.txt")
    with pytest.raises(ValueError, match="16"):
        measure.phase_error_steps(log.phase_error_ui, log.time_s, log.period_stages, 0.0, 1e-6)


def test_log_phase_error_steps(tmp_path):
    times, error = lock_rows(False)
    path = tmp_path / "loop_log.txt"
    lines = [f"{time * 1e12:.0f} {value:.4f} 0.5 7 130.25 40" for time, value in zip(times, error)]
    path.write_text("# time_ps phase_error_ui eps count code period_stages\n" + "\n".join(lines) + "\n")
    log = measure.parse_loop_log(path)
    assert measure.log_phase_error_steps(log, T_START, T_STOP) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.log_phase_error_steps(None, T_START, T_STOP)


# MODEL AGREEMENT

def test_read_model_log_case():
    errors = measure.read_model_log(CASES / "model_step_log.txt")
    assert list(errors) == pytest.approx([0.400391, 0.400391, 0.200195, -0.040039])


def test_read_model_log_rejects_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match=":4: 7 fields"):
        measure.read_model_log(CASES / "model_step_log_garbled.txt")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_model_log(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("# time_s error_ui\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_model_log(empty)
    words = tmp_path / "words.log"
    words.write_text("1e-7 x 0.1 100 1e9 0.5 3 25\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.read_model_log(words)


def test_model_error_known_answer():
    transistor = np.array([0.4, 0.3, 0.0, 0.0])
    assert measure.model_error_pct(transistor * 1.1, transistor) == pytest.approx(10.0)
    # rms of the transistor response is 0.25, and a difference of 0.1 in one cycle of four is 0.05 rms
    shifted = transistor + np.array([0.0, 0.0, -0.1, 0.0])
    assert measure.model_error_pct(shifted, transistor) == pytest.approx(20.0)


def test_model_error_is_over_the_transistor_response():
    transistor = np.array([0.4, 0.2, 0.0, -0.2])
    model = np.array([0.2, 0.1, 0.0, -0.1])
    assert measure.model_error_pct(model, transistor) == pytest.approx(50.0)
    assert measure.model_error_pct(transistor, model) == pytest.approx(100.0)


def test_model_error_uses_the_transistor_cycles_only():
    transistor = [0.4, 0.2, 0.1]
    model = [0.4, 0.2, 0.1, 5.0, 5.0]
    assert measure.model_error_pct(model, transistor) == pytest.approx(0.0)


@pytest.mark.parametrize("model, transistor", [
    ([0.4, 0.2], [0.4, 0.2, 0.1]),        # model shorter than the transistor run
    ([0.4, float("nan"), 0.1], [0.4, 0.2, 0.1]),
    ([0.4, 0.2, 0.1], [0.0, 0.0, 0.0]),   # no step
    ([0.4], [0.4]),
    (None, [0.4, 0.2]),
    ([[0.4, 0.2]], [0.4, 0.2]),
])
def test_model_error_rejects_bad_input(model, transistor):
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(model, transistor)


# TRUE PHASE ERROR

def _step_log(fs, logic):
    size = len(logic)
    return measure.LoopLog(np.asarray(fs[1:size + 1]) * 1e12, np.asarray(logic, float), 0.5 - np.asarray(logic),
                           np.zeros(size), np.full(size, 128.0), np.full(size, 16.6))


def test_true_phase_error_known_answer():
    ckv = np.arange(0, 120) * 1e-9
    # samples at 0.10, 0.30 and 0.45 UI after a ckv edge, logged one fs edge later
    fs = [20.10e-9, 40.30e-9, 60.45e-9, 80.45e-9]
    log = _step_log(fs, [0.375, 0.188, 0.062])
    errors = measure.true_phase_error_ui(log, ckv, fs)
    # 0.4, 0.2 and 0.05 UI, moved by the logic's first error less the first true error
    assert errors == pytest.approx([0.375, 0.175, 0.025])


def test_true_phase_error_stays_beside_the_logic_across_the_wrap():
    ckv = np.arange(0, 120) * 1e-9
    fs = [20.10e-9, 40.98e-9, 60.50e-9]
    log = _step_log(fs, [0.4, -0.45])
    errors = measure.true_phase_error_ui(log, ckv, fs)
    assert errors == pytest.approx([0.4, -0.48])


def test_true_phase_error_rejects_bad_input():
    ckv = np.arange(0, 120) * 1e-9
    fs = [20.10e-9, 40.30e-9, 60.45e-9]
    with pytest.raises(measure.MeasureError):
        measure.true_phase_error_ui(None, ckv, fs)
    # a logged cycle with no fs edge of its own
    with pytest.raises(measure.MeasureError, match="no fs edge"):
        measure.true_phase_error_ui(_step_log([20.10e-9, 40.31e-9, 60.45e-9], [0.4, 0.2]), ckv, fs)
    # the first fs edge is not a sample of any logged cycle
    with pytest.raises(measure.MeasureError, match="no fs edge"):
        measure.true_phase_error_ui(_step_log([0.0] + fs, [0.4]), ckv, fs)
    with pytest.raises(measure.MeasureError):
        measure.true_phase_error_ui(_step_log(fs, [0.4, 0.2]), ckv[::-1], fs)


def test_true_phase_error_at_the_undithered_instants():
    ckv = np.arange(0, 120) * 1e-9
    # the phase sits 0.10 UI after a ckv edge at every nominal instant, and each fs edge is dithered late
    dither = [0.0, 0.06e-9, 0.02e-9, 0.09e-9, 0.0]
    nominal = np.array([20.10e-9, 40.10e-9, 60.10e-9, 80.10e-9, 100.10e-9])
    fs = nominal + dither
    log = _step_log(fs, [0.4, 0.4, 0.4, 0.4])
    assert measure.true_phase_error_ui(log, ckv, fs, nominal) == pytest.approx([0.4] * 4)
    # read at the dithered edges, the phase carries each edge's dither
    assert measure.true_phase_error_ui(log, ckv, fs) == pytest.approx([0.4, 0.34, 0.38, 0.31])
    with pytest.raises(measure.MeasureError):
        measure.true_phase_error_ui(log, ckv, fs, nominal[:4])
    with pytest.raises(measure.MeasureError, match="sample times"):
        measure.true_phase_error_ui(log, ckv, fs, np.append(nominal, 120.1e-9))


def test_reference_grid_known_answer():
    period = 20e-9
    dither = np.array([0.0, 30e-12, -10e-12, 50e-12, -20e-12, 10e-12, -60e-12])
    wake = 1.5e-9
    train = 7.3e-9 + np.arange(dither.size) * period + dither
    grid = measure.reference_grid(np.concatenate([[wake], train]), period, 1)
    assert grid[0] == wake
    # the grid's offset is the mean delay, so the dither comes out less its mean
    assert grid[1:] - train == pytest.approx(-(dither - dither.mean()), abs=1e-15)
    assert np.diff(grid[1:]) == pytest.approx([period] * (dither.size - 1), rel=1e-12)


def test_reference_grid_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.reference_grid([1e-9, 21e-9], 20e-9, 1)
    with pytest.raises(measure.MeasureError):
        measure.reference_grid([1e-9, 21e-9, 19e-9], 20e-9, 0)
    with pytest.raises(measure.MeasureError, match="reference period"):
        measure.reference_grid([1e-9, 21e-9, 41e-9, 70e-9], 20e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.reference_grid([1e-9, 21e-9, 41e-9], -20e-9, 0)


def test_read_model_log_true_column():
    errors = measure.read_model_log(CASES / "model_step_log.txt", "true_error_ui")
    assert errors[2] == pytest.approx(0.185687)
    with pytest.raises(measure.MeasureError, match="no field"):
        measure.read_model_log(CASES / "model_step_log.txt", "phase")


# PROFILE AVERAGE

def test_profile_average_known_answer():
    period, periods = 512, 16
    cycle = np.arange(period)
    shape = 0.004 * np.sin(2 * np.pi * cycle / period) + 0.001
    rng = np.random.default_rng(7)
    settle = np.full(2 * period, 0.3)
    measured = np.tile(shape, periods) + rng.normal(0.0, 0.002, periods * period)
    average = measure.profile_average(np.concatenate([settle, measured]), period, 2, periods)
    assert average.shape == (period,)
    assert abs(average.mean()) < 1e-12
    assert np.max(np.abs(average - (shape - shape.mean()))) < 0.002
    assert 0.0035 < np.max(average) < 0.0055          # a factor of 2 either way fails
    assert np.argmax(average) < period // 2           # the sign of the profile is kept


def test_profile_average_needs_every_period():
    with pytest.raises(measure.MeasureError):
        measure.profile_average(np.zeros(17 * 512), 512, 2, 16)
    with pytest.raises(measure.MeasureError):
        measure.profile_average(["a"] * (18 * 512), 512, 2, 16)
    with pytest.raises(measure.MeasureError):
        measure.profile_average(None, 512, 2, 16)


# TDC SAMPLES

def test_sampled_delays_pairs_each_fs_edge_with_its_reference():
    fref = np.array([1e-9, 21e-9, 41e-9])
    fs = np.array([3.5e-9, 23.6e-9, 43.2e-9])
    assert measure.sampled_delays(fs, fref, [2, 0]) == pytest.approx([2.2e-9, 2.5e-9])


@pytest.mark.parametrize("fs, fref, edges", [
    ([3.5e-9, 23.6e-9], [1e-9, 21e-9], [2]),       # no such fs edge
    ([3.5e-9, 23.6e-9], [5e-9, 21e-9], [0]),       # no reference edge before it
    ([3.5e-9, 33.6e-9], [1e-9, 21e-9], [1]),       # reference edge too far back
    ([3.5e-9, 2.6e-9], [1e-9, 21e-9], [0]),        # fs edges out of order
])
def test_sampled_delays_rejects_bad_input(fs, fref, edges):
    with pytest.raises(measure.MeasureError):
        measure.sampled_delays(fs, fref, edges)


def test_chain_levels_known_answer():
    rise, fall = [1.0, 3.0], [2.0, 4.0]
    assert list(measure.chain_levels(rise, fall, [1.5, 2.5, 3.2, 4.5])) == [1, 0, 1, 0]


def test_chain_levels_rejects_a_sample_before_the_first_edge():
    with pytest.raises(measure.MeasureError):
        measure.chain_levels([1.0], [2.0], [0.5])


def test_newest_rise_reads_the_first_high_to_low_step():
    # samples 0 to 4 high: a rise between samples 4 and 5, 5.5 stages old, and an older one at 12.5
    bits = [1] * 5 + [0] * 6 + [1] * 2 + [0] * 35
    assert measure.newest_rise_stage(bits) == 5.5
    assert measure.newest_rise_stage([0] * 3 + [1] * 4 + [0] * 41) == 7.5
    assert measure.newest_rise_stage([0] * 48) is None


@pytest.mark.parametrize("bits", [[1], [[1, 0], [0, 1]], [1, 2, 0]])
def test_newest_rise_rejects_garbled_samples(bits):
    with pytest.raises(measure.MeasureError):
        measure.newest_rise_stage(bits)


def test_sample_bits_puts_bit_zero_first():
    bits = measure.sample_bits(0b1011)
    assert list(bits[:5]) == [1, 1, 0, 1, 0] and bits.size == 48
    for bad in (-1, 1 << 48, "0xff", 1.5):
        with pytest.raises(measure.MeasureError):
            measure.sample_bits(bad)


# WANDER IN LOCK

def test_lock_wander_known_answer():
    # a square wave of 0.01 UI about 0.2 UI, steps of 0.05 UI: rms and peak 0.2 steps, no drift
    wander = measure.lock_wander([0.21, 0.19, 0.21, 0.19, 0.21, 0.19, 0.21, 0.19, 0.20, 0.20], 20.0, 0.05)
    assert wander.rms_steps == pytest.approx(0.2 * np.sqrt(0.8), rel=1e-9)
    assert wander.peak_steps == pytest.approx(0.2, rel=1e-9)
    assert wander.drift_ppm == pytest.approx(-0.01 / (20 * 9) * 1e6, rel=1e-9)


def test_lock_wander_drift_sign_follows_the_error():
    rising = measure.lock_wander(np.linspace(0, 0.032, 17), 20.0, 0.06)
    assert rising.drift_ppm == pytest.approx(100.0, rel=1e-9)
    assert measure.lock_wander(np.linspace(0.032, 0, 17), 20.0, 0.06).drift_ppm == pytest.approx(-100.0, rel=1e-9)


@pytest.mark.parametrize("error, fcw, step", [([0.1], 20.0, 0.05), ([0.1, float("nan")], 20.0, 0.05),
                                              ([0.1, 0.2], 0.0, 0.05), ([0.1, 0.2], 20.0, -0.05)])
def test_lock_wander_rejects_bad_input(error, fcw, step):
    with pytest.raises(measure.MeasureError):
        measure.lock_wander(error, fcw, step)


def test_nearest_edges_picks_the_closer_side():
    edges = [1.0, 2.0, 3.0]
    assert list(measure.nearest_edges([1.9, 2.15, 0.95, 3.04], edges, 0.2)) == [2.0, 2.0, 1.0, 3.0]
    assert list(measure.nearest_edges([2.6, 2.4], edges, 0.5)) == [3.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.nearest_edges([2.5], edges, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.nearest_edges([2.0], [3.0, 1.0], 0.2)
