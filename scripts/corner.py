#!/usr/bin/env python3
"""Corner benches of pegspread: fit the blocks at one corner, then run the loop on them.

Run by signoff as a command bench (python3 scripts/corner.py loop), with the corner's model
header in $SIGNOFF_HEADER, the cells' schematics in $SIGNOFF_NETLIST and a run folder in
$SIGNOFF_DIR. For a run by hand, --header, --netlist and --dir give the same three.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cosim  # noqa: E402
import measure  # noqa: E402
import model_loop  # noqa: E402

F_REF = 50e6
FCW = 20.0
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

BAND = [f"band{i}" for i in range(4, -1, -1)]
THERM = [f"therm{i}" for i in range(15, -1, -1)]
SUB = [f"sub{i}" for i in range(3, -1, -1)]
CODE_LINES = BAND + THERM + SUB
Q = [f"q{i}" for i in range(47, -1, -1)]
COUNT = [f"count{i}" for i in range(4, -1, -1)]

# LOOP RUN PLAN
RESET_RELEASE = 2e-9
START_ERROR_UI = 0.4      # phase error of the first loop cycle
MAX_STEP = 20e-12
IN_LOCK_CYCLES = 16       # transistor run, one spur window


class BenchError(RuntimeError):
    pass


# SETUP

class Corner:
    def __init__(self, args):
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.header = Path(os.environ.get("SIGNOFF_HEADER", args.header or ""))
        self.netlist = Path(os.environ.get("SIGNOFF_NETLIST", args.netlist or ""))
        self.dir = Path(os.environ.get("SIGNOFF_DIR", args.dir or ""))
        for path, what in ((self.header, "model header"), (self.netlist, "cell netlist")):
            if not path.is_file():
                raise BenchError(f"no {what} at '{path}'")
        self.dir.mkdir(parents=True, exist_ok=True)
        self.kit = self.dir / "kit_cells.spice"
        named = set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "benches/tdc.sp").read_text()))
        self.kit.write_text(kit_subckts(sorted(named | {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16"})))


def kit_subckts(names):
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        found.append(match[0])
    return "\n".join(found) + "\n"


def ngspice(corner, name, body, minutes=60):
    """Run one deck in the corner's folder; return its log text and the CPU seconds it took."""
    deck = corner.dir / f"{name}.sp"
    deck.write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir, capture_output=True, text=True,
                          timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(corner.dir)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (corner.dir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice {name} failed ({done.returncode}): {bad[:2]}; see {corner.dir / (name + '.log')}")
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"# {name}: {cpu:.1f} s CPU, {time.time() - start:.1f} s wall")
    return log, cpu


def spiceinit(corner):
    (corner.dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\nset ngbehavior=hsa\n")


def values(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"the log has no value {name}")
        number = float(match[1])
        if number != number:
            raise BenchError(f"{name} is not a number")
        found[name] = number
    return found


def code_levels(band, code, vdd):
    """Static levels of the code lines for a band and an integer fine code."""
    units, sub = divmod(code, 16)
    bits = [(band >> i) & 1 for i in range(4, -1, -1)]
    bits += [int(units > k) for k in range(15, -1, -1)]
    bits += [(sub >> i) & 1 for i in range(3, -1, -1)]
    return [vdd * bit for bit in bits]


# DCO FIT

def dco_deck(corner, band, code, stop=70e-9):
    levels = code_levels(band, code, corner.vdd)
    sources = "\n".join(f"vc_{name} {name} 0 {level:.4f}" for name, level in zip(CODE_LINES, levels))
    return f"""* pegspread DCO point at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {corner.kit}
vsupply vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
vfast fast 0 0
{sources}
xbias vdd 0 en fast nbias pbias bias
xdco vdd 0 en nbias {' '.join(CODE_LINES)} ckv dco
xoutbuf vdd 0 ckv clk_out outbuf
xsoc clk_out 0 0 vdd vdd soc_clock sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
* TDC input gate and counter flops, estimated
cload ckv 0 25f
.ic v(xdco.x0)=0
.option method=trap
.tran 5p {stop:.4g} 0 {MAX_STEP:.3g}
.control
run
meas tran t_first when v(ckv)={corner.vdd / 2} rise=20
meas tran t_last when v(ckv)={corner.vdd / 2} rise=60
let f_mhz = 40 / (t_last - t_first) / 1e6
print f_mhz
quit
.endc
.end
"""


def dco_frequency(corner, band, code):
    log, _ = ngspice(corner, f"dco_b{band}_c{code}", dco_deck(corner, band, code))
    return values(log, ["f_mhz"])["f_mhz"] * 1e6


def fit_dco(corner, target):
    """Band by bisection at mid code, then the fine code by interpolation between the rails."""
    low, high = 0, 31
    while low < high:
        band = (low + high + 1) // 2
        if dco_frequency(corner, band, 128) <= target:
            low = band
        else:
            high = band - 1
    band = low
    f_top, f_bottom = dco_frequency(corner, band, 0), dco_frequency(corner, band, 256)
    if not f_bottom <= target <= f_top:
        band = min(band + 1, 31) if target > f_top else max(band - 1, 0)
        f_top, f_bottom = dco_frequency(corner, band, 0), dco_frequency(corner, band, 256)
    if not f_bottom <= target <= f_top:
        raise BenchError(f"no band brackets {target / 1e6:.1f} MHz (band {band}: {f_bottom / 1e6:.1f} to {f_top / 1e6:.1f} MHz)")
    lsb = (f_top - f_bottom) / 256

    # The fine bank is not linear, so the interpolated code is measured and moved by the mean LSB, twice at most.
    code = min(max(round((f_top - target) / lsb), 0), 256)
    for _ in range(2):
        f_code = dco_frequency(corner, band, code)
        if abs(f_code / target - 1) <= 0.5e-3:
            break
        code = min(max(code + round((f_code - target) / lsb), 0), 256)
    else:
        f_code = dco_frequency(corner, band, code)
    return {"band": band, "code": code, "lsb_hz": lsb, "f_top": f_top, "f_bottom": f_bottom, "f_code": f_code}


# TDC FIT

def tdc_step(corner):
    deck = (ROOT / "benches/tdc.sp").read_text().split("\n", 1)[1]
    body = f"* pegspread TDC step at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n.include {corner.kit}\n{deck}"
    log, _ = ngspice(corner, "tdc_step", body)
    return values(log, ["step_ps"])["step_ps"] * 1e-12


# LOOP DECK

def loop_deck(corner, library, ref_delay, stop):
    vdd = corner.vdd
    inputs = ["fs", "rst_n"] + COUNT + Q
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in CODE_LINES]
    bridged = [f"o_{name}" for name in CODE_LINES]
    buffers = "\n".join(f"xbuf_{name} o_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in CODE_LINES)
    loads = "\n".join(f"cin_{name} {name} 0 2.5f" for name in Q + COUNT)
    return f"""* pegspread closed loop at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {corner.kit}
.include {ROOT / 'spice/pll.sp'}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {ref_delay:.6g} 1n 1n 9n 20n)
rref ref_source ref_in 50
ven en 0 {vdd}
vfast fast 0 0
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 0.2e-9:.4g} {vdd})
rreset reset_source rst_n 1k

xpll vdd 0 ref_in en fast {' '.join(CODE_LINES)}
+ {' '.join(Q)}
+ {' '.join(COUNT)} fref fs ckr ckv clk_out nbias pbias pll

* LOADS
xsoc clk_out 0 0 vdd vdd soc_clock sky130_fd_sc_hd__clkbuf_16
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
* output cells of the logic
{buffers}

.ic v(xpll.xdco.x0)=0
* No device bypass: it moved the ring's frequency by 0.3 % in the DCO deck.
.option method=trap klu
.save v(ckv) v(fs) i(vsupply)
.tran 5p {stop:.6g} 0 {MAX_STEP:.3g}
.control
run
wrdata loop_wave.txt v(ckv) v(fs)
meas tran supply_avg avg i(vsupply) from={max(stop - 0.3e-6, 0):.6g} to={stop:.6g}
let points = length(time)
print points
quit
.endc
.end
"""


def transistor_run(corner, preset, ref_delay, stop, name):
    """The whole deck on transistors; returns the log text, CPU seconds, cycle log, ckv and fs edges."""
    library = cosim.build(corner.dir / f"{name}_logic", preset)
    log, cpu = ngspice(corner, name, loop_deck(corner, library, ref_delay, stop), minutes=110)
    time_axis, wave = measure.read_wrdata(corner.dir / "loop_wave.txt")
    (corner.dir / "loop_wave.txt").rename(corner.dir / f"{name}_wave.txt")
    fs_edges = cosim.fs_edge_times(time_axis, wave[:, 1], corner.vdd / 2)
    ckv_edges = measure.crossings(time_axis, wave[:, 0], corner.vdd / 2, "rise")
    rows = cosim.loop_log(log, fs_edges, corner.dir / f"{name}_log.txt")
    return log, cpu, rows, ckv_edges, fs_edges


def preset_for(dco, step, code, **extra):
    return {"FCW": int(FCW * 65536), "PRESET_BAND": dco["band"], "PRESET_CODE": round(code * 256),
            "PRESET_INTEGRATOR": 0, "GAIN": round(F_REF / dco["lsb_hz"] * 64),
            "PERIOD": round(1 / (FCW * F_REF * step) * 64), "SPREAD_EN": 0, "DIRECT_EN": 1} | extra


# SETTLING RUN

def settling_run(corner, dco, step):
    """The 1.12 us lock run on the real-number DCO, counter and TDC fitted at this corner, real logic."""
    (corner.dir / "settling").mkdir(exist_ok=True)
    # The model's fine bank is linear, so it is laid through the measured frequency at the preset code.
    centre = dco["f_code"] + (dco["code"] - 128) * dco["lsb_hz"]
    parameters = {"f_center": f"{centre:.9g}", f"f_band_{dco['band']}": f"{centre:.9g}",
                  "fine_lsb": f"{dco['lsb_hz']:.6g}", "tdc_step": f"{step:.6g}", "preset_band": str(dco["band"]),
                  "preset_code": str(dco["code"]), "start_error": f"{START_ERROR_UI}", "fcw": f"{FCW}"}
    try:
        return model_loop.lock_case(corner.dir / "settling", parameters)
    except model_loop.ModelError as error:
        raise BenchError(f"settling run: {error}") from None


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


def in_lock_run(corner, dco, step):
    """16 reference cycles and more on transistors alone, from the fitted code, in the tracking gear.

    A probe up to the first loop cycle reads the start phase, and the reference edge is then delayed
    so that the loop starts with no phase error and fs at mid-period of ckv.
    """
    target = FCW * F_REF
    code = dco["code"] + (dco["f_code"] - target) / dco["lsb_hz"]
    preset = preset_for(dco, step, code, ACQUISITION_CYCLES=0)
    _, _, rows, ckv_edges, _ = transistor_run(corner, preset, 0.3e-9, RESET_RELEASE + 2 * 20e-9 + 10e-9,
                                              "in_lock_probe")

    # The DCO runs faster in the whole deck than in the fit deck, for a cause not found yet, so the code is
    # corrected by the probe's own frequency, and the start phase is predicted for the corrected code.
    first = rows.time_s[0]
    _, probe_ppm = measure.frequency_error_ppm(ckv_edges, 10e-9, first - 1e-9, target)
    offset = probe_ppm * 1e-6 * target
    code += offset / dco["lsb_hz"]
    preset = preset_for(dco, step, code, ACQUISITION_CYCLES=0)
    ref_delay = 0.3e-9 + ((rows.phase_error_ui[0] + offset * first) % 1.0) / target
    stop = RESET_RELEASE + 2 * 20e-9 + (IN_LOCK_CYCLES + 1) * 20e-9 + 2e-9
    log, cpu, rows, ckv_edges, fs_edges = transistor_run(corner, preset, ref_delay, stop, "in_lock")
    if len(rows.time_s) < IN_LOCK_CYCLES + 1:
        raise BenchError(f"the in-lock run logged {len(rows.time_s)} loop cycles, fewer than {IN_LOCK_CYCLES + 1}")
    # exactly 16 reference cycles from the first sample of the last 17, so that fs jitter drops none
    window = (rows.time_s[-IN_LOCK_CYCLES - 1], rows.time_s[-IN_LOCK_CYCLES - 1] + IN_LOCK_CYCLES / F_REF)
    samples = (window[0] - 1e-9, window[1] + 1e-9)
    return {
        "preset_error_ppm": probe_ppm,
        "start_error_ui": rows.phase_error_ui[0],
        "count_errors": count_errors(rows),
        "correction_sign": correction_sign(rows),
        "spur_dbc": measure.spur_dbc(ckv_edges, *window, F_REF),
        "lock_freq_ppm": measure.frequency_error_ppm(ckv_edges, *window, target)[0],
        "lock_phase_steps": measure.log_phase_error_steps(rows, *samples),
        "fs_distance_ui": measure.fs_distance_ui(fs_edges, ckv_edges, *window),
        "power_mw": abs(values(log, ["supply_avg"])["supply_avg"]) * corner.vdd * 1e3,
        "cpu_s_per_ns": measure.cpu_seconds_per_ns(cpu, stop),
    }


def loop(corner):
    spiceinit(corner)
    target = FCW * F_REF

    # block fits at this corner, on transistors
    dco = fit_dco(corner, target)
    step = tdc_step(corner)
    print(f"fit_band = {dco['band']}")
    print(f"fit_code = {dco['code']}")
    print(f"fit_preset_error_ppm = {(dco['f_code'] / target - 1) * 1e6:.4g}")
    print(f"fit_lsb_khz = {dco['lsb_hz'] / 1e3:.4g}")
    print(f"fit_step_ps = {step * 1e12:.4g}")

    # settling run: real-number DCO, counter and TDC fitted above, the real logic
    settled = settling_run(corner, dco, step)
    print(f"# settling run on the real-number blocks fitted at {corner.name}: lock figures below")
    print(f"start_error_ui = {settled['start_error_ui']:.4g}")
    print(f"freq_error_ppm = {abs(settled['freq_error_ppm']):.4g}")
    print(f"phase_error_steps = {abs(settled['phase_error_steps']):.4g}")

    # in-lock run: every block on transistors
    lock = in_lock_run(corner, dco, step)
    print(f"# in-lock run on transistors alone, {IN_LOCK_CYCLES} reference cycles")
    for name, value in lock.items():
        print(f"{'' if name in ('spur_dbc', 'cpu_s_per_ns') else 'transistor_'}{name} = {value:.4g}")


def slice_run(corner):
    """100 ns of the whole transistor deck at preset codes, timed for the run plan."""
    spiceinit(corner)
    dco = {"band": 16, "lsb_hz": 240e3}
    preset = preset_for(dco, 40e-12, 128)
    log, cpu, *_ = transistor_run(corner, preset, 0.3e-9, 100e-9, "slice")
    points = values(log, ["points"])["points"]
    print(f"slice_cpu_s = {cpu:.4g}")
    print(f"slice_points = {points:.0f}")
    print(f"cpu_s_per_ns = {measure.cpu_seconds_per_ns(cpu, 100e-9):.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "slice"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    args = parser.parse_args()
    try:
        (loop if args.bench == "loop" else slice_run)(Corner(args))
    except (BenchError, cosim.CosimError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
