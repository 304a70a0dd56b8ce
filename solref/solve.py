# ---------------------------------------------------------------------------
# solve.py : zero-slope resistor ratios of the reference core
# ---------------------------------------------------------------------------

import dataclasses
import math

from . import model

TARGET_V = 0.500
SUPPLY_LIMIT_A = 1.5e-6
STARTUP_BUDGET_A = 60e-9
HEADROOM_MARGIN_V = 0.050
LOW = SLOPE_LOW_C = 40.0
HIGH = SLOPE_HIGH_C = 45.0
LEVEL_VDD = 1.2


class SolveError(model.ModelError):
    pass


@dataclasses.dataclass(frozen=True)
class Terms:
    ctat: str
    ptat: str
    vgs1_slope: float      # V per C
    delta_slope: float     # V per C
    ratio: float           # R2/R1 for zero slope
    mirror_slope: float = 0.0  # I3/I1, relative per C


@dataclasses.dataclass(frozen=True)
class CornerReport:
    name: str
    vref_27: float
    tc_ppm: float
    vgs2_hot: float
    four_vt_hot: float
    gm_id_ratio_cold: float
    supply_max: float
    headroom_min: float


def slope_points(diodes, rhigh, sizing, res_corner="typ", mirror=None, vdd=None):
    return tuple(model.operating_point(diodes, rhigh, sizing, res_corner, celsius, mirror, vdd) for celsius in (SLOPE_LOW_C, SLOPE_HIGH_C))


def mirror_slope(low, high):
    return (math.log(high.mirror_ratio) - math.log(low.mirror_ratio)) / (SLOPE_HIGH_C - SLOPE_LOW_C)


def slopes(diodes, rhigh, sizing, res_corner="typ", mirror=None, vdd=None):
    """dVGS1/dT and dΔVGS/dT at the slope point, each at the diode current of its temperature.

    VREF scales with the mirror's I3/I1, so with a mirror table each slope also
    carries its own level times the relative slope of that ratio.
    """
    low, high = slope_points(diodes, rhigh, sizing, res_corner, mirror, vdd)
    span = SLOPE_HIGH_C - SLOPE_LOW_C
    relative = mirror_slope(low, high)
    return ((high.vgs1 - low.vgs1) / span + relative * (low.vgs1 + high.vgs1) / 2,
            (high.delta - low.delta) / span + relative * (low.delta + high.delta) / 2)


def zero_slope(vgs1_slope, delta_slope):
    """R2/R1 that cancels the slope of VGS1/R2 + ΔVGS/R1, with the terms' labels taken from their signs."""
    if vgs1_slope * delta_slope >= 0:
        raise SolveError(f"the terms' slopes do not have opposite signs: VGS1 {vgs1_slope * 1e3:+.4f} mV/C and "
                         f"ΔVGS {delta_slope * 1e3:+.4f} mV/C, so no R2/R1 flattens VREF")
    names = ("VGS1/R2", "ΔVGS/R1")
    ctat, ptat = names if vgs1_slope < 0 else names[::-1]
    return Terms(ctat, ptat, vgs1_slope, delta_slope, -vgs1_slope / delta_slope)


def solve(diodes, rhigh, sizing, mirror=None):
    """R2 for zero slope and R4 for the target level, at tt, typical rhigh and, with a mirror table, VDD 1.2 V."""
    vdd = None if mirror is None else LEVEL_VDD
    terms = zero_slope(*slopes(diodes, rhigh, sizing, "typ", mirror, vdd))
    terms = dataclasses.replace(terms, mirror_slope=mirror_slope(*slope_points(diodes, rhigh, sizing, "typ", mirror, vdd)))
    r2_segments = max(1, round(terms.ratio * sizing.r1_segments))
    trial = dataclasses.replace(sizing, r2_segments=r2_segments)

    # I3/I1 is taken with VREF at the target, which R4 is solved for, so the
    # incoming R4 does not matter.
    point = model.operating_point(diodes, rhigh, trial, "typ", model.NOMINAL_C)
    ratio = 1.0
    if mirror is not None:
        ratio = (mirror.ratio(model.NOMINAL_C, point.branch_current, vdd - TARGET_V)
                 / mirror.ratio(model.NOMINAL_C, point.branch_current, vdd - point.vgs1))
    segment = rhigh.segment("typ", model.NOMINAL_C, sizing.resistor_w_um, sizing.segment_l_um)
    r4_segments = max(1, round(TARGET_V / (point.branch_current * ratio * segment)))
    return terms, dataclasses.replace(trial, r4_segments=r4_segments)


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------

def corner_report(devices, rhigh, sizing, corner):
    diodes = model.Diodes(devices, corner.process)
    mirror = model.Mirror(devices, corner.process, sizing)
    points = {
        celsius: model.operating_point(diodes, rhigh, sizing, corner.res, celsius, mirror, corner.vdd)
        for celsius in diodes.temperatures
    }
    values = {celsius: point.vref for celsius, point in points.items()}
    hot, cold = points[max(points)], points[min(points)]
    slope_factor = devices["corners"][corner.process]["n"][diodes.row(cold.celsius)]
    gm_id = diodes.gm_id1(cold.celsius, cold.diode_current)
    supply = max(4 * point.branch_current + 2 * point.diode_current + STARTUP_BUDGET_A for point in points.values())
    headroom = min(corner.vdd - max(point.vref, point.vgs1) - 4 * model.thermal_voltage(point.celsius) for point in points.values())
    return CornerReport(corner.name, values[model.NOMINAL_C], model.box_tc_ppm(values, max(values) - min(values)),
                        hot.vgs2, 4 * model.thermal_voltage(hot.celsius), gm_id * slope_factor * model.thermal_voltage(cold.celsius),
                        supply, headroom)


def worst(reports, key):
    """The report with the greatest key; the first such in name order where two are equal."""
    return max(sorted(reports, key=lambda report: report.name), key=key)


def check_budgets(reports):
    faults = []
    for report in reports:
        if report.supply_max > SUPPLY_LIMIT_A:
            faults.append(f"{report.name}: supply current {report.supply_max * 1e9:.0f} nA over {SUPPLY_LIMIT_A * 1e9:.0f} nA")
        if report.headroom_min < HEADROOM_MARGIN_V:
            faults.append(f"{report.name}: mirror headroom {report.headroom_min * 1e3:.0f} mV over 4·VT, below {HEADROOM_MARGIN_V * 1e3:.0f} mV")
    if faults:
        raise SolveError("budgets not met: " + "; ".join(faults))


def report_text(terms, sizing, reports, rhigh):
    segment = rhigh.segment("typ", model.NOMINAL_C, sizing.resistor_w_um, sizing.segment_l_um)
    lines = [
        "solref solve report",
        "Written by python -m solref solve.",
        "",
        f"Slope point {model.SLOPE_C} C at tt with typical rhigh.",
        f"  VGS1 slope      {terms.vgs1_slope * 1e3:+.4f} mV/C, so {terms.ctat if terms.vgs1_slope < 0 else terms.ptat} is the "
        f"{'CTAT' if terms.vgs1_slope < 0 else 'PTAT'} term",
        f"  dVGS slope      {terms.delta_slope * 1e3:+.4f} mV/C, so {terms.ptat if terms.delta_slope > 0 else terms.ctat} is the "
        f"{'PTAT' if terms.delta_slope > 0 else 'CTAT'} term",
        f"  I3/I1 slope     {terms.mirror_slope * 1e6:+.2f} ppm/C at VDD {LEVEL_VDD} V, in both slopes above",
        f"  R2/R1           {terms.ratio:.4f} for zero slope",
        "",
        f"Resistors in segments of {segment / 1e3:.2f} kOhm at 27 C (typ).",
        f"  R1  {sizing.r1_segments:4d}  {sizing.r1_segments * segment / 1e6:.3f} MOhm",
        f"  R2  {sizing.r2_segments:4d}  {sizing.r2_segments * segment / 1e6:.3f} MOhm",
        f"  R4  {sizing.r4_segments:4d}  {sizing.r4_segments * segment / 1e6:.3f} MOhm",
        "",
        "Per signoff corner, untrimmed, from the equation.",
        f"  {'corner':20s} {'VREF 27 C':>10s} {'box TC':>8s} {'VGS2 125':>9s} {'4VT 125':>8s} {'gm/Id -40':>10s} {'supply':>8s} {'headroom':>9s}",
        f"  {'':20s} {'V':>10s} {'ppm/C':>8s} {'mV':>9s} {'mV':>8s} {'x 1/nVT':>10s} {'nA':>8s} {'mV':>9s}",
    ]
    for report in reports:
        lines.append(f"  {report.name:20s} {report.vref_27:10.4f} {report.tc_ppm:8.1f} {report.vgs2_hot * 1e3:9.1f} "
                     f"{report.four_vt_hot * 1e3:8.1f} {report.gm_id_ratio_cold:10.3f} {report.supply_max * 1e9:8.0f} {report.headroom_min * 1e3:9.0f}")
    highest = worst(reports, lambda report: report.tc_ppm)
    lowest = worst(reports, lambda report: -(report.vgs2_hot - report.four_vt_hot))
    lines += ["",
              f"Worst box TC {highest.tc_ppm:.1f} ppm/C at {highest.name}.",
              f"Least VGS2 margin {(lowest.vgs2_hot - lowest.four_vt_hot) * 1e3:+.1f} mV over 4·VT at {lowest.name}.",
              "VREF includes the mirror's I3/I1 at the corner's VDD.",
              "Supply current counts four mirror branches, two amplifier branches at the diode current and 60 nA of start-up.",
              "Headroom is the corner's VDD less the higher of VREF and VB, less 4·VT, least over -40 to 125 C."]
    return "\n".join(lines) + "\n"
