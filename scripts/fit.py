"""Block fits on transistors at one corner, shared by the loop and model benches.

The decks run in the corner's folder with the corner's model header and the cells' schematics, which signoff
gives in $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, or --header, --netlist and --dir for a run by hand.
"""

import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

BAND = [f"band{i}" for i in range(4, -1, -1)]
THERM = [f"therm{i}" for i in range(15, -1, -1)]
SUB = [f"sub{i}" for i in range(3, -1, -1)]
CODE_LINES = BAND + THERM + SUB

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
# Rising ckv edges that the fit times. Edges 10 to 20 ran 110 ppm above edges 20 to 40 at ss with a 20 ps
# maximum step, while the ring settles from the operating point, and edges 20 to 40 agreed with 40 to 100.
FIT_EDGES = (20, 40)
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
xoutbuf vdd 0 ckv vdd clk_out outbuf
xsoc clk_out 0 0 vdd vdd soc_clock sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f
* TDC input gate and counter flops, estimated
cload ckv 0 25f
.ic v(xdco.x0)=0
.option method=trap"""


def dco_deck(corner, band, code, stop=50e-9, step=MAX_STEP):
    return f"""* pegspread DCO point at {corner.name}
{dco_circuit(corner, band, code)}
.tran 5p {stop:.4g} 0 {step:.3g}
.control
run
meas tran t_first when v(ckv)={corner.vdd / 2} rise={FIT_EDGES[0]}
meas tran t_last when v(ckv)={corner.vdd / 2} rise={FIT_EDGES[1]}
let f_mhz = {FIT_EDGES[1] - FIT_EDGES[0]} / (t_last - t_first) / 1e6
print f_mhz t_first
quit
.endc
.end
"""


def dco_point(corner, band, code, step=MAX_STEP):
    """Frequency at a band and integer code, and the time of the first rising ckv edge it is read from."""
    log, _ = ngspice(corner, f"dco_b{band}_c{code}", dco_deck(corner, band, code, step=step))
    found = values(log, ["f_mhz", "t_first"])
    return found["f_mhz"] * 1e6, found["t_first"]


def dco_frequency(corner, band, code, step=MAX_STEP):
    return dco_point(corner, band, code, step)[0]


def fit_dco(corner, target, step=MAX_STEP):
    """Band by bisection at mid code, then the integer fine code nearest the target."""
    low, high = 0, 31
    while low < high:
        band = (low + high + 1) // 2
        if dco_frequency(corner, band, 128, step) <= target:
            low = band
        else:
            high = band - 1
    band = low
    f_top, f_bottom = dco_frequency(corner, band, 0, step), dco_frequency(corner, band, 256, step)
    if not f_bottom <= target <= f_top:
        band = min(band + 1, 31) if target > f_top else max(band - 1, 0)
        f_top, f_bottom = dco_frequency(corner, band, 0, step), dco_frequency(corner, band, 256, step)
    if not f_bottom <= target <= f_top:
        raise BenchError(f"no band brackets {target / 1e6:.1f} MHz (band {band}: {f_bottom / 1e6:.1f} to {f_top / 1e6:.1f} MHz)")
    lsb = (f_top - f_bottom) / 256

    # The fine bank is not linear, so the interpolated code is measured and moved by the mean LSB, three times at most.
    code = min(max(round((f_top - target) / lsb), 0), 256)
    measured = {}
    for _ in range(3):
        measured[code] = dco_point(corner, band, code, step)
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
        near[other] = dco_frequency(corner, band, other, step)
    return {"band": band, "code": code, "lsb_hz": lsb, "local_lsb_hz": local_lsb(near), "f_top": f_top,
            "f_bottom": f_bottom, "f_code": f_code, "t_first": t_first, "max_step": step}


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

def tdc_fit(corner, step=MAX_STEP):
    """Stage delay, and the timing that places the loop's first sample: the TDC bench with the reference buffer in front.

    The chain's delay moves with the maximum step (60.3, 62.6 and 69.7 ps a stage at 10, 25 and 50 ps, tt),
    so the fit takes the step of the run that it places. fs_delay runs from the start of a reference ramp to
    fs, input_delay from a ckv edge to the chain input, and offset_stages is how many stages more the samplers
    hold than that time gives.
    """
    deck = (ROOT / "benches/tdc.sp").read_text().split("\n", 1)[1]
    source, buffered = "rfref fref_src fref 50\n", "rfref fref_src ref_in 50\nxrefbuf vdd vss ref_in fref refbuf\n"
    timing = (".meas tran t_ckv_rise when v(ckv)='vdd/2' rise=1\n"   # the 23.5 ns edge of cycle 2
              ".meas tran fit_fs_delay param='t_fs2-22n'\n"          # second reference ramp starts at 22 ns
              ".meas tran fit_input_delay param='t_in2-t_ckv_rise'\n")
    # The bench's own control block reads cycles 2 to 4, which the fit does not run, so the fit runs in batch.
    deck, blocks = re.subn(r"(?s)\n\.control\n.*?\n\.endc\n", "\n.control\nset num_threads=1\n.endc\n", deck)
    if deck.count(source) != 1 or blocks != 1:
        raise BenchError("benches/tdc.sp no longer drives fref through rfref, or has no single .control block")
    deck = deck.replace(source, buffered).replace("\n.control", "\n" + timing + ".control")

    # The fit needs cycles 1 and 2 alone, so the deck stops after them, and the figures of later cycles go.
    deck, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+\S+\s*$", rf".tran \1 {TDC_FIT_STOP * 1e9:g}n 0 {step * 1e12:g}p", deck)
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
