"""Agreement of the loop model with the modulator on transistors, on the +0.5 FS run."""

import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import blocks
from model.bench import VCMO, environment
from model.loop import UNITS, Parameters, predict, replay, select, simulate
from tools.codes import read_codes, sample_codes

ROOT = Path(__file__).resolve().parent.parent
INPUT = 0.5              # FS
CYCLES = 128
START = 16               # cycle, from 1, whose transistor state starts the model
CLOCK_DELAY = 10.5e-9    # first clk edge of the deck, at half swing
READ_AHEAD = 10e-9       # before the clock falls, clear of the phases' edges
LSB = 2 / UNITS          # FS
# A wrong code counts as a miss only where the model's Y lies more than LSB/32 (0.0089 FS, 8 mV)
# beyond the transition it would have to cross. The flash deck knows each transition to half its
# fine step (0.0040 FS), and the states read from the 5 ns record and the adder weights from the
# flash deck leave a few mV on Y besides (at tt two wrong codes lay 3 and 5 mV beyond t6). A
# transition moved by 0.12 LSB or an X1 weight 15 % low shows as misses.
MARGIN = LSB / 32
SAVED = ["v(inp)", "v(inn)", "v(xdut.xcore.x1p)", "v(xdut.xcore.x1n)", "v(xdut.xcore.x2p)", "v(xdut.xcore.x2n)"]


def deck(simulator):
    """The convert deck's circuit at +0.5 FS, with the input and both integrators saved."""
    text = (ROOT / "benches" / "convert.sp").read_text().splitlines()
    body = []
    for line in text[1:]:
        if line.lower().startswith(".save"):
            break
        if line.strip() == ".include $ROOT/cells/field_ear.spice":
            # In the deck itself, so that the d_cosim path to the DWA's build is completed too
            body += (ROOT / "cells" / "field_ear.spice").read_text().splitlines()
            continue
        body.append(line)
    return "\n".join(
        [text[0], f".include {simulator.header}", f".include {simulator.netlist}",
         f".param dcin={INPUT}"] + body
        + [".save v(dout2) v(dout1) v(dout0) " + " ".join(SAVED),
           ".tran 5n {10n+(cycles+1.5)*period}",
           ".control", "set wr_singlescale", "set wr_vecnames", "run",
           "linearize v(dout2) v(dout1) v(dout0) " + " ".join(SAVED),
           "wrdata codes.txt v(dout2) v(dout1) v(dout0)",
           "wrdata states.txt " + " ".join(SAVED),
           ".endc", ".end"]) + "\n"


def read_states(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    if len(lines[0]) != 1 + len(SAVED):
        raise ValueError(f"{path}: expected time and {len(SAVED)} columns, got {lines[0]}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(SAVED) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows of unequal length or non-finite values")
    return data


def decision_states(data, period, vref):
    """U, X1 and X2 of every cycle in FS, 10 ns before the clock falls, when the adder's plates
    and the second integrator have settled and the flash is about to decide. Read at the clock
    edge itself, the 5 ns grid of the record reached across p1's opening at ff_hot and took U
    up to 0.015 FS off in some cycles."""
    times = CLOCK_DELAY + (np.arange(CYCLES) + 0.5) * period - READ_AHEAD
    if times[-1] > data[-1, 0]:
        raise ValueError("the record ends before the last cycle")
    column = [np.interp(times, data[:, 0], data[:, position]) for position in range(1, 7)]
    u = (column[0] - column[1]) / vref
    x1 = (column[2] - column[3]) / vref
    x2 = (column[4] - column[5]) / vref
    return u, x1, x2


def compare(u, x1, x2, codes, parameters):
    """Replay, one-step code prediction and free run, from the state of cycle START.

    codes[n] is the code decided in cycle n + 1 (index n, from 0), which dout shows a cycle later.
    """
    first = START - 1
    pointer = 0
    for k in codes[:first]:
        _, pointer = select(int(k), pointer, dwa=True)
    quiet = parameters.quiet()
    model_x1, _ = replay(u[first:], codes[first:], quiet, (x1[first], x2[first]), pointer)
    measured = x1[first + 1:]
    replayed = model_x1[1:]
    rms_measured = float(np.sqrt(np.mean(measured ** 2)))
    rms_model = float(np.sqrt(np.mean(replayed ** 2)))

    # simulate adds X1 to X2 first, so the free run starts from X2 of the cycle before
    free = simulate(u[first:], quiet, dwa=True, start=(x1[first], x2[first - 1]), pointer=pointer)
    rms_free = float(np.sqrt(np.mean(free.x1[1:] ** 2)))

    misses, near = [], []
    for n in range(first + 1, len(codes)):
        y, k = predict(u[n], x1[n], x2[n], quiet)
        if k != codes[n]:
            wrong = sorted(quiet.transitions)[min(k, codes[n]):max(k, codes[n])]
            distance = max(abs(y - point) for point in wrong)
            (misses if distance > MARGIN else near).append((n + 1, int(codes[n]), k, y, distance))
    return {
        "rms_transistors_fs": rms_measured,
        "rms_model_fs": rms_model,
        "rms_error_pct": 100 * abs(rms_model / rms_measured - 1),
        "difference_rms_fs": float(np.sqrt(np.mean((replayed - measured) ** 2))),
        "free_rms_fs": rms_free,
        "free_error_pct": 100 * abs(rms_free / rms_measured - 1),
        "code_misses": len(misses),
        "near_misses": len(near),
        "wrong": sorted(misses + near),
    }


def main():
    setting = environment()
    start = time.time()
    period = 1 / setting["fclk"]
    modulator = None
    try:
        simulator = blocks.Simulator(setting["folder"], setting["header"], setting["netlist"],
                                     setting["fclk"], setting["vdd"])
        # The modulator, the long run, goes in a folder of its own beside the block decks, so
        # that this bench ends with the convert runs instead of one block run later (CPU
        # time notes)
        transistors = blocks.Simulator(setting["folder"] / "modulator", setting["header"],
                                       setting["netlist"], setting["fclk"], setting["vdd"])
        modulator = transistors.start("modulator", deck(transistors))
        units = blocks.measure_units(simulator)
        flash = blocks.measure_flash(simulator, setting["vref"], VCMO)
        parameters = Parameters(
            unit_weights=units["unit_weights"], leak=units["leak"], offset=units["offset"],
            residue=units["residue"],
            track_gain=blocks.measure_track(simulator, setting["vref"]),
            int2_gain=blocks.measure_int2(simulator),
            adder_x1=flash["adder_x1"], adder_x2=flash["adder_x2"],
            transitions=flash["transitions"])
        transistors.finish(modulator, [])
        modulator = None
        data = read_states(transistors.folder / "states.txt")
        codes = sample_codes(read_codes(transistors.folder / "codes.txt"), period, setting["vdd"])
    except (blocks.SimulationError, ValueError, OSError) as error:
        sys.exit(f"agree: {error}")
    finally:
        if modulator is not None:
            modulator[1].kill()
            modulator[1].wait()

    # dout shows in cycle n + 1 the code decided in cycle n
    decided = np.array(codes[1:] + [codes[-1]])
    u, x1, x2 = decision_states(data, period, setting["vref"])
    figures = compare(u, x1, x2, decided[:CYCLES - 1], parameters)

    print(f"leak = {parameters.leak:.6f}")
    print(f"residue = {parameters.residue:.3e}")
    print(f"cs_over_cf = {sum(parameters.unit_weights):.6f}")
    print(f"track_gain = {parameters.track_gain:.6f}")
    print(f"int2_gain = {parameters.int2_gain:.5f}")
    print(f"adder_x1 = {parameters.adder_x1:.5f}")
    print(f"adder_x2 = {parameters.adder_x2:.5f}")
    for j, point in enumerate(parameters.transitions, start=1):
        print(f"t{j} = {point:.5f}")
    print(f"transition_resolution_lsb = {flash['resolution_lsb']:.4f}")
    print("codes decided in cycles 1 to 127: " + " ".join(str(int(k)) for k in decided[:CYCLES - 1]))
    for name in ("rms_transistors_fs", "rms_model_fs", "difference_rms_fs", "free_rms_fs"):
        print(f"{name} = {figures[name]:.5f}")
    print(f"free_error_pct = {figures['free_error_pct']:.2f}")
    print(f"near_misses = {figures['near_misses']}")
    print(f"miss_margin_lsb = {MARGIN / LSB:.4f}")
    for cycle, decided_code, predicted, y, distance in figures["wrong"]:
        print(f"cycle {cycle}: decided {decided_code}, predicted {predicted}, Y {y:.5f} FS, "
              f"{distance / LSB:.4f} LSB beyond the transition")
    worst = max((entry[4] for entry in figures["wrong"]), default=0.0)
    print(f"worst_wrong_lsb = {worst / LSB:.4f}")
    for name, seconds in (simulator.seconds | transistors.seconds).items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"code_misses = {figures['code_misses']}")
    print(f"rms_error_pct = {figures['rms_error_pct']:.3f}")


if __name__ == "__main__":
    main()
