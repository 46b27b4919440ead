"""Gate-capacitance study: one run against its hand checks"""

import re

import pytest
from conftest import load_study


cgg_check = load_study("cgg_check")


def test_cgg_from_ac_matches_the_op_with_its_overlaps(tmp_path, capsys):
    cgg_check.study(["--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    values = dict(re.findall(r"^\| (.+?) \| ([\d.]+) \| [-+\d.]+% \|$", output, re.M))
    assert len(values) == 4
    overlapped = float(values["@m[cgg] plus overlaps cgso, cgdo, cgbo"])
    assert overlapped == pytest.approx(float(values["Im(Ig) / (omega Vac) from .ac"]), rel=0.01)
    assert float(values["@m[cgg] from .op"]) < 0.7 * overlapped
    table = next(value for name, value in values.items() if name.startswith("table"))
    assert float(table) == pytest.approx(overlapped, rel=0.03)
