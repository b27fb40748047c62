import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import dwa_cells
from tools.dwa_cells import CellsError, PORTS, check_ports, convert, read_kit

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "tests" / "cases" / "dwa_therm_codes.txt"

VDD = 1.8
PERIOD = 325.52e-9                 # p1e at 3.072 MHz
FIRST_EDGE = 50e-9                 # first p1e rising, held in reset
RELEASE = FIRST_EDGE + 100e-9      # rst_n rising, away from every p1e edge
THERM_DELAY = 146e-9               # comparators valid after p1e rising
SAMPLE_DELAY = 176e-9              # sel and dout read 30 ns after therm
EDGE = 1e-9
MAX_STEP = 20e-9                   # between edges; the sources' breakpoints resolve each edge


def read_codes():
    lines = [line.strip() for line in CODES.read_text().splitlines()]
    return [int(line, 2) for line in lines if line and not line.startswith("#")]


def reference(codes):
    """Expected sel bits and dout for each cycle, read just before the next p1e rising."""
    pointer = 0
    dout = 0
    expected = []
    for code in codes:
        k = bin(code).count("1")
        sel = [int((j - pointer) % 7 < k) for j in range(7)]
        expected.append((sel, dout))
        pointer = (pointer + k) % 7
        dout = k
    return expected


def therm_source(bit, codes):
    points = [(0.0, 0.0)]
    level = 0.0
    for cycle, code in enumerate(codes):
        new = VDD * ((code >> bit) & 1)
        if new != level:
            start = FIRST_EDGE + cycle * PERIOD + THERM_DELAY
            points += [(start, level), (start + EDGE, new)]
            level = new
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vtherm{bit} therm{bit} 0 pwl({text})"


def deck(netlist, codes, record):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    stop = FIRST_EDGE + (len(codes) - 1) * PERIOD + SAMPLE_DELAY + 10e-9
    outputs = " ".join(f"v({name})" for name in PORTS if name.startswith(("sel", "dout")))
    lines = [
        "dwa_cells against the reference at tt",
        f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt",
        f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {netlist}",
        "",
        f"vvdd vdd 0 {VDD}",
        f"vp1e p1e 0 pulse(0 {VDD} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"vrst rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + EDGE:.6e} {VDD})",
        *[therm_source(bit, codes) for bit in range(7)],
        "xdut " + " ".join(PORTS[:-1]) + " 0 dwa_cells",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {outputs}",
        f"tran 1n {stop:.6e} 0 {MAX_STEP:g}",
        f"wrdata {record} {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_levels(record, times):
    lines = Path(record).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    levels = {}
    for position, name in enumerate(names[1:], start=1):
        values = np.interp(times, data[:, 0], data[:, position])
        if np.any((values > 0.2 * VDD) & (values < 0.8 * VDD)):
            raise AssertionError(f"{name} is between levels at a sample")
        levels[name.lower()] = (values > VDD / 2).astype(int)
    return levels


# SIMULATION AGAINST THE REFERENCE

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("dwa_cells") / "dwa_cells.spice"
    dwa_cells.build(path)
    return path


def test_codes_cover_every_count_and_the_wrap():
    codes = read_codes()
    counts = [bin(code).count("1") for code in codes]
    assert set(counts) == set(range(8))
    assert sum(counts) >= 3 * 7
    assert all(0 <= code < 128 for code in codes)


def test_reference_model():
    expected = reference([0b0000111, 0b0011111, 0b1111111])
    assert expected[0] == ([1, 1, 1, 0, 0, 0, 0], 0)
    assert expected[1] == ([1, 0, 0, 1, 1, 1, 1], 3)
    assert expected[2] == ([1] * 7, 5)


def test_gate_netlist_follows_reference(netlist, tmp_path):
    codes = read_codes()
    record = tmp_path / "outputs.txt"
    (tmp_path / "dwa.sp").write_text(deck(netlist, codes, record))
    result = subprocess.run(["ngspice", "-b", "dwa.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stderr.lower(), result.stderr[-2000:]

    times = FIRST_EDGE + np.arange(len(codes)) * PERIOD + SAMPLE_DELAY
    levels = read_levels(record, times)
    misses = []
    for cycle, (sel, dout) in enumerate(reference(codes)):
        got_sel = [levels[f"v(sel{j})"][cycle] for j in range(7)]
        got_dout = sum(levels[f"v(dout{j})"][cycle] << j for j in range(3))
        if got_sel != sel or got_dout != dout:
            misses.append(f"cycle {cycle}: sel {got_sel} dout {got_dout}, expected {sel} {dout}")
    assert not misses, "\n".join(misses)


# NETLIST STRUCTURE

def test_header_and_pin_order(netlist):
    text = netlist.read_text()
    assert text.startswith("* Generated by tools/dwa_cells.py")
    subckt = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "dwa_cells", *PORTS]]

    kit_file = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
                / "spice" / "sky130_fd_sc_hd.spice")
    kit = read_kit(kit_file.read_text())
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) > 20
    for fields in instances:
        pins = kit[fields[-1]]["pins"]
        nets = dict(zip(pins, fields[1:-1]))
        assert len(fields) - 2 == len(pins)
        assert (nets["VPWR"], nets["VPB"], nets["VGND"], nets["VNB"]) == ("vdd", "vdd", "vss", "vss")


KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
MODULES = {"modules": {"sky130_fd_sc_hd__inv_1": {"ports": {"Y": {}, "A": {}}}}}


def test_convert_reorders_pins():
    instances, transistors = convert("X0 21.1 therm.3 sky130_fd_sc_hd__inv_1\n", MODULES, read_kit(KIT))
    assert instances == [("X0", ["therm3", "vss", "vss", "vdd", "vdd", "n21_1"],
                          "sky130_fd_sc_hd__inv_1")]
    assert transistors == 2


def test_convert_renames_clock():
    instances, _ = convert("X0 clk 5 sky130_fd_sc_hd__inv_1\n", MODULES, read_kit(KIT))
    assert instances[0][1][-1] == "p1e"


@pytest.mark.parametrize("spice, message", [
    ("V0 a b DC 0\n", "unexpected element"),
    ("X0 a sky130_fd_sc_hd__inv_1\n", "1 nets for the 2 pins"),
    ("X0 a b sky130_fd_sc_hd__buf_1\n", "missing"),
    ("* nothing\n", "no cells"),
])
def test_convert_refuses_garbled_netlist(spice, message):
    with pytest.raises(CellsError, match=message):
        convert(spice, MODULES, read_kit(KIT))


def test_missing_port_fails():
    instances, _ = convert("X0 a b sky130_fd_sc_hd__inv_1\n", MODULES, read_kit(KIT))
    with pytest.raises(CellsError, match="reach no cell"):
        check_ports(instances)


def test_empty_kit_fails():
    with pytest.raises(CellsError, match="no .subckt"):
        read_kit("* empty\n")
