import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.rtl_bench import BenchError, figure_values

ROOT = Path(__file__).resolve().parent.parent
NO_POINTER_RESET = ROOT / "tests" / "cases" / "dwa_no_pointer_reset.patch"


def run(root, *args):
    return subprocess.run([sys.executable, str(root / "tools" / "rtl_bench.py"), *args],
                          capture_output=True, text=True, cwd=root, timeout=600)


def figures(result, *names):
    assert result.returncode == 0, result.stderr
    return figure_values(result.stdout, names)


def copy_project(folder):
    """The RTL, benches and runner in a scratch tree of the same layout."""
    for part in ("rtl", "benches", "tools"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


# BENCHES ON THE RTL
def test_bench_passes():
    values = figures(run(ROOT, "dwa_tb", "errors", "checks"), "errors", "checks")
    assert values["errors"] == 0
    assert values["checks"] >= 1000


def test_reset_passes():
    assert figures(run(ROOT, "dwa_reset", "unknown_bits"), "unknown_bits")["unknown_bits"] == 0


# RESET TEST ON A PLANTED BUG
def test_reset_catches_unreset_pointer(tmp_path):
    root = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(NO_POINTER_RESET)], cwd=root, check=True,
                   capture_output=True)
    assert "pointer <= 3'd0" not in (root / "rtl" / "dwa.sv").read_text()
    assert figures(run(root, "dwa_reset", "unknown_bits"), "unknown_bits")["unknown_bits"] > 0


# RUNNER FAILURES
def test_missing_bench():
    result = run(ROOT, "dwa_absent", "errors")
    assert result.returncode != 0
    assert "no bench" in result.stderr and "dwa_absent.sv" in result.stderr


def test_missing_figure_line():
    result = run(ROOT, "dwa_reset", "unknown_bits", "checks")
    assert result.returncode != 0
    assert "'checks = N' missing" in result.stderr


def test_bench_that_does_not_compile(tmp_path):
    root = copy_project(tmp_path)
    (root / "benches" / "dwa_reset.sv").write_text("module dwa_reset;\n  initial\nendmodule\n")
    result = run(root, "dwa_reset", "unknown_bits")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_garbled_figure():
    with pytest.raises(BenchError, match="no numeric value"):
        figure_values("errors = x\n", ["errors"])
    with pytest.raises(BenchError, match="printed 2 times"):
        figure_values("errors = 0\nerrors = 0\n", ["errors"])
