"""Noise contributors of the pair at one corner"""

import argparse
import re
import shutil
import sys

import project
from misgm import spice


def contributions(arguments, checked, corner, layout=None):
    """NF and {instance: share of F - 1} from the output noise of each device at 0.9 GHz, with a Layout's wiring in
    the pair when given."""
    texts = project.render(checked, arguments.sizes, layout)

    # Ask for the per-device spectra and print them all
    folder = arguments.out / f"{arguments.corner}_{arguments.temp:g}"
    shutil.rmtree(folder, ignore_errors=True)
    cells, includes = project.write(texts, folder)
    deck = spice.deck(project.BENCHES / "noise.sp", corner, arguments.temp, cells, includes)
    deck, found = re.subn(r"(?m)^(noise .* 0\.9g 0\.9g)$", r"\1 1", deck)
    deck = deck.replace("print nf_db", "print nf_db\nprint all")
    if found != 1 or "print all" not in deck:
        raise project.StudyError("the noise bench no longer has the noise line and NF print this study extends")
    spice.run(deck, folder)
    return shares_of((folder / "run.log").read_text(), folder / "run.sp")


def shares_of(output, source="ngspice output"):
    """NF and {instance: share of F - 1} from printed spectra; the shares must add up to the whole output noise."""
    values = {match[1]: float(match[2]) for match in re.finditer(r"^(onoise\S*|nf_db) = (\S+)", output, re.M)}
    if "nf_db" not in values or "onoise_spectrum" not in values:
        raise spice.SpiceError(f"no noise figures in {source}")

    # Sum each instance's own parts: whole MOS devices, resistor bodies and heads, and plain resistors of the pair
    total, shares = values["onoise_spectrum"] ** 2, {}
    factor = 10 ** (values["nf_db"] / 10) - 1
    for name, density in values.items():
        whole_mos = name.startswith("onoise.m.") and name.count(".") == 4
        resistor = name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead"))
        plain = name.startswith("onoise_r.xdut.") and name.count(".") == 2 and "_" not in name[len("onoise_r."):]
        if whole_mos or resistor:
            instance = next(part for part in name.split(".") if part.startswith("x") and part != "xdut")
        elif plain:
            instance = name.split(".")[-1]
        else:
            continue
        shares[instance] = shares.get(instance, 0) + density ** 2 / total * factor
    captured = sum(shares.values()) / factor
    if abs(captured - 1) > 0.02:
        raise spice.SpiceError(f"the device spectra of {source} add up to {captured:.3f} of the output noise")
    return values["nf_db"], shares


def study(argv):
    parser = argparse.ArgumentParser(description="rank the pair's noise contributors at one corner")
    parser.add_argument("corner", help="a corner name of the specification, such as ss")
    parser.add_argument("temp", type=float, help="a row temperature of the specification, in C")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "noise_rank")
    arguments = parser.parse_args(argv)
    checked, corners, temps = project.load(arguments)
    corner = project.pick(corners, temps, arguments.corner, arguments.temp, parser)
    nf, shares = contributions(arguments, checked, corner)

    # Tabulate the largest shares
    print(f"noise_rank: NF {nf:.2f} dB at {arguments.corner} {arguments.temp:g} C")
    print("| device | share of F - 1 |")
    print("|---|---|")
    for instance, share in sorted(shares.items(), key=lambda item: -item[1])[:10]:
        print(f"| {instance.upper()} | {share:.3f} |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
