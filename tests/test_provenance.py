"""Sign-off provenance against the sizes file"""

import json

import pytest
from conftest import ROOT, SIGNED_FOLDER, SIGNED_SIZES, resize_copy

from misgm import MisgmError, provenance

CASES = ROOT / "tests" / "cases" / "provenance"
FILES = ("cells/lna.spice", "cells/lna_bias.spice", "benches/dut.spice", "build/gds/lna.gds")


def check(root):
    print(f"checking {root / SIGNED_FOLDER} against {SIGNED_SIZES}")
    provenance.check(root / SIGNED_FOLDER, root / SIGNED_SIZES, root)


def refused(root, message):
    with pytest.raises(MisgmError) as error:
        check(root)
    print(error.value)
    assert str(error.value) == message
    assert "\n" not in str(error.value)


def edit_report(root, edit):
    path = root / SIGNED_FOLDER / "report.json"
    report = json.loads(path.read_text())
    edit(report)
    path.write_text(json.dumps(report))
    return path


# Accept a current sign-off
def test_a_current_signoff_passes(signed_root):
    check(signed_root)


def test_the_netlists_name_the_digest_of_the_sizes_file(signed_root):
    digest = provenance.digest(signed_root / SIGNED_SIZES)
    for name in FILES[:3]:
        lines = (signed_root / name).read_text().splitlines()
        assert lines[2] == f"* sizes sha256 {digest}", name


def test_a_digest_in_capitals_passes(signed_root):
    edit_report(signed_root, lambda report: report["inputs"].update(
        {name: value.upper() for name, value in report["inputs"].items()}))
    check(signed_root)


# Refuse a stale sign-off
def test_a_resize_after_the_signoff_is_refused(signed_root):
    resize_copy(signed_root)
    refused(signed_root, f"the sign-off in {SIGNED_FOLDER} was made from another cells/lna.spice; run make signoff")


def test_a_resize_back_to_the_signed_sizes_passes(signed_root):
    resize_copy(signed_root, resize_copy(signed_root))
    check(signed_root)


@pytest.mark.parametrize("name", FILES)
def test_each_changed_file_is_named(signed_root, name):
    path = signed_root / name
    path.write_bytes(path.read_bytes() + b"* one more comment\n")
    refused(signed_root, f"the sign-off in {SIGNED_FOLDER} was made from another {name}; run make signoff")


# Refuse a netlist that other sizes rendered
def test_a_netlist_without_a_sizes_line_is_refused(signed_root):
    path = signed_root / "cells" / "lna_bias.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("* sizes sha256 ")))
    refused(signed_root, f"cells/lna_bias.spice was not rendered from {SIGNED_SIZES}; run make netlists")


def test_a_netlist_naming_another_digest_is_refused(signed_root):
    path = signed_root / "benches" / "dut.spice"
    digest = provenance.digest(signed_root / SIGNED_SIZES)
    text = path.read_text()
    assert text.count(digest) == 2
    path.write_text(text.replace(digest, "0" * 64, 1))
    refused(signed_root, f"benches/dut.spice was not rendered from {SIGNED_SIZES}; run make netlists")


def test_a_missing_sizes_file_is_refused(signed_root):
    (signed_root / SIGNED_SIZES).unlink()
    with pytest.raises(MisgmError, match="no sizes file"):
        check(signed_root)


# Refuse a report that cannot vouch for the files
def test_a_missing_report_is_refused(signed_root):
    (signed_root / SIGNED_FOLDER / "report.json").unlink()
    refused(signed_root, f"no sign-off report {signed_root / SIGNED_FOLDER / 'report.json'}; run make signoff")


def test_a_garbled_report_is_refused(signed_root):
    path = signed_root / SIGNED_FOLDER / "report.json"
    path.write_text((CASES / "garbled.json").read_text())
    with pytest.raises(MisgmError, match=r"report.json cannot be read \(.*\); run make signoff$"):
        check(signed_root)


def test_a_report_that_is_no_object_is_refused(signed_root):
    (signed_root / SIGNED_FOLDER / "report.json").write_text("[]\n")
    with pytest.raises(MisgmError, match="is not a sign-off report; run make signoff"):
        check(signed_root)


def test_a_report_without_inputs_is_refused(signed_root):
    path = edit_report(signed_root, lambda report: report.pop("inputs"))
    refused(signed_root, f"{path} lists no inputs; run make signoff")


@pytest.mark.parametrize("name", FILES)
def test_a_missing_inputs_entry_is_refused(signed_root, name):
    path = edit_report(signed_root, lambda report: report["inputs"].pop(name))
    refused(signed_root, f"{path} gives no digest of {name}; run make signoff")


@pytest.mark.parametrize("name, target", [(FILES[0], "netlists"), (FILES[2], "netlists"), (FILES[3], "signoff")])
def test_a_missing_file_is_refused(signed_root, name, target):
    (signed_root / name).unlink()
    refused(signed_root, f"{name} is missing under {signed_root}; run make {target}")


@pytest.mark.parametrize("edit, status", [
    (lambda report: report["checks"]["lvs"].update(status="fail"), "fail"),
    (lambda report: report["checks"]["lvs"].update(status="n/a"), "n/a"),
    (lambda report: report["checks"].pop("lvs"), "not run"),
    (lambda report: report.pop("checks"), "not run"),
], ids=["fail", "n/a", "no lvs", "no checks"])
def test_lvs_that_did_not_pass_is_refused(signed_root, edit, status):
    edit_report(signed_root, edit)
    refused(signed_root, f"the sign-off in {SIGNED_FOLDER} has LVS {status}, not pass; run make signoff")
