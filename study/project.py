"""Design files and inputs shared by the studies"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tqdm import tqdm

ROOT = Path(__file__).resolve().parent.parent

# Import this clone's misgm ahead of any installed one, so that a copied tree runs its own code
sys.path.insert(0, str(ROOT))

from misgm import MisgmError, kit, lut, netlist, provenance, sizes  # noqa: E402

SIZES = ROOT / "design" / "lna.sizes.toml"
SPEC = ROOT / "signoff" / "lna.limits.toml"
TABLE_PLAN = ROOT / "design" / "lut.toml"
BENCHES = ROOT / "benches"
TEMPLATES = {"lna.spice": ROOT / "templates" / "lna.spice.j2", "lna_bias.spice": ROOT / "templates" / "lna_bias.spice.j2",
             "dut.spice": ROOT / "templates" / "dut.spice.j2"}


class StudyError(MisgmError):
    """An input that a study cannot use."""


def add_arguments(parser, results):
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file (default: %(default)s)")
    parser.add_argument("--spec", type=Path, default=SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=results, help="results folder (default: %(default)s)")


def add_table_arguments(parser, name):
    """The options of a study that reads the tables: the table folder, the specification and its results folder."""
    parser.add_argument("--lut", type=Path, default=ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=Path, default=SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / name,
                        help="results folder (default: %(default)s)")


def add_sample_arguments(parser):
    """The options of a Monte Carlo study: samples and the first seed."""
    parser.add_argument("--samples", type=int, default=40, help="Monte Carlo samples (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first run (default: %(default)s)")


def check_samples(parser, arguments):
    if arguments.samples < 2 or arguments.seed < 1:
        parser.error("the samples must be at least 2 and the seed at least 1")


def add_provenance_arguments(parser, signoff):
    """The sign-off folder and the sizes file that it must have been made from."""
    parser.add_argument("--signoff", type=Path, default=signoff, help="sign-off folder (default: %(default)s)")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file (default: %(default)s)")


def add_signoff_arguments(parser, signoff):
    """The options of a study that reads a sign-off: its folder, the tables, the sizes and the specification."""
    add_provenance_arguments(parser, signoff)
    parser.add_argument("--lut", type=Path, default=ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=Path, default=SPEC, help="specification (default: %(default)s)")


def library(arguments):
    """The tables of the study's table folder, refused unless they were built from the design's table plan."""
    return lut.Library(arguments.lut, arguments.spec, table_plan=TABLE_PLAN)


def check_signoff(arguments):
    """Refuse a sign-off that was not made from the sizes file, before any of its figures is read.

    The sign-off ran in this clone's root, so the files that its report names are looked up there.
    """
    provenance.check(arguments.signoff, arguments.sizes, ROOT)


def specification(path):
    """The specification's corners by name and its row temperatures."""
    corners, temps = kit.corners(path)
    return {corner["name"]: corner for corner in corners}, temps


def load(arguments):
    """Checked sizes, the specification's corners by name and its row temperatures."""
    checked = sizes.read(arguments.sizes, TEMPLATES.values())
    return (checked, *specification(arguments.spec))


def render(checked, source, layout=None):
    """{file name: text} of the cells and the bench include, with a Layout's wiring in the pair when given."""
    texts = {name: netlist.render(template, checked, source) for name, template in TEMPLATES.items()}
    if layout is not None:
        texts["lna.spice"] = wired(texts["lna.spice"], layout)
    return texts


# Nets of a half in the lna cell by the allowance's names, and the inner nets that the wiring resistors open
WIRING_NETS = {"pin": "RFIN{side}", "g1": "GCG{side}", "g3": "GCAS{side}", "x": "X{side}", "o": "RFOUT{side}"}
WIRING_RESISTORS = (("r_series", "RSERIES", "XM1", 3, "RFIN{side}", "RFIN{side}_CG"),
                    ("r_input", "RINPUT", "XRIN", 1, "RFIN{side}", "RFIN{side}_RIN"),
                    ("r_gcg", "RGCG", "XM1", 2, "GCG{side}", "GCG{side}_GATE"),
                    ("r_gcas", "RGCAS", "XM3", 2, "GCAS{side}", "GCAS{side}_GATE"))


def wiring_nodes(layout, side="p"):
    """ngspice names of the CG source and of the CG and cascode gates of a half behind a Layout's wiring."""
    inner = {name: (node if getattr(layout, name) else outer) for name, _, _, _, outer, node in WIRING_RESISTORS}
    return {"source": f"xdut.{inner['r_series'].format(side=side).lower()}",
            "gcg": f"xdut.{inner['r_gcg'].format(side=side).lower()}",
            "gcas": f"xdut.{inner['r_gcas'].format(side=side).lower()}"}


def wired(text, layout):
    """The lna cell with a Layout's wiring in each half as plain R and C elements, placed as the equation model
    places them: the series resistors open the nets that feed the CG sources, the input resistor and the two gates,
    and each capacitance joins the outer nets.
    """
    lines = text.splitlines()
    if lines.count(".ends lna") != 1:
        raise StudyError("the lna cell has no single .ends lna line to add the wiring before")
    added = [f"* layout wiring of {layout.source}, added by study/project.py"]
    for side, other in (("P", "N"), ("N", "P")):
        added.append(f"* half {side}: wiring")

        # Open each fed net with its resistor
        for name, element, instance, position, outer, inner in WIRING_RESISTORS:
            ohm = getattr(layout, name)
            if not ohm:
                continue
            matches = [index for index, line in enumerate(lines) if line.split()[:1] == [f"{instance}{side}"]]
            if len(matches) != 1:
                raise StudyError(f"the lna cell has {len(matches)} lines of {instance}{side}, not one")
            words = lines[matches[0]].split()
            if len(words) <= position or words[position] != outer.format(side=side):
                raise StudyError(f"{instance}{side} of the lna cell does not have {outer.format(side=side)} as "
                                 f"terminal {position}")
            words[position] = inner.format(side=side)
            lines[matches[0]] = " ".join(words)
            added.append(f"{element}{side} {outer.format(side=side)} {inner.format(side=side)} {ohm:.6g}")

        # Join the outer nets, with the allowance's AC ground on VSS
        for index, (net, relation, target, farads) in enumerate(layout.capacitances, 1):
            if not farads:
                continue
            first = WIRING_NETS[net].format(side=side)
            second = "VSS" if target == "ground" else WIRING_NETS[target].format(
                side=side if relation == "same" else other)
            added.append(f"CWIRE{side}{index} {first} {second} {farads:.6g}")
    end = lines.index(".ends lna")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def write(texts, folder):
    """Write rendered netlists into a run folder; return the cell paths and the bench includes."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return [folder / "lna.spice", folder / "lna_bias.spice"], {"dut.spice": folder / "dut.spice"}


def pick(corners, temps, name, temp, parser=None):
    """One corner of the specification at one of its row temperatures; a bad pair given on the command line is a usage error."""
    problem = None
    if name not in corners:
        problem = f"corner {name!r} is not in the specification ({', '.join(corners)})"
    elif temp not in temps:
        problem = f"{temp:g} C is not a row temperature of the specification ({', '.join(f'{t:g}' for t in temps)})"
    if problem and parser:
        parser.error(problem)
    if problem:
        raise StudyError(problem)
    return corners[name]


def run_all(function, cases, label):
    """{case: result} of function over the cases, one ngspice run a core, with a progress bar."""
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(tqdm(pool.map(function, cases), total=len(cases), desc=label, unit="run"))
    return dict(zip(cases, results))


def main(run, argv):
    """Run a study's main, and print an input error as one line with exit status 2 instead of a traceback."""
    try:
        run(argv)
    except (MisgmError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 2
    return 0
