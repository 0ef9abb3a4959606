#!/usr/bin/env python3
"""Closed loop in ngspice with behavioural stand-ins for the analog blocks and the real logic in d_cosim.

The DCO is an XSPICE controlled oscillator whose frequency follows the code lines, the TDC a line of
48 digital delays sampled by flip-flops at fs, and the counter a ripple of toggle flip-flops resampled
and retimed as the transistor counter is. It is the fast check of the loop and the deck on which the
spread is shown with the direct point on and off.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cosim  # noqa: E402
import measure  # noqa: E402

F_REF = 50e6
FCW = 20.0
F_CENTRE = 1e9            # band 16, fine code 128
BAND_STEP = 25e6
LSB = 240e3
STEP = 40e-12             # TDC stage
WINDOW_DELAY = 2.5e-9     # fref to fs, longer than 48 stages
PROFILE = 512             # reference cycles in one spread period

BAND = [f"band{i}" for i in range(4, -1, -1)]
THERM = [f"therm{i}" for i in range(15, -1, -1)]
SUB = [f"sub{i}" for i in range(3, -1, -1)]
CODE_LINES = BAND + THERM + SUB


TYPICAL = {"band": 16, "f_top": F_CENTRE + 128 * LSB, "lsb_hz": LSB, "band_step": BAND_STEP, "step": STEP,
           "window": WINDOW_DELAY}


def control_expression(fit):
    """Control voltage of the oscillator, in GHz: the fitted band's line through code 0, shifted by whole bands."""
    band = " + ".join(f"{1 << i}*v(a_band{i})" for i in range(5))
    units = " + ".join(f"v(a_therm{i})" for i in range(16))
    sub = " + ".join(f"{1 << i}*v(a_sub{i})" for i in range(4))
    return (f"({fit['f_top']:.9g} + {fit['band_step']:.6g}*(({band}) - {fit['band']})"
            f" - {fit['lsb_hz']:.9g}*(16*({units}) + ({sub})))/1e9")


def deck(library, stop, fit=TYPICAL, ref_delay=0.3e-9):
    stages = []
    for i in range(48):
        source = "d_ckv" if i == 0 else f"tap{i - 1}"
        stages.append(f"astage{i} {source} tap{i} stage")
        stages.append(f"asample{i} tap{i} d_fs null null d_q{i} null sample")
    counter = []
    for i in range(5):
        clock = "d_ckv" if i == 0 else f"bitn{i - 1}"
        counter.append(f"abit{i} one {clock} null null bit{i} bitn{i} toggle")
        counter.append(f"aretime{i} bit{i} d_ckr null null d_count{i} null sample")
    inputs = ["d_fs", "d_rst_n"] + [f"d_count{i}" for i in range(4, -1, -1)] + [f"d_q{i}" for i in range(47, -1, -1)]
    outputs = [f"d_{name}" for name in CODE_LINES]
    analog = [f"a_{name}" for name in CODE_LINES]
    return f"""* pegspread closed loop, behavioural stand-ins
vref ref_source 0 pulse(0 1 {ref_delay:.6g} 0.1n 0.1n 9.9n 20n)
vreset reset_source 0 pwl(0 0 25n 0 25.1n 1)
abridge_ref [ref_source reset_source] [d_fref d_rst_n] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup

* DCO
bcontrol control 0 v={control_expression(fit)}
aoscillator control d_ckv dco
.model dco d_osc(cntl_array=[0 2] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* TDC
awindow d_fref d_fs window
.model window d_buffer(rise_delay={fit['window']:.4g} fall_delay={fit['window']:.4g})
.model stage d_buffer(rise_delay={fit['step']:.4g} fall_delay={fit['step']:.4g})
.model sample d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
{chr(10).join(stages)}

* COUNTER
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
{chr(10).join(counter)}
aresample d_fs d_ckv null null resampled null sample
ackvb d_ckv ckvb invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
ackr resampled ckvb null null d_ckr null sample

* LOGIC
alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic
.model logic d_cosim simulation="{library}"
abridge_out [{' '.join(outputs)}] [{' '.join(analog)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
{chr(10).join(f"rload_{name} a_{name} 0 1meg" for name in CODE_LINES)}

* EDGES FOR MEASUREMENT
abridge_edges [d_ckv d_fs] [ckv fs] bridge_edges
.model bridge_edges dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
rload_ckv ckv 0 1meg
rload_fs fs 0 1meg

.tran 1n {stop:.6g} 0 1n
.control
run
wrdata edges.txt v(ckv) v(fs)
quit
.endc
.end
"""


def run(folder, preset, stop, fit=TYPICAL, ref_delay=0.3e-9):
    """One behavioural loop run; returns the cycle log and the ckv rising edges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    library = cosim.build(folder / "logic", preset)
    (folder / "loop.sp").write_text(deck(library, stop, fit, ref_delay))
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / "loop.log").write_text(text)
    if done.returncode:
        raise RuntimeError(f"ngspice failed, see {folder / 'loop.log'}")
    time_axis, edges = measure.read_wrdata(folder / "edges.txt")
    fs_edges = cosim.fs_edge_times(time_axis, edges[:, 1], 0.5)
    ckv_edges = measure.crossings(time_axis, edges[:, 0], 0.5, "rise")
    return cosim.loop_log(text, fs_edges, folder / "loop_log.txt"), ckv_edges


def preset_for(fit, code, spread, direct):
    return {"FCW": int(FCW * 65536), "PRESET_BAND": fit["band"], "PRESET_CODE": round(code * 256),
            "PRESET_INTEGRATOR": 0, "GAIN": round(F_REF / fit["lsb_hz"] * 64),
            "PERIOD": round(1 / (FCW * F_REF * fit["step"]) * 64), "SPREAD_EN": int(spread), "DIRECT_EN": int(direct)}


def profile_error_ps(rows, periods):
    """Peak of the phase error averaged over whole spread periods, at 1 GHz."""
    tail = rows.phase_error_ui[-periods * PROFILE:]
    if len(tail) < periods * PROFILE:
        raise ValueError("the run holds fewer spread periods than asked")
    mean = tail.reshape(periods, PROFILE).mean(axis=0)
    return float(np.max(np.abs(mean)) / F_CENTRE * 1e12)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default="build/behavioural")
    parser.add_argument("--periods", type=int, default=3)
    args = parser.parse_args()
    folder = Path(args.dir)

    rows, _ = run(folder / "lock", preset_for(TYPICAL, 128, False, True), 1.3e-6)
    since = rows.time_s - rows.time_s[0]
    window = rows.phase_error_ui[(since >= 0.8e-6) & (since <= 1.12e-6)]
    print(f"behavioural lock: start error {rows.phase_error_ui[0]:.3f} UI, "
          f"largest |error| from 0.8 to 1.12 us {np.max(np.abs(window)):.4f} UI")
    stop = (40 + (args.periods + 1) * PROFILE) / F_REF
    for direct, name in ((True, "spread_error_ps"), (False, "spread_open_ps")):
        rows, _ = run(folder / name, preset_for(TYPICAL, 128, True, direct), stop)
        print(f"{name} = {profile_error_ps(rows, args.periods):.4g}")
    print(f"behavioural deck, {args.periods} spread periods averaged after one settling period")


if __name__ == "__main__":
    main()
