# ---------------------------------------------------------------------------
# __main__.py : command line of the solref sizing tool
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import characterise, model, ngspice, sizing

LIMITS = sizing.ROOT / "signoff" / "solref.limits.toml"


def first_sizes(arguments):
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.dump(sizing.Sizing(), "python -m solref first-sizes"))
    print(f"wrote {path}")


def netlist(arguments):
    from . import cells, netlist as writer

    values = sizing.load(arguments.sizing)
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells or list(cells.GENERATORS):
        if name not in cells.GENERATORS:
            raise sizing.SizingError(f"no generator for cell {name}; the cells are {', '.join(cells.GENERATORS)}")
        path = folder / f"{name}.spice"
        path.write_text(writer.text(name, values))
        print(f"wrote {path}")


def characterise_devices(arguments):
    devices, elapsed = characterise.characterise(
        kit=arguments.kit, current=arguments.current, output=arguments.output,
        work=arguments.work, sizing_path=arguments.sizing,
    )
    middle = characterise.POINTS // 2
    row = devices["temperatures_c"].index(27)
    typical = devices["corners"]["tt"]
    vgs1, vgs8 = typical["vgs1_v"][row][middle], typical["vgs8_v"][row][middle]
    print(f"wrote {arguments.output} in {elapsed:.1f} s")
    print(f"tt 27 C {devices['currents_a'][middle]:.4g} A: VGS1 {vgs1:.4f} V, VGS8 {vgs8:.4f} V, "
          f"dVGS {1e3 * (vgs1 - vgs8):.2f} mV, gm/Id {typical['gm_id1'][row][middle]:.3f} /V")
    print(f"tt 27 C {devices['weak_current_a']:.4g} A: n {typical['n'][row]:.4f}, I0 {typical['i0_a'][row]:.4g} A")
    mirror = devices["mirror"]
    middle = len(mirror["currents_a"]) // 2
    ratios = mirror["corners"]["tt"]["ratio"][row][middle]
    shown = ", ".join(f"{ratios[index]:.5f} at {mirror['vsd_v'][index]:.2f} V" for index in (0, len(ratios) // 2, len(ratios) - 1))
    print(f"tt 27 C {mirror['currents_a'][middle]:.4g} A: mirror Iout/I {shown}")


def solve_sizes(arguments):
    from . import solve

    devices = characterise.load(arguments.devices)
    values = sizing.load(arguments.sizing)
    rhigh = model.read_rhigh(arguments.kit)
    terms, solved = solve.solve(model.Diodes(devices, "tt"), rhigh, values, model.Mirror(devices, "tt", values))
    reports = [solve.corner_report(devices, rhigh, solved, corner) for corner in model.read_corners(arguments.limits)]
    text = solve.report_text(terms, solved, reports, rhigh)
    print(text, end="")
    solve.check_budgets(reports)
    Path(arguments.output).write_text(sizing.dump(solved, "python -m solref solve"))
    Path(arguments.report).write_text(text)
    print(f"wrote {arguments.output} and {arguments.report}")


def predict_corner(arguments):
    from . import predict

    corner = model.find_corner(model.read_corners(arguments.limits), arguments.corner)
    devices = characterise.load(arguments.devices)
    values, tc = predict.predict(devices, model.read_rhigh(arguments.kit), sizing.load(arguments.sizing), corner)
    for celsius in sorted(values):
        print(f"  {celsius:6g} C  {values[celsius]:.5f} V")
    print(f"vref_v = {values[model.NOMINAL_C]:.6f}")
    print(f"tc_ppm = {tc:.3f}")


def predict_bench(arguments):
    from . import bench

    bench.run(sizing.ROOT)


def ramp_study(arguments):
    from . import ramp

    corners = model.read_corners(arguments.limits)
    if arguments.corner:
        corners = [model.find_corner(corners, name) for name in arguments.corner]
    netlist_path = Path(arguments.netlist)
    try:
        netlist_text = netlist_path.read_text()
    except OSError as error:
        raise ramp.RampError(f"{netlist_path}: can't be read ({error})") from None
    rows = ramp.study(corners, characterise.load(arguments.devices), model.read_rhigh(arguments.kit),
                      sizing.load(arguments.sizing), netlist_text, arguments.work, arguments.kit)
    text = ramp.report_text(rows)
    print(text, end="")
    Path(arguments.report).write_text(text)
    print(f"wrote {arguments.report}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solref")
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
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--current", type=float, default=20e-9)
    command.add_argument("--output", default=str(characterise.DEVICES))
    command.add_argument("--work", default=str(characterise.WORK))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.set_defaults(run=characterise_devices)

    command = commands.add_parser("solve", help="solve R2 and R4 for a flat VREF of 0.5 V")
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--output", default=str(sizing.SIZING))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "solve_report.txt"))
    command.set_defaults(run=solve_sizes)

    command = commands.add_parser("predict", help="VREF(T) and box TC of one signoff corner from the equation")
    command.add_argument("--corner", required=True)
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--kit", default="ihp-sg13g2")
    command.set_defaults(run=predict_corner)

    command = commands.add_parser("predict-bench", help="the predict bench, run by signoff")
    command.set_defaults(run=predict_bench)

    command = commands.add_parser("ramp", help="slow supply ramps with amplifier offset against the on state")
    command.add_argument("--corner", action="append", help="a signoff corner; every corner when left out")
    command.add_argument("--netlist", default=str(sizing.ROOT / "netlist" / "solref_vref.spice"))
    command.add_argument("--devices", default=str(characterise.DEVICES))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--limits", default=str(LIMITS))
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--work", default=str(sizing.ROOT / "build" / "ramp"))
    command.add_argument("--report", default=str(sizing.ROOT / "design" / "ramp_report.txt"))
    command.set_defaults(run=ramp_study)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, ngspice.SimulationError, characterise.CharacteriseError, model.ModelError) as error:
        print(f"solref: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
