"""Design files and inputs shared by the studies"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tqdm import tqdm

from misgm import kit, lut, netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "lna.sizes.toml"
SPEC = ROOT / "signoff" / "lna.limits.toml"
BENCHES = ROOT / "benches"
TEMPLATES = {"lna.spice": ROOT / "templates" / "lna.spice.j2", "dut.spice": ROOT / "templates" / "dut.spice.j2"}


class StudyError(ValueError):
    """An input that a study cannot use."""


def add_arguments(parser, results):
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file (default: %(default)s)")
    parser.add_argument("--spec", type=Path, default=SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=results, help="results folder (default: %(default)s)")


def load(arguments):
    """Checked sizes, the specification's corners by name and its row temperatures."""
    try:
        checked = sizes.read(arguments.sizes, TEMPLATES.values())
        corners, temps = kit.corners(arguments.spec)
    except (sizes.SizesError, kit.KitError) as error:
        raise StudyError(str(error)) from None
    return checked, {corner["name"]: corner for corner in corners}, temps


def render(checked, source):
    """{file name: text} of the cell and the bench include."""
    return {name: netlist.render(template, checked, source) for name, template in TEMPLATES.items()}


def write(texts, folder):
    """Write rendered netlists into a run folder; return the cell paths and the bench includes."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return [folder / "lna.spice"], {"dut.spice": folder / "dut.spice"}


def pick(corners, temps, name, temp):
    """One corner of the specification at one of its row temperatures."""
    if name not in corners:
        raise StudyError(f"corner {name!r} is not in the specification ({', '.join(corners)})")
    if temp not in temps:
        raise StudyError(f"{temp:g} C is not a row temperature of the specification ({', '.join(f'{t:g}' for t in temps)})")
    return corners[name]


def run_all(function, cases, label):
    """{case: result} of function over the cases, one ngspice run a core, with a progress bar."""
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(tqdm(pool.map(function, cases), total=len(cases), desc=label, unit="run"))
    return dict(zip(cases, results))


def main(run, argv):
    """Run a study's main, and print an input error as one line instead of a traceback."""
    try:
        run(argv)
    except (StudyError, spice.SpiceError, lut.LutError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    return 0
