"""The one-step fit that tools/step_residual.py uses to judge simulator settings."""

import numpy as np

from tools.step_residual import residual


def limit_cycle(cycles=60, u=0.5):
    """An ideal first-order loop at +0.5 FS: X1[n+1] = X1[n] + U - V[n+1], V from the flash."""
    x1, codes = [0.0], [4]
    for _ in range(cycles - 1):
        k = int(np.clip(np.round((7 * (x1[-1] + u) + 7) / 2), 0, 7))
        codes.append(k)
        x1.append(x1[-1] + u - (2 * k - 7) / 7)
    return np.array(x1), codes


def test_an_exact_record_leaves_no_residual():
    x1, codes = limit_cycle()
    rms, coefficients = residual(x1, codes)
    assert rms < 1e-9
    assert np.allclose(coefficients, [0.5, -1.0, 1.0])


def test_one_code_that_disagrees_with_the_dac_shows():
    x1, codes = limit_cycle()
    codes = list(codes)
    codes[30] -= 1                      # dout one step low while the DAC used the true code
    rms, _ = residual(x1, codes)
    assert rms > 0.01                   # a whole LSB in one cycle of fifty
