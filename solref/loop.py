# ---------------------------------------------------------------------------
# loop.py : amplifier loop gain and compensation of solref_vref
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy

from . import model, ngspice, sizing as sizes, trim
from .bench import environment

TOP            = "solref_vref"
OUTPUT         = "VFB"
MOVED          = "LOOP_AMP"
MOS            = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# the drain devices of the amplifier output, by model and gate
DRIVERS        = (("sg13_lv_pmos", "X"), ("sg13_lv_nmos", "VA"))

# inner nets that the tool reaches from the testbench
PROBED         = ("VA", "VB", "VC", "X")

TEMPERATURES   = (-40.0, 27.0, 125.0)
UGF_SHARE      = 0.15
START_HZ       = 1e-2
STOP_HZ        = 1e8
PER_DECADE     = 20
NODE_START_HZ  = 10.0
HOLD_F         = 1.0
GRID_UM        = 0.5
AREA_LIMIT_UM2 = 40000.0
ATTEMPTS       = 8
PLATES_MOST    = 4
GENERATOR      = "python -m solref loop"


class LoopError(model.ModelError):
    pass


# ---------------------------------------------------------------------------
# Opening the loop in the netlist
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Statement:
    first: int
    last: int
    words: list


@dataclasses.dataclass(frozen=True)
class Opened:
    text: str
    ports: tuple
    moved: tuple


def statements(lines, first, where):
    """The statements of lines[first:], continuations joined, each with its line span."""
    found = []
    for index in range(first, len(lines)):
        line = lines[index].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise LoopError(f"{where}: line {index + 1} continues nothing")
            found[-1].last = index
            found[-1].words += line[1:].split()
        else:
            found.append(Statement(index, index, line.split()))
    for statement in found:
        statement.words = re.sub(r"\s*=\s*", "=", " ".join(statement.words)).split()
    return found


def section(lines, where):
    """The line span of subcircuit solref_vref, header to .ends."""
    headers = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{TOP}(\s|$)", line, re.I)]
    if not headers:
        raise LoopError(f"{where}: no subcircuit {TOP}")
    if len(headers) > 1:
        raise LoopError(f"{where}: subcircuit {TOP} is defined {len(headers)} times")
    for index in range(headers[0] + 1, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[index], re.I):
            raise LoopError(f"{where}: subcircuit {TOP} has no .ends before the next .subckt (line {index + 1})")
        if re.match(r"\s*\.ends\b", lines[index], re.I):
            return headers[0], index
    raise LoopError(f"{where}: subcircuit {TOP} has no .ends")


def mos_nodes(statement, where):
    """Drain, gate, source and bulk of a kit MOS instance, with its model, or None for another statement."""
    words = statement.words
    if not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise LoopError(f"{where}: line {statement.first + 1}: instance {words[0]} names no subcircuit")
    if plain[-1].lower() not in MOS:
        return None
    if len(plain) != 5:
        raise LoopError(f"{where}: line {statement.first + 1}: {plain[-1]} takes 4 nodes, {words[0]} has {len(plain) - 1}")
    return plain[-1].lower(), dict(zip("dgsb", plain[:4]))


def definitions(lines, where):
    """Every subcircuit of the file but the top, by name, as its ports, its statements and whether it takes parameters."""
    found, name = {}, None
    for statement in statements(lines, 0, where):
        keyword = statement.words[0].lower()
        if keyword == ".subckt":
            name = statement.words[1] if len(statement.words) > 1 and statement.words[1].lower() != TOP else None
            if name:
                header = statement.words[2:]
                ports = [word for word in header if "=" not in word and word.lower() != "params:"]
                found[name.lower()] = (ports, [], len(ports) != len(header))
        elif keyword == ".ends":
            name = None
        elif name:
            found[name.lower()][1].append(statement)
    return found


def drives(subcircuit, nodes, where):
    """True where an instance with these nodes holds an amplifier output device."""
    ports, body, _ = subcircuit
    mapping = {port.upper(): node.upper() for port, node in zip(ports, nodes)}
    for statement in body:
        device = mos_nodes(statement, where)
        if not device:
            continue
        nets = {terminal: mapping.get(net.upper(), "") for terminal, net in device[1].items()}
        if (device[0], nets["g"]) in DRIVERS and OUTPUT in (nets["d"], nets["s"]):
            return True
    return False


def inlined(lines, where):
    """The lines with every instance in the top that holds an amplifier output device replaced by its devices.

    A schematic keeps the amplifier in a subcircuit of its own, while an
    extracted netlist is flat. Inner nets and devices take the instance's
    name as a prefix.
    """
    start, end = section(lines, where)
    subcircuits = definitions(lines, where)
    changes = {}
    for statement in statements(lines[:end], start, where)[1:]:
        words = statement.words
        plain = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or not plain or plain[-1].lower() not in subcircuits:
            continue
        subcircuit = subcircuits[plain[-1].lower()]
        if len(plain) - 1 != len(subcircuit[0]):
            raise LoopError(f"{where}: line {statement.first + 1}: {words[0]} gives {len(plain) - 1} nodes to {plain[-1]}, "
                            f"which has {len(subcircuit[0])}")
        if not drives(subcircuit, plain[:-1], where):
            continue
        if len(plain) != len(words) - 1 or subcircuit[2]:
            raise LoopError(f"{where}: line {statement.first + 1}: {words[0]} or its subcircuit {plain[-1]} carries parameters, "
                            "which the loop tool does not carry into the devices it puts in its place")
        prefix = words[0]
        mapping = {port.upper(): node for port, node in zip(subcircuit[0], plain[:-1])}
        inner = []
        for device in subcircuit[1]:
            name = device.words[0]
            letter = name[0].lower()
            parts = [word for word in device.words[1:] if "=" not in word]
            values = [word for word in device.words[1:] if "=" in word]
            if letter == "x":
                nets, rest = parts[:-1], parts[-1:]
            elif letter in "rcl" and len(parts) >= 3:
                nets, rest = parts[:2], parts[2:]
            else:
                raise LoopError(f"{where}: {plain[-1]} holds {name}, which the loop tool can't put in place of {words[0]}")
            nodes = [mapping.get(net.upper(), net if net == "0" else f"{prefix}_{net}") for net in nets]
            renamed = f"{prefix}_{name[1:]}" if letter == "x" else f"{letter}{prefix}_{name[1:]}"
            inner.append(" ".join([renamed, *nodes, *rest, *values]))
        changes[statement.first] = (statement.last, "\n".join(inner), prefix)
    if not changes:
        return lines
    # New names must not meet the top's own devices or nets
    taken = {word.upper() for statement in statements(lines[:end], start, where) for word in statement.words}
    for _, text, prefix in changes.values():
        for line in text.split("\n"):
            words = line.split()
            fresh = [words[0]] + [word for word in words[1:] if word.upper().startswith(prefix.upper() + "_")]
            clash = [word for word in fresh if word.upper() in taken]
            if clash:
                raise LoopError(f"{where}: {', '.join(clash)}, put in place of {prefix}, already stands in {TOP}")
    result, index = [], 0
    while index < len(lines):
        if index in changes:
            last, line, _ = changes[index]
            result += line.split("\n")
            index = last + 1
        else:
            result.append(lines[index])
            index += 1
    return result


def open_loop(text, probed=(), where="netlist"):
    """solref_vref with the amplifier's drains on a net of their own, and that net, VFB and probed nets as ports."""
    lines = inlined(text.split("\n"), where)
    start, end = section(lines, where)
    found = statements(lines[:end], start, where)
    header, body = found[0], found[1:]
    if header.first != start:
        raise LoopError(f"{where}: line {start + 1}: garbled .subckt line")
    for statement in body:
        if statement.words[0].lower() == ".ends" or statement.words[0].lower() == ".subckt":
            raise LoopError(f"{where}: line {statement.first + 1}: misplaced {statement.words[0]}")

    # drain devices by topology
    nets = {word.upper() for statement in body for word in statement.words}
    if MOVED in nets:
        raise LoopError(f"{where}: {TOP} already holds a net {MOVED}")
    changes, moved = {}, []
    for model_name, gate in DRIVERS:
        count = 0
        for statement in body:
            device = mos_nodes(statement, where)
            if not device or device[0] != model_name or device[1]["g"].upper() != gate:
                continue
            channel = [terminal for terminal in "ds" if device[1][terminal].upper() == OUTPUT]
            if len(channel) == 2:
                raise LoopError(f"{where}: line {statement.first + 1}: {statement.words[0]} has drain and source on {OUTPUT}")
            if channel:
                words = list(statement.words)
                words[1 + "dgsb".index(channel[0])] = MOVED
                changes[statement.first] = (statement.last, " ".join(words))
                moved.append((statement.words[0], model_name, channel[0]))
                count += 1
        if not count:
            raise LoopError(f"{where}: no {model_name} in {TOP} has its gate on {gate} and its channel on {OUTPUT}; "
                            "the amplifier output devices were not found")

    # ports
    ports = [word for word in header.words[2:] if "=" not in word]
    parameters = [word for word in header.words[2:] if "=" in word]
    upper = {port.upper() for port in ports}
    for net in (MOVED, OUTPUT, *probed):
        if net.upper() not in upper:
            if net != MOVED and net.upper() not in nets:
                raise LoopError(f"{where}: {TOP} has no net {net}")
            ports.append(net)
            upper.add(net.upper())
    changes[header.first] = (header.last, " ".join(header.words[:2] + ports + parameters))

    result, index = [], 0
    while index < len(lines):
        if index in changes:
            last, line = changes[index]
            result.append(line)
            index = last + 1
        else:
            result.append(lines[index])
            index += 1
    return Opened("\n".join(result), tuple(ports), tuple(moved))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

BENCH_NETS = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "IBIAS": "ibias", MOVED: "amp", OUTPUT: "vfb",
              "VA": "va", "VB": "vb", "VC": "vc", "X": "x"}


def instance(ports, codes, name="xdut"):
    """solref_vref placed by its port names, its trim inputs following the supply at the given codes."""
    lines, nodes = [], []
    for port in ports:
        upper = port.upper()
        trim = re.fullmatch(r"TRIM_(R2|R4)_(\d+)", upper)
        if trim:
            net = f"{trim[1].lower()}_{trim[2]}"
            level = codes[0 if trim[1] == "R2" else 1] >> int(trim[2]) & 1
            lines.append(f"e{net} {net} 0 vdd 0 {level}")
        elif upper in BENCH_NETS:
            net = BENCH_NETS[upper]
        else:
            raise LoopError(f"{TOP} has a port {port} that the loop bench does not know")
        nodes.append(net)
    lines.append(f"{name} {' '.join(nodes)} {TOP}")
    return "\n".join(lines)


def node(ports, net):
    """A net of solref_vref as the testbench names it."""
    if net.upper() in {port.upper() for port in ports}:
        return BENCH_NETS[net.upper()]
    return f"xdut.{net.lower()}"


DECK = """\
* solref_vref loop gain at {name}, {celsius:g} C
{models}
.include "{netlist}"

vsup vdd 0 {vdd:g}
{instance}
xload ibias ibias 0 0 sg13_lv_nmos w=0.3u l=10u

* loop probe, the amplifier on amp and its load on vfb
vinject j amp dc 0 ac 1
vsense j vfb dc 0
iinject 0 j dc 0 ac 0
{elements}
.nodeset v(vref)=0.5 v({va})=0.22 v({vb})=0.22

.control
set num_threads=1
set numdgt=12

* 1e12 Ohm on every node, as in the ref bench (design review finding T3)
option rshunt=1e12
option temp = {celsius:g}
op
let on_vref = v(vref)
print on_vref
{measures}
* voltage injection
ac dec {per_decade} {start:g} {stop:g}
{voltage}
* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
{current}
{runs}.endc
.end
"""

# The node runs hold the loop's probe node at AC ground through chold, whose
# 1 F leaves the operating point alone.
TOOL_ELEMENTS = """\
chold j 0 1e-18
ix 0 x dc 0 ac 0
iva 0 va dc 0 ac 0
ivb 0 vb dc 0 ac 0
xreplica d1 d2 0 solref_pair
ed1 d1 s1 va 0 1
vd1 s1 0 dc 0 ac 0
ed2 d2 s2 vc 0 1
vd2 s2 0 dc 0 ac 0
"""

TOOL_RUNS = """\
* nodes X, VA and VB with the loop held
alter @iinject[acmag] = 0
alter chold = {hold:g}
alter @ix[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
{zx}
alter @ix[acmag] = 0
alter @iva[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
{za}
alter @iva[acmag] = 0
alter @ivb[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
{zb}
* diode stacks of the pair alone, at VA and VC
alter @ivb[acmag] = 0
alter @vd1[acmag] = 1
alter @vd2[acmag] = 1
ac dec {per_decade} {start:g} {second:g}
{diodes}
"""


def dump(prefix, expressions):
    """Control lines that print the frequency and each complex expression at every point of the last run."""
    names = [f"{prefix}_f"]
    lines = ["let index = 0", "while index < length(frequency)", f"  let {prefix}_f = real(frequency[index])"]
    for key, expression in expressions.items():
        lines.append(f"  let {prefix}_{key}_re = real({expression})[index]")
        lines.append(f"  let {prefix}_{key}_im = imag({expression})[index]")
        names += [f"{prefix}_{key}_re", f"{prefix}_{key}_im"]
    lines += [f"  print {' '.join(names)}", "  let index = index + 1", "end"]
    return "\n".join(lines)


def kit_models(kit, process, res):
    folder = ngspice.kit_root(kit) / ngspice.MODELS
    return "\n".join([f'.lib "{folder}/cornerMOSlv.lib" mos_{process}', f'.lib "{folder}/cornerMOShv.lib" mos_{process}',
                      f'.lib "{folder}/cornerRES.lib" res_{res}', f'.lib "{folder}/cornerCAP.lib" cap_typ'])


def deck(name, celsius, vdd, models, netlist, opened, codes, tool=False, gate_devices=()):
    """The loop deck. The tool's deck adds the node and diode runs and the gate capacitance on X."""
    measures = ""
    if gate_devices:
        reads = [f"let cgg_{index} = @n.xdut.{device.lower()}.n{model_name}[cgg]" for index, (device, model_name) in enumerate(gate_devices)]
        total = " + ".join(f"cgg_{index}" for index in range(len(gate_devices)))
        measures = "\n".join(reads + [f"let c_x = {total}", "print c_x"]) + "\n"
    runs = ""
    if tool:
        runs = TOOL_RUNS.format(hold=HOLD_F, per_decade=PER_DECADE, start=NODE_START_HZ, stop=STOP_HZ,
                                zx=dump("zx", {"v": "v(x)", "hold": "v(vfb)"}), za=dump("za", {"v": "v(va)"}),
                                zb=dump("zb", {"v": "v(vb)"}), second=10 * NODE_START_HZ, diodes=dump("gd", {"one": "i(vd1)", "two": "i(vd2)"}))
    return DECK.format(name=name, celsius=celsius, models=models, netlist=netlist, vdd=vdd, instance=instance(opened.ports, codes),
                       elements=TOOL_ELEMENTS if tool else "", va=node(opened.ports, "VA"), vb=node(opened.ports, "VB"),
                       measures=measures, per_decade=PER_DECADE, start=START_HZ, stop=STOP_HZ,
                       voltage=dump("tv", {"amp": "v(amp)", "load": "v(j)"}),
                       current=dump("ti", {"amp": "i(vinject)", "load": "i(vsense)"}), runs=runs)


# ---------------------------------------------------------------------------
# Loop gain and margin
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Margin:
    pm_deg: float
    ugf_hz: float
    gain_db: float
    crossings: int


def spectrum(values, prefix, keys, where):
    """Frequencies and complex values of one run."""
    frequencies = numpy.array(values.get(f"{prefix}_f", []))
    if not len(frequencies):
        raise LoopError(f"{where}: ngspice printed no {prefix} run")
    found = {}
    for key in keys:
        real, imaginary = values.get(f"{prefix}_{key}_re", []), values.get(f"{prefix}_{key}_im", [])
        if len(real) != len(frequencies) or len(imaginary) != len(frequencies):
            raise LoopError(f"{where}: the {prefix} run printed {len(real)} and {len(imaginary)} values of {key}, not {len(frequencies)}")
        found[key] = numpy.array(real) + 1j * numpy.array(imaginary)
    return frequencies, found


def loop_gain(v_amp, v_load, i_amp, i_load):
    """Middlebrook's double injection at one break.

    The voltage run gives Tv = -v_amp/v_load with the source between them, and
    the current run Ti = -i_amp/i_load, where i_amp flows from the amplifier
    into the break and i_load from the break into the load. The loop gain
    T = (Tv·Ti - 1)/(Tv + Ti + 2) holds for loading in both directions.
    """
    tv = -v_amp / v_load
    ti = -i_amp / i_load
    return (tv * ti - 1) / (tv + ti + 2)


def probe_gain(values, where):
    """The loop gain over frequency from the probe's two runs."""
    frequencies, voltage = spectrum(values, "tv", ("amp", "load"), where)
    check, current = spectrum(values, "ti", ("amp", "load"), where)
    if len(check) != len(frequencies) or numpy.any(numpy.abs(check / frequencies - 1) > 1e-9):
        raise LoopError(f"{where}: the two probe runs cover different frequencies")
    # i(vinject) flows from j to amp, so the amplifier's current into the break is its negative
    return frequencies, loop_gain(voltage["amp"], voltage["load"], -current["amp"], current["load"])


def margin(frequencies, gains, where="loop"):
    """Phase margin, unity-gain frequency and low-frequency gain of a loop gain T (closed loop 1/(1 + T))."""
    frequencies, gains = numpy.asarray(frequencies, float), numpy.asarray(gains, complex)
    if len(frequencies) < 2 or not numpy.all(numpy.isfinite(gains)) or numpy.any(numpy.diff(frequencies) <= 0):
        raise LoopError(f"{where}: the loop gain is not a finite rising sweep")
    magnitude = numpy.abs(gains)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    gain_db = 20 * math.log10(magnitude[0]) if magnitude[0] > 0 else -math.inf
    if magnitude[0] <= 1:
        raise LoopError(f"{where}: the loop gain is {gain_db:.2f} dB at {frequencies[0]:g} Hz and never reaches 1")
    if abs(phase[0]) > 90:
        raise LoopError(f"{where}: the loop gain has a phase of {phase[0]:.1f} deg at {frequencies[0]:g} Hz, "
                        "so the feedback is positive there")

    # each crossing of 1, interpolated in log frequency and log magnitude
    logs, levels = numpy.log(frequencies), numpy.log(magnitude)
    crossings = []
    for index in numpy.flatnonzero(numpy.sign(levels[:-1]) != numpy.sign(levels[1:])):
        share = levels[index] / (levels[index] - levels[index + 1])
        frequency = math.exp(logs[index] + share * (logs[index + 1] - logs[index]))
        crossings.append((frequency, phase[index] + share * (phase[index + 1] - phase[index])))
    if not crossings:
        raise LoopError(f"{where}: the loop gain stays above 1 up to {frequencies[-1]:g} Hz")
    return Margin(min(180 + angle for _, angle in crossings), crossings[0][0], gain_db, len(crossings))


def on_state(values, where):
    found = values.get("on_vref", [])
    if len(found) != 1:
        raise LoopError(f"{where}: ngspice printed {len(found)} values of on_vref, not one")
    if found[0] < trim.ON_LEAST_V:
        raise LoopError(f"{where}: VREF is {found[0]:.4f} V at the operating point, not the on state")
    return found[0]


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------

def corner_codes(table, corner, where="design/trim.json"):
    """The R2 and R4 codes of the trim table's row for a die."""
    return trim.die_codes(table, [corner], where)[corner]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"{path}: can't be read ({error})") from None


def bench(root):
    corner = environment("SIGNOFF_CORNER", "loop")
    vdd, celsius = float(environment("SIGNOFF_VDD", "loop")), float(environment("SIGNOFF_TEMP", "loop"))
    header, netlist = environment("SIGNOFF_HEADER", "loop"), environment("SIGNOFF_NETLIST", "loop")
    folder = Path(environment("SIGNOFF_DIR", "loop")) / "loop"
    codes = corner_codes(trim.load(root / "design" / "trim.json"), corner)

    opened = open_loop(read_text(netlist), where=netlist)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opened.spice"
    path.write_text(opened.text)
    text = deck(corner, celsius, vdd, f'.include "{header}"', path.resolve(), opened, codes)
    values = ngspice.run(text, folder)
    where = str(folder / "deck.sp")
    vref = on_state(values, where)
    found = margin(*probe_gain(values, where), where)

    for name, model_name, terminal in opened.moved:
        print(f"  opened at {name} ({model_name}, {'drain' if terminal == 'd' else 'source'})")
    print(f"  R2 code {codes[0]}, R4 code {codes[1]}, VREF {vref:.4f} V, {found.crossings} crossing(s) of unity gain")
    print(f"pm_deg = {found.pm_deg:.3f}")
    print(f"ugf_hz = {found.ugf_hz:.1f}")
    print(f"gain_db = {found.gain_db:.3f}")


# ---------------------------------------------------------------------------
# Tool measurements
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    corner: str
    celsius: float
    cc_f: float
    r_gm1: float
    r_gm2: float
    z_a: float
    z_b: float
    f_a: float
    f_b: float
    g_x: float
    c_x: float
    f_x: float
    zero: float
    ugf: float
    pm: float
    gain_db: float

    @property
    def ratio(self):
        return self.ugf / self.f_x


def corner_frequency(frequencies, impedance, where, what):
    """The frequency at which |Z| has fallen to 1/sqrt(2) of its low-frequency value."""
    magnitude = numpy.abs(impedance)
    level = magnitude[0] / math.sqrt(2)
    below = numpy.flatnonzero(magnitude < level)
    if not len(below) or below[0] == 0:
        raise LoopError(f"{where}: {what} does not fall by 3 dB within the sweep")
    index = below[0] - 1
    logs = numpy.log(frequencies[index:index + 2])
    share = (magnitude[index] - level) / (magnitude[index] - magnitude[index + 1])
    return math.exp(logs[0] + share * (logs[1] - logs[0]))


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def rhp_zero(f_x, r_gm1, r_gm2, r1, r2):
    """The zero of Z_B/(1 + s/w_X) - Z_A, with Z_A = 1/gm1 || R2 and Z_B = (R1 + 1/gm2) || R2. Positive in the right half-plane."""
    z_a, z_b = parallel(r_gm1, r2), parallel(r1 + r_gm2, r2)
    return f_x * (z_b / z_a - 1)


def measured_row(values, corner, celsius, cc_f, r1, r2, where):
    on_state(values, where)
    found = margin(*probe_gain(values, where), where)
    frequencies, x = spectrum(values, "zx", ("v", "hold"), where)
    if numpy.max(numpy.abs(x["hold"])) > 1e-3 * numpy.abs(x["v"][0]):
        raise LoopError(f"{where}: the probe node moves in the node runs, so the loop is not held")
    f_x = corner_frequency(frequencies, x["v"], where, "Z(X)")
    frequencies_a, a = spectrum(values, "za", ("v",), where)
    frequencies_b, b = spectrum(values, "zb", ("v",), where)
    _, diodes = spectrum(values, "gd", ("one", "two"), where)
    r_gm1, r_gm2 = 1 / abs(diodes["one"][0].real), 1 / abs(diodes["two"][0].real)
    c_x = values.get("c_x", [])
    if len(c_x) != 1 or c_x[0] <= 0:
        raise LoopError(f"{where}: ngspice printed no gate capacitance of X")
    return Row(corner, celsius, cc_f, r_gm1, r_gm2, abs(a["v"][0]), abs(b["v"][0]),
               corner_frequency(frequencies_a, a["v"], where, "Z(VA)"), corner_frequency(frequencies_b, b["v"], where, "Z(VB)"),
               1 / x["v"][0].real, c_x[0], f_x, rhp_zero(f_x, r_gm1, r_gm2, r1, r2), found.ugf_hz, found.pm_deg, found.gain_db)


def gate_devices(text, net="X"):
    """The kit MOS of solref_vref whose gate is on net, as (name, model)."""
    lines = text.split("\n")
    start, end = section(lines, "netlist")
    found = []
    for statement in statements(lines[:end], start, "netlist")[1:]:
        device = mos_nodes(statement, "netlist")
        if device and device[1]["g"].upper() == net:
            found.append((statement.words[0], device[0]))
    if not found:
        raise LoopError(f"no device of {TOP} has its gate on {net}")
    return found


# ---------------------------------------------------------------------------
# Compensation capacitor
# ---------------------------------------------------------------------------

def read_cmim(kit="ihp-sg13g2"):
    """Area and perimeter capacitance of cap_cmim at the typical corner, in F/um2 and F/um."""
    folder = ngspice.kit_root(kit) / ngspice.MODELS
    corners = read_text(folder / "cornerCAP.lib")
    typical = re.search(r"(?ims)^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners)
    area = typical and re.search(r"(?im)^\s*\.param\s+cap_carea\s*=\s*([-+.\deE]+)\s*$", typical[1])
    core = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", read_text(folder / "capacitors_mod.lib"))
    side = core and re.search(r"(?i)\bcjsw\s*=\s*([-+.\deE]+)", core[1])
    if not area or not side:
        raise LoopError(f"{folder}: no cap_carea in cap_typ or no cjsw in cmim_core")
    return float(area[1]), float(side[1])


def capacitance(w_um, l_um, cmim):
    return cmim[0] * w_um * l_um + cmim[1] * 2 * (w_um + l_um)


def total(layout, cmim):
    """Capacitance of a CC of equal square plates in parallel."""
    plates, side = layout
    return plates * capacitance(side, side, cmim)


def layout_for(capacitance_f, cmim, largest, grid=GRID_UM):
    """The fewest square plates of at most the largest side, each the smallest on the grid, that give the capacitance."""
    plates = max(1, math.ceil(capacitance_f / capacitance(largest, largest, cmim) - 1e-9))
    if plates > PLATES_MOST:
        raise LoopError(f"CC of {capacitance_f * 1e12:.1f} pF needs {plates} plates, more than {PLATES_MOST}")
    return plates, min(largest, square_side(capacitance_f / plates, cmim, grid))


def square_side(capacitance_f, cmim, grid=GRID_UM):
    """The smallest square side on the grid that gives at least the capacitance."""
    side = grid * math.ceil(1e-9 + (-cmim[1] * 4 + math.sqrt((cmim[1] * 4) ** 2 + 4 * cmim[0] * capacitance_f)) / (2 * cmim[0]) / grid)
    while capacitance(side, side, cmim) < capacitance_f:
        side += grid
    return side


def faults(rows, share=UGF_SHARE):
    """Every row whose unity-gain frequency lies above share·f_X."""
    return [row for row in rows if row.ugf > share * row.f_x]


def required(history, share=UGF_SHARE):
    """The CC that brings the unity-gain frequency of every condition to share·f_X, and the condition that sets it.

    history maps each condition to its measurements (CC in F, unity-gain
    frequency, f_X). The unity-gain frequency falls as 1/(CC + C_par), so
    1/ugf is a line in CC through the last two measurements, or through the
    origin when there is one.
    """
    if not history:
        raise LoopError("no measurement to size CC from")
    needs = []
    for condition, points in history.items():
        distinct = list({cc: (cc, ugf, f_x) for cc, ugf, f_x in points}.values())
        cc, ugf, f_x = distinct[-1]
        target = 1 / (share * f_x)
        if len(distinct) == 1:
            need = cc * target * ugf
        else:
            earlier, _, _ = distinct[-2]
            slope = (1 / ugf - 1 / distinct[-2][1]) / (cc - earlier)
            if slope <= 0:
                raise LoopError(f"{condition}: the unity-gain frequency does not fall as CC grows")
            need = cc + (target - 1 / ugf) / slope
        needs.append((need, condition))
    return max(needs, key=lambda item: item[0])


# ---------------------------------------------------------------------------
# Tool
# ---------------------------------------------------------------------------

def netlist_text(values):
    from . import netlist

    return netlist.text(TOP, values)


def sweep(conditions, values, layout, codes, resistors, cmim, work, kit, jobs=None, progress=None, reuse=False):
    """Every condition measured with CC of the given plates and side, reusing finished runs of the same decks if asked."""
    plates, side = layout
    sized = dataclasses.replace(values, cc_plates=plates, cc_w_um=side, cc_l_um=side)
    text = netlist_text(sized)
    opened = open_loop(text, PROBED, "generated netlist")
    gates = gate_devices(opened.text)
    folder = Path(work) / f"cc_{plates}x{side:g}um"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opened.spice"
    same = path.is_file() and path.read_text() == opened.text
    path.write_text(opened.text)
    runs = []
    for corner, celsius in conditions:
        text_deck = deck(corner.name, celsius, corner.vdd, kit_models(kit, corner.process, corner.res), path.resolve(), opened,
                         codes[corner.name], tool=True, gate_devices=gates)
        runs.append((text_deck, folder / f"{corner.name}_{celsius:g}"))
    results = [trim.earlier(run, text_deck) if reuse and same else None for text_deck, run in runs]
    waiting = [index for index, result in enumerate(results) if result is None]
    if reuse and progress:
        progress(f"  {len(runs) - len(waiting)} of {len(runs)} runs read from earlier runs in {folder}, {len(waiting)} to run")
    for index, result in zip(waiting, ngspice.run_many([runs[index] for index in waiting], jobs, kit, progress=progress)):
        results[index] = result
    rows = []
    for (corner, celsius), result, (_, run) in zip(conditions, results, runs):
        r1 = model.resistance(resistors, values, "r1", corner.res, celsius)
        r2 = model.resistance(resistors, values, "r2", corner.res, celsius, code=codes[corner.name][0])
        rows.append(measured_row(result, corner.name, celsius, total(layout, cmim), r1, r2, str(run / "deck.sp")))
    return rows


@dataclasses.dataclass(frozen=True)
class Sized:
    present: list
    present_layout: tuple
    chosen: list
    chosen_layout: tuple
    condition: str


def largest_side(kit="ihp-sg13g2", grid=GRID_UM):
    """The side of the largest square MIM plate of one device (rule MIM.g), on the grid."""
    path = ngspice.kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        area = float(json.loads(read_text(path))["drc_rules"]["Mim_g"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise LoopError(f"{path}: no rule Mim_g") from None
    return grid * math.floor(math.sqrt(area) / grid + 1e-9)


def size(corners, values, trim_table, resistors, work, kit="ihp-sg13g2", jobs=None, progress=None, share=UGF_SHARE, largest=None,
         reuse=False):
    """The smallest CC of square plates on the grid that keeps every condition at or below share·f_X.

    A plate is at most the largest that one MIM device may cover, and a larger
    CC is split into equal plates in parallel.
    """
    cmim = read_cmim(kit)
    largest = largest_side(kit) if largest is None else largest
    codes = {corner.name: corner_codes(trim_table, corner.name) for corner in corners}
    conditions = [(corner, celsius) for corner in corners for celsius in TEMPERATURES]
    measured, history = {}, {}

    def measure(layout):
        if layout not in measured:
            if progress:
                progress(f"CC {total(layout, cmim) * 1e12:.3f} pF ({layout[0]} x {layout[1]:g} x {layout[1]:g} um)")
            measured[layout] = sweep(conditions, values, layout, codes, resistors, cmim, work, kit, jobs, progress, reuse)
            for row in measured[layout]:
                history.setdefault(f"{row.corner} {row.celsius:g} C", []).append((row.cc_f, row.ugf, row.f_x))
        return measured[layout]

    if values.cc_w_um != values.cc_l_um:
        raise LoopError(f"CC is {values.cc_w_um:g} x {values.cc_l_um:g} um; the tool sizes square plates")
    present_layout = (values.cc_plates, values.cc_w_um)
    present = measure(present_layout)
    for _ in range(ATTEMPTS):
        need, condition = required(history, share)
        failing = [total(known, cmim) for known, rows in measured.items() if faults(rows, share)]
        layout = layout_for(need, cmim, largest)
        while failing and total(layout, cmim) <= max(failing):
            layout = layout_for(total(layout, cmim) + capacitance(GRID_UM, GRID_UM, cmim), cmim, largest)
        passing = [known for known, rows in measured.items() if not faults(rows, share)]
        if passing and min(total(known, cmim) for known in passing) <= total(layout, cmim):
            chosen = min(passing, key=lambda known: total(known, cmim))

            # the next smaller size must be seen to fail, so that every start ends on the same CC
            below = smaller(chosen, cmim, largest)
            if below is not None and below not in measured:
                measure(below)
                continue
            worst = max(measured[chosen], key=lambda row: row.ratio)
            return Sized(present, present_layout, measured[chosen], chosen, f"{worst.corner} {worst.celsius:g} C")
        measure(layout)
    raise LoopError(f"the CC search did not settle within {ATTEMPTS} sizes")


def smaller(layout, cmim, largest, grid=GRID_UM):
    """The next size below a layout that the search can choose, or None at the smallest plate."""
    plates, side = layout
    if side - grid < grid:
        return None if plates == 1 else layout_for(total((plates - 1, largest), cmim) * (1 - 1e-9), cmim, largest)
    below = layout_for(total((plates, side - grid), cmim) * (1 - 1e-9), cmim, largest)
    return below if total(below, cmim) < total(layout, cmim) else None


def table_lines(title, rows):
    lines = ["", "-" * 118, title, "-" * 118,
             f"{'corner':<20} {'T C':>5} {'1/gm1':>7} {'1/gm2':>7} {'Z_A':>7} {'Z_B':>7} {'f_A':>7} {'f_B':>7} "
             f"{'gX':>6} {'CX':>6} {'f_X':>7} {'zero':>7} {'ugf':>7} {'ugf/fX':>7} {'PM':>6} {'CC':>6}",
             f"{'':<20} {'':>5} {'MOhm':>7} {'MOhm':>7} {'MOhm':>7} {'MOhm':>7} {'kHz':>7} {'kHz':>7} "
             f"{'uS':>6} {'pF':>6} {'kHz':>7} {'kHz':>7} {'kHz':>7} {'':>7} {'deg':>6} {'pF':>6}"]
    for row in rows:
        lines.append(f"{row.corner:<20} {row.celsius:>5g} {row.r_gm1 / 1e6:>7.3f} {row.r_gm2 / 1e6:>7.3f} {row.z_a / 1e6:>7.3f} "
                     f"{row.z_b / 1e6:>7.3f} {row.f_a / 1e3:>7.1f} {row.f_b / 1e3:>7.1f} {row.g_x * 1e6:>6.3f} "
                     f"{row.c_x * 1e12:>6.3f} {row.f_x / 1e3:>7.2f} {row.zero / 1e3:>7.2f} {row.ugf / 1e3:>7.2f} "
                     f"{row.ratio:>7.4f} {row.pm:>6.1f} {row.cc_f * 1e12:>6.3f}")
    return lines


def report_text(sized, cmim, share=UGF_SHARE):
    def cc(layout):
        plates, side = layout
        area = plates * side * side
        return f"{total(layout, cmim) * 1e12:.3f} pF ({plates} cap_cmim of {side:g} x {side:g} um, {area:.0f} um2, " \
               f"{area / AREA_LIMIT_UM2 * 100:.1f}% of the area row)"

    worst = max(sized.chosen, key=lambda row: row.ratio)
    least = min(sized.chosen, key=lambda row: row.pm)
    lines = [
        "solref loop gain and compensation capacitor",
        "",
        f"Written by {GENERATOR}. The loop is opened at the amplifier output (the drains of MP6 and MN4) and measured",
        "by Middlebrook's double injection. 1/gm1 and 1/gm2 are the small-signal resistances of the M1 and M2 diode",
        "stacks alone, at the voltages VA and VC of the operating point. f_X is the 3 dB frequency of node X with the",
        "loop held at AC ground, gX its conductance and CX the gate capacitance of MP5 and MP6 (gX/(2 pi CX) checks",
        "f_X). Z_A and Z_B are the impedances of VA and VB in the circuit, and f_A and f_B their 3 dB frequencies, the",
        "core-node poles. The zero is f_X (Z_B/Z_A - 1) with Z_A = 1/gm1 || R2 and Z_B = (R1 + 1/gm2) || R2 from the",
        "resistor model, in the right half-plane when positive. Every corner runs at its own supply and at the trim",
        "codes of design/trim.json, at -40, 27 and 125 C.",
        "",
        f"Present CC: {cc(sized.present_layout)}.",
        f"Chosen CC: {cc(sized.chosen_layout)},",
        f"the least for a unity-gain frequency of at most {share:g} f_X, set by {sized.condition}. A plate is at most",
        "the largest that one MIM device may cover (rule MIM.g), and a larger CC is split into equal plates in parallel.",
    ]
    lines += [f"Worst unity-gain frequency with the chosen CC: {worst.ratio:.4f} f_X at {worst.corner} {worst.celsius:g} C.",
              f"Least phase margin with the chosen CC: {least.pm:.1f} deg at {least.corner} {least.celsius:g} C."]
    lines += table_lines(f"At the present CC of {sized.present[0].cc_f * 1e12:.3f} pF", sized.present)
    lines += table_lines(f"At the chosen CC of {sized.chosen[0].cc_f * 1e12:.3f} pF", sized.chosen)
    return "\n".join(lines) + "\n"


def provenance(text):
    """The sizing file's writer line with the loop tool added."""
    found = re.search(r"(?m)^# Written by (.*)\.$", text)
    earlier = found[1] if found else ""
    if not earlier or GENERATOR in earlier:
        return earlier or GENERATOR
    return f"{earlier}, [compensation] by {GENERATOR}"


def run(limits, sizing_path, trim_path, report, kit, work, jobs=None, progress=print, reuse=False):
    """The loop tool: measure, size CC, and write the report and the new CC."""
    corners = model.read_corners(limits)
    values = sizes.load(sizing_path)
    sized = size(corners, values, trim.load(trim_path), model.read_resistors(kit), work, kit, jobs, progress, reuse=reuse)
    text = report_text(sized, read_cmim(kit))
    if sizes.load(sizing_path) != values:
        raise LoopError(f"{sizing_path} changed while the tool ran; nothing was written")
    plates, side = sized.chosen_layout
    solved = dataclasses.replace(values, cc_plates=plates, cc_w_um=side, cc_l_um=side)
    sizes.write_all([(report, text), (sizing_path, sizes.dump(solved, provenance(read_text(sizing_path))))])
    return text, sizes.changes(values, solved)
