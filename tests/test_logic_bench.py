import pytest

import logic_bench


def test_listed_miss_is_shown_not_counted():
    listed = {"model_spread_closed": "quantisation"}
    assert logic_bench.tally("FAIL", "model_spread_closed", listed) == 0
    assert logic_bench.shown("FAIL", "model_spread_closed", "FAIL model_spread_closed (6.67)", listed).startswith("MISS")


def test_listed_miss_that_passes_is_counted():
    listed = {"model_spread_closed": "quantisation"}
    assert logic_bench.tally("PASS", "model_spread_closed", listed) == 1
    assert "take it off the list" in logic_bench.shown("PASS", "model_spread_closed", "PASS x", listed)


def test_unlisted_cases_count_as_they_are():
    assert logic_bench.tally("FAIL", "model_lock_code124", {}) == 1
    assert logic_bench.tally("PASS", "model_lock_code124", {}) == 0
    assert logic_bench.shown("FAIL", "model_lock_code124", "FAIL y", {}) == "FAIL y"


def test_known_misses_need_a_reason(tmp_path, monkeypatch):
    (tmp_path / "tests/logic").mkdir(parents=True)
    (tmp_path / "tests/logic/known_misses.txt").write_text("# comment\ncase_a  the reason\n")
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    assert logic_bench.known_misses() == {"case_a": "the reason"}
    (tmp_path / "tests/logic/known_misses.txt").write_text("case_b\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.known_misses()
