from pathlib import Path

import pytest

from merge_parallel import NetlistError, merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            tokens = line.split()
            parameters = dict(token.split("=") for token in tokens[6:])
            found[(tokens[5], tokens[2], parameters["w"], tuple(sorted((tokens[1], tokens[3]))))] = (tokens, parameters)
    return found


def test_fingers_merge_with_their_areas():
    text, fingers, count = merge((CASES / "extracted_fingers.spice").read_text())
    assert (fingers, count) == (7, 4)
    found = devices(text)
    tokens, ring = found[("sky130_fd_pr__pfet_01v8_lvt", "a", "9", ("vp", "y"))]
    assert (ring["m"], ring["mult"]) == ("2", "2")
    # each finger turned so that its drain is on the first net: vp holds 2.0 + 4.0, y holds 1.0 + 0.5
    drain, source = tokens[1], tokens[3]
    assert (drain, source) == ("vp", "y")
    assert float(ring["ad"]) == pytest.approx(3.0)
    assert float(ring["as"]) == pytest.approx(0.75)
    assert float(ring["pd"]) == pytest.approx(30.0)
    assert float(ring["ps"]) == pytest.approx(7.5)
    _, bank = found[("sky130_fd_pr__nfet_01v8_lvt", "y", "0.55", ("cb", "cb"))]
    assert (bank["m"], bank["mult"]) == ("3", "3")
    assert float(bank["as"]) == pytest.approx(3.4 / 3)


def test_other_sizes_and_gates_stay_apart():
    text, _, _ = merge((CASES / "extracted_fingers.spice").read_text())
    found = devices(text)
    assert found[("sky130_fd_pr__pfet_01v8_lvt", "a", "8", ("vp", "y"))][1]["m"] == "1"
    assert found[("sky130_fd_pr__nfet_01v8", "en", "1", ("vss", "y"))][1]["m"] == "1"
    assert "C1 y cb 2e-16" in text
    assert text.splitlines()[1].startswith(".subckt ring")
    assert text.rstrip().endswith(".ends ring")


def test_garbled_netlists_fail():
    good = (CASES / "extracted_fingers.spice").read_text()
    with pytest.raises(NetlistError):
        merge(good.replace("w=1 l=0.15", "l=0.15"))
    with pytest.raises(NetlistError):
        merge(good.replace("w=1 l=0.15", "w=1 l=0.15 m=2"))
    with pytest.raises(NetlistError):
        merge(good.replace("X5 y en vss vss sky130_fd_pr__nfet_01v8", "X5 y en vss vss sky130_fd_pr__res_generic_po"))
    with pytest.raises(NetlistError):
        merge(good.replace("ad=0.29", "ad=wide"))
    with pytest.raises(NetlistError):
        merge("+ w=1\n")
    with pytest.raises(NetlistError):
        merge(".subckt empty a\n.ends empty\n")
