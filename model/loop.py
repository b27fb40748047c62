"""Behavioural model of the field-ear loop, with each measured error where it enters."""

import math
from bisect import bisect_left
from dataclasses import dataclass, field, replace

import numpy as np

FULL_SCALE = 0.9                 # V, differential peak
SAMPLE_RATE = 3.072e6            # Hz
OSR = 64
UNITS = 7
IDEAL_TRANSITIONS = tuple((2 * j - 8) / 7 for j in range(1, 8))


@dataclass
class Parameters:
    """Every figure the loop takes from its blocks, in full-scale (FS) units.

    unit_weights are the X1 steps that each DAC unit pair gives for one FS across it, 1/7 each
    for an exact array; their sum is Cs/Cf, which the input shares because the units also
    sample U. leak is the first integrator's pole, so that X1 keeps leak times its state each
    cycle (finite OTA gain), and offset is what it gains each cycle with no input (charge
    injection and the OTA's offset). residue is the share of each step still unsettled when
    p2e opens.
    track_gain is the gain of the p1 sample against the source. noise_uv is the in-band
    input-referred noise, added as seeded white noise of the same in-band power.
    int2_gain and int2_leak are the second integrator's. adder_x1 and adder_x2 weigh X1 and X2
    against U on the comparator inputs. transitions are the seven comparator decisions referred
    to U with X1 and X2 at rest.
    """

    unit_weights: tuple = (1 / 7,) * UNITS
    leak: float = 1.0
    offset: float = 0.0
    residue: float = 0.0
    track_gain: float = 1.0
    noise_uv: float = 0.0
    int2_gain: float = 1.0
    int2_leak: float = 1.0
    adder_x1: float = 1.0
    adder_x2: float = 1.0
    transitions: tuple = IDEAL_TRANSITIONS
    sources: dict = field(default_factory=dict)

    def quiet(self):
        return replace(self, noise_uv=0.0)


IDEAL = Parameters()


# QUANTIZER AND DAC
def quantize(y, transitions):
    """k, the number of comparators whose transition lies below y."""
    return sum(1 for point in transitions if y > point)


def select(k, pointer, dwa):
    """Unit pairs that go to +vref this cycle, and the pointer for the next."""
    if not dwa:
        return [j < k for j in range(UNITS)], pointer
    chosen = [(j - pointer) % UNITS < k for j in range(UNITS)]
    return chosen, (pointer + k) % UNITS


def feedback(chosen, weights):
    """X1 step of the DAC alone: each unit pair gives its weight, plus or minus."""
    return sum(weight if high else -weight for high, weight in zip(chosen, weights))


def dac_table(weights, dwa):
    """feedback and the next pointer for every code k and pointer, worked out once a run,
    because the loop below meets each of the 56 cases tens of thousands of times."""
    table = {}
    for pointer in range(UNITS):
        for k in range(UNITS + 1):
            chosen, following = select(k, pointer, dwa)
            table[k, pointer] = (feedback(chosen, weights), following)
    return table


# LOOP
@dataclass
class Run:
    codes: np.ndarray          # k of each cycle
    output: np.ndarray         # V = (2k - 7)/7, FS
    x1: np.ndarray             # X1 seen by the adder and the second integrator
    x2: np.ndarray             # X2 after its integration in p1
    y: np.ndarray              # comparator input, referred to U


def simulate(inputs, parameters=IDEAL, dwa=True, seed=1, start=(0.0, 0.0), pointer=0):
    """Run the loop on a sequence of inputs in FS, one per cycle.

    Cycle n: the second integrator adds X1[n] (X2[n] = X2[n-1] + X1[n]), the adder sums U, X1
    and X2, the flash gives k, the DWA chooses the unit pairs, and in p2 the first integrator
    takes U less the DAC level: X1[n+1] = X1[n] + U[n] - V[n]. start holds X1 of the first
    cycle and X2 of the cycle before it.
    """
    p = parameters
    count = len(inputs)
    weights = [float(weight) for weight in p.unit_weights]
    gain = sum(weights)
    transitions = [float(point) for point in p.transitions]
    sigma = p.noise_uv * 1e-6 / FULL_SCALE * math.sqrt(OSR)
    noise = np.random.default_rng(seed).normal(0.0, sigma, count) if sigma > 0 else np.zeros(count)

    dac = dac_table(weights, dwa)
    thresholds = sorted(transitions)
    int2_leak, int2_gain = float(p.int2_leak), float(p.int2_gain)
    adder_x1, adder_x2 = float(p.adder_x1), float(p.adder_x2)
    track_gain, leak = float(p.track_gain), float(p.leak)
    settled, offset = 1.0 - float(p.residue), float(p.offset)

    x1_record, x2_record, y_record, codes = [], [], [], []
    x1, x2 = float(start[0]), float(start[1])
    for u, noise_fs in zip(np.asarray(inputs, dtype=float).tolist(), noise.tolist()):
        # second integrator and adder, in p1
        x2 = int2_leak * x2 + int2_gain * x1
        y = u + adder_x1 * x1 + adder_x2 * x2
        k = bisect_left(thresholds, y)       # quantize(y, transitions), the count below y

        # first integrator, in p2: the DAC's step for the unit pairs that the DWA selects
        level, pointer = dac[k, pointer]
        sampled = track_gain * u + noise_fs
        step = gain * sampled - level
        x1_record.append(x1)
        x2_record.append(x2)
        y_record.append(y)
        codes.append(k)
        x1 = leak * x1 + settled * step + offset

    codes = np.array(codes, dtype=int)
    return Run(codes, (2 * codes - UNITS) / UNITS, np.array(x1_record), np.array(x2_record),
               np.array(y_record))


def replay(inputs, codes, parameters, start, pointer=0, dwa=True):
    """The integrators alone, driven by a given input and code sequence, noise off.

    Returns X1 and X2 of each cycle, from the start to the state after the last code.
    """
    p = parameters
    weights = [float(weight) for weight in p.unit_weights]
    gain = sum(weights)
    x1, x2 = float(start[0]), float(start[1])
    x1_record = np.empty(len(codes) + 1)
    x2_record = np.empty(len(codes) + 1)
    for n, (u, k) in enumerate(zip(inputs, codes)):
        x1_record[n], x2_record[n] = x1, x2
        chosen, pointer = select(int(k), pointer, dwa)
        step = gain * p.track_gain * float(u) - feedback(chosen, weights)
        x1 = p.leak * x1 + (1.0 - p.residue) * step + p.offset
        x2 = p.int2_leak * x2 + p.int2_gain * x1
    x1_record[-1], x2_record[-1] = x1, x2
    return x1_record, x2_record


def predict(u, x1, x2, parameters):
    """Comparator input and code that the adder and flash give for one cycle's U, X1 and X2."""
    y = u + parameters.adder_x1 * x1 + parameters.adder_x2 * x2
    return y, quantize(y, parameters.transitions)


# TEST SIGNAL
def sine(length, amplitude_dbfs=-3.0, tone_bin=32, settle=0):
    """A coherent sine on tone_bin of a record of length, with settle cycles ahead of it."""
    amplitude = 10 ** (amplitude_dbfs / 20)
    n = np.arange(-settle, length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length)
