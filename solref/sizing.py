# ---------------------------------------------------------------------------
# sizing.py : device sizes read from design/sizing.toml
# ---------------------------------------------------------------------------

import contextlib
import dataclasses
import math
import os
import re
import signal
import threading
import tomllib
from pathlib import Path

from . import checks

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    unit_w_um: float = 0.7
    unit_l_um: float = 10.0
    unit_series: int = 4
    m1_units: int = 2
    mirror_w_um: float = 8.0
    mirror_l_um: float = 10.0
    mirror_series: int = 2
    input_parallel: int = 4
    input_series: int = 8
    load_w_um: float = 7.0
    load_series: int = 3
    resistor_w_um: float = 0.5
    rhigh_l_um: float = 40.0
    rppd_l_um: float = 80.0
    r1_rhigh: int = 0
    r1_rppd: int = 96
    r2_rhigh: int = 13
    r2_rppd: int = 118
    r4_rhigh: int = 28
    r4_rppd: int = 0
    pullup_w_um: float = 0.15
    pullup_l_um: float = 10.0
    pullup_series: int = 16
    pulldown_units: int = 2
    tracking_w_um: float = 4.0
    tracking_series: int = 2
    buffer_w_um: float = 0.15
    buffer_l_um: float = 2.0
    switch_w_um: float = 0.15
    switch_l_um: float = 10.0
    switch_series: int = 4
    delay_w_um: float = 5.0
    delay_l_um: float = 5.0
    cc_w_um: float = 40.0
    cc_l_um: float = 40.0
    cc_plates: int = 1
    r2_unit_rhigh: int = 1
    r2_unit_rppd: int = 3
    r2_code: int = 8
    r4_unit_l_um: float = 4.0
    r4_fixed_units: int = 0
    r4_steps: tuple = (9, 9, 9, 9, 9, 6, 3, 3, 3, 3, 6, 9, 9, 9, 9)
    r4_code: int = 8
    trim_switch_w_um: float = 10.0
    trim_switch_l_um: float = 0.5
    r2_switches: tuple = (1, 1, 1, 1)
    r4_switches: tuple = (4, 4, 4, 4, 4, 4, 6, 6, 6, 6, 4, 4, 4, 4, 4)
    logic_w_um: float = 0.15
    logic_l_um: float = 0.5

    def segments(self, resistor):
        """Segment counts of R1, of the fixed part of R2 (each of R2A and R2B) or of R4, by resistor type."""
        return {kind: getattr(self, f"{resistor}_{kind}") for kind in RESISTOR_TYPES}

    def r2_unit(self):
        """Segment counts of the R2 trim unit, by resistor type."""
        return {kind: getattr(self, f"r2_unit_{kind}") for kind in RESISTOR_TYPES}

    def r2_units(self, code):
        """R2 trim units in circuit at a code. Bit k shorts 2^k units, so a set bit takes them out."""
        return CODES - 1 - code

    def r4_units(self, code):
        """R4 trim units in circuit at a code: the fixed ones and the thermometer steps up to the code."""
        return self.r4_fixed_units + sum(self.r4_steps[:code])

    def segment_l_um(self, kind):
        return getattr(self, f"{kind}_l_um")


RESISTOR_TYPES = ("rhigh", "rppd")
RESISTORS = ("r1", "r2", "r4")

# table, key, field
LAYOUT = [
    ("unit_nmos", "w_um", "unit_w_um"),
    ("unit_nmos", "l_um", "unit_l_um"),
    ("unit_nmos", "series", "unit_series"),
    ("unit_nmos", "m1_units", "m1_units"),
    ("mirror_pmos", "w_um", "mirror_w_um"),
    ("mirror_pmos", "l_um", "mirror_l_um"),
    ("mirror_pmos", "series", "mirror_series"),
    ("amplifier", "input_parallel", "input_parallel"),
    ("amplifier", "input_series", "input_series"),
    ("amplifier", "load_w_um", "load_w_um"),
    ("amplifier", "load_series", "load_series"),
    ("resistor", "w_um", "resistor_w_um"),
    ("resistor", "rhigh_l_um", "rhigh_l_um"),
    ("resistor", "rppd_l_um", "rppd_l_um"),
    ("resistor", "r1_rhigh", "r1_rhigh"),
    ("resistor", "r1_rppd", "r1_rppd"),
    ("resistor", "r2_rhigh", "r2_rhigh"),
    ("resistor", "r2_rppd", "r2_rppd"),
    ("resistor", "r4_rhigh", "r4_rhigh"),
    ("resistor", "r4_rppd", "r4_rppd"),
    ("startup", "pullup_w_um", "pullup_w_um"),
    ("startup", "pullup_l_um", "pullup_l_um"),
    ("startup", "pullup_series", "pullup_series"),
    ("startup", "pulldown_units", "pulldown_units"),
    ("startup", "tracking_w_um", "tracking_w_um"),
    ("startup", "tracking_series", "tracking_series"),
    ("startup", "buffer_w_um", "buffer_w_um"),
    ("startup", "buffer_l_um", "buffer_l_um"),
    ("startup", "switch_w_um", "switch_w_um"),
    ("startup", "switch_l_um", "switch_l_um"),
    ("startup", "switch_series", "switch_series"),
    ("startup", "delay_w_um", "delay_w_um"),
    ("startup", "delay_l_um", "delay_l_um"),
    ("compensation", "w_um", "cc_w_um"),
    ("compensation", "l_um", "cc_l_um"),
    ("compensation", "plates", "cc_plates"),
    ("trim", "r2_unit_rhigh", "r2_unit_rhigh"),
    ("trim", "r2_unit_rppd", "r2_unit_rppd"),
    ("trim", "r2_code", "r2_code"),
    ("trim", "r4_unit_l_um", "r4_unit_l_um"),
    ("trim", "r4_fixed_units", "r4_fixed_units"),
    ("trim", "r4_steps", "r4_steps"),
    ("trim", "r4_code", "r4_code"),
    ("trim", "switch_w_um", "trim_switch_w_um"),
    ("trim", "switch_l_um", "trim_switch_l_um"),
    ("trim", "r2_switches", "r2_switches"),
    ("trim", "r4_switches", "r4_switches"),
    ("trim", "logic_w_um", "logic_w_um"),
    ("trim", "logic_l_um", "logic_l_um"),
]

CODES = 16

# segment counts may be zero, as long as each resistor keeps one segment
COUNTS = {f"{resistor}_{kind}" for resistor in RESISTORS for kind in RESISTOR_TYPES} | {
    "r2_unit_rhigh", "r2_unit_rppd", "r4_fixed_units", "r2_code", "r4_code"}


# ---------------------------------------------------------------------------
# Kit ranges, in um
# ---------------------------------------------------------------------------
# The MOS ranges are the models' fitted ranges of checks.py. The resistor and
# MIM ranges are those that the kit's PCells accept, from the rppd_, rhigh_
# and cmim_ minW, minL, minLW and max entries of
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json. CMIM_AREA_UM2
# is rule MIM.g (Mim_g of the DRC deck's sg13g2_tech_default.json).

def micrometres(limits):
    return tuple(round(limit * 1e6, 6) for limit in limits)


MOS_W_UM       = micrometres(checks.MOS_W)
MOS_L_UM       = micrometres(checks.MOS_L)
HV_W_UM        = micrometres(checks.HV_W)
HV_L_UM        = micrometres(checks.HV_L)
RESISTOR_W_UM  = micrometres((checks.RESISTOR_W_MIN, 1e-3))
RHIGH_L_UM     = (0.96, 1000.0)
RPPD_L_UM      = (0.5, 1000.0)
CMIM_SIDE_UM   = (1.14, 1000.0)
CMIM_AREA_UM2  = 5625.0
GRID_UM        = 0.005

# Counts have no kit limit. This bound keeps a mistyped count from stalling the
# generators, and lies far above any count that fits the area row.
COUNT_MOST     = 1000

LV_MOS = "sg13_lv_nmos and sg13_lv_pmos"

# field, devices it sizes, range
RANGES = {
    "unit_w_um":        ("sg13_lv_nmos", MOS_W_UM),
    "unit_l_um":        ("sg13_lv_nmos", MOS_L_UM),
    "mirror_w_um":      ("sg13_lv_pmos", MOS_W_UM),
    "mirror_l_um":      ("sg13_lv_pmos", MOS_L_UM),
    "load_w_um":        ("sg13_lv_pmos", MOS_W_UM),
    "resistor_w_um":    ("rhigh and rppd", RESISTOR_W_UM),
    "rhigh_l_um":       ("rhigh", RHIGH_L_UM),
    "rppd_l_um":        ("rppd", RPPD_L_UM),
    "pullup_w_um":      ("sg13_lv_pmos", MOS_W_UM),
    "pullup_l_um":      ("sg13_lv_pmos", MOS_L_UM),
    "tracking_w_um":    ("sg13_lv_pmos", MOS_W_UM),
    "buffer_w_um":      (LV_MOS, MOS_W_UM),
    "buffer_l_um":      (LV_MOS, MOS_L_UM),
    "switch_w_um":      ("sg13_lv_nmos", MOS_W_UM),
    "switch_l_um":      ("sg13_lv_nmos", MOS_L_UM),
    "delay_w_um":       ("sg13_lv_nmos", MOS_W_UM),
    "delay_l_um":       ("sg13_lv_nmos", MOS_L_UM),
    "cc_w_um":          ("cap_cmim", CMIM_SIDE_UM),
    "cc_l_um":          ("cap_cmim", CMIM_SIDE_UM),
    "r4_unit_l_um":     ("rhigh", RHIGH_L_UM),
    "trim_switch_w_um": ("sg13_hv_nmos", HV_W_UM),
    "trim_switch_l_um": ("sg13_hv_nmos", HV_L_UM),
    "logic_w_um":       (LV_MOS, MOS_W_UM),
    "logic_l_um":       (LV_MOS, MOS_L_UM),
}


def load(path=SIZING):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file; run python -m solref first-sizes") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: can't be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    # every table and key must be known, so that a misspelt one is not dropped
    known = {}
    for group, key, _ in LAYOUT:
        known.setdefault(group, set()).add(key)
    for group, entries in table.items():
        if group not in known:
            raise SizingError(f"{path}: unknown table [{group}]; the tables are {', '.join(known)}")
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: {group} is not a table")
        for key in entries:
            if key not in known[group]:
                raise SizingError(f"{path}: unknown key {key} in [{group}]; the keys are {', '.join(sorted(known[group]))}")

    values = {}
    for group, key, field in LAYOUT:
        try:
            value = table[group][key]
        except KeyError:
            raise SizingError(f"{path}: [{group}] has no {key}") from None
        kind = type(getattr(Sizing(), field))
        if kind is tuple:
            values[field] = whole_list(path, group, key, value, len(getattr(Sizing(), field)))
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizingError(f"{path}: [{group}] {key} = {value!r} is not {'a whole number' if kind is int else 'a number'}")
        if not math.isfinite(value):
            raise SizingError(f"{path}: [{group}] {key} = {value!r} is not a finite number")
        if field in COUNTS:
            if value < 0:
                raise SizingError(f"{path}: [{group}] {key} = {value!r} must not be negative")
        elif value <= 0:
            raise SizingError(f"{path}: [{group}] {key} = {value!r} must be positive")
        if field in RANGES:
            device, (low, high) = RANGES[field]
            if not low <= value <= high:
                raise SizingError(f"{path}: [{group}] {key} = {value!r} is outside {low:g} to {high:g} um, the range of {device}")
            if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                raise SizingError(f"{path}: [{group}] {key} = {value!r} is off the kit's {GRID_UM:g} um grid")
        if kind is int and value > COUNT_MOST:
            raise SizingError(f"{path}: [{group}] {key} = {value!r} is over {COUNT_MOST}, the most that the tool draws")
        values[field] = kind(value)
    sizes = Sizing(**values)
    if sizes.cc_w_um * sizes.cc_l_um > CMIM_AREA_UM2:
        raise SizingError(f"{path}: [compensation] w_um x l_um = {sizes.cc_w_um:g} x {sizes.cc_l_um:g} um is "
                          f"{sizes.cc_w_um * sizes.cc_l_um:g} um2, over the {CMIM_AREA_UM2:g} um2 of one cap_cmim (rule MIM.g)")
    for resistor in RESISTORS:
        if sum(sizes.segments(resistor).values()) < 1 and not (resistor == "r4" and sizes.r4_fixed_units):
            raise SizingError(f"{path}: {resistor.upper()} has no segment of either type")
    if sum(sizes.r2_unit().values()) < 1:
        raise SizingError(f"{path}: the R2 trim unit has no segment of either type")
    for key in ("r2_code", "r4_code"):
        if getattr(sizes, key) >= CODES:
            raise SizingError(f"{path}: [trim] {key} = {getattr(sizes, key)} is not a 4-bit code")
    return sizes


def whole_list(path, group, key, value, length):
    """A list of positive whole numbers of the given length, as a tuple."""
    if not isinstance(value, list) or len(value) != length:
        raise SizingError(f"{path}: [{group}] {key} must be a list of {length} whole numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int) or item < 1:
            raise SizingError(f"{path}: [{group}] {key} holds {item!r}, which is not a positive whole number")
        if item > COUNT_MOST:
            raise SizingError(f"{path}: [{group}] {key} holds {item!r}, over {COUNT_MOST}, the most that the tool draws")
    return tuple(value)


def dump(sizing, command):
    lines = [
        "# " + "-" * 75,
        "# sizing.toml : device sizes of the solref reference",
        "# " + "-" * 75,
        f"# Written by {command}.",
    ]
    group = None
    for table, key, field in LAYOUT:
        if table != group:
            lines += ["", f"[{table}]"]
            group = table
        value = getattr(sizing, field)
        if isinstance(value, tuple):
            value = "[" + ", ".join(str(item) for item in value) + "]"
        lines.append(f"{key:<15} = {value}")
    return "\n".join(lines) + "\n"


def changes(old, new):
    """Each value that differs between two sizings, as 'table.key old -> new'."""
    return [f"[{table}] {key} {getattr(old, field)} -> {getattr(new, field)}"
            for table, key, field in LAYOUT if getattr(old, field) != getattr(new, field)]


# temporary of a staged write, .NAME.PID.partial beside its target
PARTIAL = re.compile(r"\..+\.(\d+)\.partial")


def write_all(outputs):
    """Every (path, text) written, or none changed.

    Each text goes to a temporary file beside its target first, so that a
    missing folder or a full disk stops the command before any target moves.
    SIGINT and SIGTERM are held off while the temporaries are renamed, so a
    signal that arrives then is delivered once every target is new.
    """
    outputs = [(Path(path), text) for path, text in outputs]
    check_targets([path for path, _ in outputs])
    for folder in dict.fromkeys(path.parent for path, _ in outputs):
        remove_leftovers(folder)

    # the earlier tool named its temporaries without the process number
    for path, _ in outputs:
        earlier = path.with_name(f".{path.name}.partial")
        if earlier.is_file():
            earlier.unlink(missing_ok=True)

    staged = []
    try:
        for path, text in outputs:
            temporary = path.with_name(f".{path.name}.{os.getpid()}.partial")
            staged.append((temporary, path))
            try:
                temporary.write_text(text)
            except OSError as error:
                raise SizingError(f"{path}: can't be written ({error}); nothing was changed") from None

        with signals_held():
            for index, (temporary, path) in enumerate(staged):
                try:
                    os.replace(temporary, path)
                except OSError as error:
                    done = ", ".join(str(target) for _, target in staged[:index])
                    raise SizingError(f"{path}: can't be replaced ({error}); "
                                      + (f"{done} were replaced before it" if done else "nothing was changed")) from None
            staged = []
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)


@contextlib.contextmanager
def signals_held():
    """SIGINT and SIGTERM recorded while the block runs, and raised again once it has ended."""
    # A signal mask would hold for the calling thread only, and the numeric
    # libraries that the cells import start threads of their own, which would
    # take a process-wide SIGTERM and die at once. The handlers are swapped
    # instead, which Python runs in the main thread whichever thread took it.
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    caught = []
    earlier = {number: signal.signal(number, lambda number, frame: caught.append(number)) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        # signal.signal runs pending handlers before it swaps, so none is lost here
        for number, handler in earlier.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)
        for number in dict.fromkeys(caught):
            signal.raise_signal(number)


def check_writable(paths):
    """Stop before a long run when a target could not be written at its end."""
    check_targets([Path(path) for path in paths])
    for path in map(Path, paths):
        if not path.parent.is_dir():
            raise SizingError(f"{path}: its folder {path.parent} does not exist; nothing was changed")


def check_targets(paths):
    """Stop before any write on a target that is a folder or that is named twice."""
    seen = set()
    for path in paths:
        if path.is_dir():
            raise SizingError(f"{path}: is a folder, not a file; nothing was changed")
        if path.resolve() in seen:
            raise SizingError(f"{path}: is named twice among the outputs; nothing was changed")
        seen.add(path.resolve())


def remove_leftovers(folder):
    """Temporaries left in folder by writes whose process has ended, such as one killed while staging."""
    try:
        entries = list(folder.iterdir())
    except OSError:
        return
    for entry in entries:
        found = PARTIAL.fullmatch(entry.name)
        if found and not running(int(found[1])) and entry.is_file():
            entry.unlink(missing_ok=True)


def running(pid):
    if pid == os.getpid():
        return True
    try:
        os.kill(pid, 0)
    except (ProcessLookupError, OverflowError):
        return False
    except OSError:
        return True
    return True
