"""Netlist rendering from the sizes file"""

import pytest
from conftest import BIAS_TEMPLATE, CELL_TEMPLATE, DUT_TEMPLATE, ROOT, SIZES, TEMPLATES

from misgm import cli, kit, netlist, pair, provenance, sizes

SOURCE = "design/lna.sizes.toml"

# Instances of the template and the sizes table each one takes; a capacitor repeats its name for each unit
INSTANCES = {
    "XM1P": "cg", "XM1N": "cg",
    "XM3P": "cascode", "XM3N": "cascode",
    "XM5P": "boost", "XM5N": "boost",
    "XRLP": "load", "XRLN": "load",
    "XRINP": "input", "XRINN": "input",
    "XCCCP": "ccc", "XCCCN": "ccc",
    "XCCP": "cc", "XCCN": "cc",
    "XRBGP": "gate_bias", "XRBGN": "gate_bias", "XRBCP": "gate_bias", "XRBCN": "gate_bias",
    "XMR1": "cg_replica", "XRR1": "cg_degeneration",
    "XMR3": "cascode_replica",
    "XMR5": "boost_replica",
}

# Instances of the bias block's template and their sections
BIAS_INSTANCES = {
    "XMN1": "reference_unit", "XMN2": "reference_degenerated", "XRREF": "reference_resistor",
    "XMP1": "reference_mirror", "XMP2": "reference_mirror",
    "XMSP": "startup_pullup", "XMSD": "startup_detector", "XMSI": "startup_injector",
    "XMPCG": "cg_feed", "XMPD": "reference_mirror", "XMND": "reference_unit",
    "XRCAS": "cascode_bias", "XMNCAS": "cascode_sink", "XMNBST": "boost_sink",
    "XMNT": "reference_unit", "XMNR": "reference_unit",
}


def instance_lines(text):
    """Instance name to (model, parameters) for every line of the subcircuit."""
    lines = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith(kit.PREFIX))
        parameters = dict(word.split("=") for word in words if "=" in word)
        assert words[0] not in lines, f"{words[0]} is placed twice"
        lines[words[0]] = (model, {key: float(value) for key, value in parameters.items()})
    return lines


@pytest.fixture(scope="module")
def checked():
    return sizes.read(SIZES, TEMPLATES)


@pytest.fixture(scope="module")
def cell(checked):
    return netlist.render(CELL_TEMPLATE, checked, SOURCE)


def expected_instances(checked, instances=INSTANCES):
    """{instance: section}, with one instance a unit of each capacitor and a piece of each segmented resistor."""
    expected = {}
    for name, section in instances.items():
        units = checked[section].get("units")
        pieces = kit.segments(checked[section]["l"]) if section in pair.SEGMENTED else 1
        if units:
            expected |= {f"{name}{unit}": section for unit in range(1, units + 1)}
        elif pieces > 1:
            expected |= {f"{name}_{piece}": section for piece in range(1, pieces + 1)}
        else:
            expected[name] = section
    return expected


@pytest.mark.parametrize("template, instances", [(CELL_TEMPLATE, INSTANCES), (BIAS_TEMPLATE, BIAS_INSTANCES)],
                         ids=["lna", "lna_bias"])
def test_one_line_per_device(checked, template, instances):
    lines = instance_lines(netlist.render(template, checked, SOURCE))
    expected = expected_instances(checked, instances)
    print(f"rendered {len(lines)} instances of {template.name} from {SIZES.name}")
    assert set(lines) == set(expected)
    assert {name for name, device in checked.items() if isinstance(device, dict) and "model" in device} \
        == set(INSTANCES.values()) | set(BIAS_INSTANCES.values())

    for name, (model, parameters) in lines.items():
        device = checked[expected[name]]
        assert model == kit.PREFIX + device["model"], name
        if "nf" in device:
            assert parameters["W"] == pytest.approx(device["w"] * device["nf"], rel=1e-5), name
            assert parameters["nf"] == device["nf"], name
        elif "w" in device:
            assert parameters["W"] == pytest.approx(device["w"], rel=1e-5), name
        pieces = kit.segments(device["l"]) if expected[name] in pair.SEGMENTED else 1
        assert parameters["L"] * pieces == pytest.approx(device["l"], rel=1e-3), name


def test_benches_feed_the_pair_from_the_bias_block(checked):
    text = netlist.render(DUT_TEMPLATE, checked, SOURCE)
    print(text)
    assert "Xbias vdd vss ibcg ibcas ibbst vtest vtest vss bench_bias" in text
    assert "Xdut vdd vss inp inn outp outn ibcg ibcas ibbst lna" in text
    assert not [line for line in text.splitlines() if line[:1].upper() == "I"], "an ideal current source is left"

    # The bench's copy is the lna_bias schematic, renamed so that the sign-off keeps it in the deck
    cell = netlist.render(BIAS_TEMPLATE, checked, SOURCE)
    body = cell[cell.index(".subckt lna_bias "):cell.index(".ends lna_bias")]
    assert body.replace(".subckt lna_bias ", ".subckt bench_bias ") in text and ".ends bench_bias" in text


def test_bias_block_states_its_currents(checked):
    text = netlist.render(BIAS_TEMPLATE, checked, SOURCE)
    for key in ("reference_ua", "cg_ua", "boost_ua", "cascode_ua"):
        assert f"{checked['bias'][key]} uA" in text


def test_generated_by_line_names_the_file_read(tmp_path):
    copy = tmp_path / "other.sizes.toml"
    copy.write_text(SIZES.read_text())
    assert cli.main(["netlist", str(copy), "--render", str(CELL_TEMPLATE), str(tmp_path / "lna.spice")]) == 2
    assert cli.main(["netlist", str(copy), "--render", str(CELL_TEMPLATE), str(tmp_path / "lna.spice"),
                     "--render", str(BIAS_TEMPLATE), str(tmp_path / "lna_bias.spice"),
                     "--render", str(DUT_TEMPLATE), str(tmp_path / "dut.spice")]) == 0
    for name in ("lna.spice", "lna_bias.spice", "dut.spice"):
        line = (tmp_path / name).read_text().splitlines()[1]
        print(f"{name}: {line}")
        assert line == f"* generated by misgm netlist from {copy}; do not edit"


def test_committed_netlists_are_current(checked):
    """cells/lna.spice, cells/lna_bias.spice and benches/dut.spice must match a fresh render, as sign-off reads them."""
    digest = provenance.digest(SIZES)
    for name, template in (("cells/lna.spice", CELL_TEMPLATE), ("cells/lna_bias.spice", BIAS_TEMPLATE),
                           ("benches/dut.spice", DUT_TEMPLATE)):
        assert (ROOT / name).read_text() == netlist.render(template, checked, SOURCE, digest), "run make netlists"


def test_a_render_from_memory_records_no_digest(checked):
    assert netlist.render(CELL_TEMPLATE, checked, SOURCE).splitlines()[2] == "* sizes sha256 not recorded"


def test_command_writes_nothing_on_error(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(SIZES.read_text().replace("[cg]\n", "[cg]\nm = 2\n"))
    out = tmp_path / "out"
    assert cli.main(["netlist", str(bad), "--render", str(CELL_TEMPLATE), str(out / "lna.spice"),
                     "--render", str(BIAS_TEMPLATE), str(out / "lna_bias.spice"),
                     "--render", str(DUT_TEMPLATE), str(out / "dut.spice")]) == 2
    assert cli.main(["view", str(bad), str(out / "sizes.tcl"), "--templates", *map(str, TEMPLATES)]) == 2
    assert not out.exists()


def test_command_usage(capsys):
    with pytest.raises(SystemExit) as exit_status:
        cli.main(["netlist"])
    assert exit_status.value.code == 2
    assert "usage: misgm netlist" in capsys.readouterr().err
