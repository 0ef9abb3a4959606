#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings of process, supply and temperature, outside CI."""

import argparse
import subprocess
import sys
from pathlib import Path

CROSSINGS = {
    "ss_cold": ["--corner", "ss", "--at", "temp=-40"],
    "ff_hot_low": ["--corner", "ff", "--at", "temp=125", "--at", "vdd=1.71"],
}
BENCHES = ["bias", "dco", "tdc", "counter", "refbuf", "outbuf"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()
    failed = []
    for bench in args.benches:
        for name, words in CROSSINGS.items():
            folder = Path(args.out) / f"{bench}_{name}"
            done = subprocess.run(["signoff", "sim", "signoff/pegspread.toml", bench, *words, "--out", str(folder)],
                                  capture_output=True, text=True)
            print(f"== {bench} at {name} (exit {done.returncode})")
            print(done.stdout.strip())
            if done.returncode:
                failed.append(f"{bench} at {name}")
    if failed:
        print(f"failed or missed: {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
