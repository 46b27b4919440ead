"""Checks that read a sign-off refuse one made from other sizes"""

import subprocess
import sys

import pytest
from conftest import SIGNED_FOLDER, SIGNED_SIZES, TABLES, resize_copy

# Each script and the name it prints before a refusal
SCRIPTS = {"checks/input_path.py": "input path", "study/extracted.py": "extracted",
           "study/mirror_spread.py": "mirror_spread", "study/wiring_caps.py": "wiring_caps"}
WITH_TABLES = ("study/extracted.py", "study/mirror_spread.py")


def run(root, script):
    """Run the copy's own script from the copy's root, as make does."""
    command = [sys.executable, str(root / script), "--signoff", SIGNED_FOLDER, "--sizes", SIGNED_SIZES]
    if script in WITH_TABLES:
        command += ["--lut", str(TABLES)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    print(f"{script}: exit {result.returncode}\n{result.stdout[-2000:]}{result.stderr}")
    return result


def refused(result, script, message):
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == [f"{SCRIPTS[script]}: {message}"]


# Refuse a stale sign-off
@pytest.mark.parametrize("script", SCRIPTS)
def test_a_resize_after_the_signoff_is_refused(signed_root, script):
    # Sign-off at one CG finger count, then the sizes file at four more and its netlists rendered again
    resize_copy(signed_root)
    refused(run(signed_root, script), script,
            f"the sign-off in {SIGNED_FOLDER} was made from another cells/lna.spice; run make signoff")


@pytest.mark.parametrize("script", SCRIPTS)
def test_sizes_that_the_netlists_were_not_rendered_from_are_refused(signed_root, script):
    resize_copy(signed_root, render=False)
    refused(run(signed_root, script), script,
            f"cells/lna.spice was not rendered from {SIGNED_SIZES}; run make netlists")


@pytest.mark.parametrize("script", SCRIPTS)
def test_a_changed_layout_is_refused(signed_root, script):
    (signed_root / "build" / "gds" / "lna.gds").write_bytes(b"stand-in GDS of another pair\n")
    refused(run(signed_root, script), script,
            f"the sign-off in {SIGNED_FOLDER} was made from another build/gds/lna.gds; run make signoff")


# Measure a current sign-off
def test_the_input_path_of_a_current_signoff_is_judged(signed_root):
    result = run(signed_root, "checks/input_path.py")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-2:] == [
        "input path to RIN: RFINP 3.000 ohm, RFINN 1.000 ohm, over the 2.0 ohm budget and listed in signoff/pending "
        "as misgm:layout:input_path_rin, so not judged here",
        "input path to the CG sources: PASS"]


def test_the_wiring_caps_of_a_current_signoff_are_summed(signed_root):
    result = run(signed_root, "study/wiring_caps.py")
    assert result.returncode == 0
    assert "1 C elements between 1 pairs of nets" in result.stdout
