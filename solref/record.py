# ---------------------------------------------------------------------------
# record.py : corners and kit the design files were made for
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import model

KEYS = ("name", "process", "res", "vdd", "temp")
LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+) V\s+(\S+) C\s*$")
KIT_LINE = re.compile(r"^kit\s+(\S+)\s*$")

CHARACTERISE = "python -m solref characterise"
SOLVE = "python -m solref solve"


class RecordError(model.ModelError):
    pass


def entries(corners):
    """The corners as sorted (name, process, res, vdd, temp) rows, the values rounded as they are written."""
    return sorted((corner.name, corner.process, corner.res, round(float(corner.vdd), 6), round(float(corner.temp), 6))
                  for corner in corners)


def as_json(corners):
    return [dict(zip(KEYS, row)) for row in entries(corners)]


def report_lines(kit, corners):
    """The solve report's record, one line for the kit and one a corner."""
    lines = [f"kit                {kit}"]
    for name, process, res, vdd, temp in entries(corners):
        lines.append(f"corner             {name:<20} {process:<3} {res:<4} {vdd:g} V  {temp:g} C")
    return lines


# ---------------------------------------------------------------------------
# Reading the records
# ---------------------------------------------------------------------------

def from_devices(devices, path):
    """The corners recorded in a checked devices.json, or an error naming the rerun."""
    recorded = devices.get("signoff_corners")
    if recorded is None:
        raise RecordError(f"{path}: records no signoff corners, so the corners it was made for are unknown; "
                          f"run {CHARACTERISE}")
    return {tuple(entry[key] for key in KEYS) for entry in recorded}


def check_json(recorded, path):
    """The signoff_corners list of devices.json, every entry whole and typed."""
    if not isinstance(recorded, list) or not recorded:
        raise RecordError(f"{path}: signoff_corners is not a list of corners")
    names = set()
    for place, entry in enumerate(recorded):
        where = f"signoff_corners[{place}]"
        if not isinstance(entry, dict) or set(entry) != set(KEYS):
            raise RecordError(f"{path}: {where} must hold exactly the keys {', '.join(KEYS)}")
        for key in ("name", "process", "res"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise RecordError(f"{path}: {where}.{key} = {entry[key]!r} is not a name")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"{path}: {where}.{key} = {value!r} is not a finite number")
        if entry["name"] in names:
            raise RecordError(f"{path}: corner {entry['name']} is recorded twice")
        names.add(entry["name"])
    return recorded


def from_report(path):
    """The kit and the corners recorded in a solve report."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file; run {SOLVE}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: can't be read ({error})") from None
    kits, rows = [], set()
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("kit "):
            found = KIT_LINE.match(line)
            if not found:
                raise RecordError(f"{path}: line {number}: garbled kit line {line!r}")
            kits.append(found[1])
        elif line.startswith("corner "):
            found = LINE.match(line)
            try:
                row = (found[1], found[2], found[3], float(found[4]), float(found[5])) if found else None
            except ValueError:
                row = None
            if row is None or not all(math.isfinite(value) for value in row[3:]):
                raise RecordError(f"{path}: line {number}: garbled corner line {line!r}")
            if row in rows:
                raise RecordError(f"{path}: line {number}: corner {row[0]} is recorded twice")
            rows.add(row)
    if len(kits) != 1 or not rows:
        raise RecordError(f"{path}: records no kit and corners, so the corners it was made for are unknown; run {SOLVE}")
    return kits[0], rows


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def differences(wanted, recorded):
    """The corners added, removed and changed between a record and the limits file, as a sentence."""
    wanted_by_name = {row[0]: row for row in wanted}
    recorded_by_name = {row[0]: row for row in recorded}
    parts = []
    added = sorted(set(wanted_by_name) - set(recorded_by_name))
    removed = sorted(set(recorded_by_name) - set(wanted_by_name))
    changed = sorted(name for name in set(wanted_by_name) & set(recorded_by_name) if wanted_by_name[name] != recorded_by_name[name])
    if added:
        parts.append(f"{', '.join(added)} added")
    if removed:
        parts.append(f"{', '.join(removed)} removed")
    if changed:
        parts.append(f"{', '.join(changed)} changed")
    return ", ".join(parts)


def compare(limits, corners, recorded, source, rerun):
    """Stops when the limits file's corners are not those that source was made for."""
    wanted = set(entries(corners))
    recorded = {(name, process, res, round(float(vdd), 6), round(float(temp), 6)) for name, process, res, vdd, temp in recorded}
    if wanted != recorded:
        raise RecordError(f"{limits}: its corners differ from those {source} was made for "
                          f"({differences(wanted, recorded)}); run {rerun} --limits {limits}, "
                          "then the steps after it in README section 9")


def check(limits, corners, kit, devices=None, devices_path=None, report_path=None):
    """The limits file's corners and the kit against the records of devices.json and of the solve report."""
    if devices is not None:
        compare(limits, corners, from_devices(devices, devices_path), devices_path, CHARACTERISE)
    if report_path is not None:
        report_kit, recorded = from_report(report_path)
        if report_kit != kit:
            raise RecordError(f"{report_path}: made for kit {report_kit!r}, not {kit!r}; run {SOLVE} --kit {kit}")
        compare(limits, corners, recorded, report_path, SOLVE)
