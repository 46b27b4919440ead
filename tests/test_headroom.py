"""Headroom study: one run and a missing device"""

import re

import pytest
from conftest import load_study

from misgm import spice


headroom = load_study("headroom")
ROW = re.compile(r"^\| (XM\w+) \| \w+ \| ([\d.]+) \| ([\d.]+) \| (-?[\d.]+) \|$", re.M)


# One run and its failures
def test_headroom_lists_every_transistor(tmp_path, capsys):
    headroom.study(["tt", "27", "--vdd", "1.2", "--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    rows = {match[1]: [float(value) for value in match.groups()[1:]] for match in ROW.finditer(output)}
    assert sorted(rows) == sorted(name.split(".")[-1].upper() for name in headroom.DEVICES)
    for vds, vdsat, margin in rows.values():
        assert vds > 0 and vdsat > 0 and margin == pytest.approx(vds - vdsat, abs=2e-3)
    assert "VDD 1.2 V" in output and "| boost gate | IBBST |" in output


def test_headroom_fails_on_a_device_ngspice_lacks(tmp_path, monkeypatch):
    monkeypatch.setitem(headroom.DEVICES, "xdut.xm9p", "cg")
    with pytest.raises(spice.SpiceError, match="xm9p"):
        headroom.study(["tt", "27", "--out", str(tmp_path)])


# The least margin a device over the corners
@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_headroom_least_picks_the_smaller_margin_in_both_orders(first, second):
    results = {"ss": ([("XMNBST", "boost_sink", 0.2, 0.2 - first, first)], []),
               "ss_lowrc": ([("XMNBST", "boost_sink", 0.2, 0.2 - second, second)], [])}
    ((name, role, margin, corner),) = headroom.least(results)
    assert margin == min(first, second)
    assert corner == ("ss" if first < second else "ss_lowrc")
