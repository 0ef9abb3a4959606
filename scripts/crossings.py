#!/usr/bin/env python3
"""Every block bench once at the crossings of process, supply, temperature and passives, outside CI."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "scripts/crossings.toml"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")   # a deck's figure line, as signoff reads it
EMPTY = re.compile(r"^([A-Za-z_]\w*)\s*=\s*$")


class CrossingError(RuntimeError):
    pass


# CONFIGURATION

def load(config):
    """The configuration with its included files, as lists of corners, benches and rows."""
    merged = {"corner": [], "bench": [], "spec": []}
    seen = set()

    def read(path):
        path = Path(path)
        if path in seen:
            raise CrossingError(f"{path} is included twice")
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except FileNotFoundError:
            raise CrossingError(f"no configuration {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path} is not TOML: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(name)
        for key in merged:
            merged[key] += data.get(key, [])

    read(config)
    return merged


def crossings(merged, locked):
    """The corners of the configuration that the locked table does not hold."""
    held = {corner["name"] for corner in locked["corner"]}
    return [corner["name"] for corner in merged["corner"] if corner["name"] not in held]


def block_benches(merged):
    """Benches that simulate a block deck; the command benches run the loop and the logic."""
    return [bench["name"] for bench in merged["bench"] if "deck" in bench]


# FIGURES

def figures(text):
    """Every figure printed in a run log, as {name: [values]} in the order printed.

    A line that names a figure but whose value is no number fails, because a check that could not
    read its figure must not pass.
    """
    found = {}
    for line in text.splitlines():
        if EMPTY.match(line):
            raise CrossingError(f"figure line '{line.strip()}' holds no value")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"figure line '{line.strip()}' holds no number") from None
        if math.isnan(value):
            raise CrossingError(f"figure line '{line.strip()}' is nan")
        found.setdefault(match[1], []).append(value)
    return found


def run_log(folder, bench, corner):
    """The run log of one bench at one crossing under signoff's output folder."""
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise CrossingError(f"{bench} at {corner}: no run log {log}")
    return log


def judge(rows, bench, corner, found):
    """Each row on this bench's figures at this crossing, as (row, worst, limit, met)."""
    verdicts = []
    for row in rows:
        owner, _, name = row["figure"].partition(".")
        if owner != bench or row.get("stretch") or ("corners" in row and corner not in row["corners"]):
            continue
        if name not in found:
            raise CrossingError(f"{bench} at {corner} prints no {name} for the row {row['name']}")
        values = found[name]
        # a row held over mismatch samples is run here on the nominal devices only
        nominal = " (nominal)" if "samples" in row else ""
        if "max" in row:
            worst = max(values)
            verdicts.append((row["name"], worst, f"at most {row['max']}{nominal}", worst <= row["max"]))
        if "min" in row:
            worst = min(values)
            verdicts.append((row["name"], worst, f"at least {row['min']}{nominal}", worst >= row["min"]))
    return verdicts


# RUN

def merged_include(config):
    """The project's configuration that the crossings configuration includes."""
    with open(config, "rb") as stream:
        include = tomllib.load(stream).get("include")
    if not isinstance(include, str):
        raise CrossingError(f"{config} must include exactly one project configuration")
    return include


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="one folder for each bench is made under it")
    parser.add_argument("--cores", type=int, default=2, help="crossings of one bench run side by side")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("benches", nargs="*", help="default: every bench with a deck")
    args = parser.parse_args(argv)

    try:
        merged = load(args.config)
        locked = load(merged_include(args.config))
    except CrossingError as error:
        print(f"ERROR: {error}")
        return 1
    corners = crossings(merged, locked)
    benches = args.benches or block_benches(merged)
    if not corners or not benches:
        print(f"ERROR: {args.config} names no crossing or no bench")
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for bench in benches:
        folder = out / bench
        command = ["signoff", "sim", args.config, bench, "--corner", ",".join(corners),
                   "-j", str(args.cores), "--out", str(folder)]
        # Mismatch is left out, so the fine bench gives the nominal hand-over at each crossing.
        if bench == "fine":
            command += ["--samples", "0"]
        done = subprocess.run(command, capture_output=True, text=True)
        # signoff empties its output folder first, so the log and tables sit beside it
        (out / f"{bench}.log").write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
        print(f"== {bench} (exit {done.returncode})")
        print(done.stdout.strip())
        if done.returncode:
            failed.append(f"{bench}: signoff exit {done.returncode}")

        with open(out / f"{bench}.figures.csv", "w", newline="") as table, \
                open(out / f"{bench}.rows.csv", "w", newline="") as verdicts:
            figure_rows = csv.writer(table)
            figure_rows.writerow(["crossing", "figure", "printed", "least", "greatest"])
            row_rows = csv.writer(verdicts)
            row_rows.writerow(["crossing", "row", "worst", "limit", "met"])
            for corner in corners:
                try:
                    found = figures(run_log(folder, bench, corner).read_text(errors="replace"))
                    if not found:
                        raise CrossingError(f"{bench} at {corner} printed no figure")
                    checks = judge(merged["spec"], bench, corner, found)
                except CrossingError as error:
                    failed.append(str(error))
                    continue
                for name, values in found.items():
                    figure_rows.writerow([corner, name, len(values), f"{min(values):.6g}", f"{max(values):.6g}"])
                for name, worst, limit, met in checks:
                    row_rows.writerow([corner, name, f"{worst:.6g}", limit, "yes" if met else "NO"])
                    if not met:
                        failed.append(f"{bench} at {corner}: {name} = {worst:.6g}, {limit}")
        print(f"figures in {out / (bench + '.figures.csv')}, rows in {out / (bench + '.rows.csv')}")

    for line in failed:
        print(f"FAILED {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
