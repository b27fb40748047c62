import numpy as np
import pytest

from model.blocks import (FIRST_MEASURED, LSB, RAMP_CYCLES, RAMP_SPAN, STEP_CYCLE,
                          SimulationError, Simulator, coarse_step, fine_step, fit_units,
                          flash_deck, impulse_gain, search, timed_phases, transition,
                          unit_patterns)
from model.loop import IDEAL_TRANSITIONS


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


# FLASH SEARCH
VREF = 0.9


def synthetic_flash(thresholds, vref=VREF):
    """A flash whose comparator j decides U > thresholds[j - 1], FS, in every cycle."""
    def decide(name, inputs, reads):
        return {(j, cycle): inputs[cycle][0] / vref > thresholds[j - 1] for j, cycle in reads}
    return decide


def test_search_resolution():
    assert fine_step() / LSB <= 0.03


def test_search_finds_every_transition_to_half_a_fine_step():
    rng = np.random.default_rng(11)
    grid = -RAMP_SPAN + coarse_step() * np.arange(RAMP_CYCLES)
    worst = 0.0
    for draw in range(40):
        thresholds = np.array(IDEAL_TRANSITIONS) + rng.uniform(-0.03, 0.03, 7)
        if draw % 4 == 0:
            # on the edges of the coarse cells, where a wrong fine span would miss them first
            nearest = grid[np.searchsorted(grid, thresholds)]
            thresholds = nearest + rng.choice([-1, 1], 7) * 1e-6
        coarse, fine = search(synthetic_flash(thresholds), VREF)
        assert np.all(np.abs(np.array(coarse) - thresholds) <= coarse_step() / 2 + 1e-12)
        worst = max(worst, float(np.max(np.abs(np.array(fine) - thresholds))))
    assert worst <= fine_step() / 2 + 1e-12
    assert worst > fine_step() / 4


def two_context_flash(coarse_thresholds, fine_thresholds, names):
    """A flash that decides against one set of thresholds in the coarse deck and another in the
    fine decks, as a comparator does whose decision depends on the step before it."""
    coarse, fine = synthetic_flash(coarse_thresholds), synthetic_flash(fine_thresholds)

    def decide(name, inputs, reads):
        names.append(name)
        return (coarse if name == "flash" else fine)(name, inputs, reads)
    return decide


def test_search_follows_a_transition_outside_its_first_fine_ramp():
    thresholds = np.array(IDEAL_TRANSITIONS) + 0.004
    moved = thresholds + np.array([0.0, -1.2, 0.0, 0.0, 0.7, 0.0, 3.0]) * coarse_step()
    names = []
    _, fine = search(two_context_flash(thresholds, moved, names), VREF)
    assert np.max(np.abs(np.array(fine) - moved)) <= fine_step() / 2 + 1e-12
    assert names == ["flash", "flash_fine", "flash_fine2", "flash_fine3"]


def test_search_fails_where_no_fine_ramp_finds_the_transition():
    thresholds = np.array(IDEAL_TRANSITIONS) + 0.004
    moved = thresholds.copy()
    moved[2] -= LSB
    with pytest.raises(SimulationError, match="comparator 3 does not turn inside its fine ramps"):
        search(two_context_flash(thresholds, moved, []), VREF)


def test_search_reads_the_adder_weights_in_the_first_fine_deck():
    seen = {}

    def decide(name, inputs, reads):
        seen[name] = inputs
        return synthetic_flash(np.array(IDEAL_TRANSITIONS) + 0.004)(name, inputs, reads)
    search(decide, VREF)
    step = 0.2
    assert seen["flash_fine"][:6] == [(0.0, 0.0, 0.0)] * 3 + [(step, 0.0, 0.0), (0.0, step, 0.0),
                                                             (0.0, 0.0, step)]
    assert all(level == (0.0, 0.0, 0.0) or level[1:] == (0.0, 0.0) for level in seen["flash"])


class DeckWriter:
    """The parts of a Simulator that flash_deck reads."""
    period = 1 / 3.072e6
    vdd = 1.8

    def includes(self, *parents):
        return ".include header\n.include netlist"


def instances(deck):
    return [line.split()[0] for line in deck.splitlines() if line[:1] in ("x", "X")]


def test_flash_deck_keeps_the_flash_draw_with_or_without_the_clock_generator():
    """ngspice draws each device's mismatch in the order of the instances, so the clock
    generator comes after the adder and the flash, and the coarse deck without it gives the
    flash the same draw as the fine decks with it."""
    inputs = [(0.0, 0.0, 0.0)] * 4
    with_generator, _ = flash_deck(DeckWriter(), "t", inputs, [], [(1, 2)], 0.85)
    timing = {"clk_r": 1.3126e-6, "p1_r": 1.3433e-6, "p1_f": 1.4799e-6, "p2_r": 1.4928e-6,
              "p2_f": 1.3330e-6, "p2e_r": 1.4900e-6, "p2e_f": 1.3298e-6, "lat_r": 1.4823e-6,
              "lat_f": 1.3400e-6}
    phases = timed_phases(timing, DeckWriter.period)
    without, _ = flash_deck(DeckWriter(), "t", inputs, [], [(1, 2)], 0.85, phases=phases)
    assert instances(with_generator) == ["xadder", "xquantizer", "xclk"]
    assert instances(without) == ["xadder", "xquantizer"]
    assert "vlat lats 0 pulse" in without and "vck" not in without


def test_timed_phases_keep_the_generator_edges():
    """Each source pair crosses half supply where the generator's phase did, counted from the
    bench clock's own crossing, also where a phase falls in the next cycle."""
    period = DeckWriter.period
    timing = {"clk_r": 1.3126e-6, "p1_r": 1.3433e-6, "p1_f": 1.4799e-6, "p2_r": 1.4928e-6,
              "p2_f": 1.3330e-6, "p2e_r": 1.4900e-6, "p2e_f": 1.3298e-6, "lat_r": 1.4823e-6,
              "lat_f": 1.3400e-6}
    sources = {line.split()[0]: line for line in timed_phases(timing, period).splitlines()}
    for node, rising, falling in (("p1", 30.7e-9, 167.3e-9), ("p2", 180.2e-9, 20.4e-9 + period)):
        values = sources[f"v{node}"].split("pulse(")[1].rstrip(")").split()
        start, edge, width = float(values[2]), float(values[3]), float(values[5])
        assert abs(start + edge / 2 - (10.5e-9 + rising)) < 1e-11
        assert abs(start + edge + width + edge / 2 - (10.5e-9 + falling)) < 1e-11


def test_impulse_gain_leaves_out_the_drift_of_x2():
    drift, gain, step = 2e-4, 0.9987, 0.3
    prior = 0.013
    before = prior + drift
    after = before + drift + gain * step
    assert impulse_gain(prior, before, after, step) == pytest.approx(gain, abs=1e-12)
