import numpy as np
import pytest

import loop_calc

TRACK = (5 / 32, 2 ** -8)
OLD = (2 ** -2, 2 ** -7)
ACQUIRE = (2 ** -1, 2 ** -5)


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
