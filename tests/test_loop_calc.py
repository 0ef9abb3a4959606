import numpy as np
import pytest

import loop_calc

TRACK = (5 / 32, 2 ** -8)
OLD = (2 ** -2, 2 ** -7)
ACQUIRE = (2 ** -1, 2 ** -5)

# tracking gains by pipeline latency
PIPELINE_TRACK = {
    1: (5 / 32, 2 ** -8),
    2: (9 / 64, 13 / 4096),
    3: (1 / 8, 9 / 4096),
    4: (15 / 128, 13 / 8192),
    5: (3 / 32, 9 / 8192),
}


# FREQUENCY RESPONSE

def test_power_of_two_gains_give_four_megahertz():
    bandwidth, peaking = loop_calc.bandwidth_and_peaking(*OLD)
    assert bandwidth / 1e6 == pytest.approx(4.0, abs=0.05)
    assert peaking == pytest.approx(0.9, abs=0.05)


def test_tracking_gains():
    bandwidth, peaking = loop_calc.bandwidth_and_peaking(*TRACK)
    assert bandwidth / 1e6 == pytest.approx(1.96, abs=0.015)
    assert peaking == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("gain, expected_mhz", [(0.96, 1.86), (1.04, 2.07)])
def test_tracking_gains_with_dco_gain_error(gain, expected_mhz):
    bandwidth, peaking = loop_calc.bandwidth_and_peaking(*TRACK, gain=gain)
    assert bandwidth / 1e6 == pytest.approx(expected_mhz, abs=0.015)
    assert peaking < 1.5


def test_acquisition_gear_is_about_ten_megahertz():
    bandwidth, _ = loop_calc.bandwidth_and_peaking(*ACQUIRE)
    assert bandwidth / 1e6 == pytest.approx(10.1, abs=0.3)


def test_unity_at_dc_and_pole_count():
    assert abs(loop_calc.closed_loop(0.0, *TRACK)) == pytest.approx(1.0, abs=1e-12)
    assert len(loop_calc.poles(*TRACK)) == 3
    assert np.all(np.abs(loop_calc.poles(*TRACK)) < 1.0)


def test_closed_loop_matches_loop_equations():
    alpha, rho = TRACK
    frequency = np.array([0.3e6, 2e6, 7e6, 20e6])
    z_inverse = np.exp(-2j * np.pi * frequency / 50e6)
    for gain in (0.96, 1.04):
        open_loop = gain * (alpha + rho / (1 - z_inverse)) * z_inverse ** 2 / (1 - z_inverse)
        expected = open_loop / (1 + open_loop)
        assert loop_calc.closed_loop(frequency, alpha, rho, gain) == pytest.approx(expected, rel=1e-12)


def test_reference_frequency_scales_bandwidth():
    bandwidth, _ = loop_calc.bandwidth_and_peaking(*TRACK, f_ref=25e6)
    assert bandwidth / 1e6 == pytest.approx(1.9664 / 2, abs=0.01)


@pytest.mark.parametrize("alpha, rho, gain", [
    (2.0, 0.5, 1.0),
    (-0.1, 2 ** -8, 1.0),
    (5 / 32, float("nan"), 1.0),
    (5 / 32, 2 ** -8, 0.0),
    (None, 2 ** -8, 1.0),
])
def test_bad_or_unstable_loop_raises(alpha, rho, gain):
    with pytest.raises(ValueError):
        loop_calc.bandwidth_and_peaking(alpha, rho, gain)


# PIPELINE LATENCY

def test_one_cycle_latency_is_the_default():
    alpha, rho = TRACK
    assert np.array_equal(loop_calc.characteristic(alpha, rho, 1.04, latency=1),
                          loop_calc.characteristic(alpha, rho, 1.04))
    assert loop_calc.bandwidth_and_peaking(alpha, rho, latency=1) == loop_calc.bandwidth_and_peaking(alpha, rho)
    gear = (*ACQUIRE, 32)
    assert np.array_equal(loop_calc.phase_step_response(40, 0.4, 1e-3, alpha, rho, gear, latency=1),
                          loop_calc.phase_step_response(40, 0.4, 1e-3, alpha, rho, gear))


def test_two_cycle_polynomial_by_hand():
    # z^4 - 2z^3 + z^2 + g(alpha + rho)z - g*alpha
    alpha, rho = PIPELINE_TRACK[2]
    gain = 0.96
    expected = [1.0, -2.0, 1.0, gain * (alpha + rho), -gain * alpha]
    assert loop_calc.characteristic(alpha, rho, gain, latency=2) == pytest.approx(expected, rel=1e-15)
    assert len(loop_calc.poles(alpha, rho, gain, latency=2)) == 4


@pytest.mark.parametrize("latency", [2, 3, 4, 5])
def test_pipelined_closed_loop_matches_loop_equations(latency):
    alpha, rho = PIPELINE_TRACK[latency]
    frequency = np.array([0.3e6, 2e6, 7e6, 20e6])
    z_inverse = np.exp(-2j * np.pi * frequency / 50e6)
    for gain in (0.96, 1.04):
        open_loop = gain * (alpha + rho / (1 - z_inverse)) * z_inverse ** (latency + 1) / (1 - z_inverse)
        expected = open_loop / (1 + open_loop)
        response = loop_calc.closed_loop(frequency, alpha, rho, gain, latency=latency)
        assert response == pytest.approx(expected, rel=1e-12)
    assert abs(loop_calc.closed_loop(0.0, alpha, rho, latency=latency)) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("latency", [1, 2, 3, 4, 5])
def test_batched_largest_pole_matches_roots(latency):
    alpha, rho = PIPELINE_TRACK[latency]
    gains = np.array([0.9, 1.0, 1.1])
    expected = [np.max(np.abs(loop_calc.poles(alpha, rho, gain, latency))) for gain in gains]
    assert loop_calc.largest_pole(alpha, rho, gains, latency) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("latency, low_mhz, high_mhz, peaking_db", [
    (1, 1.87, 2.07, 1.04),
    (2, 2.04, 2.31, 1.16),
    (3, 2.05, 2.32, 1.13),
    (4, 2.10, 2.33, 1.18),
    (5, 1.66, 1.85, 1.19),
])
def test_tracking_range_by_latency(latency, low_mhz, high_mhz, peaking_db):
    low, high, peaking = loop_calc.tracking_range(*PIPELINE_TRACK[latency], latency)
    assert low / 1e6 == pytest.approx(low_mhz, abs=0.006)
    assert high / 1e6 == pytest.approx(high_mhz, abs=0.006)
    assert peaking == pytest.approx(peaking_db, abs=0.006)


def test_one_cycle_acquisition_fails_in_the_pipeline():
    _, peaking = loop_calc.bandwidth_and_peaking(*ACQUIRE, latency=2)
    assert peaking == pytest.approx(20.5, abs=0.1)
    with pytest.raises(ValueError, match="unstable"):
        loop_calc.bandwidth_and_peaking(*ACQUIRE, latency=3)


@pytest.mark.parametrize("latency", [0, -1, 1.5, float("nan"), float("inf"), None, "2", True])
def test_bad_latency_raises(latency):
    with pytest.raises(ValueError):
        loop_calc.characteristic(*TRACK, latency=latency)
    with pytest.raises(ValueError):
        loop_calc.phase_step_response(40, 0.4, 1e-3, *TRACK, latency=latency)


# PHASE STEP

def test_first_samples_by_hand():
    # 0.4 UI step, DCO 0.1 % fast at FCW 20, acquisition gains
    error = loop_calc.phase_step_response(3, 0.4, 1e-3, *ACQUIRE)
    first_code = 0.5 * 0.4 + 0.4 / 32
    assert error[1] == pytest.approx(0.38, abs=1e-12)
    assert error[2] == pytest.approx(0.38 - first_code - 0.02, abs=1e-12)


def test_gear_switch_moves_proportional_change_into_integrator():
    error = loop_calc.phase_step_response(3, 1.0, 0.0, 0.25, 0.0625, gear=(0.5, 0.125, 1))
    assert error[2] == pytest.approx(0.375, abs=1e-12)
    assert error[3] == pytest.approx(0.375 - (0.5 + 0.125 + 0.0625), abs=1e-12)


def test_tracking_alone_leaves_nine_hundredths():
    fast = loop_calc.phase_step_response(40, 0.4, 1e-3, *TRACK)
    slow = loop_calc.phase_step_response(40, 0.4, -1e-3, *TRACK)
    assert fast[-1] == pytest.approx(-0.0888, abs=0.002)
    assert slow[-1] == pytest.approx(0.0231, abs=0.002)
    assert loop_calc.residual_ui(40, 0.4, 1e-3, *TRACK) == pytest.approx(0.0888, abs=0.002)
    assert loop_calc.residual_ui(40, 0.4, -1e-3, *TRACK) == pytest.approx(0.0888, abs=0.002)


def test_acquisition_gear_leaves_under_three_hundredths():
    residual = loop_calc.residual_ui(40, 0.4, 1e-3, *TRACK, gear=(*ACQUIRE, 32))
    assert residual <= 0.03
    assert residual == pytest.approx(0.0087, abs=0.002)


@pytest.mark.parametrize("arguments", [
    (0, 0.4, 1e-3),
    (2.5, 0.4, 1e-3),
    (40, float("nan"), 1e-3),
    (40, 0.4, None),
])
def test_bad_step_inputs_raise(arguments):
    with pytest.raises(ValueError):
        loop_calc.phase_step_response(*arguments, *TRACK)


def test_bad_gear_raises():
    with pytest.raises(ValueError):
        loop_calc.phase_step_response(40, 0.4, 1e-3, *TRACK, gear=(0.5, 2 ** -5, -1))


@pytest.mark.parametrize("latency", [1, 2, 3, 4, 5])
def test_open_loop_code_moves_after_the_latency(latency):
    alpha, rho = PIPELINE_TRACK[latency]
    error, code = loop_calc.step_trace(12, 0.4, 0.0, alpha, rho, latency=latency, open_loop=True)
    assert np.all(error == 0.4)
    assert np.all(code[:latency] == 0.0)
    assert code[latency] == pytest.approx((alpha + rho) * 0.4, abs=1e-15)


@pytest.mark.parametrize("latency", [1, 2, 3, 4, 5])
def test_closed_loop_phase_moves_one_cycle_after_the_code(latency):
    alpha, rho = PIPELINE_TRACK[latency]
    error = loop_calc.phase_step_response(12, 0.4, 0.0, alpha, rho, gain=1.04, latency=latency)
    assert np.all(error[:latency + 1] == 0.4)
    assert error[latency + 1] == pytest.approx(0.4 - 1.04 * (alpha + rho) * 0.4, abs=1e-15)


def test_preset_runs_through_an_empty_pipeline():
    # 0.1 % fast at FCW 20 drifts 0.02 UI a cycle until the first code arrives
    error = loop_calc.phase_step_response(6, 0.0, 1e-3, *PIPELINE_TRACK[4], latency=4)
    assert error[:5] == pytest.approx([0.0, -0.02, -0.04, -0.06, -0.08], abs=1e-15)


def test_window_residual():
    fast = loop_calc.phase_step_response(59, 0.4, 1e-3, *TRACK)
    slow = loop_calc.phase_step_response(59, 0.4, -1e-3, *TRACK)
    expected = max(np.max(np.abs(fast[38:])), np.max(np.abs(slow[38:])))
    assert loop_calc.residual_ui(59, 0.4, 1e-3, *TRACK, first_cycle=38) == expected
    assert loop_calc.residual_ui(59, 0.4, 1e-3, *TRACK) == max(abs(fast[-1]), abs(slow[-1]))


# ACQUISITION GEAR BY LATENCY

@pytest.mark.parametrize("latency, gear, expected_ui", [
    (2, (15 / 64, 13 / 512), 0.0030),
    (3, (5 / 32, 11 / 1024), 0.0117),
    (4, (9 / 64, 1 / 128), 0.0230),
    (5, (1 / 8, 11 / 2048), 0.0511),
])
def test_retuned_acquisition_residual(latency, gear, expected_ui):
    residual = loop_calc.lock_residual(*gear, *PIPELINE_TRACK[latency], latency)
    assert residual == pytest.approx(expected_ui, abs=0.0001)
    assert loop_calc.acquisition_stable(*gear, latency)


def test_lock_residual_is_the_worst_corner():
    alpha, rho = PIPELINE_TRACK[4]
    gear = (9 / 64, 1 / 128, 32)
    corners = [loop_calc.residual_ui(59, 0.4, 1e-3, alpha, rho, gear, gain, latency=4, first_cycle=38)
               for gain in (0.9, 1.1)]
    assert loop_calc.lock_residual(9 / 64, 1 / 128, alpha, rho, 4) == pytest.approx(max(corners), rel=1e-12)


def test_gain_grid_has_four_bit_mantissas():
    grid = loop_calc.gain_grid()
    assert len(grid) == len(set(grid))
    assert grid[0] == 2 ** -15 and grid[-1] == 15
    assert 13 / 8192 in grid and 11 / 2048 in grid and 17 / 64 not in grid


@pytest.mark.parametrize("latency, expected", [
    (4, (9 / 64, 1 / 128, 0.0230)),
    (5, (1 / 8, 11 / 2048, 0.0511)),
])
def test_gear_search(latency, expected):
    gear_alpha, gear_rho, residual = loop_calc.search_gear(*PIPELINE_TRACK[latency], latency)
    assert (gear_alpha, gear_rho) == expected[:2]
    assert residual == pytest.approx(expected[2], abs=0.0001)


def test_gear_search_rejects_bad_latency():
    with pytest.raises(ValueError):
        loop_calc.search_gear(*TRACK, 0)


# COMMAND LINE

def test_command_line_prints_figures(capsys):
    assert loop_calc.main(["--alpha", "0.15625", "--rho", "0.00390625"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bandwidth_mhz"]) == pytest.approx(1.96, abs=0.015)
    assert float(lines["peaking_db"]) == pytest.approx(1.0, abs=0.05)


def test_command_line_step_with_gear(capsys):
    code = loop_calc.main(["--alpha", "0.15625", "--rho", "0.00390625", "--step-ui", "0.4",
                           "--freq-error-ppm", "1000", "--gear-alpha", "0.5", "--gear-rho", "0.03125",
                           "--gear-cycles", "32"])
    assert code == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["residual_ui"]) <= 0.03


def test_command_line_fails_on_unstable_loop(capsys):
    assert loop_calc.main(["--alpha", "2", "--rho", "0.5"]) != 0
    assert "unstable" in capsys.readouterr().err


def test_command_line_needs_whole_gear():
    with pytest.raises(SystemExit) as stop:
        loop_calc.main(["--alpha", "0.15625", "--rho", "0.00390625", "--gear-alpha", "0.5"])
    assert stop.value.code != 0


def test_command_line_searches_gear_at_five_cycles(capsys):
    assert loop_calc.main(["--alpha", "3/32", "--rho", "9/8192", "--latency", "5", "--search-gear"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["gear_alpha"] == "1/8"
    assert lines["gear_rho"] == "11/2048"
    assert float(lines["lock_residual_ui"]) == pytest.approx(0.0511, abs=0.0001)
    assert lines["bandwidth_range_mhz"] == "1.664 to 1.852"


def test_command_line_fails_on_zero_latency(capsys):
    assert loop_calc.main(["--alpha", "5/32", "--rho", "1/256", "--latency", "0"]) != 0
    assert "latency" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["--latency", "1.5"],
    ["--latency", "two"],
    ["--search-gear", "--gear-alpha", "0.5", "--gear-rho", "0.03125", "--gear-cycles", "32"],
])
def test_command_line_rejects_garbled_options(arguments):
    with pytest.raises(SystemExit) as stop:
        loop_calc.main(["--alpha", "5/32", "--rho", "1/256", *arguments])
    assert stop.value.code != 0
