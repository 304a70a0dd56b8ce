# ---------------------------------------------------------------------------
# sizing.py : device sizes read from design/sizing.toml
# ---------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    unit_w_um: float = 0.3
    unit_l_um: float = 10.0
    mirror_w_um: float = 8.0
    mirror_l_um: float = 10.0
    mirror_series: int = 2
    input_parallel: int = 4
    input_series: int = 4
    load_w_um: float = 7.0
    load_series: int = 3
    resistor_w_um: float = 0.5
    segment_l_um: float = 40.0
    r1_segments: int = 34
    r2_segments: int = 43
    r4_segments: int = 67
    pullup_w_um: float = 0.15
    pullup_l_um: float = 10.0
    pullup_series: int = 16
    pulldown_units: int = 8
    buffer_w_um: float = 0.15
    buffer_l_um: float = 2.0
    switch_w_um: float = 0.15
    switch_l_um: float = 10.0
    switch_series: int = 4
    delay_w_um: float = 5.0
    delay_l_um: float = 5.0
    cc_w_um: float = 40.0
    cc_l_um: float = 40.0


# table, key, field
LAYOUT = [
    ("unit_nmos", "w_um", "unit_w_um"),
    ("unit_nmos", "l_um", "unit_l_um"),
    ("mirror_pmos", "w_um", "mirror_w_um"),
    ("mirror_pmos", "l_um", "mirror_l_um"),
    ("mirror_pmos", "series", "mirror_series"),
    ("amplifier", "input_parallel", "input_parallel"),
    ("amplifier", "input_series", "input_series"),
    ("amplifier", "load_w_um", "load_w_um"),
    ("amplifier", "load_series", "load_series"),
    ("resistor", "w_um", "resistor_w_um"),
    ("resistor", "segment_l_um", "segment_l_um"),
    ("resistor", "r1_segments", "r1_segments"),
    ("resistor", "r2_segments", "r2_segments"),
    ("resistor", "r4_segments", "r4_segments"),
    ("startup", "pullup_w_um", "pullup_w_um"),
    ("startup", "pullup_l_um", "pullup_l_um"),
    ("startup", "pullup_series", "pullup_series"),
    ("startup", "pulldown_units", "pulldown_units"),
    ("startup", "buffer_w_um", "buffer_w_um"),
    ("startup", "buffer_l_um", "buffer_l_um"),
    ("startup", "switch_w_um", "switch_w_um"),
    ("startup", "switch_l_um", "switch_l_um"),
    ("startup", "switch_series", "switch_series"),
    ("startup", "delay_w_um", "delay_w_um"),
    ("startup", "delay_l_um", "delay_l_um"),
    ("compensation", "w_um", "cc_w_um"),
    ("compensation", "l_um", "cc_l_um"),
]


def load(path=SIZING):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file; run python -m solref first-sizes") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    values = {}
    for group, key, field in LAYOUT:
        try:
            value = table[group][key]
        except KeyError:
            raise SizingError(f"{path}: [{group}] has no {key}") from None
        kind = type(getattr(Sizing(), field))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizingError(f"{path}: [{group}] {key} = {value!r} is not {'a whole number' if kind is int else 'a number'}")
        if value <= 0:
            raise SizingError(f"{path}: [{group}] {key} = {value!r} must be positive")
        values[field] = kind(value)
    return Sizing(**values)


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
        lines.append(f"{key:<15} = {getattr(sizing, field)}")
    return "\n".join(lines) + "\n"
