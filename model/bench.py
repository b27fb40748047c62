"""The model bench: block runs of one corner and mismatch draw, then the loop on a -3 dBFS sine."""

import json
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import blocks
from model.loop import IDEAL, Parameters, sine, simulate
from model.spectrum import RECORD_LENGTH, sndr_db

SETTLE = 1024            # cycles run ahead of the record
TONE_BIN = 32            # 1 kHz
AMPLITUDE_DBFS = -3.0
VCMO = 0.85              # V, X1 common mode at the adder, as in the quantizer testbench
NOISE_SEEDS = tuple(range(1, 9))


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "fclk": float(os.environ["SIGNOFF_FCLK"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 0),  # empty for a nominal run
        }
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run under signoff")


def measure(simulator, vref):
    """Every parameter of the loop from its own block run, with the run that gave it."""
    units = blocks.measure_units(simulator)
    flash = blocks.measure_flash(simulator, vref, VCMO)
    parameters = Parameters(
        unit_weights=units["unit_weights"],
        leak=units["leak"],
        offset=units["offset"],
        residue=units["residue"],
        track_gain=blocks.measure_track(simulator, vref),
        noise_uv=blocks.measure_noise(simulator),
        int2_gain=blocks.measure_int2(simulator),
        adder_x1=flash["adder_x1"],
        adder_x2=flash["adder_x2"],
        transitions=flash["transitions"],
    )
    return parameters, units, flash


def budget(parameters, inputs):
    """SNDR of the ideal loop with its noise and one more error at a time, to rank the terms,
    each the mean over the noise seeds. The noise stays in each case, because without it the
    quantization error of a sine moves by a few dB for any small change of the loop."""
    p = parameters
    noisy = replace(IDEAL, noise_uv=p.noise_uv)
    terms = {
        "noise": noisy,
        "units": replace(noisy, unit_weights=p.unit_weights),
        "leak": replace(noisy, leak=p.leak),
        "residue": replace(noisy, residue=p.residue),
        "track": replace(noisy, track_gain=p.track_gain),
        "int2": replace(noisy, int2_gain=p.int2_gain),
        "adder": replace(noisy, adder_x1=p.adder_x1, adder_x2=p.adder_x2),
        "transitions": replace(noisy, transitions=p.transitions),
    }
    return {name: float(np.mean(seeded_sndr(term, inputs, True))) for name, term in terms.items()}


def loop_sndr(parameters, inputs, dwa, seed):
    run = simulate(inputs, parameters, dwa=dwa, seed=seed)
    return sndr_db(run.output[SETTLE:], tone_bin=TONE_BIN)


def seeded_sndr(parameters, inputs, dwa):
    """SNDR of the loop for every noise seed, on the one mismatch draw of the parameters."""
    return np.array([loop_sndr(parameters, inputs, dwa, seed) for seed in NOISE_SEEDS])


def main():
    setting = environment()
    simulator = blocks.Simulator(setting["folder"], setting["header"], setting["netlist"],
                                 setting["fclk"], setting["vdd"])
    start = time.time()
    try:
        parameters, units, flash = measure(simulator, setting["vref"])
    except blocks.SimulationError as error:
        sys.exit(f"model: {error}")

    # BLOCK FIGURES
    weights = np.array(parameters.unit_weights)
    print("block figures of this corner and draw, each from its own run in this folder:")
    for j, weight in enumerate(weights):
        print(f"unit{j} = {weight * 7:.7f}")
    print(f"unit_spread_ppm = {1e6 * np.std(weights) / np.mean(weights):.1f}")
    print(f"cs_over_cf = {weights.sum():.6f}")
    print(f"leak = {parameters.leak:.6f}")
    print(f"residue = {parameters.residue:.3e}")
    print(f"x1_offset_fs = {units['offset']:.3e}")
    print(f"unit_fit_rms_fs = {units['misfit']:.2e}")
    print(f"track_gain = {parameters.track_gain:.6f}")
    print(f"noise_uv = {parameters.noise_uv:.3f}")
    print(f"int2_gain = {parameters.int2_gain:.5f}")
    print(f"attenuation = {flash['attenuation']:.5f}")
    print(f"adder_x1 = {parameters.adder_x1:.5f}")
    print(f"adder_x2 = {parameters.adder_x2:.5f}")
    for j, point in enumerate(parameters.transitions, start=1):
        print(f"t{j} = {point:.5f}")
    print(f"transition_resolution_lsb = {flash['resolution_lsb']:.4f}")
    print("coarse transitions, FS: " + " ".join(f"{point:.5f}" for point in flash["coarse"]))
    print("units, leak, residue, x1_offset: dac.sp (first integrator, 22 cycles and a held step)")
    print("track_gain: sample.sp (p1 sample at +0.5 FS); noise_uv: noise.sp (the int1_noise circuit)")
    print("int2_gain: int2.sp (the int2_impulse circuit, less OTA2's step of the cycle before)")
    print("coarse transitions: flash.sp (phases from sources timed by phases.sp, the clock "
          "generator under the same load); attenuation, adder, t1 to t7: "
          "flash_fine.sp, and flash_fine2.sp and flash_fine3.sp where a fine ramp missed its "
          "transition")
    for name, seconds in simulator.seconds.items():
        print(f"cpu_{name}_s = {seconds:.1f}")

    # PARAMETERS FOR THE LONG RECORDS
    record = {key: value for key, value in vars(parameters).items() if key != "sources"}
    record.update(corner=os.environ.get("SIGNOFF_CORNER", ""), seed=setting["seed"])
    (setting["folder"] / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    # LOOP
    # The row is judged on the worst noise seed, and the DWA gain and the budget on the mean
    inputs = sine(RECORD_LENGTH, AMPLITUDE_DBFS, TONE_BIN, settle=SETTLE)
    with_dwa = seeded_sndr(parameters, inputs, True)
    without_dwa = seeded_sndr(parameters, inputs, False)
    for name, value in budget(parameters, inputs).items():
        print(f"budget_{name}_db = {value:.2f}")
    print(f"ideal_db = {loop_sndr(IDEAL, inputs, True, NOISE_SEEDS[0]):.2f}")
    print("noise seeds: " + " ".join(str(seed) for seed in NOISE_SEEDS))
    print("sndr_db over the seeds: " + " ".join(f"{value:.2f}" for value in with_dwa))
    print(f"noise_seeds = {len(NOISE_SEEDS)}")
    print(f"sndr_no_dwa_db = {np.mean(without_dwa):.2f}")
    print(f"sndr_mean_db = {np.mean(with_dwa):.2f}")
    print(f"sndr_spread_db = {np.ptp(with_dwa):.2f}")
    print(f"sndr_db = {np.min(with_dwa):.2f}")
    print(f"dwa_gain_db = {np.mean(with_dwa - without_dwa):.2f}")
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
