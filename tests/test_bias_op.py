"""Bias block's stated figures against .op at tt 27 C"""

import pytest
from conftest import ROOT, SIZES, SPEC, TEMPLATES, load_study

from misgm import kit, netlist, sizes, sizing, spice

project = load_study("headroom").project

# Currents within 2% and voltages within 5 mV, so that a copy 20% off or a drop of 98 mV in place of 80 mV fails
CURRENT, VOLTAGE = 0.02, 0.005
SUPPLY = 1.2

# Bias block instances with the section that draws each
DEVICES = {"xmn1": "reference_unit", "xmn2": "reference_degenerated", "xmpcg": "cg_feed", "xmnd": "reference_unit",
           "xmncas": "cascode_sink", "xmnbst": "boost_sink", "xmnt": "reference_unit", "xmnr": "reference_unit",
           "xmsp": "startup_pullup"}
NODES = {"gn": "xbias.gn", "gp": "xbias.gp", "src": "xbias.src", "gd": "xbias.gd", "ibcas": "ibcas",
         "ibcg": "ibcg", "ibbst": "ibbst"}


@pytest.fixture(scope="module")
def checked():
    return sizes.read(SIZES, TEMPLATES)


@pytest.fixture(scope="module")
def simulated(checked, tmp_path_factory):
    """Drain currents in A and node voltages of the block from .op of the op bench, the pair fed by the block."""
    corners, _ = project.specification(SPEC)
    folder = tmp_path_factory.mktemp("bias_op")
    cells, includes = project.write(project.render(checked, SIZES), folder)
    lines, names = ["op"], []
    for name, role in DEVICES.items():
        lines.append(f"let id_{name} = abs(@m.xbias.{name}.m{kit.PREFIX}{checked[role]['model']}[id])")
        names.append(f"id_{name}")
    for name, net in NODES.items():
        lines.append(f"let v_{name} = v({net})")
        names.append(f"v_{name}")
    lines += [f"print {name}" for name in names]
    deck = spice.deck(project.BENCHES / "op.sp", dict(corners["tt"], vdd=SUPPLY), 27, cells, includes, lines)
    print(f"running .op of the pair and its bias block at tt 27 C, {SUPPLY} V in {folder}")
    return spice.run(deck, folder, names)


@pytest.fixture(scope="module")
def modelled(checked, library):
    """The same figures from misgm's model of the block, fed into the pair's model."""
    context = sizing.Context(library)
    op = sizing.operating_point(checked, library, context, sizing.Corner("tt", 27, SUPPLY))
    block = context.block(checked)
    point = block.point("tt", 27, SUPPLY)
    feeds = op.feeds
    itest, iref = block.test_copies("tt", 27, SUPPLY, SUPPLY, SUPPLY)
    currents = {"xmn1": point.unit, "xmn2": feeds.reference, "xmpcg": feeds.cg, "xmnd": feeds.distribution,
                "xmncas": feeds.cascode, "xmnbst": feeds.boost, "xmnt": itest, "xmnr": iref, "xmsp": feeds.pullup}
    voltages = dict(feeds.voltages, ibcg=op.nodes["ibcg"], ibbst=op.nodes["ibbst"])
    return currents, voltages


def test_model_currents_match_op(simulated, modelled):
    currents, _ = modelled
    for name, value in currents.items():
        found = simulated[f"id_{name}"]
        print(f"{name.upper()}: .op {found * 1e6:.4f} uA, model {value * 1e6:.4f} uA, error {value / found - 1:+.2%}")
    for name, value in currents.items():
        assert value == pytest.approx(simulated[f"id_{name}"], rel=CURRENT), name


def test_model_voltages_match_op(simulated, modelled):
    _, voltages = modelled
    for name in NODES:
        print(f"{name}: .op {simulated[f'v_{name}']:.4f} V, model {voltages[name]:.4f} V")
    for name in NODES:
        assert voltages[name] == pytest.approx(simulated[f"v_{name}"], abs=VOLTAGE), name


def test_stated_figures_match_op(checked, simulated):
    """The sizes file's [bias], which the block's header and the sizing report state, against .op."""
    stated = checked["bias"]
    pairs = {"reference_ua": "id_xmn2", "unit_ua": "id_xmn1", "cg_ua": "id_xmpcg", "boost_ua": "id_xmnbst",
             "cascode_ua": "id_xmncas"}
    for key, name in pairs.items():
        found = simulated[name] * 1e6
        print(f"{key}: stated {stated[key]:g}, .op {found:.4f}, error {stated[key] / found - 1:+.2%}")
        assert stated[key] == pytest.approx(found, rel=CURRENT), key
    drop = (SUPPLY - simulated["v_ibcas"]) * 1e3
    print(f"cascode_drop_mv: stated {stated['cascode_drop_mv']:g}, .op {drop:.2f}")
    assert stated["cascode_drop_mv"] == pytest.approx(drop, abs=VOLTAGE * 1e3)
    assert stated["supply_v"] == SUPPLY


def test_cascode_gate_sits_at_the_plan_drop(checked, simulated):
    plan = sizing.read_plan(ROOT / "design" / "lna.plan.toml")
    drop = SUPPLY - simulated["v_ibcas"]
    print(f"cascode gate {drop * 1e3:.2f} mV below VDD, the plan's {plan['block']['cascode_drop_v'] * 1e3:g} mV")
    assert drop == pytest.approx(plan["block"]["cascode_drop_v"], abs=VOLTAGE)


def test_header_states_the_stated_figures(checked):
    text = netlist.render(ROOT / "templates" / "lna_bias.spice.j2", checked, SIZES)
    header = " ".join(line[1:].strip() for line in text.splitlines()[:6] if line.startswith("*"))
    print(header)
    for key in ("reference_ua", "unit_ua", "cg_ua", "boost_ua", "cascode_ua"):
        assert f"{checked['bias'][key]} uA" in header, key
    assert f"{checked['bias']['cascode_drop_mv']} mV below VDD" in header
