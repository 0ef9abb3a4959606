#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

F_REF = 50e6
FCW = 20.0
HALF_POWER_DB = 10.0 * math.log10(0.5)
GRID_POINTS = 20001


# LOOP EQUATIONS

# The code computed from edge k is registered at edge k+1 and run by the DCO
# until k+2, where its phase is first measured, and the integrator already
# holds the current sample. This placement gives the figures the gains were
# chosen from (4.0 MHz for 2^-2 and 2^-7, 1.96 MHz for 5/32 and 2^-8).
#
#   y_k = alpha*e_k + I_k,  I_k = I_(k-1) + rho*e_k,  V_(k+2) = V_(k+1) + gain*y_k
#   H(z) = gain*((alpha + rho)*z - alpha) / (z^3 - 2z^2 + (1 + gain*(alpha + rho))*z - gain*alpha)

def _check_loop(alpha, rho, gain):
    for name, value in (("alpha", alpha), ("rho", rho), ("gain", gain)):
        if value is None or not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def characteristic(alpha, rho, gain=1.0):
    _check_loop(alpha, rho, gain)
    return np.array([1.0, -2.0, 1.0 + gain * (alpha + rho), -gain * alpha])


def poles(alpha, rho, gain=1.0):
    return np.roots(characteristic(alpha, rho, gain))


def closed_loop(frequency_hz, alpha, rho, gain=1.0, f_ref=F_REF):
    denominator = characteristic(alpha, rho, gain)
    if f_ref is None or not math.isfinite(f_ref) or f_ref <= 0.0:
        raise ValueError(f"f_ref must be positive, got {f_ref!r}")
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / f_ref)
    numerator = gain * ((alpha + rho) * z - alpha)
    return numerator / np.polyval(denominator, z)


def _magnitude_db(frequency_hz, alpha, rho, gain, f_ref):
    return 20.0 * np.log10(np.abs(closed_loop(frequency_hz, alpha, rho, gain, f_ref)))


def bandwidth_and_peaking(alpha, rho, gain=1.0, f_ref=F_REF):
    if np.any(np.abs(poles(alpha, rho, gain)) >= 1.0):
        raise ValueError(f"loop is unstable for alpha={alpha}, rho={rho}, gain={gain}")

    frequency = np.linspace(0.0, f_ref / 2.0, GRID_POINTS)
    magnitude = _magnitude_db(frequency, alpha, rho, gain, f_ref)

    # 3 dB point by bisection
    below = np.nonzero(magnitude < HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB below Nyquist")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _magnitude_db(middle, alpha, rho, gain, f_ref) < HALF_POWER_DB:
            high = middle
        else:
            low = middle
    bandwidth = 0.5 * (low + high)

    # peaking on a finer local grid
    peak_index = int(np.argmax(magnitude))
    step = frequency[1] - frequency[0]
    local = np.linspace(max(0.0, frequency[peak_index] - 2 * step),
                        min(f_ref / 2.0, frequency[peak_index] + 2 * step), 2001)
    peaking = float(np.max(_magnitude_db(local, alpha, rho, gain, f_ref)))
    return bandwidth, peaking


# PHASE STEP RESPONSE

def phase_step_response(cycles, step_ui, frequency_error, alpha, rho, gear=None, gain=1.0, fcw=FCW):
    _check_loop(alpha, rho, gain)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    for name, value in (("step_ui", step_ui), ("frequency_error", frequency_error), ("fcw", fcw)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if gear is not None:
        gear_alpha, gear_rho, gear_cycles = gear
        _check_loop(gear_alpha, gear_rho, gain)
        if int(gear_cycles) != gear_cycles or gear_cycles < 0:
            raise ValueError(f"gear cycles must be a non-negative integer, got {gear_cycles!r}")
    cycles = int(cycles)

    # frequency_error > 0 means the preset DCO runs fast
    drift = frequency_error * fcw
    error = np.zeros(cycles + 1)
    code = np.zeros(cycles + 1)
    error[0] = step_ui
    integrator = 0.0

    for k in range(cycles):
        if gear is not None and k < gear_cycles:
            a, r = gear_alpha, gear_rho
        else:
            a, r = alpha, rho
            # gear switch keeps the code continuous
            if gear is not None and gear_cycles > 0 and k == gear_cycles:
                integrator += (gear_alpha - alpha) * error[k]
        integrator += r * error[k]
        code[k] = a * error[k] + integrator

        # the preset code (zero offset) runs during the first cycle
        running = gain * code[k - 1] if k >= 1 else 0.0
        error[k + 1] = error[k] - running - drift
    return error


def residual_ui(cycles, step_ui, frequency_error, alpha, rho, gear=None, gain=1.0, fcw=FCW):
    # worst of both preset signs
    worst = 0.0
    for sign in (1.0, -1.0):
        error = phase_step_response(cycles, step_ui, sign * frequency_error, alpha, rho, gear, gain, fcw)
        worst = max(worst, abs(error[-1]))
    return worst


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Discrete ADPLL loop with normalised DCO gain.")
    parser.add_argument("--alpha", type=float, required=True)
    parser.add_argument("--rho", type=float, required=True)
    parser.add_argument("--gain", type=float, default=1.0, help="DCO gain over its calibrated value")
    parser.add_argument("--fref", type=float, default=F_REF, help="reference frequency in Hz")
    parser.add_argument("--step-ui", type=float, help="phase step for the time response")
    parser.add_argument("--freq-error-ppm", type=float, default=0.0, help="preset DCO frequency error, both signs run")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--fcw", type=float, default=FCW)
    parser.add_argument("--gear-alpha", type=float)
    parser.add_argument("--gear-rho", type=float)
    parser.add_argument("--gear-cycles", type=int)
    args = parser.parse_args(argv)

    gear_args = (args.gear_alpha, args.gear_rho, args.gear_cycles)
    if any(value is not None for value in gear_args) and any(value is None for value in gear_args):
        parser.error("--gear-alpha, --gear-rho and --gear-cycles go together")
    gear = gear_args if gear_args[0] is not None else None

    try:
        bandwidth, peaking = bandwidth_and_peaking(args.alpha, args.rho, args.gain, args.fref)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"peaking_db = {peaking:.4f}")
        if args.step_ui is not None:
            residual = residual_ui(args.cycles, args.step_ui, args.freq_error_ppm * 1e-6,
                                   args.alpha, args.rho, gear, args.gain, args.fcw)
            print(f"residual_ui = {residual:.4f}")
    except ValueError as error:
        print(f"loop_calc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
