#!/usr/bin/env python3
"""Sizes of the adder, ladder and comparator from the gm/ID tables and the kit's matching constants."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.gmid import table  # noqa: E402

# OPERATING POINT
VCM = 0.9                  # V, comparator and ladder common mode
FULL_SCALE = 0.9           # V, differential peak
LEVELS = 7
C_UNIT = 0.2e-12           # adder capacitor a side and input
C_WIRE = 10e-15            # estimated wire load on yp and yn
LADDER_CURRENT = 5e-6
ATTENUATION = 0.2416       # Y over U at tt, from the quantizer testbench
TAP_ATTENUATION = 0.2477   # the taps' scale, which centres the outer transitions over the corners

# COMPARATOR CHOICES
OFFSET_BUDGET = 3.0e-3     # preamplifier share of the flash's 3.4 mV sigma
PAIR = ("nfet_01v8", 9.0, 0.8)           # device, W, L of each of the four preamplifier inputs
CASCODE = ("nfet_01v8", 1.0, 1.0)
LATCH_PAIR = ("nfet_01v8", 8.0, 0.3)
TAIL_CURRENT = 1.5e-6
LOAD_DROP = 0.525          # V across each load resistor at balance, tt

# RES_HIGH_PO, AS MODELLED BY THE KIT
SHEET = 325.0              # Ohm per square, body
HEAD = 345.8312            # Ohm um, one contact head
WIDTH = 0.35


def kit_constant(name):
    """Per-device Vth matching constant (V um) from the kit's global model file."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise KeyError(f"no matching constant for {name} in {path}")
    return float(match.group(1))


def geometry(width, length):
    """Size terms that the kit's nfet_01v8 model puts on its Vth mismatch."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def resistance(length):
    width = WIDTH - 0.001
    return HEAD / (width + 0.1558) + SHEET * (length + 0.247) / width


def length_for(ohms):
    width = WIDTH - 0.001
    return (ohms - HEAD / (width + 0.1558)) * width / SHEET - 0.247


def at_current(corner, device, length, current_per_um):
    """Table row of one device at a current density, interpolated in log current."""
    lengths = sorted({row["l_um"] for row in table(corner) if row["device"] == device})
    nearest = min(lengths, key=lambda value: abs(value - length))
    rows = sorted((row for row in table(corner) if row["device"] == device and row["l_um"] == nearest),
                  key=lambda row: row["vgs"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= current_per_um <= upper["id_per_um"]:
            share = (math.log(current_per_um) - math.log(lower["id_per_um"])) / (
                math.log(upper["id_per_um"]) - math.log(lower["id_per_um"]))
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower if key != "device"}, nearest
    raise ValueError(f"{current_per_um:.3g} A/um is outside {device} L = {nearest}")


def at_vgs(corner, device, length, vgs):
    rows = sorted((row for row in table(corner) if row["device"] == device and row["l_um"] == length),
                  key=lambda row: row["vgs"])
    return min(rows, key=lambda row: abs(row["vgs"] - vgs))


def main():
    # PREAMPLIFIER PAIRS
    device, width, length = PAIR
    constant = kit_constant(device)
    lvt = kit_constant("nfet_01v8_lvt")
    area = (2 * constant * geometry(width, length) / OFFSET_BUDGET) ** 2
    sigma = 2 * constant * geometry(width, length) / math.sqrt(width * length)
    print(f"preamplifier inputs: {device} W = {width} L = {length} um (4 devices)")
    print(f"  matching {constant * 1e3:.2f} mV um against {lvt * 1e3:.2f} for lvt, so regular Vt")
    print(f"  four devices give sigma = 2 A g / sqrt(WL) with the kit's size term g = {geometry(width, length):.3f};"
          f" {OFFSET_BUDGET * 1e3:.1f} mV needs WL >= {area:.2f} um2,"
          f" chosen {width * length:.2f} um2 gives {sigma * 1e3:.2f} mV")

    density = TAIL_CURRENT / 4 / width
    gains = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        row, table_length = at_current(corner, device, length, density)
        gm = row["gm_id"] * TAIL_CURRENT / 4
        load = LOAD_DROP / (TAIL_CURRENT / 2)
        gains[corner] = gm * load
        print(f"  {corner}: {TAIL_CURRENT / 4 * 1e9:.0f} nA a device (table L = {table_length}), gm/ID = {row['gm_id']:.1f},"
              f" vgs = {row['vgs']:.3f} V, gain into {load / 1e6:.2f} MOhm = {gains[corner]:.1f}")

    # CASCODES
    # The table has the source on ground, so the body effect at a source near 1 V is not in it.
    device, width, length = CASCODE
    for corner in ("tt", "ss_cold", "ff_hot"):
        row, table_length = at_current(corner, device, length, TAIL_CURRENT / 2 / width)
        print(f"cascode at {corner}: {device} W = {width} L = {length} um, vgs = {row['vgs']:.3f} V at zero body bias;"
              f" the load may drop up to vgs less {row['vdsat']:.3f} V before the cascode leaves saturation")

    # PREAMPLIFIER RESISTORS
    row, _ = at_current("tt", device, length, density)
    tail = (VCM - row["vgs"]) / TAIL_CURRENT
    load = LOAD_DROP / (TAIL_CURRENT / 2)
    print(f"tail resistor: (vcm - vgs) / {TAIL_CURRENT * 1e6:.1f} uA = {tail / 1e3:.0f} kOhm, res_high_po_0p35 l = {length_for(tail):.1f} um")
    print(f"load resistors: {LOAD_DROP} V at {TAIL_CURRENT / 2 * 1e6:.2f} uA = {load / 1e3:.0f} kOhm,"
          f" l = {length_for(load):.0f} um; output common mode {1.8 - LOAD_DROP:.2f} V at tt keeps the latch pair in moderate inversion")

    # LATCH PAIR
    device, width, length = LATCH_PAIR
    latch = math.sqrt(2) * kit_constant(device) * geometry(width, length) / math.sqrt(width * length)
    worst = min(gains.values())
    total = math.sqrt(sigma ** 2 + (latch / worst) ** 2)
    print(f"latch pair: {device} W = {width} L = {length} um, sigma {latch * 1e3:.1f} mV, {latch / worst * 1e3:.2f} mV at the input"
          f" behind the lowest gain {worst:.1f}")
    print(f"comparator offset estimate: {total * 1e3:.2f} mV sigma against 5 mV target, 8 mV limit")

    # ADDER ATTENUATION
    row, _ = at_current("tt", PAIR[0], PAIR[2], density)
    gate = row["cgg_per_um"] * PAIR[1]
    estimate = C_UNIT / (3 * C_UNIT + LEVELS * gate + C_WIRE)
    print(f"adder: 0.2 pF cap_mim_m3_1 (w = l = 9.85 um), seven preamplifier gates of {gate * 1e15:.1f} fF a side;"
          f" attenuation {estimate:.3f} estimated, {ATTENUATION:.4f} measured")

    # ADDER SWITCHES
    for corner in ("tt", "ss_cold"):
        supply = 1.8 if corner == "tt" else 1.62
        nmos = at_vgs(corner, "nfet_01v8_lvt", 0.15, supply - VCM)
        pmos = at_vgs(corner, "pfet_01v8_lvt", 0.35, VCM)
        conductance = 2 * nmos["id_per_um"] * 1.0 / max(nmos["vdsat"], 1e-3) + 2 * pmos["id_per_um"] * 2.0 / max(pmos["vdsat"], 1e-3)
        tau = C_UNIT / conductance
        print(f"switch at {corner}: lvt transmission gate, nfet W = 1 um, pfet W = 2 um, about {1 / conductance / 1e3:.1f} kOhm at mid-rail,"
              f" tau {tau * 1e9:.2f} ns against the 139 ns p1 window")

    # LADDER
    step = TAP_ATTENUATION * 2 / (2 * LEVELS) * FULL_SCALE
    total_resistance = FULL_SCALE / LADDER_CURRENT
    end_units = (FULL_SCALE / 2 - 3 * step) / step
    unit = total_resistance / (6 + 2 * end_units)
    print(f"ladder: tap step a * 2/14 * FS = {step * 1e3:.2f} mV, {total_resistance / 1e3:.0f} kOhm for {LADDER_CURRENT * 1e6:.0f} uA")
    print(f"  segments {unit / 1e3:.3f} kOhm (l = {length_for(unit):.2f} um), ends {end_units * unit / 1e3:.2f} kOhm"
          f" (l = {length_for(end_units * unit):.2f} um)")
    print(f"  check: t7 = {VCM + 3 * step:.4f} V, segment {resistance(length_for(unit)) / 1e3:.3f} kOhm")


if __name__ == "__main__":
    main()
