"""misgm command line"""

import argparse
import sys
from pathlib import Path

import jinja2

from . import MisgmError, allowance, lut, netlist, provenance, sizes, sizing


def render_netlists(arguments):
    templates = [template for template, _ in arguments.render]
    checked = sizes.read(arguments.sizes, templates)
    digest = provenance.digest(arguments.sizes)
    texts = []
    for template, output in arguments.render:
        try:
            texts.append((Path(output), netlist.render(template, checked, arguments.sizes, digest)))
        except jinja2.TemplateError as error:
            raise sizes.SizesError(f"cannot render {template}: {error}") from None

    # Write only once every template has rendered
    for output, text in texts:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
        print(f"misgm netlist: wrote {output} from {arguments.sizes}")


def write_view(arguments):
    checked = sizes.read(arguments.sizes, arguments.templates)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(sizes.tcl_view(checked, arguments.sizes))
    print(f"misgm view: wrote {output} from {arguments.sizes}")


def build_tables(arguments):
    tables, points, seconds = lut.build(arguments.plan, arguments.spec, arguments.out, arguments.corner,
                                        arguments.temp, arguments.jobs, arguments.update)
    if not tables:
        print(f"misgm lut: the tables in {arguments.out} are up to date with {arguments.plan}")
        return
    print(f"misgm lut: {tables} tables, {points} DC points in {seconds:.1f} s wall time "
          f"({points / seconds:.0f} points/s), in {arguments.out}")


def size_pair(arguments):
    plan = sizing.read_plan(arguments.plan)
    wiring = allowance.read(arguments.allowance) if arguments.allowance else None
    print(f"misgm size: searching {arguments.plan} on the tables in {arguments.lut}, with "
          + (f"the layout allowance of {arguments.allowance}" if wiring else "the plan's wiring budget"), flush=True)
    prediction, results, rows, _ = sizing.size_pair(plan, arguments.lut, arguments.spec, arguments.jobs, wiring,
                                                    arguments.table_plan)
    print("\n".join(sizing.report(prediction, results, rows, plan)))
    sizes.write(arguments.out, prediction.sizes, plan["title"], f"misgm size from {arguments.plan}")
    print(f"misgm size: wrote {arguments.out}")


def parser():
    top = argparse.ArgumentParser(prog="misgm", description="gm/ID and design-equation sizing on SKY130")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render schematic netlists from a sizes file")
    command.add_argument("sizes", help="the sizes file")
    command.add_argument("--render", nargs=2, action="append", required=True, metavar=("TEMPLATE", "OUTPUT"),
                         help="a jinja2 template and the netlist it renders into; repeat for each")
    command.set_defaults(run=render_netlists)

    command = commands.add_parser("view", help="write the checked sizes as Tcl for layout scripts")
    command.add_argument("sizes", help="the sizes file")
    command.add_argument("output", help="the Tcl file to write")
    command.add_argument("--templates", nargs="+", required=True,
                         help="the netlist templates whose sections the sizes file must hold")
    command.set_defaults(run=write_view)

    command = commands.add_parser("lut", help="build gm/ID tables at the specification's corners and temperatures")
    command.add_argument("plan", help="the table plan: sweeps, devices and lengths")
    command.add_argument("--spec", required=True, help="the specification whose corners and temperatures to build")
    command.add_argument("--out", required=True, help="the folder that receives the tables")
    command.add_argument("--corner", help="build only this corner of the specification")
    command.add_argument("--temp", type=float, help="build only this row temperature, in C")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    command.add_argument("--update", action="store_true",
                         help="build every table beside the folder and replace it once complete, unless it already "
                              "holds them all from this plan and this misgm")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("size", help="size the LNA pair from the tables and write its sizes file")
    command.add_argument("plan", help="the sizing plan: fixed devices, search lists and budgets")
    command.add_argument("--lut", required=True, help="the folder of gm/ID tables")
    command.add_argument("--table-plan", required=True,
                         help="the table plan that the tables must have been built from")
    command.add_argument("--spec", required=True, help="the specification whose rows and corners to size for")
    command.add_argument("--out", required=True, help="the sizes file to write")
    command.add_argument("--jobs", type=int, help="processes at once (default: the cores this process may use)")
    command.add_argument("--allowance", help="the layout allowance fitted from a sign-off (default: the plan's "
                                             "wiring budget)")
    command.set_defaults(run=size_pair)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except MisgmError as error:
        print(f"misgm {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0
