# ------------------------------------------------------------------------------
# test_measure.py : known-answer tests of the testbench measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import struct
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rfdac_measure
from waves import MeasureError, crossings, fundamental, pulses, read_raw

CARRIER = rfdac_measure.CARRIER
PERIOD = rfdac_measure.PERIOD


def uneven_time(stop, step=2e-12, seed=3):
    """A time axis with uneven steps, as a simulator gives."""
    generator = numpy.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


# ==============================================================================
# Fundamental, edges and pulses
# ==============================================================================

@pytest.mark.parametrize("amplitude, degrees", [(0.7, -30.0), (1.3, 90.0), (0.2, 180.0)])
def test_fundamental_amplitude_and_phase(amplitude, degrees):
    time = uneven_time(5e-9)
    values = amplitude * numpy.cos(2 * math.pi * CARRIER * time + math.radians(degrees)) + 0.4
    found = fundamental(time, values, CARRIER, 1e-9, 1e-9 + 3 * PERIOD)
    assert abs(found) == pytest.approx(amplitude, rel=2e-3)
    assert math.degrees(numpy.angle(found * numpy.exp(-1j * math.radians(degrees)))) == pytest.approx(0.0, abs=0.2)


def test_sine_lags_cosine():
    time = uneven_time(5e-9)
    found = fundamental(time, numpy.sin(2 * math.pi * CARRIER * time), CARRIER, 0.5e-9, 0.5e-9 + 2 * PERIOD)
    assert math.degrees(numpy.angle(found)) == pytest.approx(-90.0, abs=0.2)


def test_fundamental_needs_whole_periods_inside_the_run():
    time = uneven_time(3e-9)
    values = numpy.cos(2 * math.pi * CARRIER * time)
    with pytest.raises(MeasureError):
        fundamental(time, values, CARRIER, 0.0, 1.5 * PERIOD)
    with pytest.raises(MeasureError):
        fundamental(time, values, CARRIER, 1e-9, 1e-9 + 3 * PERIOD)


def square(time, edges):
    """1 between each pair of edges, 0 elsewhere, with 10 ps ramps."""
    values = numpy.zeros_like(time)
    for rise, fall in edges:
        values += numpy.clip((time - rise) / 10e-12, 0, 1) - numpy.clip((time - fall) / 10e-12, 0, 1)
    return values


def test_crossings_and_pulses():
    time = uneven_time(3e-9, 1e-12)
    edges = [(0.5e-9, 0.8e-9), (1.5e-9, 1.6e-9)]
    values = square(time, edges)
    assert crossings(time, values, 0.5, True) == pytest.approx([0.505e-9, 1.505e-9], abs=0.5e-12)
    assert crossings(time, values, 0.5, False) == pytest.approx([0.805e-9, 1.605e-9], abs=0.5e-12)
    widths = [stop - start for start, stop in pulses(time, values, 0.5)]
    assert widths == pytest.approx([300e-12, 100e-12], abs=0.5e-12)


# ==============================================================================
# Raw files
# ==============================================================================

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in table)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_round_trip(tmp_path):
    table = [(0.0, 1.0, -2.0), (1e-12, 1.5, -2.5), (3e-12, 2.0, -3.0)]
    write_raw(tmp_path / "a.raw", ["time", "v(load)", "i(vvdd)"], table)
    waves = read_raw(tmp_path / "a.raw")
    assert list(waves["v(load)"]) == [1.0, 1.5, 2.0]
    assert list(waves["i(vvdd)"]) == [-2.0, -2.5, -3.0]


def test_raw_file_cut_off_or_garbled_fails(tmp_path):
    table = [(0.0, 1.0), (1e-12, 1.5)]
    write_raw(tmp_path / "cut.raw", ["time", "v(load)"], table, points=5)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: nothing here\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "garbled.raw")


# ==============================================================================
# Sequence and allocator rule
# ==============================================================================

def test_sequence_of_the_codes_testbench():
    sequence = rfdac_measure.read_sequence(ROOT / "tests" / "cases" / "codes_sequence.svh")
    assert sequence == [(63, 0), (0, 63), (31, 31), (17, -20), (-20, 17), (-20, -17), (32, 0), (32, 0)]


def test_garbled_sequence_fails(tmp_path):
    (tmp_path / "bad.svh").write_text("localparam int SEQUENCE_LENGTH = 3;\n")
    with pytest.raises(MeasureError):
        rfdac_measure.read_sequence(tmp_path / "bad.svh")


@pytest.mark.parametrize("code, kept", [((63, 0), (63, 0)), ((-64, 0), (-63, 0)), ((50, 30), (33, 30)),
                                        ((30, -50), (30, -33)), ((40, 40), (40, 23)), ((-20, 17), (-20, 17))])
def test_sharing_rule(code, kept):
    assert rfdac_measure.clamp(code) == kept


# ==============================================================================
# Fullscale figures from known waveforms
# ==============================================================================

FULLSCALE = rfdac_measure.read_sequence(ROOT / "tests" / "cases" / "fullscale_sequence.svh")
SYMBOL = 8 * PERIOD
FIRST = 1e-9


def synthetic_fullscale(amplitude_i, amplitude_q, lag_q_degrees, vdd=1.2, currents=(-8e-3, -4e-3, -2e-3)):
    steps = len(FULLSCALE)
    time = uneven_time(FIRST + steps * SYMBOL + 6 * PERIOD, 4e-12)
    waves = {"time": time}
    waves["v(rst_n)"] = vdd * numpy.clip((time - 0.2e-9) / 0.1e-9, 0, 1)
    symbol_edges = [(FIRST + n * SYMBOL, FIRST + n * SYMBOL + SYMBOL / 2) for n in range(steps + 1)]
    waves["v(symclk)"] = vdd * square(time, symbol_edges)
    loads = [FIRST + n * SYMBOL + 4.25 * PERIOD for n in range(steps + 1)]
    waves["v(xcore.xarray.ld_r3)"] = vdd * square(time, [(load, load + PERIOD / 4) for load in loads])
    omega = 2 * math.pi * CARRIER
    in_phase = amplitude_i * numpy.cos(omega * time + 0.3)
    quadrature = amplitude_q * numpy.cos(omega * time + 0.3 - math.radians(lag_q_degrees))
    switch = loads[FULLSCALE.index((0, 63))]
    waves["v(load)"] = numpy.where(time < switch + PERIOD / 2, in_phase, quadrature)
    for source, current in zip(("vvddpa", "vvddd", "vvddck"), currents):
        waves[f"i({source})"] = numpy.full_like(time, current)
    return waves


def test_fullscale_figures():
    waves = synthetic_fullscale(1.2, 1.1, 90.0)
    figures = rfdac_measure.fullscale(rfdac_measure.Run(waves, FULLSCALE, 1.2))
    assert figures["pout_i_dbm"] == pytest.approx(10 * math.log10(1.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["phase_iq_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["iq_amp_db"] == pytest.approx(20 * math.log10(1.2 / 1.1), abs=0.01)
    assert figures["psupply_mw"] == pytest.approx(1.2 * 14, rel=1e-3)
    assert figures["pclock_mw"] == pytest.approx(1.2 * 2, rel=1e-3)
    assert figures["eff_i_pct"] == pytest.approx(1.2 ** 2 / 100 / (1.2 * 14e-3) * 100, rel=2e-3)


def test_fullscale_swapped_axes_and_amplitudes():
    waves = synthetic_fullscale(1.1, 1.2, -90.0)
    figures = rfdac_measure.fullscale(rfdac_measure.Run(waves, FULLSCALE, 1.2))
    assert figures["phase_iq_deg"] == pytest.approx(-90.0, abs=0.2)
    assert figures["iq_amp_db"] == pytest.approx(20 * math.log10(1.1 / 1.2), abs=0.01)


def test_fullscale_without_its_last_load_fails():
    waves = synthetic_fullscale(1.2, 1.1, 90.0)
    keep = waves["time"] < FIRST + (len(FULLSCALE) - 1) * SYMBOL + 6 * PERIOD
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        rfdac_measure.fullscale(rfdac_measure.Run(waves, FULLSCALE, 1.2))


def drop_strobes(waves, start, stop):
    time = waves["time"]
    waves["v(xcore.xarray.ld_r3)"] = numpy.where((time > start) & (time < stop), 0.0, waves["v(xcore.xarray.ld_r3)"])
    return waves


def test_efficiency_window_after_an_unloaded_first_symbol_fails():
    waves = drop_strobes(synthetic_fullscale(1.2, 1.1, 90.0), 0, FIRST + SYMBOL)
    run = rfdac_measure.Run(waves, FULLSCALE, 1.2)
    assert run.loads[0] is None
    with pytest.raises(MeasureError):
        rfdac_measure.fullscale(run)


def test_later_symbol_without_a_load_fails():
    waves = drop_strobes(synthetic_fullscale(1.2, 1.1, 90.0), FIRST + SYMBOL, FIRST + 2 * SYMBOL)
    with pytest.raises(MeasureError):
        rfdac_measure.Run(waves, FULLSCALE, 1.2)


def test_missing_vector_fails():
    waves = synthetic_fullscale(1.2, 1.1, 90.0)
    del waves["i(vvddck)"]
    with pytest.raises(MeasureError):
        rfdac_measure.fullscale(rfdac_measure.Run(waves, FULLSCALE, 1.2))


def test_command_fails_without_supply_voltage(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_raw(tmp_path / "a.raw", ["time", "v(load)"], [(0.0, 0.0), (1e-12, 0.0)])
    arguments = ["fullscale", str(tmp_path / "a.raw"), str(ROOT / "tests" / "cases" / "fullscale_sequence.svh")]
    assert rfdac_measure.main(arguments) == 1


# ==============================================================================
# Load checks from a known array
# ==============================================================================

LOAD_SEQUENCE = [(63, 0), (0, 63), (-20, 17), (17, -20)]


def synthetic_array(sequence=LOAD_SEQUENCE, vdd=1.2, late_cell=None, lateness=-100e-12, claimed_cell=None,
                    short_row=None, missing_cell=None, extra_row=None, restless_row=None):
    """Row clocks, strobes and gated enables of an array that loads as designed, with faults.

    Each load falls 0.05 T into the quarter in which both clocks are high. A sign change stops
    its axis clock for one period, and each changed enable moves 40 ps after the first fall of
    its own clock after the load."""
    symbol = 8 * PERIOD
    quarters = {(False, False): 0.25, (True, False): 0.5, (True, True): 0.75, (False, True): 0.0}
    held = [(0, 0)] + list(sequence)
    loads = [(12.05 + 8 * n + quarters[(held[n][0] < 0, held[n][1] < 0)]) * PERIOD for n in range(len(sequence) + 1)]
    time = numpy.arange(0, loads[-1] + 6 * PERIOD, 1e-12)
    waves = {"time": time, "v(rst_n)": vdd * numpy.clip((time - 0.2e-9) / 0.1e-9, 0, 1)}
    waves["v(symclk)"] = vdd * square(time, [(load - 4.3 * PERIOD, load - 4.3 * PERIOD + symbol / 2) for load in loads])

    def sign_at(axis, moment):
        sign = False
        for load, code in zip(loads, sequence):
            if load <= moment:
                sign = code["iq".index(axis)] < 0
        return sign

    periods = numpy.arange(0, time[-1] / PERIOD + 1)
    starts = {"i": 0.0, "q": PERIOD / 4}
    clocks = {}
    for axis in ("i", "q"):
        edges = []
        for n in periods:
            for negative in (False, True):
                rise = n * PERIOD + starts[axis] + negative * PERIOD / 2
                if negative == sign_at(axis, rise - PERIOD / 2):
                    edges.append((rise, rise + PERIOD / 2))
        clocks[axis] = sorted(edges)

    for row in range(rfdac_measure.ROWS):
        waves[f"v(xcore.xarray.ld_r{row})"] = vdd * square(time, [(load, load + 250e-12) for load in loads])
        for axis in ("i", "q"):
            edges = list(clocks[axis])
            if axis == "i" and row == short_row:
                edges = [(start, start + 0.3 * PERIOD if loads[1] < start < loads[1] + PERIOD else stop)
                         for start, stop in edges]
            if axis == "i" and row == extra_row:
                extra = loads[2] + 0.7 * PERIOD
                edges.append((extra, extra + PERIOD / 2))
            if axis == "q" and row == restless_row:
                edges = [(n * PERIOD + starts["q"], n * PERIOD + starts["q"] + PERIOD / 2) for n in periods]
            waves[f"v(xcore.xarray.ck{axis}_r{row})"] = vdd * square(time, edges)

    def moves(axis, cell):
        falls = numpy.array([stop for start, stop in clocks[axis]])
        level, edges = False, []
        for load, code in zip(loads, sequence):
            wanted = rfdac_measure.enables(code)[axis][cell]
            if wanted != level:
                edges.append(falls[falls > load][0] + 40e-12)
                level = wanted
        return edges

    def enable(edges):
        pairs = list(zip(edges[0::2], edges[1::2] + [1.0]))
        return vdd * square(time, pairs)

    for cell in range(rfdac_measure.CELLS):
        for axis in ("i", "q"):
            edges = moves(axis, cell)
            if cell == missing_cell and axis == "q":
                edges = edges[1:] if len(edges) > 1 else []
            if cell == late_cell and axis == "q":
                edges = [edges[0] + PERIOD / 2 + lateness] + edges[1:]
            waves[f"v(xcore.xarray.xslice{cell}.en{axis}_gated)"] = enable(edges)
    if claimed_cell is not None:
        waves[f"v(xcore.xarray.xslice{claimed_cell}.eni_gated)"] = vdd * square(time, [(-1.0, 1.0)])
    bottom = numpy.clip(waves["v(xcore.xarray.cki_r0)"] * waves["v(xcore.xarray.xslice31.eni_gated)"]
                        + waves["v(xcore.xarray.ckq_r0)"] * waves["v(xcore.xarray.xslice31.enq_gated)"], 0, vdd * vdd) / vdd
    waves["v(xcore.xarray.xcells.xcell31_bottom)"] = bottom
    return waves


ROWS_OF_CELLS = {cell: cell % 7 for cell in range(63)}
PROBE = ["v(xcore.xarray.xcells.xcell31.bottom)", "v(xcore.xarray.xcells.xcell31_bottom)"]


def array_figures(**faults):
    run = rfdac_measure.Run(synthetic_array(**faults), LOAD_SEQUENCE, 1.2)
    return rfdac_measure.load_checks(run, ROWS_OF_CELLS, PROBE)


def test_clean_load():
    figures = array_figures()
    assert figures["ld_width_ps"] == pytest.approx(250.0, abs=1.0)
    # enable settles 49 ps after its clock's 50 % fall; the next rise crosses 50 % 5 ps in
    assert figures["setup_margin_ps"] == pytest.approx(PERIOD / 2 * 1e12 - 44, abs=1.0)
    assert figures["double_claim_cells"] == 0
    assert figures["short_clock_pulses"] == 0
    assert figures["widest_pulse_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=2.0)
    assert figures["load_deviations"] == 0


def test_enable_settling_just_before_its_clock_rises():
    figures = array_figures(late_cell=5)
    assert figures["setup_margin_ps"] == pytest.approx(56.0, abs=1.0)
    assert figures["load_deviations"] == 0


def test_enable_moving_while_its_clock_is_high():
    assert array_figures(late_cell=5, lateness=10e-12)["move_deviations"] == 1


def test_enable_passed_a_period_late():
    figures = array_figures(late_cell=40, lateness=PERIOD / 2 + 100e-12)
    assert figures["move_deviations"] == 1
    assert figures["load_deviations"] == 1


def test_enable_that_never_moves():
    figures = array_figures(missing_cell=62)
    assert figures["move_deviations"] >= 1
    assert figures["load_deviations"] >= 1


def test_old_phase_pulse_after_a_sign_change():
    figures = array_figures(extra_row=4)
    assert figures["clock_deviations"] >= 1
    assert figures["load_deviations"] >= 1


def test_sign_change_without_its_rest():
    assert array_figures(restless_row=1)["clock_deviations"] >= 1


def test_cell_claimed_by_both_axes():
    assert array_figures(claimed_cell=7)["double_claim_cells"] == 1


def test_cut_clock_pulse():
    assert array_figures(short_row=2)["short_clock_pulses"] == 1


def test_missing_bottom_plate_probe_fails():
    waves = synthetic_array()
    del waves["v(xcore.xarray.xcells.xcell31_bottom)"]
    with pytest.raises(MeasureError):
        rfdac_measure.load_checks(rfdac_measure.Run(waves, LOAD_SEQUENCE, 1.2), ROWS_OF_CELLS, PROBE)
