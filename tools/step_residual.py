#!/usr/bin/env python3
"""How well one convert run's first integrator follows its own codes, cycle by cycle.

For simulator settings, not for sign-off: from a convert run folder (codes.txt and states.txt, as
benches/convert.sp writes them, at +0.5 FS) it fits

    X1[n+1] = a + b V[n+1] + c X1[n],      V = (2k - 7)/7,

by least squares over the cycles given, and prints the rms residual in ppm of FS. It takes the
deck's 3.072 MHz clock and the 1.8 V supply of the tt corner, the corner of the runs it was
written for; at ss_cold (1.62 V) or ff_hot (1.98 V) the dout levels would be misread. An accurate run
leaves tens of ppm (settling and the units' small nonlinearity). A cycle where dout and the units
that the DAC switched disagree leaves a whole LSB, 2/7 FS, and lifts the rms to some per cent.

    python3 tools/step_residual.py RUN_FOLDER [CYCLES]
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.agree import READ_AHEAD  # noqa: E402  states are read when agree reads them
from tools.codes import CLOCK_DELAY, read_codes, sample_codes  # noqa: E402

VREF = 0.9               # V, differential full scale
FCLK = 3.072e6
FIRST_FITTED = 9         # cycle, from 1: the start-up from reset is left out


def states(folder, cycles, period=1 / FCLK, vref=VREF):
    lines = [line.split() for line in Path(folder, "states.txt").read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 5:
        raise ValueError(f"{folder}/states.txt: expected time and x1p x1n x2p x2n")
    data = np.array([[float(word) for word in row] for row in lines[1:]])
    times = CLOCK_DELAY + (np.arange(cycles) + 0.5) * period - READ_AHEAD
    if times[-1] > data[-1, 0]:
        raise ValueError(f"{folder}/states.txt ends before cycle {cycles}")
    return (np.interp(times, data[:, 0], data[:, 1]) - np.interp(times, data[:, 0], data[:, 2])) / vref


def residual(x1, codes, first=FIRST_FITTED):
    """rms residual (FS) of the one-step fit, over cycles first..len-1 (from 1)."""
    v = (2 * np.asarray(codes) - 7) / 7
    n = np.arange(first - 1, len(x1) - 1)
    if len(n) < 4:
        raise ValueError("too few cycles to fit")
    design = np.c_[np.ones(len(n)), v[n + 1], x1[n]]
    coefficients, *_ = np.linalg.lstsq(design, x1[n + 1], rcond=None)
    return float(np.sqrt(np.mean((x1[n + 1] - design @ coefficients) ** 2))), coefficients


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    cycles = int(sys.argv[2]) if len(sys.argv) == 3 else 128
    codes = sample_codes(read_codes(folder / "codes.txt"), 1 / FCLK, 1.8, cycles)
    rms, coefficients = residual(states(folder, cycles), codes)
    print(f"cycles = {cycles}")
    print(f"fit a, b, c = {coefficients[0]:.5f}, {coefficients[1]:.5f}, {coefficients[2]:.5f}")
    print(f"residual_ppm = {rms * 1e6:.1f}")


if __name__ == "__main__":
    main()
