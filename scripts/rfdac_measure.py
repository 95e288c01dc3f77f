#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rfdac_measure.py : figures of the whole-circuit testbenches
# ------------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import MeasureError, average, crossings, dbm, first_after, fundamental, pulses, read_raw, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent
CARRIER = 900e6
PERIOD = 1 / CARRIER
CELLS = 63
ROWS = 7
LOAD_OHMS = 50.0
PULSE_TOLERANCE = 20e-12
CLAIM_TOLERANCE = 20e-12

CORE = "xcore"
ARRAY = "xcore.xarray"


# ==============================================================================
# Inputs
# ==============================================================================

def read_sequence(path):
    """Code pairs (I, Q) of every step of a sequence include file."""
    text = pathlib.Path(path).read_text()
    length = re.search(r"SEQUENCE_LENGTH\s*=\s*(\d+)", text)
    cases = re.findall(r"^\s*([\w, ]+):\s*return\s+pair\(\s*(-?\d+)\s*,\s*(-?\d+)\s*\)", text, re.M)
    if not length or not cases:
        raise MeasureError(f"{path}: no SEQUENCE_LENGTH or no case of pair(I, Q)")
    steps, fallback = {}, None
    for labels, code_i, code_q in cases:
        for label in labels.split(","):
            label = label.strip()
            if label == "default":
                fallback = (int(code_i), int(code_q))
            else:
                steps[int(label)] = (int(code_i), int(code_q))
    sequence = [steps.get(step, fallback) for step in range(int(length[1]))]
    if None in sequence:
        raise MeasureError(f"{path}: a step has no code pair and there is no default")
    return sequence


def read_rows(path):
    """Row of each logical cell, from the slice instances of the array netlist."""
    rows = {}
    for cell, row in re.findall(r"(?m)^xslice(\d+) .* cki_r(\d) ", pathlib.Path(path).read_text()):
        rows[int(cell)] = int(row)
    if sorted(rows) != list(range(CELLS)):
        raise MeasureError(f"{path}: {len(rows)} slice instances, {CELLS} expected")
    return rows


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def name_of(code):
    return f"i{code[0]}_q{code[1]}".replace("-", "m")


def clamp(code):
    """The signed magnitudes that the allocator keeps."""
    size_i, size_q = (min(abs(part), CELLS) for part in code)
    if size_i + size_q > CELLS:
        if size_i < size_q:
            size_q = CELLS - size_i
        elif size_q < size_i:
            size_i = CELLS - size_q
        else:
            size_q = CELLS - size_i
    return math.copysign(size_i, code[0]), math.copysign(size_q, code[1])


# ==============================================================================
# Timing of the run
# ==============================================================================

class Run:
    def __init__(self, waves, sequence, vdd):
        self.waves, self.sequence, self.vdd = waves, sequence, vdd
        self.time = vector(waves, "time")
        self.half = vdd / 2
        release = crossings(self.time, vector(waves, "v(rst_n)"), self.half)
        if not len(release):
            raise MeasureError("reset is never released")
        symbol_edges = crossings(self.time, vector(waves, "v(symclk)"), self.half)
        symbol_edges = symbol_edges[symbol_edges > release[0]]
        self.strobes = crossings(self.time, self.ld(3), self.half)

        # One load strobe in each symbol, except the first symbol after reset, in which the
        # strobe generator may not have started yet; that step is then never loaded
        self.loads = []
        for step, edge in enumerate(symbol_edges[:len(sequence) + 1]):
            stop = symbol_edges[step + 1] if step + 1 < len(symbol_edges) else math.inf
            inside = self.strobes[(self.strobes > edge) & (self.strobes < stop)]
            if len(inside) > 1:
                raise MeasureError(f"{len(inside)} load strobes in symbol {step}")
            if not len(inside) and step:
                if stop < math.inf:
                    raise MeasureError(f"symbol {step} has no load strobe")
                break
            self.loads.append(inside[0] if len(inside) else None)

    def ld(self, row):
        return vector(self.waves, f"v({ARRAY}.ld_r{row})")

    def load(self, step):
        if step >= len(self.loads):
            raise MeasureError(f"the run ends before the load of step {step}")
        if self.loads[step] is None:
            raise MeasureError(f"step {step} was never loaded")
        return self.loads[step]

    def first_load(self):
        loaded = [load for load in self.loads if load is not None]
        if not loaded:
            raise MeasureError("no step was loaded")
        return loaded[0]

    def phasor(self, step, periods=3):
        """Fundamental at LOAD over the last whole periods before the next load."""
        end = self.load(step + 1)
        return fundamental(self.time, vector(self.waves, "v(load)"), CARRIER, end - periods * PERIOD, end)

    def powers(self, start, stop):
        """Supply powers in W over [start, stop]: stage, drivers, clock path."""
        found = {}
        for part, source in (("stage", "vvddpa"), ("driver", "vvddd"), ("clock", "vvddck")):
            current = vector(self.waves, f"i({source})")
            found[part] = -self.vdd * average(self.time, current, start, stop)
        found["supply"] = sum(found.values())
        return found

    def held_phasor(self, step, periods=3):
        """Fundamental at LOAD over whole periods from one period after the load of a repeated code."""
        start = self.load(step) + PERIOD
        return fundamental(self.time, vector(self.waves, "v(load)"), CARRIER, start, start + periods * PERIOD)

    def efficiency(self, step):
        """Output over supply power in eight whole periods around the load between step - 1 and step."""
        self.load(step - 1)
        middle = self.load(step)
        start, stop = middle - 4 * PERIOD, middle + 4 * PERIOD
        output = abs(fundamental(self.time, vector(self.waves, "v(load)"), CARRIER, start, stop)) ** 2 / (2 * LOAD_OHMS)
        powers = self.powers(start, stop)
        return output, powers


def step_of(sequence, code):
    """The last step of the first run of steps that hold code."""
    if code not in sequence:
        raise MeasureError(f"the sequence has no step {code}")
    step = sequence.index(code)
    while step + 1 < len(sequence) and sequence[step + 1] == code:
        step += 1
    return step


def held_step(sequence, code):
    """As step_of, for a code that the step before holds too."""
    step = step_of(sequence, code)
    if not step or sequence[step - 1] != code:
        raise MeasureError(f"the sequence never holds {code} for two symbols")
    return step


# ==============================================================================
# Load instant
# ==============================================================================

def enables(code):
    """Enables of every cell for a code pair: I fills from cell 0, Q from cell 62."""
    size_i, size_q = (abs(int(part)) for part in clamp(code))
    return {"i": [cell < size_i for cell in range(CELLS)],
            "q": [cell >= CELLS - size_q for cell in range(CELLS)]}


def signs(code):
    return {"i": code[0] < 0, "q": code[1] < 0}


def loaded_steps(run):
    """(step, load time, code) of every step that was loaded, in order; the logic holds the last code."""
    last = len(run.sequence) - 1
    return [(step, load, run.sequence[min(step, last)]) for step, load in enumerate(run.loads) if load is not None]


def row_strobe(run, row, load):
    """The rising edge of the row's load strobe that belongs to the centre row's load."""
    edges = crossings(run.time, run.ld(row), run.half)
    near = edges[numpy.abs(edges - load) < PERIOD / 2]
    if len(near) != 1:
        raise MeasureError(f"row {row} has {len(near)} strobe edges at the load at {load * 1e9:.3f} ns")
    return near[0]


def enable_moves(run, rows):
    """Deviations from one move of every changed gated enable, on its own clock's fall.

    After each load every gated enable that the new code changes must cross half supply
    exactly once, after the first fall of its own row clock and before the next rise, and
    every other enable must not cross at all. The reset leaves every enable low. Returns the
    count of deviations and the settling margins of the moves that were on time."""
    time, vdd = run.time, run.vdd
    steps = loaded_steps(run)
    deviations, margins = 0, []
    before = enables((0, 0))
    for index, (step, load, code) in enumerate(steps):
        after = enables(code)
        stop_centre = steps[index + 1][1] if index + 1 < len(steps) else None
        for cell, row in rows.items():
            start = row_strobe(run, row, load)
            stop = row_strobe(run, row, stop_centre) if stop_centre is not None else time[-1]
            for axis in ("i", "q"):
                enable = vector(run.waves, f"v({ARRAY}.xslice{cell}.en{axis}_gated)")
                clock = vector(run.waves, f"v({ARRAY}.ck{axis}_r{row})")
                moved = numpy.concatenate([crossings(time, enable, run.half, rising) for rising in (True, False)])
                moved = moved[(moved > start) & (moved < stop)]
                level = numpy.interp(stop - 1e-12, time, enable)
                if abs(level - vdd * after[axis][cell]) > 0.1 * vdd:
                    deviations += 1
                    continue
                if after[axis][cell] == before[axis][cell]:
                    deviations += len(moved) > 0
                    continue
                if len(moved) != 1:
                    deviations += 1
                    continue
                falls = crossings(time, clock, run.half, False)
                falls = falls[falls > start]
                rises = crossings(time, clock, run.half, True)
                if not len(falls) or not len(rises[rises > falls[0]]):
                    deviations += 1
                    continue
                fall = falls[0]
                rise = rises[rises > fall][0]
                if not fall < moved[0] < rise:
                    deviations += 1
                    continue
                target = 0.9 * vdd if after[axis][cell] else 0.1 * vdd
                settled = crossings(time, enable, target, bool(after[axis][cell]))
                margins.append(rise - first_after(settled, moved[0] - 1e-12))
        before = after
    return deviations, margins


def clock_rests(run):
    """Deviations of the row clocks from one pulse a period and one period of rest a sign change.

    From a period before the first load every row clock must rise once a period, except that a
    sign change of its axis stops it for exactly one period, from the pulse in which the load
    falls. Any other spacing of rising edges, a sign change without its rest, a rest without a
    sign change, and a clock that stops before the run ends are deviations. The reset leaves
    both signs positive."""
    time = run.time
    steps = loaded_steps(run)
    start = steps[0][1] - PERIOD
    deviations = 0
    for row in range(ROWS):
        changes = {"i": [], "q": []}
        previous = signs((0, 0))
        for step, load, code in steps:
            now = signs(code)
            for axis in ("i", "q"):
                if now[axis] != previous[axis]:
                    changes[axis].append(row_strobe(run, row, load))
            previous = now
        for axis in ("i", "q"):
            rises = crossings(time, vector(run.waves, f"v({ARRAY}.ck{axis}_r{row})"), run.half)
            rises = rises[rises > start]
            if not len(rises) or rises[-1] < time[-1] - 1.5 * PERIOD:
                deviations += 1
                continue
            rests = []
            for edge, spacing in zip(rises[:-1], numpy.diff(rises)):
                if abs(spacing - PERIOD) < 0.2 * PERIOD:
                    continue
                if abs(spacing - 1.5 * PERIOD) < 0.2 * PERIOD:
                    rests.append(edge)
                else:
                    deviations += 1
            for load in changes[axis]:
                owned = [edge for edge in rests if load - 0.75 * PERIOD < edge < load + 0.25 * PERIOD]
                deviations += len(owned) != 1
            deviations += sum(1 for edge in rests
                              if not any(load - 0.75 * PERIOD < edge < load + 0.25 * PERIOD for load in changes[axis]))
    return deviations


def load_checks(run, rows, probe):
    """Strobe width, gating latch settling margin, double claims and short clock pulses."""
    figures, time, vdd = {}, run.time, run.vdd
    first = run.first_load()

    widths = [stop - start for row in range(ROWS) for start, stop in pulses(time, run.ld(row), run.half) if start >= first - PERIOD]
    if not widths:
        raise MeasureError("no load strobe pulse at the rows")
    figures["ld_width_ps"] = min(widths) * 1e12

    moves, margins = enable_moves(run, rows)
    if not margins:
        raise MeasureError("no enable changed at any load")
    figures["setup_margin_ps"] = min(margins) * 1e12
    figures["move_deviations"] = moves
    figures["clock_deviations"] = clock_rests(run)
    figures["load_deviations"] = moves + figures["clock_deviations"]

    # A double claim is a cell with both enables high while both axis clocks are high
    claimed = 0
    for cell, row in rows.items():
        high = [vector(run.waves, name) > run.half for name in (
            f"v({ARRAY}.xslice{cell}.eni_gated)", f"v({ARRAY}.xslice{cell}.enq_gated)",
            f"v({ARRAY}.cki_r{row})", f"v({ARRAY}.ckq_r{row})")]
        both = numpy.logical_and.reduce(high).astype(float)
        # Latches power up in any state; only what follows the first load counts
        settled = first + PERIOD
        longest = max((stop - max(start, settled) for start, stop in pulses(time, both, 0.5)), default=0.0)
        claimed += longest > CLAIM_TOLERANCE
    figures["double_claim_cells"] = claimed

    short = 0
    for row in range(ROWS):
        for axis in ("i", "q"):
            clock = vector(run.waves, f"v({ARRAY}.ck{axis}_r{row})")
            short += sum(1 for start, stop in pulses(time, clock, run.half)
                         if start > first and stop - start < PERIOD / 2 - PULSE_TOLERANCE)
    figures["short_clock_pulses"] = short

    names = [name for name in probe if name.lower() in run.waves]
    if len(names) != 1:
        raise MeasureError(f"the waveforms hold {len(names)} of the bottom-plate probes {', '.join(probe)}")
    bottom = vector(run.waves, names[0])
    move = step_of(run.sequence, (0, CELLS))
    centre = run.load(move)
    widths = [stop - start for start, stop in pulses(time, bottom, run.half) if centre - 2 * PERIOD < start < centre + 3 * PERIOD]
    if not widths:
        raise MeasureError("the probed bottom plate has no pulse across the I to Q move")
    figures["widest_pulse_ps"] = max(widths) * 1e12
    figures["narrowest_pulse_ps"] = min(widths) * 1e12
    return figures


# ==============================================================================
# Benches
# ==============================================================================

def vectors(run):
    """Power, phase and vector error of every loaded code, against (63,0)."""
    figures = {}
    sequence = run.sequence
    reference = run.phasor(step_of(sequence, (CELLS, 0)))
    full_scale, rotation = abs(reference), cmath.exp(-1j * cmath.phase(reference))
    lsb = full_scale / CELLS

    # The last step only closes the window of the one before it
    errors = []
    for step, code in enumerate(sequence[:-1]):
        if step < len(run.loads) and run.loads[step] is None:
            continue
        measured = run.phasor(step) * rotation
        kept = clamp(code)
        wanted = complex(kept[0], -kept[1]) * lsb
        errors.append(abs(measured - wanted) / full_scale * 100)
        name = name_of(code)
        figures[f"pout_{name}_dbm"] = dbm(measured)
        figures[f"phase_{name}_deg"] = math.degrees(cmath.phase(measured))
        figures[f"error_{name}_pct"] = errors[-1]
        previous = sequence[step - 1] if step else code
        if (previous[0] < 0) != (code[0] < 0) or (previous[1] < 0) != (code[1] < 0):
            start = run.load(step)
            first = fundamental(run.time, vector(run.waves, "v(load)"), CARRIER, start, start + PERIOD) * rotation
            figures[f"first_{name}_i_lsb"] = first.real / lsb
            figures[f"first_{name}_q_lsb"] = -first.imag / lsb
            figures[f"settled_{name}_i_lsb"] = measured.real / lsb
            figures[f"settled_{name}_q_lsb"] = -measured.imag / lsb
    figures["vector_error_pct"] = max(errors)
    return figures


def codes(run, rows, probe):
    figures = vectors(run)
    sequence = run.sequence
    output, powers = run.efficiency(held_step(sequence, (32, 0)))
    figures["eff_32_pct"] = output / powers["supply"] * 100
    figures["pout_32_mw"] = output * 1e3
    for part, power in powers.items():
        figures[f"p{part}_32_mw"] = power * 1e3
    figures.update(load_checks(run, rows, probe))
    return figures


def fullscale(run):
    figures = {}
    sequence = run.sequence
    held = held_step(sequence, (CELLS, 0))
    in_phase = run.held_phasor(held)
    quadrature = run.held_phasor(held_step(sequence, (0, CELLS)))
    figures["pout_i_dbm"] = dbm(in_phase)
    figures["pout_q_dbm"] = dbm(quadrature)
    figures["phase_iq_deg"] = math.degrees(cmath.phase(in_phase / quadrature))
    figures["iq_amp_db"] = 20 * math.log10(abs(in_phase) / abs(quadrature))
    output, powers = run.efficiency(held)
    figures["eff_i_pct"] = output / powers["supply"] * 100
    figures["psupply_mw"] = powers["supply"] * 1e3
    for part in ("stage", "driver", "clock"):
        figures[f"p{part}_mw"] = powers[part] * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the whole-circuit testbenches")
    parser.add_argument("bench", choices=("codes", "typ", "fullscale"))
    parser.add_argument("raw", help="ngspice raw file of the run")
    parser.add_argument("sequence", help="code sequence include file of the run")
    parser.add_argument("--array", default=str(ROOT / "spice" / "dacarray.sp"))
    parser.add_argument("--probe", nargs="+", help="the bottom plate of cell 31 by each name it can have",
                        default=[f"v({ARRAY}.xcells.xcell31.bottom)", f"v({ARRAY}.xcells.xcell31_bottom)"])
    options = parser.parse_args(arguments)
    try:
        run = Run(read_raw(options.raw), read_sequence(options.sequence), supply_voltage())
        if options.bench == "codes":
            figures = codes(run, read_rows(options.array), options.probe)
        elif options.bench == "typ":
            figures = vectors(run)
        else:
            figures = fullscale(run)
    except (MeasureError, OSError) as error:
        print(f"rfdac_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
