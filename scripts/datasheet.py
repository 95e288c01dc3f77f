#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py : datasheet tables and plots from the last signoff run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tables  # noqa: E402
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CELLS = 63

# Netlist behind each bench's figures
SOURCES = {
    "codes": "extracted array, schematic leaves",
    "fullscale": "extracted array, schematic leaves",
    "reset": "extracted array, schematic leaves",
    "array": "extracted array",
    "model_check": "model and extracted array",
    "model_inl": "model from the extracted array",
    "model_evm": "model from the extracted array",
    "alloc_bench": "RTL in Icarus",
    "alloc_flow": "routed allocator",
}
SCHEMATIC = "schematic"

# Budgets of the plan at tt: (item, budget, unit, bench, figure)
BUDGETS = [
    ("Clock path at (63,0)", 2.5, "mW", "fullscale", "pclock_mw"),
    ("Drivers at (63,0)", 6.0, "mW", "fullscale", "pdriver_mw"),
    ("Total supply at (63,0)", 26.0, "mW", "fullscale", "psupply_mw"),
    ("Switch resistance Rs, 63 drivers", 3.0, "ohm", "pacell", "rs_array_ohm"),
]


# Written into every plot, so that each PNG names its generator
GENERATED = {"Software": "scripts/datasheet.py (make datasheet)"}


class DatasheetError(Exception):
    pass


# ==============================================================================
# Signoff results
# ==============================================================================

def rows_of(config):
    """Rows of a configuration and its included limits, in file order."""
    return configuration(config)[0]


def configuration(config):
    """Rows, corner names and benches without corners of a configuration and its included limits."""
    data = tomllib.loads((ROOT / config).read_text())
    rows, corners, cornerless = [], [], set()
    if "include" in data:
        rows, corners, cornerless = configuration(data["include"])
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    cornerless |= {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}
    return rows, corners, cornerless


def judged_at(wheres, corners, cornerless):
    """Corners at which a row was judged without mismatch, and those of its samples, from its records."""
    if cornerless:
        return "none, one run", "none"
    nominal = [where for where in wheres if "sample" not in where]
    sampled = sorted({re.split(r"[ ,]", where)[0] for where in wheres if "sample" in where})
    if sorted(set(nominal)) == sorted(corners) and len(corners) > 1:
        nominal_at = "all %d" % len(corners)
    else:
        nominal_at = ", ".join(corner for corner in corners if corner in nominal) or "none"
    return nominal_at, "at " + ", ".join(sampled) if sampled else "none"


def values_of(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError("%s is missing: run make test first" % path)
    values = {}
    with open(path) as file:
        for record in csv.DictReader(file):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def figures_of(folder, bench, where):
    """Every 'name = number' line of one run of a bench: its post, command or deck log."""
    return tables.figures_of(folder / "spec" / bench / where, ("post.log", "command.log", "run.log"))


def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return "%.*f" % (places, value)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("min %g" % row["min"])
    if "max" in row:
        parts.append("max %g" % row["max"])
    return ", ".join(parts)


def margin(row, values):
    margins = []
    if "min" in row:
        margins.append(min(values) - row["min"])
    if "max" in row:
        margins.append(row["max"] - max(values))
    return min(margins)


# ==============================================================================
# Tables
# ==============================================================================

def list_table(title, header, lines, widths):
    text = [".. list-table:: %s" % title, "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)), ""]
    for line in [header] + lines:
        text.append("   * - %s" % line[0])
        text += ["     - %s" % cell for cell in line[1:]]
    return "\n".join(text) + "\n"


def whole_circuit_bend(folder):
    """63 |V(32,0)| / |V(63,0)| - 32 in LSB at each corner, from the output powers of the codes bench."""
    bends = []
    for corner in CORNERS:
        codes = figures_of(folder, "codes", corner)
        ratio = 10 ** ((codes["pout_i32_q0_dbm"] - codes["pout_i63_q0_dbm"]) / 20)
        bends.append("%s %s" % (corner, number(CELLS * ratio - 32, 2)))
    return ", ".join(bends)


def source_of(row, bench, folder):
    """Netlist behind a row; the INL row also says what its model leaves to the whole circuit."""
    source = SOURCES.get(bench, SCHEMATIC)
    if row["name"] == "inl":
        source += (": the cells' mismatch and the model's bend with code; the whole circuit's own bend at (32,0) "
                   "(codes), in LSB: %s" % whole_circuit_bend(folder))
    return source


def rows_table(signoff, run):
    lines = []
    for config, folder in (("signoff/oveiq.toml", signoff / "oveiq"), ("signoff/cellarray.toml", signoff / "cellarray")):
        values = values_of(folder)
        rows, corners, cornerless = configuration(config)
        for row in rows:
            found = values.get(row["name"])
            if not found:
                raise DatasheetError("row %s has no figure in %s" % (row["name"], folder))
            bench = row["figure"].split(".")[0]
            nominal = [value for where, value in found if "sample" not in where]
            samples = [value for where, value in found if "sample" in where]
            judged = nominal + samples
            typical = [value for where, value in found if where == "tt"]
            nominal_at, samples_at = judged_at([where for where, _ in found], corners, bench in cornerless)
            spread = samples_at
            if row.get("statistic"):
                # The values are the statistic's bounds, not the samples themselves
                counts = re.findall(r"of (\d+) samples", " ".join(where for where, _ in found))
                spread = "%s samples %s, %s %s to %s" % (counts[0] if counts else "?", samples_at, row["statistic"],
                                                          number(min(samples)), number(max(samples)))
            elif samples:
                mean = sum(samples) / len(samples)
                sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / max(1, len(samples) - 1))
                spread = "%d %s, %s to %s (sigma %s)" % (len(samples), samples_at, number(min(samples)),
                                                         number(max(samples)), number(sigma, 2))
            status = "met" if margin(row, judged) >= 0 else "missed"
            if row.get("stretch"):
                status = "stretch, " + status
            lines.append([row["name"], limit_text(row) + (" %s" % row.get("unit", "")).rstrip(),
                          number(min(nominal)) if nominal else "", number(typical[0]) if typical else "",
                          number(max(nominal)) if nominal else "", nominal_at, spread, number(margin(row, judged)),
                          source_of(row, bench, folder), status])
    header = ["Row", "Limit", "Min", "Typ", "Max", "Corners", "Mismatch", "Margin", "Source", "Status"]
    intro = ("Every row of the specification and of the project is listed with its limit, its least, typical "
             "(tt) and greatest value over the corners at which it is judged without mismatch, the mismatch "
             "samples it is judged on with their spread, and its margin to the limit (worst corner or sample). "
             "A row is judged at exactly these corners and samples and nowhere else in CI. All figures come "
             "from %s.\n\n" % run)
    return intro + list_table("Electrical characteristics", header, lines, [13, 11, 7, 7, 7, 9, 16, 7, 13, 7])


def model_table(signoff, run):
    folder = signoff / "oveiq"
    lines = []
    for corner in CORNERS:
        check = figures_of(folder, "model_check", corner)
        evm = figures_of(folder, "model_evm", corner)
        lines.append([corner, number(check["pout_error_db"], 2), number(check["pout_error_32_0_db"], 2),
                      number(check["pout_error_0_63_db"], 2), number(check["model_pout_dbm"]),
                      number(check["transistor_pout_dbm"]), number(check["array_eff_error_pct"], 2),
                      number(evm["evm_db"]), number(evm["over_full_scale_pct"], 2)])
    header = ["Corner", "Error (63,0), dB", "Error (32,0), dB", "Error (0,63), dB", "Model (63,0), dBm",
              "Transistors (63,0), dBm", "Array efficiency error, %", "EVM, dB", "Codes over 63, %"]
    backoff = figures_of(folder, "model_evm", "tt")["backoff_db"]
    samples = sorted((folder / "spec" / "model_inl").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError("no model_inl samples at tt")
    inl = [figures_of(folder, "model_inl", sample.name) for sample in samples]
    intro = ("The table compares the model with the extracted array and T-match at three codes (model minus "
             "transistors, output power, and efficiency of the array alone), and gives the EVM of the OFDM "
             "signal at a back-off of %s dB with one mismatch draw, at each corner, from %s. Over the %d "
             "mismatch samples of model_inl at tt the INL is at most %s LSB and the DNL at most %s LSB.\n\n"
             % (number(backoff), run, len(inl), number(max(f["inl_lsb"] for f in inl), 2),
                number(max(f["dnl_lsb"] for f in inl), 2)))
    return intro + list_table("Model at the corners", header, lines, [8, 10, 10, 10, 10, 11, 11, 8, 8])


def budget_table(signoff, run):
    folder = signoff / "oveiq"
    lines = []
    for item, budget, unit, bench, figure in BUDGETS:
        value = figures_of(folder, bench, "tt")[figure]
        lines.append([item, "%s %s" % (number(budget), unit), "%s %s" % (number(value), unit),
                      "within" if value <= budget else "over by %s %s" % (number(value - budget, 2), unit)])
    intro = "The plan's budgets at tt are compared with the figures of %s.\n\n" % run
    return intro + list_table("Budgets at tt", ["Item", "Budget", "Figure", "Result"], lines, [30, 14, 14, 20])


# ==============================================================================
# Plots
# ==============================================================================

def model_build(work):
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary), str(ROOT / "model" / "oveiq_model.sv"),
                    str(ROOT / "model" / "model_tb.sv")], check=True)
    return binary


def model_sweep(binary, params, codes, work):
    work.mkdir(parents=True, exist_ok=True)
    codes_path = work / "sweep.codes"
    codes_path.write_text("".join("%d %d\n" % pair for pair in codes))
    out = work / "sweep.out"
    subprocess.run(["vvp", "-n", str(binary), "+params=%s" % params, "+codes=%s" % codes_path, "+out=%s" % out],
                   check=True, stdout=subprocess.DEVNULL)
    rows = [list(map(float, line.split())) for line in out.read_text().splitlines()]
    if len(rows) != len(codes):
        raise DatasheetError("the model wrote %d values for %d codes" % (len(rows), len(codes)))
    return rows


def plots(signoff, out, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = signoff / "oveiq"
    params = folder / "spec" / "model_evm" / "tt" / "evm.params"
    if not params.is_file():
        raise DatasheetError("%s is missing" % params)
    magnitudes = list(range(CELLS + 1))
    sweeps = {"+I": [(m, 0) for m in magnitudes], "+Q": [(0, m) for m in magnitudes]}
    codes = figures_of(folder, "codes", "tt")
    check = figures_of(folder, "model_check", "tt")
    full = figures_of(folder, "fullscale", "tt")

    # Output power and phase along both axes
    figure, (power_axis, phase_axis) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    results = {}
    binary = model_build(work)
    for name, pairs in sweeps.items():
        rows = model_sweep(binary, params, pairs, work / name.strip("+"))
        results[name] = rows
        power = [10 * math.log10(max(p, 1e-15) / 1e-3) for _, _, p, _ in rows]
        reference = math.atan2(results["+I"][-1][1], results["+I"][-1][0])
        phase = [math.degrees(math.atan2(im, re) - reference) if m else float("nan")
                 for m, (re, im, _, _) in zip(magnitudes, rows)]
        phase = [((value + 180) % 360) - 180 for value in phase]
        power_axis.plot(magnitudes[1:], power[1:], label="model, %s" % name)
        phase_axis.plot(magnitudes[1:], phase[1:], label="model, %s" % name)
    power_axis.plot([63, 32, 0.0], [check["transistor_pout_dbm"], check["transistor_pout_32_0_dbm"],
                                     float("nan")], "o", label="array and T-match, +I")
    power_axis.plot([63], [check["transistor_pout_0_63_dbm"]], "s", label="array and T-match, +Q")
    power_axis.plot([63, 32], [codes["pout_i63_q0_dbm"], codes["pout_i32_q0_dbm"]], "x", label="whole circuit, +I")
    power_axis.plot([63], [codes["pout_i0_q63_dbm"]], "+", markersize=10, label="whole circuit, +Q")
    phase_axis.plot([32], [codes["phase_i32_q0_deg"]], "x", label="whole circuit, +I")
    phase_axis.plot([63], [codes["phase_i0_q63_deg"]], "+", markersize=10, label="whole circuit, +Q")
    power_axis.set_ylabel("Output power (dBm)")
    phase_axis.set_ylabel("Phase to (63,0) (deg)")
    phase_axis.set_xlabel("Code magnitude")
    power_axis.legend(fontsize=7)
    phase_axis.legend(fontsize=7)
    power_axis.grid(True, alpha=0.3)
    phase_axis.grid(True, alpha=0.3)
    figure.suptitle("Output against code, tt, model with one mismatch draw", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "datasheet_power_phase.png", dpi=90, metadata=GENERATED)
    pyplot.close(figure)

    # Efficiency against output power
    figure, axis = pyplot.subplots(figsize=(6, 3.8))
    rows = results["+I"][1:]
    axis.plot([10 * math.log10(p / 1e-3) for _, _, p, _ in rows], [100 * p / s for _, _, p, s in rows],
              label="model, +I, tt")
    axis.plot([10 * math.log10(codes["pout_32_mw"])], [codes["eff_32_pct"]], "x", label="whole circuit (32,0)")
    axis.plot([full["pout_i_dbm"]], [full["eff_i_pct"]], "x", label="whole circuit (63,0)")
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("Efficiency (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_efficiency.png", dpi=90, metadata=GENERATED)
    pyplot.close(figure)

    # INL of the four half-axes over the mismatch samples
    figure, axis = pyplot.subplots(figsize=(6, 3.8))
    samples = sorted((folder / "spec" / "model_inl").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError("no model_inl samples at tt")
    for sample in samples:
        for half, style in (("pos_i", "-"), ("neg_i", ":"), ("pos_q", "--"), ("neg_q", "-.")):
            path = sample / ("inl_%s.csv" % half)
            if not path.is_file():
                raise DatasheetError("%s is missing" % path)
            data = [line.split(",") for line in path.read_text().splitlines()]
            axis.plot([int(d[0]) for d in data], [float(d[2]) for d in data], style, linewidth=0.7)
    axis.axhline(0.8, color="red", linewidth=0.8)
    axis.axhline(-0.8, color="red", linewidth=0.8)
    axis.set_xlabel("Code magnitude")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("Endpoint INL, four half-axes, %d mismatch samples, tt" % len(samples), fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_inl.png", dpi=90, metadata=GENERATED)
    pyplot.close(figure)

    # OFDM constellation and spectrum
    evm = folder / "spec" / "model_evm" / "tt"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "ofdm.py"), "plot", str(evm / "evm.codes"),
                    str(evm / "evm.out"), str(out / "datasheet_ofdm.png")], check=True, stdout=subprocess.DEVNULL)

    for path in out.glob("datasheet_*.png"):
        if path.stat().st_size > 200_000:
            raise DatasheetError("%s is over 200 kB" % path)


def main():
    parser = argparse.ArgumentParser(description="datasheet tables and plots from the last signoff run")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, as named in the tables")
    parser.add_argument("--tables", default="doc", help="folder of the generated tables")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args()
    signoff = pathlib.Path(args.signoff)
    if not signoff.is_absolute():
        signoff = ROOT / signoff
    try:
        tables = {"rows": rows_table, "model": model_table, "budgets": budget_table}
        texts = {}
        for name, make in tables.items():
            texts[name] = (".. Generated by scripts/datasheet.py (make datasheet) from %s; do not edit.\n\n"
                           % args.run) + make(signoff, args.run)
        plots(signoff, ROOT / args.plots, ROOT / "build" / "datasheet")
        for name, text in texts.items():
            (ROOT / args.tables / ("datasheet_%s.rst" % name)).write_text(text)
    except (DatasheetError, tables.TableError, ImportError, OSError, KeyError, ValueError,
            subprocess.CalledProcessError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("wrote the datasheet tables in %s and its plots in %s" % (args.tables, args.plots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
