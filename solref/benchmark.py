# ---------------------------------------------------------------------------
# benchmark.py : trim tool pick against all 256 code pairs
# ---------------------------------------------------------------------------

import dataclasses
import resource
from pathlib import Path

from . import ngspice, trim

DECK = """\
{header}.control
set num_threads=1
option rshunt=1e12
let r2 = {r2}
{set_r2}
foreach code {codes}
let r4 = $code
{set_r4}
option temp = 27
op
echo "nominal = $&v(vref)"
dc temp {low:g} {high:g} {step:g}
let top = maximum(v(vref))
let bottom = minimum(v(vref))
echo "top = $&top"
echo "bottom = $&bottom"
end
.endc
.end
"""


class BenchmarkError(trim.TrimError):
    pass


def deck(die, r2_code, netlist_path, kit):
    return DECK.format(header=trim.header(die, netlist_path, kit, f"every R4 code at R2 code {r2_code} at {die.name}"), r2=r2_code,
                       set_r2=trim.set_code("r2", "r2", die.vdd), set_r4=trim.set_code("r4", "r4", die.vdd),
                       codes=" ".join(str(code) for code in range(trim.CODES)), low=trim.LOW_C, high=trim.HIGH_C, step=trim.STEP_C)


def table_of(values, source):
    """VREF at 27 C and box TC of each R4 code from one R2 code's run."""
    found = [values.get(key, []) for key in ("nominal", "top", "bottom")]
    if any(len(column) != trim.CODES for column in found):
        raise BenchmarkError(f"{source}: {', '.join(str(len(column)) for column in found)} readings, {trim.CODES} of each expected")
    rows = []
    for nominal, top, bottom in zip(*found):
        if min(nominal, bottom) < trim.ON_LEAST_V:
            raise BenchmarkError(f"{source}: VREF of {min(nominal, bottom):.4f} V, the zero-current state")
        rows.append((nominal, trim.box_tc_ppm([top, bottom], nominal)))
    return rows


def exhaustive_pick(tables):
    """R4 closest to the target at each R2 code, then the R2 code of least box TC there, the lower code on a tie."""
    if len(tables) != trim.CODES:
        raise BenchmarkError(f"{len(tables)} R2 codes swept, {trim.CODES} expected")
    r4 = [trim.pick_r4([nominal for nominal, _ in rows]) for rows in tables]
    r2 = min(range(trim.CODES), key=lambda code: (tables[code][r4[code]][1], code))
    return r2, r4[r2]


@dataclasses.dataclass(frozen=True)
class Outcome:
    die: str
    tool: tuple
    exhaustive: tuple
    tool_seconds: float
    exhaustive_seconds: float
    tool_tc: float
    exhaustive_tc: float


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(die, netlist_text, table, work, kit="ihp-sg13g2", jobs=None, progress=None):
    """The tool's codes from its own runs of one die, and the codes of all 256 pairs, with the ngspice seconds of each."""
    # ngspice reads each deck from its own folder, so the decks name the netlist by an absolute path
    work = Path(work).resolve()
    start = children_seconds()
    measured = trim.run_dies([die], netlist_text, work / "tool", kit, jobs)[0]
    tool_seconds = children_seconds() - start
    ratios = table["g"]
    r2 = trim.rule_code(table["coefficients"], measured, ratios, table["drawn"], tuple(table["band"]))
    tool = (r2, trim.pick_r4(trim.ladder_at(measured, ratios, r2)))

    netlist_path = work / "solref_vref.spice"
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(netlist_text)
    start = children_seconds()
    results = ngspice.run_each([(deck(die, code, netlist_path, kit), work / f"r2_{code}") for code in range(trim.CODES)],
                               jobs, kit, progress=progress)
    exhaustive_seconds = children_seconds() - start
    tables = []
    for code, result in enumerate(results):
        if isinstance(result, ngspice.SimulationError):
            raise BenchmarkError(str(result))
        tables.append(table_of(result, work / f"r2_{code}" / "deck.sp"))
    found = exhaustive_pick(tables)
    return Outcome(die.name, tool, found, tool_seconds, exhaustive_seconds, tables[tool[0]][tool[1]][1], tables[found[0]][found[1]][1])


def report_text(outcome):
    same = outcome.tool == outcome.exhaustive
    return "\n".join([
        "solref trim benchmark",
        f"Written by python -m solref trim-benchmark at {outcome.die}.",
        "",
        "The trim tool's codes come from its own two probe sweeps and R4 ladder of the die, with the rule of",
        "design/trim.json. The exhaustive codes come from an ngspice sweep of all 256 code pairs, VREF at 27 C and",
        "the box TC from -40 to 125 C at each, taking at every R2 code the R4 code closest to 0.500 V and then the",
        "R2 code of least box TC. The seconds are the ngspice processes' own, summed over the runs.",
        "",
        "method        R2  R4  box TC ppm/C  ngspice s",
        f"trim tool    {outcome.tool[0]:3d} {outcome.tool[1]:3d}  {outcome.tool_tc:12.1f}  {outcome.tool_seconds:9.1f}",
        f"exhaustive   {outcome.exhaustive[0]:3d} {outcome.exhaustive[1]:3d}  {outcome.exhaustive_tc:12.1f}  {outcome.exhaustive_seconds:9.1f}",
        "",
        f"The codes are {'the same' if same else 'different'}, and the exhaustive sweep takes "
        f"{outcome.exhaustive_seconds / outcome.tool_seconds:.1f} times the tool's seconds.",
        "",
    ])
