# ---------------------------------------------------------------------------
# ramp.py : slow supply ramp against the on state
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import hashlib
import math
import os
import re
from pathlib import Path

from . import characterise, model, ngspice, sizing as sizes, solve, spice, trim

TEMPERATURES = (-40, 27, 125)
SIGMAS       = (0.0, 1.5, -1.5, 3.0, -3.0)
STEP_V       = 0.01
TOLERANCE    = 0.01
ON_LEAST_V   = 0.4
RELEASED_V   = 0.05
START_V      = 0.02
STATES       = ("started", "hung", "held", "below 0.4 V", "unsolved")

# Shares of the input offset that the tool has no model for, as referred to
# the amplifier input by finding F3 of the design review (section 5). The
# MN3 and MN4 share is computed from the sizes.
MIRROR_OFFSET_V = 0.95e-3
PAIR_OFFSET_V   = 0.60e-3

# MS1 leakage, and the netlist variants it is run on: as drawn with its
# drain current sensed, without MS1, and without MS1 and its balancing MSB
VARIANTS      = {"with": (), "without": ("ms1",), "neither": ("ms1", "msb")}
LEAKAGE_DIE   = "ff_hot_high"
LEAKAGE_SHARE = 0.005
HOT_C         = 125.0
COLD_C        = -40.0
FOLLOW_STEP_C = 1.0

# Tried in order for each case, both decks with the same option. At -40 C
# the sweep can meet the supply at which the start-up tips the core on with
# no solution near the last one, and every stepping method fails there. More
# Newton iterations a point (itl2, 50 by default) carry most such sweeps
# across, at several minutes a run, so they come last.
OPTIONS = ("rshunt=1e11", "gmin=1e-11", "rshunt=1e12", "rshunt=1e11 itl2=1000", "rshunt=1e12 itl2=1000")

# The ref bench's shunt comes first for MS1, because every shunt on the
# stack's nodes adds to the current that its sense source reads.
MS1_OPTIONS = ("rshunt=1e12", "rshunt=1e11", "gmin=1e-11")

HEADER = """\
.lib "{models}/cornerMOSlv.lib" mos_{process}
.lib "{models}/cornerMOShv.lib" mos_{process}
.lib "{models}/cornerRES.lib" res_{res}
.lib "{models}/cornerCAP.lib" cap_typ
.include "{netlist}"

vsup vdd 0 {vdd}
{instance}
xload ibias ibias 0 0 sg13_lv_nmos w=0.3u l=10u
"""

# A rising supply sweep is the limit of a slow ramp, because each point
# starts from the solution of the one below it. It starts at 20 mV, where
# nothing conducts, because the operating point at 0 V can fail to settle.
# Below about 0.6 V at -40 C every node is held by femtoamperes and the
# sweep can stall on a singular matrix, so both decks carry a small shunt
# or gmin on every node. A shunt of 100 GOhm lowers VREF by about 0.4%
# through the many nodes of the resistor strings, the same in both decks.
RAMP = """\
* solref_vref rising supply at {die}, {celsius:g} C, offset {sigmas:+g} sigma
{header}
.control
set num_threads=1
option {options}
option temp = {celsius:g}
dc vsup {start:g} {vdd:g} {step:g}
let last = length(v(vref)) - 1
let vref_end = v(vref)[last]
let su_end = v(xdut.xstart.su)[last]
let vdd_end = v(vdd)[last]
echo "ramp_vref = $&vref_end"
echo "ramp_su = $&su_end"
echo "ramp_vdd = $&vdd_end"
.endc
.end
"""

# The on state is found at 27 C from the predicted point and followed in
# temperature, because a cold operating point alone can settle off.
ON = """\
* solref_vref on state at {die}, {celsius:g} C, offset {sigmas:+g} sigma
{header}
.nodeset v(vref)={vref:.4f} v(xdut.va)={vgs1:.4f} v(xdut.vb)={vgs1:.4f} v(xdut.vc)={vgs2:.4f}
.control
set num_threads=1
option {options}
option temp = 27
op
let vref_27 = v(vref)
echo "on_vref = $&vref_27"
{sweep}
.endc
.end
"""

SWEEP = """\
dc temp 27 {celsius:g} {step:g}
let last = length(v(vref)) - 1
let vref_end = v(vref)[last]
echo "on_vref = $&vref_end"
"""

FOLLOW = """\
dc temp 27 {end:g} {step:g}
let points = length(v(vref))
echo "{name}_points = $&points"
let index = 0
while index < {count}
  let value = v(vref)[index]
  echo "{name} = $&value"
  let index = index + 1
end
"""

SENSE = """\
let last = length(v(vref)) - 1
let drain = v.xdut.xstart.vms1#branch[last]
let diode = v.xdut.vdiode#branch[last]
let gate = v(xdut.xstart.su)[last]
echo "ms1_a = $&drain"
echo "diode_a = $&diode"
echo "su_v = $&gate"
"""


class RampError(model.ModelError):
    pass


# ---------------------------------------------------------------------------
# Netlist copies
# ---------------------------------------------------------------------------

def subcircuit_body(text, name):
    try:
        return spice.span(text, name)
    except spice.NetlistError as error:
        raise RampError(str(error)) from None


def with_offset(text, offset, inputs):
    """The netlist with a source in series with every MN3 gate, so that the amplifier sees VB plus the offset."""
    body = subcircuit_body(text, "solref_amp")
    changed, count = spice.moved_gates(body[0], "mn3_", "VB", "VB_OFFSET")
    if count != inputs:
        raise RampError(f"found {count} MN3 gates on VB in solref_amp, expected {inputs}")
    changed = spice.after_header(changed, f"voffset VB_OFFSET VB {offset:.6g}\n")
    return text[:body.start()] + changed + text[body.end():]


def sensed(text):
    """The netlist with 0 V sources into MS1's drain (vms1, in solref_start) and into M1 (vdiode, in solref_vref)."""
    body = subcircuit_body(text, "solref_start")
    changed, drains = re.subn(r"(?im)^(xms1_\d+\n\+\s*)VFB(\s)", r"\1MS1_DRAIN\2", body[0])
    if drains != 1:
        raise RampError(f"found {drains} MS1 drains on VFB in solref_start, expected 1")
    changed = spice.after_header(changed, "vms1 VFB MS1_DRAIN 0\n")
    text = text[:body.start()] + changed + text[body.end():]

    body = subcircuit_body(text, "solref_vref")
    changed, pairs = re.subn(r"(?im)^(xpair\n\+\s*)VA(\s)", r"\1PAIR_VA\2", body[0])
    if pairs != 1:
        raise RampError(f"found {pairs} diode pairs on VA in solref_vref, expected 1")
    changed = spice.after_header(changed, "vdiode VA PAIR_VA 0\n")
    return text[:body.start()] + changed + text[body.end():]


def without(text, stacks, devices):
    """The netlist with the named stacks (ms1, msb) taken out of solref_start, each of the given number of devices."""
    body = subcircuit_body(text, "solref_start")
    changed = body[0]
    for stack in stacks:
        changed, count = re.subn(rf"(?im)^x{stack}_\d+\n(?:\+[^\n]*\n)+", "", changed)
        if count != devices:
            raise RampError(f"found {count} {stack.upper()} devices in solref_start, expected {devices}")
    return text[:body.start()] + changed + text[body.end():]


# ---------------------------------------------------------------------------
# Offset and codes
# ---------------------------------------------------------------------------

def offset_sigma(mismatch, sizing):
    """One sigma of offset at the amplifier input from every source, and the MN3 and MN4 share."""
    inputs = solve.input_offset(mismatch, sizing)
    return math.sqrt(inputs ** 2 + MIRROR_OFFSET_V ** 2 + PAIR_OFFSET_V ** 2), inputs


def find_die(dies, name):
    for die in dies:
        if die.name == name:
            return die
    raise RampError(f"no die {name!r}; the dies are {', '.join(die.name for die in dies)}")


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case:
    die: trim.Die
    celsius: float
    sigmas: float
    offset_v: float
    codes: tuple
    point: model.Point

    @property
    def name(self):
        return f"{self.die.name}_{self.celsius:g}C_{self.sigmas:+g}sigma"

    @property
    def where(self):
        return f"{self.die.name} {self.celsius:g} C offset {self.sigmas:+g} sigma"


def scales(die):
    return trim.CROSSING_SCALES[die.crossing] if die.crossing else None


def predicted(die, codes, devices, resistors, sizing):
    """The equation's point at 27 C for the die at its codes, for the nodesets."""
    coded = dataclasses.replace(sizing, r2_code=codes[0], r4_code=codes[1])
    return model.operating_point(model.Diodes(devices, die.process, sizing), resistors, coded, die.res, model.NOMINAL_C,
                                 scales=scales(die))


def write_netlists(dies, netlist_text, sigma, multiples, inputs, work):
    """One netlist for each resistor variant and offset, by (crossing, multiple)."""
    folder = Path(work) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for crossing in sorted({die.crossing for die in dies}):
        base = trim.scaled(netlist_text, trim.CROSSING_SCALES[crossing]) if crossing else netlist_text
        for multiple in multiples:
            path = folder / f"{crossing or 'kit'}_{multiple:+g}sigma.spice"
            path.write_text(with_offset(base, multiple * sigma, inputs))
            paths[crossing, multiple] = path.resolve()
    return paths


def folder_name(option):
    return option.replace("=", "_").replace(" ", "_")


def shown(option):
    return option.replace(" ", ",")


def header(die, netlist, models, codes):
    return HEADER.format(models=models, process=die.process, res=die.res, netlist=netlist, vdd=die.vdd,
                         instance=ngspice.instance(*codes))


def decks(case, netlist, models, work, options):
    top = header(case.die, netlist, models, case.codes)
    ramp = RAMP.format(die=case.die.name, celsius=case.celsius, sigmas=case.sigmas, header=top, options=options,
                       start=START_V, vdd=case.die.vdd, step=STEP_V)
    sweep = "" if case.celsius == model.NOMINAL_C else SWEEP.format(celsius=case.celsius, step=1 if case.celsius > model.NOMINAL_C else -1)
    on = ON.format(die=case.die.name, celsius=case.celsius, sigmas=case.sigmas, header=top, options=options,
                   vref=case.point.vref, vgs1=case.point.vgs1, vgs2=case.point.vgs2, sweep=sweep)
    folder = Path(work) / "cases" / case.name / folder_name(options)
    return [(ramp, folder / "ramp"), (on, folder / "on")]


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def judge(ramp_vref, on_vref, tolerance=TOLERANCE, least=ON_LEAST_V):
    """Whether the ramp reached the on state, and whether that state is high enough."""
    if on_vref <= 0:
        raise RampError(f"on-state VREF {on_vref:g} V is not positive")
    return abs(ramp_vref - on_vref) <= tolerance * on_vref, on_vref > least


def state(row, released=RELEASED_V):
    """hung short of the on state, held by a start-up still on, on but low, or started."""
    if not row["reached"]:
        return "hung"
    if row["su"] >= released:
        return "held"
    return "started" if row["high"] else "below 0.4 V"


def single(values, key, where):
    found = values.get(key, [])
    if len(found) != 1:
        raise RampError(f"{where}: ngspice printed {len(found)} values of {key}, not one")
    return found[0]


def unsolved(case, error):
    """The row of a case that failed with every option, which the report lists as a fault."""
    return {"die": case.die.name, "celsius": float(case.celsius), "sigmas": float(case.sigmas), "offset_v": case.offset_v,
            "r2_code": case.codes[0], "r4_code": case.codes[1], "ramp_vref": None, "su": None, "on_vref": None,
            "state": "unsolved", "option": "-", "error": str(error)}


def unsolved_faults(rows):
    return [f"{row['die']} {row['celsius']:g} C offset {row['sigmas']:+g} sigma: no solution with any option"
            + (f" ({row['error'].splitlines()[-1].rsplit(': ', 1)[-1]})" if row.get("error") else "")
            for row in rows if row["state"] == "unsolved"]


def read_row(case, ramp, on, option):
    where = case.where
    ramp_vref = single(ramp, "ramp_vref", where)
    if abs(single(ramp, "ramp_vdd", where) - case.die.vdd) > STEP_V / 2:
        raise RampError(f"{where}: the supply sweep stopped short of {case.die.vdd:g} V")
    on_values = on.get("on_vref", [])
    if len(on_values) != (1 if case.celsius == model.NOMINAL_C else 2):
        raise RampError(f"{where}: ngspice printed {len(on_values)} on-state values")
    reached, high = judge(ramp_vref, on_values[-1])
    row = {"die": case.die.name, "celsius": float(case.celsius), "sigmas": float(case.sigmas), "offset_v": case.offset_v,
           "r2_code": case.codes[0], "r4_code": case.codes[1], "ramp_vref": ramp_vref, "su": single(ramp, "ramp_su", where),
           "on_vref": on_values[-1], "reached": reached, "high": high, "option": shown(option)}
    row["state"] = state(row)
    return row


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_pass(jobs, workers, kit, finished):
    """Each job's decks in turn in a pool, finished(index, values or error) called as each job ends."""
    def attempt(job):
        results = []
        for deck, folder in job:
            try:
                results.append(ngspice.run(deck, folder, kit))
            except ngspice.SimulationError as error:
                return error
        return results

    if not jobs:
        return

    # a missing ngspice must stop the study, or every case would fail with every option and pass as unsolved
    ngspice.program()
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(attempt, job): index for index, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            finished(futures[future], future.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def study(dies, codes, devices, resistors, sizing, netlist_text, work, sigma, kit="ihp-sg13g2", multiples=SIGMAS,
          temperatures=TEMPERATURES, workers=None, options=OPTIONS, progress=None):
    """One row for each die, temperature and offset in sigma, in that order."""
    work = Path(work)
    models = ngspice.kit_root(kit) / ngspice.MODELS
    inputs = sizing.input_parallel * sizing.input_series
    netlists = write_netlists(dies, netlist_text, sigma, multiples, inputs, work)
    cases = []
    for die in dies:
        point = predicted(die, codes[die.name], devices, resistors, sizing)
        cases += [Case(die, float(celsius), float(multiple), multiple * sigma, codes[die.name], point)
                  for celsius in temperatures for multiple in multiples]

    # every case with the first option, then the failed ones with the next
    found, failures = {}, {}
    for option in options:
        waiting = [index for index in range(len(cases)) if index not in found]
        if not waiting:
            break

        def finished(position, result, waiting=waiting, option=option):
            index = waiting[position]
            case = cases[index]
            if isinstance(result, Exception):
                failures[index] = result
                line = f"failed with {option}"
            else:
                found[index] = read_row(case, *result, option)
                line = f"{found[index]['state']} with {option}"
            if progress:
                progress(f"  {len(found):>3} of {len(cases)} cases  {case.where}: {line}")

        jobs = [decks(cases[index], netlists[cases[index].die.crossing, cases[index].sigmas], models, work, option)
                for index in waiting]
        run_pass(jobs, workers, kit, finished)
    for index in set(range(len(cases))) - set(found):
        found[index] = unsolved(cases[index], failures[index])
    return [found[index] for index in range(len(cases))]


# ---------------------------------------------------------------------------
# MS1 leakage
# ---------------------------------------------------------------------------

def follow(name, end):
    step = FOLLOW_STEP_C if end > model.NOMINAL_C else -FOLLOW_STEP_C
    count = int(round(abs(end - model.NOMINAL_C) / FOLLOW_STEP_C)) + 1
    return FOLLOW.format(name=name, end=end, step=step, count=count), count


def ms1_decks(die, codes, point, netlists, models, work, option):
    hot, hot_count = follow("hot", HOT_C)
    cold, cold_count = follow("cold", COLD_C)
    found = []
    for variant in VARIANTS:
        sense = SENSE if variant == "with" else ""
        top = header(die, netlists[variant], models, codes)
        deck = (f"* solref_vref on state at {die.name}, {variant}\n{top}"
                f".nodeset v(vref)={point.vref:.4f} v(xdut.va)={point.vgs1:.4f} v(xdut.vb)={point.vgs1:.4f} v(xdut.vc)={point.vgs2:.4f}\n"
                f".control\nset num_threads=1\noption {option}\noption temp = 27\nop\n{hot}{sense}{cold}.endc\n.end\n")
        found.append((deck, Path(work) / "ms1" / variant / folder_name(option)))
    return found, hot_count, cold_count


def read_follow(values, name, count, where):
    points = values.get(f"{name}_points", [])
    found = values.get(name, [])
    if points != [count] or len(found) != count:
        raise RampError(f"{where}: the sweep to {HOT_C if name == 'hot' else COLD_C:g} C gave {len(found)} of {count} points")
    return found


def ms1_study(die, codes, devices, resistors, sizing, netlist_text, work, kit="ihp-sg13g2", options=MS1_OPTIONS, workers=None,
              progress=None):
    """MS1's drain current and the diode current at 125 C, and VREF from -40 to 125 C on each variant."""
    work = Path(work)
    models = ngspice.kit_root(kit) / ngspice.MODELS
    folder = work / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for variant, stacks in VARIANTS.items():
        netlists[variant] = (folder / f"ms1_{variant}.spice").resolve()
        netlists[variant].write_text(without(netlist_text, stacks, sizing.switch_series) if stacks else sensed(netlist_text))
    point = predicted(die, codes, devices, resistors, sizing)

    failures = []
    for option in options:
        runs, hot_count, cold_count = ms1_decks(die, codes, point, netlists, models, work, option)
        results = []
        run_pass([[run] for run in runs], workers, kit, lambda index, result: results.append((index, result)))
        results = [result for _, result in sorted(results, key=lambda pair: pair[0])]
        errors = [result for result in results if isinstance(result, Exception)]
        if progress:
            progress(f"  MS1 at {die.name}: {'failed' if errors else 'done'} with {option}")
        if errors:
            failures.append(errors[0])
            continue
        values = dict(zip(VARIANTS, (result[0] for result in results)))
        where = f"MS1 at {die.name}"
        curves = {}
        for variant in VARIANTS:
            hot = read_follow(values[variant], "hot", hot_count, f"{where}, {variant}")
            cold = read_follow(values[variant], "cold", cold_count, f"{where}, {variant}")
            curves[variant] = list(reversed(cold[1:])) + hot
        sense = values["with"]
        temperatures = [COLD_C + index * FOLLOW_STEP_C for index in range(len(curves["with"]))]
        return {"die": die.name, "process": die.process, "res": die.res, "vdd": die.vdd, "codes": tuple(codes),
                "ms1_a": single(sense, "ms1_a", where), "diode_a": single(sense, "diode_a", where),
                "su_v": single(sense, "su_v", where), "temperatures": temperatures, "option": option, **curves}
    raise RampError(f"MS1 at {die.name} failed with every option; the first: {failures[0]}")


def leakage_fault(ms1_a, diode_a, share=LEAKAGE_SHARE):
    """The fault text when MS1 drains more than the share of the diode current, else an empty string."""
    if diode_a <= 0:
        raise RampError(f"the diode current {diode_a:g} A at {HOT_C:g} C is not positive")
    if ms1_a > share * diode_a:
        return (f"MS1 drains {ms1_a * 1e9:.3f} nA at {HOT_C:g} C, {ms1_a / diode_a * 100:.2f}% of the diode current "
                f"({diode_a * 1e9:.2f} nA), over {share * 100:g}%")
    return ""


def worst_difference(temperatures, with_ms1, without_ms1):
    """The temperature and value of the largest VREF difference, with MS1 less without, the colder where two are equal."""
    if not temperatures or not len(temperatures) == len(with_ms1) == len(without_ms1):
        raise RampError(f"{len(temperatures)} temperatures for {len(with_ms1)} and {len(without_ms1)} VREF values")
    differences = [first - second for first, second in zip(with_ms1, without_ms1)]
    index = max(range(len(differences)), key=lambda position: (abs(differences[position]), -temperatures[position]))
    return temperatures[index], differences[index]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

TITLE = "solref ramp report"
SIGMA_LINE = re.compile(r"(?m)^One sigma of input offset is (\d+\.\d{3}) mV")
DIGEST_LINE = re.compile(r"(?m)^The netlist's SHA-256 is ([0-9a-f]{64})\.$")
COLUMNS = (f"  {'die':<20} {'T':>5} {'offset':>7} {'offset':>8} {'R2':>3} {'R4':>3} {'ramp':>8} {'SU':>7} {'on':>8}  "
           f"{'state':<12} option")
UNITS = f"  {'':<20} {'C':>5} {'sigma':>7} {'mV':>8} {'':>3} {'':>3} {'V':>8} {'V':>7} {'V':>8}"
ROW = re.compile(r"  (\S+) +(-?\d+) +([-+]\d+\.\d) +([-+]\d+\.\d{3}) +(\d+) +(\d+) +(-?\d+\.\d{4}|-) +(-?\d+\.\d{3}|-) +(-?\d+\.\d{4}|-)"
                 rf"  ({'|'.join(map(re.escape, STATES))}) +(\S+)")


def row_line(row):
    def value(name, digits, width):
        return f"{'-':>{width}}" if row[name] is None else f"{row[name]:>{width}.{digits}f}"

    return (f"  {row['die']:<20} {row['celsius']:>5.0f} {row['sigmas']:>+7.1f} {row['offset_v'] * 1e3:>+8.3f} "
            f"{row['r2_code']:>3} {row['r4_code']:>3} {value('ramp_vref', 4, 8)} {value('su', 3, 7)} {value('on_vref', 4, 8)}  "
            f"{row['state']:<12} {row['option']}")


def key(row):
    return row["die"], round(float(row["celsius"])), round(float(row["sigmas"]), 1)


def read_report(path):
    """One sigma of offset in V, the netlist's digest and the case rows of a written report; anything unparsed is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RampError(f"{path}: can't be read ({error.strerror}); --corner merges into a whole report, "
                        f"so run the study without it first") from None
    except UnicodeDecodeError:
        raise RampError(f"{path}: can't be read (not UTF-8 text)") from None
    lines = text.splitlines()
    if not lines or lines[0] != TITLE:
        raise RampError(f"{path}: not a ramp report (the first line is not {TITLE!r})")
    sigma = SIGMA_LINE.search(text)
    if not sigma:
        raise RampError(f"{path}: no line giving one sigma of input offset")
    digest = DIGEST_LINE.search(text)
    if not digest:
        raise RampError(f"{path}: no line giving the netlist's SHA-256")
    try:
        start = lines.index(COLUMNS.rstrip()) + 1
    except ValueError:
        raise RampError(f"{path}: no table of cases") from None
    if start >= len(lines) or lines[start] != UNITS.rstrip():
        raise RampError(f"{path}: line {start + 1}: the units line of the table is missing")
    rows = []
    for number in range(start + 1, len(lines)):
        line = lines[number]
        if not line.strip():
            break
        match = ROW.fullmatch(line)
        if not match:
            raise RampError(f"{path}: line {number + 1} is garbled: {line.strip()!r}")
        die, celsius, sigmas, millivolts, r2, r4, ramp_vref, su, on_vref, found, option = match.groups()
        numbers = [None if text == "-" else float(text) for text in (ramp_vref, su, on_vref)]
        blank = [number is None for number in numbers] + [option == "-"]
        if blank != [found == "unsolved"] * 4:
            raise RampError(f"{path}: line {number + 1} is garbled: {line.strip()!r}")
        rows.append({"die": die, "celsius": float(celsius), "sigmas": float(sigmas), "offset_v": float(millivolts) * 1e-3,
                     "r2_code": int(r2), "r4_code": int(r4), "ramp_vref": numbers[0], "su": numbers[1],
                     "on_vref": numbers[2], "state": found, "option": option})
    else:
        raise RampError(f"{path}: the table of cases does not end")
    if not rows:
        raise RampError(f"{path}: the table of cases is empty")
    keys = [key(row) for row in rows]
    if len(set(keys)) != len(keys):
        raise RampError(f"{path}: a case appears twice")
    return float(sigma[1]) * 1e-3, digest[1], rows


def merge(kept, fresh):
    """kept with each case of fresh in place of its old row, new cases at the end in their own order."""
    replacing = {key(row): row for row in fresh}
    merged = [replacing.pop(key(row), row) for row in kept]
    return merged + [row for row in fresh if key(row) in replacing]


def same_sigma(kept_v, sigma_v):
    return f"{kept_v * 1e3:.3f}" == f"{sigma_v * 1e3:.3f}"


def report_text(rows, sigma, inputs, ms1, faults, netlist):
    """The report; netlist is the netlist's name and its SHA-256."""
    states = [row["state"] for row in rows]
    crossings = " and ".join(f"tt_{name} (rhigh {scale['rhigh'] - 1:+.1%}, rppd {scale['rppd'] - 1:+.1%})"
                             for name, scale in trim.CROSSING_SCALES.items())
    lines = [
        TITLE,
        f"Written by python -m solref ramp from ngspice runs of {netlist[0]}.",
        f"The netlist's SHA-256 is {netlist[1]}.",
        "",
        "1. Cases",
        "",
        "Each case sweeps the supply up from 20 mV to the die's supply in 10 mV steps, the limit of a slow",
        "ramp, and compares VREF at the end with the on state, found at 27 C from the predicted point and",
        "followed in temperature. Every die runs at the R2 and R4 codes that design/trim.json lists for it.",
        "The dies are the signoff corners and two resistor-type crossings at the tt MOS section and 1.2 V:",
        f"{crossings}.",
        "The offset is a source in series with every MN3 gate, so that a positive offset raises VFB.",
        f"One sigma of input offset is {sigma * 1e3:.3f} mV, the root sum of squares of {inputs * 1e3:.3f} mV from MN3 and MN4",
        f"(Pelgrom, from the kit's mismatch library), {MIRROR_OFFSET_V * 1e3:.2f} mV from the MP1 and MP2 mirror pair and",
        f"{PAIR_OFFSET_V * 1e3:.2f} mV from M1 and M2 (solref design review findings, section 5, finding F3).",
        "",
        f"A case has started when VREF lies within {TOLERANCE:.0%} of the on state, the on state lies above {ON_LEAST_V:g} V and",
        f"MS1's gate (SU) has fallen below {RELEASED_V * 1e3:g} mV. It is held when SU is still at {RELEASED_V * 1e3:g} mV or more, so that",
        f"the start-up and not the core sets the state, and hung when VREF lies further than {TOLERANCE:.0%} from the on state.",
        "The option is the first of the following with which both runs of the case converged:",
        "  " + ", ".join(map(shown, OPTIONS)) + ".",
        "A case that converged with none is unsolved and listed as a fault.",
        "The table gives every case.",
        "",
        COLUMNS.rstrip(),
        UNITS.rstrip(),
    ]
    lines += [row_line(row) for row in rows]

    lines += ["", "2. Outcome", "",
              f"Of the {len(rows)} cases, {states.count('started')} started, {states.count('hung')} hung, "
              f"{states.count('held')} were held and {states.count('below 0.4 V')} sat below {ON_LEAST_V:g} V."]
    if "unsolved" in states:
        lines.append(f"{states.count('unsolved')} found no solution with any option and are listed as faults.")
    others = [row for row in rows if row["state"] != "started"]
    if others:
        lines += ["The cases that did not start are listed below.", "", COLUMNS.rstrip(), UNITS.rstrip()]
        lines += [row_line(row) for row in others]

    hot = ms1["temperatures"].index(HOT_C)
    worst = {variant: worst_difference(ms1["temperatures"], ms1["with"], ms1[variant]) for variant in ("without", "neither")}
    lines += [
        "", "3. MS1 leakage", "",
        f"At {ms1['die']} ({ms1['process']}, {ms1['res']}, {ms1['vdd']:g} V) and codes R2 {ms1['codes'][0]}, R4 {ms1['codes'][1]}, with no offset, the on",
        f"state was followed from 27 C to {HOT_C:g} C and to {COLD_C:g} C in {FOLLOW_STEP_C:g} C steps, once on the netlist and once",
        "on each of two copies, one with MS1's devices removed and one with MS1 and its balancing stack MSB",
        "removed. MS1's drain current and the diode current (M1) were read through 0 V sources in the first",
        f"run, with option {ms1['option']} in all three. A difference is VREF with MS1 less VREF on the copy.",
        "The table gives the figures.",
        "",
        f"  {'quantity':<56} {'value':>12}",
        f"  {'MS1 drain current at ' + f'{HOT_C:g} C':<56} {ms1['ms1_a'] * 1e9:>9.3f} nA",
        f"  {'diode current at ' + f'{HOT_C:g} C':<56} {ms1['diode_a'] * 1e9:>9.2f} nA",
        f"  {'limit, ' + f'{LEAKAGE_SHARE:.1%}' + ' of the diode current':<56} {LEAKAGE_SHARE * ms1['diode_a'] * 1e9:>9.3f} nA",
        f"  {'MS1 drain current as a share':<56} {ms1['ms1_a'] / ms1['diode_a'] * 100:>10.2f} %",
        f"  {'SU at ' + f'{HOT_C:g} C':<56} {ms1['su_v'] * 1e3:>9.3f} mV",
        f"  {'VREF at ' + f'{HOT_C:g} C' + ' with MS1':<56} {ms1['with'][hot]:>10.5f} V",
    ]
    for variant, removed in (("without", "MS1"), ("neither", "MS1 and MSB")):
        celsius, difference = worst[variant]
        lines += [
            f"  {'VREF at ' + f'{HOT_C:g} C' + ' without ' + removed:<56} {ms1[variant][hot]:>10.5f} V",
            f"  {'difference at ' + f'{HOT_C:g} C' + ', without ' + removed:<56} {(ms1['with'][hot] - ms1[variant][hot]) * 1e3:>+9.3f} mV",
            f"  {'largest difference, ' + f'{COLD_C:g} to {HOT_C:g} C' + ', without ' + removed:<56} {difference * 1e3:>+9.3f} mV at {celsius:g} C",
        ]

    lines += ["", "4. Faults", ""]
    lines += [f"  {fault}" for fault in faults] or ["  none"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(limits, netlist, devices_path, sizing_path, trim_path, kit, work, report, names=(), jobs=None, progress=None):
    """The study, merged into the report at report when names are given, and the MS1 runs.

    Returns the report's text and its faults. A report to merge into is
    read before any run, so that a garbled one stops the command at once.
    """
    dies = trim.dies(model.read_corners(limits), ())
    chosen = [find_die(dies, name) for name in dict.fromkeys(names)] or dies
    kept = read_report(report) if names else None
    netlist = Path(netlist)
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise RampError(f"{netlist}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RampError(f"{netlist}: can't be read (not UTF-8 text)") from None
    digest = hashlib.sha256(netlist_text.encode()).hexdigest()
    if kept and kept[1] != digest:
        raise RampError(f"{report}: written from a netlist of SHA-256 {kept[1][:12]}..., but {netlist} is now "
                        f"{digest[:12]}...; run the study without --corner")
    label = netlist.resolve().relative_to(sizes.ROOT) if netlist.resolve().is_relative_to(sizes.ROOT) else netlist

    sizing = sizes.load(sizing_path)
    devices = characterise.load(devices_path, kit)
    resistors = model.read_resistors(kit)
    sigma, inputs = offset_sigma(model.read_mismatch("nmos", kit), sizing)
    if kept and not same_sigma(kept[0], sigma):
        raise RampError(f"{report}: written with one sigma of {kept[0] * 1e3:.3f} mV, but the sizes give {sigma * 1e3:.3f} mV; "
                        f"run the study without --corner")
    leaking = find_die(dies, LEAKAGE_DIE)
    codes = trim.die_codes(trim.load(trim_path), [die.name for die in dict.fromkeys(chosen + [leaking])], str(trim_path))

    rows = study(chosen, codes, devices, resistors, sizing, netlist_text, Path(work), sigma, kit, workers=jobs, progress=progress)
    ms1 = ms1_study(leaking, codes[leaking.name], devices, resistors, sizing, netlist_text, Path(work), kit, workers=jobs,
                    progress=progress)
    if kept:
        rows = merge(kept[2], rows)
    fault = leakage_fault(ms1["ms1_a"], ms1["diode_a"])
    faults = unsolved_faults(rows) + ([fault] if fault else [])
    return report_text(rows, sigma, inputs, ms1, faults, (label, digest)), faults
