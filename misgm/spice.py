"""Batch ngspice runs"""

import math
import os
import re
import subprocess
from pathlib import Path

from . import MisgmError, kit

# Seconds a run may take
TIMEOUT = 300
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Output patterns
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(.*)")
# ngspice reports a missing vector only as a warning, so it is taken as an error here
ERROR = re.compile(r"\berror\b|is not available or has zero length", re.IGNORECASE)
INCLUDE = re.compile(r"(\.include\s+)(\S+)\s*$", re.IGNORECASE)


class SpiceError(MisgmError):
    """An ngspice run that failed, timed out or printed what cannot be read."""


def header(corner, temp):
    """Title line, models of a specification corner, temperature, seed and supply.

    A corner without a process leaves the models out, for decks of ideal elements only.
    """
    process, vdd = corner.get("process"), corner["vdd"]
    passives = kit.passives(corner) if process else "typ"
    lines = [f"* run at {corner.get('name', process or 'no process')}, {vdd:g} V, {temp:g} C"]
    if process:
        lines += kit.model_lines(process, passives)
    lines += [".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def bench(path, includes=None):
    """A bench deck without its title line, its relative includes made absolute.

    includes maps an included file name to the file that should stand in for it.
    """
    path = Path(path)
    includes = includes or {}
    lines = []
    for line in path.read_text().splitlines()[1:]:
        match = INCLUDE.match(line.strip())
        name = match[2].strip("\"'") if match else ""
        if match and not Path(name).is_absolute():
            # Resolve the include now, since the deck will run from another folder
            target = Path(includes.get(name, path.parent / name)).resolve()
            if not target.is_file():
                raise SpiceError(f"{path.name} includes {name}, which is not at {target}")
            line = f"{match[1]}{target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(bench_path, corner, temp, cells=(), includes=None, control=None):
    """A whole deck: header of the corner, the cells, and the bench with its includes resolved.

    control, a list of lines, stands in for the bench's own .control block.
    """
    text = header(corner, temp)
    text += "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    body = bench(bench_path, includes)
    if control is not None:
        if ".control" not in body:
            raise SpiceError(f"{bench_path} has no .control block to replace")
        body = body[:body.index(".control")] + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text + body


def statements(text):
    """[line number, statement] of a netlist, with continuation lines joined onto the statement they continue."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def parse(text, names=()):
    """Read every "name = value" line of ngspice's output into floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, rest = match[1], match[2].split()

        # Measures that find an extreme append "at= X", and averages "from= X to= Y", which are dropped
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise SpiceError(f"cannot read the value of {line.strip()!r}") from None
        if not math.isfinite(value) or (len(rest) > 1 and rest[1] not in ("at=", "from=")):
            raise SpiceError(f"cannot read the value of {line.strip()!r}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return figures


def run(deck, folder, names=(), timeout=TIMEOUT):
    """Run a deck in batch in its own folder and return what it printed as floats."""
    folder = Path(folder)

    # Write the run folder, which must not hold an earlier run
    if (folder / "run.sp").exists():
        raise SpiceError(f"{folder} already holds a run")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)

    # Run ngspice on one thread
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / 'run.sp'} within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    # Check the run
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / 'run.sp'}: {detail}")
    return parse(result.stdout, names)


def columns(path, names):
    """{name: list of floats} of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path.name} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing or not rows:
        raise SpiceError(f"{path.name} holds no {', '.join(missing) or 'rows'}")
    table = {name: [] for name in header}
    for number, row in enumerate(rows, 2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise SpiceError(f"{path.name}:{number}: cannot read {' '.join(row)!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path.name}:{number}: cannot read {' '.join(row)!r}")
        for name, value in zip(header, values):
            table[name].append(value)
    return {name: table[name] for name in names}
