#!/usr/bin/env python3
"""Estimated area of the blocks that are not drawn, from their device and capacitor areas."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ESTIMATING RULES
# A MOS takes its gate plus a contacted diffusion each side (0.5 um) and 0.3 um of spacing
# round it; a MIM its plate plus 1.4 um round it (the kit's via and spacing rules); a poly
# resistor its 0.35 um body plus heads and spacing. Wiring and wells double the devices' sum.
MOS_DIFFUSION = 0.5
MOS_SPACING = 0.3
MIM_MARGIN = 1.4
RESISTOR_WIDTH = 0.35 + 1.0
RESISTOR_HEADS = 2.0
ROUTING = 2.0

# Instances of leaf cells inside each estimated block, and the counts in the modulator
BLOCKS = {
    "int2 (OTA2, CMFB, capacitors, switches)": {"int2": 1, "ota2": 1, "ota2_cmfb": 1},
    "adder": {"adder": 1},
    "flash (ladder, 7 comparators)": {"ladder": 1, "comparator": 7},
    "clock generator": {"clkgen": 1},
    "reset inverters": {"field_ear": 1},
}
DEVICE = re.compile(r"^x\S+\s+(?:\S+\s+)+?(sky130_fd_pr__\S+)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def device_area(model, parameters):
    if "cap_mim" in model:
        return (parameters["w"] + MIM_MARGIN) * (parameters["l"] + MIM_MARGIN)
    if "res_" in model:
        return RESISTOR_WIDTH * (parameters["l"] + RESISTOR_HEADS)
    if "fet" in model:
        width = parameters["w"] + 2 * MOS_SPACING
        length = parameters["l"] + 2 * (MOS_DIFFUSION + MOS_SPACING)
        return width * length
    raise ValueError(f"no area rule for {model}")


def cell_area(name):
    """Sum of the device areas of one cell file, its own devices only (not its subcircuits)."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    total = 0.0
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        parameters = {key.lower(): float(value) for key, value in PARAMETER.findall(match.group(2))}
        total += device_area(match.group(1).lower(), parameters)
    return total


def estimate():
    rows = []
    for block, cells in BLOCKS.items():
        devices = sum(count * cell_area(cell) for cell, count in cells.items())
        rows.append((block, devices, ROUTING * devices))
    return rows


def main():
    rows = estimate()
    for block, devices, area in rows:
        print(f"{block}: devices {devices:.0f} um2, estimate {area:.0f} um2")
    print(f"total_estimate_um2 = {sum(area for _, _, area in rows):.0f}")


if __name__ == "__main__":
    sys.exit(main())
