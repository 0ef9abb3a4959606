import re
from types import SimpleNamespace

import numpy as np
import pytest

import corner
import fit
import cosim
import measure


def log(counts, eps, errors, codes):
    n = len(counts)
    return measure.LoopLog(np.arange(n) * 20000.0, np.array(errors, float), np.array(eps, float),
                           np.array(counts, float), np.array(codes, float), np.full(n, 25.0))


# CODE LEVELS

def test_code_levels_mid_code():
    levels = fit.code_levels(16, 128, 1.8)
    lines = dict(zip(fit.CODE_LINES, levels))
    assert lines["band4"] == 1.8 and all(lines[f"band{i}"] == 0 for i in range(4))
    assert all(lines[f"therm{k}"] == 1.8 for k in range(8))
    assert all(lines[f"therm{k}"] == 0 for k in range(8, 16))
    assert all(lines[f"sub{i}"] == 0 for i in range(4))


def test_code_levels_hand_over_and_rail():
    lines = dict(zip(fit.CODE_LINES, fit.code_levels(1, 15, 1.0)))
    assert [lines[f"sub{i}"] for i in range(4)] == [1.0] * 4
    assert all(lines[f"therm{k}"] == 0 for k in range(16))
    assert lines["band0"] == 1.0 and lines["band1"] == 0
    full = dict(zip(fit.CODE_LINES, fit.code_levels(0, 256, 1.0)))
    assert all(full[f"therm{k}"] == 1.0 for k in range(16))
    assert all(full[f"sub{i}"] == 0 for i in range(4))


# LOG VALUES

def test_values_reads_and_rejects():
    text = "f_mhz = 1.0e3\nother = 2\n"
    assert fit.values(text, ["f_mhz"]) == {"f_mhz": 1000.0}
    with pytest.raises(fit.BenchError):
        fit.values(text, ["missing"])
    with pytest.raises(fit.BenchError):
        fit.values("f_mhz = nan\n", ["f_mhz"])


# COUNT AND SIGN OF THE CORRECTION

def test_count_errors_known_answer():
    counts = [(3 + 20 * k) % 32 for k in range(8)]
    assert corner.count_errors(log(counts, [0.5] * 8, [0] * 8, [100] * 8)) == 0
    # the counter and TDC disagree by one count near a wrap, which the logic resolves
    eps = [0.96] * 8
    counts[4] = (counts[4] + 1) % 32
    assert corner.count_errors(log(counts, eps, [0] * 8, [100] * 8)) == 0
    # away from a wrap the same slip is an error
    eps = [0.5] * 8
    assert corner.count_errors(log(counts, eps, [0] * 8, [100] * 8)) == 2


def test_count_errors_catches_a_skip():
    counts = [(3 + 20 * k) % 32 for k in range(8)]
    counts[3] = (counts[3] + 8) % 32
    assert corner.count_errors(log(counts, [0.5] * 8, [0] * 8, [100] * 8)) == 2
    double = [(3 + 40 * k) % 32 for k in range(8)]
    assert corner.count_errors(log(double, [0.5] * 8, [0] * 8, [100] * 8)) == 7


def test_correction_sign_both_ways():
    errors = [0.3, -0.2, 0.1, -0.4, 0.2]
    right = [100 - 26 * e for e in errors]
    wrong = [100 + 26 * e for e in errors]
    assert corner.correction_sign(log([0] * 5, [0.5] * 5, errors, right)) == 1
    assert corner.correction_sign(log([0] * 5, [0.5] * 5, errors, wrong)) == -1
    flipped = [-e for e in errors]
    assert corner.correction_sign(log([0] * 5, [0.5] * 5, flipped, right)) == -1


def test_correction_sign_without_a_moving_error_is_zero():
    assert corner.correction_sign(log([0] * 4, [0.5] * 4, [0.1] * 4, [100, 101, 99, 100])) == 0


# LOOP LINES OF THE LOGIC

def test_loop_log_maps_edges(tmp_path):
    edges = np.array([5e-9, 25e-9, 45e-9, 65e-9])
    text = ("noise\nLOOP 2 0.400000 0.100000 7 128.0000 25.0000 0 000000ffff00\n"
            "LOOP 3 0.200000 0.300000 27 120.5000 25.0000 13 fff000000fff\n")
    rows, samples = cosim.loop_log(text, edges, tmp_path / "log.txt")
    assert list(rows.time_s) == pytest.approx([45e-9, 65e-9])
    assert list(rows.phase_error_ui) == pytest.approx([0.4, 0.2])
    assert list(rows.count) == [7, 27]
    assert samples == [(2, 0, 0xffff00), (3, 13, 0xfff000000fff)]


@pytest.mark.parametrize("line", [
    "LOOP 1 0.4 0.1 7 128.0 25.0",                      # no dither or samples
    "LOOP 1 0.4 0.1 7 128.0 25.0 16 000000ffff00",      # dither code out of range
    "LOOP 1 0.4 0.1 7 128.0 25.0 3 00ffff00",           # samples cut short
    "LOOP 5 0.4 0.1 7 128.0 25.0 3 000000ffff00",       # edge past the run
])
def test_loop_log_rejects_bad_lines(tmp_path, line):
    with pytest.raises(cosim.CosimError):
        cosim.loop_log(line + "\n", np.array([5e-9, 25e-9]), tmp_path / "log.txt")


def test_loop_log_rejects_bad_input(tmp_path):
    edges = np.array([5e-9, 25e-9])
    with pytest.raises(cosim.CosimError):
        cosim.loop_log("no lines here\n", edges, tmp_path / "a.txt")
    with pytest.raises(ValueError):
        cosim.loop_log("LOOP x 0.4 0.1 7 128.0 25.0 3 000000ffff00\n", edges, tmp_path / "d.txt")
    with pytest.raises(ValueError):
        cosim.loop_log("LOOP 1 0.4 0.1 7 128.0 25.0 3 00000zffff00\n", edges, tmp_path / "e.txt")


# START IN PLACE

def test_inverted_lines_follow_the_preset():
    preset = {"PRESET_BAND": 0b10010, "PRESET_CODE": (16 * 3 + 5) * 256 + 200}
    mask = corner.inverted_lines(preset)
    lines = {name: mask >> (len(corner.OUTPUT_LINES) - 1 - index) & 1 for index, name in enumerate(corner.OUTPUT_LINES)}
    assert [lines[f"band{i}"] for i in range(5)] == [0, 1, 0, 0, 1]
    assert [lines[f"therm{k}"] for k in range(16)] == [1, 1, 1] + [0] * 13
    # the fraction is not on any line before the logic runs
    assert [lines[f"sub{i}"] for i in range(4)] == [1, 0, 1, 0]
    # the dither lines are 0 through reset
    assert [lines[f"dither{i}"] for i in range(4)] == [0] * 4
    assert mask >> 24 == 0b10010 and mask >> 4 & 0xF == 5 and mask & 0xF == 0


def test_output_cells_invert_exactly_the_masked_lines():
    mask = corner.inverted_lines({"PRESET_BAND": 1, "PRESET_CODE": 0})
    cells = corner.output_cells(mask).splitlines()
    assert len(cells) == len(corner.OUTPUT_LINES) == 29
    inverters = [line.split()[6] for line in cells if line.endswith("inv_2")]
    assert inverters == ["band0"]
    assert all(line.split()[1] == "o_" + line.split()[6] for line in cells)


# REFERENCE EDGE

def test_reference_delay_known_answer():
    dco = {"f_code": 1e9, "t_first": 20e-9}
    tdc = {"fs_delay": 2.25e-9, "input_delay": 0.2e-9, "offset_stages": -0.5, "step": 50e-12}
    # fs at ref_delay + 2.25 ns, chain input edges at whole ns + 0.2 ns, and the logic's half stage cancelled
    assert corner.reference_delay(dco, tdc, 0.5) == pytest.approx(7.45e-9)
    assert corner.reference_delay(dco, tdc, 0.1) == pytest.approx(7.05e-9)
    # two stages more in the samplers read 0.1 UI more
    assert corner.reference_delay(dco, tdc | {"offset_stages": 1.5}, 0.5) == pytest.approx(7.35e-9)
    # the logic's half stage alone reads 0.025 UI more
    assert corner.reference_delay(dco, tdc | {"offset_stages": 0.0}, 0.5) == pytest.approx(7.425e-9)


def test_reference_delay_at_another_frequency():
    dco = {"f_code": 0.8e9, "t_first": 25e-9}
    tdc = {"fs_delay": 2.25e-9, "input_delay": 0.2e-9, "offset_stages": -0.5, "step": 50e-12}
    delay = corner.reference_delay(dco, tdc, 0.5)
    assert delay == pytest.approx(7.325e-9)
    assert corner.FIRST_EDGE <= delay < corner.FIRST_EDGE + 1.25e-9


def test_run_stop_follows_the_last_logged_fs_edge():
    tdc = {"fs_delay": 3.3e-9}
    # a train from 7.29 ns: first loop sample on its second edge at 30.59 ns, eight samples, one each 20 ns,
    # and the last sample's line written three edges later, when its phase error leaves the pipeline
    assert corner.PHASE_LAG == 3
    assert corner.run_stop(tdc, 7.29e-9, 8) == pytest.approx(230.59e-9 + corner.END_MARGIN, abs=1e-13)
    assert corner.run_stop(tdc, 7.29e-9, 17) == pytest.approx(410.59e-9 + corner.END_MARGIN, abs=1e-13)
    assert corner.run_stop(tdc | {"fs_delay": 5.3e-9}, 7.29e-9, 8) == pytest.approx(232.59e-9 + corner.END_MARGIN, abs=1e-13)


def test_loop_deck_has_one_wake_pulse_before_the_train():
    place = SimpleNamespace(name="tt", vdd=1.8, header="h.spice", netlist="n.spice", kit="k.spice")
    deck = corner.loop_deck(place, "logic.so", 0, 7.29e-9, 200e-9, "step", 10e-12)
    wake = re.findall(r"(?m)^vwake ref_wake 0 pulse\(0 1.8 (\S+) 1n 1n (\S+) 1\)$", deck)
    train = re.findall(r"(?m)^vref ref_source ref_wake pulse\(0 1.8 (\S+) 1n 1n 9n 20n\)$", deck)
    assert len(wake) == 1 and len(train) == 1
    wake_fall = float(wake[0][0]) + 1e-9 + float(wake[0][1]) + 0.5e-9
    assert float(train[0]) == pytest.approx(7.29e-9)
    assert 2e-9 <= float(train[0]) + 0.5e-9 - wake_fall
    # the fastest fs delay (3.3 ns at ff) still puts the wake pulse's fs edge after the reset release
    assert float(wake[0][0]) + 0.5e-9 + 3.3e-9 > corner.RESET_RELEASE + 0.2e-9


# DECK INPUT DELAY

def test_input_delay_known_answer():
    ckv = np.arange(0, 60) * 1e-9
    chain = np.array([3.05e-9, 4.05e-9, 23.05e-9, 24.07e-9, 43.05e-9, 44.05e-9])
    fs = [4.5e-9, 24.5e-9, 44.5e-9]
    assert corner.input_delay(ckv, chain, fs) == pytest.approx(50e-12)
    # a chain edge ahead of its ckv edge reads negative, not a period late
    assert corner.input_delay(ckv, chain - 70e-12, fs) == pytest.approx(-20e-12)


def test_input_delay_needs_a_chain_edge():
    with pytest.raises(fit.BenchError):
        corner.input_delay(np.arange(0, 10) * 1e-9, np.array([]), [4.5e-9])
    with pytest.raises(fit.BenchError):
        corner.input_delay(np.arange(0, 10) * 1e-9, np.array([5.05e-9]), [4.5e-9])


# START FREQUENCY

def test_start_within_200_ppm_passes():
    corner.check_start({"in-lock": -199.9, "step": 150.0})


@pytest.mark.parametrize("lock, step", [(-164.6, 200.1), (200.1, -164.6), (-250.0, 0.0), (float("nan"), 0.0)])
def test_start_beyond_200_ppm_fails(lock, step):
    with pytest.raises(fit.BenchError, match="more than 200 ppm"):
        corner.check_start({"in-lock": lock, "step": step})


# LOCAL LSB

def test_local_lsb_known_answer():
    frequencies = {17: 1000.4387e6, 18: 1000.0718e6, 22: 998.6568e6}
    assert fit.local_lsb(frequencies) == pytest.approx(355.6e3, rel=2e-3)
    assert fit.local_lsb(dict(reversed(list(frequencies.items())))) == pytest.approx(355.6e3, rel=2e-3)
    assert fit.local_lsb({84: 1000.0e6, 96: 996.4e6}) == pytest.approx(300e3)


def test_local_lsb_needs_two_falling_codes():
    with pytest.raises(fit.BenchError):
        fit.local_lsb({85: 1e9})
    with pytest.raises(fit.BenchError):
        fit.local_lsb({84: 996.4e6, 96: 1000.0e6})
    with pytest.raises(fit.BenchError):
        fit.local_lsb({84: float("nan"), 96: 1e9})


# TDC DITHER

def dither_log(delays):
    return "".join(f"dither_delay{code}      =  {delay:.6e} targ=  {1e-7 + delay:.6e} trig=  1.000000e-07\n"
                   for code, delay in enumerate(delays))


def test_dither_profile_known_answer():
    delays = [3.6e-9 + 3.8e-12 * code for code in range(16)]
    relative = fit.dither_profile("noise\n" + dither_log(delays))
    assert len(relative) == 16 and relative[0] == 0
    assert relative == pytest.approx([3.8e-12 * code for code in range(16)], abs=1e-15)


def test_dither_profile_rejects_a_garbled_log():
    delays = [3.6e-9 + 3.8e-12 * code for code in range(16)]
    with pytest.raises(fit.BenchError):
        fit.dither_profile(dither_log(delays[:15]))
    with pytest.raises(fit.BenchError):
        fit.dither_profile(dither_log(delays).replace("dither_delay9      =  3.634200e-09", "dither_delay9      =  nan"))
    with pytest.raises(fit.BenchError):
        fit.dither_profile(dither_log([-1.0] + delays[1:]))


def test_dither_profile_rejects_a_falling_step():
    delays = [3.6e-9 + 3.8e-12 * code for code in range(16)]
    delays[8] = delays[7] - 0.1e-12
    with pytest.raises(fit.BenchError, match="code 7 to 8"):
        fit.dither_profile(dither_log(delays))
    delays[8] = delays[7]
    with pytest.raises(fit.BenchError, match="code 7 to 8"):
        fit.dither_profile(dither_log(delays))


# SAMPLING TRACE

def synthetic_edges(actual_step, codes, offset_stages=0.7, step=60e-12):
    """A run whose chain input rises every 1.003 ns, sampled by a TDC whose fs moves actual_step stages a code."""
    chain = np.arange(2000) * 1.003e-9 + 0.13e-9
    fref = 5e-9 + np.arange(len(codes) + 1) * 20e-9
    fs = fref + 2e-9
    fs[1:] += np.array(codes) * actual_step * step
    samples = []
    for index, code in enumerate(codes, start=1):
        clock = fs[index] + 30e-12 - offset_stages * step
        levels = measure.chain_levels(chain, chain + 0.5e-9, clock - (np.arange(48) + 1) * step)
        word = sum(int(bit) << i for i, bit in enumerate(levels))
        samples.append((index + 1, code, word))
    fs = np.append(fs, fs[-1] + 20e-9)
    # the samplers' clock 30 ps after fs, where the deck's fs node runs 15 ps late on some edges
    late = np.where(np.arange(fs.size) % 3 == 0, 15e-12, 0.0)
    return {"fs": fs + late, "clock": fs + 30e-12, "fref": fref, "chain": chain, "chain_fall": chain + 0.5e-9,
            "samples": samples}


def synthetic_trace(actual_step, codes, step=60e-12):
    rows = SimpleNamespace(time_s=np.zeros(len(codes)))
    return corner.sampling_trace(rows, synthetic_edges(actual_step, codes, step=step), step)


CODES = [0, 7, 15, 3, 12, 0, 9, 5, 14, 1, 10, 6, 2, 13, 8, 11, 4, 15, 0, 7]


def test_trace_agrees_where_the_dither_is_as_the_model_takes_it():
    trace = synthetic_trace(1 / 16, CODES)
    assert corner.dither_slope(trace) == pytest.approx(1 / 16, rel=1e-6)
    assert np.max(np.abs(trace["difference_stages"])) <= 1.0
    assert abs(np.mean(trace["difference_stages"])) < 0.2
    assert trace["offset_stages"] == pytest.approx(0.7, abs=0.15)


def test_trace_shows_a_dither_twice_as_long_as_the_model_takes_it():
    trace = synthetic_trace(2 / 16, CODES)
    assert corner.dither_slope(trace) == pytest.approx(2 / 16, rel=1e-6)
    late = np.array(CODES) >= 12
    # the deck samples a code/16 stage later than the model, so its edges read older on the long codes
    assert np.mean(trace["difference_stages"][late]) > 0.3
    assert abs(np.mean(trace["difference_stages"][np.array(CODES) == 0])) < 0.6


def test_trace_needs_an_undithered_cycle_and_one_word_a_cycle():
    with pytest.raises(fit.BenchError):
        synthetic_trace(1 / 16, [c or 1 for c in CODES])
    with pytest.raises(fit.BenchError):
        corner.sampling_trace(SimpleNamespace(time_s=np.zeros(3)), {"samples": [(1, 0, 1)]}, 60e-12)


def test_trace_with_the_model_given_the_deck_own_dither_delays():
    step = 60e-12
    trace = synthetic_trace(2 / 16, CODES)
    rows = SimpleNamespace(time_s=np.zeros(len(CODES)))
    edges = synthetic_edges(2 / 16, CODES)
    matched = corner.sampling_trace(rows, edges, step, dither=[code * 2 / 16 * step for code in range(16)])
    assert np.max(np.abs(matched["difference_stages"])) <= 1.0
    assert abs(np.mean(matched["difference_stages"])) < abs(np.mean(trace["difference_stages"]))


def test_pooled_offset_and_start_offset():
    first = {"age_stages": np.array([2.3, 4.1]), "transistor_stage": np.array([1.5, 3.5])}
    second = {"age_stages": np.array([6.0]), "transistor_stage": np.array([5.5])}
    assert corner.pooled_offset([first, second]) == pytest.approx((0.8 + 0.6 + 0.5) / 3)
    assert corner.pooled_offset([second, first]) == pytest.approx((0.8 + 0.6 + 0.5) / 3)
    with pytest.raises(fit.BenchError):
        corner.pooled_offset([{"age_stages": np.array([]), "transistor_stage": np.array([])}])
    assert corner.start_offset({"residual_stages": np.array([0.3, -0.2])}) == pytest.approx(0.3)
    assert corner.start_offset({"residual_stages": np.array([-0.3, 0.2])}) == pytest.approx(-0.3)
    assert corner.start_offset({"residual_stages": np.array([0.7])}) == pytest.approx(0.49)
    assert corner.start_offset({"residual_stages": np.array([-0.7])}) == pytest.approx(-0.49)


def test_start_frequency_skips_the_ring_start():
    # 350 ppm fast for the first 20 periods, then 100 ppm fast, up to the first loop cycle at 31 ns
    edges = [0.0]
    while edges[-1] < 40e-9:
        edges.append(edges[-1] + 1e-9 / (1 + (350e-6 if edges[-1] < 19.5e-9 else 100e-6)))
    rows = SimpleNamespace(time_s=np.array([31e-9, 51e-9]))
    assert corner.start_frequency_ppm(rows, np.array(edges), 1e9) == pytest.approx(100, abs=5)
    slow = [t * (1 + 300e-6) for t in edges]
    assert corner.start_frequency_ppm(rows, np.array(slow), 1e9) == pytest.approx(-200, abs=5)
    with pytest.raises(measure.MeasureError):
        corner.start_frequency_ppm(SimpleNamespace(time_s=np.array([20.5e-9])), np.array(edges), 1e9)


# PRESET PERIOD OF THE TOP LEVEL

def test_top_preset_period_reads_pll_top():
    assert corner.top_preset_period() == 1600


def test_top_preset_period_known_answer_and_garbled(tmp_path):
    path = tmp_path / "top.sv"
    path.write_text("    localparam logic [11:0] PRESET_PERIOD     = 12'd1056;    // 16.5 stages\n")
    assert corner.top_preset_period(path) == 1056
    for text in ("    localparam logic [11:0] PRESET_PERIOD = 12'd1056;\n" * 2,
                 "    localparam logic [11:0] PRESET_PERIOD = 12'd5000;\n",
                 "    localparam logic [11:0] PRESET_PERIOD = 16;\n", ""):
        path.write_text(text)
        with pytest.raises(fit.BenchError):
            corner.top_preset_period(path)


# WORST OF THE SETTLING RUNS

def test_worst_lock_both_orders():
    plus = {"freq_error_ppm": -150.0, "phase_error_steps": 0.5}
    minus = {"freq_error_ppm": 20.0, "phase_error_steps": 1.5}
    for runs in ({"lock": plus, "lock_minus": minus}, {"lock_minus": minus, "lock": plus}):
        worst = corner.worst_lock(runs)
        assert worst["freq_error_ppm"] == (150.0, "lock")
        assert worst["phase_error_steps"] == (1.5, "lock_minus")


def test_worst_lock_rejects_empty_and_nan():
    with pytest.raises(fit.BenchError):
        corner.worst_lock({})
    with pytest.raises(fit.BenchError):
        corner.worst_lock({"lock": {"freq_error_ppm": float("nan"), "phase_error_steps": 0.1}})


def test_preset_for_takes_the_released_period():
    dco = {"band": 12, "lsb_hz": 300e3}
    preset = corner.preset_for(dco, 116.5, 11.984375, ACQUISITION_CYCLES=0)
    assert preset["PERIOD"] == 767 and preset["PRESET_CODE"] == 29824 and preset["ACQUISITION_CYCLES"] == 0
    assert corner.preset_for(dco, 116.5, 16.5)["PERIOD"] == 1056


# TDC FIT DECK

def test_tdc_fit_runs_the_bench_in_batch(monkeypatch):
    decks = []

    def fake_ngspice(corner, name, deck, **_):
        decks.append(deck)
        return "step_ps = 60.0\nfit_fs_delay = 3.6e-09\nfit_input_delay = 2.3e-10\nka2_error = 0.9\n", 1.0

    monkeypatch.setattr(fit, "ngspice", fake_ngspice)
    place = SimpleNamespace(name="tt", header="h.sp", netlist="n.sp", kit="k.sp")
    found = fit.tdc_fit(place, 10e-12)
    assert found["step"] == pytest.approx(60e-12) and found["offset_stages"] == 0.9
    deck = decks[0]
    assert deck.count("\n.control\nset num_threads=1\n.endc\n") == 1
    assert "q_earliest" not in deck and "\nrun\n" not in deck and "xrefbuf" in deck
    assert re.search(r"(?m)^\.tran 10p \S+ 0 10p$", deck)
