import os

import pytest

import cpu_minutes


DECK = "cd here && stdbuf -oL ngspice -b run.sp\n"
COMMAND = "cd here && bash -e -o pipefail -c 'python3 scripts/corner.py loop'\n"


def run(folder, relative, log_text, started, ended):
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text(COMMAND if log.name == "command.log" else DECK)
    log.write_text(log_text)
    os.utime(command, (started, started))
    os.utime(log, (ended, ended))


def test_minutes_by_bench(tmp_path):
    run(tmp_path, "pegspread/spec/dco/tt/run.log", "f_low_mhz = 713\n", 1000, 1060)
    run(tmp_path, "pegspread/spec/dco/ff/run.log", "f_low_mhz = 720\n", 1000, 1180)
    # two decks side by side: the bench's own CPU, not its span
    run(tmp_path, "pegspread/spec/loop/tt/command.log", "spur_dbc = -40\n# bench CPU: 1500.0 s\n", 1000, 1900)
    run(tmp_path, "pegspread/faults/bias_startup_rail/spec/bias/ss/run.log", "settle_us = 3\n", 0, 30)
    minutes, runs = cpu_minutes.bench_minutes(tmp_path)
    assert minutes == pytest.approx({"dco": 4.0, "loop": 25.0, "fault bias_startup_rail": 0.5})
    assert runs == {"dco": 2, "loop": 1, "fault bias_startup_rail": 1}


def test_bench_of_another_configuration_keeps_its_name(tmp_path):
    run(tmp_path, "pegspread/spec/dco/tt/run.log", "", 0, 60)
    run(tmp_path, "dco/spec/dco/tt/run.log", "", 0, 180)
    minutes, runs = cpu_minutes.bench_minutes(tmp_path)
    assert minutes == pytest.approx({"dco": 1.0, "dco:dco": 3.0})
    assert runs == {"dco": 1, "dco:dco": 1}


def test_main_prints_the_sum(tmp_path, capsys):
    run(tmp_path, "pegspread/spec/tdc/tt/run.log", "", 0, 120)
    run(tmp_path, "pegspread/spec/model/tt/command.log", "# bench CPU: 60.0 s\n", 0, 10)
    assert cpu_minutes.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["tdc", "1", "2.0"]
    assert lines[-1].split()[:3] == ["total", "2", "3.0"]
    assert "within" in lines[-1]


def test_over_budget_is_printed(tmp_path, capsys):
    run(tmp_path, "pegspread/spec/model/tt/command.log", "# bench CPU: 7740 s\n", 0, 10)
    run(tmp_path, "pegspread/spec/dco/tt/run.log", "", 0, 61)
    assert cpu_minutes.main([str(tmp_path)]) == 0
    assert "OVER" in capsys.readouterr().out.splitlines()[-1]


def test_command_bench_without_its_cpu_fails(tmp_path):
    run(tmp_path, "pegspread/spec/logic/command.log", "failures = 0\n", 0, 60)
    with pytest.raises(cpu_minutes.CpuError, match="prints no"):
        cpu_minutes.bench_minutes(tmp_path)
    assert cpu_minutes.main([str(tmp_path)]) == 1


def test_unreadable_time_fails(tmp_path):
    run(tmp_path, "pegspread/spec/dco/tt/run.log", "", 1000, 900)
    with pytest.raises(cpu_minutes.CpuError, match="older"):
        cpu_minutes.bench_minutes(tmp_path)
    assert cpu_minutes.main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    run(tmp_path, "pegspread/spec/dco/tt/run.log", "", 0, 60)
    (tmp_path / "pegspread/spec/dco/tt/run.log").unlink()
    with pytest.raises(cpu_minutes.CpuError, match="no log"):
        cpu_minutes.bench_minutes(tmp_path)


def test_twice_printed_cpu_fails(tmp_path):
    run(tmp_path, "pegspread/spec/loop/tt/command.log", "# bench CPU: 10 s\n# bench CPU: 20 s\n", 0, 60)
    with pytest.raises(cpu_minutes.CpuError, match="2 times"):
        cpu_minutes.bench_minutes(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(cpu_minutes.CpuError, match="no run"):
        cpu_minutes.bench_minutes(tmp_path)
    assert cpu_minutes.main([str(tmp_path / "absent")]) == 1


def fault(folder, name, inner_runs):
    """A planted fault's sign-off run, as signoff starts it, and the runs inside its folder."""
    outer = folder / "pegspread/faults" / name / "run.log"
    outer.parent.mkdir(parents=True, exist_ok=True)
    command = outer.with_name("run.log.cmd")
    command.write_text(f"cd /tmp/x && signoff run signoff/pegspread.toml --only =spec --out {outer.parent / 'run'} -j 4\n")
    outer.write_text("SIGNOFF FAIL pegspread\n")
    os.utime(command, (0, 0))
    os.utime(outer, (600, 600))
    for relative, log_text, started, ended in inner_runs:
        run(outer.parent / "run", relative, log_text, started, ended)


def test_fault_run_counts_its_runs_once(tmp_path):
    # the outer run waits 600 s for a bench of 240 CPU seconds: only the bench counts
    fault(tmp_path, "integrator_wrap", [("spec/logic/tt/command.log", "# bench CPU: 240.0 s\n", 0, 590)])
    minutes, runs = cpu_minutes.bench_minutes(tmp_path)
    assert minutes == pytest.approx({"fault integrator_wrap": 4.0})
    assert runs == {"fault integrator_wrap": 2}


def test_fault_run_with_no_runs_fails(tmp_path):
    fault(tmp_path, "integrator_wrap", [])
    with pytest.raises(cpu_minutes.CpuError, match="holds no run"):
        cpu_minutes.bench_minutes(tmp_path)


def test_fault_run_elsewhere_fails(tmp_path):
    fault(tmp_path, "integrator_wrap", [("spec/logic/tt/command.log", "# bench CPU: 240.0 s\n", 0, 590)])
    command = tmp_path / "pegspread/faults/integrator_wrap/run.log.cmd"
    command.write_text(f"signoff run signoff/pegspread.toml --out {tmp_path / 'other'} -j 4\n")
    with pytest.raises(cpu_minutes.CpuError, match="outside its own folder"):
        cpu_minutes.bench_minutes(tmp_path)


def test_transistor_runs_are_listed_with_their_limit(tmp_path, capsys):
    fits = "# dco_b12_c85: 20.0 s CPU, 20.1 s wall\n"
    run(tmp_path, "pegspread/spec/loop/tt/command.log",
        fits + "# in_lock: 1620.0 s CPU, 1700.0 s wall\n# step: 600.0 s CPU, 610.0 s wall\n# bench CPU: 2300.0 s\n", 0, 10)
    run(tmp_path, "pegspread/spec/loop/ss/command.log",
        fits + "# step: 1380.0 s CPU, 1400.0 s wall\n# in_lock: 1440.0 s CPU, 1500.0 s wall\n# bench CPU: 2900.0 s\n", 0, 10)
    assert cpu_minutes.transistor_runs(tmp_path) == [("ss", "in_lock", 24.0), ("ss", "step", 23.0),
                                                     ("tt", "in_lock", 27.0), ("tt", "step", 10.0)]
    assert cpu_minutes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "loop tt in_lock run: 27.0 CPU minutes (OVER the 25 minute limit)" in out
    assert "loop ss in_lock run: 24.0 CPU minutes (within the 25 minute limit)" in out


def test_a_loop_log_without_its_run_fails(tmp_path):
    run(tmp_path, "pegspread/spec/loop/ff/command.log", "# in_lock: 1000.0 s CPU, 1001.0 s wall\n# bench CPU: 1100.0 s\n", 0, 10)
    with pytest.raises(cpu_minutes.CpuError):
        cpu_minutes.transistor_runs(tmp_path)
    assert cpu_minutes.main([str(tmp_path)]) == 1
