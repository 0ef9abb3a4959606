"""The loop logic as a Verilator library for ngspice's d_cosim, and the cycle log it prints."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
LOOP_LINE = re.compile(r"(?m)^LOOP (.*)$")


class CosimError(RuntimeError):
    pass


def build(folder, preset):
    """Compile rtl/ and the d_cosim wrapper with the given parameters; return the library's path.

    vlnggen names its output after the first .v file, so the wrapper is copied in as cosim_top.v.
    """
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "model/cosim_top.sv", folder / "cosim_top.v")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    parameters = [f"-G{key}={int(value)}" for key, value in preset.items()]
    command = ["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "cosim_top",
               *parameters, *sources, "cosim_top.v"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / "cosim_top.so"
    if done.returncode or not library.is_file():
        raise CosimError(f"vlnggen built no library; see {folder / 'vlnggen.log'}")
    return library


def loop_log(text, fs_edges, path):
    """Write the LOOP lines of an ngspice log as a cycle log with times from the fs edges, and parse it.

    Returns the parsed log and, for each logged cycle, the fs edge index, the dither code of the sampled
    edge and the 48 TDC samples as an integer (bit i is q[i]).
    """
    rows = LOOP_LINE.findall(text)
    if not rows:
        raise CosimError("the logic printed no LOOP line")
    lines, samples = [], []
    for number, row in enumerate(rows, start=1):
        fields = row.split()
        if len(fields) != 8:
            raise CosimError(f"LOOP line {number} has {len(fields)} fields: {row!r}")
        index = int(fields[0])
        if index >= len(fs_edges):
            raise CosimError(f"LOOP line {number} names fs edge {index}, but the run has {len(fs_edges)}")
        dither, q = int(fields[6]), int(fields[7], 16)
        if not 0 <= dither < 16 or len(fields[7]) != 12:
            raise CosimError(f"LOOP line {number} has dither {fields[6]} and samples {fields[7]!r}")
        lines.append(f"{fs_edges[index] * 1e12:.3f} " + " ".join(fields[1:6]))
        samples.append((index, dither, q))
    Path(path).write_text("\n".join(lines) + "\n")
    return measure.parse_loop_log(path), samples


def fs_edge_times(time, fs, level):
    edges = measure.crossings(time, fs, level, "rise")
    if len(edges) == 0:
        raise CosimError("fs never rises")
    return np.asarray(edges)
