# ---------------------------------------------------------------------------
# trim.py : 27 C trim procedure from ngspice runs
# ---------------------------------------------------------------------------
# A tester sees VREF and the bias tap current at 27 C. The R2 rule reads
# VREF at two R2 codes with R4 held at its nominal code, and the bias tap
# current, and picks the R2 code. R4 is then searched for the code whose VREF
# at 27 C is closest to the target.
#
# VREF is R4 times the sum of VGS1/R2 and the PTAT current, so at one
# temperature it is a + b·g, where g is R2 at the first probe code over R2 at
# the code taken. Two probe codes give a and b, and with them VREF at every
# code. The rule sets the code whose R2 share b·g/(a + b·g) is nearest a
# target share, fitted as a line in the log of the bias current and the log
# of VREF over the bias current.

import dataclasses
import hashlib
import json
import math
import re
from pathlib import Path

import numpy

from . import model, ngspice, sizing as sizes
from .solve import CROSSING_SCALES

CODES          = 16
R2_PROBES      = (4, 12)
PROBE_R4       = 8
TARGET_V       = 0.5
LOW_C, HIGH_C  = -40.0, 125.0
STEP_C         = 5.0
TYPICAL_STEP   = 0.0139
LARGEST_STEP   = 0.03
OWN_SEEDS      = tuple(range(1001, 1041))
SIGNOFF_SEEDS  = tuple(range(1, 41))
CURRENT_A      = 1e-7
OHMS           = 1e6
SIGMA_REACH    = 3.0
ON_LEAST_V     = 0.3

CROSSING_SIGMA = 3.0
SPREAD_BUDGET  = 0.004
BAND_SIGMAS    = 2.5


class TrimError(model.ModelError):
    pass


# ---------------------------------------------------------------------------
# Dies and their decks
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Die:
    name: str
    process: str
    res: str
    vdd: float
    seed: int = 0
    crossing: str = ""


def dies(corners, seeds):
    """The signoff corners at 27 C, the crossings at tt and 1.2 V, and mismatch samples at tt."""
    found = [Die(corner.name, corner.process, corner.res, corner.vdd) for corner in corners]
    found += [Die(f"tt_{name}", "tt", "typ", 1.2, crossing=name) for name in CROSSING_SCALES]
    found += [Die(f"tt_seed_{seed}", "tt", "typ", 1.2, seed=seed) for seed in seeds]
    return found


def scaled(text, scales):
    """The netlist with every segment of a type scaled, through its device multiplier."""
    changed = text
    for kind, scale in scales.items():
        changed, count = re.subn(rf"(?m)^(x\w+\n\+[^\n]*\n\+ {kind}\n\+[^\n]*?)\bm=1\b", rf"\g<1>m={1 / scale:.9g}", changed)
        if count == 0:
            raise TrimError(f"the netlist holds no {kind} segment to scale")
    return changed


def set_code(name, variable, vdd):
    lines = []
    for bit in range(4):
        lines.append(f"let bit = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})")
        lines.append(f"let level = bit * {vdd:g}")
        lines.append(f"alter v{name}_{bit} dc = $&level")
    return "\n".join(lines)


HEADER = """\
* solref_vref {title}
.lib "{models}/cornerMOSlv.lib" mos_{process}{mismatch}
.lib "{models}/cornerMOShv.lib" mos_{process}{mismatch}
.lib "{models}/cornerRES.lib" res_{res}{resistor_mismatch}
.lib "{models}/cornerCAP.lib" cap_typ
{seed}
.include "{netlist}"
vsup vdd 0 {vdd:g}
{bits}
xdut vdd 0 vref ibias r2_0 r2_1 r2_2 r2_3 r4_0 r4_1 r4_2 r4_3 solref_vref
vtap ibias tap 0
xload tap tap 0 0 sg13_lv_nmos w=0.3u l=10u
.nodeset v(vref)=0.5
"""

DECK = """\
{header}.control
set num_threads=1
option rshunt=1e12
let r4 = {probe_r4}
{set_r4}
{probes}
option temp = 27
foreach code {codes}
let r4 = $code
{set_r4}
op
echo "ladder = $&v(vref)"
end
.endc
.end
"""

PROBE = """\
let r2 = {code}
{set_r2}
option temp = 27
op
echo "probe = $&v(vref)"
echo "bias = $&i(vtap)"
dc temp {low:g} {high:g} {step:g}
let points = length(v(vref))
echo "points = $&points"
let index = 0
while index < {count}
  let point = v(vref)[index]
  echo "sweep = $&point"
  let index = index + 1
end
"""


def header(die, netlist_path, kit, title, codes=(0, 0), resistor_mismatch=True):
    """The lines of a deck up to its control block: the die's models, the netlist placed, and its trim inputs at codes."""
    models = ngspice.kit_root(kit) / ngspice.MODELS
    mismatch = "_mismatch" if die.seed else ""
    bits = "\n".join(f"v{name}_{bit} {name}_{bit} 0 {die.vdd * (code >> bit & 1):g}"
                     for name, code in zip(("r2", "r4"), codes) for bit in range(4))
    return HEADER.format(title=title, models=models, process=die.process, res=die.res, mismatch=mismatch,
                         resistor_mismatch=mismatch if resistor_mismatch else "", seed=f".option seed={die.seed}" if die.seed else "",
                         netlist=netlist_path, vdd=die.vdd, bits=bits)


def deck(die, netlist_path, kit):
    count = int(round((HIGH_C - LOW_C) / STEP_C)) + 1
    probes = "\n".join(PROBE.format(code=code, set_r2=set_code("r2", "r2", die.vdd), low=LOW_C, high=HIGH_C, step=STEP_C, count=count)
                       for code in R2_PROBES)
    return DECK.format(header=header(die, netlist_path, kit, f"trim runs at {die.name}"), probe_r4=PROBE_R4,
                       set_r4=set_code("r4", "r4", die.vdd), probes=probes, codes=" ".join(str(code) for code in range(CODES)))


# ---------------------------------------------------------------------------
# Measurements of one die
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Measured:
    """What the runs gave for one die: VREF at 27 C and over temperature at both probe codes, the bias current and the R4 ladder."""
    name: str
    probes: tuple
    bias_a: float
    sweeps: tuple
    ladder: tuple


def temperatures():
    count = int(round((HIGH_C - LOW_C) / STEP_C)) + 1
    return numpy.linspace(LOW_C, HIGH_C, count)


def measured(name, values):
    count = len(temperatures())
    try:
        probes, bias, points, sweep, ladder = (values[key] for key in ("probe", "bias", "points", "sweep", "ladder"))
    except KeyError as missing:
        raise TrimError(f"{name}: the run printed no {missing.args[0]}") from None
    if len(probes) != len(R2_PROBES) or len(bias) != len(R2_PROBES):
        raise TrimError(f"{name}: {len(probes)} probe values for {len(R2_PROBES)} probe codes")
    if any(int(found) != count for found in points) or len(sweep) != count * len(R2_PROBES):
        raise TrimError(f"{name}: a temperature sweep lacks points ({len(sweep)} values for {count * len(R2_PROBES)})")
    if len(ladder) != CODES:
        raise TrimError(f"{name}: {len(ladder)} R4 ladder values for {CODES} codes")
    values = list(probes) + list(sweep) + list(ladder)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TrimError(f"{name}: a VREF value is not a positive number")
    if min(values) < ON_LEAST_V:
        raise TrimError(f"{name}: VREF of {min(values):.4f} V, below {ON_LEAST_V} V, is the zero-current state or an operating point that did not converge")
    # the bias current leaves the tap into the load, so vtap carries it from ibias to tap
    return Measured(name, tuple(probes), abs(bias[-1]),
                    tuple(tuple(sweep[index * count:(index + 1) * count]) for index in range(len(R2_PROBES))), tuple(ladder))


def conductance_ratios(resistors, sizing):
    """g(code): R2 at the first probe code over R2 at each code, typical and 27 C."""
    first = model.resistance(resistors, sizing, "r2", "typ", model.NOMINAL_C, code=R2_PROBES[0])
    return numpy.array([first / model.resistance(resistors, sizing, "r2", "typ", model.NOMINAL_C, code=code) for code in range(CODES)])


def split(first, second, ratios):
    """a and b of VREF = a + b·g from VREF at the two probe codes."""
    g1, g2 = ratios[R2_PROBES[0]], ratios[R2_PROBES[1]]
    b = (numpy.asarray(second) - numpy.asarray(first)) / (g2 - g1)
    return numpy.asarray(first) - b * g1, b


def box_tc_ppm(values, nominal):
    return (max(values) - min(values)) / (nominal * (HIGH_C - LOW_C)) * 1e6


def tc_by_code(die, ratios):
    """Box TC at every R2 code, R4 at its probe code, from the two probe sweeps."""
    a, b = split(die.sweeps[0], die.sweeps[1], ratios)
    a27, b27 = split(die.probes[0], die.probes[1], ratios)
    return [box_tc_ppm(a + b * ratios[code], float(a27 + b27 * ratios[code])) for code in range(CODES)]


def vref_27(die, ratios, code):
    a27, b27 = split(die.probes[0], die.probes[1], ratios)
    return float(a27 + b27 * ratios[code])


# ---------------------------------------------------------------------------
# R2 rule
# ---------------------------------------------------------------------------

def features(die):
    """What the rule reads: the log of the bias current and the log of VREF at the second probe over it."""
    return numpy.array([1.0, math.log(die.bias_a / CURRENT_A), math.log(die.probes[1] / die.bias_a / OHMS)])


def shares(die, ratios):
    a27, b27 = split(die.probes[0], die.probes[1], ratios)
    return b27 * ratios / (a27 + b27 * ratios)


def best_code(die, ratios):
    """The R2 code of least box TC, the lower code where two are equal."""
    tcs = tc_by_code(die, ratios)
    return min(range(CODES), key=lambda code: (tcs[code], code))


def fit(measured_dies, ratios):
    """Coefficients of the target share, least squares over the dies' best codes."""
    if len(measured_dies) < 3:
        raise TrimError(f"the R2 rule needs at least three dies to fit, not {len(measured_dies)}")
    rows = numpy.array([features(die) for die in measured_dies])
    targets = numpy.array([shares(die, ratios)[best_code(die, ratios)] for die in measured_dies])
    coefficients, *_ = numpy.linalg.lstsq(rows, targets, rcond=None)
    return [float(value) for value in coefficients]


def position(target, found):
    """Where the target falls on the codes' shares, as a code with a fraction, held to the first and last code."""
    if any(found[code + 1] <= found[code] for code in range(CODES - 1)):
        raise TrimError("the R2 shares do not rise with the code")
    if target <= found[0]:
        return 0.0
    if target >= found[CODES - 1]:
        return float(CODES - 1)
    code = max(code for code in range(CODES - 1) if found[code] <= target)
    return code + (target - found[code]) / (found[code + 1] - found[code])


def target_share(coefficients, die):
    """The rule's target R2 share for the die's pin readings."""
    return float(numpy.dot(coefficients, features(die)))


def rule_code(coefficients, die, ratios, drawn=None, band=None):
    """The code whose R2 share is nearest the fitted target, the lower code where two are equal.

    With a band (centre, width), a target whose position lies within width
    of centre gives the drawn code. At the pins an amplifier offset looks like
    a process shift (review finding E4), and the band holds the scatter that
    the offset alone gives. Where the R4 search at the drawn code ends on the
    ladder's last code and the nearest code lies above it, or on the first
    code and the nearest lies below, the nearest code stands, because it
    moves VREF towards the target.
    """
    target = target_share(coefficients, die)
    found = shares(die, ratios)
    nearest = min(range(CODES), key=lambda code: (abs(found[code] - target), code))
    if drawn is None or band is None:
        return nearest
    centre, width = band
    if abs(position(target, found) - centre) > width:
        return nearest
    r4 = pick_r4(ladder_at(die, ratios, drawn))
    if (r4 == CODES - 1 and nearest > drawn) or (r4 == 0 and nearest < drawn):
        return nearest
    return drawn


def fit_band(coefficients, members, ratios):
    """The band's centre and width: the mean position of the typical samples, and BAND_SIGMAS of their scatter."""
    if len(members) < 3:
        raise TrimError(f"the R2 rule's band needs three or more typical samples to fit on, not {len(members)}")
    found = [position(target_share(coefficients, die), shares(die, ratios)) for die in members]
    return float(numpy.mean(found)), BAND_SIGMAS * float(numpy.std(found, ddof=1))


# ---------------------------------------------------------------------------
# R4 search and ladder
# ---------------------------------------------------------------------------

def pick_r4(values, target=TARGET_V):
    """The code whose VREF is closest to the target, the lower code where two are equally close."""
    if len(values) != CODES:
        raise TrimError(f"the R4 search needs {CODES} values, not {len(values)}")
    return min(range(CODES), key=lambda code: (abs(values[code] - target), code))


def ladder_at(die, ratios, code):
    """VREF at 27 C at every R4 code with R2 at the code given, the measured ladder scaled from the probe code."""
    scale = vref_27(die, ratios, code) / die.ladder[PROBE_R4]
    return [value * scale for value in die.ladder]


def steps(ladder):
    """Each code's step over the code below, as a share of the lower VREF."""
    return [ladder[code + 1] / ladder[code] - 1 for code in range(CODES - 1)]


def check_ladder(ladders, typical_codes, needed):
    """Step and range checks; returns the failures as text.

    ladders: the R4 ladder of each die checked. typical_codes: the codes that
    the typical samples chose. needed: for each corner, the least and greatest
    VREF ratio (to the probe code) that it and 3 sigma of mismatch need.
    """
    faults = []
    low, high = min(typical_codes), max(typical_codes)
    for name, ladder in ladders.items():
        found = steps(ladder)
        if min(found) <= 0:
            faults.append(f"{name}: VREF does not rise with the R4 code")
        for code, step in enumerate(found):
            if step > LARGEST_STEP:
                faults.append(f"{name}: step {code} to {code + 1} is {step * 100:.2f}%, over {LARGEST_STEP * 100:g}%")
            if low <= code < high and step > TYPICAL_STEP:
                faults.append(f"{name}: step {code} to {code + 1}, used by typical samples, is {step * 100:.2f}%, over {TYPICAL_STEP * 100:g}%")
    for name, (least, greatest, ladder) in needed.items():
        ratios = [value / ladder[PROBE_R4] for value in ladder]
        # a spare code at each end: the needed span lies within codes 1 to 14
        if least < ratios[1] or greatest > ratios[CODES - 2]:
            faults.append(f"{name}: needs R4 ratios {least:.4f} to {greatest:.4f}, beyond codes 1 to 14 ({ratios[1]:.4f} to {ratios[CODES - 2]:.4f})")
    return faults


def trimmed_spread(members, codes, ratios):
    """Sample sigma over mean of VREF at the coldest and hottest points after an ideal 27 C trim, each die at its R2 code."""
    if len(members) != len(codes) or len(members) < 2:
        raise TrimError(f"the trimmed spread needs two or more dies with a code each, not {len(members)} and {len(codes)}")
    ends = []
    for die, code in zip(members, codes):
        a, b = split(die.sweeps[0], die.sweeps[1], ratios)
        trimmed = (a + b * ratios[code]) / vref_27(die, ratios, code)
        ends.append((trimmed[0], trimmed[-1]))
    table = numpy.array(ends)
    return tuple(float(value) for value in table.std(axis=0, ddof=1) / table.mean(axis=0))


def typical_step(ladder, typical_codes):
    """The largest step of the ladder between the least and greatest code that the typical samples chose."""
    low, high = min(typical_codes), max(typical_codes)
    found = steps(ladder)[low:high]
    return max(found) if found else 0.0


def spread_budget(step, residual):
    """The step's uniform sigma and the residual after an ideal 27 C trim, added as root sum."""
    return math.hypot(step / math.sqrt(12), residual)


def spread_faults(budget):
    """The ends at which the step and the residual together exceed the spread budget."""
    return [f"spread budget: {budget[end] * 100:.3f}% at the {end} end, over {SPREAD_BUDGET * 100:g}% "
            f"(step {budget['step'] * 100:.2f}%, residual {budget['residual_' + end] * 100:.3f}%)"
            for end in ("cold", "hot") if budget[end] > SPREAD_BUDGET]


def covered_sigma(crossing_v, typical_v, ladder, target=TARGET_V):
    """The joint crossing, in sigma, that codes 1 to 14 still bring to the target.

    crossing_v is VREF at 27 C of the crossing at 3 sigma and typical_v that
    of the typical die, both at the probe R4 code and their rule's R2 code.
    The log of the correction is taken as linear in sigma between them.
    """
    typical = math.log(target / typical_v)
    change = math.log(target / crossing_v) - typical
    if change == 0:
        return math.inf
    edge = ladder[CODES - 2] if change > 0 else ladder[1]
    reach = math.log(edge / ladder[PROBE_R4])
    return CROSSING_SIGMA * (reach - typical) / change


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def is_code(value):
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value < CODES


def is_finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise TrimError(f"{path}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise TrimError(f"{path}: can't be read ({error})") from None
    except json.JSONDecodeError as error:
        raise TrimError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise TrimError(f"{path}: the top level is not an object")
    for key in ("generator", "r2_probes", "probe_r4", "coefficients", "g", "drawn", "band"):
        if key not in table:
            raise TrimError(f"{path}: has no {key}")
    if not isinstance(table["generator"], str):
        raise TrimError(f"{path}: generator {table['generator']!r} is not a string")
    drawn, band = table["drawn"], table["band"]
    if not is_code(drawn):
        raise TrimError(f"{path}: drawn code {drawn!r} is not a code from 0 to {CODES - 1}")
    if not isinstance(band, list) or len(band) != 2 or not all(is_finite(value) for value in band) \
            or not 0 <= band[0] <= CODES - 1 or band[1] < 0:
        raise TrimError(f"{path}: band {band!r} is not a centre from 0 to {CODES - 1} and a width of 0 or more")
    table["band"] = tuple(float(value) for value in band)

    # rule
    coefficients = table["coefficients"]
    if not isinstance(coefficients, list) or len(coefficients) != 3 or not all(is_finite(value) for value in coefficients):
        raise TrimError(f"{path}: coefficients {coefficients!r}; the rule needs 3 coefficients, each a finite number")
    ratios = table["g"]
    if not isinstance(ratios, list) or len(ratios) != CODES:
        raise TrimError(f"{path}: g must be a list of {CODES} conductance ratios, one a code")
    for code, value in enumerate(ratios):
        if not is_finite(value) or value <= 0:
            raise TrimError(f"{path}: g[{code}] = {value!r} is not a finite positive number")

    # Each code takes R2 units out, so g must rise with the code, and the
    # rule's shares and the probe split divide by its steps.
    if any(later <= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise TrimError(f"{path}: g does not rise with the code")
    table["g"] = numpy.array(ratios, dtype=float)

    # The rule's coefficients hold only at the tool's own probe codes.
    probes, probe_r4 = table["r2_probes"], table["probe_r4"]
    if not isinstance(probes, list) or len(probes) != 2 or not all(is_code(code) for code in probes):
        raise TrimError(f"{path}: r2_probes {probes!r} is not two codes from 0 to {CODES - 1}")
    if not is_code(probe_r4):
        raise TrimError(f"{path}: probe_r4 {probe_r4!r} is not a code from 0 to {CODES - 1}")
    if tuple(probes) != R2_PROBES or probe_r4 != PROBE_R4:
        raise TrimError(f"{path}: r2_probes {probes} and probe_r4 {probe_r4} differ from the tool's probe codes "
                        f"{list(R2_PROBES)} and {PROBE_R4}; run python -m solref trim")

    if "rows" not in table:
        raise TrimError(f"{path}: has no rows")
    die_codes(table, [], str(path))
    return table


def die_codes(table, names, source="design/trim.json"):
    """The R2 and R4 codes of each die named, from the trim table's rows, one row a die."""
    found = {}
    rows = table.get("rows", [])
    if not isinstance(rows, list):
        raise TrimError(f"{source}: rows is not a list of dies")
    for row in rows:
        name = row.get("die") if isinstance(row, dict) else None
        codes = tuple(row.get(key) for key in ("r2_code", "r4_code")) if name else ()
        if not isinstance(name, str) or not name or not all(isinstance(code, int) and not isinstance(code, bool) for code in codes):
            raise TrimError(f"{source}: a row without a die name and two whole codes ({row!r})")
        if not all(0 <= code < CODES for code in codes):
            raise TrimError(f"{source}: die {name} has codes {codes}, outside 0 to {CODES - 1}")
        if name in found:
            raise TrimError(f"{source}: die {name} has two rows")
        found[name] = codes
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"{source}: no trim codes for {', '.join(missing)}; run python -m solref trim")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------------
# Whole procedure
# ---------------------------------------------------------------------------

def earlier(folder, text):
    """The values of an earlier run in folder of the same deck, or None."""
    try:
        if (folder / "deck.sp").read_text() != text:
            return None
        return ngspice.parse((folder / "ngspice.out").read_text(), str(folder / "ngspice.out"))
    except (OSError, ngspice.SimulationError):
        return None


def run_dies(found, netlist_text, work, kit, jobs=None, progress=None, reuse=False):
    """Each die's measurements, the crossings on a netlist of their own.

    With reuse, a die whose folder holds a finished run of the same deck and
    netlist is read from it and not run again.
    """
    # ngspice reads each deck from its own folder, so the decks name the netlists by absolute paths
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlists = {"": work / "solref_vref.spice"}
    netlists[""].write_text(netlist_text)
    for name, scales in CROSSING_SCALES.items():
        netlists[name] = work / f"solref_vref_{name}.spice"
        netlists[name].write_text(scaled(netlist_text, scales))
    # each deck names its netlist's digest, so that a reused run is one of the same netlist
    digests = {name: hashlib.sha256(path.read_bytes()).hexdigest() for name, path in netlists.items()}
    runs = [(deck(die, netlists[die.crossing], kit) + f"* netlist sha256 {digests[die.crossing]}\n", work / die.name) for die in found]
    kept = [earlier(folder, text + "\n" if not text.endswith("\n") else text) if reuse else None for text, folder in runs]
    if reuse and progress:
        waiting = kept.count(None)
        progress(f"  {len(runs) - waiting} of {len(runs)} dies read from earlier runs in {work}, {waiting} to run")
    fresh = ngspice.run_each([run for run, values in zip(runs, kept) if values is None], jobs, kit, progress=progress)
    fresh.reverse()
    results = [values if values is not None else fresh.pop() for values in kept]
    measurements = []
    for die, result in zip(found, results):
        if isinstance(result, ngspice.SimulationError):
            raise TrimError(f"{die.name}: {result}")
        measurements.append(measured(die.name, result))
    return measurements


def derive(corners, resistors, sizing, netlist_text, work, kit, own_seeds=OWN_SEEDS, judge_seeds=SIGNOFF_SEEDS, jobs=None, progress=None,
           reuse=False, hot=None):
    """The rule fitted on the corners, the crossings and the own seeds, judged on the signoff seeds, and the R4 ladder checked."""
    ratios = conductance_ratios(resistors, sizing)
    fitted = run_dies(dies(corners, own_seeds), netlist_text, Path(work) / "fit", kit, jobs, progress, reuse)
    judged = run_dies([Die(f"tt_sample_{seed}", "tt", "typ", 1.2, seed=seed) for seed in judge_seeds],
                      netlist_text, Path(work) / "judge", kit, jobs, progress, reuse)
    coefficients = fit(fitted, ratios)
    drawn = sizing.r2_code
    band = fit_band(coefficients, [die for die in fitted if die.name.startswith("tt_seed_")], ratios)

    rows = []
    for group, members in (("fit", fitted), ("judge", judged)):
        for die in members:
            code = rule_code(coefficients, die, ratios, drawn, band)
            best = best_code(die, ratios)
            tcs = tc_by_code(die, ratios)
            ladder = ladder_at(die, ratios, code)
            r4 = pick_r4(ladder)
            rows.append({"group": group, "die": die.name, "r2_code": code, "r2_best": best, "tc_ppm": tcs[code],
                         "tc_best_ppm": tcs[best], "r4_code": r4, "vref_v": ladder[r4], "vref_probe_v": vref_27(die, ratios, code),
                         "ladder": ladder})

    signoff = {corner.name for corner in corners}
    typical = [row for row in rows if row["die"].startswith("tt_s")]
    sigma = float(numpy.std([math.log(row["vref_probe_v"]) for row in typical]))
    needed = {}
    for row in rows:
        if row["die"] in signoff:
            ratio = TARGET_V / row["vref_probe_v"]
            needed[row["die"]] = (ratio * math.exp(-SIGMA_REACH * sigma), ratio * math.exp(SIGMA_REACH * sigma), row["ladder"])
    ladders = {row["die"]: row["ladder"] for row in rows if row["die"] in signoff or row["die"].startswith("tt_s")}
    faults = check_ladder(ladders, [row["r4_code"] for row in typical], needed)

    typical_v = next(row["vref_probe_v"] for row in rows if row["die"] == "tt")
    tt_ladder = next(row["ladder"] for row in rows if row["die"] == "tt")
    step = typical_step(tt_ladder, [row["r4_code"] for row in typical])
    residual = trimmed_spread(judged, [row["r2_code"] for row in rows if row["group"] == "judge"], ratios)
    budget = {"step": step, "residual_cold": residual[0], "residual_hot": residual[1],
              "cold": spread_budget(step, residual[0]), "hot": spread_budget(step, residual[1])}
    faults += spread_faults(budget)
    crossings = {row["die"]: covered_sigma(row["vref_probe_v"], typical_v, tt_ladder) for row in rows if row["die"].startswith("tt_r")}
    switch_rows = []
    if hot is not None:
        switch_rows, switch_faults = switch_report(switches(resistors, sizing, hot), sizing, kit, work)
        faults = switch_faults + faults
    table = {"generator": "python -m solref trim", "r2_probes": list(R2_PROBES), "probe_r4": PROBE_R4, "switches": switch_rows,
             "coefficients": coefficients, "drawn": drawn, "band": list(band), "g": [float(value) for value in ratios], "sigma_log_vref": sigma,
             "covered_sigma": crossings, "budget": budget, "rows": [{key: value for key, value in row.items() if key != "ladder"} for row in rows]}
    return table, rows, faults


def report_text(table, rows, faults):
    lines = [
        "solref trim report",
        "Written by python -m solref trim from ngspice runs of netlist/solref_vref.spice.",
        "",
        "1. R2 rule",
        "",
        f"VREF at 27 C at R2 codes {R2_PROBES[0]} and {R2_PROBES[1]} with R4 at code {PROBE_R4}, and the bias tap current at the second,",
        "give the R2 share of the branch current at every code. The rule takes the code whose share is nearest",
        f"{table['coefficients'][0]:+.5f} {table['coefficients'][1]:+.5f}·ln(I/100 nA) {table['coefficients'][2]:+.5f}·ln(VREF/I/1 MOhm),",
        f"and gives the drawn code {table['drawn']} where the target's position on the codes lies within {table['band'][1]:.3f} of {table['band'][0]:.3f}.",
        "Where the R4 search at the drawn code then ends on its last code and the nearest code lies above the drawn",
        "one, or on its first code and the nearest lies below, the nearest code stands. The target was fitted on the",
        "signoff corners, the two crossings and the tool's own 40 seeds, the band on the own seeds alone (their mean",
        f"position and {BAND_SIGMAS:g} sigma of it), and both are judged on the signoff's 40 seeds, which neither saw. The table gives each die's codes, its box TC at the rule's R2",
        "code and at the best R2 code, and VREF at 27 C after the R4 search.",
        "",
        f"{'group':<6} {'die':<22} {'R2':>3} {'best':>5} {'tc ppm/C':>9} {'best tc':>8} {'R4':>3} {'VREF V':>8}",
    ]
    for row in rows:
        lines.append(f"{row['group']:<6} {row['die']:<22} {row['r2_code']:>3} {row['r2_best']:>5} {row['tc_ppm']:>9.1f} "
                     f"{row['tc_best_ppm']:>8.1f} {row['r4_code']:>3} {row['vref_v']:>8.4f}")
    judged = [row for row in rows if row["group"] == "judge"]
    if judged:
        worst = max(judged, key=lambda row: (row["tc_ppm"], row["die"]))
        lines += ["", f"Judged samples: worst box TC {worst['tc_ppm']:.1f} ppm/C ({worst['die']}), "
                      f"{sum(row['r2_code'] == row['r2_best'] for row in judged)} of {len(judged)} at their best R2 code."]
        spread = numpy.std([row["vref_v"] for row in judged], ddof=1) / numpy.mean([row["vref_v"] for row in judged])
        lines.append(f"VREF at 27 C after the R4 search over the judged samples: sigma/mean {spread:.5f}.")
    lines += ["", "2. R4 ladder", "",
              f"Untrimmed sigma of ln VREF over the typical samples: {table['sigma_log_vref']:.5f}."]
    for name, sigma in sorted(table["covered_sigma"].items()):
        lines.append(f"Crossing {name}: the ladder covers it to {sigma:.2f} sigma (joint, {CROSSING_SIGMA:g} sigma needed).")
    budget = table.get("budget")
    if budget:
        lines += [f"The largest step between the codes that the typical samples chose is {budget['step'] * 100:.2f}%. With the",
                  "judged samples' sigma/mean after an ideal 27 C trim at their rule's R2 code, the root sum of step/sqrt(12)",
                  f"and that residual is {budget['cold'] * 100:.3f}% at -40 C (residual {budget['residual_cold'] * 100:.3f}%) and "
                  f"{budget['hot'] * 100:.3f}% at 125 C (residual {budget['residual_hot'] * 100:.3f}%),",
                  f"against a budget of {SPREAD_BUDGET * 100:g}%."]
    if table.get("switches"):
        lines += ["", "3. Switches", ""] + switch_text(table["switches"])
    lines += ["", "4. Faults", ""]
    if not faults:
        lines.append("  none")
    steps_faults = [fault for fault in faults if ": step " in fault]
    lines += [f"  {fault}" for fault in faults if ": step " not in fault]
    if steps_faults:
        dies_hit = sorted({fault.split(":")[0] for fault in steps_faults})
        lines.append(f"  {len(steps_faults)} step faults on {len(dies_hit)} dies, the first ten below.")
        lines += [f"  {fault}" for fault in steps_faults[:10]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# The procedure in the benches
# ---------------------------------------------------------------------------

BEGIN = "* begin trim procedure"
END = "* end trim procedure"
BENCHES = ("ref.sp", "startup.sp", "step.sp")

# The control lines that every bench of the trimmed reference runs at 27 C
# before it measures. The deck must hold the sources er2_0 to er4_3 that drive
# the trim inputs, the tap ammeter vtap and the node vref.
PROCEDURE = """\

option temp = 27
foreach bit 0 1 2 3
  let level = floor($rule_probe_r4 / 2^$bit) - 2 * floor($rule_probe_r4 / 2^($bit + 1))
  alter er4_$bit gain = $&level
end

* VREF at the two probe codes, and the bias tap current at the second
foreach bit 0 1 2 3
  let level = floor($rule_probe_1 / 2^$bit) - 2 * floor($rule_probe_1 / 2^($bit + 1))
  alter er2_$bit gain = $&level
end
op
set probe_1 = "$&v(vref)"
foreach bit 0 1 2 3
  let level = floor($rule_probe_2 / 2^$bit) - 2 * floor($rule_probe_2 / 2^($bit + 1))
  alter er2_$bit gain = $&level
end
op
set probe_2 = "$&v(vref)"
let current = abs(i(vtap))
set bias = "$&current"

* an operating point below 0.3 V is the zero-current state, or one that did
* not converge (design review finding V4), and voids the run
if $probe_1 < 0.3
  echo "Error: VREF at R2 code $rule_probe_1 is $probe_1 V, the zero-current state"
end
if $probe_2 < 0.3
  echo "Error: VREF at R2 code $rule_probe_2 is $probe_2 V, the zero-current state"
end

* R2 share of the branch current at every code, and the code nearest the target
compose ratio values $rule_g
let b = ($probe_2 - $probe_1) / (ratio[$rule_probe_2] - ratio[$rule_probe_1])
let a = $probe_1 - b * ratio[$rule_probe_1]
let target = $rule_c0 + $rule_c1 * ln($bias / 1e-7) + $rule_c2 * ln($probe_2 / $bias / 1e6)
let share = b * ratio / (a + b * ratio)
let distance = abs(share - target)
let r2 = 0
let code = 1
while code < 16
  if distance[code] < distance[r2]
    let r2 = code
  end
  let code = code + 1
end
set r2_nearest = "$&r2"
set r2_code = "$&r2"

* where the target falls on the codes' shares
let position = 0
if target >= share[15]
  let position = 15
end
let code = 0
while code < 15
  if target >= share[code]
    if target < share[code + 1]
      let position = code + (target - share[code]) / (share[code + 1] - share[code])
    end
  end
  let code = code + 1
end

* A position within the band gives the drawn code, and R4 is searched there.
* Where that search ends on its last code and the nearest code lies above the
* drawn one, or on its first code and the nearest lies below, the nearest
* code is set and R4 searched again. Every op makes a new plot, so whatever
* crosses one is held in set variables.
if abs(position - $rule_centre) <= $rule_width
  set r2_code = $rule_drawn
end
set again = 1
foreach pass 1 2
  if $again = 1
    foreach bit 0 1 2 3
      let level = floor($r2_code / 2^$bit) - 2 * floor($r2_code / 2^($bit + 1))
      alter er2_$bit gain = $&level
    end

* R4: the code whose VREF at 27 C is closest to 0.5 V, the lower on a tie.
* The distance is kept in whole microvolts, which a set variable holds exactly.
    set r4_code = 0
    set closest = 1000000
    foreach r4 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach bit 0 1 2 3
        let level = floor($r4 / 2^$bit) - 2 * floor($r4 / 2^($bit + 1))
        alter er4_$bit gain = $&level
      end
      op
      if v(vref) < 0.3
        echo "Error: VREF at R4 code $r4 is below 0.3 V, the zero-current state"
      end
      let away = floor(abs(v(vref) - 0.5) * 1e6 + 0.5)
      if away < $closest
        set closest = "$&away"
        set r4_code = $r4
      end
    end
    set again = 0
    set towards = 0
    if $r4_code = 15
      if $r2_nearest > $r2_code
        set towards = 1
      end
    end
    if $r4_code = 0
      if $r2_nearest < $r2_code
        set towards = 1
      end
    end
    if $pass = 1
      if $towards = 1
        set r2_code = $r2_nearest
        set again = 1
      end
    end
  end
end
foreach bit 0 1 2 3
  let level = floor($r4_code / 2^$bit) - 2 * floor($r4_code / 2^($bit + 1))
  alter er4_$bit gain = $&level
end
"""


def rule_block(table):
    """The procedure's control lines with the table's rule, between the markers."""
    lines = [BEGIN, "* written by python -m solref trim from design/trim.json",
             f"set rule_probe_1 = {table['r2_probes'][0]}", f"set rule_probe_2 = {table['r2_probes'][1]}",
             f"set rule_probe_r4 = {table['probe_r4']}", f"set rule_drawn = {table['drawn']}",
             f"set rule_centre = {table['band'][0]:.9g}", f"set rule_width = {table['band'][1]:.9g}"]
    lines += [f"set rule_c{index} = {value:.9g}" for index, value in enumerate(table["coefficients"])]
    lines.append("set rule_g = \"" + " ".join(f"{value:.9g}" for value in table["g"]) + "\"")
    lines.append(PROCEDURE.rstrip("\n"))
    lines.append(END)
    return "\n".join(lines)


def block_span(bench_text, source="the bench"):
    """Where the bench's procedure block starts and where its end marker starts."""
    start, stop = bench_text.find(BEGIN), bench_text.find(END)
    if start < 0 or stop < start:
        raise TrimError(f"{source} has no '{BEGIN}' ... '{END}' block")
    return start, stop


def with_rule(bench_text, table, source="the bench"):
    """The bench with its procedure block replaced by the table's."""
    start, stop = block_span(bench_text, source)
    return bench_text[:start] + rule_block(table) + bench_text[stop + len(END):]


# ---------------------------------------------------------------------------
# The bench's codes against the tool's
# ---------------------------------------------------------------------------

CODE_LINE = re.compile(r"^(r2_code|r4_code) = (\d+)\s*$", re.M)
SEED_LINE = re.compile(r"^\.option seed=(\d+)", re.M)


def bench_codes(folder):
    """The codes that each run of the ref bench chose, by die name, from its deck and log."""
    found = {}
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise TrimError(f"{folder}: holds no ref bench runs")
    for run in runs:
        try:
            deck, log = (run / "run.sp").read_text(), (run / "run.log").read_text()
        except OSError as error:
            raise TrimError(f"{run}: can't be read ({error.strerror})") from None
        except UnicodeDecodeError:
            raise TrimError(f"{run}: can't be read (not UTF-8 text)") from None
        # a sample's folder is named after its seed, which its deck must hold
        sample = re.fullmatch(r"\w+_sample_(\d+)", run.name)
        seed = SEED_LINE.search(deck)
        if sample and (not seed or seed[1] != sample[1]):
            raise TrimError(f"{run}: the deck's seed is not the sample's number")
        codes = dict((name, int(value)) for name, value in CODE_LINE.findall(log))
        if set(codes) != {"r2_code", "r4_code"}:
            raise TrimError(f"{run}: the log prints no r2_code and r4_code")
        found[run.name] = (codes["r2_code"], codes["r4_code"])
    return found


def compare_text(table, found):
    """Each die that both hold, with both pairs of codes, and the count that agree."""
    tool = {row["die"]: (row["r2_code"], row["r4_code"]) for row in table["rows"]}
    shared = sorted(set(tool) & set(found))
    if not shared:
        raise TrimError("the bench's runs and design/trim.json share no die")
    lines = ["solref trim codes, ref bench against python -m solref trim", "",
             "Each die that both ran, with the R2 and R4 codes that the bench's procedure chose and those of the tool.", "",
             f"{'die':<22} {'bench R2':>8} {'tool R2':>8} {'bench R4':>8} {'tool R4':>8}"]
    same = 0
    for name in shared:
        (bench_r2, bench_r4), (tool_r2, tool_r4) = found[name], tool[name]
        same += (bench_r2, bench_r4) == (tool_r2, tool_r4)
        mark = "" if (bench_r2, bench_r4) == (tool_r2, tool_r4) else "  differs"
        lines.append(f"{name:<22} {bench_r2:>8} {tool_r2:>8} {bench_r4:>8} {tool_r4:>8}{mark}")
    lines += ["", f"{same} of {len(shared)} dies have the same codes."]
    missing = sorted(set(found) - set(tool))
    if missing:
        lines.append("Bench runs that the tool did not run: " + ", ".join(missing) + ".")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Switch on-resistance and leakage
# ---------------------------------------------------------------------------
# One thick-oxide device of the switch's size is run three times for each
# switch. On at ss, at -40 and at 125 C, the weaker taken, its gate at 0.95 V and its source at the most that the
# switch's place in the string gives it, against 1% of its segment at bcs
# and 125 C, where rhigh is least. Off at ff, 125 C, its gate at VSS and the
# segment's largest drop across it, against 1% of the branch current at ff,
# bcs, 125 C and 1.32 V. A switch of n devices has 1/n of the one's on-resistance and n
# times its leakage.

SWITCH_GATE_V  = 0.95
HOT_VDD        = 1.32
VA_TOP_V       = 0.4
R4_TOP_V       = TARGET_V * 1.05
ON_DROP_V      = 1e-3
SHARE          = 0.01

SWITCH_DECK = """\
* trim switch on-resistance and leakage, one device
.lib "{models}/cornerMOShv.lib" mos_{process}
{devices}
.control
set num_threads=1
option temp = {celsius:g}
op
{prints}
.endc
.end
"""


@dataclasses.dataclass(frozen=True)
class Switch:
    name: str
    devices: int
    segment_ohm: float
    source_v: float
    drop_v: float
    branch_a: float


def switches(resistors, sizing, hot):
    """Each trim switch with its segment at bcs and 125 C, its worst source, its segment's drop at hot and the branch current.

    hot is the operating point at ff, bcs, 125 C and 1.32 V at the nominal
    codes. An open R2 segment has the most across it with every other
    segment shorted, and an open R4 step with the code at that step.
    """
    def r2(corner, celsius, code):
        return model.resistance(resistors, sizing, "r2", corner, celsius, code=code)

    def r4(corner, celsius, code):
        return model.resistance(resistors, sizing, "r4", corner, celsius, code=code)

    found = []
    fixed, unit = r2("typ", model.NOMINAL_C, CODES - 1), r2("typ", model.NOMINAL_C, CODES - 2) - r2("typ", model.NOMINAL_C, CODES - 1)
    hot_fixed = r2("bcs", 125.0, CODES - 1)
    hot_unit = r2("bcs", 125.0, CODES - 2) - hot_fixed
    branch = hot.branch_current
    for bit in range(4):
        below = (2 ** bit - 1) * unit
        segment = 2 ** bit * hot_unit
        found.append(Switch(f"R2 bit {bit}", sizing.r2_switches[bit], segment, VA_TOP_V * below / (fixed + below),
                            hot.vgs1 * segment / (hot_fixed + segment), branch))
    step_unit = resistors["rhigh"].segment("bcs", 125.0, sizing.resistor_w_um, sizing.r4_unit_l_um)
    for step, units in enumerate(sizing.r4_steps, start=1):
        segment = units * step_unit
        found.append(Switch(f"R4 step {step}", sizing.r4_switches[step - 1], segment, 0.0,
                            R4_TOP_V * segment / r4("bcs", 125.0, step), branch))
    return found


def switch_report(found, sizing, kit, work):
    """Each switch's on-resistance and leakage, with its limits, from two ngspice runs of one device each."""
    models = ngspice.kit_root(kit) / ngspice.MODELS
    rows = []
    results = []
    for on, process, celsius in ((True, "ss", -40.0), (True, "ss", 125.0), (False, "ff", 125.0)):
        devices, prints = [], []
        for index, switch in enumerate(found):
            source = switch.source_v if on else 0.0
            drain = source + (ON_DROP_V if on else switch.drop_v)
            devices.append(f"vd{index} d{index} 0 {drain:.9g}\nvs{index} s{index} 0 {source:.9g}\n"
                           f"vg{index} g{index} 0 {SWITCH_GATE_V if on else 0.0:g}\n"
                           f"x{index} d{index} g{index} s{index} 0 sg13_hv_nmos w={sizing.trim_switch_w_um:g}u l={sizing.trim_switch_l_um:g}u ng=1 m=1")
            prints.append(f'echo "current = $&i(vd{index})"')
        text = SWITCH_DECK.format(models=models, process=process, devices="\n".join(devices), celsius=celsius, prints="\n".join(prints))
        values = ngspice.run(text, Path(work) / f"switch_{'on' if on else 'off'}_{celsius:g}", kit)
        currents = values.get("current", [])
        if len(currents) != len(found):
            raise TrimError(f"the switch run {'on' if on else 'off'} printed {len(currents)} currents for {len(found)} switches")
        results.append([abs(value) for value in currents])
    # the on-current of the weaker of -40 and 125 C
    results = [[min(cold, hot) for cold, hot in zip(results[0], results[1])], results[2]]
    faults = []
    for switch, on_current, off_current in zip(found, *results):
        ron = ON_DROP_V / on_current / switch.devices if on_current > 0 else math.inf
        leakage = off_current * switch.devices
        rows.append({"switch": switch.name, "devices": switch.devices, "ron_ohm": ron, "ron_limit_ohm": SHARE * switch.segment_ohm,
                     "source_v": switch.source_v, "leakage_a": leakage, "leakage_limit_a": SHARE * switch.branch_a, "drop_v": switch.drop_v})
        if ron >= SHARE * switch.segment_ohm:
            faults.append(f"{switch.name}: on-resistance {ron:.0f} Ohm, not under 1% of its segment ({SHARE * switch.segment_ohm:.0f} Ohm)")
        if leakage >= SHARE * switch.branch_a:
            faults.append(f"{switch.name}: leakage {leakage * 1e12:.1f} pA, not under 1% of the branch current ({SHARE * switch.branch_a * 1e12:.0f} pA)")
    return rows, faults


def switch_text(rows):
    lines = ["Each switch's on-resistance at ss, the worse of -40 and 125 C, and a 0.95 V gate, its source where its place in the string puts it, against",
             "1% of its segment at bcs and 125 C, and its leakage at ff and 125 C with its segment's largest drop across it,",
             "against 1% of the branch current at ff, bcs, 125 C and 1.32 V (ngspice runs of one device, times the count).", "",
             f"{'switch':<12} {'devices':>7} {'source V':>8} {'Ron Ohm':>8} {'limit':>8} {'drop mV':>7} {'leak pA':>8} {'limit':>7}"]
    for row in rows:
        lines.append(f"{row['switch']:<12} {row['devices']:>7} {row['source_v']:>8.3f} {row['ron_ohm']:>8.0f} {row['ron_limit_ohm']:>8.0f} "
                     f"{row['drop_v'] * 1e3:>7.1f} {row['leakage_a'] * 1e12:>8.1f} {row['leakage_limit_a'] * 1e12:>7.0f}")
    return lines
