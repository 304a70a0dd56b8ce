# ---------------------------------------------------------------------------
# characterise.py : unit NMOS diode and PMOS mirror tables
# ---------------------------------------------------------------------------

import json
import math
import os
import time
from pathlib import Path

from . import model, ngspice, record, sizing

GENERATOR = "python -m solref characterise"
DEVICES = sizing.ROOT / "design" / "devices.json"
WORK = sizing.ROOT / "build" / "characterise"

CORNERS     = model.MOS_SECTIONS
WORKERS     = os.cpu_count() or 1
VDD_MAX     = 1.32
PARALLEL    = 8

# unit stacks, each L = 10 um device of the kit's fitted range
WIDTHS      = (0.5, 0.7, 1.0)
SERIES      = (2, 3, 4)
UNIT_L_UM   = 10.0

# current of one stack, from M2's share at the coldest, lowest corner to M1's at the hottest
CURRENT_LOW_A    = 0.2e-9
PER_DECADE       = 8
CURRENT_POINTS   = 28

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


def currents():
    return [significant(CURRENT_LOW_A * 10 ** (index / PER_DECADE)) for index in range(CURRENT_POINTS)]


def geometries(sizing_values=None):
    """Every unit of the search, and the sized one where it lies off the grid."""
    found = [(width, UNIT_L_UM, series) for width in WIDTHS for series in SERIES]
    if sizing_values is not None:
        sized = (sizing_values.unit_w_um, sizing_values.unit_l_um, sizing_values.unit_series)
        if not any(all(math.isclose(first, second) for first, second in zip(sized, unit)) for unit in found):
            found.append(sized)
    return found


def covered(corners, celsius_list):
    """Every signoff corner's process and temperature must lie within what is characterised."""
    for corner in corners:
        if corner.process not in CORNERS:
            raise CharacteriseError(f"corner {corner.name}: process {corner.process} is not one of {', '.join(CORNERS)}")
        if not celsius_list[0] <= corner.temp <= celsius_list[-1]:
            raise CharacteriseError(f"corner {corner.name}: {corner.temp:g} C lies outside the characterised "
                                    f"{celsius_list[0]:g} to {celsius_list[-1]:g} C")


def unit_geometries(devices):
    """The search grid's units, each of which the table must hold."""
    held = [(unit["w_um"], unit["l_um"], unit["series"]) for unit in devices["units"]]
    missing = [unit for unit in geometries() if not any(all(math.isclose(first, second) for first, second in zip(unit, other))
                                                         for other in held)]
    if missing:
        shown = ", ".join(f"W {width:g} x {series}" for width, _, series in missing)
        raise CharacteriseError(f"devices.json holds no table for the search units {shown}; run {GENERATOR}")
    return geometries()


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


def nmos(name, drain, gate, source, width, length):
    return f"{name} {drain} {gate} {source} 0 sg13_lv_nmos w={micrometres(width)} l={micrometres(length)}"


def nmos_stack(name, drain, gate, geometry):
    """Series NMOS from ground to drain, every bulk on ground."""
    width, length, series = geometry
    nodes = ["0"] + [f"{name}_{index}" for index in range(1, series)] + [drain]
    return [nmos(f"{name}_{index}", nodes[index + 1], gate, nodes[index], width, length) for index in range(series)]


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

def temperature_loop(celsius_list):
    """Control lines that open an operating point at every temperature and echo it."""
    return [
        ".control",
        "set numdgt=9",
        "foreach celsius " + " ".join(str(celsius) for celsius in celsius_list),
        "  option temp = $celsius",
        "  op",
        '  echo "temp_c = $celsius"',
    ]


def deck(kit, corner, geometry, celsius_list, current_list):
    width, length, series = geometry
    lines = [
        f"* solref characterise : unit NMOS stack, W {width:g} um, L {length:g} um, {series} in series, mos_{corner}",
        lib_line(kit, corner),
        "",
    ]
    for index, current in enumerate(current_list):
        lines += [f"i{index} 0 d{index} {current:.7g}", *nmos_stack(f"xu{index}", f"d{index}", f"d{index}", geometry), ""]
    lines += temperature_loop(celsius_list)
    for start in range(0, len(current_list), 8):
        names = [f"v(d{index})" for index in range(start, min(start + 8, len(current_list)))]
        lines.append("  print " + " ".join(names))
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect(values, celsius_list, current_list, where):
    """VGS of the stack by [temperature][current], each row rising with current."""
    echoed = values.get("temp_c", [])
    if echoed != [float(celsius) for celsius in celsius_list]:
        raise CharacteriseError(f"{where}: ran temperatures {echoed}, expected {list(celsius_list)}")
    columns = []
    for index in range(len(current_list)):
        column = values.get(f"v(d{index})", [])
        if len(column) != len(celsius_list):
            raise CharacteriseError(f"{where}: v(d{index}) has {len(column)} values, expected {len(celsius_list)}")
        columns.append(column)

    table = []
    for row, celsius in enumerate(celsius_list):
        line = [column[row] for column in columns]
        for current, vgs in zip(current_list, line):
            if not 0 < vgs < VDD_MAX:
                raise CharacteriseError(f"{where}: {celsius} C, {current:.4g} A: VGS = {vgs:.4g} V is outside 0 to {VDD_MAX} V")
        if any(later <= earlier for earlier, later in zip(line, line[1:])):
            raise CharacteriseError(f"{where}: {celsius} C: VGS does not rise with current")
        table.append(line)
    return table


def unit_name(geometry):
    width, length, series = geometry
    return f"unit_w{width:g}_l{length:g}_s{series}"


def unit_jobs(kit, corners, geometry_list, celsius_list, current_list, work):
    work = Path(work)
    return [(deck(kit, corner, geometry, celsius_list, current_list), work / f"{unit_name(geometry)}_{corner}")
            for geometry in geometry_list for corner in corners]


def unit_tables(results, corners, geometry_list, celsius_list, current_list, work):
    """The unit entries of devices.json, from results in the order of unit_jobs."""
    work = Path(work)
    results = iter(results)
    units = []
    for geometry in geometry_list:
        tables = {}
        for corner in corners:
            where = str(work / f"{unit_name(geometry)}_{corner}" / "deck.sp")
            table = collect(next(results), celsius_list, current_list, where)
            tables[corner] = {"vgs_v": [[round(vgs, 6) for vgs in row] for row in table]}
        units.append({"w_um": geometry[0], "l_um": geometry[1], "series": geometry[2], "corners": tables})
    return units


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
        *temperature_loop(celsius_list),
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

def slope_deck(kit, corner, geometry, current, celsius):
    # The gates sit 0.4 V below the drains, so both stacks stay saturated. A
    # diode at a few VT in deep weak inversion carries the drain term of the
    # weak-inversion law, which would distort the VGS difference.
    lines = [
        f"* solref characterise : one stack at I and at 8 I, mos_{corner}",
        lib_line(kit, corner),
        "",
    ]
    for size in (1, PARALLEL):
        lines += [
            f"i{size} 0 d{size} {current * size:.7g}",
            f"e{size} g{size} s{size} d{size} 0 1",
            f"v{size} s{size} 0 -0.4",
            *nmos_stack(f"xu{size}", f"d{size}", f"g{size}", geometry),
            "",
        ]
    lines += [
        ".control",
        "set numdgt=9",
        f"option temp = {celsius}",
        "op",
        f"let delta_vgs = v(g{PARALLEL}) - v(g1)",
        "print delta_vgs",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delta_slope(kit, folder, geometry, current, celsius=27, corner="tt"):
    """n from the VGS difference of one stack at I and at 8 I."""
    values = ngspice.run(slope_deck(kit, corner, geometry, current, celsius), folder, kit)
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
    """devices.json with one line per table row."""
    def compact(value):
        return json.dumps(value, separators=(", ", ": "))

    lines = ["{"]
    for key, value in devices.items():
        if key == "units":
            lines.append(' "units": [')
            for place, unit in enumerate(value):
                lines.append(f'  {{"w_um": {unit["w_um"]:g}, "l_um": {unit["l_um"]:g}, "series": {unit["series"]}, "corners": {{')
                corners = list(unit["corners"].items())
                for slot, (corner, data) in enumerate(corners):
                    rows = ",\n     ".join(compact(row) for row in data["vgs_v"])
                    lines.append(f'   {json.dumps(corner)}: {{"vgs_v": [\n     {rows}]}}' + ("," if slot < len(corners) - 1 else ""))
                lines.append("  }}" + ("," if place < len(value) - 1 else ""))
            lines.append(" ],")
        elif key == "mirror":
            lines += mirror_lines(value, compact)
            lines[-1] += ","
        elif key == "signoff_corners":
            lines.append(f' "signoff_corners": [\n  ' + ",\n  ".join(compact(entry) for entry in value) + "],")
        else:
            lines.append(f" {json.dumps(key)}: {compact(value)},")
    lines[-1] = lines[-1].rstrip(",")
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


def characterise(kit="ihp-sg13g2", output=DEVICES, work=WORK, sizing_path=sizing.SIZING, workers=WORKERS, progress=print,
                 corners=None):
    values = sizing.load(sizing_path)
    celsius_list = temperatures()
    if corners is not None:
        covered(corners, celsius_list)
    current_list = currents()
    geometry_list = geometries(values)

    mirror_geometry = (values.mirror_w_um, values.mirror_l_um, values.mirror_series)
    mirror_list = mirror_currents()
    vsd_list = drain_voltages()

    diode_jobs = unit_jobs(kit, CORNERS, geometry_list, celsius_list, current_list, work)
    stack_jobs = mirror_jobs(kit, CORNERS, mirror_geometry, celsius_list, mirror_list, vsd_list, work)
    start = time.monotonic()
    results = ngspice.run_many(diode_jobs + stack_jobs, workers=workers, kit=kit, progress=progress)
    elapsed = time.monotonic() - start

    units = unit_tables(results[:len(diode_jobs)], CORNERS, geometry_list, celsius_list, current_list, work)
    ratios = mirror_tables(results[len(diode_jobs):], CORNERS, celsius_list, mirror_list, vsd_list, work)
    devices = {
        "generator": GENERATOR,
        "kit": kit,
        **({"signoff_corners": record.as_json(corners)} if corners is not None else {}),
        "temperatures_c": celsius_list,
        "currents_a": current_list,
        "units": units,
        "mirror": {
            "w_um": mirror_geometry[0],
            "l_um": mirror_geometry[1],
            "series": mirror_geometry[2],
            "currents_a": mirror_list,
            "vsd_v": vsd_list,
            "corners": {corner: {"ratio": rounded(ratios[corner])} for corner in CORNERS},
        },
    }

    # written only once the text reads back whole
    text = dumps(devices)
    check(json.loads(text), str(output), kit)
    output = Path(output)
    sizing.write_all([(output, text)])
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


def within(path, key, value, limits, unit, what):
    low, high = limits
    if not low <= value <= high:
        raise CharacteriseError(f"{path}: {key} = {value!r} is outside {low:g} to {high:g} {unit}, {what}")


def field(path, table, key, where=""):
    if not isinstance(table, dict) or key not in table:
        raise CharacteriseError(f"{path}: missing key {where}{key}")
    return table[key]


def load(path=DEVICES, kit=None):
    """devices.json, checked whole. With a kit, the file must have been made for it."""
    path = Path(path)
    try:
        devices = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file; run {GENERATOR}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: can't be read ({error})") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: not valid JSON ({error})") from None
    return check(devices, path, kit)


def check(devices, path, kit=None):
    if not isinstance(devices, dict):
        raise CharacteriseError(f"{path}: the top level is not an object")
    for key in ("generator", "kit"):
        if not isinstance(field(path, devices, key), str):
            raise CharacteriseError(f"{path}: {key} is not a string")
    if kit is not None and devices["kit"] != kit:
        raise CharacteriseError(f"{path}: made for kit {devices['kit']!r}, not {kit!r}; run {GENERATOR} --kit {kit}")
    known = {"generator", "kit", "signoff_corners", "temperatures_c", "currents_a", "units", "mirror"}
    for key in devices:
        if key not in known:
            raise CharacteriseError(f"{path}: unknown key {key}")
    if "signoff_corners" in devices:
        try:
            record.check_json(devices["signoff_corners"], path)
        except record.RecordError as error:
            raise CharacteriseError(str(error)) from None

    celsius_list = ascending(path, "temperatures_c", field(path, devices, "temperatures_c"))
    for celsius in (celsius_list[0], celsius_list[-1]):
        within(path, "temperatures_c", celsius, model.TEMP_RANGE_C, "C", "the range of a signoff corner")
    current_list = ascending(path, "currents_a", field(path, devices, "currents_a"))
    if current_list[0] <= 0:
        raise CharacteriseError(f"{path}: currents_a must be positive")
    if len(current_list) < 3:
        raise CharacteriseError(f"{path}: currents_a has {len(current_list)} values, at least 3 are needed")

    units = field(path, devices, "units")
    if not isinstance(units, list) or not units:
        raise CharacteriseError(f"{path}: units is not a list of unit stacks")
    for place, unit in enumerate(units):
        where = f"units[{place}]"
        for key in ("w_um", "l_um"):
            value = field(path, unit, key, f"{where}.")
            if not number(value) or value <= 0:
                raise CharacteriseError(f"{path}: {where}.{key} = {value!r} is not a positive number")
            within(path, f"{where}.{key}", value, sizing.MOS_W_UM if key == "w_um" else sizing.MOS_L_UM, "um", "the range of sg13_lv_nmos")
        series = field(path, unit, "series", f"{where}.")
        if not isinstance(series, int) or isinstance(series, bool) or series < 1:
            raise CharacteriseError(f"{path}: {where}.series = {series!r} is not a positive whole number")
        corners = field(path, unit, "corners", f"{where}.")
        for corner in CORNERS:
            rows = field(path, field(path, corners, corner, f"{where}.corners."), "vgs_v", f"{where}.corners.{corner}.")
            if not isinstance(rows, list) or len(rows) != len(celsius_list):
                count = len(rows) if isinstance(rows, list) else "no"
                raise CharacteriseError(f"{path}: {where}.corners.{corner}.vgs_v has {count} rows, expected {len(celsius_list)}")
            for row, values in enumerate(rows):
                key = f"{where}.corners.{corner}.vgs_v[{row}]"
                numbers(path, key, values, len(current_list))
                if any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
                    raise CharacteriseError(f"{path}: {key} does not rise from above 0 V with current")
    load_mirror(path, field(path, devices, "mirror"), len(celsius_list))
    return devices


def load_mirror(path, mirror, temperature_count):
    for key in ("w_um", "l_um"):
        value = field(path, mirror, key, "mirror.")
        if not number(value) or value <= 0:
            raise CharacteriseError(f"{path}: mirror.{key} = {value!r} is not a positive number")
        within(path, f"mirror.{key}", value, sizing.MOS_W_UM if key == "w_um" else sizing.MOS_L_UM, "um", "the range of sg13_lv_pmos")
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
    within(path, "mirror.vsd_v", grids["vsd_v"][-1], (0, MIRROR_SUPPLY), "V", "the supply of the mirror deck")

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
