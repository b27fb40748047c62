from dataclasses import replace

import numpy as np
import pytest

from model import agree
from model.agree import CYCLES, INPUT, LSB, MARGIN, compare
from model.loop import IDEAL_TRANSITIONS, Parameters, simulate

# A loop with an error of every kind, standing in for the flash deck's and the units' figures
LOOP = Parameters(
    unit_weights=tuple(np.array([1.0004, 0.9993, 1.0011, 0.9998, 0.9987, 1.0006, 1.0001]) / 7 * 0.998),
    leak=0.9993, offset=-2e-4, residue=3e-4, track_gain=1.0002, int2_gain=0.999, int2_leak=0.9998,
    adder_x1=1.0, adder_x2=1.01,
    transitions=tuple(point + shift for point, shift in
                      zip(IDEAL_TRANSITIONS, (0.004, -0.006, 0.003, -0.002, 0.005, -0.004, 0.002))))


def agreement(truth, model=LOOP):
    """compare() on a model run at +0.5 FS standing in for the transistor run."""
    inputs = np.full(CYCLES, INPUT)
    run = simulate(inputs, truth, dwa=True)
    return compare(inputs, run.x1, run.x2, run.codes[:CYCLES - 1], model)


def test_replay_and_free_run_reproduce_the_model_exactly():
    figures = agreement(LOOP)
    assert figures["rms_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["difference_rms_fs"] == pytest.approx(0.0, abs=1e-12)
    assert figures["free_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["code_misses"] == 0
    assert figures["near_misses"] == 0


def test_margin_is_about_a_32nd_of_an_lsb():
    assert MARGIN == pytest.approx(LSB / 32)


@pytest.mark.parametrize("comparator, shift", [(5, 0.12), (5, -0.12), (6, 0.12), (6, -0.12),
                                               (7, -0.12)])
def test_code_row_sees_one_transition_moved_by_012_lsb(comparator, shift):
    transitions = list(LOOP.transitions)
    transitions[comparator - 1] += shift * LSB
    figures = agreement(replace(LOOP, transitions=tuple(transitions)))
    assert figures["code_misses"] >= 1
    assert all(entry[4] <= abs(shift) * LSB + 1e-12 for entry in figures["wrong"])


def test_code_row_sees_an_x1_weight_of_085():
    figures = agreement(replace(LOOP, adder_x1=0.85))
    assert figures["code_misses"] >= 1


def test_modulator_that_cannot_start_fails_with_a_message(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_FCLK": "3.072e6",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.9"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(SystemExit) as stop:
        agree.main()
    assert str(stop.value.code).startswith("agree: ")
    assert "ngspice" in str(stop.value.code)
