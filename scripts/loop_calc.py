#!/usr/bin/env python3
import argparse
import math
import sys
from fractions import Fraction

import numpy as np

F_REF = 50e6
FCW = 20.0
HALF_POWER_DB = 10.0 * math.log10(0.5)
GRID_POINTS = 20001
TRACKING_GAIN_ERROR = 0.04

# lock conditions for the acquisition gear
GEAR_CYCLES = 32
LOCK_STEP_UI = 0.4
LOCK_GAIN_ERROR = 0.1
LOCK_FREQUENCY_ERROR = 1e-3
LOCK_WINDOW = (38, 59)


# LOOP EQUATIONS

# The code computed from edge k is registered at edge k+D and run by the DCO
# until k+D+1, where its phase is first measured, and the integrator already
# holds the current sample. With D = 1 this placement gives the figures the
# first gains were chosen from (4.0 MHz for 2^-2 and 2^-7, 1.96 MHz for 5/32
# and 2^-8).
#
#   y_k = alpha*e_k + I_k,  I_k = I_(k-1) + rho*e_k,  V_(k+D+1) = V_(k+D) + gain*y_k
#   H(z) = gain*((alpha + rho)*z - alpha) / (z^D*(z - 1)^2 + gain*((alpha + rho)*z - alpha))

def _check_loop(alpha, rho, gain):
    for name, value in (("alpha", alpha), ("rho", rho), ("gain", gain)):
        if value is None or not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _check_latency(latency):
    try:
        whole = int(latency)
    except (TypeError, ValueError, OverflowError):
        whole = None
    if isinstance(latency, bool) or whole is None or whole != latency or whole < 1:
        raise ValueError(f"latency must be a whole number of cycles from 1, got {latency!r}")
    return whole


def characteristic(alpha, rho, gain=1.0, latency=1):
    _check_loop(alpha, rho, gain)
    latency = _check_latency(latency)
    coefficients = np.zeros(latency + 3)
    coefficients[:3] = (1.0, -2.0, 1.0)
    coefficients[-2] += gain * (alpha + rho)
    coefficients[-1] -= gain * alpha
    return coefficients


def poles(alpha, rho, gain=1.0, latency=1):
    return np.roots(characteristic(alpha, rho, gain, latency))


def largest_pole(alpha, rho, gain, latency):
    # batched over arrays of gains, for the gear search
    alpha, rho, gain = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (alpha, rho, gain)))
    order = latency + 2
    companion = np.zeros(alpha.shape + (order, order))
    companion[..., 0, :3] = (2.0, -1.0, 0.0)
    companion[..., 0, -2] -= gain * (alpha + rho)
    companion[..., 0, -1] += gain * alpha
    companion[..., np.arange(1, order), np.arange(order - 1)] = 1.0
    return np.max(np.abs(np.linalg.eigvals(companion)), axis=-1)


def closed_loop(frequency_hz, alpha, rho, gain=1.0, f_ref=F_REF, latency=1):
    denominator = characteristic(alpha, rho, gain, latency)
    if f_ref is None or not math.isfinite(f_ref) or f_ref <= 0.0:
        raise ValueError(f"f_ref must be positive, got {f_ref!r}")
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / f_ref)
    numerator = gain * ((alpha + rho) * z - alpha)
    return numerator / np.polyval(denominator, z)


def _magnitude_db(frequency_hz, alpha, rho, gain, f_ref, latency):
    return 20.0 * np.log10(np.abs(closed_loop(frequency_hz, alpha, rho, gain, f_ref, latency)))


def bandwidth_and_peaking(alpha, rho, gain=1.0, f_ref=F_REF, latency=1):
    if np.any(np.abs(poles(alpha, rho, gain, latency)) >= 1.0):
        raise ValueError(f"loop is unstable for alpha={alpha}, rho={rho}, gain={gain}, latency={latency}")

    frequency = np.linspace(0.0, f_ref / 2.0, GRID_POINTS)
    magnitude = _magnitude_db(frequency, alpha, rho, gain, f_ref, latency)

    # 3 dB point by bisection
    below = np.nonzero(magnitude < HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB below Nyquist")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _magnitude_db(middle, alpha, rho, gain, f_ref, latency) < HALF_POWER_DB:
            high = middle
        else:
            low = middle
    bandwidth = 0.5 * (low + high)

    # peaking on a finer local grid
    peak_index = int(np.argmax(magnitude))
    step = frequency[1] - frequency[0]
    local = np.linspace(max(0.0, frequency[peak_index] - 2 * step),
                        min(f_ref / 2.0, frequency[peak_index] + 2 * step), 2001)
    peaking = float(np.max(_magnitude_db(local, alpha, rho, gain, f_ref, latency)))
    return bandwidth, peaking


def tracking_range(alpha, rho, latency=1, gain_error=TRACKING_GAIN_ERROR, f_ref=F_REF):
    # bandwidth span and worst peaking over the DCO gain error
    results = [bandwidth_and_peaking(alpha, rho, gain, f_ref, latency)
               for gain in np.linspace(1.0 - gain_error, 1.0 + gain_error, 9)]
    bandwidths = [bandwidth for bandwidth, _ in results]
    return min(bandwidths), max(bandwidths), max(peaking for _, peaking in results)


# PHASE STEP RESPONSE

def _simulate(cycles, step_ui, drift, alpha, rho, gear, gain, latency, open_loop=False):
    # numpy broadcasting lets the gear search run every pair at once
    gear_alpha, gear_rho, gear_cycles = gear if gear is not None else (alpha, rho, 0)
    alpha, rho, gain, gear_alpha, gear_rho = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (alpha, rho, gain, gear_alpha, gear_rho)))

    error = np.zeros((cycles + 1,) + alpha.shape)
    code = np.zeros((cycles + 1,) + alpha.shape)
    running = np.zeros((cycles + 1,) + alpha.shape)
    error[0] = step_ui
    integrator = np.zeros(alpha.shape)

    for k in range(cycles):
        if gear is not None and k < gear_cycles:
            a, r = gear_alpha, gear_rho
        else:
            a, r = alpha, rho
            # gear switch keeps the code continuous
            if gear is not None and gear_cycles > 0 and k == gear_cycles:
                integrator = integrator + (gear_alpha - alpha) * error[k]
        integrator = integrator + r * error[k]
        code[k] = a * error[k] + integrator

        # the preset code (zero offset) runs until the first computed code is registered
        if k >= latency:
            running[k] = code[k - latency]
        if open_loop:
            error[k + 1] = error[k] - drift
        else:
            error[k + 1] = error[k] - gain * running[k] - drift
    return error, running


def step_trace(cycles, step_ui, frequency_error, alpha, rho, gear=None, gain=1.0, fcw=FCW, latency=1,
               open_loop=False):
    _check_loop(alpha, rho, gain)
    latency = _check_latency(latency)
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
        gear = (gear_alpha, gear_rho, int(gear_cycles))

    # frequency_error > 0 means the preset DCO runs fast
    return _simulate(int(cycles), step_ui, frequency_error * fcw, alpha, rho, gear, gain, latency, open_loop)


def phase_step_response(cycles, step_ui, frequency_error, alpha, rho, gear=None, gain=1.0, fcw=FCW, latency=1):
    error, _ = step_trace(cycles, step_ui, frequency_error, alpha, rho, gear, gain, fcw, latency)
    return error


def residual_ui(cycles, step_ui, frequency_error, alpha, rho, gear=None, gain=1.0, fcw=FCW, latency=1,
                first_cycle=None):
    # worst of both preset signs, over first_cycle to cycles
    first_cycle = cycles if first_cycle is None else first_cycle
    worst = 0.0
    for sign in (1.0, -1.0):
        error = phase_step_response(cycles, step_ui, sign * frequency_error, alpha, rho, gear, gain, fcw, latency)
        worst = max(worst, float(np.max(np.abs(error[first_cycle:]))))
    return worst


# ACQUISITION GEAR SEARCH

def gain_grid():
    # every 4-bit mantissa over every shift, repeated values once
    return sorted({mantissa * 2.0 ** -shift for mantissa in range(1, 16) for shift in range(16)})


def lock_residual(gear_alpha, gear_rho, alpha, rho, latency, gear_cycles=GEAR_CYCLES):
    # worst |phase error| over the window at every corner of gain and preset error
    gear_alpha, gear_rho = np.broadcast_arrays(np.asarray(gear_alpha, dtype=float), np.asarray(gear_rho, dtype=float))
    worst = np.zeros(gear_alpha.shape)
    last = LOCK_WINDOW[1]
    with np.errstate(over="ignore", invalid="ignore"):
        for gain in (1.0 - LOCK_GAIN_ERROR, 1.0 + LOCK_GAIN_ERROR):
            for frequency_error in (LOCK_FREQUENCY_ERROR, -LOCK_FREQUENCY_ERROR):
                error, _ = _simulate(last, LOCK_STEP_UI, frequency_error * FCW, alpha, rho,
                                     (gear_alpha, gear_rho, gear_cycles), gain, latency)
                window = np.max(np.abs(error[LOCK_WINDOW[0]:last + 1]), axis=0)
                worst = np.maximum(worst, np.where(np.isfinite(window), window, np.inf))
    return worst


def acquisition_stable(gear_alpha, gear_rho, latency):
    gains = np.linspace(1.0 - LOCK_GAIN_ERROR, 1.0 + LOCK_GAIN_ERROR, 21)
    return bool(np.all(largest_pole(gear_alpha, gear_rho, gains, latency) < 1.0))


def search_gear(alpha, rho, latency, gear_cycles=GEAR_CYCLES):
    _check_loop(alpha, rho, 1.0)
    latency = _check_latency(latency)
    values = np.array(gain_grid())
    gear_alpha, gear_rho = (grid.ravel() for grid in np.meshgrid(values, values, indexing="ij"))
    worst = lock_residual(gear_alpha, gear_rho, alpha, rho, latency, gear_cycles)

    # best residual first, ties to the smaller gains
    for index in np.lexsort((gear_rho, gear_alpha, worst)):
        if not np.isfinite(worst[index]):
            break
        if acquisition_stable(gear_alpha[index], gear_rho[index], latency):
            return float(gear_alpha[index]), float(gear_rho[index]), float(worst[index])
    raise ValueError(f"no stable acquisition gear settles at latency {latency}")


# COMMAND LINE

def _number(text):
    # gains read as written in the tables (5/32) or as decimals
    try:
        return float(Fraction(text))
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Discrete ADPLL loop with normalised DCO gain.")
    parser.add_argument("--alpha", type=_number, required=True)
    parser.add_argument("--rho", type=_number, required=True)
    parser.add_argument("--gain", type=_number, default=1.0, help="DCO gain over its calibrated value")
    parser.add_argument("--fref", type=float, default=F_REF, help="reference frequency in Hz")
    parser.add_argument("--latency", type=int, default=1, help="cycles from a sample to its code at the DCO")
    parser.add_argument("--step-ui", type=float, help="phase step for the time response")
    parser.add_argument("--freq-error-ppm", type=float, default=0.0, help="preset DCO frequency error, both signs run")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--fcw", type=float, default=FCW)
    parser.add_argument("--gear-alpha", type=_number)
    parser.add_argument("--gear-rho", type=_number)
    parser.add_argument("--gear-cycles", type=int)
    parser.add_argument("--search-gear", action="store_true",
                        help="best acquisition gear on the 4-bit grid for these tracking gains")
    args = parser.parse_args(argv)

    gear_args = (args.gear_alpha, args.gear_rho, args.gear_cycles)
    if any(value is not None for value in gear_args) and any(value is None for value in gear_args):
        parser.error("--gear-alpha, --gear-rho and --gear-cycles go together")
    gear = gear_args if gear_args[0] is not None else None
    if args.search_gear and gear is not None:
        parser.error("--search-gear chooses the gear itself")

    try:
        bandwidth, peaking = bandwidth_and_peaking(args.alpha, args.rho, args.gain, args.fref, args.latency)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"peaking_db = {peaking:.4f}")
        low, high, worst_peaking = tracking_range(args.alpha, args.rho, args.latency, f_ref=args.fref)
        print(f"bandwidth_range_mhz = {low / 1e6:.3f} to {high / 1e6:.3f}")
        print(f"worst_peaking_db = {worst_peaking:.3f}")
        if args.step_ui is not None:
            residual = residual_ui(args.cycles, args.step_ui, args.freq_error_ppm * 1e-6,
                                   args.alpha, args.rho, gear, args.gain, args.fcw, args.latency)
            print(f"residual_ui = {residual:.4f}")
        if args.search_gear:
            gear_alpha, gear_rho, worst = search_gear(args.alpha, args.rho, args.latency)
            print(f"gear_alpha = {Fraction(gear_alpha)}")
            print(f"gear_rho = {Fraction(gear_rho)}")
            print(f"lock_residual_ui = {worst:.4f}")
    except ValueError as error:
        print(f"loop_calc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
