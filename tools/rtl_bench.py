#!/usr/bin/env python3
"""Compile an Icarus testbench with the DWA RTL, run it, and pass its figure lines on."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RTL = [ROOT / "rtl" / "dwa.sv"]
TIMEOUT = 300  # s, for each of compile and run


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def call(command, what):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {TIMEOUT} s") from None


def figure_values(output, figures):
    """The value of each named figure, which must be printed exactly once as 'name = number'."""
    values = {}
    for figure in figures:
        found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if not found:
            raise BenchError(f"figure line '{figure} = N' missing from the bench output")
        if len(found) > 1:
            raise BenchError(f"figure '{figure}' printed {len(found)} times")
        try:
            values[figure] = float(found[0])
        except ValueError:
            raise BenchError(f"figure '{figure}' has no numeric value: {found[0]!r}") from None
    return values


def run_bench(name, figures, folder):
    bench = BENCHES / f"{name}.sv"
    if not bench.is_file():
        raise BenchError(f"no bench {bench}")
    for source in RTL:
        if not source.is_file():
            raise BenchError(f"no RTL source {source}")

    # COMPILE
    compiled = Path(folder) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", name, "-o", str(compiled), *map(str, RTL), str(bench)]
    result = call(command, "iverilog")
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name} (exit {result.returncode})")

    # RUN
    result = call([tool("vvp"), "-n", str(compiled)], "vvp")
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {result.returncode})")

    return figure_values(result.stdout, figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="benches/BENCH.sv, whose top module has the same name")
    parser.add_argument("figures", nargs="+", help="figure lines that the bench must print")
    args = parser.parse_args()

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            run_bench(args.bench, args.figures, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="rtl_bench_") as scratch:
                run_bench(args.bench, args.figures, scratch)
    except BenchError as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
