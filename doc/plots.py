"""The datasheet's plots: the model's output spectrum and the first integrator's settling step.

    python3 doc/plots.py spectrum RUN_FOLDER doc/spectrum.png
    python3 doc/plots.py settle RUN_FOLDER doc/settle.png

RUN_FOLDER holds the parameters.json of one model run, or the settle.txt of one int1_settle run.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Parameters, sine, simulate  # noqa: E402
from model.spectrum import RECORD_LENGTH, spectrum  # noqa: E402

SETTLE = 1024
SIZE = (6.0, 3.4)
STEP_TIME = 31.5 / 3.072e6 + 10e-9      # the p2e edge of the step cycle in int1_settle


def plot_spectrum(folder, out):
    data = json.loads((Path(folder) / "parameters.json").read_text())
    corner, seed = data.pop("corner"), data.pop("seed")
    data["unit_weights"] = tuple(data["unit_weights"])
    data["transitions"] = tuple(data["transitions"])
    parameters = Parameters(**data)
    inputs = sine(RECORD_LENGTH, -3.0, 32, settle=SETTLE)

    figure, axes = plt.subplots(figsize=SIZE)
    for dwa, colour in ((False, "#bbbbbb"), (True, "#1f4e79")):
        result = spectrum(simulate(inputs, parameters, dwa, seed).output[SETTLE:], tone_bin=32)
        label = f"{'DWA' if dwa else 'no DWA'}: SNDR {result.sndr_db:.1f} dB"
        axes.semilogx(result.frequency[1:], result.dbfs[1:], color=colour, linewidth=0.6, label=label)
    axes.axvline(24e3, color="#888888", linewidth=0.8, linestyle="--")
    axes.set_xlim(30, 1.536e6)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model output, -3 dBFS 1 kHz, {corner} draw {seed}, 3 x 2^15 points, Hann", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_settle(folder, out):
    rows = [line.split() for line in (Path(folder) / "settle.txt").read_text().splitlines()
            if line.strip()]
    data = np.array([[float(word) for word in row] for row in rows if row[0][0] in "0123456789-+."])
    time, vd = data[:, 0], data[:, 1]
    final = np.mean(vd[time > time[-1] - 200e-9])
    start = STEP_TIME - 20e-9
    before = np.interp(STEP_TIME, time, vd)
    keep = (time > start) & (time < start + 400e-9)

    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot((time[keep] - start) * 1e9, vd[keep], color="#1f4e79", linewidth=0.8)
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("X1, differential (V)")
    close.plot((time[keep] - start) * 1e9, (vd[keep] - final) * 1e3, color="#1f4e79", linewidth=0.8)
    band = 1e-3 * abs(final - before) * 1e3
    for sign in (-1, 1):
        close.axhline(sign * band, color="#888888", linewidth=0.6, linestyle="--")
    close.set_ylim(-5 * band, 5 * band)
    close.set_xlabel("time (ns)")
    close.set_ylabel("error to final (mV), 0.1 % band")
    figure.suptitle(f"first integrator, 0.9 V step, extracted layout, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("spectrum", "settle"):
        sys.exit(__doc__)
    {"spectrum": plot_spectrum, "settle": plot_settle}[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    main()
