import numpy as np
import pytest

import corner
import cosim
import measure


def log(counts, eps, errors, codes):
    n = len(counts)
    return measure.LoopLog(np.arange(n) * 20000.0, np.array(errors, float), np.array(eps, float),
                           np.array(counts, float), np.array(codes, float), np.full(n, 25.0))


# CODE LEVELS

def test_code_levels_mid_code():
    levels = corner.code_levels(16, 128, 1.8)
    lines = dict(zip(corner.CODE_LINES, levels))
    assert lines["band4"] == 1.8 and all(lines[f"band{i}"] == 0 for i in range(4))
    assert all(lines[f"therm{k}"] == 1.8 for k in range(8))
    assert all(lines[f"therm{k}"] == 0 for k in range(8, 16))
    assert all(lines[f"sub{i}"] == 0 for i in range(4))


def test_code_levels_hand_over_and_rail():
    lines = dict(zip(corner.CODE_LINES, corner.code_levels(1, 15, 1.0)))
    assert [lines[f"sub{i}"] for i in range(4)] == [1.0] * 4
    assert all(lines[f"therm{k}"] == 0 for k in range(16))
    assert lines["band0"] == 1.0 and lines["band1"] == 0
    full = dict(zip(corner.CODE_LINES, corner.code_levels(0, 256, 1.0)))
    assert all(full[f"therm{k}"] == 1.0 for k in range(16))
    assert all(full[f"sub{i}"] == 0 for i in range(4))


# LOG VALUES

def test_values_reads_and_rejects():
    text = "f_mhz = 1.0e3\nother = 2\n"
    assert corner.values(text, ["f_mhz"]) == {"f_mhz": 1000.0}
    with pytest.raises(corner.BenchError):
        corner.values(text, ["missing"])
    with pytest.raises(corner.BenchError):
        corner.values("f_mhz = nan\n", ["f_mhz"])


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
    text = "noise\nLOOP 2 0.400000 0.100000 7 128.0000 25.0000\nLOOP 3 0.200000 0.300000 27 120.5000 25.0000\n"
    rows = cosim.loop_log(text, edges, tmp_path / "log.txt")
    assert list(rows.time_s) == pytest.approx([45e-9, 65e-9])
    assert list(rows.phase_error_ui) == pytest.approx([0.4, 0.2])
    assert list(rows.count) == [7, 27]


def test_loop_log_rejects_bad_input(tmp_path):
    edges = np.array([5e-9, 25e-9])
    with pytest.raises(cosim.CosimError):
        cosim.loop_log("no lines here\n", edges, tmp_path / "a.txt")
    with pytest.raises(cosim.CosimError):
        cosim.loop_log("LOOP 1 0.4 0.1 7 128.0\n", edges, tmp_path / "b.txt")
    with pytest.raises(cosim.CosimError):
        cosim.loop_log("LOOP 5 0.4 0.1 7 128.0 25.0\n", edges, tmp_path / "c.txt")
    with pytest.raises(ValueError):
        cosim.loop_log("LOOP x 0.4 0.1 7 128.0 25.0\n", edges, tmp_path / "d.txt")
