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

def load_checks(run, rows, probe):
    """Strobe width, gating latch settling margin, double claims and short clock pulses."""
    figures, time, vdd = {}, run.time, run.vdd
    first = run.first_load()

    widths = [stop - start for row in range(ROWS) for start, stop in pulses(time, run.ld(row), run.half) if start >= first - PERIOD]
    if not widths:
        raise MeasureError("no load strobe pulse at the rows")
    figures["ld_width_ps"] = min(widths) * 1e12

    # An enable may change only while its own clock is low, and must settle before that clock
    # rises; a change while the clock is high counts as negative margin.
    margins = []
    for cell, row in rows.items():
        strobe_edges = crossings(time, run.ld(row), run.half)
        strobe_edges = strobe_edges[strobe_edges >= first - PERIOD]
        for axis in ("i", "q"):
            enable = vector(run.waves, f"v({ARRAY}.xslice{cell}.en{axis}_gated)")
            clock = vector(run.waves, f"v({ARRAY}.ck{axis}_r{row})")
            clock_edges = crossings(time, clock, run.half)
            for rising, level in ((True, 0.9 * vdd), (False, 0.1 * vdd)):
                moved = crossings(time, enable, run.half, rising)
                settled = crossings(time, enable, level, rising)
                for strobe in strobe_edges:
                    near = moved[(moved > strobe - PERIOD / 4) & (moved < strobe + 1.25 * PERIOD)]
                    if not len(near):
                        continue
                    if numpy.interp(near[0], time, clock) > run.half:
                        earlier = clock_edges[clock_edges < near[0]]
                        margins.append(earlier[-1] - near[0] if len(earlier) else -PERIOD)
                    else:
                        settle = first_after(settled, near[0] - 1e-12)
                        margins.append(first_after(clock_edges, near[0]) - settle)
    if not margins:
        raise MeasureError("no enable changed at any load")
    figures["setup_margin_ps"] = min(margins) * 1e12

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

    bottom = vector(run.waves, probe)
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

def codes(run, rows, probe):
    figures = {}
    sequence = run.sequence
    reference = run.phasor(step_of(sequence, (CELLS, 0)))
    full_scale, rotation = abs(reference), cmath.exp(-1j * cmath.phase(reference))
    lsb = full_scale / CELLS

    # The first step repeats the second in case the first symbol is never loaded, and the
    # last repeats the one before it only to hold the efficiency window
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
    parser.add_argument("bench", choices=("codes", "fullscale"))
    parser.add_argument("raw", help="ngspice raw file of the run")
    parser.add_argument("sequence", help="code sequence include file of the run")
    parser.add_argument("--array", default=str(ROOT / "spice" / "dacarray.sp"))
    parser.add_argument("--probe", default=f"v({ARRAY}.xslice31.xcell.bottom)")
    options = parser.parse_args(arguments)
    try:
        run = Run(read_raw(options.raw), read_sequence(options.sequence), supply_voltage())
        if options.bench == "codes":
            figures = codes(run, read_rows(options.array), options.probe)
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
