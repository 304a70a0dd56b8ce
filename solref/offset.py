# ---------------------------------------------------------------------------
# offset.py : mismatch shares of VREF by device group
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy

from . import model, ngspice, sizing as sizes, spice, trim

TEMPERATURES = (-40.0, 27.0, 125.0)
NOMINAL      = 1
GATE_STEP_V  = 1e-3
WIDTH_STEP   = 0.01
BUDGET_V     = 0.5e-3
DIE          = "tt"
SUPPLY_V     = 1.2
SEEDS        = tuple(range(2001, 2041))
LEAST_SEEDS  = 10

# Matched groups, each a part of the reference
GROUPS = (
    ("M1",  "pair",      "solref_pair",   "m1_",  "D1"),
    ("M2",  "pair",      "solref_pair",   "m2_",  "D2"),
    ("MP1", "mirror",    "solref_mirror", "mp1_", "VFB"),
    ("MP2", "mirror",    "solref_mirror", "mp2_", "VFB"),
    ("MP3", "mirror",    "solref_mirror", "mp3_", "VFB"),
    ("MN3", "amplifier", "solref_amp",    "mn3_", "VB"),
    ("MN4", "amplifier", "solref_amp",    "mn4_", "VA"),
    ("MP5", "amplifier", "solref_amp",    "mp5_", "X"),
    ("MP6", "amplifier", "solref_amp",    "mp6_", "X"),
)
INPUT = "MN3"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class OffsetError(model.ModelError):
    pass


# ---------------------------------------------------------------------------
# Groups in the netlist
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Group:
    label: str
    part: str
    subcircuit: str
    prefix: str
    gate: str
    kind: str
    w_um: float
    l_um: float
    count: int

    def sigma_vt(self, mismatch):
        """Sigma of the group's threshold, the mean of count independent devices."""
        return mismatch[self.kind].vt_v_um / math.sqrt(self.w_um * self.l_um) / math.sqrt(self.count)

    def sigma_factor(self, mismatch):
        """Relative sigma of the group's current factor from mobility, width and length."""
        kit = mismatch[self.kind]
        device = math.sqrt((kit.factor_um / math.sqrt(self.w_um * self.l_um)) ** 2
                           + (kit.width_um / self.w_um) ** 2 + (kit.length_um / self.l_um) ** 2)
        return device / math.sqrt(self.count)


def body(text, subcircuit):
    try:
        return spice.span(text, subcircuit)
    except spice.NetlistError as error:
        raise OffsetError(str(error)) from None


def groups(text, table=GROUPS):
    """Every matched group as drawn, each of one model, one size and one gate net."""
    try:
        circuits = spice.parse(text)
    except spice.NetlistError as error:
        raise OffsetError(str(error)) from None
    found = []
    for label, part, subcircuit, prefix, gate in table:
        if subcircuit not in circuits:
            raise OffsetError(f"the netlist has no subcircuit {subcircuit}")
        devices = [device for device in circuits[subcircuit].instances if device.name.lower().startswith("x" + prefix)]
        if not devices:
            raise OffsetError(f"{subcircuit} has no {label} device (x{prefix}...)")
        names = {device.model for device in devices}
        if len(names) != 1 or next(iter(names)) not in MODELS:
            raise OffsetError(f"{label} devices are {', '.join(sorted(names))}; one of {', '.join(MODELS)} is needed")
        gates = {device.nodes["g"] for device in devices}
        if gates != {gate}:
            raise OffsetError(f"{label} gates are on {', '.join(sorted(gates))}, not on {gate} alone")
        try:
            sizes = {(spice.value(device.values.get("w", ""), device.name), spice.value(device.values.get("l", ""), device.name))
                     for device in devices}
        except spice.NetlistError:
            raise OffsetError(f"{label} has a width or length that is no number") from None
        if len(sizes) != 1:
            raise OffsetError(f"{label} devices differ in size")
        w_m, l_m = next(iter(sizes))
        found.append(Group(label, part, subcircuit, prefix, gate, MODELS[next(iter(names))], round(w_m * 1e6, 9), round(l_m * 1e6, 9), len(devices)))
    return found


def changed_group(text, group, change, lines=""):
    """The netlist with change applied to the group's subcircuit, which must touch every device of the group, and lines added there."""
    where = body(text, group.subcircuit)
    changed, count = change(where[0])
    if count != group.count:
        raise OffsetError(f"changed {count} of the {group.count} {group.label} devices")
    if lines:
        changed = spice.after_header(changed, lines)
    return text[:where.start()] + changed + text[where.end():]


def with_gate(text, group, volts):
    """The group's gates moved by volts from their net, through a source."""
    node = f"{group.gate}_{group.label}"
    return changed_group(text, group, lambda body: spice.moved_gates(body, group.prefix, group.gate, node),
                         f"voffset_{group.label} {node} {group.gate} {volts:.6g}\n")


def with_width(text, group, scale):
    """The group's widths scaled, which scales its current factor."""
    width = f"{group.w_um * scale:.6g}u"
    pattern = rf"(?im)^(x{group.prefix}\S*\n\+[^\n]*\n\+[^\n]*\n\+\s*w=)\S+?u\b"
    return changed_group(text, group, lambda body: re.subn(pattern, rf"\g<1>{width}", body))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

DECK = """\
{header}.control
set num_threads=1
option rshunt=1e12
foreach celsius {temperatures}
option temp = $celsius
op
echo "vref = $&v(vref)"
end
.endc
.end
"""


def deck(netlist_path, codes, kit, title, seed=0):
    die = trim.Die(DIE, "tt", "typ", SUPPLY_V, seed=seed)
    return DECK.format(header=trim.header(die, netlist_path, kit, title, codes, resistor_mismatch=False),
                       temperatures=" ".join(f"{celsius:g}" for celsius in TEMPERATURES))


def readings(values, source):
    vref = values.get("vref", [])
    if len(vref) != len(TEMPERATURES):
        raise OffsetError(f"{source}: {len(vref)} VREF readings, {len(TEMPERATURES)} expected")
    if min(vref) < trim.ON_LEAST_V:
        raise OffsetError(f"{source}: VREF {min(vref):.4f} V, the zero-current state")
    return vref


def variants(text, found):
    """Each run's name and netlist: the drawn one, then each group's gate and width either way."""
    runs = [("drawn", text)]
    for group in found:
        for sign, name in ((1, "up"), (-1, "down")):
            runs.append((f"{group.label}_gate_{name}", with_gate(text, group, sign * GATE_STEP_V)))
            runs.append((f"{group.label}_width_{name}", with_width(text, group, 1 + sign * WIDTH_STEP)))
    return runs


def simulate(text, codes, work, kit, seeds=SEEDS, jobs=None, progress=None):
    """VREF at each temperature for every variant and for every mismatch sample."""
    # ngspice reads each deck from its own folder, so the decks name the netlists by absolute paths
    work = Path(work).resolve()
    found = groups(text)
    jobs_list = []
    for name, netlist_text in variants(text, found):
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "solref_vref.spice").write_text(netlist_text)
        jobs_list.append((deck(folder / "solref_vref.spice", codes, kit, f"offset variant {name}"), folder))
    drawn = work / "drawn" / "solref_vref.spice"
    for seed in seeds:
        jobs_list.append((deck(drawn, codes, kit, f"mismatch sample {seed}", seed), work / f"seed_{seed}"))
    results = ngspice.run_each(jobs_list, jobs, kit, progress=progress)
    values = {}
    for (_, folder), result in zip(jobs_list, results):
        if isinstance(result, ngspice.SimulationError):
            raise OffsetError(str(result))
        values[folder.name] = readings(result, folder / "deck.sp")
    return found, values


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Share:
    group: Group
    sigma_vt_v: float
    sigma_factor: float
    slope_vt: tuple        # dVREF/dV of a gate source, at each temperature
    slope_factor: tuple    # dVREF per unit relative width, at each temperature
    level_v: float         # sigma of VREF at 27 C
    residual: tuple        # relative sigma left after an ideal 27 C trim, at each temperature


def drift(vref, index):
    """ln VREF at a temperature against 27 C."""
    return math.log(vref[index]) - math.log(vref[NOMINAL])


def share(group, values, mismatch):
    up, down = values[f"{group.label}_gate_up"], values[f"{group.label}_gate_down"]
    wide, narrow = values[f"{group.label}_width_up"], values[f"{group.label}_width_down"]
    sigma_vt, sigma_factor = group.sigma_vt(mismatch), group.sigma_factor(mismatch)
    slope_vt = tuple((up[index] - down[index]) / (2 * GATE_STEP_V) for index in range(len(TEMPERATURES)))
    slope_factor = tuple((wide[index] - narrow[index]) / (2 * WIDTH_STEP) for index in range(len(TEMPERATURES)))
    residual = []
    for index in range(len(TEMPERATURES)):
        vt = (drift(up, index) - drift(down, index)) / (2 * GATE_STEP_V)
        factor = (drift(wide, index) - drift(narrow, index)) / (2 * WIDTH_STEP)
        residual.append(math.hypot(vt * sigma_vt, factor * sigma_factor))
    level = math.hypot(slope_vt[NOMINAL] * sigma_vt, slope_factor[NOMINAL] * sigma_factor)
    return Share(group, sigma_vt, sigma_factor, slope_vt, slope_factor, level, tuple(residual))


def root_sum(numbers):
    return math.sqrt(sum(number ** 2 for number in numbers))


def largest(shares):
    """The share of VREF at 27 C that is largest, the first of equals."""
    if not shares:
        raise OffsetError("no shares to compare")
    return max(shares, key=lambda item: item.level_v)


def parts(shares):
    """Each part's root-sum share of VREF at 27 C, in the order the groups come."""
    found = {}
    for item in shares:
        found.setdefault(item.group.part, []).append(item.level_v)
    return {part: root_sum(levels) for part, levels in found.items()}


def input_referred(shares, level_v):
    """A sigma of VREF at 27 C as the offset at the amplifier input that gives it."""
    slope = next((item.slope_vt[NOMINAL] for item in shares if item.group.label == INPUT), None)
    if slope is None or slope == 0:
        raise OffsetError(f"no sensitivity of VREF to the {INPUT} gate")
    return level_v / abs(slope)


def sampled(values, seeds):
    """Sigma over mean of VREF at each temperature over the mismatch samples, and of the drift after an ideal 27 C trim."""
    if len(seeds) < LEAST_SEEDS:
        raise OffsetError(f"{len(seeds)} mismatch samples, at least {LEAST_SEEDS} are needed")
    table = numpy.array([values[f"seed_{seed}"] for seed in seeds])
    level = table.std(axis=0, ddof=1) / table.mean(axis=0)
    trimmed = table / table[:, NOMINAL:NOMINAL + 1]
    residual = trimmed.std(axis=0, ddof=1) / trimmed.mean(axis=0)
    return tuple(float(value) for value in level), tuple(float(value) for value in residual)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report_text(shares, values, seeds, codes, netlist_name):
    nominal = values["drawn"][NOMINAL]
    total = root_sum(item.level_v for item in shares)
    residual = [root_sum(item.residual[index] for item in shares) for index in range(len(TEMPERATURES))]
    referred = input_referred(shares, total)
    biggest = largest(shares)
    level, trimmed = sampled(values, seeds)
    cold, hot = 0, len(TEMPERATURES) - 1
    lines = [
        "solref offset report",
        f"Written by python -m solref offset from ngspice runs of {netlist_name} at tt, {SUPPLY_V:g} V,",
        f"R2 code {codes[0]} and R4 code {codes[1]} (the tt die's codes in design/trim.json).",
        "",
        "1. Shares",
        "",
        "Each group's threshold sigma and current-factor sigma (mobility, width and length) come from the kit's",
        "mismatch library for its devices taken together. Its sensitivities come from runs with a source of",
        f"{GATE_STEP_V * 1e3:g} mV either way in series with its gates and with its widths scaled by {WIDTH_STEP:.0%} either way.",
        f"The table gives the group's share of VREF at 27 C (VREF {nominal:.4f} V drawn), the same share referred to",
        f"the amplifier input through the {INPUT} gate, and the share of VREF left at -40 and 125 C after an ideal 27 C trim.",
        "",
        "group  part        devices  W um   L um  VT mV  beta %  dVREF/dVT  share mV  input mV  -40 C %  125 C %",
    ]
    for item in shares:
        group = item.group
        lines.append(f"{group.label:<5}  {group.part:<10}  {group.count:7d}  {group.w_um:4g}  {group.l_um:5g}"
                     f"  {item.sigma_vt_v * 1e3:5.3f}  {item.sigma_factor * 100:6.3f}  {item.slope_vt[NOMINAL]:+9.2f}"
                     f"  {item.level_v * 1e3:8.3f}  {input_referred(shares, item.level_v) * 1e3:8.3f}"
                     f"  {item.residual[cold] * 100:7.3f}  {item.residual[hot] * 100:7.3f}")
    lines.append(f"{'total':<5}  {'':<10}  {'':7}  {'':4}  {'':5}  {'':5}  {'':6}  {'':9}  {total * 1e3:8.3f}  {referred * 1e3:8.3f}"
                 f"  {residual[cold] * 100:7.3f}  {residual[hot] * 100:7.3f}")
    lines += ["", "The parts' root-sum shares of VREF at 27 C, referred to the amplifier input, are these.", ""]
    for part, level_v in parts(shares).items():
        lines.append(f"{part:<10}  {input_referred(shares, level_v) * 1e3:6.3f} mV")
    lines += [
        "",
        f"The largest share is {biggest.group.label}'s, {biggest.level_v * 1e3:.3f} mV of VREF.",
        "",
        "2. Budget",
        "",
        f"The total referred to the amplifier input is {referred * 1e3:.3f} mV sigma against the trim procedure's budget of",
        f"{BUDGET_V * 1e3:g} mV, so the budget is {'met' if referred <= BUDGET_V else 'missed'}. After an ideal 27 C trim the mismatch leaves sigma/mean",
        f"{residual[cold]:.5f} at -40 C and {residual[hot]:.5f} at 125 C.",
        "",
        "3. Mismatch samples",
        "",
        f"{len(seeds)} samples (seeds {seeds[0]} to {seeds[-1]}) with the kit's MOS mismatch and typical resistors, at the same codes,",
        "are a second simulation of the same figures. The table sets them beside the shares.",
        "",
        "figure                               shares   samples",
        f"sigma/mean of VREF at 27 C          {total / nominal:8.5f}  {level[NOMINAL]:8.5f}",
        f"after an ideal 27 C trim, -40 C     {residual[cold]:8.5f}  {trimmed[cold]:8.5f}",
        f"after an ideal 27 C trim, 125 C     {residual[hot]:8.5f}  {trimmed[hot]:8.5f}",
        "",
    ]
    return "\n".join(lines)


def shown(path):
    """A path as the project names it, from its root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(sizes.ROOT))
    except ValueError:
        return str(path)


def study(netlist_path, trim_path, work, kit="ihp-sg13g2", seeds=SEEDS, jobs=None, progress=None):
    """The shares, the samples and the report text of the drawn netlist at the tt die's trim codes."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise OffsetError(f"{netlist_path}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise OffsetError(f"{netlist_path}: can't be read (not UTF-8 text)") from None
    codes = trim.die_codes(trim.load(trim_path), [DIE], str(trim_path))[DIE]
    mismatch = {kind: model.read_mismatch(kind, kit) for kind in ("nmos", "pmos")}
    found, values = simulate(text, codes, work, kit, seeds, jobs, progress)
    shares = [share(group, values, mismatch) for group in found]
    return shares, values, report_text(shares, values, seeds, codes, shown(netlist_path))
