# ---------------------------------------------------------------------------
# characterise.py : unit NMOS diode and PMOS mirror tables
# ---------------------------------------------------------------------------

import json
import math
import time
from pathlib import Path

from . import model, ngspice, sizing

GENERATOR = "python -m solref characterise"
DEVICES = sizing.ROOT / "design" / "devices.json"
WORK = sizing.ROOT / "build" / "characterise"

CORNERS     = model.MOS_SECTIONS
PARALLEL    = 8
POINTS      = 17
SPAN        = 5.0
WORKERS     = 5
WEAK_BELOW  = 8
VDD_MAX     = 1.32

TABLES = ("vgs1_v", "vgs8_v", "gm_id1", "gm_id8")
ROWS = ("n", "i0_a")

# mirror stack grid
MIRROR_LOW_A   = 10e-9
MIRROR_HIGH_A  = 400e-9
MIRROR_POINTS  = 11
VSD_LOW        = 0.10
VSD_STEP       = 0.05
VSD_POINTS     = 25
MIRROR_SUPPLY  = 1.5
RATIO_RANGE    = (0.5, 1.5)


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def temperatures():
    return sorted(set(range(-40, 126, 5)) | {27})


def currents(design):
    low = design / SPAN
    step = (SPAN * SPAN) ** (1 / (POINTS - 1))
    return [significant(low * step ** index) for index in range(POINTS)]


def significant(value):
    return float(f"{value:.7g}")


def micrometres(value):
    return f"{value:g}u"


def mirror_currents():
    step = (MIRROR_HIGH_A / MIRROR_LOW_A) ** (1 / (MIRROR_POINTS - 1))
    return [significant(MIRROR_LOW_A * step ** index) for index in range(MIRROR_POINTS)]


def drain_voltages():
    return [round(VSD_LOW + VSD_STEP * index, 6) for index in range(VSD_POINTS)]


def lib_line(kit, corner):
    return f".lib {ngspice.kit_root(kit) / ngspice.MODELS / 'cornerMOSlv.lib'} mos_{corner}"


def nmos(name, drain, gate, unit):
    return f"{name} {drain} {gate} 0 0 sg13_lv_nmos w={micrometres(unit[0])} l={micrometres(unit[1])}"


def probe(instance):
    return f"@n.{instance}.nsg13_lv_nmos[gm]"


def pmos_stack(name, drain, gate, source, geometry):
    """Series PMOS from source to drain, bulk at the source."""
    width, length, series = geometry
    nodes = [source] + [f"{name}_{index}" for index in range(1, series)] + [drain]
    return [
        f"{name}_{index} {nodes[index + 1]} {gate} {nodes[index]} {source} sg13_lv_pmos w={micrometres(width)} l={micrometres(length)}"
        for index in range(series)
    ]


# ---------------------------------------------------------------------------
# Diode decks
# ---------------------------------------------------------------------------

def deck(kit, corner, unit, celsius_list, current_list):
    lines = [
        f"* solref characterise : unit NMOS diodes, mos_{corner}",
        lib_line(kit, corner),
        "",
    ]
    for index, current in enumerate(current_list):
        lines += [
            f"* {current:.7g} A",
            f"i1_{index} 0 d1_{index} {current:.7g}",
            nmos(f"xu1_{index}", f"d1_{index}", f"d1_{index}", unit),
            f"i8_{index} 0 d8_{index} {current:.7g}",
        ]
        lines += [nmos(f"xu8_{index}_{copy}", f"d8_{index}", f"d8_{index}", unit) for copy in range(PARALLEL)]
        lines.append("")

    lines += [
        ".control",
        "set numdgt=9",
        "foreach celsius " + " ".join(str(celsius) for celsius in celsius_list),
        "  option temp = $celsius",
        "  op",
        '  echo "temp_c = $celsius"',
    ]
    for index in range(len(current_list)):
        summed = " + ".join(probe(f"xu8_{index}_{copy}") for copy in range(PARALLEL))
        lines += [
            f"  let vgs1_i{index} = v(d1_{index})",
            f"  let vgs8_i{index} = v(d8_{index})",
            f"  let gm1_i{index} = {probe(f'xu1_{index}')}",
            f"  let gm8_i{index} = {summed}",
            f"  print vgs1_i{index} vgs8_i{index} gm1_i{index} gm8_i{index}",
        ]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect(values, celsius_list, current_list, where):
    echoed = values.get("temp_c", [])
    if echoed != [float(celsius) for celsius in celsius_list]:
        raise CharacteriseError(f"{where}: ran temperatures {echoed}, expected {list(celsius_list)}")

    raw = {}
    for quantity in ("vgs1", "vgs8", "gm1", "gm8"):
        raw[quantity] = []
        for index in range(len(current_list)):
            name = f"{quantity}_i{index}"
            column = values.get(name, [])
            if len(column) != len(celsius_list):
                raise CharacteriseError(f"{where}: {name} has {len(column)} values, expected {len(celsius_list)}")
            raw[quantity].append(column)

    table = {key: [] for key in TABLES}
    for row, celsius in enumerate(celsius_list):
        limit = 1 / model.thermal_voltage(celsius)
        for key in TABLES:
            table[key].append([])
        for index, current in enumerate(current_list):
            vgs1, vgs8 = raw["vgs1"][index][row], raw["vgs8"][index][row]
            gm1, gm8 = raw["gm1"][index][row], raw["gm8"][index][row]
            point = f"{where}: {celsius} C, {current:.4g} A"

            # sanity of every operating point
            if not 0 < vgs1 < VDD_MAX:
                raise CharacteriseError(f"{point}: 1x VGS = {vgs1:.4g} V is outside 0 to {VDD_MAX} V")
            if not 0 < vgs8 < vgs1:
                raise CharacteriseError(f"{point}: 8x VGS = {vgs8:.4g} V is not between 0 and the 1x VGS {vgs1:.4g} V")
            if gm1 <= 0 or gm8 <= 0:
                raise CharacteriseError(f"{point}: gm is not positive (1x {gm1:.4g} S, 8x {gm8:.4g} S)")
            if gm1 / current > limit:
                raise CharacteriseError(f"{point}: 1x gm/Id = {gm1 / current:.4g} /V is above the 1/VT limit {limit:.4g} /V")

            table["vgs1_v"][-1].append(vgs1)
            table["vgs8_v"][-1].append(vgs8)
            table["gm_id1"][-1].append(gm1 / current)
            table["gm_id8"][-1].append(gm8 / current)
    return table


def derive(table, celsius_list, current_list, unit):
    """Slope factor and specific current of the 1x at the first current."""
    width, length = unit
    current = current_list[0]
    slopes, specifics = [], []
    for row, celsius in enumerate(celsius_list):
        thermal = model.thermal_voltage(celsius)
        slope = 1 / (table["gm_id1"][row][0] * thermal)
        vgs = table["vgs1_v"][row][0]
        slopes.append(slope)
        specifics.append(current * math.exp(-vgs / (slope * thermal)) * length / width)
    return slopes, specifics


def simulate(kit, corners, unit, celsius_list, current_list, work, workers=WORKERS):
    work = Path(work)
    jobs = [(deck(kit, corner, unit, celsius_list, current_list), work / corner) for corner in corners]
    results = ngspice.run_many(jobs, workers=workers, kit=kit)
    return {
        corner: collect(values, celsius_list, current_list, str(work / corner / "deck.sp"))
        for corner, values in zip(corners, results)
    }


# ---------------------------------------------------------------------------
# Mirror decks
# ---------------------------------------------------------------------------

def mirror_deck(kit, corner, geometry, celsius_list, current, vsd_list):
    # The copies' gates are driven from a unity buffer on the reference gate.
    # Shared directly, the gate leakage of every copy comes out of the
    # reference current and pulls the ratio down, by 0.8 % at ss, 27 C, 10 nA.
    lines = [
        f"* solref characterise : PMOS mirror stack output ratio, mos_{corner}, {current:.7g} A",
        lib_line(kit, corner),
        "",
        f"vsup vdd 0 {MIRROR_SUPPLY}",
        f"iref g 0 {current:.7g}",
        "ecopy c 0 g 0 1",
        *pmos_stack("xref", "g", "g", "vdd", geometry),
        "",
    ]
    for step, vsd in enumerate(vsd_list):
        lines.append(f"vd{step} d{step} 0 {MIRROR_SUPPLY - vsd:.6g}")
        lines += pmos_stack(f"xout{step}", f"d{step}", "c", "vdd", geometry)

    names = [f"ratio_v{step}" for step in range(len(vsd_list))]
    lines += [
        "",
        ".control",
        "set numdgt=9",
        "foreach celsius " + " ".join(str(celsius) for celsius in celsius_list),
        "  option temp = $celsius",
        "  op",
        '  echo "temp_c = $celsius"',
        f"  let vsg = {MIRROR_SUPPLY} - v(g)",
        *(f"  let ratio_v{step} = i(vd{step}) / {current:.7g}" for step in range(len(vsd_list))),
        "  print vsg " + " ".join(names),
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mirror_collect(values, celsius_list, current, vsd_list, where):
    echoed = values.get("temp_c", [])
    if echoed != [float(celsius) for celsius in celsius_list]:
        raise CharacteriseError(f"{where}: ran temperatures {echoed}, expected {list(celsius_list)}")

    def column(name):
        found = values.get(name, [])
        if len(found) != len(celsius_list):
            raise CharacteriseError(f"{where}: {name} has {len(found)} values, expected {len(celsius_list)}")
        return found

    ratios = []
    for row, celsius in enumerate(celsius_list):
        point = f"{where}: {celsius} C, {current:.4g} A"
        vsg = column("vsg")[row]
        if not 0 < vsg < MIRROR_SUPPLY:
            raise CharacteriseError(f"{point}: reference VSG = {vsg:.4g} V is outside 0 to {MIRROR_SUPPLY} V")
        line = [column(f"ratio_v{step}")[row] for step in range(len(vsd_list))]
        for vsd, ratio in zip(vsd_list, line):
            if not RATIO_RANGE[0] < ratio < RATIO_RANGE[1]:
                raise CharacteriseError(f"{point}, VSD {vsd:g} V: output ratio {ratio:.6g} is outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
        ratios.append(line)
    return ratios


def mirror_jobs(kit, corners, geometry, celsius_list, current_list, vsd_list, work):
    """One deck per section and current. A deck holding every current took over ten minutes to converge."""
    work = Path(work)
    return [
        (mirror_deck(kit, corner, geometry, celsius_list, current, vsd_list), work / f"mirror_{corner}_{index}")
        for corner in corners for index, current in enumerate(current_list)
    ]


def mirror_tables(results, corners, celsius_list, current_list, vsd_list, work):
    """Output ratios by section as [temperature][current][VSD], from results in the order of mirror_jobs."""
    work = Path(work)
    results = iter(results)
    tables = {}
    for corner in corners:
        columns = [
            mirror_collect(next(results), celsius_list, current, vsd_list, str(work / f"mirror_{corner}_{index}" / "deck.sp"))
            for index, current in enumerate(current_list)
        ]
        tables[corner] = [[column[row] for column in columns] for row in range(len(celsius_list))]
    return tables


# ---------------------------------------------------------------------------
# Slope check from the VGS difference
# ---------------------------------------------------------------------------

def slope_deck(kit, corner, unit, current, celsius):
    # The gates follow the drains 0.4 V lower, so both devices stay saturated.
    # A diode-connected 8x sits at a few VT in deep weak inversion, where the
    # drain term of the weak-inversion law would distort the VGS difference.
    lines = [
        f"* solref characterise : 1x and 8x VGS difference, mos_{corner}",
        lib_line(kit, corner),
        "",
    ]
    for size in (1, PARALLEL):
        lines += [
            f"i{size} 0 d{size} {current:.7g}",
            f"e{size} g{size} s{size} d{size} 0 1",
            f"v{size} s{size} 0 -0.4",
        ]
        lines += [nmos(f"xu{size}_{copy}", f"d{size}", f"g{size}", unit) for copy in range(size)]
        lines.append("")
    lines += [
        ".control",
        "set numdgt=9",
        f"option temp = {celsius}",
        "op",
        "let delta_vgs = v(g1) - v(g8)",
        "print delta_vgs",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delta_slope(kit, folder, unit, current, celsius=27, corner="tt"):
    values = ngspice.run(slope_deck(kit, corner, unit, current, celsius), folder, kit)
    difference = values.get("delta_vgs", [])
    if len(difference) != 1:
        raise CharacteriseError(f"{Path(folder) / 'deck.sp'}: expected one delta_vgs, got {difference}")
    return difference[0] / (model.thermal_voltage(celsius) * math.log(PARALLEL))


def agree(n_gm, n_delta, tolerance=0.05):
    if n_gm <= 0 or n_delta <= 0:
        raise CharacteriseError(f"slope factors must be positive (gm/Id {n_gm}, VGS difference {n_delta})")
    return abs(n_gm - n_delta) <= tolerance * min(n_gm, n_delta)


# ---------------------------------------------------------------------------
# devices.json
# ---------------------------------------------------------------------------

def dumps(devices):
    def compact(value):
        return json.dumps(value, separators=(", ", ": "))

    lines = ["{"]
    top = list(devices.items())
    for position, (key, value) in enumerate(top):
        comma = "," if position < len(top) - 1 else ""
        if key == "mirror":
            lines += mirror_lines(value, compact)
            lines[-1] += comma
            continue
        if key != "corners":
            lines.append(f" {json.dumps(key)}: {compact(value)}{comma}")
            continue
        lines.append(' "corners": {')
        corners = list(value.items())
        for place, (corner, data) in enumerate(corners):
            lines.append(f"  {json.dumps(corner)}: {{")
            fields = list(data.items())
            for slot, (field, numbers) in enumerate(fields):
                end = "," if slot < len(fields) - 1 else ""
                if numbers and isinstance(numbers[0], list):
                    rows = ",\n    ".join(compact(row) for row in numbers)
                    lines.append(f"   {json.dumps(field)}: [\n    {rows}]{end}")
                else:
                    lines.append(f"   {json.dumps(field)}: {compact(numbers)}{end}")
            lines.append("  }" + ("," if place < len(corners) - 1 else ""))
        lines.append(" }" + comma)
    lines.append("}")
    return "\n".join(lines) + "\n"


def mirror_lines(mirror, compact):
    """The mirror section with one line per temperature and current."""
    lines = [' "mirror": {']
    for key, value in mirror.items():
        if key != "corners":
            lines.append(f"  {json.dumps(key)}: {compact(value)},")
    lines.append('  "corners": {')
    corners = list(mirror["corners"].items())
    for place, (corner, data) in enumerate(corners):
        lines.append(f"   {json.dumps(corner)}: {{")
        fields = list(data.items())
        for slot, (field, cube) in enumerate(fields):
            blocks = []
            for rows in cube:
                blocks.append("[" + ",\n      ".join(compact(row) for row in rows) + "]")
            end = "," if slot < len(fields) - 1 else ""
            lines.append(f"    {json.dumps(field)}: [\n     " + ",\n     ".join(blocks) + f"]{end}")
        lines.append("   }" + ("," if place < len(corners) - 1 else ""))
    lines += ["  }", " }"]
    return lines


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return significant(value)


def characterise(kit="ihp-sg13g2", current=20e-9, output=DEVICES, work=WORK, sizing_path=sizing.SIZING, workers=WORKERS):
    if not current > 0:
        raise CharacteriseError(f"the design current must be positive, not {current}")
    values = sizing.load(sizing_path)
    unit = (values.unit_w_um, values.unit_l_um)
    celsius_list = temperatures()
    current_list = currents(current)

    geometry = (values.mirror_w_um, values.mirror_l_um, values.mirror_series)
    mirror_list = mirror_currents()
    vsd_list = drain_voltages()

    # n and I0 come from an extra point below the grid, because the unit is
    # still in moderate inversion at the grid's lowest current.
    weak = significant(current_list[0] / WEAK_BELOW)
    work = Path(work)
    diode_jobs = [(deck(kit, corner, unit, celsius_list, [weak] + current_list), work / corner) for corner in CORNERS]
    stack_jobs = mirror_jobs(kit, CORNERS, geometry, celsius_list, mirror_list, vsd_list, work)
    start = time.monotonic()
    results = ngspice.run_many(diode_jobs + stack_jobs, workers=workers, kit=kit)
    elapsed = time.monotonic() - start

    tables = {
        corner: collect(result, celsius_list, [weak] + current_list, str(work / corner / "deck.sp"))
        for corner, result in zip(CORNERS, results)
    }
    ratios = mirror_tables(results[len(diode_jobs):], CORNERS, celsius_list, mirror_list, vsd_list, work)

    corners = {}
    for corner in CORNERS:
        table = {key: [row[1:] for row in rows] for key, rows in tables[corner].items()}
        deepest = {key: [row[:1] for row in rows] for key, rows in tables[corner].items()}
        slopes, specifics = derive(deepest, celsius_list, [weak], unit)
        corners[corner] = {key: rounded(table[key]) for key in TABLES}
        corners[corner]["n"] = rounded(slopes)
        corners[corner]["i0_a"] = rounded(specifics)

    devices = {
        "generator": GENERATOR,
        "kit": kit,
        "unit": {"w_um": unit[0], "l_um": unit[1]},
        "design_current_a": significant(current),
        "weak_current_a": weak,
        "temperatures_c": celsius_list,
        "currents_a": current_list,
        "corners": corners,
        "mirror": {
            "w_um": geometry[0],
            "l_um": geometry[1],
            "series": geometry[2],
            "currents_a": mirror_list,
            "vsd_v": vsd_list,
            "corners": {corner: {"ratio": rounded(ratios[corner])} for corner in CORNERS},
        },
    }
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(dumps(devices))
    load(output)
    return devices, elapsed


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def numbers(path, key, value, length=None):
    if not isinstance(value, list):
        raise CharacteriseError(f"{path}: {key} is not a list")
    if length is not None and len(value) != length:
        raise CharacteriseError(f"{path}: {key} has {len(value)} values, expected {length}")
    for position, item in enumerate(value):
        if not number(item):
            raise CharacteriseError(f"{path}: {key}[{position}] = {item!r} is not a number")
    return value


def ascending(path, key, values):
    numbers(path, key, values)
    if not values:
        raise CharacteriseError(f"{path}: {key} is empty")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharacteriseError(f"{path}: {key} is not strictly ascending")
    return values


def field(path, table, key, where=""):
    if not isinstance(table, dict) or key not in table:
        raise CharacteriseError(f"{path}: missing key {where}{key}")
    return table[key]


def load(path=DEVICES):
    path = Path(path)
    try:
        devices = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file; run {GENERATOR}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: can't be read ({error})") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(devices, dict):
        raise CharacteriseError(f"{path}: the top level is not an object")

    for key in ("generator", "kit"):
        if not isinstance(field(path, devices, key), str):
            raise CharacteriseError(f"{path}: {key} is not a string")
    unit = field(path, devices, "unit")
    for key in ("w_um", "l_um"):
        value = field(path, unit, key, "unit.")
        if not number(value) or value <= 0:
            raise CharacteriseError(f"{path}: unit.{key} = {value!r} is not a positive number")
    design = field(path, devices, "design_current_a")
    if not number(design) or design <= 0:
        raise CharacteriseError(f"{path}: design_current_a = {design!r} is not a positive number")

    celsius_list = ascending(path, "temperatures_c", field(path, devices, "temperatures_c"))
    current_list = ascending(path, "currents_a", field(path, devices, "currents_a"))
    if current_list[0] <= 0:
        raise CharacteriseError(f"{path}: currents_a must be positive")

    corners = field(path, devices, "corners")
    for corner in CORNERS:
        data = field(path, corners, corner, "corners.")
        for key in TABLES:
            rows = field(path, data, key, f"corners.{corner}.")
            if not isinstance(rows, list) or len(rows) != len(celsius_list):
                count = len(rows) if isinstance(rows, list) else "no"
                raise CharacteriseError(f"{path}: corners.{corner}.{key} has {count} rows, expected {len(celsius_list)}")
            for row, values in enumerate(rows):
                numbers(path, f"corners.{corner}.{key}[{row}]", values, len(current_list))
        for key in ROWS:
            numbers(path, f"corners.{corner}.{key}", field(path, data, key, f"corners.{corner}."), len(celsius_list))
    load_mirror(path, field(path, devices, "mirror"), len(celsius_list))
    return devices


def load_mirror(path, mirror, temperature_count):
    for key in ("w_um", "l_um"):
        value = field(path, mirror, key, "mirror.")
        if not number(value) or value <= 0:
            raise CharacteriseError(f"{path}: mirror.{key} = {value!r} is not a positive number")
    series = field(path, mirror, "series", "mirror.")
    if not isinstance(series, int) or isinstance(series, bool) or series < 1:
        raise CharacteriseError(f"{path}: mirror.series = {series!r} is not a positive whole number")

    # quadratic interpolation needs three points on each axis
    grids = {}
    for key in ("currents_a", "vsd_v"):
        values = ascending(path, f"mirror.{key}", field(path, mirror, key, "mirror."))
        if len(values) < 3:
            raise CharacteriseError(f"{path}: mirror.{key} has {len(values)} values, at least 3 are needed")
        if values[0] <= 0:
            raise CharacteriseError(f"{path}: mirror.{key} must be positive")
        grids[key] = values

    corners = field(path, mirror, "corners", "mirror.")
    for corner in CORNERS:
        where = f"mirror.corners.{corner}"
        cube = field(path, field(path, corners, corner, "mirror.corners."), "ratio", f"{where}.")
        if not isinstance(cube, list) or len(cube) != temperature_count:
            count = len(cube) if isinstance(cube, list) else "no"
            raise CharacteriseError(f"{path}: {where}.ratio has {count} rows, expected {temperature_count}")
        for row, rows in enumerate(cube):
            if not isinstance(rows, list) or len(rows) != len(grids["currents_a"]):
                count = len(rows) if isinstance(rows, list) else "no"
                raise CharacteriseError(f"{path}: {where}.ratio[{row}] has {count} rows, expected {len(grids['currents_a'])}")
            for index, values in enumerate(rows):
                key = f"{where}.ratio[{row}][{index}]"
                numbers(path, key, values, len(grids["vsd_v"]))
                for position, value in enumerate(values):
                    if value <= 0:
                        raise CharacteriseError(f"{path}: {key}[{position}] = {value!r} is not positive")
