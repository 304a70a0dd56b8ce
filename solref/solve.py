# ---------------------------------------------------------------------------
# solve.py : design point search over corners and crossings
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy

from . import characterise, model
from .sizing import CODES

GENERATOR = "python -m solref solve"

TARGET_V           = 0.500
SUPPLY_LIMIT_A     = 1.5e-6
SUPPLY_PREFERRED_A = 1.2e-6
TC_LIMIT_PPM       = 100.0

# Per-die figures this close count as equal, because the equation's TC is
# within about 10 ppm/C of ngspice, and the one-R2 figure then decides.
TC_TIE_PPM         = 5.0
STARTUP_BUDGET_A   = 70e-9
HEADROOM_MARGIN_V  = 0.050
SLOPE_LOW_C        = 40.0
SLOPE_HIGH_C       = 45.0
LEVEL_VDD          = 1.2
VGS2_FLOOR_VT      = 3
VGS2_MARGIN_VT     = 4

# search grid
M1_UNITS         = (1, 2, 4)
DIODE_CURRENTS_A = (20e-9, 30e-9, 40e-9, 60e-9, 80e-9, 100e-9)
R2_RPPD_SHARES   = (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8)
R4_RPPD_SHARES   = (0.0, 0.5)

# Each amplifier input carries the diode current at M1's current density.
# Gate tunnelling adds to the branch current at the hot end (about 6 pA/um2
# at 0.28 V, ff, 120 C), so the gate area on VA, MN4 and the start-up's sense
# devices together, is held to NODE_GATE_UM2, and the offset that leaves is
# reported.
AMPLIFIER_RATIO  = 1.0
NODE_GATE_UM2    = 45.0

# R2 trim ladder, sixteen codes in equal steps of the drawn value, the
# drawn value at the nominal code. A set bit takes units out, so R2 falls as
# the code rises.
R2_CODE_STEP     = 0.052
R2_NOMINAL_CODE  = 8
R2_NOMINAL_UNITS = 15 - R2_NOMINAL_CODE
R2_SCALES        = tuple(1 + (R2_NOMINAL_CODE - code) * R2_CODE_STEP for code in range(16))

# R4 trim ladder, each code's step in percent of the code below, the drawn
# value at the nominal code
R4_STEPS_PERCENT = (3, 3, 3, 3, 1.39, 1.39, 1.39, 1.39, 1.39, 1.39, 1.39, 3, 3, 3, 3)
R4_NOMINAL_CODE  = 8

# Trim switches are thick-oxide NMOS, W 10 um and L 0.5 um each, and each
# must stay under 1% of the segment it shorts. Their on-resistance rises
# with the source voltage. These are one device's figures at ss, -40 C and a
# 0.95 V gate (an ngspice run of sg13_hv_nmos), by source voltage in V.
SWITCH_RON_OHM   = ((0.0, 1400.0), (0.1, 3800.0), (0.15, 12000.0), (0.2, 38000.0))

# highest VA or VB over the corners, bounding R2's current for its switches
SWITCH_TOP_V     = 0.4

# A closed switch's on-resistance falls as VDD rises, by 8.4 kOhm/V at 1355
# Ohm for one device at ss, -40 C and 0.95 V (ngspice), 6.2 of itself per
# volt. Each trim string's closed switches, all closed at once and taken at
# the 0.5 V target, may add LINE_SHARE_V_V to the line row through that.
SWITCH_SLOPE_PER_V = 6.2
LINE_SHARE_V_V   = 1.5e-3

# R2's switches sit above VSS, where the table's on-resistance is steeper,
# and each is held to a quarter of its segment's 1%. With these counts and
# R4's the switches added about 1 mV/V to the line figure at ss, wcs, -40 C
# and codes 8 and 8 (5.6 mV/V against 4.7 with 30 devices a switch, ngspice).
R2_RON_SHARE     = 0.0025

# span searched for the one R2 value best over every corner, as a scale of
# the zero-slope value at tt
R2_SINGLE_LOW    = 0.5
R2_SINGLE_HIGH   = 2.0
R2_SINGLE_POINTS = 1401

# R4 trim ladder, the product of its steps, which must also hold 3 sigma of
# untrimmed mismatch on each side and a spare code at each end. The sigma is
# the budget that the offset sizing must reach, not the present sizes'
# figure, which the ref bench's mismatch samples give.
LADDER_SPAN      = math.prod(1 + percent / 100 for percent in R4_STEPS_PERCENT)
MISMATCH_SIGMA   = 0.007
SPARE_STEP       = 0.03

# rhigh and rppd apart on a joint 3-sigma contour, 2.12 sigma each
CROSSING_SCALES = {
    "rhigh_up": {"rhigh": 1.177, "rppd": 0.930},
    "rppd_up":  {"rhigh": 0.823, "rppd": 1.070},
}

# resistor area: segment length plus both heads, at the least same-type pitch
# of the layout (Gat.b between bodies), with two dummies a row
RESISTOR_SPACE_UM = 0.18
RESISTOR_HEAD_UM  = 0.61
DUMMIES_A_ROW     = 2


class SolveError(model.ModelError):
    pass


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Condition:
    """A signoff corner, or a resistor-type crossing at one MOS section."""
    name: str
    process: str
    res: str
    vdd: float
    scales: tuple = ()
    signoff: bool = True

    @property
    def scale_map(self):
        return dict(self.scales)


def conditions(corners):
    found = [Condition(corner.name, corner.process, corner.res, corner.vdd) for corner in corners]
    for section in model.MOS_SECTIONS:
        for name, scales in CROSSING_SCALES.items():
            found.append(Condition(f"{section}_{name}", section, "typ", LEVEL_VDD, tuple(sorted(scales.items())), False))
    return found


# ---------------------------------------------------------------------------
# Vectorised diode tables
# ---------------------------------------------------------------------------

class UnitTable:
    """One unit stack's VGS over [temperature][ln current], read many temperatures at once."""

    def __init__(self, devices, section, geometry):
        unit = model.find_unit(devices, *geometry)
        self.logs = numpy.log(numpy.array(devices["currents_a"]))
        self.volts = numpy.array(unit["corners"][section]["vgs_v"])
        self.rows = numpy.arange(self.volts.shape[0])

    def voltage(self, logs, rows=None):
        """Quadratic interpolation between the three nearest grid points of each temperature row."""
        rows = self.rows if rows is None else rows
        nearest = numpy.abs(self.logs[None, :] - logs[:, None]).argmin(axis=1)
        middle = numpy.clip(nearest, 1, len(self.logs) - 2)
        points = (middle - 1, middle, middle + 1)
        total = numpy.zeros_like(logs)
        for place, index in enumerate(points):
            weight = numpy.ones_like(logs)
            for other_place, other in enumerate(points):
                if other_place != place:
                    weight *= (logs - self.logs[other]) / (self.logs[index] - self.logs[other])
            total += weight * self.volts[rows, index]
        return total

    def slope(self, logs, rows=None):
        step = 1e-4
        return (self.voltage(logs + step, rows) - self.voltage(logs - step, rows)) / (2 * step)


def diode_currents(table, units, r1):
    """Per temperature, the current I at which VGS(I/k) - VGS(I/8k) across R1 carries I itself."""
    low = numpy.full_like(r1, table.logs[0] + math.log(8 * units))
    high = numpy.full_like(r1, table.logs[-1] + math.log(units))

    def excess(logs):
        return (table.voltage(logs - math.log(units)) - table.voltage(logs - math.log(8 * units))) / r1 - numpy.exp(logs)

    if numpy.any(excess(low) <= 0) or numpy.any(excess(high) >= 0):
        return None
    for _ in range(48):
        middle = (low + high) / 2
        above = excess(middle) > 0
        low = numpy.where(above, middle, low)
        high = numpy.where(above, high, middle)
    return numpy.exp((low + high) / 2)


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Candidate:
    width_um: float
    series: int
    units: int
    current_a: float
    r2_share: float
    r4_share: float
    r1: float = math.nan          # ohm at 27 C, typical
    r2: float = math.nan
    r4: float = math.nan
    tc_trimmed: float = math.nan  # worst box TC over the signoff corners, per-die R2
    tc_trimmed_at: str = ""
    tc_single: float = math.nan   # the same with the drawn R2, the one value best over the corners
    tc_single_at: str = ""
    tc_zero: float = math.nan     # the same with the R2 of zero slope at 42.5 C at tt
    r2_zero: float = math.nan
    tc_crossing: float = math.nan # worst over the crossings, per-die R2
    tc_crossing_single: float = math.nan
    level_span: float = math.nan  # highest over lowest VREF at 27 C, each corner at its R2
    supply: float = math.nan      # worst over the signoff corners with VREF held at the target
    vgs2_hot: float = math.nan    # least VGS2 at 125 C over the signoff corners
    vgs2_at: str = ""
    headroom: float = math.nan
    area_um2: float = math.nan
    pair_offset: float = math.nan # sigma of VGS1 - VGS2 from the pair's own mismatch, tt, 27 C
    reason: str = ""
    corners: dict = dataclasses.field(default_factory=dict)

    @property
    def geometry(self):
        return (self.width_um, characterise.UNIT_L_UM, self.series)


class Search:
    """The design space over every signoff corner and crossing at once."""

    def __init__(self, devices, resistors, mismatch, corners, sizing):
        self.devices = devices
        self.resistors = resistors
        self.mismatch = mismatch
        self.sizing = sizing
        self.conditions = conditions(corners)
        typical = [condition for condition in self.conditions if condition.signoff and (condition.process, condition.res) == ("tt", "typ")]
        if not typical:
            raise SolveError("the corners hold none at tt with typical resistors, where the slope is solved")
        self.typical = typical[0]
        self.temperatures = numpy.array(devices["temperatures_c"], dtype=float)
        self.nominal = model.grid_row(devices["temperatures_c"], model.NOMINAL_C)
        self.slope_rows = [model.grid_row(devices["temperatures_c"], celsius) for celsius in (SLOPE_LOW_C, SLOPE_HIGH_C)]
        self.hot = int(numpy.argmax(self.temperatures))
        self.span = float(self.temperatures.max() - self.temperatures.min())
        self.thermal = numpy.array([model.thermal_voltage(celsius) for celsius in self.temperatures])
        self.scales = numpy.array(R2_SCALES)
        self.wide = numpy.geomspace(R2_SINGLE_LOW, R2_SINGLE_HIGH, R2_SINGLE_POINTS)
        self.tables = {}

        # each type's resistance over temperature, relative to its typical value at 27 C
        self.shapes = {}
        for condition in self.conditions:
            self.shapes[condition.name] = {}
            for kind, resistor in resistors.items():
                length = sizing.segment_l_um(kind)
                typical = resistor.segment("typ", model.NOMINAL_C, sizing.resistor_w_um, length)
                self.shapes[condition.name][kind] = numpy.array([
                    resistor.segment(condition.res, celsius, sizing.resistor_w_um, length, condition.scale_map.get(kind, 1.0))
                    for celsius in self.temperatures]) / typical

    def table(self, section, geometry):
        key = (section, geometry)
        if key not in self.tables:
            self.tables[key] = UnitTable(self.devices, section, geometry)
        return self.tables[key]

    def shape(self, condition, share):
        shapes = self.shapes[condition.name]
        return share * shapes["rppd"] + (1 - share) * shapes["rhigh"]

    def diodes(self, candidate):
        """Diode current and both VGS over temperature at every condition, or a reason."""
        tt = self.table(self.typical.process, candidate.geometry)
        nominal, row = numpy.array([math.log(candidate.current_a)]), numpy.array([self.nominal])
        delta = (tt.voltage(nominal - math.log(candidate.units), row) - tt.voltage(nominal - math.log(8 * candidate.units), row))[0]
        r1 = delta / candidate.current_a
        found = {}
        for condition in self.conditions:
            found[condition.name] = self.pair(condition, candidate.geometry, candidate.units, r1)
            if found[condition.name] is None:
                return r1, None, f"diode current leaves the table at {condition.name}"
        return r1, found, ""

    def pair(self, condition, geometry, units, r1):
        """Diode current, VGS1 and VGS2 over temperature with R1 (ohm at 27 C, typical) in rppd, or None off the table."""
        table = self.table(condition.process, geometry)
        currents = diode_currents(table, units, r1 * self.shape(condition, 1.0))
        if currents is None:
            return None
        logs = numpy.log(currents)
        return currents, table.voltage(logs - math.log(units)), table.voltage(logs - math.log(8 * units)), table, logs

    def evaluate(self, candidate, diodes, r1):
        """Figures of one candidate, with the ideal mirror of the search."""
        candidate.r1 = r1
        terms = {condition.name: self.terms(condition, diodes[condition.name], r1, candidate.r2_share, candidate.r4_share)
                 for condition in self.conditions}

        # zero slope at 42.5 C at tt
        ctat, ptat = terms[self.typical.name]
        low, high = self.slope_rows
        if (ctat[high] - ctat[low]) * (ptat[high] - ptat[low]) >= 0:
            candidate.reason = "the terms' slopes have one sign"
            return candidate
        candidate.r2_zero = -(ctat[high] - ctat[low]) / (ptat[high] - ptat[low])

        # The drawn R2 is the one value best over every signoff corner, and the
        # trim ladder is centred on it.
        signoff = [condition for condition in self.conditions if condition.signoff]
        single = numpy.zeros(len(self.wide))
        for condition in signoff:
            single = numpy.maximum(single, self.boxes(terms[condition.name], candidate.r2_zero * self.wide)[0])
        candidate.r2 = candidate.r2_zero * float(self.wide[int(numpy.argmin(single))])
        ctat, ptat = terms[self.typical.name]
        candidate.r4 = TARGET_V / (ctat[self.nominal] / candidate.r2 + ptat[self.nominal])

        worst = {"trimmed": (-1.0, ""), "single": (-1.0, ""), "zero": -1.0, "crossing": -1.0, "crossing_single": -1.0,
                 "supply": 0.0, "vgs2": (math.inf, ""), "headroom": math.inf}
        levels = []
        for condition in self.conditions:
            ctat, ptat = terms[condition.name]
            currents, vgs1, vgs2, _, _ = diodes[condition.name]
            boxes, values = self.boxes((ctat, ptat), candidate.r2 * self.scales, candidate.r4)
            best = int(numpy.argmin(boxes))
            single_tc = float(self.boxes((ctat, ptat), numpy.array([candidate.r2]))[0][0])
            zero_tc = float(self.boxes((ctat, ptat), numpy.array([candidate.r2_zero]))[0][0])
            scale = float(self.scales[best])
            record = {"scale": scale, "tc": float(boxes[best]), "tc_single": single_tc, "tc_zero": zero_tc,
                      "vref_27": float(values[best, self.nominal]), "vgs2_hot": float(vgs2[self.hot])}
            candidate.corners[condition.name] = record
            if not condition.signoff:
                worst["crossing"] = max(worst["crossing"], record["tc"])
                worst["crossing_single"] = max(worst["crossing_single"], single_tc)
                continue
            levels.append(record["vref_27"])
            if record["tc"] > worst["trimmed"][0]:
                worst["trimmed"] = (record["tc"], condition.name)
            if single_tc > worst["single"][0]:
                worst["single"] = (single_tc, condition.name)
            worst["zero"] = max(worst["zero"], zero_tc)

            # supply and headroom with R4 trimmed to the target at 27 C
            branch = (vgs1 / (candidate.r2 * scale * self.shape(condition, candidate.r2_share))
                      + (vgs1 - vgs2) / (r1 * self.shape(condition, 1.0)))
            supply = float(numpy.max(4 * branch + 2 * AMPLIFIER_RATIO * currents)) + STARTUP_BUDGET_A
            worst["supply"] = max(worst["supply"], supply)
            held = TARGET_V * values[best] / values[best, self.nominal]
            headroom = float(numpy.min(condition.vdd - numpy.maximum(held, vgs1) - 4 * self.thermal))
            worst["headroom"] = min(worst["headroom"], headroom)
            if vgs2[self.hot] < worst["vgs2"][0]:
                worst["vgs2"] = (float(vgs2[self.hot]), condition.name)

        candidate.tc_trimmed, candidate.tc_trimmed_at = worst["trimmed"]
        candidate.tc_single, candidate.tc_single_at = worst["single"]
        candidate.tc_zero = worst["zero"]
        candidate.tc_crossing, candidate.tc_crossing_single = worst["crossing"], worst["crossing_single"]
        candidate.level_span = max(levels) / min(levels)
        candidate.supply = worst["supply"]
        candidate.vgs2_hot, candidate.vgs2_at = worst["vgs2"]
        candidate.headroom = worst["headroom"]
        candidate.area_um2 = resistor_area(self.resistors, self.sizing, candidate)
        candidate.pair_offset = self.pair_offset(candidate, diodes)
        candidate.reason = rejection(candidate, float(self.thermal[self.hot]))
        return candidate

    def single_tc(self, candidate, r1, r2, r2_share):
        """Worst box TC over the signoff corners of a candidate's unit with the given R1, R2 and R2 share."""
        worst = 0.0
        for condition in self.conditions:
            if not condition.signoff:
                continue
            pair = self.pair(condition, candidate.geometry, candidate.units, r1)
            if pair is None:
                return math.inf
            boxes, _ = self.boxes(self.terms(condition, pair, r1, r2_share, candidate.r4_share), numpy.array([r2]))
            worst = max(worst, float(boxes[0]))
        return worst

    def terms(self, condition, diodes, r1, r2_share, r4_share):
        """VREF/R4 = ctat/R2 + ptat over temperature, each carrying its resistors' shapes, R1 at 27 C and typical."""
        _, vgs1, vgs2, _, _ = diodes
        r4_shape = self.shape(condition, r4_share)
        return r4_shape * vgs1 / self.shape(condition, r2_share), r4_shape * (vgs1 - vgs2) / (r1 * self.shape(condition, 1.0))

    def boxes(self, terms, r2_values, r4=1.0):
        """Box TC in ppm/C for each R2 value, and VREF over [R2][temperature]."""
        ctat, ptat = terms
        values = r4 * (ctat[None, :] / r2_values[:, None] + ptat[None, :])
        boxes = (values.max(axis=1) - values.min(axis=1)) / (values[:, self.nominal] * self.span) * 1e6
        return boxes, values

    def pair_offset(self, candidate, diodes):
        _, _, _, table, logs = diodes[self.typical.name]
        row = numpy.array([self.nominal])
        unit_area = candidate.width_um * characterise.UNIT_L_UM * candidate.series
        sigma = []
        for count in (candidate.units, 8 * candidate.units):
            slope = float(table.slope(logs[row] - math.log(count), row)[0])
            sigma.append(self.mismatch.vgs_sigma(unit_area * count, slope))
        return math.hypot(*sigma)

    def run(self, geometries, unit_counts=M1_UNITS, currents=DIODE_CURRENTS_A, r2_shares=R2_RPPD_SHARES,
            r4_shares=R4_RPPD_SHARES):
        found = []
        for geometry in geometries:
            for units in unit_counts:
                for current in currents:
                    base = Candidate(geometry[0], geometry[2], units, current, 0.0, 0.0)
                    r1, diodes, reason = self.diodes(base)
                    for r2_share in r2_shares:
                        for r4_share in r4_shares:
                            candidate = dataclasses.replace(base, r2_share=r2_share, r4_share=r4_share, corners={})
                            if diodes is None:
                                candidate.r1, candidate.reason = r1, reason
                                found.append(candidate)
                            else:
                                found.append(self.evaluate(candidate, diodes, r1))
        return found


def resistor_area(resistors, sizing, candidate):
    """R1, both R2 and R4 in circuit, drawn in segments of each type's length, at the array pitch."""
    pitch = sizing.resistor_w_um + RESISTOR_SPACE_UM
    length = 0.0
    for kind in model.RESISTOR_TYPES:
        segment_l = sizing.segment_l_um(kind)
        ohms = resistors[kind].segment("typ", model.NOMINAL_C, sizing.resistor_w_um, segment_l)
        share = {"r1": 1.0 if kind == "rppd" else 0.0,
                 "r2": candidate.r2_share if kind == "rppd" else 1 - candidate.r2_share,
                 "r4": candidate.r4_share if kind == "rppd" else 1 - candidate.r4_share}
        total = candidate.r1 * share["r1"] + 2 * candidate.r2 * share["r2"] + candidate.r4 * share["r4"]
        length += total / ohms * (segment_l + 2 * RESISTOR_HEAD_UM)
    return length * pitch


def drawn_segments(sizing):
    """Every drawn segment by row (rppd, rhigh, R4 ladder) as (count, length), the trim units shorted at the drawn code included."""
    units = CODES - 1
    counts = {}
    for kind in model.RESISTOR_TYPES:
        counts[kind] = (sizing.segments("r1")[kind] + 2 * (sizing.segments("r2")[kind] + units * sizing.r2_unit()[kind])
                        + sizing.segments("r4")[kind])
    return {"rppd": (counts["rppd"], sizing.rppd_l_um), "rhigh": (counts["rhigh"], sizing.rhigh_l_um),
            "ladder": (sizing.r4_fixed_units + sum(sizing.r4_steps), sizing.r4_unit_l_um)}


def drawn_area(sizing):
    """The area of every drawn segment and the dummies, at the array pitch, routing and rings left out."""
    pitch = sizing.resistor_w_um + RESISTOR_SPACE_UM
    return sum((count + DUMMIES_A_ROW) * pitch * (length + 2 * RESISTOR_HEAD_UM)
               for count, length in drawn_segments(sizing).values() if count)


def rejection(candidate, thermal_hot):
    figures = (candidate.supply, candidate.headroom, candidate.vgs2_hot, candidate.level_span)
    if any(not math.isfinite(figure) for figure in figures):
        return "figures missing"
    faults = []
    if candidate.supply > SUPPLY_LIMIT_A:
        faults.append(f"supply {candidate.supply * 1e9:.0f} nA")
    if candidate.headroom < HEADROOM_MARGIN_V:
        faults.append(f"headroom {candidate.headroom * 1e3:.0f} mV")
    if candidate.vgs2_hot < VGS2_FLOOR_VT * thermal_hot:
        faults.append(f"VGS2 under 3VT at {candidate.vgs2_at}")
    if required_span(candidate.level_span) > LADDER_SPAN:
        faults.append("span beyond the R4 ladder")
    return "; ".join(faults)


def required_span(level_span):
    return level_span * (1 + 3 * MISMATCH_SIGMA) ** 2 * (1 + SPARE_STEP) ** 2


def tier(candidate):
    """0 within the tc and preferred supply, 1 within tc, 2 otherwise."""
    if candidate.tc_trimmed <= TC_LIMIT_PPM:
        return 0 if candidate.supply <= SUPPLY_PREFERRED_A else 1
    return 2


def choose(candidates):
    """The candidate of the best tier whose per-die worst-corner TC lies within TC_TIE_PPM of the least, with the
    least worst-corner TC for one R2 value among those."""
    eligible = [candidate for candidate in candidates if not candidate.reason]
    if not eligible:
        raise SolveError(f"every one of {len(candidates)} candidates was rejected")
    best_tier = min(tier(candidate) for candidate in eligible)
    eligible = [candidate for candidate in eligible if tier(candidate) == best_tier]
    least = min(candidate.tc_trimmed for candidate in eligible)
    close = [candidate for candidate in eligible if candidate.tc_trimmed <= least + TC_TIE_PPM]
    return min(close, key=lambda candidate: (candidate.tc_single, candidate.tc_trimmed, candidate.supply,
                                             candidate.width_um, candidate.series, candidate.units, candidate.current_a,
                                             candidate.r2_share, candidate.r4_share))


# ---------------------------------------------------------------------------
# Drawn network
# ---------------------------------------------------------------------------

def input_legs(candidate, sizing):
    """Amplifier input legs and devices per leg at M1's current density, the most gate area that VA still holds."""
    device_area = candidate.width_um * characterise.UNIT_L_UM
    room = NODE_GATE_UM2 - sizing.pulldown_units * device_area
    found = None
    for parallel in range(1, 17):
        series, remainder = divmod(parallel * candidate.series * AMPLIFIER_RATIO, candidate.units)
        if remainder or series < 1:
            continue
        if device_area * parallel * series <= room:
            found = (parallel, int(series))
    if found is None:
        raise SolveError(f"no amplifier input at M1's current density fits the {room:g} um2 of gate left on VA "
                         f"for W {candidate.width_um:g} um")
    return found


def input_offset(mismatch, sizing):
    """Sigma of the amplifier's input offset from MN3 and MN4 alone (Pelgrom)."""
    area = sizing.unit_w_um * sizing.unit_l_um * sizing.input_parallel * sizing.input_series
    return math.sqrt(2) * mismatch.vt_v_um / math.sqrt(area)


def segment_ohms(resistors, sizing, corner="typ", celsius=model.NOMINAL_C):
    return {kind: resistors[kind].segment(corner, celsius, sizing.resistor_w_um, sizing.segment_l_um(kind))
            for kind in model.RESISTOR_TYPES}


def split(ohms, total, share):
    """A resistance as whole segments of each type, about share of it in rppd.

    rhigh is rounded first and the rest filled with rppd, whose segments are
    the finer, so that the sum stays within half an rppd segment where rppd is
    used at all.
    """
    rhigh = round(total * (1 - share) / ohms["rhigh"])
    if share == 0:
        return {"rhigh": rhigh, "rppd": 0}
    return {"rhigh": rhigh, "rppd": max(0, round((total - rhigh * ohms["rhigh"]) / ohms["rppd"]))}


R2_RHIGH_REACH = 8


def r2_network(resistors, sizing, r2, share, judge=None):
    """R2's fixed part and trim unit, the drawn R2 at the nominal code.

    rhigh segments are coarse against R2, so the rhigh count of the fixed
    part is tried R2_RHIGH_REACH either side of its rounded value, the rest
    filled with rppd, and judge (R2 and its rppd share at the nominal code, to
    a figure) keeps the least. The unit keeps its rounded mix, so that a code
    moves R2 and not its mix. Without judge the rounded counts stand.
    """
    ohms = segment_ohms(resistors, sizing)
    unit = split(ohms, R2_CODE_STEP * r2, share)
    if sum(unit.values()) < 1:
        unit = {"rhigh": 0, "rppd": 1} if share >= 0.5 else {"rhigh": 1, "rppd": 0}
    options = []
    for unit_rhigh in (unit["rhigh"],):
        unit_rppd = max(0, round((R2_CODE_STEP * r2 - unit_rhigh * ohms["rhigh"]) / ohms["rppd"]))
        if unit_rhigh + unit_rppd < 1:
            continue
        unit_ohms = unit_rhigh * ohms["rhigh"] + unit_rppd * ohms["rppd"]
        fixed = split(ohms, r2 - R2_NOMINAL_UNITS * unit_ohms, share)
        for fixed_rhigh in {max(0, fixed["rhigh"] + offset) for offset in (range(-R2_RHIGH_REACH, R2_RHIGH_REACH + 1) if judge else (0,))}:
            remainder = r2 - R2_NOMINAL_UNITS * unit_ohms - fixed_rhigh * ohms["rhigh"]
            fixed_rppd = max(0, round(remainder / ohms["rppd"])) if share else 0
            if fixed_rhigh + fixed_rppd < 1:
                continue
            rhigh = fixed_rhigh + R2_NOMINAL_UNITS * unit_rhigh
            rppd = fixed_rppd + R2_NOMINAL_UNITS * unit_rppd
            total = rhigh * ohms["rhigh"] + rppd * ohms["rppd"]
            figure = judge(total, rppd * ohms["rppd"] / total) if judge else 0.0
            options.append((figure, fixed_rhigh, fixed_rppd, unit_rhigh, unit_rppd))
    if not options:
        raise SolveError("R2 leaves no fixed segment below its trim string")
    _, fixed_rhigh, fixed_rppd, unit_rhigh, unit_rppd = min(options)
    return {"r2_rhigh": fixed_rhigh, "r2_rppd": fixed_rppd, "r2_unit_rhigh": unit_rhigh, "r2_unit_rppd": unit_rppd,
            "r2_code": R2_NOMINAL_CODE}


def r4_network(resistors, sizing, r4, share):
    """R4's fixed segments and units and its thermometer steps, the drawn R4 at the nominal code.

    Each step is rounded down to whole units, so that no step exceeds its share.
    """
    ohms = segment_ohms(resistors, sizing)
    unit = resistors["rhigh"].segment("typ", model.NOMINAL_C, sizing.resistor_w_um, sizing.r4_unit_l_um)
    bottom = r4
    for percent in R4_STEPS_PERCENT[:R4_NOMINAL_CODE]:
        bottom /= 1 + percent / 100
    steps, total = [], bottom
    for percent in R4_STEPS_PERCENT:
        steps.append(max(1, math.floor(total * percent / 100 / unit)))
        total += steps[-1] * unit

    # the fixed part takes up the steps' rounding, so that the nominal code keeps R4
    fixed = r4 - sum(steps[:R4_NOMINAL_CODE]) * unit
    rppd = round(fixed * share / ohms["rppd"])
    rhigh = int((fixed - rppd * ohms["rppd"]) // ohms["rhigh"])
    units = round((fixed - rppd * ohms["rppd"] - rhigh * ohms["rhigh"]) / unit)
    if rhigh < 0 or units < 0:
        raise SolveError(f"R4 of {r4 / 1e6:.3f} MOhm is too small for its trim steps")
    return {"r4_rhigh": rhigh, "r4_rppd": rppd, "r4_fixed_units": units, "r4_steps": tuple(steps), "r4_code": R4_NOMINAL_CODE}


def switch_ron(source_v):
    """One switch device's on-resistance, interpolated in log between the table's source voltages."""
    points = SWITCH_RON_OHM
    if source_v >= points[-1][0]:
        raise SolveError(f"a trim switch's source sits at {source_v:.3f} V, above the {points[-1][0]:g} V that its table covers")
    for (low, low_ohm), (high, high_ohm) in zip(points, points[1:]):
        if source_v <= high:
            fraction = (source_v - low) / (high - low)
            return low_ohm * (high_ohm / low_ohm) ** fraction
    raise SolveError(f"no on-resistance for a source at {source_v:.3f} V")


def switch_counts(resistors, sizing):
    """Devices per trim switch, under its share of its segment at bcs and 125 C, R4's also within the line share at wcs and -40 C."""
    hot = {kind: resistors[kind].segment("bcs", 125.0, sizing.resistor_w_um, sizing.segment_l_um(kind)) for kind in model.RESISTOR_TYPES}
    sensitivity = SWITCH_SLOPE_PER_V * TARGET_V / LINE_SHARE_V_V

    # R4, whose closed switches all have their sources at VSS
    unit = resistors["rhigh"].segment("bcs", 125.0, sizing.resistor_w_um, sizing.r4_unit_l_um)
    r4_cold = model.resistance(resistors, sizing, "r4", "wcs", -40.0)
    line = math.ceil(len(sizing.r4_steps) * switch_ron(0.0) * sensitivity / r4_cold)
    r4_switches = [max(line, math.ceil(switch_ron(0.0) / (0.01 * step * unit))) for step in sizing.r4_steps]

    # R2, binary, each switch's source above the open segments below it. The
    # source is the share of VA across those segments, with every higher
    # segment shorted, and VA at most SWITCH_TOP_V.
    unit_hot = sum(count * hot[kind] for kind, count in sizing.r2_unit().items())
    fixed = model.resistance(resistors, sizing, "r2", "typ", model.NOMINAL_C, code=15)
    unit = model.resistance(resistors, sizing, "r2", "typ", model.NOMINAL_C, code=14) - fixed
    ron = [switch_ron(SWITCH_TOP_V * (2 ** bit - 1) * unit / (fixed + (2 ** bit - 1) * unit)) for bit in range(4)]
    r2_switches = [math.ceil(ron[bit] / (R2_RON_SHARE * 2 ** bit * unit_hot)) for bit in range(4)]
    return dataclasses.replace(sizing, r2_switches=tuple(r2_switches), r4_switches=tuple(r4_switches))


def provenance(path):
    """The writer line of the new sizing file, keeping the loop tool's part where the old file names it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError):
        text = ""
    found = re.search(r"(?m)^# Written by (.*)\.$", text)
    loop_part = "[compensation] by python -m solref loop"
    return f"{GENERATOR}, {loop_part}" if found and loop_part in found[1] else GENERATOR


def drawn(resistors, mismatch, sizing, candidate, search=None):
    """The candidate's sizes, with each resistance rounded to whole segments of its types and the trim strings sized.

    With a search, R2's rounding is chosen for the least worst-corner box TC
    of the drawn R1 and R2 at the nominal code.
    """
    ohms = segment_ohms(resistors, sizing)
    r1 = split(ohms, candidate.r1, 1.0)
    if sum(r1.values()) < 1:
        raise SolveError("R1 rounds to no segment")
    fields = {"r1_rhigh": r1["rhigh"], "r1_rppd": r1["rppd"]}
    judge = None
    if search is not None:
        r1_ohms = sum(count * ohms[kind] for kind, count in r1.items())
        judge = lambda r2, share: search.single_tc(candidate, r1_ohms, r2, share)
    fields |= r2_network(resistors, sizing, candidate.r2, candidate.r2_share, judge)
    fields |= r4_network(resistors, sizing, candidate.r4, candidate.r4_share)
    parallel, series = input_legs(candidate, sizing)
    solved = dataclasses.replace(sizing, unit_w_um=candidate.width_um, unit_l_um=characterise.UNIT_L_UM, unit_series=candidate.series,
                                 m1_units=candidate.units, input_parallel=parallel, input_series=series, **fields)
    return switch_counts(resistors, solved)


def level(devices, resistors, sizing, r4_share=0.0):
    """R4 redrawn so that VREF is the target at tt, 27 C and VDD 1.2 V with the mirror, at the nominal codes."""
    diodes = model.Diodes(devices, "tt", sizing)
    mirror = model.Mirror(devices, "tt", sizing)
    point = model.operating_point(diodes, resistors, sizing, "typ", model.NOMINAL_C, mirror, LEVEL_VDD)
    solved = dataclasses.replace(sizing, **r4_network(resistors, sizing, point.r4 * TARGET_V / point.vref, r4_share))
    return switch_counts(resistors, solved)


def slope_signs(devices, resistors, sizing):
    """Slopes of the two terms at 42.5 C at tt, in V per C, with their labels taken from the signs."""
    diodes = model.Diodes(devices, "tt", sizing)
    low, high = (model.operating_point(diodes, resistors, sizing, "typ", celsius) for celsius in (SLOPE_LOW_C, SLOPE_HIGH_C))
    span = SLOPE_HIGH_C - SLOPE_LOW_C
    ctat_slope = (high.r4 * high.vgs1 / high.r2 - low.r4 * low.vgs1 / low.r2) / span
    ptat_slope = (high.r4 * high.delta / high.r1 - low.r4 * low.delta / low.r1) / span
    if ctat_slope * ptat_slope >= 0:
        raise SolveError(f"the terms' slopes do not have opposite signs: R4·VGS1/R2 {ctat_slope * 1e3:+.4f} mV/C and "
                         f"R4·ΔVGS/R1 {ptat_slope * 1e3:+.4f} mV/C, so no R2 flattens VREF")
    names = ("R4·VGS1/R2", "R4·ΔVGS/R1")
    labels = names if ctat_slope < 0 else names[::-1]
    return labels, ctat_slope, ptat_slope


# ---------------------------------------------------------------------------
# Corner report of the drawn network, with the mirror
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CornerReport:
    name: str
    vref_27: float
    tc_ppm: float
    vgs2_hot: float
    three_vt_hot: float
    gm_id_ratio_cold: float
    supply_max: float
    headroom_min: float


def corner_report(devices, resistors, sizing, condition):
    """One R2 value and no trim, at a signoff corner or a crossing."""
    diodes = model.Diodes(devices, condition.process, sizing)
    mirror = model.Mirror(devices, condition.process, sizing)
    points = {
        celsius: model.operating_point(diodes, resistors, sizing, condition.res, celsius, mirror, condition.vdd, condition.scale_map)
        for celsius in diodes.temperatures
    }
    values = {celsius: point.vref for celsius, point in points.items()}
    hot, cold = points[max(points)], points[min(points)]
    gm_id = diodes.gm_id1(cold.celsius, cold.diode_current)
    supply = max(4 * point.output_current + 2 * AMPLIFIER_RATIO * point.diode_current + STARTUP_BUDGET_A for point in points.values())
    headroom = min(condition.vdd - max(point.vref, point.vgs1) - 4 * model.thermal_voltage(point.celsius) for point in points.values())
    return CornerReport(condition.name, values[model.NOMINAL_C], model.box_tc_ppm(values, max(values) - min(values)),
                        hot.vgs2, VGS2_FLOOR_VT * model.thermal_voltage(hot.celsius),
                        gm_id * diodes.slope_factor(cold.celsius) * model.thermal_voltage(cold.celsius), supply, headroom)


def worst(reports, key):
    """The report with the greatest key, the first such in name order where two are equal."""
    return max(sorted(reports, key=lambda report: report.name), key=key)


def check_budgets(reports):
    """Budgets of the drawn network at the signoff corners, untrimmed, so that a rounding or the mirror can't hide a miss."""
    faults = []
    for report in reports:
        if report.headroom_min < HEADROOM_MARGIN_V:
            faults.append(f"{report.name}: mirror headroom {report.headroom_min * 1e3:.0f} mV over 4·VT, below {HEADROOM_MARGIN_V * 1e3:.0f} mV")
        if report.vgs2_hot < report.three_vt_hot:
            faults.append(f"{report.name}: VGS2 at 125 C {report.vgs2_hot * 1e3:.1f} mV under 3·VT ({report.three_vt_hot * 1e3:.1f} mV)")
    if faults:
        raise SolveError("budgets not met: " + "; ".join(faults))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def rule(title):
    return ["", "-" * 100, title, "-" * 100]


def candidate_line(candidate, chosen):
    mark = "*" if candidate is chosen else " "
    head = (f"{mark} {candidate.width_um:4.2f} x{candidate.series} {candidate.units:2d} {candidate.current_a * 1e9:5.0f}"
            f" {candidate.r2_share:4.2f} {candidate.r4_share:4.2f}")
    if math.isnan(candidate.tc_trimmed):
        return f"{head}  {'':>67}  {candidate.reason}"
    return (f"{head} {candidate.tc_trimmed:7.1f} {candidate.tc_single:7.1f} {candidate.tc_crossing:7.1f} {candidate.level_span:6.3f}"
            f" {candidate.supply * 1e9:6.0f} {candidate.vgs2_hot * 1e3:5.0f} {candidate.headroom * 1e3:5.0f}"
            f" {candidate.pair_offset * 1e3:5.2f} {candidate.area_um2:7.0f}  {candidate.reason or 'kept'}")


def report_text(search, candidates, chosen, solved, labels, reports, crossing_reports, made_for=()):
    thermal_hot = float(search.thermal[search.hot])
    crossing_levels = [chosen.corners[condition.name]["vref_27"] for condition in search.conditions if not condition.signoff]
    lines = [
        "solve report, written by python -m solref solve",
        "",
        f"Target VREF {TARGET_V:.3f} V. Supply limit {SUPPLY_LIMIT_A * 1e9:.0f} nA, {SUPPLY_PREFERRED_A * 1e9:.0f} nA preferred,"
        f" start-up budget {STARTUP_BUDGET_A * 1e9:.0f} nA. VGS2 at 125 C at least 3·VT ({VGS2_FLOOR_VT * thermal_hot * 1e3:.1f} mV),"
        f" margin reported against 4·VT ({VGS2_MARGIN_VT * thermal_hot * 1e3:.1f} mV).",
        f"Each candidate has zero slope at {model.SLOPE_C:g} C at tt (R2 zero), a drawn R2 that is the one value best over the"
        f" eight signoff corners, and R4 for the target at tt.",
        f"The per-die R2 code is the best of {len(R2_SCALES)} codes from {R2_SCALES[0]:.3f} to {R2_SCALES[-1]:.3f} of the drawn R2"
        f" in equal steps. Crossings are rhigh and rppd at opposite ends of a joint 3-sigma contour, at each MOS section.",
        "",
        f"{labels[0]} is the falling term and {labels[1]} the rising term at {model.SLOPE_C:g} C at tt (drawn network).",
    ]
    if made_for:
        lines += ["", "Made for the kit and signoff corners below (name, process, resistor corner, supply, temperature).", *made_for]

    lines += rule("Chosen point")
    lines += [
        f"unit NMOS          W {chosen.width_um:g} um, {chosen.series} x L {characterise.UNIT_L_UM:g} um in series",
        f"M1, M2             {chosen.units} and {8 * chosen.units} units",
        f"diode current      {chosen.current_a * 1e9:.0f} nA at tt, 27 C",
        f"R1                 {chosen.r1 / 1e6:.3f} MOhm, rppd",
        f"R2A, R2B           {chosen.r2 / 1e6:.3f} MOhm each, {chosen.r2_share:.0%} rppd (zero slope at tt {chosen.r2_zero / 1e6:.3f} MOhm)",
        f"R4                 {chosen.r4 / 1e6:.3f} MOhm, {chosen.r4_share:.0%} rppd",
        f"worst box TC       {chosen.tc_trimmed:.1f} ppm/C with the per-die R2 code ({chosen.tc_trimmed_at}),"
        f" {chosen.tc_single:.1f} ppm/C with the drawn R2 ({chosen.tc_single_at}), {chosen.tc_zero:.1f} ppm/C with R2 zero",
        f"crossings          {chosen.tc_crossing:.1f} ppm/C with the per-die R2 code, {chosen.tc_crossing_single:.1f} ppm/C with the drawn R2",
        f"VREF span at 27 C  {chosen.level_span:.3f} (highest over lowest, each corner at its R2 code), {required_span(chosen.level_span):.3f}"
        f" with 3 sigma of a {MISMATCH_SIGMA:.1%} mismatch budget and a spare code at each end, against {LADDER_SPAN:.3f}"
        f" for the R4 ladder",
        f"crossings at 27 C  VREF from {min(crossing_levels):.4f} to {max(crossing_levels):.4f} V at their R2 codes, a span of"
        f" {max(crossing_levels) / min(crossing_levels):.3f}",
        f"supply             {chosen.supply * 1e9:.0f} nA worst, VREF held at the target",
        f"pair offset        {chosen.pair_offset * 1e3:.2f} mV sigma (Pelgrom, tt, 27 C)",
        f"resistor area      {drawn_area(solved):.0f} um2 for every drawn segment with two dummies a row, at a"
        f" {solved.resistor_w_um + RESISTOR_SPACE_UM:g} um pitch, routing and rings left out ({chosen.area_um2:.0f} um2"
        f" for the resistance in circuit)",
        f"amplifier inputs   {solved.input_parallel} {'leg' if solved.input_parallel == 1 else 'legs'} of {solved.input_series} devices, {input_offset(search.mismatch, solved) * 1e3:.2f} mV"
        f" offset sigma from MN3 and MN4",
    ]

    lines += rule("Search figures at each corner, ideal mirror, chosen point")
    lines.append(f"{'condition':<20} {'R2 code':>8} {'TC code':>8} {'TC drawn':>9} {'VREF 27':>8} {'VGS2 125':>9} {'over 3VT':>9} {'over 4VT':>9}")
    for name, record in chosen.corners.items():
        lines.append(f"{name:<20} {record['scale']:8.3f} {record['tc']:8.1f} {record['tc_single']:9.1f} {record['vref_27']:8.4f}"
                     f" {record['vgs2_hot'] * 1e3:9.1f} {(record['vgs2_hot'] - VGS2_FLOOR_VT * thermal_hot) * 1e3:9.1f}"
                     f" {(record['vgs2_hot'] - VGS2_MARGIN_VT * thermal_hot) * 1e3:9.1f}")

    lines += rule("Drawn network with the mirror table, drawn R2, no trim")
    lines.append(f"{'condition':<20} {'VREF 27':>8} {'TC':>7} {'VGS2 125':>9} {'over 3VT':>9} {'gm/Id nVT':>10} {'supply':>7} {'headroom':>9}")
    for report in reports + crossing_reports:
        lines.append(f"{report.name:<20} {report.vref_27:8.4f} {report.tc_ppm:7.1f} {report.vgs2_hot * 1e3:9.1f}"
                     f" {(report.vgs2_hot - report.three_vt_hot) * 1e3:9.1f} {report.gm_id_ratio_cold:10.3f}"
                     f" {report.supply_max * 1e9:7.0f} {report.headroom_min * 1e3:9.0f}")
    lines.append("gm/Id nVT is M1's gm/Id at -40 C times n·VT, 1 in weak inversion. Supply and headroom are untrimmed here.")

    lines += rule(f"Every candidate ({len(candidates)}), * chosen")
    lines.append(f"  {'W':>4} {'n':>2} {'M1':>2} {'I nA':>5} {'R2pd':>4} {'R4pd':>4} {'TCcode':>7} {'TCdrawn':>7} {'TCcross':>7}"
                 f" {'span':>6} {'supply':>6} {'VGS2':>5} {'head':>5} {'Vos':>5} {'area':>7}  verdict")
    order = sorted(candidates, key=lambda candidate: (candidate.width_um, candidate.series, candidate.units, candidate.current_a,
                                                      candidate.r2_share, candidate.r4_share))
    lines += [candidate_line(candidate, chosen) for candidate in order]
    lines.append("")
    lines.append("A rejected candidate names each budget it breaks: supply over the limit, mirror headroom under"
                 f" {HEADROOM_MARGIN_V * 1e3:.0f} mV, VGS2 at 125 C under 3·VT, or a VREF span that the R4 ladder can't hold.")
    lines.append("TC in ppm/C, span as a ratio, supply in nA, VGS2 at 125 C and headroom in mV, Vos (pair offset sigma) in mV, area in um2"
                 " of the resistance in circuit.")
    return "\n".join(lines) + "\n"
