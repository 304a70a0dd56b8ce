# ---------------------------------------------------------------------------
# __main__.py : command line of the solref sizing tool
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import characterise, model, ngspice, record, sizing

LIMITS = sizing.ROOT / "signoff" / "solref.limits.toml"
SOLVE_REPORT = sizing.ROOT / "design" / "solve_report.txt"
KIT = "ihp-sg13g2"


def first_sizes(arguments):
    path = Path(arguments.output)
    first = sizing.Sizing()
    if path.exists():
        try:
            old = sizing.load(path)
        except sizing.SizingError as error:
            print(f"overwriting {path}, which could not be read ({error})")
        else:
            changed = sizing.changes(old, first)
            print(f"overwriting {path}: " + (f"{len(changed)} values change" if changed else "no value changes"))
            for line in changed:
                print(f"  {line}")
    sizing.write_all([(path, sizing.dump(first, "python -m solref first-sizes"))])
    print(f"wrote {path}")


def netlist(arguments):
    from . import cells, netlist as writer

    values = sizing.load(arguments.sizing)
    folder = Path(arguments.output)
    outputs = []
    for name in arguments.cells or list(cells.GENERATORS):
        if name not in cells.GENERATORS:
            raise sizing.SizingError(f"no generator for cell {name}; the cells are {', '.join(cells.GENERATORS)}")
        outputs.append((folder / f"{name}.spice", writer.text(name, values)))
    if folder.exists() and not folder.is_dir():
        raise sizing.SizingError(f"{folder}: is a file, not a folder; nothing was changed")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise sizing.SizingError(f"{folder}: can't be created ({error.strerror})") from None
    sizing.write_all(outputs)
    for path, _ in outputs:
        print(f"wrote {path}")


def characterise_devices(arguments):
    sizing.check_writable([arguments.output])
    devices, elapsed = characterise.characterise(
        kit=arguments.kit, output=arguments.output, work=arguments.work, sizing_path=arguments.sizing, workers=arguments.jobs,
        corners=model.read_corners(arguments.limits),
    )
    row = devices["temperatures_c"].index(27)
    print(f"wrote {arguments.output} in {elapsed:.1f} s")
    for unit in devices["units"]:
        line = unit["corners"]["tt"]["vgs_v"][row]
        shown = ", ".join(f"{line[index]:.4f} V at {devices['currents_a'][index]:.3g} A" for index in (0, len(line) // 2, len(line) - 1))
        print(f"tt 27 C unit W {unit['w_um']:g} um x {unit['series']}: {shown}")
    mirror = devices["mirror"]
    middle = len(mirror["currents_a"]) // 2
    ratios = mirror["corners"]["tt"]["ratio"][row][middle]
    shown = ", ".join(f"{ratios[index]:.5f} at {mirror['vsd_v'][index]:.2f} V" for index in (0, len(ratios) // 2, len(ratios) - 1))
    print(f"tt 27 C {mirror['currents_a'][middle]:.4g} A: mirror Iout/I {shown}")


def solve_sizes(arguments):
    from . import solve

    devices = characterise.load(arguments.devices, arguments.kit)
    values = sizing.load(arguments.sizing)
    resistors = model.read_resistors(arguments.kit)
    mismatch = model.read_mismatch("nmos", arguments.kit)
    corners = model.read_corners(arguments.limits)
    record.check(arguments.limits, corners, arguments.kit, devices=devices, devices_path=arguments.devices)
    search = solve.Search(devices, resistors, mismatch, corners, values)
    candidates = search.run(characterise.unit_geometries(devices))
    chosen = solve.choose(candidates)
    solved = solve.level(devices, resistors, solve.drawn(resistors, mismatch, values, chosen, search), chosen.r4_share)
    labels, _, _ = solve.slope_signs(devices, resistors, solved)
    reports = [solve.corner_report(devices, resistors, solved, condition) for condition in search.conditions if condition.signoff]
    crossings = [solve.corner_report(devices, resistors, solved, condition) for condition in search.conditions if not condition.signoff]
    solve.check_budgets(reports)
    text = solve.report_text(search, candidates, chosen, solved, labels, reports, crossings, record.report_lines(arguments.kit, corners))
    sizing.write_all([(arguments.report, text), (arguments.output, sizing.dump(solved, solve.provenance(arguments.sizing)))])
    summary = text.split("-" * 100)[2]
    print(summary.strip())
    for line in sizing.changes(values, solved):
        print(f"  {line}")
    print(f"wrote {arguments.output} and {arguments.report}")


def predict_corner(arguments):
    from . import predict

    corners = model.read_corners(arguments.limits)
    devices = characterise.load(arguments.devices, arguments.kit)
    record.check(arguments.limits, corners, arguments.kit, devices=devices, devices_path=arguments.devices,
                 report_path=arguments.solve_report)
    corner = model.find_corner(corners, arguments.corner)
    values, tc = predict.predict(devices, model.read_resistors(arguments.kit), sizing.load(arguments.sizing), corner)
    for celsius in sorted(values):
        print(f"  {celsius:6g} C  {values[celsius]:.5f} V")
    print(f"vref_v = {values[model.NOMINAL_C]:.6f}")
    print(f"tc_ppm = {tc:.3f}")


def predict_bench(arguments):
    from . import bench

    bench.run(sizing.ROOT)


def loop_bench(arguments):
    from . import loop

    loop.bench(sizing.ROOT)


def loop_compensation(arguments):
    from . import loop

    record.check(arguments.limits, model.read_corners(arguments.limits), arguments.kit, report_path=arguments.solve_report)
    sizing.check_writable([arguments.report, arguments.sizing])
    text, changed = loop.run(arguments.limits, arguments.sizing, arguments.trim, arguments.report, arguments.kit, arguments.work,
                             arguments.jobs, reuse=arguments.reuse)
    print(text, end="")
    for line in changed:
        print(f"  {line}")
    print(f"wrote {arguments.report} and {arguments.sizing}")


def ramp_study(arguments):
    from . import ramp

    sizing.check_writable([arguments.report])
    text, faults = ramp.run(arguments.limits, arguments.netlist, arguments.devices, arguments.sizing, arguments.trim, arguments.kit,
                            arguments.work, arguments.report, arguments.corner or (), arguments.jobs, progress=print)
    print(text, end="")
    if faults and not arguments.write_failing:
        raise ramp.RampError(f"the study has {len(faults)} faults, listed in the report above; nothing was written")
    sizing.write_all([(arguments.report, text)])
    print(f"wrote {arguments.report}")
    if faults:
        raise ramp.RampError(f"the study has {len(faults)} faults; written as asked, with the faults listed")


def trim_procedure(arguments):
    from . import trim

    netlist_path = Path(arguments.netlist)
    try:
        netlist_text = netlist_path.read_text()
    except OSError as error:
        raise trim.TrimError(f"{netlist_path}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise trim.TrimError(f"{netlist_path}: can't be read (not UTF-8 text)") from None
    corners = model.read_corners(arguments.limits)
    resistors, values = model.read_resistors(arguments.kit), sizing.load(arguments.sizing)
    devices = characterise.load(arguments.devices, arguments.kit)
    record.check(arguments.limits, corners, arguments.kit, devices=devices, devices_path=arguments.devices,
                 report_path=arguments.solve_report)
    hot = model.operating_point(model.Diodes(devices, "ff", values), resistors, values, "bcs", 125.0,
                                model.Mirror(devices, "ff", values), trim.HOT_VDD)

    # benches and targets checked before the long runs
    bench_texts = []
    for bench_path in map(Path, arguments.bench or [sizing.ROOT / "benches" / name for name in trim.BENCHES]):
        try:
            bench_texts.append((bench_path, bench_path.read_text()))
        except OSError as error:
            raise trim.TrimError(f"{bench_path}: can't be read ({error.strerror})") from None
        except UnicodeDecodeError:
            raise trim.TrimError(f"{bench_path}: can't be read (not UTF-8 text)") from None
        trim.block_span(bench_texts[-1][1], str(bench_path))
    sizing.check_writable([Path(arguments.report), Path(arguments.output), *(path for path, _ in bench_texts)])

    table, rows, faults = trim.derive(corners, resistors, values, netlist_text, arguments.work, arguments.kit,
                                      jobs=arguments.jobs, progress=print, reuse=arguments.reuse, hot=hot)
    text = trim.report_text(table, rows, faults)
    print(text, end="")
    if faults and not arguments.write_failing:
        raise trim.TrimError(f"the R4 ladder fails {len(faults)} checks for the signoff corners; nothing was written")
    table["faults"] = faults
    benches = [(bench_path, trim.with_rule(text_bench, table, str(bench_path))) for bench_path, text_bench in bench_texts]
    sizing.write_all([(arguments.report, text), (arguments.output, json.dumps(table, indent=1) + "\n"), *benches])
    print(f"wrote {arguments.output}, {arguments.report} and the procedure in {', '.join(str(path) for path, _ in benches)}")
    if faults:
        raise trim.TrimError(f"the R4 ladder fails {len(faults)} checks for the signoff corners; written as asked, with the faults listed")


def trim_compare(arguments):
    from . import trim

    text = trim.compare_text(trim.load(arguments.trim), trim.bench_codes(arguments.runs))
    print(text, end="")
    sizing.write_all([(arguments.report, text)])
    print(f"wrote {arguments.report}")


def trim_benchmark(arguments):
    from . import benchmark, trim

    sizing.check_writable([arguments.report])
    found = {die.name: die for die in trim.dies(model.read_corners(arguments.limits), ())}
    if arguments.corner not in found:
        raise trim.TrimError(f"no die {arguments.corner}; the dies are {', '.join(found)}")
    try:
        netlist_text = Path(arguments.netlist).read_text()
    except OSError as error:
        raise trim.TrimError(f"{arguments.netlist}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise trim.TrimError(f"{arguments.netlist}: can't be read (not UTF-8 text)") from None
    outcome = benchmark.run(found[arguments.corner], netlist_text, trim.load(arguments.trim), arguments.work, arguments.kit,
                            arguments.jobs, progress=print)
    text = benchmark.report_text(outcome)
    print(text, end="")
    sizing.write_all([(arguments.report, text)])
    print(f"wrote {arguments.report}")
    if outcome.tool != outcome.exhaustive:
        raise trim.TrimError(f"the tool's codes {outcome.tool} differ from the exhaustive codes {outcome.exhaustive}")


def offset_shares(arguments):
    from . import offset

    sizing.check_writable([arguments.report])
    shares, _, text = offset.study(arguments.netlist, arguments.trim, arguments.work, arguments.kit, jobs=arguments.jobs,
                                   progress=print)
    print(text, end="")
    sizing.write_all([(arguments.report, text)])
    print(f"wrote {arguments.report}")


def signoff_corners():
    """Help text for a signoff corner, naming those of the default limits file when it can be read."""
    # a broken limits file must not break --help
    try:
        names = [corner.name for corner in model.read_corners(LIMITS)]
    except model.ModelError:
        return "a signoff corner of --limits"
    return f"a signoff corner of --limits ({', '.join(names)} in the default file)"


def crossing_dies():
    """Help text for a crossing die, naming each."""
    from . import trim

    return f"a crossing ({', '.join(die.name for die in trim.dies([], ()))})"


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of jobs")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solref")
    corners, crossings = signoff_corners(), crossing_dies()
    kit_help = f"the PDK under $PDK_ROOT (default: {KIT}, the only kit that the tool knows)"
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("first-sizes", help="write the first operating point's sizes")
    command.add_argument("--output", default=str(sizing.SIZING))
    command.set_defaults(run=first_sizes)

    command = commands.add_parser("netlist", help="write the SPICE netlists of the cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--output", default=str(sizing.ROOT / "netlist"))
    command.set_defaults(run=netlist)

    command = commands.add_parser("characterise", help="tabulate the unit NMOS diodes and the mirror stack over corners and temperature")
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=characterise.WORKERS, help="ngspice runs at once (default: the cores)")
    command.add_argument("--output", default=str(characterise.DEVICES))
    command.add_argument("--work", default=str(characterise.WORK))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS), help="the specification whose signoff corners the table is made for")
    command.set_defaults(run=characterise_devices)

    command = commands.add_parser("solve", help="solve R2 and R4 for a flat VREF of 0.5 V")
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--output", default=str(sizing.SIZING))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "solve_report.txt"))
    command.set_defaults(run=solve_sizes)

    command = commands.add_parser("predict", help="VREF(T) and box TC of one signoff corner from the equation")
    command.add_argument("--corner", required=True, help=corners)
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--solve-report", default=str(SOLVE_REPORT), help="the solve report whose recorded corners are checked")
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.set_defaults(run=predict_corner)

    command = commands.add_parser("predict-bench", help="the predict bench, run by signoff")
    command.set_defaults(run=predict_bench)

    command = commands.add_parser("loop-bench", help="the loop bench, run by signoff")
    command.set_defaults(run=loop_bench)

    command = commands.add_parser("loop", help="loop poles and zero at every corner, and CC for a unity-gain frequency of 0.15 f_X")
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--solve-report", default=str(SOLVE_REPORT), help="the solve report whose recorded corners are checked")
    command.add_argument("--trim", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "loop"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "loop_report.txt"))
    command.add_argument("--reuse", action="store_true", help="read conditions whose folder under --work holds a finished run of the same deck")
    command.set_defaults(run=loop_compensation)

    command = commands.add_parser("ramp", help="slow supply ramps with amplifier offset against the on state")
    command.add_argument("--corner", action="append",
                         help=f"a die whose cases are rerun and merged into the report, every die when left out: {corners} or {crossings}")
    command.add_argument("--netlist", default=str(sizing.ROOT / "netlist" / "solref_vref.spice"))
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--trim", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "ramp"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "ramp_report.txt"))
    command.add_argument("--write-failing", action="store_true",
                         help="write the report although MS1's leakage check fails or a case is unsolved, the faults listed in it; "
                              "the exit code stays 2")
    command.set_defaults(run=ramp_study)

    command = commands.add_parser("trim", help="derive the 27 C trim procedure from ngspice runs")
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--netlist", default=str(sizing.ROOT / "netlist" / "solref_vref.spice"))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--solve-report", default=str(SOLVE_REPORT), help="the solve report whose recorded corners are checked")
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "trim"))
    command.add_argument("--output", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "trim_report.txt"))
    command.add_argument("--bench", action="append", help="a bench that carries the procedure; the ref, startup and step benches when left out")
    command.add_argument("--reuse", action="store_true", help="read dies whose folder under --work holds a finished run of the same deck")
    command.add_argument("--write-failing", action="store_true",
                         help="write the outputs although the ladder checks fail, the faults listed in them; the exit code stays 2")
    command.set_defaults(run=trim_procedure)

    command = commands.add_parser("trim-compare", help="the ref bench's trim codes against design/trim.json")
    command.add_argument("--runs", default=str(sizing.ROOT / "build" / "signoff" / "solref.sim.ref" / "spec" / "ref"))
    command.add_argument("--trim", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "trim_compare.txt"))
    command.set_defaults(run=trim_compare)

    command = commands.add_parser("trim-benchmark", help="the trim tool's codes against a sweep of all 256 code pairs at one die")
    command.add_argument("--corner", default="tt", help=f"the die, tt by default: {corners} or {crossings}")
    command.add_argument("--netlist", default=str(sizing.ROOT / "netlist" / "solref_vref.spice"))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--trim", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "benchmark"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "trim_benchmark.txt"))
    command.set_defaults(run=trim_benchmark)

    command = commands.add_parser("offset", help="each matched group's share of VREF mismatch, against mismatch samples")
    command.add_argument("--netlist", default=str(sizing.ROOT / "netlist" / "solref_vref.spice"))
    command.add_argument("--trim", default=str(sizing.ROOT / "design" / "trim.json"))
    command.add_argument("--kit", default=KIT, help=kit_help)
    command.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "offset"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "offset_report.txt"))
    command.set_defaults(run=offset_shares)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, ngspice.SimulationError, characterise.CharacteriseError, model.ModelError) as error:
        print(f"solref: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
