import numpy as np
import pytest

from tools import transitions
from tools.transitions import FULL_SCALE, IDEAL, LSB, figures, read_record

SAMPLES = 16          # record points a cycle
CYCLES = 400
SPAN = 0.97           # FS


def record(thresholds, attenuation=0.27):
    """Linearized record of a ramp through a quantizer with the given thresholds (FS)."""
    points = SAMPLES * CYCLES
    position = np.arange(points)
    u = np.linspace(-SPAN, SPAN, points) * FULL_SCALE
    lat = np.where(position % SAMPLES >= 8, 1.8, 0.0)

    # bits decided at each rising edge of lat and held for one cycle
    decided = np.zeros((7, points))
    for start in range(8, points, SAMPLES):
        bits = u[start - 1] / FULL_SCALE > np.asarray(thresholds)
        decided[:, start:start + SAMPLES] = bits[:, None] * 1.8
    data = {"u": u, "y": attenuation * u, "lat": lat}
    data.update({f"q{j}": decided[j - 1] for j in range(1, 8)})
    return data


def windowed(thresholds, half=13, pitch=2 * SPAN / 300):
    """Record of the testbench's windowed ramp: two lead cycles, then 2 half + 1 cycles round
    each ideal transition, U held through each cycle."""
    centres = np.floor((SPAN + IDEAL) / pitch)
    cycles = [-SPAN, -SPAN] + [-SPAN + (centre + offset + 0.5) * pitch
                               for centre in centres for offset in range(-half, half + 1)]
    cycles.append(cycles[-1])
    u = np.repeat(np.array(cycles), SAMPLES) * FULL_SCALE
    position = np.arange(len(u))
    lat = np.where(position % SAMPLES >= 8, 1.8, 0.0)
    decided = np.zeros((7, len(u)))
    for start in range(8, len(u), SAMPLES):
        bits = u[start - 1] / FULL_SCALE > np.asarray(thresholds)
        decided[:, start:start + SAMPLES] = bits[:, None] * 1.8
    data = {"u": u, "y": 0.25 * u, "lat": lat}
    data.update({f"q{j}": decided[j - 1] for j in range(1, 8)})
    return data


def write(path, data):
    names = ["time"] + list(data)
    rows = np.column_stack([np.arange(len(data["u"])) * 20e-9] + [data[name] for name in data])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_ideal_quantizer():
    points, gain, worst, attenuation, found = figures(record(IDEAL))
    assert all(found)
    assert np.allclose(points, IDEAL, atol=0.005)
    assert gain == pytest.approx(1.0, abs=0.01)
    assert worst < 0.02
    assert attenuation == pytest.approx(0.27, rel=1e-6)


def test_wide_thresholds_lower_the_gain():
    points, gain, worst, _, _ = figures(record(IDEAL * 1.1))
    assert gain == pytest.approx(1 / 1.1, abs=0.01)
    assert worst == pytest.approx(0.1 * IDEAL[-1] / LSB, abs=0.02)


def test_swapped_thresholds_give_negative_gain():
    _, gain, _, _, _ = figures(record(-IDEAL))
    assert gain < 0


@pytest.mark.parametrize("errors, expected", [((0.1, -0.2), 0.2), ((-0.2, 0.1), 0.2), ((0.25, 0.05), 0.25)])
def test_worst_transition_in_either_order(errors, expected):
    thresholds = IDEAL.copy()
    thresholds[1] += errors[0] * LSB
    thresholds[5] += errors[1] * LSB
    _, _, worst, _, _ = figures(record(thresholds))
    assert worst == pytest.approx(expected, abs=0.02)


def test_stuck_comparator_is_reported():
    thresholds = IDEAL.copy()
    thresholds[6] = 5.0
    points, _, worst, _, found = figures(record(thresholds))
    assert not found[6]
    assert points[6] == pytest.approx(SPAN, abs=0.01)
    assert worst > 0.25


def test_file_round_trip(tmp_path):
    path = tmp_path / "transitions.txt"
    write(path, record(IDEAL))
    points, gain, _, _, _ = figures(read_record(path))
    assert gain == pytest.approx(1.0, abs=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["transitions.py", str(tmp_path / "absent.txt")])
    with pytest.raises(SystemExit) as failure:
        transitions.main()
    assert failure.value.code != 0


def test_missing_column_fails(tmp_path):
    data = record(IDEAL)
    del data["q4"]
    path = tmp_path / "transitions.txt"
    write(path, data)
    with pytest.raises(ValueError, match="q4"):
        read_record(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "transitions.txt"
    write(path, record(IDEAL))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_record(path)


def test_record_without_decisions_fails():
    data = record(IDEAL)
    data["lat"] = np.zeros_like(data["lat"])
    with pytest.raises(ValueError, match="lat"):
        figures(data)


def test_windows_find_the_transitions_of_a_full_ramp():
    thresholds = IDEAL + np.array([0.1, -0.2, 0.05, 0.0, 0.15, -0.25, 0.2]) * LSB
    full, _, full_worst, _, _ = figures(record(thresholds))
    points, _, worst, attenuation, found = figures(windowed(thresholds))
    assert all(found)
    assert np.allclose(points, full, atol=2 * SPAN / 300)
    assert worst == pytest.approx(full_worst, abs=0.025)
    assert attenuation == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("shift", [0.32, -0.32, 0.6])
def test_transition_outside_its_window_is_reported(shift):
    thresholds = IDEAL.copy()
    thresholds[6] += shift * LSB
    _, _, worst, _, found = figures(windowed(thresholds))
    assert not found[6]
    assert all(found[:6])
    assert worst > 0.25
