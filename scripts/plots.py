#!/usr/bin/env python3
"""Datasheet plots from the runs of a sign-off: DCO tuning curves, the lock transients and the spread profile at one corner."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from dco_table import cells_netlist_kind  # noqa: E402

BAND_LINE = re.compile(r"^band (\d+): (\S+) MHz at fine code 0, (\S+) MHz at fine code 256", re.M)


def band_table(log):
    rows = [(int(band), float(top), float(bottom)) for band, top, bottom in BAND_LINE.findall(Path(log).read_text())]
    if len(rows) != 32:
        raise ValueError(f"{log} holds {len(rows)} band lines, not 32")
    return np.array(rows)


def tuning(log, corner, out):
    table = band_table(log)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for band, top, bottom in table:
        axes.plot([0, 256], [top, bottom], color="tab:blue", linewidth=1)
    axes.axhspan(796, 1000, color="tab:green", alpha=0.12, label="796 to 1000 MHz")
    axes.set_xlabel("fine code (LSB)")
    axes.set_ylabel("frequency (MHz)")
    netlist = cells_netlist_kind(Path(log).parent / "cells.spice")
    axes.set_title(f"DCO bands 0 to 31, {netlist}, {corner}")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def lock(settling_log, in_lock_log, corner, out):
    settling = np.loadtxt(settling_log)
    in_lock = measure.parse_loop_log(in_lock_log)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    start = settling[0, 0]
    top.plot((settling[:, 0] - start) * 1e6, settling[:, 1], marker=".", linewidth=0.8)
    top.axvspan(0.8, 1.12, color="tab:green", alpha=0.15, label="lock window")
    top.set_xlabel("time from the first loop cycle (us)")
    top.set_ylabel("phase error (UI)")
    top.set_title(f"Settling run from 0.4 UI, real-number model fitted at {corner}")
    top.legend(loc="upper right")
    cycles = np.arange(len(in_lock.time_s))
    bottom.plot(cycles, in_lock.phase_error_ui * in_lock.period_stages, marker="o", label="phase error (steps)")
    bottom.set_xlabel("loop cycle")
    bottom.set_ylabel("TDC steps")
    bottom.set_title(f"In-lock run, every block on transistors, {corner}")
    twin = bottom.twinx()
    twin.plot(cycles, in_lock.code, color="tab:orange", marker=".", label="fine code")
    twin.set_ylabel("fine code (LSB)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spread(closed_log, open_log, corner, out, period=512, settle=1, periods=16):
    """Spread profile and its phase error over one period, averaged over 16 periods of the model bench's runs."""
    frequency = measure.profile_average(measure.read_model_log(closed_log, "frequency_hz"), period, settle, periods)
    mean_hz = float(np.mean(measure.read_model_log(closed_log, "frequency_hz")[settle * period:]))
    closed = measure.profile_average(measure.read_model_log(closed_log, "true_error_ui"), period, settle, periods)
    opened = measure.profile_average(measure.read_model_log(open_log, "true_error_ui"), period, settle, periods)
    cycles = np.arange(period)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(cycles, (frequency + mean_hz) / 1e6, linewidth=1)
    top.set_ylabel("DCO frequency (MHz)")
    top.set_title(f"Spread profile, 16 periods averaged, model bench at {corner} (model)")
    bottom.plot(cycles, closed / mean_hz * 1e12, label=f"direct point on, calibrated gain, peak {np.max(np.abs(closed)) / mean_hz * 1e12:.1f} ps")
    bottom.plot(cycles, opened / mean_hz * 1e12, label=f"direct point off, peak {np.max(np.abs(opened)) / mean_hz * 1e12:.1f} ps")
    bottom.axhspan(-4, 4, color="tab:green", alpha=0.15, label="limit, 4 ps")
    bottom.set_xlabel("reference cycle in the profile period")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dco-log", required=True, help="run.log of the dco bench")
    parser.add_argument("--settling-log", required=True, help="lock.log of the loop bench's settling run")
    parser.add_argument("--in-lock-log", required=True, help="in_lock_log.txt of the loop bench")
    parser.add_argument("--spread-log", required=True, help="spread.log of the model bench")
    parser.add_argument("--spread-open-log", required=True, help="spread_open.log of the model bench")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(args.dco_log, args.corner, out / f"dco_tuning_{args.corner}.png")
    lock(args.settling_log, args.in_lock_log, args.corner, out / f"lock_{args.corner}.png")
    spread(args.spread_log, args.spread_open_log, args.corner, out / f"spread_{args.corner}.png")


if __name__ == "__main__":
    main()
