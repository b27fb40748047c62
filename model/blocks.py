"""Short block simulations that give the loop model its parameters at one corner and draw."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.loop import FULL_SCALE, UNITS

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


# RUNNING NGSPICE
class Simulator:
    """Writes decks into one folder and runs ngspice on one thread, with the sign-off header
    (models, corner, seed) and netlist (the cells as this configuration simulates them)."""

    def __init__(self, folder, header, netlist, fclk, vdd):
        self.period = 1 / fclk
        self.vdd = vdd
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        self.defined = {match.lower() for match in re.findall(
            r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), flags=re.M | re.I)}
        self.seconds = {}

    def includes(self, *parents):
        """Include lines for parent files and for any leaf that the netlist does not define."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in ("ota1", "ota1_bias", "ota1_cmfb", "dacdrv"):
            if name in parents and name not in self.defined:
                lines.append(f".include {ROOT / 'cells' / (name + '.spice')}")
        for name in ("int2", "quantizer"):
            if name in parents:
                lines.append(f".include {ROOT / 'cells' / (name + '.spice')}")
        return "\n".join(lines)

    def run(self, name, deck, expected):
        """Run one deck and return the named figures that it prints; every one must be there."""
        return self.finish(self.start(name, deck), expected)

    def start(self, name, deck):
        """Start ngspice on one deck, in this simulator's folder, and return at once."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck.replace("$ROOT", str(ROOT)))
        log = self.folder / f"{name}.log"
        # The two streams go to two files, so that a warning cannot land inside a printed number
        with open(log, "w") as out, open(self.folder / f"{name}.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                       stdout=out, stderr=err, text=True)
        return name, process, log

    def finish(self, started, expected):
        """Wait for a started deck, count its CPU time, and return its figures."""
        name, process, log = started
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.seconds[name] = usage.ru_utime + usage.ru_stime
        errors = log.with_suffix(".err")
        stdout, stderr = log.read_text(), errors.read_text()
        log.write_text(stdout + stderr)
        errors.unlink()
        text = stdout + stderr
        if process.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {process.returncode} (see {log})")
        for line in text.splitlines():
            if ((re.search(r"\berror\b", line, flags=re.I) and "errors" not in line.lower())
                    or "mismatched XSPICE" in line):
                raise SimulationError(f"{name}: ngspice reported '{line.strip()}' (see {log})")
        figures = {}
        for line in stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        missing = [key for key in expected if key not in figures]
        if missing:
            raise SimulationError(f"{name}: no value for {', '.join(missing)} (see {log})")
        return figures


SUPPLIES = """
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vcm+vref/2}
vrefn refn 0 {vcm-vref/2}
vcm cmsource 0 {vcm}
rrefp refp vrefp 10
rrefn refn vrefn 10
rcm cmsource vcm 10
"""


def clock(freeze=None):
    """The bench clock through 50 Ohm into the phase generator, held low from freeze on."""
    if freeze is None:
        source = "vck ck 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})"
    else:
        source = ("vcku cku 0 pulse(0 1 10n 1n 1n {period/2-1n} {period})\n"
                  f"bck ck 0 v={{vdd*(time < {freeze} ? v(cku) : 0)}}")
    return (source + "\nrck ck clk 50\n"
            "xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat latb vdd vss clkgen\n")


def rising(cycle):
    """Time of the bench clock's rising edge of a cycle, counted from 0."""
    return f"(10n+{cycle}*period)"


def reading(cycle):
    """Time in p1 of a cycle, 5 ns before the clock falls, when X1 is held and the flash decides."""
    return f"(10n+{cycle}*period+period/2-5n)"


# DAC UNITS, LEAK AND SETTLING OF THE FIRST INTEGRATOR
SETTLE_CYCLES = 6
FIRST_MEASURED = 2 + SETTLE_CYCLES
STEP_CYCLE = FIRST_MEASURED + 2 * UNITS


def unit_patterns():
    """Select patterns of the whole run, one a cycle: two reset cycles, balanced settling
    cycles, then each window of four units and its complement, then a step of 3/7 FS.
    Windows go in pairs and complements in pairs, so that X1 visits three levels (0, -1/7
    and -2/7 FS) and its leak is told apart from the offset and the scale of the units."""
    base = [j < 4 for j in range(UNITS)]
    patterns = [base, base]
    for cycle in range(SETTLE_CYCLES):
        patterns.append(base if cycle % 2 == 0 else [not high for high in base])
    windows = [[(j - k) % UNITS < 4 for j in range(UNITS)] for k in range(UNITS)]
    for k in (0, 2, 4):
        patterns += [windows[k], windows[k + 1],
                     [not high for high in windows[k]], [not high for high in windows[k + 1]]]
    patterns += [windows[6], [not high for high in windows[6]]]
    patterns.append([j < 2 for j in range(UNITS)])
    return patterns


def dac_deck(simulator):
    patterns = unit_patterns()
    freeze = f"({rising(STEP_CYCLE)}+period/2+5n)"
    stop = f"({freeze}+1.5u)"
    lines = ["* first integrator unit weights, leak and settling", simulator.includes("int2"),
             ".param period={1/fclk}", SUPPLIES, "ibias ibias 0 2u",
             "vin in 0 {vcm}", "rinp in inp 500", "rinn in inn 500", clock(freeze)]

    # Selects, set in p1 ahead of each p2
    for j in range(UNITS):
        points = ["0", "{vdd}" if patterns[0][j] else "0"]
        for cycle in range(1, len(patterns)):
            if patterns[cycle][j] != patterns[cycle - 1][j]:
                time = f"{rising(cycle)}+40n"
                old, new = ("{vdd}", "0") if patterns[cycle - 1][j] else ("0", "{vdd}")
                points += [f"{{{time}}}", old, f"{{{time}+1n}}", new]
        lines.append(f"vs{j} s{j} 0 pwl({' '.join(points)})")
        lines.append(f"rs{j} s{j} sel{j} 50")

    lines += [
        "vrst rsts 0 pwl(0 {vdd} {2*period} {vdd} {2*period+1n} 0)",
        "vrstb rstbs 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})",
        "rrst rsts rst 50", "rrstb rstbs rstb 50",
        "xint2 x1p x1n x2p x2n iota2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int2",
        "xadd vcm vcm x1p x1n x2p x2n yp yn vcm p1 p1b p2 p2b p2e p2eb vdd vss adder",
        "cyp yp 0 0.14p", "cyn yn 0 0.14p",
        "xdut inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo "
        "iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1",
        ".options method=trap klu",
        ".save v(x1p) v(x1n) v(p2e)",
        f".tran 5n {{{stop}}}",
        f".csparam tedge={{{rising(STEP_CYCLE)}}}",
        ".csparam period={1/fclk}",
        f".csparam tstop={{{stop}}}",
        ".control",
        "run",
        "let x1 = v(x1p) - v(x1n)",
    ]
    period = simulator.period
    for cycle in range(FIRST_MEASURED, STEP_CYCLE + 1):
        lines.append(f"meas tran r{cycle} find x1 at={10e-9 + (cycle + 0.5) * period - 5e-9:.6e}")
    lines += [
        "let from = tedge",
        "let to = tedge + period/2",
        f"meas tran edge when v(p2e)={simulator.vdd / 2} fall=1 from=$&from to=$&to",
        "let tsample = edge + period",
        "meas tran sampled find x1 at=$&tsample",
        "let tlast = tstop - 100n",
        "meas tran final avg x1 from=$&tlast to=$&tstop",
        "print " + " ".join(f"r{cycle}" for cycle in range(FIRST_MEASURED, STEP_CYCLE + 1)),
        "print edge sampled final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_units(readings, patterns):
    """Least-squares fit of X1[n+1] = leak X1[n] + offset - sum_j w_j d_j over the measured
    cycles, X1 in FS and d_j = +1 or -1; returns the weights, the leak and the rms residual."""
    rows, targets = [], []
    for cycle in range(FIRST_MEASURED, STEP_CYCLE):
        d = [1.0 if high else -1.0 for high in patterns[cycle]]
        rows.append([readings[cycle], 1.0] + [-value for value in d])
        targets.append(readings[cycle + 1])
    matrix, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = targets - matrix @ solution
    return solution[2:], solution[0], solution[1], float(np.sqrt(np.mean(residual ** 2)))


def measure_units(simulator):
    patterns = unit_patterns()
    names = [f"r{cycle}" for cycle in range(FIRST_MEASURED, STEP_CYCLE + 1)]
    figures = simulator.run("dac", dac_deck(simulator), names + ["edge", "sampled", "final"])
    readings = {cycle: figures[f"r{cycle}"] / FULL_SCALE
                for cycle in range(FIRST_MEASURED, STEP_CYCLE + 1)}
    weights, leak, offset, misfit = fit_units(readings, patterns)
    start = figures[f"r{STEP_CYCLE}"]
    residue = (figures["final"] - figures["sampled"]) / (figures["final"] - start)
    return {
        "unit_weights": tuple(float(weight) / (1 - residue) for weight in weights),
        "leak": float(leak),
        "offset": float(offset),
        "misfit": misfit,
        "residue": float(residue),
        "step_v": figures["final"] - start,
    }


# P1 SAMPLE OF THE INPUT
TRACK_INPUT = 0.5      # FS


def sample_deck(simulator):
    period = simulator.period
    lines = ["* first integrator sample of the input in p1", simulator.includes(),
             ".param period={1/fclk}", SUPPLIES, "ibias ibias 0 2u",
             f"vinp sourcep 0 {{vcm+{TRACK_INPUT}*vref/2}}",
             f"vinn sourcen 0 {{vcm-{TRACK_INPUT}*vref/2}}",
             "rinp sourcep inp 500", "rinn sourcen inn 500", clock()]
    for j in range(UNITS):
        lines.append(f"vs{j} sel{j} 0 {{{'vdd' if j < 4 else '0'}}}")
    lines += [
        "xdut inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo "
        "iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb vss vdd vdd vss int1",
        "cxp x1p 0 0.7p", "cxn x1n 0 0.7p",
        ".save v(p1e) v(xdut.tpp) v(xdut.tpn) "
        + " ".join(f"v(xdut.bp{j}) v(xdut.bn{j})" for j in range(UNITS)),
        f".tran 0.5n {10e-9 + 2.5 * period:.6e}",
        ".control", "run",
        "let top = v(xdut.tpp) - v(xdut.tpn)",
        "let plates = (" + " + ".join(f"v(xdut.bp{j}) - v(xdut.bn{j})" for j in range(UNITS)) + ")/7",
        "let across = plates - top",
        f"meas tran sampled find across when v(p1e)={simulator.vdd / 2} fall=2",
        "print sampled", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_track(simulator, vref):
    figures = simulator.run("sample", sample_deck(simulator), ["sampled"])
    return figures["sampled"] / (TRACK_INPUT * vref)


# NOISE OF THE FIRST INTEGRATOR
def measure_noise(simulator):
    """The first integrator's noise estimate, from the int1_noise deck's own circuit."""
    text = (ROOT / "benches" / "int1_noise.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    deck = "\n".join([text[0], simulator.includes("ota1", "ota1_bias", "ota1_cmfb", "int2")]
                     + body) + "\n"
    figures = simulator.run("noise", deck, ["vn_uv"])
    return figures["vn_uv"]


# SECOND INTEGRATOR
def measure_int2(simulator):
    """dX2 over one sampled X1, from the int2_impulse deck's own circuit. The deck's gain also
    holds the step that OTA2's offset gives X2 every cycle, so the step of the cycle before the
    test sample is read as well and taken off."""
    text = (ROOT / "benches" / "int2_impulse.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    body[end:end] = [".meas tran x2prior find par('v(x2p)-v(x2n)') "
                     "at={(impulse-2)*period+period/2-2n}",
                     ".meas tran x1step param='step'"]
    deck = "\n".join([text[0], simulator.includes("int2")] + body) + "\n"
    figures = simulator.run("int2", deck, ["x1step", "x2prior", "x2before", "x2after"])
    return impulse_gain(figures["x2prior"], figures["x2before"], figures["x2after"],
                        figures["x1step"])


def impulse_gain(prior, before, after, step):
    """dX2 over the sampled X1 step, less the step that X2 took the cycle before without it."""
    return ((after - before) - (before - prior)) / step


# ADDER WEIGHTS AND FLASH TRANSITIONS
# A coarse ramp across the whole flash finds each transition to within a cell; a fine ramp
# around each cell then places it to half a fine step. The clock generator alone makes most of
# a flash deck's time points (237 of 252 a cycle at tt), so the coarse deck, which only locates,
# drives the phases from sources timed like the generator's at this corner, read from a short
# run of the generator under the same load, and takes a quarter of the time. Its transitions lie
# within about a fine step of those under the generator (CPU time notes), which the fine ramps'
# margin and the further fine runs cover. The fine decks and the adder weights keep the
# generator.
WEIGHT_STEP = 0.2      # V, differential, on one adder input at a time
WEIGHT_CYCLES = 6      # rest, then one step on each adder input in turn; Y read in cycles 2 to 5
RAMP_SPAN = 0.93       # FS, each side of zero: the coarse grid is 48 points across it
RAMP_CYCLES = 48
RAMP_BEYOND = 2        # further points on the same grid each side, to 1.01 FS: at ff_hot one
                       # drawn comparator 7 turned beyond 0.93 FS
RAMP_LEAD = 3          # rest cycles ahead of the coarse ramp
FINE_POINTS = 8        # a transition
FINE_SPAN = 1.4        # coarse steps, a fifth of a step (about one fine step) of margin each side
FINE_LEAD = 3          # rest cycles ahead of the fine ramps
FINE_PASSES = 3        # the first fine run and up to two more beside a ramp that missed
LSB = 2 / UNITS        # FS


def coarse_step():
    return 2 * RAMP_SPAN / (RAMP_CYCLES - 1)


def fine_step():
    """Input step of the fine ramps, FS; each transition is known to half of it."""
    return FINE_SPAN * coarse_step() / (FINE_POINTS - 1)


def weight_inputs():
    """U, X1 and X2 of the cycles that give the adder weights, differential volts: rest, then
    one step on each input in turn."""
    rest = [(0.0, 0.0, 0.0)] * 3
    return rest + [(WEIGHT_STEP, 0.0, 0.0), (0.0, WEIGHT_STEP, 0.0), (0.0, 0.0, WEIGHT_STEP)]


def flash_inputs(vref):
    """U, X1 and X2 of every cycle of the coarse deck, differential volts: rest, then a ramp of
    U across every transition."""
    rest = [(0.0, 0.0, 0.0)] * RAMP_LEAD
    ramp = [(vref * (-RAMP_SPAN + n * coarse_step()), 0.0, 0.0)
            for n in range(-RAMP_BEYOND, RAMP_CYCLES + RAMP_BEYOND)]
    return rest + ramp


def fine_points(centre):
    """Levels of U, FS, of a fine ramp around one point."""
    return [centre + (i - (FINE_POINTS - 1) / 2) * fine_step() for i in range(FINE_POINTS)]


# PHASES OF THE COARSE DECK
# Edges of each phase pair, read in the fifth cycle as the time at half supply after the bench
# clock's own; each pair is driven from sources with 0.1 ns edges behind 50 Ohm.
PHASE_EDGES = {"p1": ("p1_r", "p1_f"), "p2": ("p2_r", "p2_f"), "p2e": ("p2e_r", "p2e_f"),
               "lat": ("lat_r", "lat_f")}
PHASE_EDGE_TIME = 0.1e-9
CLOCK_HALF = 10.5e-9       # the bench clock crosses half supply 0.5 ns into its 1 ns rise


def timing_lines(vdd):
    names = ["clk_r"] + [edge for pair in PHASE_EDGES.values() for edge in pair]
    lines = []
    for name in names:
        node, direction = name.rsplit("_", 1)
        sense = "rise" if direction == "r" else "fall"
        lines.append(f"meas tran {name} when v({node})={vdd / 2} {sense}=5")
    return lines, names


def timed_phases(timing, period):
    """Sources that give each phase pair its edges of the clock generator's run, in every cycle."""
    lines = []
    for node, (rise, fall) in PHASE_EDGES.items():
        up = (timing[rise] - timing["clk_r"]) % period
        width = (timing[fall] - timing[rise]) % period - PHASE_EDGE_TIME
        start = CLOCK_HALF + up - PHASE_EDGE_TIME / 2
        shape = f"{start:.5e} {PHASE_EDGE_TIME:.1e} {PHASE_EDGE_TIME:.1e} {width:.5e} {period:.6e}"
        lines += [f"v{node} {node}s 0 pulse(0 {{vdd}} {shape})",
                  f"v{node}b {node}bs 0 pulse({{vdd}} 0 {shape})",
                  f"r{node} {node}s {node} 50", f"r{node}b {node}bs {node}b 50"]
    return "\n".join(lines)


def flash_deck(simulator, title, inputs, y_cycles, reads, vcmo, phases=None, extra=(),
               saved=()):
    """A deck that drives the adder and flash with U, X1 and X2 of every cycle, reads Y in the
    y_cycles and comparator j's bit for every (j, cycle) of reads. Its phases come from the
    clock generator, or from the given sources; extra control lines follow the run and read
    the saved nodes."""
    period = simulator.period
    lines = [f"* {title}", simulator.includes("quantizer"),
             ".param period={1/fclk}", SUPPLIES,
             f"vcmo cmosource 0 {vcmo}", "rcmo cmosource cmo 10"]

    # Inputs change in p2, 40 ns after the clock falls, for the next cycle
    for position, (name, rest) in enumerate((("u", "vcm"), ("x1", "cmo"), ("x2", "vcm"))):
        points = ["0", "0"]
        for cycle in range(1, len(inputs)):
            old, new = inputs[cycle - 1][position], inputs[cycle][position]
            if new != old:
                time = 10e-9 + (cycle - 0.5) * period + 40e-9
                points += [f"{time:.6e}", f"{old / 2:.6e}", f"{time + 1e-9:.6e}", f"{new / 2:.6e}"]
        lines.append(f"v{name}p {name}ps {rest} pwl({' '.join(points)})")
        lines.append(f"b{name}n {name}ns 0 v=2*v({rest})-v({name}ps)")
        resistance = 500 if name == "u" else 200
        lines.append(f"r{name}p {name}ps {name}p {resistance}")
        lines.append(f"r{name}n {name}ns {name}n {resistance}")

    lines += [
        "xadder up un x1p x1n x2p x2n yp yn vcm p1 p1b p2 p2b p2e p2eb vdd vss adder",
        "xquantizer yp yn vrefp vrefn lat latb q1 q2 q3 q4 q5 q6 q7 vdd vss quantizer",
        # after the flash, so that the flash's mismatch draw is the same without the generator
        clock() if phases is None else phases,
    ] + [f"cq{j} q{j} vss 5f" for j in range(1, 8)] + [
        ".options method=gear klu",
        ".save v(yp) v(yn) " + " ".join(f"v({node})" for node in
                                        [f"q{j}" for j in range(1, 8)] + list(saved)),
        f".tran {period / 16:.6e} {10e-9 + (len(inputs) + 0.5) * period:.6e}",
        ".control", "run", "let y = v(yp) - v(yn)"] + list(extra)
    names = []
    for cycle in y_cycles:
        lines.append(f"meas tran y{cycle} find y at={10e-9 + (cycle + 0.5) * period - 2e-9:.6e}")
        names.append(f"y{cycle}")
    for j, cycle in reads:
        time = 10e-9 + (cycle + 0.5) * period + 60e-9
        lines.append(f"meas tran q{j}c{cycle} find v(q{j}) at={time:.6e}")
        names.append(f"q{j}c{cycle}")
    for start in range(0, len(names), 16):
        lines.append("print " + " ".join(names[start:start + 16]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def transition(inputs, bits):
    """Input where one comparator turns, from the count of its zeros over the ramp."""
    order = sorted(inputs)
    zeros = sum(1 for bit in bits if not bit)
    if zeros == 0 or zeros == len(order):
        raise SimulationError("a comparator never turns inside the ramp")
    return (order[zeros - 1] + order[zeros]) / 2


def search(decide, vref):
    """Coarse transitions from one ramp across the flash, then a fine ramp around each.

    decide(name, inputs, reads) runs a deck on the inputs of every cycle and returns the bit
    of comparator j in cycle c for every (j, c) of reads. Returns both sets of transitions, FS.
    """
    inputs = flash_inputs(vref)
    ramp = range(RAMP_LEAD, len(inputs))
    bits = decide("flash", inputs, [(j, cycle) for cycle in ramp for j in range(1, 8)])
    levels = [inputs[cycle][0] / vref for cycle in ramp]
    coarse = [transition(levels, [bits[j, cycle] for cycle in ramp]) for j in range(1, 8)]

    # A comparator decides a little differently after a coarse step than after a fine one, and
    # under the coarse deck's bench phases, so a fine ramp can miss its transition; the next
    # run then holds the adjacent ramp on the side where it must lie, and the transition is
    # taken from every fine point together.
    seen = {j: [] for j in range(1, 8)}
    centres = dict(enumerate(coarse, start=1))
    # The first fine deck begins with the adder weights' cycles.
    for attempt in range(FINE_PASSES):
        inputs = (weight_inputs() if attempt == 0 else []) + [(0.0, 0.0, 0.0)] * FINE_LEAD
        first = len(inputs)
        reads = []
        for position, j in enumerate(sorted(centres)):
            inputs += [(vref * level, 0.0, 0.0) for level in fine_points(centres[j])]
            reads += [(j, first + position * FINE_POINTS + i) for i in range(FINE_POINTS)]
        name = "flash_fine" if attempt == 0 else f"flash_fine{attempt + 1}"
        bits = decide(name, inputs, reads)
        for j, cycle in reads:
            seen[j].append((inputs[cycle][0] / vref, bits[j, cycle]))
        missed = {}
        for j in centres:
            decisions = [bit for _, bit in seen[j]]
            if all(decisions):
                missed[j] = min(level for level, _ in seen[j]) - (FINE_POINTS + 1) * fine_step() / 2
            elif not any(decisions):
                missed[j] = max(level for level, _ in seen[j]) + (FINE_POINTS + 1) * fine_step() / 2
        centres = missed
        if not centres:
            break
    if centres:
        j = min(centres)
        levels = [level for level, _ in seen[j]]
        raise SimulationError(f"comparator {j} does not turn inside its fine ramps, "
                              f"{min(levels):.5f} to {max(levels):.5f} FS")
    fine = [transition([level for level, _ in seen[j]], [bit for _, bit in seen[j]])
            for j in range(1, 8)]
    return coarse, fine


def measure_flash(simulator, vref, vcmo):
    figures = {}

    # the clock generator's edges under the adder and flash at rest
    lines, names = timing_lines(simulator.vdd)
    deck, _ = flash_deck(simulator, "clock generator's phases under the adder and flash",
                         [(0.0, 0.0, 0.0)] * 6, [], [], vcmo,
                         extra=lines + ["print " + " ".join(names)],
                         saved=["clk"] + list(PHASE_EDGES))
    timing = simulator.run("phases", deck, names)
    phases = timed_phases(timing, simulator.period)

    def decide(name, inputs, reads):
        coarse = name == "flash"
        y_cycles = range(2, WEIGHT_CYCLES) if name == "flash_fine" else []
        title = ("coarse flash transitions, the generator's timing from sources" if coarse
                 else f"adder weights and flash transitions, {name}")
        deck, names = flash_deck(simulator, title, inputs, y_cycles, reads, vcmo,
                                 phases=phases if coarse else None)
        figures[name] = simulator.run(name, deck, names)
        return {(j, cycle): figures[name][f"q{j}c{cycle}"] > simulator.vdd / 2
                for j, cycle in reads}

    coarse, fine = search(decide, vref)
    base = figures["flash_fine"]["y2"]
    weights = [(figures["flash_fine"][f"y{cycle}"] - base) / WEIGHT_STEP for cycle in (3, 4, 5)]
    return {
        "attenuation": weights[0],
        "adder_x1": weights[1] / weights[0],
        "adder_x2": weights[2] / weights[0],
        "coarse": tuple(coarse),
        "transitions": tuple(fine),
        "resolution_lsb": fine_step() / LSB,
    }
