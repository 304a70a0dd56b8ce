# ---------------------------------------------------------------------------
# model.py : VREF equation of the weighted-VGS core
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import ngspice

BOLTZMANN_OVER_Q = 8.617333262e-5
NOMINAL_C = 27.0
SLOPE_C = 42.5
MOS_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


# ---------------------------------------------------------------------------
# Resistors from the kit's model files
# ---------------------------------------------------------------------------

RESISTOR_TYPES = ("rhigh", "rppd")


@dataclasses.dataclass(frozen=True)
class Resistor:
    kind: str
    sheet: dict            # ohm per square, by resistor corner
    tc1: float
    tc2: float
    width_offset_um: float # subcircuit weff offset plus the model's xw
    end_ohm_m: float       # rzspec, ohm times metre of width at each end
    end_tc1: float
    end_tc2: float

    def segment(self, corner, celsius, w_um, l_um, scale=1.0):
        """One segment's resistance. scale multiplies the sheet resistance, for the type crossings."""
        if corner not in self.sheet:
            raise ModelError(f"{self.kind} has no resistor corner {corner!r}; the corners are {', '.join(self.sheet)}")
        delta = celsius - NOMINAL_C
        body = scale * self.sheet[corner] * l_um / (w_um + self.width_offset_um)
        ends = 2 * self.end_ohm_m / (w_um * 1e-6)
        return (body * (1 + self.tc1 * delta + self.tc2 * delta * delta)
                + ends * (1 + self.end_tc1 * delta + self.end_tc2 * delta * delta))


def kit_models(kit="ihp-sg13g2"):
    try:
        folder = ngspice.kit_root(kit) / ngspice.MODELS
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None
    if not (folder / "cornerRES.lib").is_file():
        raise ModelError(f"kit {kit} has no {folder / 'cornerRES.lib'}")
    return folder


def kit_number(text, path, name):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{path}: {name} = {text} is not a number") from None


def read_resistor(kind, kit="ihp-sg13g2"):
    folder = kit_models(kit)
    corners = (folder / "cornerRES.lib").read_text()
    sheet = {}
    for corner in RES_CORNERS:
        section = re.search(rf"(?ims)^\.lib\s+res_{corner}\s*$(.*?)^\.endl", corners)
        value = section and re.search(rf"(?im)^\s*\.param\s+rsh_{kind}\s*=\s*([-+.\deE]+)", section[1])
        if not value:
            raise ModelError(f"{folder / 'cornerRES.lib'}: no rsh_{kind} in section res_{corner}")
        sheet[corner] = kit_number(value[1], folder / "cornerRES.lib", f"rsh_{kind}")
    models = (folder / "resistors_mod.lib").read_text()
    subcircuit = re.search(rf"(?ims)^\.subckt\s+{kind}\b(.*?)^\.ends", models)
    if not subcircuit:
        raise ModelError(f"{folder / 'resistors_mod.lib'}: no subcircuit {kind}")

    def number(name, default=None):
        match = re.search(rf"^\+?\s*{name}\s*=\s*([-+\d.eE]+)", subcircuit[1], re.I | re.M)
        if match:
            return kit_number(match[1], folder / "resistors_mod.lib", f"{kind} {name}")
        if default is None:
            raise ModelError(f"{folder / 'resistors_mod.lib'}: {kind} has no {name}")
        return default

    offset = re.search(r"weff\s*=\s*w\s*([-+])\s*([\d.eE+-]+)", subcircuit[1], re.I)
    if not offset:
        raise ModelError(f"{folder / 'resistors_mod.lib'}: {kind} has no weff = w + offset")
    width_offset = kit_number(offset[2], folder / "resistors_mod.lib", f"{kind} weff") * 1e6 * (1 if offset[1] == "+" else -1) + number("xw")
    return Resistor(kind, sheet, number("tc1"), number("tc2"), width_offset, number("rzspec"),
                    number("tc1rc", 0.0), number("tc2rc", 0.0))


def read_resistors(kit="ihp-sg13g2"):
    return {kind: read_resistor(kind, kit) for kind in RESISTOR_TYPES}


def resistance(resistors, sizing, name, corner, celsius, scales=None, code=None):
    """R1, R2 (one of R2A and R2B) or R4 as the sum of its segments, R2 and R4 at a trim code.

    Without a code R2 and R4 are taken at the sizing's nominal codes. Closed
    trim switches are taken as shorts.
    """
    scales = scales or {}

    def segments(counts, length=None):
        total = 0.0
        for kind, count in counts.items():
            if count:
                total += count * resistors[kind].segment(corner, celsius, sizing.resistor_w_um, length or sizing.segment_l_um(kind),
                                                         scales.get(kind, 1.0))
        return total

    total = segments(sizing.segments(name))
    if name == "r2":
        code = sizing.r2_code if code is None else code
        total += sizing.r2_units(code) * segments(sizing.r2_unit())
    elif name == "r4":
        code = sizing.r4_code if code is None else code
        total += segments({"rhigh": sizing.r4_units(code)}, sizing.r4_unit_l_um)
    elif code is not None:
        raise ModelError(f"{name.upper()} has no trim code")
    return total


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """Pelgrom coefficients of one MOS type from the kit's mismatch library."""
    vt_v_um: float        # sigma of VT times sqrt(W L / um2)
    factor_um: float      # relative sigma of the mobility factor times sqrt(W L / um2)
    width_um: float = 0.0 # sigma of each device's drawn width
    length_um: float = 0.0 # sigma of each device's drawn length

    def vgs_sigma(self, area_um2, slope_v):
        """Sigma of VGS at a fixed current, where slope_v is dVGS/d ln(I)."""
        return math.hypot(self.vt_v_um, slope_v * self.factor_um) / math.sqrt(area_um2)


def read_mismatch(kind, kit="ihp-sg13g2"):
    path = kit_models(kit) / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't be read ({error})") from None
    values = []
    for name, scale in (("delvto", 1.0), ("factuo", 1.0), ("dw", 1e6), ("dl", 1e6)):
        match = re.search(rf"(?im)^\s*\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([-+.\deE]+)", text)
        if not match:
            raise ModelError(f"{path}: no sg13g2_lv_{kind}_{name}_mm")
        values.append(kit_number(match[1], path, f"sg13g2_lv_{kind}_{name}_mm") * scale)
    return Mismatch(*values)


# ---------------------------------------------------------------------------
# Signoff corners
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float
    temp: float


# The keys are those that the signoff tool reads, so that a misspelt res is
# refused instead of falling back to typ. cap, hbt, params and lib are the
# signoff tool's own.
CORNER_KEYS = ("name", "process", "res", "vdd", "temp", "cap", "hbt", "params", "lib")
CORNER_NAME = re.compile(r"\w[\w.+-]*")

# supply up to the lv models' maximum drain-source voltage (cornerMOSlv.lib),
# temperature over the characterised grid and the kit's diode models
VDD_RANGE_V  = (0.0, 1.5)
TEMP_RANGE_C = (-40.0, 125.0)


def read_corners(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ModelError(f"{path}: corner must be an array of tables, each written [[corner]]")
    found = []
    for place, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
            raise ModelError(f"{path}: [[corner]] {place + 1} has name {name!r}; "
                             "a name is letters, digits and _ . + -, starting with a letter, digit or _")
        if name in (corner.name for corner in found):
            raise ModelError(f"{path}: corner {name} is given twice")
        for key in entry:
            if key not in CORNER_KEYS:
                raise ModelError(f"{path}: corner {name} has unknown key {key}; the keys are {', '.join(CORNER_KEYS)}")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise ModelError(f"{path}: corner {name} has no {key}")
        for key, allowed in (("process", MOS_SECTIONS), ("res", RES_CORNERS)):
            value = entry.get(key, "typ")
            if not isinstance(value, str) or value not in allowed:
                raise ModelError(f"{path}: corner {name} has {key} {value}, not one of {', '.join(allowed)}")
        for key, unit, (low, high) in (("vdd", "V", VDD_RANGE_V), ("temp", "C", TEMP_RANGE_C)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: corner {name} has {key} = {value!r}, not a finite number")
            if not low <= value <= high:
                raise ModelError(f"{path}: corner {name} has {key} = {value!r}, outside {low:g} to {high:g} {unit}")
        if entry["vdd"] <= 0:
            raise ModelError(f"{path}: corner {name} has vdd = {entry['vdd']!r}, which must be positive")
        found.append(Corner(name, entry["process"], entry.get("res", "typ"), float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise ModelError(f"{path}: no [[corner]]")
    return found


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise ModelError(f"no corner {name!r}; the corners are {', '.join(corner.name for corner in corners)}")


# ---------------------------------------------------------------------------
# Diode tables
# ---------------------------------------------------------------------------

def quadratic(grid, values, position):
    """Lagrange interpolation between the three grid points nearest to position."""
    middle = min(max(1, min(range(len(grid)), key=lambda index: abs(grid[index] - position))), len(grid) - 2)
    points = range(middle - 1, middle + 2)
    total = 0.0
    for index in points:
        weight = 1.0
        for other in points:
            if other != index:
                weight *= (position - grid[other]) / (grid[index] - grid[other])
        total += weight * values[index]
    return total


def log_position(logs, current, what, celsius):
    """ln(current), refused outside the characterised currents."""
    if current <= 0:
        raise ModelError(f"{what} current {current:.3g} A at {celsius:g} C is not positive")
    position = math.log(current)
    if not logs[0] - 1e-9 <= position <= logs[-1] + 1e-9:
        low, high = math.exp(logs[0]), math.exp(logs[-1])
        raise ModelError(f"{what} current {current:.3g} A at {celsius:g} C is outside the characterised {low:.3g} to {high:.3g} A")
    return position


def grid_row(temperatures, celsius):
    for index, temperature in enumerate(temperatures):
        if abs(temperature - celsius) < 1e-6:
            return index
    raise ModelError(f"{celsius:g} C is not on the characterised temperature grid")


def find_unit(devices, w_um, l_um, series):
    """The characterised unit stack of one geometry."""
    for unit in devices["units"]:
        if (math.isclose(unit["w_um"], w_um) and math.isclose(unit["l_um"], l_um) and unit["series"] == series):
            return unit
    held = ", ".join(f"W {unit['w_um']:g} um L {unit['l_um']:g} um x {unit['series']}" for unit in devices["units"]) or "none"
    raise ModelError(f"devices.json holds no unit of W {w_um:g} um, L {l_um:g} um, {series} in series (it holds {held}); "
                     f"run python -m solref characterise")


class Diodes:
    """Diode voltages of M1 (m1_units stacks) and M2 (eight times as many) of one MOS section.

    A device of k equal stacks in parallel carries I at the VGS of one stack at I/k, so
    both diodes are read from the one stack's table over temperature and current.
    """

    def __init__(self, devices, section, sizing):
        unit = find_unit(devices, sizing.unit_w_um, sizing.unit_l_um, sizing.unit_series)
        if section not in unit["corners"]:
            raise ModelError(f"devices.json has no MOS section {section!r}")
        self.temperatures = list(devices["temperatures_c"])
        self.logs = [math.log(current) for current in devices["currents_a"]]
        self.table = unit["corners"][section]["vgs_v"]
        self.units = sizing.m1_units

    def row(self, celsius):
        return grid_row(self.temperatures, celsius)

    def unit_voltage(self, celsius, current):
        """Quadratic interpolation in ln(current) between the three nearest grid points."""
        position = log_position(self.logs, current, "diode", celsius)
        return quadratic(self.logs, self.table[self.row(celsius)], position)

    def unit_slope(self, celsius, current):
        """dVGS/d ln(I) of one stack, from the same three points."""
        position = log_position(self.logs, current, "diode", celsius)
        step = 1e-4
        return (quadratic(self.logs, self.table[self.row(celsius)], position + step)
                - quadratic(self.logs, self.table[self.row(celsius)], position - step)) / (2 * step)

    def vgs1(self, celsius, current):
        return self.unit_voltage(celsius, current / self.units)

    def vgs8(self, celsius, current):
        return self.unit_voltage(celsius, current / (8 * self.units))

    def gm_id1(self, celsius, current):
        return 1 / self.unit_slope(celsius, current / self.units)

    def gm_id8(self, celsius, current):
        return 1 / self.unit_slope(celsius, current / (8 * self.units))

    def slope_factor(self, celsius):
        """n of one stack at the lowest characterised current, from gm/Id."""
        return self.unit_slope(celsius, math.exp(self.logs[0])) / thermal_voltage(celsius)


# ---------------------------------------------------------------------------
# Mirror output ratio
# ---------------------------------------------------------------------------

class Mirror:
    """Output ratio Iout/I of the PMOS mirror stack of one MOS section, over temperature, current and VSD."""

    def __init__(self, devices, section, sizing):
        if "mirror" not in devices:
            raise ModelError("devices.json has no mirror section; run python -m solref characterise")
        mirror = devices["mirror"]
        if section not in mirror["corners"]:
            raise ModelError(f"devices.json has no mirror table for MOS section {section!r}")
        table = (mirror["w_um"], mirror["l_um"], mirror["series"])
        wanted = (sizing.mirror_w_um, sizing.mirror_l_um, sizing.mirror_series)
        if not all(math.isclose(first, second) for first, second in zip(table, wanted)):
            raise ModelError(f"devices.json has the mirror stack W {table[0]} um, L {table[1]} um, {table[2]} in series, "
                             f"but the sizing has {wanted[0]} um, {wanted[1]} um, {wanted[2]}; run python -m solref characterise")
        self.temperatures = list(devices["temperatures_c"])
        self.logs = [math.log(current) for current in mirror["currents_a"]]
        self.drains = list(mirror["vsd_v"])
        self.table = mirror["corners"][section]["ratio"]

    def ratio(self, celsius, current, vsd):
        """Quadratic interpolation in VSD, then in ln(current), at a grid temperature.

        Below the lowest characterised VSD the ratio falls on a straight line to
        zero at VSD = 0, where the copy carries no current. That stretch is only
        reached when VREF is driven near VDD, so it is coarse on purpose.
        """
        position = log_position(self.logs, current, "mirror", celsius)
        if not -1e-12 <= vsd <= self.drains[-1] + 1e-9:
            raise ModelError(f"mirror VSD {vsd:.4f} V at {celsius:g} C is outside the characterised "
                             f"0 to {self.drains[-1]:.3f} V")
        rows = self.table[grid_row(self.temperatures, celsius)]
        if vsd < self.drains[0]:
            return max(vsd, 0.0) / self.drains[0] * self.ratio(celsius, current, self.drains[0])
        return quadratic(self.logs, [quadratic(self.drains, line, vsd) for line in rows], position)


BISECTION_STEPS = 60


def mirror_ratio(mirror, celsius, current, vdd, vgs1, r4):
    """I3/I1 of the mirror, with branch 1 at VSD = VDD - VGS1 and branch 3 at VSD = VDD - VREF.

    VREF = R4·I3 sets VSD3, so VSD3 is bisected: VDD - VSD3 falls and R4·I3
    rises with VSD3, so the two cross once between 0 and VDD.
    """
    reference = mirror.ratio(celsius, current, vdd - vgs1)
    low, high = 0.0, min(vdd, mirror.drains[-1])
    if vdd - high > current * r4 * mirror.ratio(celsius, current, high) / reference:
        raise ModelError(f"at {celsius:g} C and VDD {vdd:g} V the mirror output needs more VSD than the characterised "
                         f"{mirror.drains[-1]:.3f} V")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if vdd - middle > current * r4 * mirror.ratio(celsius, current, middle) / reference:
            low = middle
        else:
            high = middle
    return mirror.ratio(celsius, current, (low + high) / 2) / reference


# ---------------------------------------------------------------------------
# Core equation
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    celsius: float
    diode_current: float
    vgs1: float
    vgs2: float
    r1: float
    r2: float
    r4: float
    mirror_ratio: float = 1.0

    @property
    def delta(self):
        return self.vgs1 - self.vgs2

    @property
    def branch_current(self):
        return branch_current(self.vgs1, self.delta, self.r1, self.r2)

    @property
    def output_current(self):
        return self.branch_current * self.mirror_ratio

    @property
    def vref(self):
        return self.output_current * self.r4


def branch_current(vgs1, delta, r1, r2):
    """Mirror current: the CTAT part through R2 and the PTAT part through R1."""
    return vgs1 / r2 + delta / r1


def diode_current(diodes, celsius, r1):
    """The current at which the pair's voltage difference, dropped across R1, equals itself."""
    low, high = math.exp(diodes.logs[0]) * 8 * diodes.units, math.exp(diodes.logs[-1]) * diodes.units

    def excess(current):
        return (diodes.vgs1(celsius, current) - diodes.vgs8(celsius, current)) / r1 - current

    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError(f"at {celsius:g} C and R1 = {r1 / 1e6:.3f} MOhm the diode current lies outside the characterised {low:.3g} to {high:.3g} A")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def operating_point(diodes, resistors, sizing, res_corner, celsius, mirror=None, vdd=None, scales=None):
    """The core at one temperature. Without a mirror table the three branches carry equal currents."""
    r1, r2, r4 = (resistance(resistors, sizing, name, res_corner, celsius, scales) for name in ("r1", "r2", "r4"))
    current = diode_current(diodes, celsius, r1)
    point = Point(celsius, current, diodes.vgs1(celsius, current), diodes.vgs8(celsius, current), r1, r2, r4)
    if mirror is None:
        return point
    if vdd is None:
        raise ModelError("the mirror ratio needs the corner's VDD")
    return dataclasses.replace(point, mirror_ratio=mirror_ratio(mirror, celsius, point.branch_current, vdd, point.vgs1, r4))


def box_tc_ppm(values, span_c):
    nominal = values[NOMINAL_C]
    return (max(values.values()) - min(values.values())) / (nominal * span_c) * 1e6
