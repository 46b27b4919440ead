"""Each copy of the tree runs its own misgm"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT

WHERE = "import misgm\nprint(misgm.__file__)\n"


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    """The tree without its build folder, as the sign-off copies it for a fault."""
    folder = tmp_path_factory.mktemp("clone") / "copy"
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    print(f"copied {ROOT} to {folder}")
    return folder


def imported_from(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    print(f"{' '.join(map(str, command[1:]))} in {cwd}: exit {result.returncode}\n{result.stdout}{result.stderr[-1000:]}")
    assert result.returncode == 0
    return Path(result.stdout.strip().splitlines()[-1])


def test_a_study_of_the_copy_imports_the_copy(copy):
    # Start the script from outside the copy, with the interpreter whose environment points at the original
    (copy / "study" / "where.py").write_text("import project  # noqa: F401\n" + WHERE)
    found = imported_from([sys.executable, str(copy / "study" / "where.py")], copy.parent)
    assert found.is_relative_to(copy)


def test_the_command_in_the_copy_imports_the_copy(copy):
    found = imported_from([sys.executable, "-c", WHERE], copy)
    assert found.is_relative_to(copy)


def test_the_tests_of_the_copy_import_the_copy(copy):
    probe = copy / "tests" / "test_where.py"
    probe.write_text("from pathlib import Path\n\nimport misgm\nfrom conftest import ROOT\n\n\n"
                     "def test_where():\n    print(misgm.__file__)\n    assert Path(misgm.__file__).is_relative_to(ROOT)\n")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(probe)],
                            cwd=copy.parent, capture_output=True, text=True, timeout=120)
    print(result.stdout[-1000:])
    assert result.returncode == 0
