#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py : block runs, model runs and transistor checks
# ------------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from netlists import NetlistError, read_subcircuits  # noqa: E402

CELLS = 63
CARRIER = 900e6
PERIOD = 1 / CARRIER
LOAD_OHMS = 50.0

# Probe step of the switch resistance, near the current of one cell at full scale
SENSE_VOLTS = 0.05

# Edge runs: cell 31 sits at the centre of the array; the two codes leave 16, 32
# and 48 to judge the model. The T-match settles within 0.2 % in six periods.
EDGE_CELL = 31
EDGE_CODES = (8, 56)
EDGE_SETTLE = 6

COMBINATIONS = ("pos_pos", "neg_neg", "pos_neg", "neg_pos")

# OFDM signal: 13 dB from full scale keeps the sharing rule's cuts under 0.1 dB
# of EVM, and eight symbols hold the EVM within 0.2 dB over seeds
OFDM_SYMBOLS = 8
OFDM_BACKOFF_DB = 13


class BenchError(Exception):
    pass


# ==============================================================================
# Environment and ngspice
# ==============================================================================

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def mismatch_header(env):
    """The corner's header with each model section swapped for its mismatch twin."""
    if env["seed"]:
        return env["header"]
    text = env["header"].read_text()
    swapped = re.sub(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP)\.lib\s+)(\S+)$",
                     lambda match: match.group(1) + match.group(3) + "_mismatch",
                     text, flags=re.MULTILINE)
    if swapped.count("_mismatch") != 4:
        raise BenchError("header has no MOS, resistor and capacitor sections to draw mismatch from")
    path = env["dir"] / "header_mismatch.spice"
    path.write_text(swapped)
    return path


def nominal_header(env):
    """The corner's header without mismatch, for runs that set corner-wide values."""
    if not env["seed"]:
        return env["header"]
    text = env["header"].read_text()
    nominal, count = re.subn(r"^(\.lib\s+\S+\s+\S+)_mismatch$", r"\1", text, flags=re.MULTILINE)
    if count == 0:
        raise BenchError("a sample's header has no mismatch section to leave out")
    path = env["dir"] / "header_nominal.spice"
    path.write_text(nominal)
    return path


def ngspice(deck_path, log_path):
    started = time.time()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log_path.write_text(result.stdout + result.stderr)
    with open(deck_path.parent / "run_times.txt", "a") as times:
        times.write("%s %.1f s\n" % (deck_path.name, time.time() - started))
    both = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(Error|error)[: ]", both, re.MULTILINE):
        raise BenchError("ngspice failed on %s (see %s)" % (deck_path.name, log_path))
    return result.stdout


def printed(text, name):
    match = re.search(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.MULTILINE)
    if not match:
        raise BenchError("no %s in the ngspice output" % name)
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError("%s is not a number" % name)
    return value


# ==============================================================================
# Netlist
# ==============================================================================

def device_nodes(words):
    """Positions of the nodes of one device line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [i for i, word in enumerate(words) if "=" not in word]
        return plain[1:-1], words[plain[-1]].lower()
    if kind in "rclv":
        return [1, 2], None
    if kind == "m":
        return [1, 2, 3, 4], None
    raise BenchError("device %s of an unknown kind in the netlist" % words[0])


def flatten(subckts, name, nets, prefix=""):
    """Devices of subckt name with its ports bound to nets, inner nets as prefix_net."""
    ports, body = subckts[name]
    if len(ports) != len(nets):
        raise BenchError("subckt %s has %d ports, bound to %d nets" % (name, len(ports), len(nets)))
    binding = {port.lower(): net for port, net in zip(ports, nets)}
    devices = []
    for words in body:
        positions, child = device_nodes(words)
        mapped = []
        for i in positions:
            net = words[i].lower()
            if net in ("0", "gnd"):
                mapped.append("0")
            elif net in binding:
                mapped.append(binding[net])
            else:
                mapped.append(prefix + net)
        instance = words[0].lower()
        if child in subckts:
            devices += flatten(subckts, child, mapped, prefix + instance + "_")
            continue
        line = list(words)
        line[0] = instance[0] + prefix + instance if prefix else instance
        for i, net in zip(positions, mapped):
            line[i] = net
        devices.append(line)
    return devices


def array_netlist(env):
    """Flat cellarray with named top nets, its unit capacitors and top-plate parasitics."""
    subckts = read_subcircuits(env["netlist"])
    if "cellarray" not in subckts:
        raise BenchError("no cellarray in %s" % env["netlist"])
    ports, _ = subckts["cellarray"]
    nets = []
    for port in ports:
        port = port.lower()
        if port.startswith("eni"):
            nets.append("eni")
        elif port.startswith("enq"):
            nets.append("enq")
        elif port == "vss":
            nets.append("0")
        else:
            nets.append(port)
    devices = flatten(subckts, "cellarray", nets)

    units = {}
    bottom_to_top = {}
    top_parasitic = 0.0
    for words in devices:
        positions, child = device_nodes(words)
        a, b = (words[i] for i in positions[:2])
        cell = re.match(r"xcell(\d+)_bottom$", b)
        if child == "cap_cmim" and a == "rfout" and cell:
            units[int(cell.group(1))] = words[0]
        elif words[0][0] == "c" and "rfout" in (a, b):
            other = b if a == "rfout" else a
            cell = re.match(r"xcell(\d+)_bottom$", other)
            value = spice_number(words[3])
            if cell:
                bottom_to_top[int(cell.group(1))] = bottom_to_top.get(int(cell.group(1)), 0) + value
            elif other != "rfout":
                top_parasitic += value
    if sorted(units) != list(range(CELLS)):
        raise BenchError("found unit capacitors for %d of the 63 cells" % len(units))
    return devices, units, bottom_to_top, top_parasitic


def spice_number(text):
    match = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise BenchError("cannot read %s as a number" % text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def device_lines(devices):
    return "\n".join(" ".join(words) for words in devices)


# ==============================================================================
# Block runs
# ==============================================================================

def array_operating_points(env, header, devices, units, label):
    """Switch resistance and capacitance of every cell from operating points."""
    senses = "\n".join("vsense%d bias xcell%d_bottom 0" % (k, k) for k in range(CELLS))
    currents = " ".join("i(vsense%d)" % k for k in range(CELLS))
    capacitors = " ".join("@c.%s.c1[capacitance]" % units[k] for k in range(CELLS))
    states = []
    for clock in (0.0, env["vdd"]):
        for probe in (SENSE_VOLTS, env["vdd"] - SENSE_VOLTS):
            states += ["alter vcki dc = %g" % clock, "alter vbias dc = %g" % probe, "op",
                       "echo \"state %g %g\"" % (clock, probe), "print " + currents]
    states = "\n".join(states)
    deck = env["dir"] / ("%s_op.sp" % label)
    deck.write_text("""* cellarray operating points for the model
.include %(header)s
.include %(tmatch)s

%(devices)s

vvddpa vddpa 0 {vdd}
vvddd  vddd  0 {vdd}
veni   eni   0 {vdd}
venq   enq   0 0
vcki   cki   0 0
vckq   ckq   0 0
vrfout rfout 0 0
vbias  bias  0 0
xmatch rfout load 0 tmatch
rload  load  0 50
%(senses)s

.control
set num_threads=1
set width=100000
%(states)s
print %(capacitors)s
print @c.xmatch.xc2.c1[capacitance]
.endc
.end
""" % {"header": header, "tmatch": ROOT / "spice" / "tmatch.sp", "devices": device_lines(devices),
       "senses": senses, "capacitors": capacitors, "states": states})
    text = ngspice(deck, deck.with_suffix(".log"))

    blocks = re.split(r"^state ", text, flags=re.MULTILINE)[1:]
    if len(blocks) != 4:
        raise BenchError("expected four operating points, found %d" % len(blocks))
    states = []
    for block in blocks:
        values = [float(v) for v in re.findall(r"^i\(vsense\d+\)\s*=\s*(\S+)", block, re.MULTILINE)]
        if len(values) != CELLS:
            raise BenchError("expected 63 sense currents, found %d" % len(values))
        states.append(numpy.abs(numpy.array(values)))
    # Each probe sits 50 mV from the rail that its cell's switch holds; the far
    # probe draws several times more current through the switch in saturation
    clock_low = (states[0], states[1])
    clock_high = (states[2], states[3])
    if clock_high[1].mean() < clock_high[0].mean():
        pull_up, pull_down = clock_high[1], clock_low[0]
    else:
        pull_up, pull_down = clock_low[1], clock_high[0]
    if pull_up.min() <= 0 or pull_down.min() <= 0:
        raise BenchError("a cell drives no current into its probe")

    capacitance = numpy.array([printed(text, "@c.%s.c1[capacitance]" % units[k])
                               for k in range(CELLS)])
    shunt = printed(text, "@c.xmatch.xc2.c1[capacitance]")
    return SENSE_VOLTS / pull_down, SENSE_VOLTS / pull_up, capacitance, shunt


def driver_energy(env, header, devices, units, label):
    """Energy a period of an idle and of an enabled cell, unit capacitors left out."""
    units = set(units.values())
    kept = []
    for words in devices:
        positions, _ = device_nodes(words)
        nodes = [words[i] for i in positions[:2]]
        on_plate = "rfout" in nodes and any(re.match(r"xcell\d+_bottom$", node) for node in nodes)
        if words[0] in units or (words[0][0] == "c" and on_plate):
            continue
        kept.append(words)
    switch = 3.8 * PERIOD
    deck = env["dir"] / ("%s_energy.sp" % label)
    deck.write_text("""* cellarray driver energy for the model
.include %(header)s

%(devices)s

.param per = %(period)g
.param tedge = 50p
vvddpa vddpa 0 {vdd}
vvddd  vddd  0 {vdd}
veni   eni_source 0 pwl(0 0 %(switch)g 0 %(switch_end)g {vdd})
reni   eni_source eni 2k
venq   enq   0 0
vcki   cki_source 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {per/2-tedge} {per})
vckq   ckq_source 0 pulse(0 {vdd} {0.1n+per/4} {tedge} {tedge} {per/2-tedge} {per})
rcki   cki_source cki 30
rckq   ckq_source ckq 30
vrfout rfout 0 0

.option method=gear klu
.tran 20p {0.1n + 7*per}

.control
set num_threads=1
run
meas tran idle_pa integ i(vvddpa) from=%(idle_from)g to=%(idle_to)g
meas tran idle_dd integ i(vvddd) from=%(idle_from)g to=%(idle_to)g
meas tran on_pa integ i(vvddpa) from=%(on_from)g to=%(on_to)g
meas tran on_dd integ i(vvddd) from=%(on_from)g to=%(on_to)g
let idle_joule = -%(vdd)g*(idle_pa + idle_dd)/2
let on_joule = -%(vdd)g*(on_pa + on_dd)/2
echo "idle_joule = $&idle_joule"
echo "on_joule = $&on_joule"
.endc
.end
""" % {"header": header, "devices": device_lines(kept), "period": PERIOD,
       "switch": switch, "switch_end": switch + 50e-12, "vdd": env["vdd"],
       "idle_from": 0.1e-9 + 1 * PERIOD, "idle_to": 0.1e-9 + 3 * PERIOD,
       "on_from": 0.1e-9 + 5 * PERIOD, "on_to": 0.1e-9 + 7 * PERIOD})
    text = ngspice(deck, deck.with_suffix(".log"))
    idle = printed(text, "idle_joule")
    enabled = printed(text, "on_joule")
    if idle <= 0 or enabled <= idle:
        raise BenchError("driver energy out of order: idle %g J, enabled %g J" % (idle, enabled))
    return idle / CELLS, (enabled - idle) / CELLS


def driver_edges(env, header, devices, top_parasitic, label):
    """Bottom- and top-plate phasors (V) of a claimed cell at each of EDGE_CODES."""
    prefix = "xcell%d_" % EDGE_CELL
    cell = []
    for words in devices:
        positions, _ = device_nodes(words)
        nodes = [words[i] for i in positions]
        if not any(node.startswith(prefix) for node in nodes):
            continue
        # The top plate's own parasitics are added whole, as c_top
        if words[0][0] == "c" and "rfout" in nodes and prefix + "bottom" not in nodes:
            continue
        cell.append((words, positions))
    if not any(words[0][0] == "x" and prefix + "bottom" in words for words, _ in cell):
        raise BenchError("cell %d of the array has no bottom plate" % EDGE_CELL)

    circuits = []
    for code in EDGE_CODES:
        lines = copies(cell, prefix, "c%d_on" % code, code, "c%d" % code, "vdd_on")
        lines += copies(cell, prefix, "c%d_off" % code, CELLS - code, "c%d" % code, "0")
        lines += ["rcki_c%d cki_source cki_c%d 30" % (code, code),
                  "rckq_c%d ckq_source ckq_c%d 30" % (code, code),
                  "ctop_c%d top_c%d 0 %g" % (code, code, top_parasitic),
                  "xmatch_c%d top_c%d load_c%d 0 tmatch" % (code, code, code),
                  "rload_c%d load_c%d 0 50" % (code, code)]
        circuits.append("* (%d,0)\n%s" % (code, "\n".join(lines)))
    start = 0.1e-9 + EDGE_SETTLE * PERIOD
    stop = start + 2 * PERIOD
    measures = []
    for code in EDGE_CODES:
        for plate, node in (("bottom", "c%d_on_bottom" % code), ("top", "top_c%d" % code)):
            measures.append("""let fc = v(%(node)s)*cos(2*pi*time/per)
let fs = v(%(node)s)*sin(2*pi*time/per)
let c = 1e9
let s = 1e9
meas tran c integ fc from=%(start)g to=%(stop)g
meas tran s integ fs from=%(start)g to=%(stop)g
if c > 1e8 | s > 1e8
  echo "error: %(plate)s plate of code %(code)d not measured"
  quit 1
end
let re = 2*c/%(span)g
let im = -2*s/%(span)g
echo "edge_%(plate)s_%(code)d_re = $&re"
echo "edge_%(plate)s_%(code)d_im = $&im"
""" % {"node": node, "plate": plate, "code": code, "start": start, "stop": stop, "span": stop - start})
    deck = env["dir"] / ("%s_edges.sp" % label)
    deck.write_text("""* cellarray bottom-plate edges for the model
.include %(header)s
.include %(tmatch)s

.param per = %(period)g
.param tedge = 50p
vvddpa vddpa 0 {vdd}
vvddd  vddd  0 {vdd}
von    vdd_on 0 {vdd}
vcki cki_source 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {per/2-tedge} {per})
vckq ckq_source 0 pulse(0 {vdd} {0.1n+per/4} {tedge} {tedge} {per/2-tedge} {per})

* Cell %(cell)d copied for the claimed and for the idle cells of each code, with
* their multipliers written out: a subcircuit's m would replace the merged
* fingers' own m, and would leave the unit capacitor, which has none, single.
%(circuits)s

.option method=gear klu
.tran 10p %(end)g

.control
set num_threads=1
run
let per = %(period)g
%(measures)s
.endc
.end
""" % {"header": header, "tmatch": ROOT / "spice" / "tmatch.sp", "period": PERIOD, "cell": EDGE_CELL,
       "circuits": "\n\n".join(circuits), "end": stop + 20e-12, "measures": "\n".join(measures)})
    text = ngspice(deck, deck.with_suffix(".log"))
    phasors = {}
    for code in EDGE_CODES:
        phasors[code] = tuple(complex(printed(text, "edge_%s_%d_re" % (plate, code)),
                                      printed(text, "edge_%s_%d_im" % (plate, code)))
                              for plate in ("bottom", "top"))
    return phasors


def copies(cell, prefix, name, count, circuit, enable):
    """Device lines of count copies of one cell, its inner nets renamed name_net."""
    lines = []
    for words, positions in cell:
        line = list(words)
        line[0] = "%s_%s" % (words[0], name)
        for i in positions:
            net = words[i]
            if net.startswith(prefix):
                net = "%s_%s" % (name, net[len(prefix):])
            elif net == "eni":
                net = enable
            elif net in ("cki", "ckq", "rfout"):
                net = {"cki": "cki", "ckq": "ckq", "rfout": "top"}[net] + "_" + circuit
            elif net not in ("vddpa", "vddd", "0"):
                # enq, other cells' nets
                net = "0"
            line[i] = net
        if words[0][0] == "c":
            line[3] = "%g" % (spice_number(words[3]) * count)
        else:
            multipliers = [j for j, word in enumerate(line) if word.lower().startswith("m=")]
            if multipliers:
                line[multipliers[0]] = "m=%d" % (int(line[multipliers[0]][2:]) * count)
            else:
                line.append("m=%d" % count)
        lines.append(" ".join(line))
    return lines


def edge_fit(phasors, vdd, cu, resistance, c_top):
    """Edge time, slew resistance and switching ratio from a claimed cell at two codes.

    Each claimed cell is taken as a ramp source behind switching_ratio times its
    mean static switch resistance. The ramp lasts t = edge_time + slew_resistance
    Cu (C_array - n Cu) / C_array, so its fundamental is 2 VDD / pi sin(x)/x,
    x = pi f t, delayed by t/2 behind a gate delay common to both codes. The
    source is the bottom plate plus the drop of the cell's current,
    bottom + ratio r j w Cu (bottom - top); for each ratio its magnitude gives x
    at each code, and the ratio is the one at which the phase between the two
    sources equals x_low - x_high.
    """
    omega = 2 * math.pi * CARRIER
    square = 2 * vdd / math.pi
    codes = sorted(phasors)
    if len(codes) != 2:
        raise BenchError("the edge fit needs two codes, got %d" % len(codes))
    low, high = codes

    def sources(ratio):
        return {code: bottom + ratio * resistance * 1j * omega * cu * (bottom - top)
                for code, (bottom, top) in phasors.items()}

    def ramp_angle(fraction):
        lower, upper = 0.0, math.pi / 2
        for _ in range(60):
            middle = 0.5 * (lower + upper)
            if math.sin(middle) / middle > fraction:
                lower = middle
            else:
                upper = middle
        return 0.5 * (lower + upper)

    def mismatch(ratio):
        source = sources(ratio)
        angles = {code: ramp_angle(abs(source[code]) / square) for code in codes}
        return cmath.phase(source[high] / source[low]) - (angles[low] - angles[high]), angles

    # A source above the square wave bounds the ratio from above
    def largest(ratio):
        return max(abs(value) for value in sources(ratio).values()) / square

    lower, upper = 0.25, 4.0
    if largest(lower) >= 1 or largest(lower) <= 2 / math.pi:
        raise BenchError("bottom plate of code %d or %d is not a ramp of the supply" % (low, high))
    if largest(upper) >= 1:
        for _ in range(60):
            middle = 0.5 * (lower + upper)
            if largest(middle) < 1:
                lower = middle
            else:
                upper = middle
        upper = lower
        lower = 0.25
    lower_mismatch, upper_mismatch = mismatch(lower)[0], mismatch(upper)[0]
    if (lower_mismatch > 0) == (upper_mismatch > 0):
        raise BenchError("no switching ratio from %.2f to %.2f matches the phase of the two codes" % (lower, upper))
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        value = mismatch(middle)[0]
        if (value > 0) == (lower_mismatch > 0):
            lower, lower_mismatch = middle, value
        else:
            upper = middle
    ratio = 0.5 * (lower + upper)
    angles = mismatch(ratio)[1]

    c_array = CELLS * cu + c_top
    ramps = {code: angles[code] / (math.pi * CARRIER) for code in codes}
    loads = {code: cu * (c_array - code * cu) / c_array for code in codes}
    slew = (ramps[low] - ramps[high]) / (loads[low] - loads[high])
    time = ramps[high] - slew * loads[high]
    if slew <= 0 or time < 0:
        raise BenchError("edge fit out of range: %.1f ps and %.0f ohm" % (time * 1e12, slew))
    return time, slew, ratio


def clock_path(env, header, label):
    """Clock-path power and the I-to-Q skew of each sign combination at the rows."""
    source = (ROOT / "tb" / "clockpath_tb_tran_phase.sp").read_text().splitlines()
    # At ss_cold a mismatch draw put the strobe late enough that the second window ran
    # past 14 ns, so the model's copy of the bench runs 1 ns longer
    lengthened = [re.sub(r"^\.param tstop\s*=\s*14n$", ".param tstop   = 15n", line) for line in source]
    if lengthened == source:
        raise BenchError("the clock-path bench has no .param tstop = 14n to lengthen")
    source = lengthened
    deck = env["dir"] / ("%s_clockpath.sp" % label)
    deck.write_text("\n".join([source[0], ".include %s" % header, ".include %s" % env["netlist"]]
                              + source[1:]) + "\n")
    text = ngspice(deck, deck.with_suffix(".log"))
    skews = {}
    for combination in COMBINATIONS:
        rows = [printed(text, "phase_%s_%s_deg" % (combination, row)) for row in ("row0", "row6")]
        skews[combination] = sum(rows) / len(rows)
    return printed(text, "power_clock_mw") * 1e-3, skews


def parameters(env, label, mismatch=False, clock=True, energy=True):
    header = mismatch_header(env) if mismatch else env["header"]
    devices, units, bottom_to_top, top_parasitic = array_netlist(env)
    r_down, r_up, capacitance, shunt = array_operating_points(env, header, devices, units, label)
    idle, enabled = driver_energy(env, header, devices, units, label) if energy else (0.0, 0.0)
    if clock:
        power_clock, skews = clock_path(env, header, label)
    else:
        power_clock, skews = 0.0, dict.fromkeys(COMBINATIONS, 0.0)

    # The edge is a property of the corner, so it runs without mismatch, and each
    # cell's own switches and capacitor enter the model once, from the operating points
    cu = capacitance + numpy.array([bottom_to_top.get(k, 0.0) for k in range(CELLS)])
    phasors = driver_edges(env, nominal_header(env), devices, top_parasitic, label)
    edge_time, slew_resistance, switching_ratio = edge_fit(phasors, env["vdd"], cu.mean(),
                                                           (0.5 * (r_down + r_up)).mean(), top_parasitic)

    tmatch = tmatch_values()
    lines = ["vdd %.6g" % env["vdd"], "frequency %.6g" % CARRIER,
             "p_clock %.6g" % power_clock, "p_idle %.6g" % (idle * CELLS * CARRIER),
             "c_top %.6g" % top_parasitic, "c_shunt %.6g" % shunt,
             "edge_time %.6g" % edge_time, "slew_resistance %.6g" % slew_resistance,
             "switching_ratio %.6g" % switching_ratio]
    lines += ["%s %.6g" % (name, value) for name, value in tmatch.items()]
    lines += ["skew_%s %.6g" % (combination, skews[combination]) for combination in COMBINATIONS]
    for k in range(CELLS):
        lines.append("cell %d %.6g %.6g %.6g %.6g" % (k, r_down[k], r_up[k], cu[k], enabled))
    path = env["dir"] / ("%s.params" % label)
    path.write_text("\n".join(lines) + "\n")
    return path, {"resistance": 0.5 * (r_down + r_up), "capacitance": capacitance, "clock_w": power_clock,
                  "skews": skews, "idle_w": idle * CELLS * CARRIER, "enabled_j": enabled,
                  "edge_time": edge_time, "slew_resistance": slew_resistance,
                  "switching_ratio": switching_ratio}


def tmatch_values():
    """Series elements of the T-match; its capacitor comes from the operating point."""
    values = {}
    for line in (ROOT / "spice" / "tmatch.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0].lower() in "lr":
            values[words[0].lower()] = spice_number(words[3])
    names = {"l1": "l_series", "r1": "r_series", "l2": "l_load", "r2": "r_load"}
    if sorted(values) != sorted(names):
        raise BenchError("T-match elements not found in spice/tmatch.sp")
    return {names[key]: values[key] for key in ("l1", "r1", "l2", "r2")}


# ==============================================================================
# Model runs
# ==============================================================================

def model_run(env, params, codes, label):
    """Load phasor, output and supply power of each code pair from the model."""
    codes_path = env["dir"] / ("%s.codes" % label)
    codes_path.write_text("".join("%d %d\n" % pair for pair in codes))
    binary = env["dir"] / "model.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "oveiq_model.sv"),
                        str(ROOT / "model" / "model_tb.sv")], check=True)
    out = env["dir"] / ("%s.out" % label)
    result = subprocess.run(["vvp", "-n", str(binary), "+params=%s" % params, "+codes=%s" % codes_path,
                             "+out=%s" % out], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("model run failed: %s" % result.stdout.strip()[-300:])
    rows = numpy.loadtxt(out, ndmin=2)
    if rows.shape != (len(codes), 4):
        raise BenchError("model wrote %s values for %d codes" % (rows.shape, len(codes)))
    return rows[:, 0] + 1j * rows[:, 1], rows[:, 2], rows[:, 3]


# ==============================================================================
# Transistor reference
# ==============================================================================

def transistor_codes(env, codes, label, settle=6, measure=3):
    """Extracted array with the T-match into 50 ohm, each code held for settle + measure periods.

    Gives output power, supply power and the load's phase (deg, against the carrier's cosine)."""
    span = settle + measure
    start = 0.1e-9
    switches = [start + (index * span + 0.8) * PERIOD for index in range(1, len(codes))]
    sources = []
    for axis in ("i", "q"):
        for k in range(CELLS):
            points = ["0 %s" % ("{vdd}" if enabled(codes[0], axis, k) else "0")]
            for time, pair in zip(switches, codes[1:]):
                before = points[-1].split()[1]
                after = "{vdd}" if enabled(pair, axis, k) else "0"
                points += ["%.4e %s" % (time, before), "%.4e %s" % (time + 50e-12, after)]
            sources.append("ven%s%d en%s%d_source 0 pwl(%s)" % (axis, k, axis, k, " ".join(points)))
            sources.append("ren%s%d en%s%d_source en%s%d 2k" % (axis, k, axis, k, axis, k))
    ports = " ".join(["eni%d" % k for k in range(CELLS)] + ["enq%d" % k for k in range(CELLS)])
    windows = "\n".join("let wstart_%d = %.6e" % (index, start + (index * span + settle) * PERIOD)
                        for index in range(len(codes)))
    deck = env["dir"] / ("%s_transistors.sp" % label)
    deck.write_text("""* cellarray and T-match at the model's check codes
.include %(header)s
.include %(netlist)s
.include %(tmatch)s

.param per = %(period)g
.param tedge = 50p
vvddpa vddpa 0 {vdd}
vvddd  vddd  0 {vdd}
vcki cki_source 0 pulse(0 {vdd} %(start)g {tedge} {tedge} {per/2-tedge} {per})
vckq ckq_source 0 pulse(0 {vdd} {%(start)g+per/4} {tedge} {tedge} {per/2-tedge} {per})
rcki cki_source cki 30
rckq ckq_source ckq 30
%(sources)s

xarray %(ports)s cki ckq rfout vddpa vddd 0 cellarray
xmatch rfout load 0 tmatch
rload load 0 50

* KLU, the default tolerance and a 20 ps step were within 0.01 dB of gear with
* reltol 1e-4 and a 10 ps step at tt, in half the time
.option method=gear klu
.tran 20p %(stop)g
.save v(load) i(vvddpa) i(vvddd)

.control
set num_threads=1
run
let per = %(period)g
let fc = 1/per
let vcos = v(load)*cos(2*pi*fc*time)
let vsin = v(load)*sin(2*pi*fc*time)
%(windows)s
let index = 0
while index < %(count)d
  let wstart = wstart_{$&index}
  let wstop = wstart + %(measure)d*per
  let c = -1e9
  let s = -1e9
  let ipa = 1
  let idd = 1
  meas tran c integ vcos from=$&wstart to=$&wstop
  meas tran s integ vsin from=$&wstart to=$&wstop
  meas tran ipa avg i(vvddpa) from=$&wstart to=$&wstop
  meas tran idd avg i(vvddd) from=$&wstart to=$&wstop
  if c < -1e8 | s < -1e8 | ipa > 0 | idd > 0
    echo "error: window $&index not measured"
    quit 1
  end
  let amp = 2*sqrt(c^2 + s^2)/(wstop - wstart)
  let pout = amp^2/2/50
  let psupply = -%(vdd)g*(ipa + idd)
  let phase = 180/pi*ph(c - j(s))
  echo "pout_$&index = $&pout"
  echo "psupply_$&index = $&psupply"
  echo "phase_$&index = $&phase"
  let index = index + 1
end
.endc
.end
""" % {"header": env["header"], "netlist": env["netlist"], "tmatch": ROOT / "spice" / "tmatch.sp",
       "period": PERIOD, "start": start, "sources": "\n".join(sources), "ports": ports,
       "stop": start + len(codes) * span * PERIOD + 20e-12, "windows": windows,
       "count": len(codes), "measure": measure, "vdd": env["vdd"]})
    text = ngspice(deck, deck.with_suffix(".log"))
    pout = numpy.array([printed(text, "pout_%d" % index) for index in range(len(codes))])
    supply = numpy.array([printed(text, "psupply_%d" % index) for index in range(len(codes))])
    phase = numpy.array([printed(text, "phase_%d" % index) for index in range(len(codes))])
    return pout, supply, phase


def enabled(pair, axis, k):
    code_i, code_q = pair
    kept_i, kept_q = sharing(code_i, code_q)
    return k < kept_i if axis == "i" else k >= CELLS - kept_q


def sharing(code_i, code_q):
    magnitude_i = min(abs(code_i), CELLS)
    magnitude_q = min(abs(code_q), CELLS)
    if magnitude_i + magnitude_q <= CELLS:
        return magnitude_i, magnitude_q
    if magnitude_i > magnitude_q:
        return CELLS - magnitude_q, magnitude_q
    return magnitude_i, CELLS - magnitude_i


# ==============================================================================
# Benches
# ==============================================================================

def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def check(env):
    # Neighbouring codes follow each other, so each settles from a small step
    codes = [(63, 0), (48, 0), (32, 0), (16, 0), (0, 63)]
    names = {(63, 0): "", (48, 0): "_48_0", (32, 0): "_32_0", (16, 0): "_16_0", (0, 63): "_0_63"}
    # Output power leaves the clock path out, so check runs no clock-path bench
    params, figures = parameters(env, "check", clock=False)
    model_phasor, model_pout, model_supply = model_run(env, params, codes, "check")
    pout, supply, phase = transistor_codes(env, codes, "check")
    for index, pair in enumerate(codes):
        print("pout_error%s_db = %.4f" % (names[pair], dbm(model_pout[index]) - dbm(pout[index])))
    for pair in ((63, 0), (32, 0), (0, 63)):
        index = codes.index(pair)
        print("model_pout%s_dbm = %.3f" % (names[pair], dbm(model_pout[index])))
        print("transistor_pout%s_dbm = %.3f" % (names[pair], dbm(pout[index])))

    # Mid codes along +I against (63,0), in LSB and deg, model minus transistors
    model_phase = numpy.degrees(numpy.angle(model_phasor))
    errors = linearity_errors(codes, model_pout, pout)
    full = codes.index((63, 0))
    for magnitude, error in errors.items():
        index = codes.index((magnitude, 0))
        shift = (model_phase[index] - model_phase[full]) - (phase[index] - phase[full])
        print("linearity_error_%d_lsb = %.4f" % (magnitude, error))
        print("phase_error_%d_deg = %.3f" % (magnitude, (shift + 180) % 360 - 180))
    print("linearity_error_lsb = %.4f" % worst_magnitude(errors))
    print("edge_time_ps = %.2f" % (figures["edge_time"] * 1e12))
    print("slew_resistance_ohm = %.1f" % figures["slew_resistance"])
    print("switching_ratio = %.4f" % figures["switching_ratio"])

    # Efficiency of the array alone: the transistor run feeds no clock path either
    for name, pair in (("", (63, 0)), ("_32_0", (32, 0))):
        index = codes.index(pair)
        model_eff = 100 * model_pout[index] / model_supply[index]
        eff = 100 * pout[index] / supply[index]
        print("array_eff%s_pct = %.3f" % (name, eff))
        print("array_eff%s_error_pct = %.3f" % (name, model_eff - eff))


def linearity_errors(codes, model_pout, pout):
    """Model minus transistors at each (n,0) but (63,0), in LSB, where each side's
    amplitude is taken as 63 |V(n,0)| / |V(63,0)|, so that (63,0) matches."""
    if (63, 0) not in codes:
        raise BenchError("no (63,0) to normalise to")
    reference = codes.index((63, 0))
    if len(model_pout) != len(codes) or len(pout) != len(codes):
        raise BenchError("%d codes, %d model and %d transistor powers" % (len(codes), len(model_pout), len(pout)))
    if model_pout[reference] <= 0 or pout[reference] <= 0:
        raise BenchError("no output at (63,0)")
    errors = {}
    for index, (code_i, code_q) in enumerate(codes):
        if code_q != 0 or code_i in (0, 63):
            continue
        if code_i < 0 or model_pout[index] < 0 or pout[index] < 0:
            raise BenchError("linearity is judged along +I, not at (%d,%d)" % (code_i, code_q))
        errors[code_i] = CELLS * (math.sqrt(model_pout[index] / model_pout[reference])
                                  - math.sqrt(pout[index] / pout[reference]))
    if not errors:
        raise BenchError("no mid code along +I to judge")
    return errors


def worst_magnitude(errors):
    return max(abs(error) for error in errors.values())


def inl(env):
    # Supply power leaves the amplitude alone, so INL takes no energy or clock run
    params, figures = parameters(env, "inl", clock=False, energy=False)
    magnitudes = list(range(CELLS + 1))
    axes = {"pos_i": [(m, 0) for m in magnitudes], "neg_i": [(-m, 0) for m in magnitudes],
            "pos_q": [(0, m) for m in magnitudes], "neg_q": [(0, -m) for m in magnitudes]}
    worst_inl = 0.0
    worst_dnl = 0.0
    lines = []
    for axis, codes in axes.items():
        phasor, _, _ = model_run(env, params, codes, "inl_" + axis)
        amplitude = numpy.abs(phasor)
        lsb = (amplitude[-1] - amplitude[0]) / CELLS
        if lsb <= 0:
            raise BenchError("no output along %s" % axis)
        ideal = amplitude[0] + lsb * numpy.arange(CELLS + 1)
        error = (amplitude - ideal) / lsb
        step = numpy.diff(amplitude) / lsb - 1
        worst_inl = max(worst_inl, float(numpy.max(numpy.abs(error))))
        worst_dnl = max(worst_dnl, float(numpy.max(numpy.abs(step))))
        lines.append("inl_%s_lsb = %.4f" % (axis, numpy.max(numpy.abs(error))))
        (env["dir"] / ("inl_%s.csv" % axis)).write_text(
            "".join("%d,%.6e,%.5f\n" % (m, a, e) for m, a, e in zip(magnitudes, amplitude, error)))
    print("\n".join(lines))
    print("cap_spread_pct = %.3f" % (100 * figures["capacitance"].std() / figures["capacitance"].mean()))
    print("ron_spread_pct = %.3f" % (100 * figures["resistance"].std() / figures["resistance"].mean()))
    print("inl_lsb = %.4f" % worst_inl)
    print("dnl_lsb = %.4f" % worst_dnl)


def evm(env):
    """64-QAM OFDM through the sharing rule and the model with one mismatch draw."""
    params, _ = parameters(env, "evm", mismatch=True)
    codes = env["dir"] / "evm.codes"
    binary = env["dir"] / "evm.vvp"
    out = env["dir"] / "evm.out"
    ofdm = [sys.executable, str(ROOT / "scripts" / "ofdm.py")]
    steps = [ofdm + ["codes", str(codes), "--seed", "1", "--symbols", str(OFDM_SYMBOLS),
                     "--backoff-db", str(OFDM_BACKOFF_DB)],
             ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "oveiq_model.sv"),
              str(ROOT / "model" / "evm_tb.sv")],
             ["vvp", "-n", str(binary), "+params=%s" % params, "+codes=%s" % codes, "+out=%s" % out],
             ofdm + ["demodulate", str(codes), str(out)]]
    for step in steps:
        result = subprocess.run(step, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise BenchError("%s failed: %s" % (pathlib.Path(step[1] if step[0] == sys.executable else step[0]).name,
                                                result.stdout.strip()[-300:]))
        for line in result.stdout.splitlines():
            if re.match(r"^(backoff_db|over_full_scale_pct|evm_db) = ", line):
                print(line)


def main():
    parser = argparse.ArgumentParser(description="block runs, the model and its checks")
    parser.add_argument("bench", choices=("check", "inl", "evm", "params"))
    args = parser.parse_args()
    try:
        env = environment()
        if args.bench == "check":
            check(env)
        elif args.bench == "inl":
            inl(env)
        elif args.bench == "evm":
            evm(env)
        else:
            path, _ = parameters(env, "params")
            print(path.read_text())
    except (BenchError, NetlistError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
