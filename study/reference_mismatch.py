"""Reference current spread, Monte Carlo against the estimate"""

import argparse
import shutil
import statistics
import sys

import mismatch_check
import project
import reference_scaling
from misgm import reference, spice, sizing

# Band of the sampled sigma over the estimate
# With 40 samples the sample sigma alone spreads by about 11 % (one sigma), and the band still catches a factor of 2.
LOWEST, HIGHEST = 0.7, 1.4


def tag(index):
    return f"_{index}"


def deck(choice, length, start, corner, temp, samples, seed):
    """samples copies of the reference on one supply, each with its own nodes, ammeter and .nodeset.

    The kit draws new mismatch values for every subcircuit instance once mc_mm_switch is 1, so every copy is
    a sample. Returns the deck and the names it prints.
    """
    lines = [".param mc_mm_switch=1", "Vdd vdd 0 {vdd}"]
    for index in range(samples):
        lines += ["", f"* Copy {index}", *reference_scaling.circuit(choice, length, start, tag(index))]

    # Print the resistor and unit currents of every copy, ten a line
    names = []
    control = ["", ".control", "op"]
    for index in range(samples):
        control += [f"let iref{tag(index)} = i(vsense{tag(index)})",
                    f"let iunit{tag(index)} = {reference_scaling.unit_current(choice, tag(index))}"]
        names += [f"iref{tag(index)}", f"iunit{tag(index)}"]
    control += [f"print {' '.join(names[first:first + 10])}" for first in range(0, len(names), 10)]
    text = mismatch_check.models(corner, temp, seed) + "\n".join(lines + control + [".endc", ".end"]) + "\n"
    return text, names


def currents(figures, samples, target, case):
    """Resistor current of every copy; StudyError when a copy is missing or settled off the on state."""
    found = []
    for index in range(samples):
        names = {"iref": f"iref{tag(index)}", "iunit": f"iunit{tag(index)}"}
        if not all(name in figures for name in names.values()):
            raise spice.SpiceError(f"ngspice printed no currents of copy {index}")
        try:
            found.append(reference_scaling.check_on({key: figures[name] for key, name in names.items()}, target,
                                                    case))
        except project.StudyError as error:
            raise project.StudyError(f"copy {index}: {error}") from None
    return found


def spread(values):
    """(mean, sample standard deviation over the mean) of the copies' currents."""
    if len(values) < 2 or min(values) <= 0:
        raise project.StudyError(f"a spread needs at least 2 positive currents, not {values[:3]} ...")
    mean = statistics.mean(values)
    return mean, statistics.stdev(values) / mean


def ratio(sampled, estimate):
    """The sampled sigma over the estimate; StudyError outside the band."""
    if not estimate > 0:
        raise project.StudyError(f"the estimate must be positive, not {estimate!r}")
    found = sampled / estimate
    if not LOWEST <= found <= HIGHEST:
        raise project.StudyError(f"ngspice sigma(I)/I {sampled:.3%} is {found:.2f} times the estimate "
                                 f"{estimate:.3%}, outside {LOWEST:g} to {HIGHEST:g}")
    return found


def measure(library, choice, corners, name, temp, samples, seed, out):
    """(mean current in A, sampled sigma(I)/I, estimate) at a corner from one .op of samples copies."""
    length, _, start = reference_scaling.design(library, choice)
    estimate = reference.current_sigma(library, choice, length, name, temp)
    text, names = deck(choice, length, start, corners[name], temp, samples, seed)
    figures = spice.run(text, out / f"{name}_{temp:g}", names)
    mean, sampled = spread(currents(figures, samples, choice.target, (name, temp)))
    return mean, sampled, estimate


def study(argv):
    parser = argparse.ArgumentParser(description="sigma of the reference current from ngspice Monte Carlo against "
                                                 "misgm's estimate")
    parser.add_argument("--corner", default="ss_lowrc",
                        help="a corner name of the specification (default: %(default)s)")
    parser.add_argument("--temp", type=float, default=85, help="a row temperature, in C (default: %(default)s)")
    project.add_sample_arguments(parser)
    project.add_table_arguments(parser, "reference_mismatch")
    parser.add_argument("--plan", type=project.Path, default=project.ROOT / "design" / "lna.plan.toml",
                        help="the sizing plan whose [reference] to run (default: %(default)s)")
    arguments = parser.parse_args(argv)
    project.check_samples(parser, arguments)
    corners, temps = project.specification(arguments.spec)
    project.pick(corners, temps, arguments.corner, arguments.temp, parser)
    library = project.library(arguments)
    choice = reference.Reference(**sizing.read_plan(arguments.plan)["reference"])

    # Run every copy in one deck
    print(f"reference_mismatch: {arguments.samples} copies of {choice}", flush=True)
    print(f"reference_mismatch: {arguments.corner} {arguments.temp:g} C, seed {arguments.seed}, in {arguments.out}",
          flush=True)
    shutil.rmtree(arguments.out, ignore_errors=True)
    mean, sampled, estimate = measure(library, choice, corners, arguments.corner, arguments.temp, arguments.samples,
                                      arguments.seed, arguments.out)

    # Tabulate before judging, so a miss still shows its figures
    print("\n| corner | temp (C) | samples | seed | ngspice mean (uA) | ngspice sigma(I)/I | estimate | ratio |")
    print("|---|---|---|---|---|---|---|---|")
    print(f"| {arguments.corner} | {arguments.temp:g} | {arguments.samples} | {arguments.seed} | {mean * 1e6:.4f} | "
          f"{sampled:.3%} | {estimate:.3%} | {sampled / estimate:.3f} |")
    ratio(sampled, estimate)


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
