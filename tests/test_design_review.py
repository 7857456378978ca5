import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
SEVERITIES = {"high", "medium", "low"}


def cases(text):
    """{case: [failing case, severity, fix, covered by]} from the list-tables."""
    found = {}
    for block in re.split(r"^   \* - ", text, flags=re.M)[1:]:
        cells = [c.strip() for c in re.split(r"^     - ", block, flags=re.M)]
        if cells[0] == "Case":
            continue
        if len(cells) != 5 or not all(cells):
            raise ValueError(f"{REVIEW.name}: case {cells[0]} has {len(cells)} cells, some empty")
        if cells[0] in found:
            raise ValueError(f"{REVIEW.name}: case {cells[0]} twice")
        found[cells[0]] = cells[1:]
    return found


@pytest.fixture(scope="module")
def review():
    return cases(REVIEW.read_text())


def test_every_case_has_a_severity_a_fix_and_a_cover(review):
    assert {f"DR-{k}" for k in range(1, 17)} <= set(review)
    for case, (_, severity, _, _) in review.items():
        assert severity in SEVERITIES, case


def test_pending_review_rows_and_unbuilt_cases_match(review):
    pending = (ROOT / "signoff" / "pending").read_text()
    for key in re.findall(r"^review:(\S+)", pending, re.M):
        assert key in review, f"review:{key} in signoff/pending is no case of {REVIEW.name}"
    for case, (_, _, _, covered) in review.items():
        for row in re.findall(r"``((?:spec|fault|review):[\w-]+)``", covered):
            if covered.startswith("Not built"):
                assert re.search(rf"^{re.escape(row)}\s", pending, re.M), f"{case} names {row}, not in pending"


def test_a_garbled_row_fails():
    with pytest.raises(ValueError, match="cells"):
        cases("   * - X-1\n     - a case\n     - high\n     - a fix\n")
