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


# SYSTEM CASES

def test_system_output_is_read():
    text = "noise\nPASS cold_start_tt_fcw18.5 (lock at 31.45 us)\nPASS cold_start_tt_fcw18.5_clk_en (rose)\n"
    results, raised = logic_bench.read_system_output(text, "cold_start_tt_fcw18.5", "cold_start")
    assert results == [("PASS", "cold_start_tt_fcw18.5", "PASS cold_start_tt_fcw18.5 (lock at 31.45 us)"),
                       ("PASS", "cold_start_tt_fcw18.5_clk_en", "PASS cold_start_tt_fcw18.5_clk_en (rose)")]
    assert raised is None


def test_cold_start_needs_its_clk_en_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output("PASS cold_start_tt_fcw18.5 (lock at 31.45 us)\n", "cold_start_tt_fcw18.5",
                                       "cold_start")


UNREACHABLE_LINES = "FAIL unreachable_ss_fcw0 (cal_fail never raised)\nPASS unreachable_ss_fcw0_disabled (off)\n"


def test_unreachable_case_gives_its_flag():
    for value in (0, 1):
        text = f"cal_fail_raised = {value}\n" + UNREACHABLE_LINES
        assert logic_bench.read_system_output(text, "unreachable_ss_fcw0", "unreachable")[1] == value


def test_missing_flag_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output(UNREACHABLE_LINES, "unreachable_ss_fcw0", "unreachable")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output("cal_fail_raised = 2\n" + UNREACHABLE_LINES, "unreachable_ss_fcw0",
                                       "unreachable")


def test_unreachable_case_needs_its_disabled_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output("cal_fail_raised = 1\nPASS unreachable_ss_fcw0 (raised)\n",
                                       "unreachable_ss_fcw0", "unreachable")


def test_garbled_result_line_fails():
    for line in ("PASS", "PASS phase_hit_tt", "PASSphase_hit_tt (x)", "FAIL phase_hit_tt (lost", "MISS phase_hit_tt"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.read_system_output(line + "\n", "phase_hit_tt", "phase_hit")


def test_missing_or_extra_result_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output("vvp done\n", "phase_hit_tt", "phase_hit")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output("PASS drift_ramp_tt (held)\n", "drift_ramp_tt", "drift")
    both = "PASS drift_ramp_tt (held)\nFAIL drift_ramp_tt_band_change (no search)\n"
    assert [name for _, name, _ in logic_bench.read_system_output(both, "drift_ramp_tt", "drift")[0]] == \
        ["drift_ramp_tt", "drift_ramp_tt_band_change"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_system_output(both + "PASS phase_hit_tt (x)\n", "drift_ramp_tt", "drift")


def test_every_table_and_word_has_a_case():
    cases = logic_bench.system_cases(16.4)
    names = [case for case, _, _, _ in cases]
    assert len(names) == len(set(names))
    assert sum(scenario == "cold_start" for _, scenario, _, _ in cases) == 16
    assert ("cold_start_ff_hot_fcw16", "cold_start", "ff_hot", 16.0) in cases
    assert ("unreachable_top990_fcw20", "unreachable", "top990", 20.0) in cases
    assert ("unreachable_bottom810_fcw16", "unreachable", "bottom810", 16.0) in cases
    assert sum(scenario == "unreachable" for _, scenario, _, _ in cases) == 8
    assert ("band_override_tt", "band_override", "tt", 16.4) in cases


def test_word_cases():
    cases = logic_bench.system_cases(16.4)
    for fcw in (48.0, 20.5):
        assert (f"refused_word_tt_fcw{fcw:g}", "refused_word", "tt", fcw) in cases
        assert (f"refused_in_lock_tt_fcw{fcw:g}", "refused_in_lock", "tt", fcw) in cases
    assert ("word_limits_tt", "word_limits", "tt", 20.0) in cases
    assert ("band_change_tt", "band_change", "tt", 18.5) in cases
    assert logic_bench.expected_results("refused_word_tt_fcw48", "refused_word") == \
        ["refused_word_tt_fcw48", "refused_word_tt_fcw48_recovery"]
    assert logic_bench.expected_results("word_limits_tt", "word_limits") == ["word_limits_tt"]


def two_step_table(step_low, step_high):
    """Bands at 800 MHz and up, in relative steps step_low below band 8 and step_high from it, 8 % fine range."""
    table = {"f_center": "1e9", "fine_lsb": str(1e9 * 0.08 / 256)}
    frequency = 800e6
    for band in range(32):
        table[f"f_band_{band}"] = str(frequency)
        frequency *= 1.0 + (step_low if band < 8 else step_high)
    return table


def test_override_word_is_where_the_neighbour_is_out_of_reach():
    # Bands 6 % apart below band 8 leave a neighbour 2 % out of reach there, bands 1 % apart none.
    word = logic_bench.override_word(two_step_table(0.06, 0.01))
    assert 16.0 <= word < 800e6 * 1.06 ** 8 / 50e6
    word = logic_bench.override_word(two_step_table(0.01, 0.06))
    assert word >= 17.0
    with pytest.raises(logic_bench.BenchError):
        logic_bench.override_word(two_step_table(0.01, 0.01))


def test_override_case_runs_without_a_neighbour_out_of_reach():
    assert logic_bench.override_case_word(two_step_table(0.01, 0.01)) == logic_bench.OVERRIDE_FALLBACK
    assert logic_bench.override_case_word(two_step_table(0.01, 0.06)) >= 17.0


def test_fine_reach_puts_code_zero_fastest():
    fastest, slowest = logic_bench.fine_reach(two_step_table(0.02, 0.02), 0)
    assert fastest == pytest.approx(832e6)
    assert slowest == pytest.approx(768e6)
