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
