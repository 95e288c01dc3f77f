# ------------------------------------------------------------------------------
# test_ofdm.py : known-answer tests of the OFDM codes and EVM
# ------------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ofdm

SYMBOLS = 8


def passthrough(codes):
    """Ideal output phasor of each code, I at 0 and Q at -90 degrees."""
    return codes[:, 0] - 1j * codes[:, 1]


def floor_db(backoff_db, noise=0.0):
    """EVM of rounding plus complex noise of the given power (LSB squared) per sample.

    Noise spreads over all 3600 bins and the signal over the used tones; the one
    training symbol carries as much noise as each data symbol, so the error doubles."""
    amplitude = ofdm.FULL_SCALE * 10 ** (-backoff_db / 20)
    return 10 * math.log10(2 * (1 / 6 + noise) * len(ofdm.USED) / ofdm.FFT_POINTS / amplitude ** 2)


def write(path, text):
    path.write_text(text)
    return str(path)


# ==============================================================================
# Tone plan and signal
# ==============================================================================

def test_tone_plan_of_8_mhz():
    assert len(ofdm.DATA) == 234
    assert len(ofdm.PILOTS) == 8
    assert len(ofdm.USED) == 242
    assert 256 - len(ofdm.USED) == 14
    assert not set(ofdm.USED) & {-1, 0, 1}
    assert ofdm.USED.min() == -122 and ofdm.USED.max() == 122
    assert ofdm.SPACING == pytest.approx(31.25e3)
    assert (ofdm.FFT_POINTS, ofdm.GUARD) == (3600, 900)


@pytest.mark.parametrize("backoff_db", [9.0, 15.0])
def test_backoff_sets_the_rms(backoff_db):
    codes = ofdm.make_codes(2, SYMBOLS, backoff_db)
    rms = math.sqrt(numpy.mean(codes[:, 0] ** 2 + codes[:, 1] ** 2))
    assert 20 * math.log10(ofdm.FULL_SCALE / rms) == pytest.approx(backoff_db, abs=0.1)
    assert len(codes) == (SYMBOLS + 1) * ofdm.SYMBOL


def test_guard_repeats_the_end_of_each_symbol():
    codes = ofdm.make_codes(2, SYMBOLS, 30.0).reshape(-1, ofdm.SYMBOL, 2)
    assert numpy.array_equal(codes[:, :ofdm.GUARD], codes[:, -ofdm.GUARD:])


def test_signal_stays_on_the_used_tones():
    codes = ofdm.make_codes(2, SYMBOLS, 13.0)
    spectrum = numpy.abs(numpy.fft.fft(codes[ofdm.GUARD:ofdm.SYMBOL, 0] + 1j * codes[ofdm.GUARD:ofdm.SYMBOL, 1])) ** 2
    used = numpy.zeros(ofdm.FFT_POINTS, dtype=bool)
    used[ofdm.USED % ofdm.FFT_POINTS] = True
    assert spectrum[used].sum() / spectrum.sum() > 0.999


# ==============================================================================
# EVM with known answers
# ==============================================================================

@pytest.mark.parametrize("backoff_db", [13.0, 19.0])
def test_ideal_output_sits_at_the_rounding_floor(backoff_db):
    codes = ofdm.make_codes(3, SYMBOLS, backoff_db)
    phasors = 0.021 * numpy.exp(0.7j) * passthrough(codes)
    assert ofdm.evm_db(codes, phasors) == pytest.approx(floor_db(backoff_db), abs=0.5)


def test_added_noise_gives_its_evm():
    codes = ofdm.make_codes(4, 16, 13.0)
    noise = 4.0
    generator = numpy.random.default_rng(5)
    added = math.sqrt(noise / 2) * (generator.standard_normal(len(codes)) + 1j * generator.standard_normal(len(codes)))
    phasors = 0.021 * numpy.exp(-2.1j) * (passthrough(codes) + added)
    assert ofdm.evm_db(codes, phasors) == pytest.approx(floor_db(13.0, noise), abs=0.5)


def test_negated_axes_are_a_rotation():
    codes = ofdm.make_codes(3, SYMBOLS, 13.0)
    assert ofdm.evm_db(codes, -passthrough(codes)) == pytest.approx(floor_db(13.0), abs=0.5)


@pytest.mark.parametrize("fault", ["swapped", "conjugated"])
def test_swapped_or_conjugated_output_fails(fault):
    codes = ofdm.make_codes(3, SYMBOLS, 13.0)
    if fault == "swapped":
        phasors = codes[:, 1] - 1j * codes[:, 0]
    else:
        phasors = numpy.conj(passthrough(codes))
    assert ofdm.evm_db(codes, phasors) > 0.0


# ==============================================================================
# Share of samples over full scale
# ==============================================================================

def test_over_full_scale_of_a_hand_made_file(tmp_path):
    path = write(tmp_path / "codes.txt", "63 0\n-64 0\n32 32\n-64 -1\n31 32\n0 -64\n-40 30\n-1 -62\n")
    assert ofdm.over_full_scale_pct(ofdm.read_codes(path)) == pytest.approx(37.5)


def test_codes_command_prints_its_figures(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    assert ofdm.main(["codes", str(path), "--seed", "6", "--symbols", "2", "--backoff-db", "7"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["backoff_db"]) == 7.0
    assert float(printed["over_full_scale_pct"]) == pytest.approx(ofdm.over_full_scale_pct(ofdm.read_codes(path)))
    assert float(printed["over_full_scale_pct"]) > 0.5


# ==============================================================================
# Inputs that must fail
# ==============================================================================

@pytest.fixture
def good_files(tmp_path):
    codes = ofdm.make_codes(7, 2, 13.0)
    ofdm.write_codes(tmp_path / "codes.txt", codes)
    numpy.savetxt(tmp_path / "out.txt", numpy.stack((codes[:, 0], -codes[:, 1]), axis=1), fmt="%.9e")
    return tmp_path / "codes.txt", tmp_path / "out.txt"


def run_demodulate(capsys, codes, phasors):
    status = ofdm.main(["demodulate", str(codes), str(phasors)])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_good_files_pass(good_files, capsys):
    status, out, _ = run_demodulate(capsys, *good_files)
    assert status == 0 and out.startswith("evm_db = ")


@pytest.mark.parametrize("fault", ["missing", "empty", "truncated", "garbled", "three fields", "not finite",
                                   "part symbol", "silent", "code range", "not ofdm"])
def test_bad_input_fails(good_files, capsys, fault):
    codes_path, phasors_path = good_files
    codes = codes_path.read_text().splitlines()
    phasors = phasors_path.read_text().splitlines()
    if fault == "missing":
        phasors_path.unlink()
    elif fault == "empty":
        phasors_path.write_text("")
    elif fault == "truncated":
        phasors_path.write_text("\n".join(phasors[:-1]) + "\n")
    elif fault == "garbled":
        phasors[100] = "1.0e-3 O.5"
        phasors_path.write_text("\n".join(phasors) + "\n")
    elif fault == "three fields":
        codes[100] += " 4"
        codes_path.write_text("\n".join(codes) + "\n")
    elif fault == "not finite":
        phasors[100] = "nan 0"
        phasors_path.write_text("\n".join(phasors) + "\n")
    elif fault == "part symbol":
        codes_path.write_text("\n".join(codes[:-10]) + "\n")
        phasors_path.write_text("\n".join(phasors[:-10]) + "\n")
    elif fault == "silent":
        phasors_path.write_text("0 0\n" * len(phasors))
    elif fault == "code range":
        codes[100] = "64 0"
        codes_path.write_text("\n".join(codes) + "\n")
    else:
        generator = numpy.random.default_rng(8)
        ofdm.write_codes(codes_path, generator.integers(-20, 20, size=(len(codes), 2)))
    status, out, err = run_demodulate(capsys, codes_path, phasors_path)
    assert status == 1
    assert "evm_db" not in out
    assert err.startswith("ofdm: error: ")


def test_script_exit_status(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ofdm.py"), "demodulate",
                             str(tmp_path / "none.txt"), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "evm_db" not in result.stdout


# ==============================================================================
# Model testbench
# ==============================================================================

def test_testbench_writes_a_phasor_a_code_and_rejects_garbled_lines(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "evm_tb.vvp"),
                            str(ROOT / "model" / "evm_tb.sv"), str(ROOT / "model" / "oveiq_model.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    scalars = {"vdd": 1.2, "frequency": 9e8, "p_clock": 0, "p_idle": 0, "c_top": 8e-14, "c_shunt": 5.24e-12,
               "l_series": 12.54e-9, "r_series": 2.36, "l_load": 2.8e-9, "r_load": 0.528, "skew_pos_pos": 0,
               "skew_neg_neg": 0, "skew_pos_neg": 0, "skew_neg_pos": 0, "edge_time": 0, "slew_resistance": 0,
               "switching_ratio": 1}
    params = write(tmp_path / "params.txt", "".join(f"{name} {value}\n" for name, value in scalars.items())
                   + "".join(f"cell {k} 75 75 6.35e-14 1e-13\n" for k in range(63)))

    def run(text):
        codes = write(tmp_path / "codes.txt", text)
        out = tmp_path / "out.txt"
        out.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(tmp_path / "evm_tb.vvp"), f"+params={params}",
                                 f"+codes={codes}", f"+out={out}"], capture_output=True, text=True)
        return result.returncode, out.read_text().splitlines() if out.exists() else []

    status, lines = run("63 0\n-64 -3\n0 17\n")
    assert status == 0 and len(lines) == 3
    assert all(len(line.split()) == 2 for line in lines)
    for garbled in ("63 0\n3 x\n", "63 0\n3 4 5\n", "63 0\n\n1 1\n", "63 0\n1.5 2\n", "64 0\n", ""):
        assert run(garbled)[0] != 0
