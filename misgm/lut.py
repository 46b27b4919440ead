"""gm/ID tables: ngspice sweeps, storage and lookups"""

import bisect
import hashlib
import json
import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from spicelib import RawRead
from tqdm import tqdm

from . import MisgmError, kit, netlist, spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Operating-point parameters saved from the DC sweep
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdb", "csb",
         "capbd", "capbs", "cgso", "cgdo", "cgbo", "csg", "csd", "cdg", "cds")
JUNCTIONS = ("capbs", "capbd")

# Quantities a table holds, each per um of total width but the voltages and the junction capacitances
# The source and drain rows of the charge model (csg, csd, cdg, cds) differ from the gate row's cgs and cgd, so both
# are kept. Junction capacitances are held per um^2 of diffusion area and per um of its perimeter as well, so that a
# device of another finger count can be given its own diffusions.
STORED = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "csb", "csg", "csd", "cdg", "cds",
          "cj_source_area", "cj_source_perimeter", "cj_drain_area", "cj_drain_perimeter")
PER_UM = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "csg", "csd", "cdg", "cds", "sid")
DERIVED = ("gm_id", "ft", "gm_gds", "sid", "gamma")
SWEEPS = ("vgs", "vds", "vsb")

# Lengths at which each resistor is measured, the last a check that R is linear in L, and square capacitor sides, um
RESISTOR_LENGTHS = (5.0, 50.0, 20.0)
CAPACITOR_SIDES = (10.0, 40.0)
PROBE_VOLTS = 0.1

# The record of the plan that a table folder was built from
MANIFEST = "tables.json"


class LutError(MisgmError):
    """A table that is missing or garbled, or a lookup the table cannot answer."""


def axis(name, start, stop, step):
    """Sweep values from start to stop inclusive."""
    for value in (start, stop, step):
        if not kit.is_number(value):
            raise LutError(f"the {name} sweep needs numbers, not {value!r}")
    if not step > 0:
        raise LutError(f"the {name} sweep's step must be positive, not {step:g} V")
    if not stop > start:
        raise LutError(f"the {name} sweep must rise from its start, not run from {start:g} to {stop:g} V")
    count = round((stop - start) / step)
    if count < 1 or not math.isclose(start + count * step, stop, abs_tol=1e-9):
        raise LutError(f"the {name} sweep from {start:g} to {stop:g} V in {step:g} V steps does not land on its end")
    return np.round(start + step * np.arange(count + 1), 9)


def read_config(path):
    """The table plan: kit, sweep axes, noise subgrid and devices with their lengths; every fault is named at once."""
    try:
        config = kit.read_design(path, "table plan")
    except kit.KitError as error:
        raise LutError(f"{path}: {error}") from None
    problems = []

    # Check the sweeps
    axes, noise, frequency = {}, {}, None
    try:
        sweep = config["sweep"]
        for name in SWEEPS:
            if not isinstance(sweep[name], list) or len(sweep[name]) != 3:
                raise LutError(f"the {name} sweep must be [start, stop, step] in V, not {sweep[name]!r}")
        axes = {name: axis(name, *sweep[name]) for name in SWEEPS}
        noise = {name: axis(f"noise {name}", axes[name][0], axes[name][-1], sweep[f"noise_{name}"])
                 for name in ("vgs", "vds")}
        frequency = float(sweep["frequency"])
    except LutError as error:
        problems.append(str(error))
    except (KeyError, TypeError, ValueError) as error:
        problems.append(f"the sweep has a missing or wrong entry {error}")
    for name, values in noise.items():
        if not np.all(np.isin(np.round(values, 6), np.round(axes[name], 6))):
            problems.append(f"the noise {name} steps do not fall on the {name} sweep")

    # Check the passives
    resistors, capacitors = config.get("resistors", []), config.get("capacitors", [])
    for model, wanted in [(model, "resistor") for model in resistors] + [(model, "capacitor") for model in capacitors]:
        try:
            if kit.kind(model) != wanted:
                problems.append(f"{model} is not a {wanted}")
        except kit.KitError as error:
            problems.append(str(error))

    # Check each transistor and every length of it
    devices = config.get("device")
    if not isinstance(devices, list) or not devices:
        problems.append("the plan has no [[device]]")
        devices = []
    for device in devices:
        if not isinstance(device, dict) or set(device) != {"model", "lengths", "w", "nf"} or not device["lengths"]:
            problems.append("a [[device]] needs exactly model, lengths, w and nf")
            continue
        try:
            if kit.kind(device["model"]) != "mos" or not device["w"] > 0 or not device["nf"] >= 1:
                problems.append(f"{device['model']} is not a transistor of positive width")
                continue
        except (kit.KitError, TypeError) as error:
            problems.append(str(error))
            continue
        for length in device["lengths"]:
            try:
                kit.check_device(device["model"], length)
            except (kit.KitError, TypeError) as error:
                problems.append(str(error))

    # Take the first entry of a model as its base table, and later ones as tables of other finger widths
    seen = {}
    for device in devices:
        if not isinstance(device, dict) or "model" not in device or "w" not in device:
            continue
        widths = seen.setdefault(device["model"], [])
        if device["w"] in widths:
            problems.append(f"{device['model']} has two [[device]] entries of {device['w']:g} um fingers")
        device["finger"] = device["w"] if widths else None
        widths.append(device["w"])

    if problems:
        raise LutError(f"{path}: " + "; ".join(problems))
    config = {"kit": config["kit"], "axes": axes, "noise": noise, "frequency": frequency, "devices": devices,
              "resistors": resistors, "capacitors": capacitors}
    return config | {"digest": plan_digest(config), "path": str(path)}


def plan_digest(config):
    """SHA-256 of what a table plan builds: the kit, the sweeps, the devices and the passives, not its comments."""
    built = {"kit": config["kit"], "frequency": config["frequency"], "resistors": config["resistors"],
             "capacitors": config["capacitors"],
             "axes": {name: [round(float(value), 9) for value in values] for name, values in config["axes"].items()},
             "noise": {name: [round(float(value), 9) for value in values] for name, values in config["noise"].items()},
             "devices": [{key: device[key] for key in ("model", "lengths", "w", "nf")} for device in config["devices"]]}
    return hashlib.sha256(json.dumps(built, sort_keys=True).encode()).hexdigest()


def builder_digest():
    """SHA-256 of this table builder's source, so that a folder built by another version is rebuilt by --update."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def is_pmos(model):
    return model.startswith("pfet")


def device_name(index, body):
    return f"x{index}_{body}"


# Diffusions of the junction probes: the table's own with its areas or with its perimeters doubled
PROBES = {"area": ("ad", "as"), "perimeter": ("pd", "ps")}


def probe_name(kind, body):
    return f"x{kind}_{body}"


def probe_geometry(finger, fingers, kind):
    geometry = netlist.diffusion(finger, fingers)
    return {name: value * (2 if name in PROBES[kind] else 1) for name, value in geometry.items()}


def deck(config, device, corner, temp):
    """One deck: every length at every body bias, a DC sweep of VGS and VDS, then the noise subgrid."""
    model, lengths, axes = device["model"], device["lengths"], config["axes"]
    finger, fingers = device["w"], device["nf"]
    pmos = is_pmos(model)
    lines = [spice.header(corner, temp).rstrip()]

    # Gate, drain and body sources; a PMOS is swept in magnitude below its source
    lines += ["Vg 0 g dc 0 ac 1" if pmos else "Vg g 0 dc 0 ac 1", "Vd 0 d dc 0" if pmos else "Vd d 0 dc 0"]
    for body, vsb in enumerate(axes["vsb"]):
        lines.append(f"Vb{body} b{body} 0 dc {vsb if pmos else -vsb:g}")

    # One device a length and body bias, its drain current sensed into a chain of unit transresistances
    geometry = netlist.fet({"model": model, "w": finger, "nf": fingers, "l": 1.0}).split(" ", 2)[2]
    names, output = [], "0"
    for index, length in enumerate(lengths):
        for body in range(len(axes["vsb"])):
            name = device_name(index, body)
            lines += [f"V{name} d d{name} 0",
                      f"{name} d{name} g 0 b{body} {kit.PREFIX}{model} L={length:g} {geometry}",
                      f"H{name} o{name} {output} V{name} 1"]
            names.append(name)
            output = f"o{name}"

    # Junction probes at the first length, their drains on the swept drain without a sense source
    probes = []
    for body in range(len(axes["vsb"])):
        for kind in PROBES:
            name = probe_name(kind, body)
            geometry = " ".join(f"{key}={value:.6g}" for key, value in probe_geometry(finger, fingers, kind).items())
            lines.append(f"{name} d g 0 b{body} {kit.PREFIX}{model} L={lengths[0]:g} W={finger * fingers:g} "
                         f"nf={fingers} {geometry}")
            probes.append(name)

    # Noise at each point of the subgrid, copied into one plot; ngspice names the first new plot unknown1
    noise_vgs, noise_vds = config["noise"]["vgs"], config["noise"]["vds"]
    count = len(noise_vgs) * len(noise_vds)
    control = [".control", "setplot new", f"let index = vector({count})", "let point = 0"]
    control += [f"let s_{name} = vector({count})" for name in names]
    control += [f"foreach vds {' '.join(f'{value:g}' for value in noise_vds)}", "alter vd dc = $vds",
                f"foreach vgs {' '.join(f'{value:g}' for value in noise_vgs)}", "alter vg dc = $vgs",
                f"noise v({output}) vg lin 1 {config['frequency']:g} {config['frequency']:g} 1"]
    control += [f"let unknown1.s_{name}[unknown1.point] = onoise.m.{name}.m{kit.PREFIX}{model}" for name in names]
    control += ["let unknown1.point = unknown1.point + 1", "destroy $curplot", "end", "end",
                "setplot unknown1", "write noise.raw", "print point"]

    # DC sweep with every operating-point parameter saved
    saves = [f"@m.{name}.m{kit.PREFIX}{model}[{parameter}]" for name in names for parameter in SAVED]
    saves += [f"@m.{name}.m{kit.PREFIX}{model}[{parameter}]" for name in probes for parameter in JUNCTIONS]
    control += [f"save {' '.join(saves[start:start + 20])}" for start in range(0, len(saves), 20)]
    vgs, vds = axes["vgs"], axes["vds"]
    step = lambda values: values[1] - values[0] if len(values) > 1 else 1
    control += [f"dc vg {vgs[0]:g} {vgs[-1]:g} {step(vgs):g} vd {vds[0]:g} {vds[-1]:g} {step(vds):g}",
                "write dc.raw", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trace(raw, name, source):
    """The samples of one vector of a raw file, found by name whatever the prefix spicelib gives it."""
    for candidate in raw.get_trace_names():
        if candidate == name or candidate.endswith(f"({name})"):
            return np.real(raw.get_trace(candidate).get_wave())
    raise LutError(f"{source} holds no vector {name}")


def read_raw(path):
    if not Path(path).is_file():
        raise LutError(f"ngspice wrote no {Path(path).name}")
    try:
        return RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise LutError(f"cannot read {path}: {error}") from None


def collect(config, device, folder):
    """{quantity: array over length, vgs, vds, vsb} per um of width from the run's raw files."""
    axes, noise = config["axes"], config["noise"]
    shape = (len(axes["vgs"]), len(axes["vds"]))
    width = device["w"] * device["nf"]
    model, pmos = device["model"], is_pmos(device["model"])
    dc, spectra = read_raw(folder / "dc.raw"), read_raw(folder / "noise.raw")
    full = (len(device["lengths"]), *shape, len(axes["vsb"]))
    data = {name: np.empty(full) for name in STORED}
    sid = np.empty((len(device["lengths"]), len(noise["vgs"]), len(noise["vds"]), len(axes["vsb"])))

    def sweep(name, parameter):
        samples = trace(dc, f"@m.{name}.m{kit.PREFIX}{model}[{parameter}]", folder / "dc.raw")
        if samples.size != shape[0] * shape[1] or not np.all(np.isfinite(samples)):
            raise LutError(f"{folder / 'dc.raw'}: {name} {parameter} has {samples.size} finite points, "
                           f"not {shape[0] * shape[1]}")
        # The DC sweep steps VGS fastest
        return samples.reshape(shape[1], shape[0]).T

    # Split the junction capacitances into area and perimeter parts by the probes, at every length alike
    geometry = netlist.diffusion(device["w"], device["nf"])
    for body in range(len(axes["vsb"])):
        reference = {parameter: sweep(device_name(0, body), parameter) for parameter in JUNCTIONS}
        for kind, (drain_key, source_key) in PROBES.items():
            for parameter, key, side in (("capbs", source_key, "source"), ("capbd", drain_key, "drain")):
                part = (sweep(probe_name(kind, body), parameter) - reference[parameter]) / geometry[key]
                data[f"cj_{side}_{kind}"][..., body] = part

    for index in range(len(device["lengths"])):
        for body in range(len(axes["vsb"])):
            name = device_name(index, body)
            values = {parameter: sweep(name, parameter) for parameter in SAVED}

            # Physical capacitances: intrinsic parts from the charge derivatives, plus overlap and junction
            point = {
                "id": np.abs(values["id"]) / width, "gm": values["gm"] / width, "gds": values["gds"] / width,
                "gmb": values["gmbs"] / width, "vth": np.abs(values["vth"]), "vdsat": np.abs(values["vdsat"]),
                "cgg": (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]) / width,
                "cgs": (values["cgso"] - values["cgs"]) / width, "cgd": (values["cgdo"] - values["cgd"]) / width,
                "cdb": (values["capbd"] - values["cdb"]) / width, "csb": (values["capbs"] - values["csb"]) / width,
                "csg": (values["cgso"] - values["csg"]) / width, "csd": -values["csd"] / width,
                "cdg": (values["cgdo"] - values["cdg"]) / width, "cds": -values["cds"] / width}
            for quantity in point:
                data[quantity][index, :, :, body] = point[quantity]

            density = trace(spectra, f"s_{name}", folder / "noise.raw")
            if density.size != sid[0].shape[0] * sid[0].shape[1] or not np.all(np.isfinite(density)):
                raise LutError(f"{folder / 'noise.raw'}: {name} has {density.size} noise points")
            # The noise loop steps VGS fastest too
            sid[index, :, :, body] = (density ** 2).reshape(len(noise["vds"]), len(noise["vgs"])).T / width
    return data, sid


def passives_deck(config, corner, temp):
    """One deck of every resistor at three lengths (.op) and every capacitor at two sizes (.ac at 1 MHz)."""
    lines = [spice.header(corner, temp).rstrip(), f"Vr r 0 dc {PROBE_VOLTS:g} ac {PROBE_VOLTS:g}"]
    prints = [".control", "op"]
    for model in config["resistors"]:
        for index, length in enumerate(RESISTOR_LENGTHS):
            name = f"{model}_{index}"
            lines += [f"V{name} r n{name} 0", f"X{name} n{name} 0 0 {kit.PREFIX}{model} L={length:g}"]
            prints += [f"let r_{name} = {PROBE_VOLTS:g} / i(v{name})", f"print r_{name}"]
    for model in config["capacitors"]:
        for index, side in enumerate(CAPACITOR_SIDES):
            name = f"{model}_{index}"
            lines += [f"V{name} r n{name} 0", f"X{name} n{name} 0 {kit.PREFIX}{model} W={side:g} L={side:g}"]
    prints.append("ac lin 1 1meg 1meg")
    for model in config["capacitors"]:
        for index in range(len(CAPACITOR_SIDES)):
            name = f"{model}_{index}"
            prints += [f"let c_{name} = imag(i(v{name})) / (2 * pi * 1e6 * {PROBE_VOLTS:g})", f"print c_{name}"]
    return "\n".join(lines + prints + [".endc", ".end"]) + "\n"


def fit_passives(config, figures, source):
    """{model: coefficients}: a resistor's end and per-um resistance, a MIM capacitor's area value and edge bias."""
    values = {}
    for model in config["resistors"]:
        ohms = [figures[f"r_{model}_{index}"] for index in range(len(RESISTOR_LENGTHS))]
        per_um = (ohms[1] - ohms[0]) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
        end = ohms[0] - per_um * RESISTOR_LENGTHS[0]
        if per_um <= 0 or abs(end + per_um * RESISTOR_LENGTHS[2] - ohms[2]) > 1e-3 * ohms[2]:
            raise LutError(f"{source}: {model} is not a resistance linear in its length")
        values[model] = {"end": end, "per_um": per_um}
    for model in config["capacitors"]:
        farads = [figures[f"c_{model}_{index}"] for index in range(len(CAPACITOR_SIDES))]
        ratio = math.sqrt(farads[1] / farads[0])
        bias = (CAPACITOR_SIDES[1] - ratio * CAPACITOR_SIDES[0]) / (ratio - 1)
        values[model] = {"per_um2": farads[0] / (CAPACITOR_SIDES[0] + bias) ** 2, "bias": bias}
    return values


def passives_path(folder, corner, temp):
    return Path(folder) / "passives" / f"{corner}_{temp:g}.json"


def build_passives(config, corner, temp, out):
    """Measure the passives at one corner and temperature and store their coefficients."""
    folder = Path(out) / "runs" / f"passives_{corner['name']}_{temp:g}"
    shutil.rmtree(folder, ignore_errors=True)
    names = [f"r_{model}_{index}" for model in config["resistors"] for index in range(len(RESISTOR_LENGTHS))]
    names += [f"c_{model}_{index}" for model in config["capacitors"] for index in range(len(CAPACITOR_SIDES))]
    figures = spice.run(passives_deck(config, corner, temp), folder, names=names)
    path = passives_path(out, corner["name"], temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"kit": config["kit"], "plan_digest": config["digest"], "corner": corner["name"],
                                "process": corner["process"], "res": kit.passives(corner), "temp": temp,
                                "models": fit_passives(config, figures, folder / "run.log")}, indent=1))
    return 0


def table_path(folder, model, process, temp, finger=None):
    """The file of a model's base table, or of its table at another finger width in um."""
    folder = Path(folder) / model
    if finger is not None:
        folder = folder / f"w{finger:g}"
    return folder / f"{process}_{temp:g}.npz"


def build_one(config, device, corner, temp, out):
    """Run one table's deck in its own folder and store the table; the number of DC points."""
    model, process, finger = device["model"], corner["process"], device.get("finger")
    tag = "" if finger is None else f"_w{finger:g}"
    folder = Path(out) / "runs" / f"{model}{tag}_{process}_{temp:g}"
    shutil.rmtree(folder, ignore_errors=True)
    figures = spice.run(deck(config, device, corner, temp), folder, names=("point",))
    count = len(config["noise"]["vgs"]) * len(config["noise"]["vds"])
    if figures["point"] != count:
        raise LutError(f"{folder}: the noise loop ran {figures['point']:g} points, not {count}")
    data, sid = collect(config, device, folder)
    (folder / "dc.raw").unlink()

    # Store the table with what it was built from
    path = table_path(out, model, process, temp, finger)
    path.parent.mkdir(parents=True, exist_ok=True)
    meta = {"kit": config["kit"], "plan_digest": config["digest"], "model": model, "process": process, "temp": temp,
            "w": device["w"], "nf": device["nf"], "frequency": config["frequency"]}
    arrays = {f"axis_{name}": config["axes"][name] for name in SWEEPS}
    arrays |= {"axis_l": np.array(device["lengths"], float), "noise_vgs": config["noise"]["vgs"],
               "noise_vds": config["noise"]["vds"]}
    # Single precision keeps a build of every corner small; log interpolation needs no more
    data = {name: array.astype(np.float32) for name, array in data.items()}
    np.savez_compressed(path, meta=json.dumps(meta), **arrays, sid=sid.astype(np.float32), **data)
    return data["id"].size


def plan(config, spec, corner_name=None, temp=None):
    """(device, corner, temperature) of every table: one a device, process and row temperature."""
    corners, temps = kit.corners(spec)
    if corner_name is not None:
        corners = [corner for corner in corners if corner["name"] == corner_name]
        if not corners:
            raise LutError(f"corner {corner_name!r} is not in {spec}")
    if temp is not None:
        if temp not in temps:
            raise LutError(f"{temp:g} C is not a row temperature of {spec}")
        temps = [temp]

    # Passive corners change no transistor, so each process is built once
    processes = {}
    for corner in corners:
        processes.setdefault(corner["process"], dict(corner, res="typ", cap="typ"))
    jobs = [(build_one, device, corner, value) for device in config["devices"] for corner in processes.values()
            for value in temps]
    if config["resistors"] or config["capacitors"]:
        jobs += [(build_passives, None, corner, value) for corner in corners for value in temps]
    return jobs


def run_job(config, job, out):
    function, device, corner, temp = job
    return function(config, corner, temp, out) if device is None else function(config, device, corner, temp, out)


def job_path(out, job):
    function, device, corner, temp = job
    if device is None:
        return passives_path(out, corner["name"], temp)
    return table_path(out, device["model"], corner["process"], temp, device.get("finger"))


def read_manifest(folder):
    """The folder's record of the plan its tables were built from; None when the folder holds none."""
    path = Path(folder) / MANIFEST
    if not path.is_file():
        return None
    try:
        manifest = json.loads(path.read_text())
        if not all(isinstance(manifest.get(key), str) for key in ("kit", "plan", "plan_digest", "builder")):
            raise ValueError("it lacks the kit, plan, plan_digest or builder")
    except (OSError, ValueError, AttributeError) as error:
        raise LutError(f"cannot read {path}: {error}") from None
    return manifest


def built_as_planned(out, job, digest):
    """Whether a job's table exists from this plan and, for a passive table, for the corner's process and passives.

    A table that cannot be read counts as not built, so that --update builds it again.
    """
    function, device, corner, temp = job
    path = job_path(out, job)
    try:
        if device is None:
            stored = json.loads(path.read_text())
            return (stored.get("plan_digest"), stored.get("process"), stored.get("res")) == (
                digest, corner["process"], kit.passives(corner))
        with np.load(path) as stored:
            return json.loads(str(stored["meta"])).get("plan_digest") == digest
    except Exception:
        return False


def stale(config, jobs, out):
    """Why the folder does not hold this plan's tables from this builder; '' when it does."""
    manifest = read_manifest(out)
    if manifest is None:
        if out.is_dir() and any(out.iterdir()):
            return f"{out} holds no record of the plan its tables were built from"
        return f"{out} holds no tables"
    if manifest["plan_digest"] != config["digest"]:
        return f"{out} holds tables of another table plan ({manifest['plan']} as it was then)"
    if manifest["builder"] != builder_digest():
        return f"{out} was built by another version of misgm lut"
    missing = [job_path(out, job) for job in jobs if not built_as_planned(out, job, config["digest"])]
    if missing:
        return f"{out} lacks {len(missing)} of the plan's {len(jobs)} tables, such as {missing[0]}"
    return ""


def claim(config, out):
    """Refuse a folder of another plan or of unknown files, else record this plan in it."""
    out = Path(out)
    manifest = read_manifest(out)
    if manifest is not None and manifest["plan_digest"] != config["digest"]:
        raise LutError(f"{out} holds tables of another table plan ({manifest['plan']} as it was then), so adding "
                       f"tables of {config['path']} would mix the two; build into an empty folder")
    if manifest is not None and manifest["builder"] != builder_digest():
        raise LutError(f"{out} was built by another version of misgm lut; build into an empty folder")
    if manifest is None and out.exists() and any(out.iterdir()):
        raise LutError(f"{out} holds files but no {MANIFEST}, so misgm lut did not build it; build into an empty folder")
    out.mkdir(parents=True, exist_ok=True)
    (out / MANIFEST).write_text(json.dumps({"kit": config["kit"], "plan": config["path"], "plan_digest": config["digest"],
                                            "builder": builder_digest()}, indent=1) + "\n")


def build(config_path, spec, out, corner_name=None, temp=None, workers=None, update=False):
    """Build the planned tables, one ngspice run a table on each core; (tables, DC points, seconds).

    With update, every table of the plan is built beside the folder, which it replaces once complete, unless the
    folder already holds them all from this plan and builder; (0, 0, 0) then.
    """
    config = read_config(config_path)
    kit.corners(spec)
    jobs = plan(config, spec, corner_name, temp)
    target = Path(out)
    if update:
        if corner_name is not None or temp is not None:
            raise LutError("--update builds every table of the plan, so it takes no --corner or --temp")
        reason = stale(config, jobs, target)
        if not reason:
            return 0, 0, 0.0
        print(f"misgm lut: {reason}; building every table of {config_path} into {target}.new", flush=True)
        shutil.rmtree(f"{target}.new", ignore_errors=True)
        out = Path(f"{target}.new")
    claim(config, out)
    workers = workers or max(1, len(os.sched_getaffinity(0)))
    start = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            points = list(tqdm(pool.map(lambda job: run_job(config, job, out), jobs), total=len(jobs),
                               desc="misgm lut", unit="table"))
    except BaseException:
        if update:
            shutil.rmtree(out, ignore_errors=True)
        raise
    if update:
        shutil.rmtree(target, ignore_errors=True)
        out.rename(target)
    return len([job for job in jobs if job[1] is not None]), sum(points), time.monotonic() - start


def multilinear(stack, grid, point):
    """Values of every array of a stack at one point of its grid, each linear between the grid's nodes."""
    starts, weights = [], np.ones(1)
    for axis_values, value in zip(grid, point):
        start = min(max(bisect.bisect_right(axis_values, value) - 1, 0), len(axis_values) - 2)
        low, high = axis_values[start], axis_values[start + 1]
        fraction = min(1.0, max(0.0, (value - low) / (high - low)))
        starts.append(start)
        weights = np.outer(weights, (1 - fraction, fraction)).ravel()
    cell = stack[(slice(None), *(slice(start, start + 2) for start in starts))]
    return cell.reshape(len(stack), -1) @ weights


class Table:
    """One device's table at one process and temperature, looked up per um of width."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"no table {path}; build it with misgm lut")
        try:
            with np.load(path) as stored:
                self.meta = json.loads(str(stored["meta"]))
                self.axes = {name: stored[f"axis_{name}"] for name in ("l", *SWEEPS)}
                self.noise_axes = (stored["axis_l"], stored["noise_vgs"], stored["noise_vds"], stored["axis_vsb"])
                missing = [name for name in STORED if name not in stored.files]
                if missing:
                    raise LutError(f"table {path} holds no {', '.join(missing)}; rebuild it with misgm lut")
                self.data = {name: stored[name].astype(float) for name in STORED}
                self.sid = stored["sid"].astype(float)
        except LutError:
            raise
        except Exception as error:
            raise LutError(f"cannot read table {path}: {error}") from None
        grid = tuple(self.axes[name] for name in ("l", *SWEEPS))
        shape = tuple(len(values) for values in grid)
        if any(array.shape != shape or not np.all(np.isfinite(array)) for array in self.data.values()):
            raise LutError(f"table {path} is garbled: its arrays do not fill the grid")
        self.path, self.model = path, self.meta["model"]
        self.kelvin = self.meta["temp"] + KELVIN

        # Interpolate positive quantities in log, so exponential weak-inversion currents stay exact at the nodes
        self.logged = {name: bool(np.all(array > 0)) for name, array in self.data.items()}
        self.interpolators = {name: RegularGridInterpolator(grid, np.log(array) if self.logged[name] else array)
                              for name, array in self.data.items()}
        gamma = self.sid / (4 * BOLTZMANN * self.kelvin * self.gm_on_noise_grid())
        self.gamma = RegularGridInterpolator(self.noise_axes, gamma)

        # Stack every quantity for the sizing's point lookups, which must be far faster than one interpolator a name
        self.stack = np.stack([np.log(self.data[name]) if self.logged[name] else self.data[name] for name in STORED])
        self.gamma_grid = gamma
        self.grid = [list(self.axes[name]) for name in ("l", *SWEEPS)]
        self.noise_grid = [list(values) for values in self.noise_axes]
        self.slices = {}

    def gm_on_noise_grid(self):
        index_vgs = np.searchsorted(np.round(self.axes["vgs"], 6), np.round(self.noise_axes[1], 6))
        index_vds = np.searchsorted(np.round(self.axes["vds"], 6), np.round(self.noise_axes[2], 6))
        return np.maximum(self.data["gm"][:, index_vgs][:, :, index_vds], 1e-30)

    def check(self, l, vgs, vds, vsb):
        """Refuse a length the kit does not model and a point outside the table."""
        try:
            kit.check_device(self.model, l)
        except kit.KitError as error:
            raise LutError(str(error)) from None
        for name, value in zip(("l", *SWEEPS), (l, vgs, vds, vsb)):
            values = self.axes[name]
            if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
                unit = "um" if name == "l" else "V"
                raise LutError(f"{self.model}: {name} = {value:g} {unit} is outside the table "
                               f"({values[0]:g} to {values[-1]:g} {unit}) in {self.path}")

    def at(self, name, l, vgs, vds, vsb=0.0):
        """A quantity at one point: per um of width for currents, conductances and capacitances."""
        self.check(l, vgs, vds, vsb)
        point = (l, vgs, vds, vsb)
        if name in STORED:
            value = float(self.interpolators[name]([point])[0])
            return math.exp(value) if self.logged[name] else value
        if name == "gm_id":
            return self.at("gm", *point) / self.at("id", *point)
        if name == "gm_gds":
            return self.at("gm", *point) / self.at("gds", *point)
        if name == "ft":
            return self.at("gm", *point) / (2 * math.pi * self.at("cgg", *point))
        if name in ("gamma", "sid"):
            gamma = float(self.gamma([point])[0])
            return gamma if name == "gamma" else gamma * 4 * BOLTZMANN * self.kelvin * self.at("gm", *point)
        raise LutError(f"a table holds no {name!r}; it holds {', '.join(STORED + DERIVED)}")

    def point(self, l, vgs, vds, vsb=0.0):
        """Every stored quantity and gamma at one point, by the same multilinear interpolation as at()."""
        self.check(l, vgs, vds, vsb)
        values = dict(zip(STORED, multilinear(self.stack, self.grid, (l, vgs, vds, vsb))))
        values = {name: math.exp(value) if self.logged[name] else value for name, value in values.items()}
        values["gamma"] = float(multilinear(self.gamma_grid[np.newaxis], self.noise_grid, (l, vgs, vds, vsb))[0])
        return values

    def device(self, l, vgs, vds, vsb, finger, fingers):
        """Every quantity of a device of these fingers at one point, with the junctions of its own diffusions.

        The table's junction capacitances carry the diffusions of its own finger count, so the area and perimeter
        parts are moved from those to the device's.
        """
        values = self.point(l, vgs, vds, vsb)
        width = finger * fingers
        scaled = {name: value * width if name in PER_UM else value for name, value in values.items()}
        own = netlist.diffusion(finger, fingers)
        table_width = self.meta["w"] * self.meta["nf"]
        table = {name: value / table_width for name, value in netlist.diffusion(self.meta["w"], self.meta["nf"]).items()}
        for name, side, area, perimeter in (("csb", "source", "as", "ps"), ("cdb", "drain", "ad", "pd")):
            scaled[name] += (values[f"cj_{side}_area"] * (own[area] - table[area] * width)
                             + values[f"cj_{side}_perimeter"] * (own[perimeter] - table[perimeter] * width))
        return scaled

    def current(self, l, vgs, vds, vsb=0.0):
        """Drain current per um at one point, the same value as at("id", ...), for the sizing's DC solves.

        The log current is cut at each length once, so a lookup is a trilinear sum of eight numbers.
        """
        self.check(l, vgs, vds, vsb)
        if l not in self.slices:
            lengths = self.grid[0]
            start = min(max(bisect.bisect_right(lengths, l) - 1, 0), len(lengths) - 2)
            fraction = min(1.0, max(0.0, (l - lengths[start]) / (lengths[start + 1] - lengths[start])))
            cut = (1 - fraction) * self.stack[0, start] + fraction * self.stack[0, start + 1]
            self.slices[l] = cut
        cut, total = self.slices[l], 0.0
        starts, weights = [], []
        for axis_values, value in zip(self.grid[1:], (vgs, vds, vsb)):
            start = min(max(bisect.bisect_right(axis_values, value) - 1, 0), len(axis_values) - 2)
            fraction = min(1.0, max(0.0, (value - axis_values[start]) / (axis_values[start + 1] - axis_values[start])))
            starts.append(start)
            weights.append((1 - fraction, fraction))
        corner = cut[starts[0]:starts[0] + 2, starts[1]:starts[1] + 2, starts[2]:starts[2] + 2].tolist()
        for i in (0, 1):
            for j in (0, 1):
                for k in (0, 1):
                    total += weights[0][i] * weights[1][j] * weights[2][k] * corner[i][j][k]
        return math.exp(total)

    def vgs_for(self, name, value, l, vds, vsb=0.0):
        """The VGS at which a quantity takes a value, on its steady stretch up to the top of the sweep.

        Drain current rises over the whole sweep; gm/ID falls only above weak inversion, so its stretch starts at its peak.
        """
        vgs = self.axes["vgs"]
        samples = np.array([self.at(name, l, point, vds, vsb) for point in vgs])
        direction = 1 if samples[-1] > samples[-2] else -1
        start = len(samples) - 1
        while start > 0 and (samples[start] - samples[start - 1]) * direction > 0:
            start -= 1
        stretch, gates = samples[start:][::direction], vgs[start:][::direction]
        if len(stretch) < 2 or not stretch[0] <= value <= stretch[-1]:
            raise LutError(f"{self.model}: {name} = {value:g} is outside the table at L = {l:g} um, "
                           f"VDS = {vds:g} V, VSB = {vsb:g} V ({stretch[0]:.4g} to {stretch[-1]:.4g})")
        return float(np.interp(value, stretch, gates))


class Library:
    """The tables of one build, looked up by a specification's corner names and temperatures."""

    def __init__(self, folder, spec, kit_name="sky130", table_plan=None):
        kit.kit_folder(kit_name)
        self.folder = Path(folder)
        corners, self.temps = kit.corners(spec)
        self.corners = {corner["name"]: corner for corner in corners}
        self.kit_name, self.cache = kit_name, {}
        self.table_plan = table_plan
        self.expected = read_config(table_plan)["digest"] if table_plan is not None else None
        self.digest = None

    def built_from(self):
        """The plan digest of the folder's tables, refused when it is not the table plan's that the library was given."""
        if self.digest is None:
            manifest = read_manifest(self.folder)
            if manifest is None:
                raise LutError(f"no tables in {self.folder}, which holds no {MANIFEST}; build them with misgm lut")
            if manifest["kit"] != self.kit_name:
                raise LutError(f"the tables in {self.folder} were built for kit {manifest['kit']!r}, not {self.kit_name!r}")
            if self.expected is not None and manifest["plan_digest"] != self.expected:
                raise LutError(f"the tables in {self.folder} were built from another table plan ({manifest['plan']} as "
                               f"it was then) than {self.table_plan}; build them again with misgm lut (make lut)")
            self.digest = manifest["plan_digest"]
        return self.digest

    def own(self, path, stored):
        """Refuse a table that was not built with the rest of the folder."""
        if stored.get("kit") != self.kit_name:
            raise LutError(f"{path} was built for kit {stored.get('kit')!r}, not {self.kit_name!r}")
        if stored.get("plan_digest") != self.built_from():
            raise LutError(f"{path} was built from another table plan than the rest of {self.folder}; build the folder "
                           f"again with misgm lut (make lut)")

    def table(self, model, corner, temp, finger=None):
        """A model's table at a corner, of the built finger width nearest finger in um, else its base table."""
        if corner not in self.corners:
            raise LutError(f"corner {corner!r} is not in the specification ({', '.join(self.corners)})")
        if temp not in self.temps:
            raise LutError(f"{temp:g} C is not a row temperature of the specification")
        process = self.corners[corner]["process"]
        self.built_from()
        if finger is not None:
            finger = self.nearest(model, process, temp, finger)
        key = (model, process, temp, finger)
        if key not in self.cache:
            table = Table(table_path(self.folder, *key))
            self.own(table.path, table.meta)
            if (table.meta["model"], table.meta["process"], table.meta["temp"]) != (model, process, temp):
                raise LutError(f"{table.path} holds {table.meta['model']} at {table.meta['process']} "
                               f"{table.meta['temp']:g} C, not the table its name gives")
            self.cache[key] = table
        return self.cache[key]

    def nearest(self, model, process, temp, finger):
        """The finger width of the other-width table nearest finger, or None when the base table is nearest.

        The kit's models move with the finger width, so a device is read from the table drawn most like it.
        """
        key = ("widths", model, process, temp)
        if key not in self.cache:
            base = table_path(self.folder, model, process, temp)
            try:
                with np.load(base) as stored:
                    width = json.loads(str(stored["meta"]))["w"]
            except FileNotFoundError:
                raise LutError(f"no table {base}; build it with misgm lut") from None
            except Exception as error:
                raise LutError(f"cannot read table {base}: {error}") from None
            others = [float(folder.name[1:]) for folder in base.parent.glob("w*")
                      if (folder / base.name).is_file()]
            self.cache[key] = [(width, None)] + [(value, value) for value in sorted(others)]
        if not finger > 0:
            raise LutError(f"{model}: a finger width must be positive, not {finger!r}")
        return min(self.cache[key], key=lambda item: abs(math.log(finger / item[0])))[1]

    def passives(self, corner, temp):
        if corner not in self.corners or temp not in self.temps:
            raise LutError(f"{corner} at {temp:g} C is not a corner and row temperature of the specification")
        path = passives_path(self.folder, corner, temp)
        if path not in self.cache:
            self.built_from()
            try:
                stored = json.loads(path.read_text())
                models = stored["models"]
            except FileNotFoundError:
                raise LutError(f"no passive table {path}; build it with misgm lut") from None
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise LutError(f"cannot read the passive table {path}: {error}") from None
            self.own(path, stored)
            wanted = self.corners[corner]
            if (stored.get("process"), stored.get("res")) != (wanted["process"], kit.passives(wanted)):
                raise LutError(f"{path} was built for {stored.get('process')} with {stored.get('res')} passives, "
                               f"not for the specification's {corner} ({wanted['process']} with "
                               f"{kit.passives(wanted)} passives)")
            self.cache[path] = models
        return self.cache[path]

    def coefficients(self, model, corner, temp):
        models = self.passives(corner, temp)
        if model not in models:
            raise LutError(f"the passive table of {corner} at {temp:g} C holds no {model}")
        return models[model]

    def resistance(self, model, length, corner, temp, segments=1):
        """Ohms of a kit poly resistor of this length, in um, drawn as this many pieces in series."""
        try:
            kit.check_device(model, length)
        except kit.KitError as error:
            raise LutError(str(error)) from None
        values = self.coefficients(model, corner, temp)
        return segments * values["end"] + values["per_um"] * length

    def capacitance(self, model, width, length, corner, temp):
        """Farads of a MIM capacitor of this width and length, in um."""
        if width <= 0 or length <= 0:
            raise LutError(f"{model} needs a positive width and length, not {width:g} x {length:g} um")
        values = self.coefficients(model, corner, temp)
        return values["per_um2"] * (width + values["bias"]) * (length + values["bias"])
