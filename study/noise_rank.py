"""Noise contributors of the pair at one corner"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from misgm import kit, netlist, spice

ROOT = kit.ROOT
KELVIN_290_50 = 4 * 1.380649e-23 * 290 * 50


def contributions(process, passives, temp):
    """{instance: share of F - 1} from the output noise of each device at 0.9 GHz."""
    folder = ROOT / "build" / "study" / "noise_rank" / f"{process}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    sizes = netlist.read_sizes()
    (folder / "lna.spice").write_text(netlist.render("lna.spice.j2", sizes))
    (folder / "bias.spice").write_text(netlist.bias_params(sizes))
    body = spice.bench(ROOT / "benches" / "noise.sp", {"bias.spice": folder / "bias.spice"})

    # Ask for the per-device spectra and print them all
    body = re.sub(r"(?m)^(noise .* 0\.9g 0\.9g)$", r"\1 1", body).replace("print nf_db", "print nf_db\nprint all")
    deck = spice.header(process, temp, 1.2, passives) + f".include {folder / 'lna.spice'}\n" + body
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=spice.TIMEOUT, check=True).stdout
    return shares_of(output, folder / "run.sp")


def shares_of(output, source="ngspice output"):
    """NF and {instance: share of F - 1} from printed spectra; the shares must add up to the whole output noise."""
    values = {match[1]: float(match[2]) for match in re.finditer(r"^(onoise\S*|nf_db) = (\S+)", output, re.M)}
    if "nf_db" not in values or "onoise_spectrum" not in values:
        raise spice.SpiceError(f"no noise figures in {source}")

    # Sum each instance's own parts: whole MOS devices and resistor bodies and heads
    total, shares = values["onoise_spectrum"] ** 2, {}
    factor = 10 ** (values["nf_db"] / 10) - 1
    for name, density in values.items():
        whole_mos = name.startswith("onoise.m.") and name.count(".") == 4
        resistor = name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead"))
        if whole_mos or resistor:
            instance = next(part for part in name.split(".") if part.startswith("x") and part != "xdut")
            shares[instance] = shares.get(instance, 0) + density ** 2 / total * factor
    captured = sum(shares.values()) / factor
    if abs(captured - 1) > 0.02:
        raise spice.SpiceError(f"the device spectra of {source} add up to {captured:.3f} of the output noise")
    return values["nf_db"], shares


def main(argv):
    process, passives, temp = (argv + ["ss", "high", "85"])[:3] if argv else ("ss", "high", "85")
    nf, shares = contributions(process, passives, float(temp))
    print(f"noise_rank: NF {nf:.2f} dB at {process} {passives} passives {temp} C")
    print("| device | share of F - 1 |")
    print("|---|---|")
    for instance, share in sorted(shares.items(), key=lambda item: -item[1])[:10]:
        print(f"| {instance.upper()} | {share:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
