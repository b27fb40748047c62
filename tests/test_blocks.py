import numpy as np
import pytest

from model.blocks import (FIRST_MEASURED, STEP_CYCLE, SimulationError, Simulator, fit_units,
                          transition, unit_patterns)


def readings_for(weights, leak, offset, start=0.01):
    patterns = unit_patterns()
    readings = {FIRST_MEASURED: start}
    for cycle in range(FIRST_MEASURED, STEP_CYCLE):
        d = [1.0 if high else -1.0 for high in patterns[cycle]]
        step = -sum(w * value for w, value in zip(weights, d))
        readings[cycle + 1] = leak * readings[cycle] + offset + step
    return readings, patterns


def test_fit_recovers_unequal_units_leak_and_offset():
    weights = np.array([1.0004, 0.9993, 1.0011, 0.9998, 0.9987, 1.0006, 1.0001]) / 7
    readings, patterns = readings_for(weights, 0.9985, -2e-4)
    found, leak, offset, misfit = fit_units(readings, patterns)
    assert np.max(np.abs(found - weights)) < 1e-9
    assert leak == pytest.approx(0.9985, abs=1e-9)
    assert offset == pytest.approx(-2e-4, abs=1e-10)
    assert misfit < 1e-12


def test_fit_keeps_the_order_of_the_units():
    weights = np.array([1.002, 1.0, 1.0, 1.0, 1.0, 1.0, 0.998]) / 7
    readings, patterns = readings_for(weights, 1.0, 0.0)
    found, *_ = fit_units(readings, patterns)
    assert found[0] > found[6]
    readings, patterns = readings_for(weights[::-1], 1.0, 0.0)
    found, *_ = fit_units(readings, patterns)
    assert found[0] < found[6]


def test_patterns_visit_three_levels():
    readings, _ = readings_for(np.full(7, 1 / 7), 1.0, 0.0, start=0.0)
    levels = {round(value * 7) for value in readings.values()}
    assert levels == {0, -1, -2}


def test_transition_between_last_zero_and_first_one():
    inputs = [-0.3, -0.1, 0.1, 0.3]
    assert transition(inputs, [False, False, True, True]) == pytest.approx(0.0)
    assert transition(inputs[::-1], [True, True, False, False]) == pytest.approx(0.0)
    assert transition(inputs, [False, True, True, True]) == pytest.approx(-0.2)


def test_transition_outside_the_ramp_fails():
    with pytest.raises(SimulationError, match="never turns"):
        transition([-0.3, 0.3], [False, False])


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int1 a b\n.ends\n")
    with pytest.raises(SimulationError, match="missing"):
        Simulator(tmp_path / "run", tmp_path / "header.spice", netlist, 3.072e6, 1.8)
