from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).parent / "cases"

ROWS = [
    {"name": "range_low", "figure": "dco.f_low_mhz", "max": 796},
    {"name": "range_high", "figure": "dco.f_high_mhz", "min": 1000},
    {"name": "tdc_step", "figure": "tdc.step_ps", "stretch": True},
    {"name": "power", "figure": "dco.power_mw", "max": 22, "corners": ["tt"]},
]


def test_figures_of_a_run_log():
    found = crossings.figures((CASES / "crossings_run.txt").read_text())
    assert found["count_errors_1000"] == [0.0]
    assert found["power_mw"] == [pytest.approx(0.235988)]
    assert found["retime_hold_1600_ps"] == [pytest.approx(55.7)]
    assert found["f_low_mhz"] == [pytest.approx(781.5), pytest.approx(779.25)]
    assert found["tf"] == [pytest.approx(8.501192e-09), pytest.approx(2.956365e-08)]
    # a meas line with its window and the operating point listing are no figures
    assert "power" not in found and "count0" not in found and "Doing" not in found


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="no number"):
        crossings.figures((CASES / "crossings_garbled.txt").read_text())
    with pytest.raises(crossings.CrossingError, match="no value"):
        crossings.figures("sync_slack_ps =\n")
    with pytest.raises(crossings.CrossingError, match="nan"):
        crossings.figures("sync_slack_ps = nan\n")


@pytest.mark.parametrize("values", [[779.25, 801.0], [801.0, 779.25]])
def test_judge_takes_the_worst_in_either_order(values):
    found = {"f_low_mhz": values, "f_high_mhz": list(reversed([1043.0, 998.0])), "power_mw": [30.0]}
    verdicts = {name: (worst, met) for name, worst, _, met in crossings.judge(ROWS, "dco", "ss_cold", found)}
    assert verdicts == {"range_low": (801.0, False), "range_high": (998.0, False)}


def test_judge_meets_and_leaves_other_benches():
    found = {"f_low_mhz": [781.5], "f_high_mhz": [1043.0]}
    verdicts = crossings.judge(ROWS, "dco", "ff_rc_high", found)
    assert [(name, met) for name, _, _, met in verdicts] == [("range_low", True), ("range_high", True)]
    assert crossings.judge(ROWS, "counter", "ff_rc_high", {"count_errors": [0.0]}) == []


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(crossings.CrossingError, match="no f_high_mhz"):
        crossings.judge(ROWS, "dco", "ss_cold", {"f_low_mhz": [781.5]})


def test_configuration_names_the_crossings(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n[[spec]]\nname = "x"\nfigure = "dco.f"\nmax = 1\n')
    (tmp_path / "project.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[[bench]]\nname = "dco"\ndeck = "d.sp"\n'
        '[[bench]]\nname = "loop"\ncommand = "python3 x"\n')
    (tmp_path / "crossings.toml").write_text(
        f'include = "{tmp_path / "project.toml"}"\n[[corner]]\nname = "ss_cold"\n[[corner]]\nname = "ff_rc_high"\n')
    merged = crossings.load(tmp_path / "crossings.toml")
    locked = crossings.load(crossings.merged_include(tmp_path / "crossings.toml"))
    assert crossings.crossings(merged, locked) == ["ss_cold", "ff_rc_high"]
    assert crossings.block_benches(merged) == ["dco"]
    assert [row["name"] for row in merged["spec"]] == ["x"]


def test_project_configuration_has_its_crossings(monkeypatch):
    monkeypatch.chdir(Path(__file__).parents[1])
    merged = crossings.load(crossings.CONFIG)
    names = crossings.crossings(merged, crossings.load(crossings.merged_include(crossings.CONFIG)))
    assert names == ["ss_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low"]
    passives = {corner["name"]: (corner["process"], corner.get("res"), corner.get("cap")) for corner in merged["corner"]}
    assert passives["ff_rc_high"] == ("ff", "high", "high")
    assert passives["ss_rc_low"] == ("ss", "low", "low")


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no configuration"):
        crossings.load(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(crossings.CrossingError, match="not TOML"):
        crossings.load(tmp_path / "bad.toml")


def test_missing_run_log_fails(tmp_path):
    (tmp_path / "spec" / "counter" / "ss_cold").mkdir(parents=True)
    (tmp_path / "spec" / "counter" / "ss_cold" / "run.log").write_text("count_errors = 0\n")
    assert crossings.run_log(tmp_path, "counter", "ss_cold").name == "run.log"
    with pytest.raises(crossings.CrossingError, match="no run log"):
        crossings.run_log(tmp_path, "counter", "ss_rc_low")
