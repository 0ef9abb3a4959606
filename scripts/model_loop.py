#!/usr/bin/env python3

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_parameters.sv", "model/loop_figures.sv", "model/dco_model.sv", "model/tdc_model.sv",
                 "model/counter_model.sv", "model/loop_tb.sv"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
# The direct point goes through four registers to the code registers (rtl/pll_core.sv), so the reference
# accumulator takes each spread sample four cycles after the direct point.
NOMINAL_DELAY = 4
SWEEP_DELAYS = (NOMINAL_DELAY - 1, NOMINAL_DELAY, NOMINAL_DELAY + 1)
ONE_OFF_PS = 4.0     # the spread error that one cycle of misalignment must reach


class ModelError(Exception):
    pass


def read_parameters(path):
    """Parameter file as an ordered dict; a line that is not "name value" is an error."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got '{text}'")
        try:
            float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        parameters[fields[0]] = fields[1]
    return parameters


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))


def parse_figures(text, required):
    """The "name = number" lines of a run; every required name must be present."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


def compile_model(work, delay, phase_sampled=False, acquisition_cycles=32):
    vvp = work / f"loop_tb_delay{delay}{'_phase' if phase_sampled else ''}_acquire{acquisition_cycles}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / name) for name in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_tb", f"-Ploop_tb.SPREAD_DELAY={delay}",
                           f"-Ploop_tb.PHASE_SAMPLED={int(phase_sampled)}",
                           f"-Ploop_tb.ACQUISITION_CYCLES={acquisition_cycles}", "-o", str(vvp), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:600]}")
    return vvp


def run_model(work, vvp, parameters, name, required):
    parameter_file = work / f"{name}.params"
    write_parameters(parameter_file, parameters)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+log={work / name}.log"],
                          capture_output=True, text=True, cwd=work, timeout=3600)
    if done.returncode or "FATAL" in done.stdout:
        raise ModelError(f"{name}: vvp failed: {(done.stdout + done.stderr).strip()[-600:]}")
    return parse_figures(done.stdout, required)


def lock_case(work, base, label="lock", acquisition_cycles=32):
    vvp = compile_model(work, NOMINAL_DELAY, acquisition_cycles=acquisition_cycles)
    parameters = dict(base, spread_en="0")
    names = ("start_error_ui", "freq_error_ppm", "phase_error_steps", "true_phase_error_steps", "release_period_stages")
    figures = run_model(work, vvp, parameters, label, names)
    return {name: figures[name] for name in names}


def spread_case(work, base):
    # The phase form runs the same model without events at the DCO rate, in half the time.
    vvp = compile_model(work, NOMINAL_DELAY, phase_sampled=True)
    required = ["spread_error_ps", "spread_rms_ps", "spread_periods"]
    closed = run_model(work, vvp, dict(base, spread_en="1", direct_en="1"), "spread", required)
    opened = run_model(work, vvp, dict(base, spread_en="1", direct_en="0"), "spread_open", required)
    return {"spread_error_ps": closed["spread_error_ps"], "spread_rms_ps": closed["spread_rms_ps"],
            "spread_open_ps": opened["spread_error_ps"], "spread_periods": closed["spread_periods"]}


def delay_sweep(work, base):
    """Spread error against the delay of the reference path, with the TDC model and with an exact fraction."""
    figures = {}
    for delay in SWEEP_DELAYS:
        vvp = compile_model(work, delay, phase_sampled=True)
        for label, extra in (("", {}), ("_ideal", {"ideal_fraction": "1"})):
            result = run_model(work, vvp, dict(base, spread_en="1", direct_en="1", **extra),
                               f"sweep{label}_delay{delay}", ["spread_error_ps", "spread_rms_ps"])
            figures[f"sweep{label}_delay{delay}_error_ps"] = result["spread_error_ps"]
            figures[f"sweep{label}_delay{delay}_rms_ps"] = result["spread_rms_ps"]
    figures["sweep_best_delay"] = float(best_delay(figures))
    figures["sweep_ideal_best_delay"] = float(best_delay(figures, "_ideal"))
    return figures


def best_delay(figures, label=""):
    """Delay with the lowest rms of the averaged profile; a tie is an error."""
    values = [(figures[f"sweep{label}_delay{delay}_rms_ps"], delay) for delay in SWEEP_DELAYS]
    values.sort()
    if values[0][0] == values[1][0]:
        raise ModelError("the delay sweep has no single minimum")
    return values[0][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop model runs and their figures")
    parser.add_argument("--params", help="parameter file of 'name value' lines (defaults: tt targets)")
    parser.add_argument("--case", choices=["lock", "spread", "sweep", "all"], default="all")
    parser.add_argument("--work", help="folder for logs (default: a temporary folder)")
    args = parser.parse_args(argv)

    try:
        base = read_parameters(args.params) if args.params else {}
        with tempfile.TemporaryDirectory() as temporary:
            work = Path(args.work or temporary).resolve()
            work.mkdir(parents=True, exist_ok=True)
            figures = {}
            if args.case in ("lock", "all"):
                figures.update(lock_case(work, base))
            if args.case in ("spread", "all"):
                figures.update(spread_case(work, base))
            if args.case in ("sweep", "all"):
                figures.update(delay_sweep(work, base))
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_loop.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
