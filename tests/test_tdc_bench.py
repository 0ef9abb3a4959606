import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FS_RISES = (26e-9, 46e-9, 66e-9)     # fs edges 2 to 4, as the TDC bench places them
EDGE = 50e-12


def control_block():
    """The TDC bench's own control block, which reads the samples' earliest change after fs."""
    found = re.findall(r"(?s)^\.control\n.*?^\.endc$", (ROOT / "benches/tdc.sp").read_text(), re.M)
    assert len(found) == 1
    return found[0].replace("run\n", "tran 1p 70n 0 2p\n", 1)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def deck(changes):
    """fs with its first edge at 6 ns and edges 2 to 4 at FS_RISES, each falling 10 ns later; each q held at 0
    but for the listed changes, (bit, time, new level)."""
    fs = [(0, 0), (6e-9, 0), (6e-9 + EDGE, 1.8), (16e-9, 1.8), (16e-9 + EDGE, 0)]
    for rise in FS_RISES:
        fs += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1.8), (rise + 10e-9, 1.8), (rise + 10e-9 + EDGE, 0)]
    lines = ["* samples' earliest change, synthetic", "vdd vdd 0 1.8", f"vfs fs 0 {pwl(fs)}"]
    for bit in range(48):
        level, points = 0.0, [(0, 0.0)]
        for changed, time, new in sorted((c for c in changes if c[0] == bit), key=lambda c: c[1]):
            points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
            level = new
        lines.append(f"vq{bit} q{bit} 0 {pwl(points)}")
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def earliest(tmp_path, changes):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "q.sp"
    path.write_text(deck(changes))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^q_earliest_ps = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


def test_earliest_change_known_answer(tmp_path):
    changes = [(5, FS_RISES[0] + 150e-12, 1.8), (7, FS_RISES[1] + 120e-12, 1.8), (9, FS_RISES[1] + 300e-12, 1.8),
               (7, FS_RISES[2] + 200e-12, 0.0)]
    assert earliest(tmp_path, changes) == pytest.approx(120, abs=2)


def test_earliest_change_both_orders_and_a_falling_bit(tmp_path):
    # the earliest at the first edge and then at the last, where the bit falls
    first = [(3, FS_RISES[0] + 100e-12, 1.8), (4, FS_RISES[1] + 250e-12, 1.8), (3, FS_RISES[2] + 180e-12, 0.0)]
    assert earliest(tmp_path, first) == pytest.approx(100, abs=2)
    last = [(3, FS_RISES[0] + 180e-12, 1.8), (4, FS_RISES[1] + 250e-12, 1.8), (3, FS_RISES[2] + 100e-12, 0.0)]
    assert earliest(tmp_path, last) == pytest.approx(100, abs=2)


def test_an_edge_without_a_change_reads_zero(tmp_path):
    # a sampler that never moves after fs edge 3 is no pass
    changes = [(5, FS_RISES[0] + 150e-12, 1.8), (6, FS_RISES[2] + 140e-12, 1.8)]
    assert earliest(tmp_path, changes) == 0
