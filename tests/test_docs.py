"""Design review table"""

import re

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
COLUMNS = 7


def test_review_table_lists_every_finding_once():
    text = TABLE.read_text()
    rows = re.split(r"^   \* - ", text, flags=re.M)[1:]
    ids = [row.splitlines()[0].strip() for row in rows]
    print(f"{len(rows)} rows: {', '.join(ids)}")
    findings = [i for i in ids if re.fullmatch(r"R\d+", i)]
    assert findings == [f"R{n}" for n in range(1, 32)]
    for row in rows:
        cells = 1 + len(re.findall(r"^     - ", row, flags=re.M))
        assert cells == COLUMNS, row.splitlines()[0]


# Statements of the README that a new user relies on
README = ROOT / "README.md"
SIZING_NOTE = ROOT / "doc" / "sizing.md"


def sizing_runs():
    """The run names of the Sizing note's run tables, with the text of each row."""
    return {match[1]: match[0] for match in re.finditer(r"^\| ([A-Z]\d+)(?:, [A-Z]\d+)? \|.*$", SIZING_NOTE.read_text(),
                                                        re.M)}


def test_readme_says_that_make_exits_0_on_an_open_sign_off():
    text = " ".join(README.read_text().split())
    print(re.findall(r"[^.]*exits with status 0 on `SIGNOFF OPEN`[^.]*\.", text))
    assert "`signoff run` exits with status 0 on `SIGNOFF OPEN`" in text
    assert "A zero exit status of `make` therefore does not mean that the block is signed off." in text


def test_readme_times_name_their_runs():
    text = " ".join(README.read_text().split())
    runs = sizing_runs()
    found = re.search(r"a whole `make` in a clean clone of commit \"[^\"]+\" took (\d+) min (\d+) s of wall time, of which "
                      r"the tables took ([\d.]+) s \(run (\w+) of \*Sizing\*\)\. `make sizes` alone, which runs `misgm size`, "
                      r"took (?:(\d+) min )?(\d+) s in the same clone \(run (\w+) of \*Sizing\*\)", text)
    assert found, "the README no longer gives the time of the whole make and of misgm size with their runs"
    print(found[0])
    for run in (found[4], found[7]):
        assert run in runs and "commit" in runs[run] and "history" not in runs[run], run
