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
# rhigh from the kit's model files
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Rhigh:
    sheet: dict          # ohm per square, by resistor corner
    tc1: float
    tc2: float
    width_loss_um: float # subcircuit weff offset plus the model's xw
    end_ohm_m: float     # rzspec, ohm times metre of width at each end

    def segment(self, corner, celsius, w_um, l_um):
        if corner not in self.sheet:
            raise ModelError(f"rhigh has no resistor corner {corner!r}; the corners are {', '.join(self.sheet)}")
        body = self.sheet[corner] * l_um / (w_um - self.width_loss_um)
        ends = 2 * self.end_ohm_m / (w_um * 1e-6)
        delta = celsius - NOMINAL_C
        return (body + ends) * (1 + self.tc1 * delta + self.tc2 * delta * delta)


def kit_models(kit="ihp-sg13g2"):
    try:
        folder = ngspice.kit_root(kit) / ngspice.MODELS
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None
    if not (folder / "cornerRES.lib").is_file():
        raise ModelError(f"kit {kit} has no {folder / 'cornerRES.lib'}")
    return folder


def read_rhigh(kit="ihp-sg13g2"):
    folder = kit_models(kit)
    corners = (folder / "cornerRES.lib").read_text()
    sheet = {}
    for corner in RES_CORNERS:
        section = re.search(rf"(?ims)^\.lib\s+res_{corner}\s*$(.*?)^\.endl", corners)
        value = section and re.search(r"(?im)^\s*\.param\s+rsh_rhigh\s*=\s*([-+.\deE]+)", section[1])
        if not value:
            raise ModelError(f"{folder / 'cornerRES.lib'}: no rsh_rhigh in section res_{corner}")
        sheet[corner] = float(value[1])
    models = (folder / "resistors_mod.lib").read_text()
    subcircuit = re.search(r"(?ims)^\.subckt\s+rhigh\b(.*?)^\.ends", models)
    if not subcircuit:
        raise ModelError(f"{folder / 'resistors_mod.lib'}: no subcircuit rhigh")

    def number(pattern, what):
        match = re.search(pattern, subcircuit[1], re.I | re.M)
        if not match:
            raise ModelError(f"{folder / 'resistors_mod.lib'}: rhigh has no {what}")
        return float(match[1])

    weff = number(r"weff\s*=\s*w\s*-\s*([\d.eE+-]+)", "weff = w - offset")
    xw = number(r"^\+\s*xw\s*=\s*([-\d.eE+]+)", "xw")
    return Rhigh(sheet, number(r"^\+\s*tc1\s*=\s*([-\d.eE+]+)", "tc1"), number(r"^\+\s*tc2\s*=\s*([-\d.eE+]+)", "tc2"),
                 weff * 1e6 - xw, number(r"rzspec\s*=\s*([\d.eE+-]+)", "rzspec"))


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


def read_corners(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry.get("res", "typ"), float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise ModelError(f"{path}: a [[corner]] has no {error.args[0]}") from None
        if corner.process not in MOS_SECTIONS or corner.res not in RES_CORNERS:
            raise ModelError(f"{path}: corner {corner.name} has process {corner.process} and res {corner.res}")
        found.append(corner)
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


class Diodes:
    """Diode voltages of the 1x and 8x units of one MOS section, over temperature and current."""

    def __init__(self, devices, section):
        if section not in devices["corners"]:
            raise ModelError(f"devices.json has no MOS section {section!r}")
        self.temperatures = list(devices["temperatures_c"])
        self.logs = [math.log(current) for current in devices["currents_a"]]
        self.table = devices["corners"][section]

    def row(self, celsius):
        return grid_row(self.temperatures, celsius)

    def voltage(self, key, celsius, current):
        """Quadratic interpolation in ln(current) between the three nearest grid points."""
        position = log_position(self.logs, current, "diode", celsius)
        return quadratic(self.logs, self.table[key][self.row(celsius)], position)

    def vgs1(self, celsius, current):
        return self.voltage("vgs1_v", celsius, current)

    def vgs8(self, celsius, current):
        return self.voltage("vgs8_v", celsius, current)

    def gm_id1(self, celsius, current):
        return self.voltage("gm_id1", celsius, current)

    def gm_id8(self, celsius, current):
        return self.voltage("gm_id8", celsius, current)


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
        """Quadratic interpolation in VSD, then in ln(current), at a grid temperature."""
        position = log_position(self.logs, current, "mirror", celsius)
        if not self.drains[0] - 1e-9 <= vsd <= self.drains[-1] + 1e-9:
            raise ModelError(f"mirror VSD {vsd:.4f} V at {celsius:g} C is outside the characterised "
                             f"{self.drains[0]:.3f} to {self.drains[-1]:.3f} V")
        rows = self.table[grid_row(self.temperatures, celsius)]
        return quadratic(self.logs, [quadratic(self.drains, line, vsd) for line in rows], position)


FIXED_POINT_STEPS = 16
FIXED_POINT_LIMIT = 1e-9


def mirror_ratio(mirror, celsius, current, vdd, vgs1, r4):
    """I3/I1 of the mirror, with branch 1 at VSD = VDD - VGS1 and branch 3 at VSD = VDD - VREF."""
    reference = mirror.ratio(celsius, current, vdd - vgs1)

    # VREF = R4·I3 sets VSD3, so I3 is iterated from I1. The loop gain is
    # VREF times the relative slope of the ratio, a few percent at most.
    ratio, last = 1.0, math.inf
    for _ in range(FIXED_POINT_STEPS):
        last, ratio = ratio, mirror.ratio(celsius, current, vdd - current * ratio * r4) / reference
    if abs(ratio - last) > FIXED_POINT_LIMIT:
        raise ModelError(f"the mirror ratio at {celsius:g} C and VDD {vdd:g} V did not settle in {FIXED_POINT_STEPS} steps "
                         f"({last:.9f} then {ratio:.9f})")
    return ratio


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
    low, high = math.exp(diodes.logs[0]), math.exp(diodes.logs[-1])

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


def operating_point(diodes, rhigh, sizing, res_corner, celsius, mirror=None, vdd=None):
    """The core at one temperature. Without a mirror table the three branches carry equal currents."""
    segment = rhigh.segment(res_corner, celsius, sizing.resistor_w_um, sizing.segment_l_um)
    r1, r2, r4 = (segment * count for count in (sizing.r1_segments, sizing.r2_segments, sizing.r4_segments))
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
