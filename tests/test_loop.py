import numpy as np
import pytest

from model.loop import (FULL_SCALE, IDEAL, Parameters, predict, quantize, replay, select,
                        simulate, sine)
from model.spectrum_bench import band_power


def test_ideal_loop_shapes_its_error_by_ntf():
    # V = U + (1 - z^-1)^2 E with E = V - Y, exactly, for an ideal loop
    inputs = sine(4096, -3.0, tone_bin=7)
    run = simulate(inputs, IDEAL, dwa=False)
    error = run.output - run.y
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert np.max(np.abs(run.output[2:] - inputs[2:] - shaped)) < 1e-12


def test_wrong_sign_of_second_integrator_breaks_the_identity():
    inputs = sine(256, -3.0, tone_bin=3)
    run = simulate(inputs, Parameters(int2_gain=-1.0), dwa=False)
    error = run.output - run.y
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert np.max(np.abs(run.output[2:] - inputs[2:] - shaped)) > 0.1


def test_ideal_bounds_of_the_states():
    run = simulate(sine(8192, -3.0, tone_bin=5), IDEAL, dwa=True)
    assert np.max(np.abs(run.x1)) <= 2 / 7 + 1e-9
    assert np.max(np.abs(run.x2)) <= 1 / 7 + 1e-9
    assert np.max(np.abs(run.y - sine(8192, -3.0, tone_bin=5))) <= 3 / 7 + 1e-9


def test_dc_input_gives_its_mean_code():
    run = simulate(np.full(700, 0.3), IDEAL)
    assert np.mean(run.output[100:]) == pytest.approx(0.3, abs=2e-3)
    run = simulate(np.full(700, -0.3), IDEAL)
    assert np.mean(run.output[100:]) == pytest.approx(-0.3, abs=2e-3)


def test_quantizer_counts_transitions_below():
    assert quantize(-1.0, IDEAL.transitions) == 0
    assert quantize(0.01, IDEAL.transitions) == 4
    assert quantize(-0.01, IDEAL.transitions) == 3
    assert quantize(1.0, IDEAL.transitions) == 7


def test_dwa_rotates_and_wraps():
    chosen, pointer = select(3, 5, dwa=True)
    assert chosen == [True, False, False, False, False, True, True]
    assert pointer == 1
    chosen, pointer = select(3, 5, dwa=False)
    assert chosen == [True, True, True, False, False, False, False]
    assert pointer == 5


def test_dwa_uses_every_unit_equally():
    inputs = sine(7 * 400, -6.0, tone_bin=11)
    uses = np.zeros(7)
    pointer = 0
    for k in simulate(inputs, IDEAL).codes:
        chosen, pointer = select(int(k), pointer, dwa=True)
        uses += chosen
    assert np.ptp(uses) <= 1


def test_replay_follows_the_loop_it_came_from():
    parameters = Parameters(leak=0.999, residue=1e-3, int2_gain=0.998, adder_x2=0.9)
    inputs = sine(600, -3.0, tone_bin=3)
    run = simulate(inputs, parameters, dwa=True)
    pointer = 0
    for k in run.codes[:16]:
        _, pointer = select(int(k), pointer, dwa=True)
    x1, x2 = replay(inputs[16:-1], run.codes[16:-1], parameters, (run.x1[16], run.x2[16]), pointer)
    assert len(x1) == len(run.x1) - 16
    assert np.max(np.abs(x1 - run.x1[16:])) < 1e-12
    assert np.max(np.abs(x2 - run.x2[16:])) < 1e-12
    y, k = predict(inputs[40], run.x1[40], run.x2[40], parameters)
    assert k == run.codes[40]


def test_noise_is_seeded():
    quiet = simulate(np.zeros(4096), IDEAL, seed=3)
    noisy = simulate(np.zeros(4096), Parameters(noise_uv=100.0), seed=3)
    again = simulate(np.zeros(4096), Parameters(noise_uv=100.0), seed=3)
    other = simulate(np.zeros(4096), Parameters(noise_uv=100.0), seed=4)
    assert np.array_equal(noisy.codes, again.codes)
    assert not np.array_equal(quiet.codes, noisy.codes)
    assert not np.array_equal(other.codes, noisy.codes)


def test_noise_is_sized_in_band():
    # noise_uv is the in-band input noise, so V - U holds (noise/FS)^2 in the band at zero input
    noise_uv = 2000.0
    inputs = np.zeros(2**17)
    run = simulate(inputs, Parameters(noise_uv=noise_uv), seed=5)
    expected = (noise_uv * 1e-6 / FULL_SCALE) ** 2
    assert band_power(run.output - inputs) == pytest.approx(expected, rel=0.1)
