#!/usr/bin/env python3
"""Corner benches of pegspread: the loop bench, which fits the blocks at one corner and runs the loop on them,
and the model bench (scripts/model_bench.py).

Run by signoff as command benches (python3 scripts/corner.py loop or model), with the corner's model
header in $SIGNOFF_HEADER, the cells' schematics in $SIGNOFF_NETLIST and a run folder in
$SIGNOFF_DIR. For a run by hand, --header, --netlist and --dir give the same three.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cosim  # noqa: E402
import fit  # noqa: E402
from fit import BenchError, Corner, ngspice, spiceinit, values  # noqa: E402
import measure  # noqa: E402
import model_loop  # noqa: E402
import power  # noqa: E402

F_REF = 50e6
FCW = 20.0
Q = [f"q{i}" for i in range(47, -1, -1)]
COUNT = [f"count{i}" for i in range(4, -1, -1)]
DITHER = [f"dither{i}" for i in range(3, -1, -1)]
OUTPUT_LINES = fit.CODE_LINES + DITHER

# LOOP RUN PLAN
RESET_RELEASE = 2e-9
WAKE_EDGE = 0.3e-9        # start of the one reference pulse before the 50 MHz train
WAKE_HIGH = 3e-9          # the wake pulse falls 2.7 ns or more before the train's first rise, and fs with it
FIRST_LOOP_EDGE = 1       # the wake pulse and the train's first edge clock the reset synchroniser
PHASE_LAG = 3             # fs edges from a cycle's samples to its LOOP line, which waits for its phase error
END_MARGIN = 3e-9         # ckv edges after the last logged fs edge
START_ERROR_UI = 0.4      # phase error of the first loop cycle
IN_LOCK_CYCLES = 16       # transistor run, one spur window
# The drawn ring runs fast for about 20 ns after its .ic (ff: 350 ppm over 10 to 20 ns, 119 ppm over 20 to 40
# against 138 in the fit), so the start is read from where the fit reads its edges.
START_SETTLED = 20e-9
STEP_CYCLES = 8           # transistor step run, through the undershoot
START_PPM = 200           # largest start error of a transistor run at the fitted code
FIRST_EDGE = 7e-9         # earliest start of the train's first reference ramp
LOOP_STEP = fit.MAX_STEP  # maximum step of the transistor runs and of the DCO fit that places them
SLICE_STOP = 100e-9      # the slice bench's part of the in-lock deck
POWER_CYCLES = 5         # reference cycles of the power window, 100 ns from the first loop cycle


def reference_delay(dco, tdc, eps):
    """Start of the first reference ramp that puts the TDC fraction at eps on every fs edge of the first cycles.

    The whole deck starts from the same operating point as the fit deck, so its ckv edges follow the fit
    deck's edges at the preset code: the first it reads at t_first, then one each 1/f_code. The logic takes an edge
    between samples i and i + 1 as i + 1.5 stages old, half a stage more than the samplers hold.
    """
    frequency = dco["f_code"]
    phase = (FIRST_EDGE + tdc["fs_delay"] - tdc["input_delay"] - dco["t_first"]) * frequency
    phase += (tdc["offset_stages"] + 0.5) * tdc["step"] * frequency
    return FIRST_EDGE + ((eps - phase) % 1.0) / frequency


# LOOP DECK

def inverted_lines(preset):
    """Mask of the output lines that are 1 at the preset, in the order of the logic's output vector.

    The dither lines are 0 through reset, so none of them is inverted.
    """
    levels = fit.code_levels(preset["PRESET_BAND"], preset["PRESET_CODE"] >> 8, 1) + [0] * len(DITHER)
    return sum(1 << (len(OUTPUT_LINES) - 1 - index) for index, level in enumerate(levels) if level)


def output_cells(mask, supply="vdd"):
    cells = []
    for index, name in enumerate(OUTPUT_LINES):
        cell = "inv_2" if mask >> (len(OUTPUT_LINES) - 1 - index) & 1 else "buf_2"
        cells.append(f"xcell_{name} o_{name} 0 0 {supply} {supply} {name} sky130_fd_sc_hd__{cell}")
    return "\n".join(cells)


def loop_deck(corner, library, mask, ref_delay, stop, name, max_step, window=None):
    """The whole deck. With a power window (start, stop), each block, the output cells and the SoC's buffer
    take their own supply net and source at vdd, and the log holds their mean currents over it.
    """
    vdd = corner.vdd
    inputs = ["fs", "rst_n"] + COUNT + Q
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in OUTPUT_LINES]
    bridged = [f"o_{name}" for name in OUTPUT_LINES]
    buffers = output_cells(mask)
    loads = "\n".join(f"cin_{name} {name} 0 2.5f" for name in Q + COUNT)
    pll, pll_supply, soc_supply, saved, measures = ROOT / "spice/pll.sp", "vdd", "vdd", "", ""
    ties = ""
    if window:
        pll = corner.dir / "pll_split.sp"
        pll.write_text(power.split_supplies((ROOT / "spice/pll.sp").read_text()))
        pll_supply = " ".join(f"vdd_{block}" for block in power.BLOCKS)
        soc_supply = "vdd_soc"
        buffers = output_cells(mask, "vdd_codeline")
        sources, lines = power.supply_lines(window, vdd)
        ties = "* parts of the supply\n" + "\n".join(sources) + "\n"
        saved = " " + " ".join(f"i(vpart_{part})" for part in power.PARTS)
        measures = "\n".join(lines) + "\n"
    return f"""* pegspread closed loop at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {corner.kit}
.include {pll}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
{ties}* The logic's first loop cycle takes its reference from the samples of the fs edge before it, so the train
* starts one period before it, and a single wake pulse ahead of the train gives the reset synchroniser its
* first edge. The loop starts about 13 ns sooner than with three edges of a train from 0.3 ns.
vwake ref_wake 0 pulse(0 {vdd} {WAKE_EDGE:.4g} 1n 1n {WAKE_HIGH:.4g} 1)
vref ref_source ref_wake pulse(0 {vdd} {ref_delay:.6g} 1n 1n 9n 20n)
rref ref_source ref_in 50
ven en 0 {vdd}
vfast fast 0 0
* The runs start in lock, where the sequencer, which is not in the deck, holds the output enabled.
vclk_en clk_en 0 {vdd}
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 0.2e-9:.4g} {vdd})
rreset reset_source rst_n 1k

xpll {pll_supply} 0 ref_in en fast clk_en {' '.join(fit.CODE_LINES)}
+ {' '.join(DITHER)}
+ {' '.join(Q)}
+ {' '.join(COUNT)} fref fs ckr ckv clk_out nbias pbias {'pll_split' if window else 'pll'}

* LOADS
xsoc clk_out 0 0 {soc_supply} {soc_supply} soc_clock sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
* logic inputs, one cell input and wire each
{loads}

* LOGIC
* One threshold on every bridge input, so that a clock edge never passes through an unknown state.
abridge_in [{' '.join(inputs)}] [{' '.join(digital_in)}] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic
.model logic d_cosim simulation="{library}"
abridge_out [{' '.join(digital_out)}] [{' '.join(bridged)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=50p t_fall=50p)
* output cells of the logic, inverting where the line is 1 at the preset
{buffers}

.ic v(xpll.xdco.x0)=0
* No device bypass: it moved the ring's frequency by 0.3 % in the DCO deck.
* A loose chgtol leaves the step to the maximum step alone. With the default, the truncation check cut and
* rejected steps around the chain's edges and took 18 % more CPU for a ring 2 ppm slower (ff, first 22 ns).
.option method=trap klu chgtol=1e-12
.save v(ckv) v(fs) v(xpll.xtdc.c0) v(fref) v(xpll.xtdc.clk_a) i(vsupply){saved}
.tran 5p {stop:.6g} 0 {max_step:.3g}
.control
run
wrdata {name}_wave.txt v(ckv) v(fs) v(xpll.xtdc.c0) v(fref) v(xpll.xtdc.clk_a)
meas tran supply_avg avg i(vsupply) from={max(stop - 0.3e-6, 0):.6g} to={stop:.6g}
{measures}let points = length(time)
print points
quit
.endc
.end
"""


def run_stop(tdc, ref_delay, cycles):
    """End of a transistor run that logs this many loop cycles: the fitted time of the fs edge that writes the last
    one's line, PHASE_LAG edges after its samples, and a margin."""
    last_edge = ref_delay + (FIRST_LOOP_EDGE + cycles + PHASE_LAG - 1) / F_REF + tdc["fs_delay"]
    return last_edge + END_MARGIN


def transistor_run(corner, preset, ref_delay, stop, name, max_step, window=None):
    """The whole deck on transistors; returns the log text, CPU seconds, cycle log, and the run's edges.

    The edges are a dict of the ckv rising and falling edges, the rising edges of fs, fref and one branch of
    the samplers' clock, the chain input's edges, and the samples of every logged cycle (fs edge index, dither
    code, TDC samples).
    """
    mask = inverted_lines(preset)
    library = cosim.build(corner.dir / f"{name}_logic", preset | {"INVERTED_LINES": mask})
    log, cpu = ngspice(corner, name, loop_deck(corner, library, mask, ref_delay, stop, name, max_step, window), minutes=75)
    time_axis, wave = measure.read_wrdata(corner.dir / f"{name}_wave.txt")
    half = corner.vdd / 2
    fs_edges = cosim.fs_edge_times(time_axis, wave[:, 1], half)
    ckv_edges = measure.crossings(time_axis, wave[:, 0], half, "rise")
    rows, samples = cosim.loop_log(log, fs_edges, corner.dir / f"{name}_log.txt")
    edges = {"fs": fs_edges, "ckv_fall": measure.crossings(time_axis, wave[:, 0], half, "fall"),
             "chain": measure.crossings(time_axis, wave[:, 2], half, "rise"),
             "chain_fall": measure.crossings(time_axis, wave[:, 2], half, "fall"),
             "fref": measure.crossings(time_axis, wave[:, 3], half, "rise"),
             "clock": measure.crossings(time_axis, wave[:, 4], half, "rise"), "samples": samples}
    return log, cpu, rows, ckv_edges, edges


def top_preset_period(path=ROOT / "rtl/pll_top.sv"):
    """The preset period that pll_top gives pll_core, in stages with 6 fraction bits."""
    found = re.findall(r"localparam\s+logic\s*\[11:0\]\s*PRESET_PERIOD\s*=\s*12'd(\d+)\s*;", Path(path).read_text())
    if len(found) != 1 or not 0 < int(found[0]) < 4096:
        raise BenchError(f"{path} has no single PRESET_PERIOD of 12 bits")
    return int(found[0])


def preset_for(dco, code, period_stages, **extra):
    """The transistor runs' logic parameters. The period is the one that the logic measured at the preset codes
    before its release in the model at this corner, which the loop starts from in the chip."""
    return {"FCW": int(FCW * 65536), "PRESET_BAND": dco["band"], "PRESET_CODE": round(code * 256),
            "PRESET_INTEGRATOR": 0, "GAIN": round(F_REF / dco["lsb_hz"] * 64),
            "PERIOD": round(period_stages * 64), "SPREAD_EN": 0, "DIRECT_EN": 1} | extra


# SETTLING RUN

def model_parameters(dco, tdc, start_error, offset=0.0, first_delay=0.0, period_stages=None):
    # The model's fine bank is linear, so it is laid through the measured frequency at the preset code with the
    # local slope there. The logic's gain keeps the mean LSB, as on transistors. The dither delays, where given,
    # are the dither stage's own, which the logic takes as a sixteenth of a stage a code.
    # The settling run holds the loop at the preset codes with pll_top's preset period until the logic has
    # measured the period, as the chip does. A run that stands in for a transistor run starts the loop at once
    # with that run's period (period_stages).
    if period_stages is None:
        start = {"preset_period_stages": f"{top_preset_period() / 64:.6g}"}
    else:
        start = {"preset_period_stages": f"{period_stages:.6g}", "release_cycles": "0"}
    centre = dco["f_code"] + (dco["code"] - 128) * dco["local_lsb_hz"]
    step = tdc["step"]
    delays = {f"tdc_dither_{code}": f"{delay:.6g}" for code, delay in enumerate(tdc.get("dither", ()))}
    return delays | {"f_center": f"{centre:.9g}", f"f_band_{dco['band']}": f"{centre:.9g}",
            "fine_lsb": f"{dco['local_lsb_hz']:.6g}", "tdc_step": f"{step:.6g}", "preset_band": str(dco["band"]),
            "preset_code": str(dco["code"]), "start_error": f"{start_error:.6g}",
            "start_offset_stages": f"{offset:.4f}", "first_sample_delay": f"{first_delay:.4g}", "fcw": f"{FCW}"} | start


def settling_run(corner, dco, tdc):
    """The 1.12 us lock runs on the real-number DCO, counter and TDC fitted at this corner, real logic, from a
    phase error of +0.4 and -0.4 UI; {label: figures}, the + run under "lock"."""
    (corner.dir / "settling").mkdir(exist_ok=True)
    runs = {}
    try:
        for label, error in (("lock", START_ERROR_UI), ("lock_minus", -START_ERROR_UI)):
            runs[label] = model_loop.lock_case(corner.dir / "settling", model_parameters(dco, tdc, error), label)
    except model_loop.ModelError as error:
        raise BenchError(f"settling run: {error}") from None
    return runs


def release_period(corner, dco, tdc):
    """The period that the logic holds when its loop is released at the preset codes, in the model at this corner."""
    (corner.dir / "release").mkdir(exist_ok=True)
    try:
        run = model_loop.lock_case(corner.dir / "release", model_parameters(dco, tdc, START_ERROR_UI), "release")
    except model_loop.ModelError as error:
        raise BenchError(f"release run: {error}") from None
    return run["release_period_stages"]


def worst_lock(runs):
    """The largest frequency and phase errors over the settling runs, each with its run's label."""
    if not runs:
        raise BenchError("no settling run to judge")
    figures = {}
    for name in ("freq_error_ppm", "phase_error_steps"):
        values = [(abs(run[name]), label) for label, run in runs.items()]
        if not all(np.isfinite(value) for value, _ in values):
            raise BenchError(f"a settling run's {name} is not a number")
        figures[name] = max(values)
    return figures


# IN-LOCK RUN

def count_errors(rows):
    """Cycles whose DCO phase advance, count plus TDC fraction, is not FCW within half a UI.

    Where the fraction lies within 0.1 of a wrap at either end, the counter and the TDC may
    disagree by one count, which the logic resolves, so one UI more is allowed there.
    """
    phase = rows.count + rows.eps
    advance = np.mod(np.diff(phase) - FCW + 16, 32) - 16
    near = (rows.eps < 0.1) | (rows.eps > 0.9)
    allowed = np.where(near[1:] | near[:-1], 1.5, 0.5)
    return int(np.sum(np.abs(advance) > allowed))


def correction_sign(rows):
    """+1 when a rise of the phase error lowers the code (speeds the DCO up), as the loop needs; -1 otherwise.

    The sign is that of the regression of the code's step on the error's step, the proportional path.
    0 says that the error never moved, so the run shows no correction to judge.
    """
    error_step = np.diff(rows.phase_error_ui)
    code_step = np.diff(rows.code)
    if not np.any(error_step):
        return 0
    slope = np.sum(error_step * code_step) / np.sum(error_step * error_step)
    return 1 if slope < 0 else -1


def input_delay(ckv_edges, chain_edges, fs_edges):
    """Median delay from a ckv rising edge to the chain input's, from the nearest ckv edge to the last chain edge before each fs edge.

    The TDC fit takes this delay from an ideal 50 ps ckv edge, so the whole deck's own figure shows how far
    the DCO's slower edge moves the lock point. It may be negative where the gate trips below mid-rail.
    """
    ckv, chain = np.asarray(ckv_edges), np.asarray(chain_edges)
    delays = []
    for fs in fs_edges:
        inside = chain[chain < fs]
        if inside.size and ckv.size:
            nearest = ckv[np.argmin(np.abs(ckv - inside[-1]))]
            delays.append(inside[-1] - nearest)
    if not delays:
        raise BenchError("no chain input edge follows a ckv edge before fs")
    return float(np.median(delays))


def start_frequency_ppm(rows, ckv_edges, target):
    """Signed frequency error of the DCO from START_SETTLED to the first loop cycle, before the loop has acted."""
    return measure.frequency_error_ppm(ckv_edges, START_SETTLED, rows.time_s[0] - 1e-9, target).signed_ppm


def in_lock_run(corner, dco, tdc, period):
    """16 reference cycles and more on transistors alone, from the fitted code, in the tracking gear.

    The reference edge is placed so that the loop starts with no phase error and fs at the 0.5 UI lock point.
    """
    target = FCW * F_REF
    preset = preset_for(dco, dco["code"], period, ACQUISITION_CYCLES=0)
    delay = reference_delay(dco, tdc, 0.5)
    stop = run_stop(tdc, delay, IN_LOCK_CYCLES + 1)
    log, cpu, rows, ckv_edges, edges = transistor_run(corner, preset, delay, stop, "in_lock", dco["max_step"])
    fs_edges, chain_edges = edges["fs"], edges["chain"]
    if len(rows.time_s) < IN_LOCK_CYCLES + 1:
        raise BenchError(f"the in-lock run logged {len(rows.time_s)} loop cycles, fewer than {IN_LOCK_CYCLES + 1}")
    # exactly 16 reference cycles from the first sample of the last 17, so that fs jitter drops none
    window = (rows.time_s[-IN_LOCK_CYCLES - 1], rows.time_s[-IN_LOCK_CYCLES - 1] + IN_LOCK_CYCLES / F_REF)
    samples = (window[0] - 1e-9, window[1] + 1e-9)
    nominal = measure.reference_grid(fs_edges, 1 / F_REF, FIRST_LOOP_EDGE)
    detail = {"rows": rows, "edges": edges, "true_error_ui": measure.true_phase_error_ui(rows, ckv_edges, fs_edges, nominal)}
    return detail, {
        "start_freq_ppm": start_frequency_ppm(rows, ckv_edges, target),
        "start_error_ui": rows.phase_error_ui[0],
        "count_errors": count_errors(rows),
        "correction_sign": correction_sign(rows),
        "spur_dbc": measure.spur_dbc(ckv_edges, *window, F_REF),
        "lock_freq_ppm": measure.frequency_error_ppm(ckv_edges, *window, target)[0],
        "lock_phase_steps": measure.log_phase_error_steps(rows, *samples),
        "fs_distance_ui": measure.fs_distance_ui(fs_edges, ckv_edges, *window),
        "input_delay_ps": input_delay(ckv_edges, chain_edges, fs_edges) * 1e12,
        "power_mw": abs(values(log, ["supply_avg"])["supply_avg"]) * corner.vdd * 1e3,
        "cpu_s_per_ns": measure.cpu_seconds_per_ns(cpu, stop),
    }


# SAMPLING TRACE

def sampling_trace(rows, edges, step, offset=None, dither=None):
    """Every logged cycle's sampling: the delay that its dither code gave the samplers' clock in the whole deck,
    and where the transistor TDC and the model TDC put the newest rising edge of the chain input.

    The samplers' clock stands for the sampling instant, because the fs node itself moves by up to 15 ps with
    the DCO phase under the counter's clocked input, where the samplers' branches do not. The transistor TDC
    reads its samples. The model TDC samples the same chain input edges at the undithered instant (the
    reference edge plus the clock delay of the code-0 edges) plus the model's delay of the code (dither, s,
    for codes 0 to 15; by default a sixteenth of a stage a code, as the logic takes it), less the sampling
    offset that the transistor TDC shows. The offset is given, or else the run's mean of the edge's age at the
    clock less the transistor's reading, which the dither spreads over the stage. Ages are in stages, from the
    chain input.
    """
    samples = edges["samples"]
    if len(samples) != len(rows.time_s):
        raise BenchError(f"{len(samples)} sample words for {len(rows.time_s)} logged cycles")
    sampled = [index - 1 for index, _, _ in samples]
    codes = np.array([code for _, code, _ in samples])
    clock = measure.nearest_edges(edges["fs"][sampled], edges["clock"], 1e-9)
    chain_rise, chain_fall = edges["chain"], edges["chain_fall"]
    delays = measure.sampled_delays(clock, edges["fref"], range(clock.size))
    undithered = delays[codes == 0]
    if undithered.size == 0:
        raise BenchError("no logged cycle was sampled undithered, so the dither's delay has no origin")

    # The first cycle's sample came up to 4.4 ps early, a start-up of the deck, so the origin is taken from
    # the later undithered cycles where there are any, and the first cycle keeps its own delay.
    later = delays[1:][codes[1:] == 0]
    base = float(np.mean(later if later.size else undithered))
    first_delay = float(delays[0] - base) if codes[0] == 0 else 0.0
    instants = clock - (delays - base)
    instants[0] += first_delay

    # A rise that reaches the chain input just before the clock is not yet in the first sample, so each cycle
    # takes the one of its last three rises whose age lies nearest the reading plus the run's median offset.
    transistor, ages = [], []
    for (_, _, word), at in zip(samples, clock):
        reading = measure.newest_rise_stage(measure.sample_bits(word))
        before = chain_rise[chain_rise < at][-3:]
        if reading is None or before.size == 0:
            raise BenchError(f"the TDC samples of the clock edge at {at:.6g} s hold no rising edge")
        transistor.append(reading)
        ages.append((at - before[::-1]) / step)
    transistor = np.array(transistor)
    median = float(np.median([candidates[0] - reading for candidates, reading in zip(ages, transistor)]))
    age = np.array([candidates[np.argmin(np.abs(candidates - reading - median))]
                    for candidates, reading in zip(ages, transistor)])
    if offset is None:
        offset = float(np.mean(age - transistor))

    model_delay = codes / 16 if dither is None else np.asarray(dither)[codes] / step
    model = []
    for instant, delay in zip(instants, model_delay):
        at = instant + (delay - offset) * step
        levels = measure.chain_levels(chain_rise, chain_fall, at - (np.arange(48) + 1) * step)
        reading = measure.newest_rise_stage(levels)
        if reading is None:
            raise BenchError(f"the model TDC at {at:.6g} s holds no rising edge")
        model.append(reading)
    # readings one period apart are the same phase
    period = float(np.median(np.diff(chain_rise))) / step
    difference = transistor - np.array(model)
    difference -= period * np.round(difference / period)
    return {"code": codes, "delay_stages": (delays - base) / step, "model_delay_stages": model_delay,
            "transistor_stage": transistor, "model_stage": np.array(model), "difference_stages": difference,
            "offset_stages": offset, "age_stages": age, "residual_stages": age - offset - transistor,
            "first_delay_s": first_delay}


def pooled_offset(traces):
    """The sampling offset over every cycle of several runs of the same deck (stages)."""
    ages = np.concatenate([trace["age_stages"] - trace["transistor_stage"] for trace in traces])
    if ages.size == 0:
        raise BenchError("no sampled cycle to take the offset from")
    return float(np.mean(ages))


def start_offset(trace):
    """Where the run's first phase lay from the middle of the TDC step that the logic read (stages).

    The phase lies within the step that was read, so an offset found beyond it, by the noise of the
    offset's mean, is held just inside.
    """
    return float(np.clip(trace["residual_stages"][0], -0.49, 0.49))


def dither_slope(trace):
    """Least-squares sampling delay a code in the whole deck (stages), through the code-0 origin."""
    codes = trace["code"].astype(float)
    if not np.any(codes):
        raise BenchError("no logged cycle was dithered")
    return float(np.sum(codes * trace["delay_stages"]) / np.sum(codes * codes))


def print_trace(label, trace, true_error, logic_error):
    print(f"# {label}: cycle, dither code, sampling delay in stages in the deck and in the model, true phase error and "
          "the logic's reading in UI, newest rise in stages on the transistor TDC and on the model TDC")
    for cycle, values in enumerate(zip(trace["code"], trace["delay_stages"], trace["model_delay_stages"], true_error,
                                       logic_error, trace["transistor_stage"], trace["model_stage"])):
        code, delay, model_delay, true, logic, transistor, model = values
        print(f"#   {cycle:2d} {code:2d} {delay:7.3f} {model_delay:7.3f} {true:8.4f} {logic:8.4f} {transistor:5.1f} {model:5.1f}")
    dithered = trace["code"] != 0
    difference = trace["difference_stages"]
    print(f"{label}_dither_stages_per_code = {dither_slope(trace):.4g}")
    print(f"{label}_sampling_offset_stages = {trace['offset_stages']:.4g}")
    print(f"{label}_tdc_difference_stages = {np.mean(difference):.4g}")
    if np.any(dithered):
        print(f"{label}_tdc_difference_dithered_stages = {np.mean(difference[dithered]):.4g}")


# STEP RUN

def step_run(corner, dco, tdc, period):
    """The same codes with the 0.4 UI phase error, in the acquisition gear, for the model comparison."""
    target = FCW * F_REF
    preset = preset_for(dco, dco["code"], period)
    delay = reference_delay(dco, tdc, 0.5 - START_ERROR_UI)
    stop = run_stop(tdc, delay, STEP_CYCLES)
    _, cpu, rows, ckv_edges, edges = transistor_run(corner, preset, delay, stop, "step", dco["max_step"])
    fs_edges = edges["fs"]
    if len(rows.time_s) < STEP_CYCLES:
        raise BenchError(f"the step run logged {len(rows.time_s)} loop cycles, fewer than {STEP_CYCLES}")
    # the model reads its phase at the undithered sampling instant, so the transistor run does too
    nominal = measure.reference_grid(fs_edges, 1 / F_REF, FIRST_LOOP_EDGE)
    return {"rows": rows, "true_error_ui": measure.true_phase_error_ui(rows, ckv_edges, fs_edges, nominal),
            "edges": edges, "start_freq_ppm": start_frequency_ppm(rows, ckv_edges, target),
            "cpu_s_per_ns": measure.cpu_seconds_per_ns(cpu, stop)}


def model_in_lock(corner, dco, tdc, start_error, offset, first_delay, period):
    """The fitted model from the in-lock run's codes and first phase, in the tracking gear; its true phase errors.

    Both sides start their dither from reset with the same seed, so the model's first loop cycle takes the same code.
    """
    (corner.dir / "in_lock_model").mkdir(exist_ok=True)
    try:
        model_loop.lock_case(corner.dir / "in_lock_model", model_parameters(dco, tdc, start_error, offset, first_delay, period), "in_lock", 0)
    except model_loop.ModelError as error:
        raise BenchError(f"in-lock run on the model: {error}") from None
    return measure.read_model_log(corner.dir / "in_lock_model" / "in_lock.log", "true_error_ui")


def print_wander(transistor, model, step_ui):
    """The phase error's wander in lock on both sides, over the same loop cycles from the in-lock run's start."""
    for label, error in (("transistor", transistor), ("model", model)):
        wander = measure.lock_wander(error, FCW, step_ui)
        print(f"in_lock_{label}_rms_steps = {wander.rms_steps:.4g}")
        print(f"in_lock_{label}_peak_steps = {wander.peak_steps:.4g}")
        print(f"in_lock_{label}_drift_ppm = {wander.drift_ppm:.4g}")
    print("# cycle, true phase error in UI in lock on transistors and model: " +
          ", ".join(f"{n} {a:.3f} {b:.3f}" for n, (a, b) in enumerate(zip(transistor, model))))


def model_step(corner, dco, tdc, start_error, offset, first_delay, period):
    """The model fitted at this corner from the transistor run's own first phase; its logic's and its true phase errors."""
    (corner.dir / "step_model").mkdir(exist_ok=True)
    try:
        model_loop.lock_case(corner.dir / "step_model", model_parameters(dco, tdc, start_error, offset, first_delay, period), "step")
    except model_loop.ModelError as error:
        raise BenchError(f"step run on the model: {error}") from None
    path = corner.dir / "step_model" / "step.log"
    return measure.read_model_log(path), measure.read_model_log(path, "true_error_ui")


def loop(corner):
    spiceinit(corner)
    target = FCW * F_REF

    # block fits at this corner, on transistors
    dco = fit.fit_dco(corner, target, loop_step())
    tdc = fit.tdc_fit(corner, dco["max_step"]) | {"dither": fit.dither_delays(corner)}
    step = tdc["step"]
    print(f"loop_max_step_ps = {dco['max_step'] * 1e12:.4g}")
    print(f"fit_band = {dco['band']}")
    print(f"fit_code = {dco['code']}")
    print(f"fit_preset_error_ppm = {(dco['f_code'] / target - 1) * 1e6:.4g}")
    print(f"fit_lsb_khz = {dco['lsb_hz'] / 1e3:.4g}")
    print(f"fit_local_lsb_khz = {dco['local_lsb_hz'] / 1e3:.4g}")
    print(f"fit_step_ps = {step * 1e12:.4g}")
    print(f"fit_fs_delay_ps = {tdc['fs_delay'] * 1e12:.4g}")
    print(f"fit_input_delay_ps = {tdc['input_delay'] * 1e12:.4g}")
    print(f"fit_dither_stages_per_code = {tdc['dither'][-1] / 15 / step:.4g}")

    # settling run: real-number DCO, counter and TDC fitted above, the real logic
    settled = settling_run(corner, dco, tdc)
    print(f"# settling runs on the real-number blocks fitted at {corner.name} from +{START_ERROR_UI:g} and "
          f"-{START_ERROR_UI:g} UI: the worst of the two below")
    for label, run in settled.items():
        for name in ("start_error_ui", "freq_error_ppm", "phase_error_steps"):
            print(f"settling_{label}_{name} = {run[name]:.4g}")
    for name, (value, label) in worst_lock(settled).items():
        print(f"# {name} from the {label} run")
        print(f"{name} = {value:.4g}")
    # the transistor runs start from the period that the logic held at its release from the preset codes
    period = settled["lock"]["release_period_stages"]
    print(f"release_period_stages = {period:.6g}")

    # in-lock and step runs on transistors, side by side
    with ThreadPoolExecutor(2) as pool:
        lock_future = pool.submit(in_lock_run, corner, dco, tdc, period)
        step_future = pool.submit(step_run, corner, dco, tdc, period)
        (held, lock), stepped = lock_future.result(), step_future.result()
    print(f"# in-lock run on transistors alone, {IN_LOCK_CYCLES} reference cycles")
    for name, value in lock.items():
        print(f"{'' if name == 'spur_dbc' else 'transistor_'}{name} = {value:.4g}")

    # where each run's first phase lay within the TDC step that the logic read, from the sampling offset of both
    traces = [sampling_trace(run["rows"], run["edges"], step, dither=tdc["dither"]) for run in (held, stepped)]
    offset = pooled_offset(traces)
    lock_trace, step_trace = (sampling_trace(run["rows"], run["edges"], step, offset, tdc["dither"])
                              for run in (held, stepped))
    print(f"sampling_offset_stages = {offset:.4g}")
    print(f"in_lock_start_offset_stages = {start_offset(lock_trace):.4g}")
    print(f"step_start_offset_stages = {start_offset(step_trace):.4g}")
    print(f"in_lock_first_sample_delay_ps = {lock_trace['first_delay_s'] * 1e12:.4g}")
    print(f"step_first_sample_delay_ps = {step_trace['first_delay_s'] * 1e12:.4g}")

    # in lock, transistors against the model from the same start
    cycles = IN_LOCK_CYCLES + 1
    in_lock_model = model_in_lock(corner, dco, tdc, held["rows"].phase_error_ui[0], start_offset(lock_trace),
                                  lock_trace["first_delay_s"], period)
    print(f"# in-lock run on transistors against the model from its codes, first phase and dither seed, "
          f"{cycles} loop cycles")
    print_wander(held["true_error_ui"][:cycles], in_lock_model[:cycles], step * target)
    print_trace("in_lock", lock_trace, held["true_error_ui"], held["rows"].phase_error_ui)

    # step response, transistors against the model
    # The logic's errors are whole TDC steps on both sides, so the row compares the true phase errors.
    logic = stepped["rows"].phase_error_ui[:STEP_CYCLES]
    transistor = stepped["true_error_ui"][:STEP_CYCLES]
    model_logic, model = model_step(corner, dco, tdc, logic[0], start_offset(step_trace), step_trace["first_delay_s"],
                                    period)
    print(f"# step run on transistors, {STEP_CYCLES} loop cycles in the acquisition gear, against the model")
    print(f"transistor_step_start_freq_ppm = {stepped['start_freq_ppm']:.4g}")
    print(f"transistor_step_start_error_ui = {logic[0]:.4g}")
    print(f"transistor_step_cpu_s_per_ns = {stepped['cpu_s_per_ns']:.4g}")
    print("# cycle, logic's phase error in UI on transistors and model: " +
          ", ".join(f"{n} {a:.3f} {b:.3f}" for n, (a, b) in enumerate(zip(logic, model_logic))))
    print("# cycle, true phase error in UI on transistors and model: " +
          ", ".join(f"{n} {a:.3f} {b:.3f}" for n, (a, b) in enumerate(zip(transistor, model))))
    print_trace("step", step_trace, stepped["true_error_ui"], stepped["rows"].phase_error_ui)
    print(f"model_logic_error_pct = {measure.model_error_pct(model_logic, logic):.4g}")
    print(f"model_error_pct = {measure.model_error_pct(model, transistor):.4g}")
    check_start({"in-lock": lock["start_freq_ppm"], "step": stepped["start_freq_ppm"]})


# SLICE

def loop_step():
    """The loop's maximum step, or max_step_ps where a run by hand sets it to compare the figures at another step."""
    return float(os.environ.get("SIGNOFF_MAX_STEP_PS", LOOP_STEP * 1e12)) * 1e-12


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def slice_run(corner):
    """The fit and the first 100 ns of the in-lock deck at one maximum step (max_step_ps, default the loop's).

    Run outside CI with `signoff sim signoff/pegspread.toml slice --at max_step_ps=10,20`, to time the
    transistor deck and to see how far the whole deck runs from the fit that places it at that step.
    """
    spiceinit(corner)
    step = loop_step()
    target = FCW * F_REF
    start = children_cpu()
    dco = fit.fit_dco(corner, target, step)
    tdc = fit.tdc_fit(corner, step)
    fitted = children_cpu()
    preset = preset_for(dco, dco["code"], release_period(corner, dco, tdc), ACQUISITION_CYCLES=0)
    delay = reference_delay(dco, tdc, 0.5)
    _, cpu, rows, ckv_edges, _ = transistor_run(corner, preset, delay, SLICE_STOP, "slice", step)
    print(f"slice_max_step_ps = {step * 1e12:.4g}")
    print(f"fit_band = {dco['band']}")
    print(f"fit_code = {dco['code']}")
    print(f"fit_preset_error_ppm = {(dco['f_code'] / target - 1) * 1e6:.4g}")
    print(f"fit_cpu_s = {fitted - start:.4g}")
    print(f"slice_cpu_s = {cpu:.4g}")
    print(f"slice_cpu_s_per_ns = {measure.cpu_seconds_per_ns(cpu, SLICE_STOP):.4g}")
    print(f"slice_start_freq_ppm = {start_frequency_ppm(rows, ckv_edges, target):.4g}")
    print(f"slice_start_error_ui = {rows.phase_error_ui[0]:.4g}")


# POWER

def logic_netlist(standin):
    """The routed netlist and its parasitics, or a stand-in netlist named by hand, which has no parasitics."""
    if standin:
        return Path(standin), None
    missing = [str(path) for path in (power.ROUTED_NETLIST, power.ROUTED_SPEF) if not path.is_file()]
    if missing:
        raise BenchError(f"no routed logic for the power bench: {', '.join(missing)} (run the flow first)")
    return power.ROUTED_NETLIST, power.ROUTED_SPEF


def power_transistors(corner):
    """The fits, then the whole deck at the fitted codes with the spread on, the supply split by part."""
    target = FCW * F_REF
    dco = fit.fit_dco(corner, target, loop_step())
    tdc = fit.tdc_fit(corner, dco["max_step"])
    preset = preset_for(dco, dco["code"], release_period(corner, dco, tdc), ACQUISITION_CYCLES=0, SPREAD_EN=1)
    delay = reference_delay(dco, tdc, 0.5)
    start = delay + FIRST_LOOP_EDGE / F_REF
    window = (start, start + POWER_CYCLES / F_REF)
    log, cpu, rows, ckv_edges, _ = transistor_run(corner, preset, delay, window[1] + 1e-9, "power", dco["max_step"], window)
    return dco, log, cpu, rows, ckv_edges, window


def power_logic(corner, standin):
    """The logic's power from OpenSTA, with the activity of its own netlist in lock with the spread on."""
    netlist, spef = logic_netlist(standin)
    work = corner.dir / "logic_power"
    vcd = power.logic_activity(work, netlist)
    figures, annotated = power.logic_power(work, netlist, spef, vcd)
    return dict(figures, **power.netlist_cells(netlist)), annotated


def power_run(corner, standin=None):
    """Supply power at 1 GHz with the spread on: the transistor deck by part, and the logic from OpenSTA.

    The window is 100 ns of lock, so it sees the sigma-delta and the spread's code steps, but not the
    97.7 kHz triangle's whole sweep. The SoC's clock buffer is printed apart and left out of the total.
    A stand-in netlist, named by hand, prints its total under another name, which no row reads.
    """
    spiceinit(corner)
    logic_netlist(standin)
    with ThreadPoolExecutor(2) as pool:
        deck_future = pool.submit(power_transistors, corner)
        logic_future = pool.submit(power_logic, corner, standin)
        dco, log, cpu, rows, ckv_edges, window = deck_future.result()
        logic, annotated = logic_future.result()
    parts, supply = power.supply_parts(log, corner.vdd)
    transistors = supply - parts["soc"]
    print(f"fit_band = {dco['band']}")
    print(f"fit_code = {dco['code']}")
    print(f"# whole deck from {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns, spread on, {len(rows.time_s)} loop cycles")
    print(f"start_freq_ppm = {start_frequency_ppm(rows, ckv_edges, FCW * F_REF):.4g}")
    print(f"count_errors = {count_errors(rows)}")
    print(f"code_span = {np.ptp(rows.code):.4g}")
    for part in power.PARTS:
        print(f"{part}_mw = {parts[part]:.4g}")
    print(f"supply_mw = {supply:.4g}")
    print(f"transistor_mw = {transistors:.4g}")
    print(f"transistor_cpu_s = {cpu:.4g}")
    for name in ("flops", "clock_gates"):
        print(f"logic_{name} = {logic.pop(name)}")
    for name, value in logic.items():
        print(f"logic_{name}_mw = {value:.4g}")
    print(f"logic_annotated_pins = {annotated}")
    if standin:
        print(f"# logic from the stand-in netlist {standin}, without parasitics")
        print(f"standin_total_mw = {transistors + logic['total']:.4g}")
    else:
        print(f"total_mw = {transistors + logic['total']:.4g}")
    check_start({"power": start_frequency_ppm(rows, ckv_edges, FCW * F_REF)})


def check_start(start_ppm):
    """A run that does not start at the fitted frequency shows neither lock nor the model's step."""
    late = [name for name, ppm in start_ppm.items() if not abs(ppm) <= START_PPM]
    if late:
        raise BenchError(f"the {' and '.join(late)} run started more than {START_PPM:g} ppm from {FCW * F_REF / 1e6:g} MHz")


def print_bench_cpu():
    """CPU of this process and of every child it waited for, read by scripts/cpu_minutes.py, also after a failure."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# bench CPU: {seconds:.1f} s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "model", "slice", "power"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--logic-netlist", help="power bench by hand: a stand-in netlist of pll_top, no parasitics")
    args = parser.parse_args()
    try:
        if args.bench == "model":
            import model_bench
            model_bench.run(Corner(args))
        elif args.bench == "slice":
            slice_run(Corner(args))
        elif args.bench == "power":
            power_run(Corner(args), args.logic_netlist)
        else:
            loop(Corner(args))
    except (BenchError, cosim.CosimError, power.PowerError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 1
    finally:
        print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
