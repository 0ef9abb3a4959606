import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_calc
import measure
import model_bench
import model_loop


# BAND TABLE AND SEARCH

def test_band_table_interpolates_and_keeps_measured_bands():
    measured = {0: 600e6, 16: 1000e6, 31: 1400e6}
    table = model_bench.band_table(measured)
    assert table[0] == pytest.approx(600e6) and table[16] == pytest.approx(1000e6)
    assert table[31] == pytest.approx(1400e6)
    assert table[8] == pytest.approx(math.sqrt(600e6 * 1000e6), rel=1e-9)
    assert np.all(np.diff(table) > 0)


def test_band_table_rejects_missing_ends_and_disorder():
    with pytest.raises(model_bench.BenchError):
        model_bench.band_table({0: 600e6, 16: 1000e6})
    with pytest.raises(model_bench.BenchError):
        model_bench.band_table({0: 600e6, 16: 1000e6, 20: 990e6, 31: 1400e6})


def test_search_band_takes_the_nearer_of_the_pair():
    table = 900e6 + 25e6 * np.arange(32)
    # target lowered by 0.25 % is 997.5 MHz, between bands 3 (975) and 4 (1000), nearer 4
    assert model_bench.search_band(table, 1000e6) == 4
    # 1.01 GHz lowered is 1007.5 MHz, nearer band 4 than band 5 (1025)
    assert model_bench.search_band(table, 1010e6) == 4
    assert model_bench.search_band(table, 1020e6) == 5


# FINE CURVE

def test_fine_curve_known_answer():
    slope, bow = 2.4e-4, 1.0e-7
    f_128 = 1e9
    curve = lambda code: f_128 * (1 - slope * (code - 128) + bow * (code - 128) ** 2)
    fitted = model_bench.fine_curve(curve(0), f_128, curve(256))
    assert fitted == pytest.approx((slope, bow), rel=1e-9)
    code = model_bench.code_for(curve(97.25), f_128, slope, bow)
    assert code == pytest.approx(97.25, abs=1e-6)
    assert model_bench.local_lsb(f_128, slope, bow, 128) == pytest.approx(240e3)
    assert model_bench.local_lsb(f_128, slope, bow, 0) == pytest.approx(1e9 * (2.4e-4 + 2 * 128e-7))


def test_fine_curve_rejects_a_rising_bank():
    with pytest.raises(model_bench.BenchError):
        model_bench.fine_curve(0.97e9, 1.0e9, 1.03e9)


def test_exact_gain_error_puts_the_bow_back():
    fitted = {"f_128": 1e9, "slope": 2.4e-4, "bow": 1e-7}
    assert model_bench.exact_gain_error(fitted, 128) == pytest.approx(0.0)
    # below code 128 the bank is steeper, so the gain must come down
    assert model_bench.exact_gain_error(fitted, 28) == pytest.approx(2.4e-4 / (2.4e-4 + 200e-7) - 1)


# TDC FIT

def tdc_found(stage=60e-12, input_delay=150e-12, clock_delay=80e-12):
    found = {"t_ckv": 3.3e-9, "t_fs": 7e-9, "t_clk": 7e-9 + clock_delay}
    for node in range(49):
        found[f"r_{node}"] = 2.5e-9 + node * (stage + 2e-12)
        found[f"f_{node}"] = 3.3e-9 + input_delay + node * (stage - 2e-12)
    return found


def test_tdc_fit_known_answer():
    stages, offset = model_bench.tdc_fit(tdc_found())
    assert len(stages) == 48
    assert np.allclose(stages, 60e-12)
    assert offset == pytest.approx(70e-12)


def test_tdc_fit_rejects_a_missing_crossing():
    found = tdc_found()
    found["r_17"] = -1
    with pytest.raises(model_bench.BenchError):
        model_bench.tdc_fit(found)


# CLOSED LOOP FROM A STEP

def loop_trace(alpha=5 / 32, rho=2 ** -8, gain=1.0, step_cycle=50, cycles=1200, step=0.2):
    error = loop_calc.phase_step_response(cycles, step, 0.0, alpha, rho, gain=gain)
    # the true error is zero before the step and follows the error response after it
    return np.concatenate((np.zeros(step_cycle), -error[:cycles]))


def test_closed_loop_figures_known_answer():
    bandwidth, peaking = model_bench.closed_loop_figures(loop_trace(), 50)
    expected = loop_calc.bandwidth_and_peaking(5 / 32, 2 ** -8)
    assert bandwidth == pytest.approx(expected[0], rel=0.01)
    assert peaking == pytest.approx(expected[1], abs=0.05)
    assert bandwidth == pytest.approx(1.96e6, rel=0.02)


def test_closed_loop_figures_tell_the_faster_loop():
    bandwidth, _ = model_bench.closed_loop_figures(loop_trace(alpha=2 ** -2, rho=2 ** -7), 50)
    assert bandwidth == pytest.approx(4.0e6, rel=0.03)


def stepped_trace(steps=8, spacing=1024, first=50, noise=0.002, seed=3):
    """Offset steps up and down in turn, each followed by the loop's error response, with white noise."""
    response = loop_calc.phase_step_response(spacing, 0.2, 0.0, 5 / 32, 2 ** -8)
    trace = np.zeros(first + steps * spacing + 16)
    for index in range(steps):
        sign = 1 if index % 2 == 0 else -1
        start = first + index * spacing
        trace[start:start + spacing] = sign * -response[:spacing]
    return trace + np.random.default_rng(seed).normal(0.0, noise, trace.size)


def test_closed_loop_figures_average_steps_of_both_signs():
    cycles = [50 + index * 1024 for index in range(8)]
    expected = loop_calc.bandwidth_and_peaking(5 / 32, 2 ** -8)
    # 1 % of the step in white noise, which spread over the whole band would read as several dB of peaking
    for seed in (1, 2, 3):
        bandwidth, peaking = model_bench.closed_loop_figures(stepped_trace(seed=seed), cycles)
        assert bandwidth == pytest.approx(expected[0], rel=0.02)
        assert peaking == pytest.approx(expected[1], abs=0.1)


def test_closed_loop_figures_reject_short_or_flat_traces():
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(loop_trace()[:500], 50)
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(np.zeros(1200), 50)
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(loop_trace(), [])
    trace = loop_trace()
    trace[700] = np.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(trace, 50)
    # a loop that never pulls its offset steps back in
    unsettled = np.zeros(50 + 8 * 1024 + 16)
    for index in range(8):
        unsettled[50 + index * 1024:] = 0.2 if index % 2 == 0 else 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(unsettled, [50 + index * 1024 for index in range(8)])
    # a second step that never came
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_figures(stepped_trace(steps=1, noise=0.0), [50, 1074])


# PROFILE NOISE

def test_profile_noise_known_answer():
    profile = np.sin(2 * np.pi * np.arange(512) / 512)
    alternating = np.array([0.01 if period % 2 == 0 else -0.01 for period in range(16)])
    trace = np.concatenate([np.zeros(1024)] + [profile + value for value in alternating])
    # the repeating profile goes, the alternating offset stays
    assert model_bench.profile_noise(trace, 1024, 16) == pytest.approx(0.01, rel=1e-9)
    assert model_bench.profile_noise(trace, 1024, 16) != pytest.approx(0.02, rel=0.1)


def test_profile_noise_rejects_short_or_garbled_traces():
    trace = np.zeros(1024 + 16 * 512)
    with pytest.raises(model_bench.BenchError):
        model_bench.profile_noise(trace, 1024, 17)
    with pytest.raises(model_bench.BenchError):
        model_bench.profile_noise(trace, 1024, 1)
    trace[3000] = np.inf
    with pytest.raises(model_bench.BenchError):
        model_bench.profile_noise(trace, 1024, 16)


# HAND-OVER ERRORS

def test_handover_errors_step_at_every_hand_over():
    errors = model_bench.handover_errors(-0.5)
    assert "code_error_15" not in errors
    assert float(errors["code_error_16"]) == pytest.approx(-0.5)
    assert float(errors["code_error_31"]) == pytest.approx(-0.5)
    assert float(errors["code_error_32"]) == pytest.approx(-1.0)
    assert float(errors["code_error_256"]) == pytest.approx(-8.0)


def test_read_true_error(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("# time_s error_ui true_error_ui code\n1e-8 0.1 0.25 128\n3e-8 0.0 -0.5 129\n")
    assert list(model_bench.read_true_error(path)) == [0.25, -0.5]
    path.write_text("# header\n1e-8 0.1 oops 128\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_true_error(path)
    path.write_text("# header only\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_true_error(path)


# WORST CASES

def test_worst_in_both_orders():
    assert model_bench.worst([1.5, -3.0, 2.0]) == 3.0
    assert model_bench.worst([-3.0, 2.0, 1.5]) == 3.0
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([])
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([1.0, float("nan")])


def test_signed_worst_keeps_the_sign_in_both_orders():
    assert model_bench.signed_worst([0.3, -0.5]) == -0.5
    assert model_bench.signed_worst([-0.5, 0.3]) == -0.5
    assert model_bench.signed_worst([0.2, 0.7, -0.4]) == 0.7
    with pytest.raises(model_bench.BenchError):
        model_bench.signed_worst([])
    with pytest.raises(model_bench.BenchError):
        model_bench.signed_worst([0.1, float("inf")])


def test_scaled_gain_error_compounds():
    # a gain 2 % low, forced 1 % higher, is 1.02 % low, not 1 % low
    assert model_bench.scaled(-0.02, 0.01) == pytest.approx(0.98 * 1.01 - 1)
    assert model_bench.scaled(0.0, -0.01) == pytest.approx(-0.01)
    assert model_bench.scaled(0.05, 0.0) == pytest.approx(0.05)


def test_worst_bandwidth_in_both_orders():
    low_first = {"a": (1.7e6, 0.9), "b": (2.1e6, 1.0), "c": (2.2e6, 1.2)}
    high_first = {"c": (2.2e6, 1.2), "b": (2.1e6, 1.0), "a": (1.7e6, 0.9)}
    assert model_bench.worst_bandwidth(low_first) == 1.7e6
    assert model_bench.worst_bandwidth(high_first) == 1.7e6
    assert model_bench.worst_bandwidth({"a": (2.4e6, 1.0), "b": (1.9e6, 1.0)}) == 2.4e6
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_bandwidth({"a": (0.0, 1.0)})


# COUNTER SAMPLING POINT

def test_counter_balance_known_answer():
    probes = {0: (-300e-12, 12), 1: (300e-12, 1), 2: (0.0, 12), 3: (150e-12, 1), 4: (75e-12, 1),
              5: (37.5e-12, 1), 6: (18.75e-12, 12)}
    assert model_bench.counter_balance(probes) == pytest.approx(-28.125e-12)


def test_counter_balance_rejects_no_step_or_a_third_count():
    with pytest.raises(model_bench.BenchError):
        model_bench.counter_balance({0: (-300e-12, 5), 1: (300e-12, 5)})
    with pytest.raises(model_bench.BenchError):
        model_bench.counter_balance({0: (-300e-12, 5), 1: (300e-12, 6), 2: (0.0, 9)})
    # a late count before an early one is no single step
    with pytest.raises(model_bench.BenchError):
        model_bench.counter_balance({0: (-300e-12, 5), 1: (300e-12, 6), 2: (-100e-12, 6), 3: (100e-12, 5)})
    with pytest.raises(model_bench.BenchError):
        model_bench.counter_balance({1: (300e-12, 6)})


# STEP RUN FOR THE LOOP BENCH

def test_step_run_follows_the_acquisition_gear(tmp_path):
    parameters = {"fcw": "20.0", "f_center": "1e9", "fine_lsb": "240000", "preset_band": "16",
                  "preset_code": "128", "tdc_step": "2e-11", "tdc_offset": "2e-11", "counter_skew": "-3e-11"}
    fitted = {"code": 128.0, "f_128": 1e9, "slope": 2.4e-4, "bow": 0.0}
    errors = model_bench.step_run(tmp_path, parameters, fitted, 0.4, cycles=60)
    # the RTL's gears at its four cycles of latency
    expected = loop_calc.phase_step_response(40, errors[0], 0.0, 15 / 128, 13 / 8192, gear=(9 / 64, 1 / 128, 32), latency=4)
    assert errors[0] == pytest.approx(0.4, abs=0.03)
    # one TDC step is 0.02 UI; a loop gain off by a factor of 2 moves the first cycles by 0.1 UI or more
    assert np.max(np.abs(errors[:20] - expected[:20])) < 0.05
    slow = loop_calc.phase_step_response(40, errors[0], 0.0, 15 / 128, 13 / 8192, gear=(9 / 64, 1 / 128, 32), gain=0.5,
                                         latency=4)
    assert np.max(np.abs(slow[:20] - expected[:20])) > 0.1


# SLIPS

def test_slips_counts_whole_ui_errors_after_the_settling():
    trace = np.zeros(100)
    trace[[5, 40, 41, 90]] = [1.0, -0.97, 0.5, 0.49]
    assert model_bench.slips(trace, 10) == 2
    assert model_bench.slips(trace, 0) == 3
    with pytest.raises(model_bench.BenchError):
        model_bench.slips(trace, 100)
    trace[50] = np.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.slips(trace, 10)


def test_read_probes_known_answer_and_late_or_garbled_ckr():
    log = (Path(__file__).parent / "cases/counter_probes.txt").read_text()
    probes = model_bench.read_probes(log)
    assert probes[3] == (1.5e-10, 13)
    assert model_bench.counter_balance(probes) == pytest.approx(-(23.4375e-12 + 28.125e-12) / 2)
    # ckr after the end of the run, or never measured
    with pytest.raises(model_bench.BenchError):
        model_bench.read_probes(log.replace("1.285e-08", "1.36e-08"))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_probes(log.replace("1.185e-08", "-1"))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_probes(log.replace("probe_4 = 7.5e-11 13", "probe_4 = 7.5e-11 x"))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_probes("\n".join(log.splitlines()[:-1]))


def test_model_bench_does_not_import_the_loop_bench():
    scripts = Path(__file__).resolve().parent.parent / "scripts"
    probe = f"import sys; sys.path.insert(0, {str(scripts)!r}); import model_bench; print('corner' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"


def test_start_offset_moves_the_first_phase_within_its_step(tmp_path):
    # the same first reading, with the phase 0.4 stage either side of the middle of its step: the later phase
    # crosses into the next step first, so the next reading after the first correction differs by one step
    parameters = {"fcw": "20.0", "f_center": "1e9", "fine_lsb": "240000", "preset_band": "16",
                  "preset_code": "128", "tdc_step": "2e-11", "tdc_offset": "2e-11", "counter_skew": "-3e-11",
                  "start_error": "0.3", "cycles": "60"}
    vvp = model_loop.compile_model(tmp_path, 1)
    logic = {}
    for offset in ("-0.4", "0.4"):
        model_loop.run_model(tmp_path, vvp, dict(parameters, start_offset_stages=offset), f"start{offset}",
                             ["start_error_ui"])
        logic[offset] = measure.read_model_log(tmp_path / f"start{offset}.log")
    step_ui = 2e-11 * 1e9
    assert logic["-0.4"][0] == logic["0.4"][0]
    # the edge of the later phase is older, so the DCO reads further on and the error lower
    assert logic["-0.4"][2] - logic["0.4"][2] == pytest.approx(step_ui, abs=0.1 * step_ui)
    with pytest.raises(model_loop.ModelError):
        model_loop.run_model(tmp_path, vvp, dict(parameters, start_offset_stages="0.5"), "start_outside", ["start_error_ui"])


def test_first_sample_delay_moves_the_start_cycle_alone(tmp_path):
    # the phase lies 0.4 stage past the middle of the step at the start sample; where that sample came 0.2 stage
    # early, the next cycle samples 0.2 stage later against it and reads the next step, and where it came late
    # the next cycle stays in the same step
    parameters = {"fcw": "20.0", "f_center": "1e9", "fine_lsb": "240000", "preset_band": "16",
                  "preset_code": "128", "tdc_step": "2e-11", "tdc_offset": "2e-11", "counter_skew": "-3e-11",
                  "start_error": "0.3", "cycles": "60", "start_offset_stages": "0.4"}
    vvp = model_loop.compile_model(tmp_path, 1)
    logic = {}
    for delay in ("-4e-12", "0", "4e-12"):
        model_loop.run_model(tmp_path, vvp, dict(parameters, first_sample_delay=delay), f"first{delay}",
                             ["start_error_ui"])
        logic[delay] = measure.read_model_log(tmp_path / f"first{delay}.log")
    step_ui = 2e-11 * 1e9
    assert logic["-4e-12"][0] == logic["0"][0] == logic["4e-12"][0]
    assert logic["0"][1] - logic["-4e-12"][1] == pytest.approx(step_ui, abs=0.1 * step_ui)
    assert logic["4e-12"][1] == logic["0"][1]
