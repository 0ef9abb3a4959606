#!/usr/bin/env python3

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_MINUTES = 130
RUN_LIMIT_MINUTES = 25                                                 # one transistor run of the loop bench
TRANSISTOR_RUNS = ("in_lock", "step")
MAIN_CONFIG = "pegspread"                                              # other configurations name their benches
DECK_CPU = re.compile(r"(?m)^# (\w+): ([0-9.]+) s CPU, [0-9.]+ s wall$")  # printed by corner.py for each deck
BENCH_CPU = re.compile(r"(?m)^# bench CPU: ([0-9.]+) s$")
COMMAND_BENCH = re.compile(r"\bbash -e -o pipefail -c ")  # how signoff starts a command bench
NESTED_RUN = re.compile(r"\bsignoff run\b.*?--out (\S+)")     # how signoff starts a planted fault's run


class CpuError(RuntimeError):
    pass


def bench_of(relative):
    """The bench a run belongs to, from its folder under the sign-off output."""
    parts = relative.parts[:-1]
    if "faults" in parts:
        return "fault " + parts[parts.index("faults") + 1]
    if "spec" in parts and len(parts) > parts.index("spec") + 1:
        bench = parts[parts.index("spec") + 1]
        return bench if parts[0] == MAIN_CONFIG else f"{parts[0]}:{bench}"
    if len(parts) >= 2:
        return "/".join(parts[1:2]) + " (tool)"
    return "/".join(parts) or "(top)"


def run_seconds(command_file):
    """CPU seconds of one run that signoff started.

    A command bench may run processes side by side, so it must print its own CPU as '# bench CPU: N s'.
    Every other run is one single-threaded tool that holds one core, from the moment signoff writes its
    command line to the last line of its log, so that span is taken. It can only be longer than the
    tool's CPU time. A planted fault's own sign-off run is only the parent of runs counted in its folder.
    """
    log = command_file.with_name(command_file.name[:-len(".cmd")])
    if not log.is_file():
        raise CpuError(f"{command_file} has no log {log.name}")
    command = command_file.read_text(errors="replace")
    nested = NESTED_RUN.search(command)
    if nested:
        # A fault's sign-off run only waits for its own runs, which are counted where they lie.
        inner = Path(nested[1]).resolve()
        if not inner.is_relative_to(command_file.parent.resolve()):
            raise CpuError(f"{command_file} starts a sign-off run outside its own folder, at {inner}")
        if not any(inner.rglob("*.log.cmd")):
            raise CpuError(f"{command_file} starts a sign-off run whose folder {inner} holds no run")
        return 0.0
    printed = BENCH_CPU.findall(log.read_text(errors="replace"))
    if len(printed) > 1:
        raise CpuError(f"{log} prints its bench CPU {len(printed)} times")
    if printed:
        return float(printed[0])
    if COMMAND_BENCH.search(command):
        raise CpuError(f"{log} is a command bench's log and prints no '# bench CPU: N s' line")
    span = log.stat().st_mtime - command_file.stat().st_mtime
    if span < 0:
        raise CpuError(f"{log} is older than its command line")
    return span


def bench_minutes(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuError(f"no sign-off output at {folder}")
    minutes, runs = defaultdict(float), defaultdict(int)
    for command_file in sorted(folder.rglob("*.log.cmd")):
        bench = bench_of(command_file.relative_to(folder))
        minutes[bench] += run_seconds(command_file) / 60
        runs[bench] += 1
    if not minutes:
        raise CpuError(f"{folder} holds no run")
    return dict(minutes), dict(runs)


def transistor_runs(folder):
    """CPU minutes of each transistor run of the loop bench, as (corner, run, minutes), from its command logs."""
    found = []
    for log in sorted(Path(folder).rglob("spec/loop/*/command.log")):
        decks = dict(DECK_CPU.findall(log.read_text(errors="replace")))
        for name in TRANSISTOR_RUNS:
            if name not in decks:
                raise CpuError(f"{log} prints no CPU for its {name} run")
            found.append((log.parent.name, name, float(decks[name]) / 60))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of every bench of the last sign-off run")
    parser.add_argument("folder", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        minutes, runs = bench_minutes(args.folder)
        loop_runs = transistor_runs(args.folder)
    except (CpuError, OSError, ValueError) as error:
        print(f"cpu_minutes.py: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name in [*minutes, "bench", "total"])
    print(f"{'bench':<{width}}  runs  CPU minutes")
    for name in sorted(minutes, key=minutes.get, reverse=True):
        print(f"{name:<{width}}  {runs[name]:>4}  {minutes[name]:>11.1f}")
    total = sum(minutes.values())
    within = total < BUDGET_MINUTES
    print(f"{'total':<{width}}  {sum(runs.values()):>4}  {total:>11.1f}  "
          f"({'within' if within else 'OVER'} the {BUDGET_MINUTES} minute budget)")
    for corner, name, run_minutes in loop_runs:
        print(f"loop {corner} {name} run: {run_minutes:.1f} CPU minutes "
              f"({'within' if run_minutes <= RUN_LIMIT_MINUTES else 'OVER'} the {RUN_LIMIT_MINUTES} minute limit)")
    # An overrun is a figure not met, which the pending list carries; only an unread run fails.
    return 0


if __name__ == "__main__":
    sys.exit(main())
