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
import threading
import time
from concurrent.futures import ThreadPoolExecutor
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
DITHER = [f"dither{i}" for i in range(3, -1, -1)]
OUTPUT_LINES = CODE_LINES + DITHER
Q = [f"q{i}" for i in range(47, -1, -1)]
COUNT = [f"count{i}" for i in range(4, -1, -1)]

# LOOP RUN PLAN
RESET_RELEASE = 2e-9
WAKE_EDGE = 0.3e-9        # start of the one reference pulse before the 50 MHz train
WAKE_HIGH = 3e-9          # the wake pulse falls 2.7 ns or more before the train's first rise, and fs with it
FIRST_LOOP_EDGE = 1       # the wake pulse and the train's first edge clock the reset synchroniser
END_MARGIN = 3e-9         # ckv edges after the last logged fs edge
START_ERROR_UI = 0.4      # phase error of the first loop cycle
IN_LOCK_CYCLES = 16       # transistor run, one spur window
STEP_CYCLES = 8           # transistor step run, through the undershoot
START_PPM = 200           # largest start error of a transistor run at the fitted code
FIRST_EDGE = 7e-9         # earliest start of the train's first reference ramp
TDC_FIT_STOP = 42e-9      # end of the TDC bench's second cycle
DITHER_CODES = 16
DITHER_LEAD = 3           # pulses at code 0 ahead of the measured ones; the third of a train is the first to repeat
DITHER_START = 3e-9       # first pulse of the dither deck's train
DITHER_PERIOD = 2e-9      # fref rises for 1 ns and falls for 1 ns, as in the TDC bench's train
DITHER_SET = 1.1e-9       # a code is set this long after the start of the pulse before it, while fref is high
# The single code steps at ff scattered over 2.39 to 3.26 ps at the TDC bench's 10 ps maximum step, over 2.78 to
# 2.92 ps at 5 ps and over 2.84 to 2.88 ps at 2 ps, so the dither deck takes 5 ps (1.7 times the CPU of 10 ps).
DITHER_MAX_STEP = 5e-12

# The ring's frequency moves with the maximum step: 1000.26, 1001.81, 1002.03, 1002.08 and 1002.11 MHz
# at 20, 10, 7, 5 and 2 ps in the DCO fit deck (tt, band 12, code 79). 10 ps is within 0.03 % of 2 ps.
MAX_STEP = 10e-12
LOCAL_CODES = 16          # fit points within this many codes set the local LSB
LOCAL_STEP = 8            # code distance of the extra point when the fit measured only one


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
        cells = {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_16"}
        self.kit.write_text(kit_subckts(sorted(named | cells)))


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
    path = corner.dir / f"{name}.log"
    start = time.time()

    # The CPU time is read from this child alone, because two decks may run side by side.
    with open(path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.dir, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(corner.dir)})
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    log = path.read_text(errors="replace")
    if time.time() - start >= minutes * 60:
        raise BenchError(f"ngspice {name} had not finished after {minutes} minutes; see {path}")
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if process.returncode or bad:
        raise BenchError(f"ngspice {name} failed ({process.returncode}): {bad[:2]}; see {path}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# {name}: {cpu:.1f} s CPU, {time.time() - start:.1f} s wall", flush=True)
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

def dco_circuit(corner, band, code):
    """The DCO with its bias, output buffer and loads, its code lines held by sources, from the operating point."""
    levels = code_levels(band, code, corner.vdd)
    sources = "\n".join(f"vc_{name} {name} 0 {level:.4f}" for name, level in zip(CODE_LINES, levels))
    return f""".include {corner.header}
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
.option method=trap"""


def dco_deck(corner, band, code, stop=50e-9):
    return f"""* pegspread DCO point at {corner.name}
{dco_circuit(corner, band, code)}
.tran 5p {stop:.4g} 0 {MAX_STEP:.3g}
.control
run
meas tran t_first when v(ckv)={corner.vdd / 2} rise=20
meas tran t_last when v(ckv)={corner.vdd / 2} rise=40
let f_mhz = 20 / (t_last - t_first) / 1e6
print f_mhz t_first
quit
.endc
.end
"""


def dco_point(corner, band, code):
    """Frequency at a band and integer code, and the time of the 20th rising ckv edge from the operating point."""
    log, _ = ngspice(corner, f"dco_b{band}_c{code}", dco_deck(corner, band, code))
    found = values(log, ["f_mhz", "t_first"])
    return found["f_mhz"] * 1e6, found["t_first"]


def dco_frequency(corner, band, code):
    return dco_point(corner, band, code)[0]


def fit_dco(corner, target):
    """Band by bisection at mid code, then the integer fine code nearest the target."""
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

    # The fine bank is not linear, so the interpolated code is measured and moved by the mean LSB, three times at most.
    code = min(max(round((f_top - target) / lsb), 0), 256)
    measured = {}
    for _ in range(3):
        measured[code] = dco_point(corner, band, code)
        moved = min(max(code + round((measured[code][0] - target) / lsb), 0), 256)
        if moved in measured:
            break
        code = moved
    code = min(measured, key=lambda point: abs(measured[point][0] - target))
    f_code, t_first = measured[code]

    # The loop works on the local slope, which the bow makes up to a fifth steeper than the mean near code 0.
    near = {point: measured[point][0] for point in measured if abs(point - code) <= LOCAL_CODES}
    if len(near) < 2:
        other = code + LOCAL_STEP if code + LOCAL_STEP <= 256 else code - LOCAL_STEP
        near[other] = dco_frequency(corner, band, other)
    return {"band": band, "code": code, "lsb_hz": lsb, "local_lsb_hz": local_lsb(near), "f_top": f_top,
            "f_bottom": f_bottom, "f_code": f_code, "t_first": t_first}


def local_lsb(frequencies):
    """Fine LSB in Hz from the frequencies of two or more codes: the least-squares slope, taken positive downwards."""
    if len(frequencies) < 2:
        raise BenchError(f"a local LSB needs two codes, got {len(frequencies)}")
    codes = np.array(sorted(frequencies), dtype=float)
    values = np.array([frequencies[code] for code in sorted(frequencies)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"a local LSB needs positive frequencies, got {values.tolist()}")
    slope = -np.polyfit(codes, values, 1)[0]
    if not slope > 0:
        raise BenchError(f"the frequency does not fall with the fine code ({slope:.4g} Hz per code)")
    return float(slope)


# TDC FIT

def tdc_fit(corner):
    """Stage delay, and the timing that places the loop's first sample: the TDC bench with the reference buffer in front.

    fs_delay runs from the start of a reference ramp to fs, input_delay from a ckv edge to the chain input,
    and offset_stages is how many stages more the samplers hold than that time gives.
    """
    deck = (ROOT / "benches/tdc.sp").read_text().split("\n", 1)[1]
    source, buffered = "rfref fref_src fref 50\n", "rfref fref_src ref_in 50\nxrefbuf vdd vss ref_in fref refbuf\n"
    if deck.count(source) != 1 or deck.count("\n.control") != 1:
        raise BenchError("benches/tdc.sp no longer drives fref through rfref, or has no single .control")
    timing = (".meas tran t_ckv_rise when v(ckv)='vdd/2' rise=1\n"   # the 23.5 ns edge of cycle 2
              ".meas tran fit_fs_delay param='t_fs2-22n'\n"          # second reference ramp starts at 22 ns
              ".meas tran fit_input_delay param='t_in2-t_ckv_rise'\n")
    deck = deck.replace(source, buffered).replace("\n.control", "\n" + timing + ".control")

    # The fit needs cycles 1 and 2 alone, so the deck stops after them, and the figures of later cycles go.
    deck, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+\S+\s*$", rf".tran \1 {TDC_FIT_STOP * 1e9:g}n", deck)
    later = re.compile(r"(?m)^\.meas tran (\w+[34]|ka[34]_\w+|samples_ok|span_ps|edges_1ghz|dither\w*|i_avg|power_mw)\s.*\n")
    deck = later.sub("", deck)
    if count != 1:
        raise BenchError("benches/tdc.sp has no single .tran line of step and stop")
    body = f"* pegspread TDC fit at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n.include {corner.kit}\n{deck}"
    log, _ = ngspice(corner, "tdc_step", body)
    found = values(log, ["step_ps", "fit_fs_delay", "fit_input_delay", "ka2_error"])
    return {"step": found["step_ps"] * 1e-12, "fs_delay": found["fit_fs_delay"], "input_delay": found["fit_input_delay"],
            "offset_stages": found["ka2_error"]}


def tdc_step(corner):
    return tdc_fit(corner)["step"]


# TDC DITHER

def dither_stimulus(vdd):
    """Sources of the dither deck: fref a train of lead pulses and one pulse a code, code k set for its pulse."""
    fref = ["0 0"]
    for pulse in range(DITHER_LEAD + DITHER_CODES):
        start = DITHER_START + pulse * DITHER_PERIOD
        fref += [f"{start:.4g} 0", f"{start + DITHER_PERIOD / 2:.4g} {vdd}"]
    fref.append(f"{DITHER_START + (DITHER_LEAD + DITHER_CODES) * DITHER_PERIOD:.4g} 0")
    lines = [f"vfref fref_src 0 pwl({' '.join(fref)})"]
    for bit in range(3, -1, -1):
        points, level = ["0 0"], 0
        for code in range(1, DITHER_CODES):
            if (code >> bit) & 1 != level:
                at = DITHER_START + (DITHER_LEAD + code - 1) * DITHER_PERIOD + DITHER_SET
                points += [f"{at:.4g} {level * vdd}", f"{at + 0.1e-9:.4g} {(1 - level) * vdd}"]
                level = 1 - level
        lines.append(f"vdither{bit} dither{bit}_src 0 pwl({' '.join(points)})")
    return lines


def dither_deck(corner):
    """The first window stage with its dither alone, driven as in the TDC and loaded by the next two stages.

    The step is the stage's own: the rest of the window line and the clock tree add the same delay at every
    code. A deck of the whole TDC took 395 CPU s a corner for the same figures.
    """
    vdd = corner.vdd
    half = vdd / 2
    edge = [DITHER_LEAD + code + 1 for code in range(DITHER_CODES)]
    measures = "\n".join(f".meas tran dither_delay{code} trig v(frefd) val={half} rise={edge[code]} "
                         f"targ v(w1) val={half} rise={edge[code]}" for code in range(DITHER_CODES))
    stop = DITHER_START + (DITHER_LEAD + DITHER_CODES) * DITHER_PERIOD + 1e-9
    cells = "\n".join(f"xcell_dither{bit} dither{bit}_src vss vss vdd vdd dither{bit} sky130_fd_sc_hd__buf_2"
                      for bit in range(3, -1, -1))
    return f"""* pegspread TDC dither stage at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {corner.kit}
vsupply vdd 0 {vdd}
vground vss 0 0
{chr(10).join(dither_stimulus(vdd))}
rfref fref_src fref 50
* the TDC's reference buffer, and the gate input that frefd also drives
xpf1 frefb fref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf1 frefb fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpf2 frefd frefb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnf2 frefd frefb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpg vdd frefd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xng vss frefd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* the dither lines through the logic's output cells
{cells}
xstage vdd vss frefd w1 dither3 dither2 dither1 dither0 tdc_dither
xw1 vdd vss w1 w2 tdc_window
xw2 vdd vss w2 w3 tdc_window
.option method=trap klu
.tran 10p {stop * 1e9:g}n 0 {DITHER_MAX_STEP * 1e12:g}p
{measures}
.control
set num_threads=1
.endc
.end
"""


def dither_profile(log):
    """fs delays of codes 0 to 15 relative to code 0 (s) from the dither deck's log, rising with the code."""
    found = values(log, [f"dither_delay{code}" for code in range(DITHER_CODES)])
    delays = np.array([found[f"dither_delay{code}"] for code in range(DITHER_CODES)])
    if np.any(delays <= 0):
        raise BenchError(f"a dither delay is not positive: {delays.tolist()}")
    relative = delays - delays[0]
    steps = np.diff(relative)
    if not np.all(steps > 0):
        worst = int(np.argmin(steps)) + 1
        raise BenchError(f"the fs delay does not rise with the dither code: {steps[worst - 1] * 1e12:.3g} ps from code {worst - 1} to {worst}")
    return relative.tolist()


def dither_delays(corner):
    """Delays of dither codes 0 to 15 relative to code 0 (s), from the dither stage at this corner."""
    log, _ = ngspice(corner, "tdc_dither", dither_deck(corner))
    return dither_profile(log)


def reference_delay(dco, tdc, eps):
    """Start of the first reference ramp that puts the TDC fraction at eps on every fs edge of the first cycles.

    The whole deck starts from the same operating point as the fit deck, so its ckv edges follow the fit
    deck's edges at the preset code: the 20th at t_first, then one each 1/f_code. The logic takes an edge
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
    levels = code_levels(preset["PRESET_BAND"], preset["PRESET_CODE"] >> 8, 1) + [0] * len(DITHER)
    return sum(1 << (len(OUTPUT_LINES) - 1 - index) for index, level in enumerate(levels) if level)


def output_cells(mask):
    cells = []
    for index, name in enumerate(OUTPUT_LINES):
        cell = "inv_2" if mask >> (len(OUTPUT_LINES) - 1 - index) & 1 else "buf_2"
        cells.append(f"xcell_{name} o_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__{cell}")
    return "\n".join(cells)


def loop_deck(corner, library, mask, ref_delay, stop, name):
    vdd = corner.vdd
    inputs = ["fs", "rst_n"] + COUNT + Q
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in OUTPUT_LINES]
    bridged = [f"o_{name}" for name in OUTPUT_LINES]
    buffers = output_cells(mask)
    loads = "\n".join(f"cin_{name} {name} 0 2.5f" for name in Q + COUNT)
    return f"""* pegspread closed loop at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {corner.kit}
.include {ROOT / 'spice/pll.sp'}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
* The logic's first loop cycle takes its reference from the samples of the fs edge before it, so the train
* starts one period before it, and a single wake pulse ahead of the train gives the reset synchroniser its
* first edge. The loop starts about 13 ns sooner than with three edges of a train from 0.3 ns.
vwake ref_wake 0 pulse(0 {vdd} {WAKE_EDGE:.4g} 1n 1n {WAKE_HIGH:.4g} 1)
vref ref_source ref_wake pulse(0 {vdd} {ref_delay:.6g} 1n 1n 9n 20n)
rref ref_source ref_in 50
ven en 0 {vdd}
vfast fast 0 0
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 0.2e-9:.4g} {vdd})
rreset reset_source rst_n 1k

xpll vdd 0 ref_in en fast {' '.join(CODE_LINES)}
+ {' '.join(DITHER)}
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
* output cells of the logic, inverting where the line is 1 at the preset
{buffers}

.ic v(xpll.xdco.x0)=0
* No device bypass: it moved the ring's frequency by 0.3 % in the DCO deck.
* A loose chgtol leaves the step to the maximum step alone. With the default, the truncation check cut and
* rejected steps around the chain's edges and took 18 % more CPU for a ring 2 ppm slower (ff, first 22 ns).
.option method=trap klu chgtol=1e-12
.save v(ckv) v(fs) v(xpll.xtdc.c0) i(vsupply)
.tran 5p {stop:.6g} 0 {MAX_STEP:.3g}
.control
run
wrdata {name}_wave.txt v(ckv) v(fs) v(xpll.xtdc.c0)
meas tran supply_avg avg i(vsupply) from={max(stop - 0.3e-6, 0):.6g} to={stop:.6g}
let points = length(time)
print points
quit
.endc
.end
"""


def run_stop(tdc, ref_delay, cycles):
    """End of a transistor run that logs this many loop cycles: the fitted time of its last fs edge and a margin."""
    last_edge = ref_delay + (FIRST_LOOP_EDGE + cycles - 1) / F_REF + tdc["fs_delay"]
    return last_edge + END_MARGIN


def transistor_run(corner, preset, ref_delay, stop, name):
    """The whole deck on transistors; returns the log text, CPU seconds, cycle log, and the ckv, fs and chain input edges."""
    mask = inverted_lines(preset)
    library = cosim.build(corner.dir / f"{name}_logic", preset | {"INVERTED_LINES": mask})
    log, cpu = ngspice(corner, name, loop_deck(corner, library, mask, ref_delay, stop, name), minutes=75)
    time_axis, wave = measure.read_wrdata(corner.dir / f"{name}_wave.txt")
    fs_edges = cosim.fs_edge_times(time_axis, wave[:, 1], corner.vdd / 2)
    ckv_edges = measure.crossings(time_axis, wave[:, 0], corner.vdd / 2, "rise")
    chain_edges = measure.crossings(time_axis, wave[:, 2], corner.vdd / 2, "rise")
    rows = cosim.loop_log(log, fs_edges, corner.dir / f"{name}_log.txt")
    return log, cpu, rows, ckv_edges, (fs_edges, chain_edges)


def preset_for(dco, step, code, **extra):
    return {"FCW": int(FCW * 65536), "PRESET_BAND": dco["band"], "PRESET_CODE": round(code * 256),
            "PRESET_INTEGRATOR": 0, "GAIN": round(F_REF / dco["lsb_hz"] * 64),
            "PERIOD": round(1 / (FCW * F_REF * step) * 64), "SPREAD_EN": 0, "DIRECT_EN": 1} | extra


# SETTLING RUN

def model_parameters(dco, step, start_error):
    # The model's fine bank is linear, so it is laid through the measured frequency at the preset code with the
    # local slope there. The logic's gain keeps the mean LSB, as on transistors.
    centre = dco["f_code"] + (dco["code"] - 128) * dco["local_lsb_hz"]
    return {"f_center": f"{centre:.9g}", f"f_band_{dco['band']}": f"{centre:.9g}",
            "fine_lsb": f"{dco['local_lsb_hz']:.6g}", "tdc_step": f"{step:.6g}", "preset_band": str(dco["band"]),
            "preset_code": str(dco["code"]), "start_error": f"{start_error:.6g}", "fcw": f"{FCW}"}


def settling_run(corner, dco, step):
    """The 1.12 us lock run on the real-number DCO, counter and TDC fitted at this corner, real logic."""
    (corner.dir / "settling").mkdir(exist_ok=True)
    try:
        return model_loop.lock_case(corner.dir / "settling", model_parameters(dco, step, START_ERROR_UI))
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
    """Signed frequency error of the DCO from 10 ns to the first loop cycle, before the loop has acted."""
    return measure.frequency_error_ppm(ckv_edges, 10e-9, rows.time_s[0] - 1e-9, target).signed_ppm


def in_lock_run(corner, dco, tdc):
    """16 reference cycles and more on transistors alone, from the fitted code, in the tracking gear.

    The reference edge is placed so that the loop starts with no phase error and fs at the 0.5 UI lock point.
    """
    target = FCW * F_REF
    preset = preset_for(dco, tdc["step"], dco["code"], ACQUISITION_CYCLES=0)
    delay = reference_delay(dco, tdc, 0.5)
    stop = run_stop(tdc, delay, IN_LOCK_CYCLES + 1)
    log, cpu, rows, ckv_edges, (fs_edges, chain_edges) = transistor_run(corner, preset, delay, stop, "in_lock")
    if len(rows.time_s) < IN_LOCK_CYCLES + 1:
        raise BenchError(f"the in-lock run logged {len(rows.time_s)} loop cycles, fewer than {IN_LOCK_CYCLES + 1}")
    # exactly 16 reference cycles from the first sample of the last 17, so that fs jitter drops none
    window = (rows.time_s[-IN_LOCK_CYCLES - 1], rows.time_s[-IN_LOCK_CYCLES - 1] + IN_LOCK_CYCLES / F_REF)
    samples = (window[0] - 1e-9, window[1] + 1e-9)
    return {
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


# STEP RUN

def step_run(corner, dco, tdc):
    """The same codes with the 0.4 UI phase error, in the acquisition gear, for the model comparison."""
    target = FCW * F_REF
    preset = preset_for(dco, tdc["step"], dco["code"])
    delay = reference_delay(dco, tdc, 0.5 - START_ERROR_UI)
    stop = run_stop(tdc, delay, STEP_CYCLES)
    _, cpu, rows, ckv_edges, (fs_edges, _) = transistor_run(corner, preset, delay, stop, "step")
    if len(rows.time_s) < STEP_CYCLES:
        raise BenchError(f"the step run logged {len(rows.time_s)} loop cycles, fewer than {STEP_CYCLES}")
    # the model reads its phase at the undithered sampling instant, so the transistor run does too
    nominal = measure.reference_grid(fs_edges, 1 / F_REF, FIRST_LOOP_EDGE)
    return {"rows": rows, "true_error_ui": measure.true_phase_error_ui(rows, ckv_edges, fs_edges, nominal),
            "start_freq_ppm": start_frequency_ppm(rows, ckv_edges, target),
            "cpu_s_per_ns": measure.cpu_seconds_per_ns(cpu, stop)}


def model_step(corner, dco, step, start_error):
    """The model fitted at this corner on the transistor run's own first phase error; its logic's and its true phase errors."""
    (corner.dir / "step_model").mkdir(exist_ok=True)
    try:
        model_loop.lock_case(corner.dir / "step_model", model_parameters(dco, step, start_error), "step")
    except model_loop.ModelError as error:
        raise BenchError(f"step run on the model: {error}") from None
    path = corner.dir / "step_model" / "step.log"
    return measure.read_model_log(path), measure.read_model_log(path, "true_error_ui")


def loop(corner):
    spiceinit(corner)
    target = FCW * F_REF

    # block fits at this corner, on transistors
    dco = fit_dco(corner, target)
    tdc = tdc_fit(corner)
    step = tdc["step"]
    print(f"fit_band = {dco['band']}")
    print(f"fit_code = {dco['code']}")
    print(f"fit_preset_error_ppm = {(dco['f_code'] / target - 1) * 1e6:.4g}")
    print(f"fit_lsb_khz = {dco['lsb_hz'] / 1e3:.4g}")
    print(f"fit_local_lsb_khz = {dco['local_lsb_hz'] / 1e3:.4g}")
    print(f"fit_step_ps = {step * 1e12:.4g}")
    print(f"fit_fs_delay_ps = {tdc['fs_delay'] * 1e12:.4g}")
    print(f"fit_input_delay_ps = {tdc['input_delay'] * 1e12:.4g}")

    # settling run: real-number DCO, counter and TDC fitted above, the real logic
    settled = settling_run(corner, dco, step)
    print(f"# settling run on the real-number blocks fitted at {corner.name}: lock figures below")
    print(f"start_error_ui = {settled['start_error_ui']:.4g}")
    print(f"freq_error_ppm = {abs(settled['freq_error_ppm']):.4g}")
    print(f"phase_error_steps = {abs(settled['phase_error_steps']):.4g}")

    # in-lock and step runs on transistors, side by side
    with ThreadPoolExecutor(2) as pool:
        lock_future = pool.submit(in_lock_run, corner, dco, tdc)
        step_future = pool.submit(step_run, corner, dco, tdc)
        lock, stepped = lock_future.result(), step_future.result()
    print(f"# in-lock run on transistors alone, {IN_LOCK_CYCLES} reference cycles")
    for name, value in lock.items():
        print(f"{'' if name == 'spur_dbc' else 'transistor_'}{name} = {value:.4g}")

    # step response, transistors against the model
    # The logic's errors are whole TDC steps on both sides, so the row compares the true phase errors.
    logic = stepped["rows"].phase_error_ui[:STEP_CYCLES]
    transistor = stepped["true_error_ui"][:STEP_CYCLES]
    model_logic, model = model_step(corner, dco, step, logic[0])
    print(f"# step run on transistors, {STEP_CYCLES} loop cycles in the acquisition gear, against the model")
    print(f"transistor_step_start_freq_ppm = {stepped['start_freq_ppm']:.4g}")
    print(f"transistor_step_start_error_ui = {logic[0]:.4g}")
    print(f"transistor_step_cpu_s_per_ns = {stepped['cpu_s_per_ns']:.4g}")
    print("# cycle, logic's phase error in UI on transistors and model: " +
          ", ".join(f"{n} {a:.3f} {b:.3f}" for n, (a, b) in enumerate(zip(logic, model_logic))))
    print("# cycle, true phase error in UI on transistors and model: " +
          ", ".join(f"{n} {a:.3f} {b:.3f}" for n, (a, b) in enumerate(zip(transistor, model))))
    print(f"model_logic_error_pct = {measure.model_error_pct(model_logic, logic):.4g}")
    print(f"model_error_pct = {measure.model_error_pct(model, transistor):.4g}")
    check_start({"in-lock": lock["start_freq_ppm"], "step": stepped["start_freq_ppm"]})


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
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    args = parser.parse_args()
    try:
        if args.bench == "model":
            import model_bench
            model_bench.run(Corner(args))
        else:
            loop(Corner(args))
    except (BenchError, cosim.CosimError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 1
    finally:
        print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
