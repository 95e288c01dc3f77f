# ------------------------------------------------------------------------------
# test_model.py : the model's equations and the model bench's helpers
# ------------------------------------------------------------------------------

import cmath
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CELLS = 63
SCALARS = {"vdd": 1.2, "frequency": 9e8, "p_clock": 2e-3, "p_idle": 1e-4, "c_top": 8e-14, "c_shunt": 5.24e-12,
           "l_series": 12.54e-9, "r_series": 2.36, "l_load": 2.8e-9, "r_load": 0.528, "skew_pos_pos": 0,
           "skew_neg_neg": 0, "skew_pos_neg": 0, "skew_neg_pos": 0, "edge_time": 0, "slew_resistance": 0,
           "switching_ratio": 1}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary), str(ROOT / "model" / "oveiq_model.sv"),
                    str(ROOT / "model" / "model_tb.sv")], check=True)

    def run(codes, cu=None, ron=None, r_up=None, scalars=None, energy=1e-13, leave_out=None, cell_lines=None):
        cu = cu or [64e-15] * CELLS
        ron = ron or [90.0] * CELLS
        r_up = r_up or ron
        values = dict(SCALARS, **(scalars or {}))
        values.pop(leave_out, None)
        if cell_lines is None:
            cell_lines = ["cell %d %g %g %g %g" % (k, ron[k], r_up[k], cu[k], energy) for k in range(CELLS)]
        params = folder / "test.params"
        params.write_text("".join("%s %g\n" % item for item in values.items()) + "".join(line + "\n" for line in cell_lines))
        codes_path = folder / "test.codes"
        codes_path.write_text("".join("%d %d\n" % pair for pair in codes))
        out = folder / "test.out"
        result = subprocess.run(["vvp", "-n", str(binary), "+params=%s" % params, "+codes=%s" % codes_path,
                                 "+out=%s" % out], capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout:
            raise RuntimeError(result.stdout + result.stderr)
        rows = numpy.loadtxt(out, ndmin=2)
        return rows[:, 0] + 1j * rows[:, 1], rows[:, 2], rows[:, 3]

    return run


def fixed_admittance_model(codes, cu, ron, scalars=SCALARS):
    """Load phasor of the model before its edge and idle-switch terms: every cell
    behind one resistance, a square wave of 2 VDD / pi on each claimed cell."""
    omega = 2 * math.pi * scalars["frequency"]
    y = 1 / (numpy.array(ron) + 1 / (1j * omega * numpy.array(cu)))
    z_branch = scalars["r_load"] + 50 + 1j * omega * scalars["l_load"]
    z_shunt = 1 / (1 / z_branch + 1j * omega * scalars["c_shunt"])
    z_line = scalars["r_series"] + 1j * omega * scalars["l_series"] + z_shunt
    total = y.sum() + 1j * omega * scalars["c_top"] + 1 / z_line
    source = 2 * scalars["vdd"] / math.pi
    phasors = []
    for code_i, code_q in codes:
        kept_i, kept_q = model_bench.sharing(code_i, code_q)
        drive_i = source * (-1 if code_i < 0 else 1)
        drive_q = source * -1j * (-1 if code_q < 0 else 1)
        norton = sum(drive_i * y[k] for k in range(kept_i)) + sum(drive_q * y[k] for k in range(CELLS - kept_q, CELLS))
        top = norton / total
        phasors.append(50 * top / z_line * z_shunt / z_branch)
    return numpy.array(phasors)


def ramp_of(phasor, reference, frequency=9e8):
    """Ramp time of equal claimed cells from the model's phasor over the edgeless one."""
    return -cmath.phase(phasor / reference) / (math.pi * frequency)


# ==============================================================================
# Model
# ==============================================================================

def test_equal_cells_give_a_straight_line_and_quadrature(model):
    phasor, _, _ = model([(m, 0) for m in range(64)] + [(0, 63), (-63, 0), (0, -63)])
    amplitude = numpy.abs(phasor[:64])
    lsb = amplitude[63] / 63
    assert numpy.max(numpy.abs(amplitude - lsb * numpy.arange(64))) < 1e-6 * amplitude[63]
    # Q lags I by 90 deg, and a negative code turns the phasor by 180 deg
    assert cmath.phase(phasor[64] / phasor[63]) == pytest.approx(-math.pi / 2, abs=1e-9)
    assert abs(cmath.phase(phasor[65] / phasor[63])) == pytest.approx(math.pi, abs=1e-9)
    assert cmath.phase(phasor[66] / phasor[63]) == pytest.approx(math.pi / 2, abs=1e-9)


def test_full_scale_power_follows_the_ideal_divider(model):
    # Without losses the load sees 2 VDD / pi of the top plate, transformed by the lossless T-match
    _, pout, _ = model([(63, 0)], ron=[1e-6] * CELLS, scalars={"r_series": 0, "r_load": 0, "c_top": 0})
    _, half, _ = model([(32, 0)], ron=[1e-6] * CELLS, scalars={"r_series": 0, "r_load": 0, "c_top": 0})
    assert half[0] / pout[0] == pytest.approx((32 / 63) ** 2, rel=1e-6)


def test_charge_sharing_of_one_axis(model):
    # n (N - n) / N C VDD^2 f for one axis, with every other loss set to zero
    scalars = {"p_clock": 0, "p_idle": 0, "c_top": 0, "r_series": 0, "r_load": 0}
    _, pout, supply = model([(21, 0)], ron=[1e-6] * CELLS, scalars=scalars, energy=0)
    sharing = 21 * 42 / 63 * 64e-15 * 1.2 ** 2 * 9e8
    assert supply[0] - pout[0] == pytest.approx(sharing, rel=1e-3)


def test_double_capacitor_moves_code_one_by_about_an_lsb(model):
    cu = [64e-15] * CELLS
    cu[0] = 128e-15
    phasor, _, _ = model([(m, 0) for m in range(64)], cu=cu)
    amplitude = numpy.abs(phasor)
    lsb = amplitude[63] / 63
    assert (amplitude[1] - lsb) / lsb == pytest.approx(63 / 64 * 2 - 1, abs=0.02)


def test_skew_turns_q_alone(model):
    phasor, _, _ = model([(63, 0), (0, 63)], scalars={"skew_pos_pos": 2.0})
    assert math.degrees(cmath.phase(phasor[1] / phasor[0])) == pytest.approx(-92.0, abs=1e-6)


def test_unknown_parameter_fails(model):
    with pytest.raises(RuntimeError):
        model([(1, 1)], scalars={"bogus": 1})


@pytest.mark.parametrize("name", sorted(SCALARS))
def test_a_missing_parameter_fails(model, name):
    with pytest.raises(RuntimeError, match="no %s" % name):
        model([(1, 1)], leave_out=name)


def test_a_missing_repeated_or_short_cell_fails(model):
    lines = ["cell %d 90 90 6.4e-14 1e-13" % k for k in range(CELLS)]
    with pytest.raises(RuntimeError, match="no cell 62"):
        model([(1, 1)], cell_lines=lines[:-1])
    with pytest.raises(RuntimeError, match="cell 5 twice"):
        model([(1, 1)], cell_lines=lines[:-1] + [lines[5]])
    with pytest.raises(RuntimeError, match="bad cell line"):
        model([(1, 1)], cell_lines=lines[:-1] + ["cell 62 90 6.4e-14 1e-13"])


def test_a_negative_edge_fails(model):
    with pytest.raises(RuntimeError):
        model([(1, 1)], scalars={"edge_time": -1e-12})


# ==============================================================================
# Edge and idle-switch terms
# ==============================================================================

# Unequal cells, so that a term applied to the wrong cells shows
UNEQUAL_CU = [(62 + 4 * math.sin(k)) * 1e-15 for k in range(CELLS)]
UNEQUAL_RON = [90 + 10 * math.cos(3 * k) for k in range(CELLS)]
MIXED_CODES = [(63, 0), (32, 0), (-17, 0), (0, 40), (31, 31), (-20, 17), (40, -40), (5, -64)]


def test_zero_edge_and_equal_switches_give_the_fixed_admittance_model(model):
    phasor, _, _ = model(MIXED_CODES, cu=UNEQUAL_CU, ron=UNEQUAL_RON)
    reference = fixed_admittance_model(MIXED_CODES, UNEQUAL_CU, UNEQUAL_RON)
    assert numpy.max(numpy.abs(phasor - reference)) < 1e-7 * numpy.max(numpy.abs(reference))


def test_ramp_follows_the_series_load_of_a_claimed_cell(model):
    # Equal cells share one ramp, t = R_slew Cu (C_array - n Cu) / C_array, which
    # delays the output by t/2 and keeps sin(x)/x of it, x = pi f t
    codes = [(21, 0), (50, 0)]
    edgeless, _, _ = model(codes)
    slewed, _, _ = model(codes, scalars={"slew_resistance": 300})
    c_array = CELLS * 64e-15 + 8e-14
    for index, (cells, _) in enumerate(codes):
        ramp = 300 * 64e-15 * (c_array - cells * 64e-15) / c_array
        x = math.pi * 9e8 * ramp
        assert ramp_of(slewed[index], edgeless[index]) == pytest.approx(ramp, rel=1e-6)
        assert abs(slewed[index] / edgeless[index]) == pytest.approx(math.sin(x) / x, rel=1e-9)


def test_a_doubled_load_doubles_the_ramp(model):
    single = {"slew_resistance": 300, "c_top": 8e-14}
    double = {"slew_resistance": 300, "c_top": 16e-14}
    edgeless, _, _ = model([(21, 0)], scalars={"c_top": 8e-14})
    slewed, _, _ = model([(21, 0)], scalars=single)
    edgeless_2, _, _ = model([(21, 0)], cu=[128e-15] * CELLS, scalars={"c_top": 16e-14})
    slewed_2, _, _ = model([(21, 0)], cu=[128e-15] * CELLS, scalars=double)
    assert ramp_of(slewed_2[0], edgeless_2[0]) == pytest.approx(2 * ramp_of(slewed[0], edgeless[0]), rel=1e-6)


def test_a_slower_edge_lags_and_shrinks_the_output(model):
    # 50 ps more ramp is 25 ps more delay
    phasor, pout, _ = model([(40, 0)], scalars={"edge_time": 50e-12})
    slower, slower_pout, _ = model([(40, 0)], scalars={"edge_time": 100e-12})
    assert cmath.phase(slower[0] / phasor[0]) == pytest.approx(-2 * math.pi * 9e8 * 25e-12, rel=1e-6)
    assert slower_pout[0] < pout[0]


def test_fewer_claimed_cells_lag_behind_full_scale(model):
    phasor, _, _ = model([(63, 0), (8, 0)], scalars={"slew_resistance": 300, "edge_time": 50e-12})
    assert cmath.phase(phasor[1] / phasor[0]) < -math.radians(1)


def test_idle_cells_on_their_nmos_bow_the_line_upward(model):
    # A claimed cell spends half of each period on its PMOS, so the array's loss
    # grows with code and the mid codes stand above the line through full scale
    phasor, _, _ = model([(m, 0) for m in (0, 16, 32, 48, 63)], ron=[67.0] * CELLS, r_up=[113.0] * CELLS)
    amplitude = numpy.abs(phasor)
    inl = 63 * amplitude / amplitude[-1] - numpy.array([0, 16, 32, 48, 63])
    assert amplitude[0] == 0
    assert 0.1 < inl[2] < 1 and inl[2] > inl[1] > 0 and inl[2] > inl[3] > 0


def test_a_weaker_claimed_switch_compresses_full_scale(model):
    codes = [(32, 0), (63, 0)]
    static, _, _ = model(codes)
    weaker, _, _ = model(codes, scalars={"switching_ratio": 1.5})
    assert 63 * abs(weaker[0] / weaker[1]) - 32 > 63 * abs(static[0] / static[1]) - 32 + 0.05


def test_the_ramp_alone_bows_the_line_downward(model):
    # The ramp alone, with equal switches, gives up fundamental at the mid codes
    phasor, _, _ = model([(m, 0) for m in (16, 32, 63)], scalars={"slew_resistance": 300})
    amplitude = numpy.abs(phasor)
    assert 63 * amplitude[1] / amplitude[2] - 32 < 0


# ==============================================================================
# Bench helpers
# ==============================================================================

def test_spice_numbers():
    assert model_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("12.54n") == pytest.approx(12.54e-9)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("0.528") == pytest.approx(0.528)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("abc")


def test_flatten_names_inner_nets_by_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt inner A B
XM1 A B mid VSS sg13_lv_nmos w=1u l=0.13u
C1 mid B 1f
.ends
.subckt top P Q
xone P Q inner
xtwo Q P inner
.ends
""")
    devices = model_bench.flatten(model_bench.read_subcircuits(netlist), "top", ["p", "q"])
    lines = sorted(" ".join(words) for words in devices)
    assert lines == ["cxone_c1 xone_mid q 1f", "cxtwo_c1 xtwo_mid p 1f",
                     "xxone_xm1 p q xone_mid xone_vss sg13_lv_nmos w=1u l=0.13u",
                     "xxtwo_xm1 q p xtwo_mid xtwo_vss sg13_lv_nmos w=1u l=0.13u"]


def test_sharing_rule_of_the_bench_matches_its_equations():
    assert model_bench.sharing(40, 40) == (40, 23)
    assert model_bench.sharing(-64, 10) == (53, 10)
    assert model_bench.sharing(10, -64) == (10, 53)
    assert model_bench.sharing(20, 30) == (20, 30)
    assert model_bench.enabled((3, 0), "i", 2) and not model_bench.enabled((3, 0), "i", 3)
    assert model_bench.enabled((0, 3), "q", 60) and not model_bench.enabled((0, 3), "q", 59)


def edge_phasors(time, slew, ratio, delay=300e-12, vdd=1.2, cu=64.5e-15, resistance=90.0, c_top=79e-15):
    """Bottom and top plates of a claimed cell for a known ramp law and switch, the inverse of edge_fit."""
    omega = 2 * math.pi * 9e8
    c_array = CELLS * cu + c_top
    drop = ratio * resistance * 1j * omega * cu
    phasors = {}
    for code in model_bench.EDGE_CODES:
        x = math.pi * 9e8 * (time + slew * cu * (c_array - code * cu) / c_array)
        source = 2 * vdd / math.pi * math.sin(x) / x * cmath.exp(-1j * (x + omega * delay))
        top = 2.2 * code / CELLS * cmath.exp(1j * (0.9 - omega * delay))
        phasors[code] = ((source + drop * top) / (1 + drop), top)
    return phasors


def test_edge_fit_returns_the_ramp_law_and_switch_it_was_given():
    for time, slew, ratio in ((58e-12, 260.0, 1.0), (62e-12, 730.0, 1.22), (30e-12, 100.0, 0.8)):
        fitted = model_bench.edge_fit(edge_phasors(time, slew, ratio), 1.2, 64.5e-15, 90.0, 79e-15)
        assert fitted[0] == pytest.approx(time, rel=1e-5)
        assert fitted[1] == pytest.approx(slew, rel=1e-5)
        assert fitted[2] == pytest.approx(ratio, rel=1e-6)


def test_edge_fit_refuses_what_no_ramp_gives():
    low, high = model_bench.EDGE_CODES
    phasors = edge_phasors(62e-12, 730.0, 1.22)
    # The codes swapped, a bottom plate above the supply's square wave, one code
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_fit({low: phasors[high], high: phasors[low]}, 1.2, 64.5e-15, 90.0, 79e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_fit({low: (1.2 * phasors[low][0], phasors[low][1]), high: phasors[high]},
                             1.2, 64.5e-15, 90.0, 79e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_fit({low: phasors[low]}, 1.2, 64.5e-15, 90.0, 79e-15)


def test_linearity_errors_in_lsb_with_full_scale_matched():
    codes = [(63, 0), (48, 0), (32, 0), (16, 0), (0, 63)]
    transistors = numpy.array([1.0, (48.1 / 63) ** 2, (32.25 / 63) ** 2, (16.2 / 63) ** 2, 0.98])
    # The model reads 0.1 dB high throughout, which the normalisation removes
    model = numpy.array([1.0, (48 / 63) ** 2, (32 / 63) ** 2, (16 / 63) ** 2, 1.0]) * 10 ** 0.01
    errors = model_bench.linearity_errors(codes, model, transistors)
    assert sorted(errors) == [16, 32, 48]
    assert errors[48] == pytest.approx(-0.1, abs=1e-9)
    assert errors[32] == pytest.approx(-0.25, abs=1e-9)
    assert errors[16] == pytest.approx(-0.2, abs=1e-9)
    assert model_bench.worst_magnitude(errors) == pytest.approx(0.25, abs=1e-9)


def test_worst_linearity_error_in_both_orders():
    assert model_bench.worst_magnitude({16: 0.1, 32: -0.3}) == pytest.approx(0.3)
    assert model_bench.worst_magnitude({16: -0.3, 32: 0.1}) == pytest.approx(0.3)
    assert model_bench.worst_magnitude({16: 0.05, 32: 0.15, 48: -0.02}) == pytest.approx(0.15)


def test_linearity_errors_refuse_garbled_input():
    with pytest.raises(model_bench.BenchError):
        model_bench.linearity_errors([(48, 0), (32, 0)], numpy.ones(2), numpy.ones(2))
    with pytest.raises(model_bench.BenchError):
        model_bench.linearity_errors([(63, 0), (32, 0)], numpy.array([0.0, 0.2]), numpy.ones(2))
    with pytest.raises(model_bench.BenchError):
        model_bench.linearity_errors([(63, 0), (32, 0)], numpy.ones(2), numpy.ones(3))
    with pytest.raises(model_bench.BenchError):
        model_bench.linearity_errors([(63, 0), (0, 63)], numpy.ones(2), numpy.ones(2))


def test_nominal_header_leaves_out_mismatch_only_in_a_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerCAP.lib cap_typ_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.temp 27\n")
    env = {"header": header, "dir": tmp_path, "seed": "3"}
    text = model_bench.nominal_header(env).read_text()
    assert "_mismatch" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text and ".lib /kit/cornerCAP.lib cap_typ\n" in text
    assert model_bench.nominal_header(dict(env, seed="")) == header
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.nominal_header(env)


def test_cell_copies_carry_their_count_in_every_multiplier():
    cell = [(["xm1", "xcell31_drive", "xcell31_ao", "0", "0", "sg13_lv_nmos", "w=1u", "m=5"], [1, 2, 3, 4]),
            (["xc2", "rfout", "xcell31_bottom", "cap_cmim", "w=6.45u", "l=6.45u"], [1, 2]),
            (["c3", "xcell31_bottom", "xcell17_drive", "0.5f"], [1, 2]),
            (["xm4", "xcell31_midi", "eni", "0", "0", "sg13_lv_nmos", "w=1u", "m=1"], [1, 2, 3, 4])]
    lines = model_bench.copies(cell, "xcell31_", "c8_on", 8, "c8", "vdd_on")
    assert lines == ["xm1_c8_on c8_on_drive c8_on_ao 0 0 sg13_lv_nmos w=1u m=40",
                     "xc2_c8_on top_c8 c8_on_bottom cap_cmim w=6.45u l=6.45u m=8",
                     "c3_c8_on c8_on_bottom 0 4e-15",
                     "xm4_c8_on c8_on_midi vdd_on 0 0 sg13_lv_nmos w=1u m=8"]
