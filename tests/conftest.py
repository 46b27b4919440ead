"""Shared fixtures of the misgm tests"""

import pytest

from misgm import kit, netlist


@pytest.fixture(scope="session")
def rendered(tmp_path_factory):
    """cells/lna.spice and benches/bias.spice rendered from the sizes file into a folder of their own."""
    folder = tmp_path_factory.mktemp("rendered")
    print(f"rendering {netlist.SIZES.name} into {folder}")
    assert netlist.main([str(netlist.SIZES), str(folder)]) == 0
    return folder


@pytest.fixture(scope="session")
def typical():
    """The typical corner of the specification."""
    corners, _ = kit.corners()
    matches = [corner for corner in corners if corner["name"] == "tt"]
    assert matches, "the specification has no tt corner"
    return matches[0]
