"""Design review table."""

import re
from pathlib import Path

import pytest

from probias import ProbiasError, review

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
CASES = ROOT / "tests" / "cases" / "review"
EXTRA_ROW = """   * - DR33
     - A finding past the review.
     - low
     - None.
     - Open.
"""


def split_last_row(text):
    """Return the table text up to DR32's row, DR32's row, and the text after the table."""
    head, rest = text.split("   * - DR32\n")
    last, tail = rest.split("\n\n", 1)
    return head, "   * - DR32\n" + last + "\n", "\n" + tail


# the project's table

def test_project_table_has_every_finding():
    print("review: doc/design_review.rst", flush=True)
    rows = review.read(TABLE)
    assert [row["ID"] for row in rows] == [f"DR{number}" for number in range(1, 33)]


def test_project_table_gives_a_state_in_every_row():
    for row in review.read(TABLE):
        assert re.search(r"\b(met|open|listed as a miss)\b", row["Test or run"], re.IGNORECASE), row["ID"]


def test_project_table_names_tests_that_exist():
    named = set()
    for row in review.read(TABLE):
        named.update(re.findall(r"tests/test_\w+\.py", row["Test or run"]))
    print(f"review: {len(named)} test files named", flush=True)
    assert named
    for name in sorted(named):
        assert (ROOT / name).is_file(), name


def test_project_table_with_dr33_fails(tmp_path):
    head, last, tail = split_last_row(TABLE.read_text(encoding="utf-8"))
    path = tmp_path / "extra.rst"
    path.write_text(head + last + EXTRA_ROW + tail, encoding="utf-8")
    with pytest.raises(ProbiasError, match="DR33 in row 33 is past the last finding, DR32"):
        review.read(path)


def test_project_table_without_dr32_fails(tmp_path):
    head, _, tail = split_last_row(TABLE.read_text(encoding="utf-8"))
    path = tmp_path / "short.rst"
    path.write_text(head + tail, encoding="utf-8")
    with pytest.raises(ProbiasError, match="the table stops at DR31, so DR32 is missing"):
        review.read(path)


# short cases

@pytest.mark.parametrize("name", ["valid.rst", "valid_grid.rst"])
def test_short_valid_case_passes(name):
    print(f"review: {name}", flush=True)
    rows = review.read(CASES / name, last=3)
    assert [row["ID"] for row in rows] == ["DR1", "DR2", "DR3"]
    assert rows[1]["Fix or reason for none"] == "The crossing is interpolated."


@pytest.mark.parametrize("name, last, message", [
    ("garbled.rst", 3, "Error parsing content block for the \"list-table\" directive"),
    ("warning.rst", 3, "(WARNING/2) Inline literal start-string without end-string"),
    ("unknown_target.rst", 3, "(ERROR/3) Unknown target name: \"target\""),
    ("no_table.rst", 3, "garbled, 0 tables where one is expected"),
    ("two_tables.rst", 3, "garbled, 2 tables where one is expected"),
    ("header.rst", 3, "the header is ID | Finding | Severity"),
    ("header_order.rst", 3, "the header is ID | Severity | Failing case"),
    ("no_header.rst", 3, "the table needs exactly one header row"),
    ("two_header_rows.rst", 3, "the table needs exactly one header row"),
    ("span.rst", 3, "row 2 has 4 cells, not 5"),
    ("empty_cell.rst", 3, "DR2 has an empty cell in the column Fix or reason for none"),
    ("empty_id.rst", 3, "row 2 has an empty cell in the column ID"),
    ("bad_id.rst", 3, "row 2 has the ID 'DR02', not of the form"),
    ("id_suffix.rst", 3, "row 2 has the ID 'DR2a', not of the form"),
    ("severity.rst", 3, "DR2 has the severity 'critical', not one of high, medium, low"),
    ("repeated.rst", 3, "DR2 is repeated, in rows 2 and 3"),
    ("gap.rst", 4, "the IDs have a gap, DR3 missing before DR4 in row 3"),
    ("extra.rst", 3, "DR33 in row 4 is past the last finding, DR3"),
    ("missing_end.rst", 3, "the table stops at DR2, so DR3 is missing"),
])
def test_bad_case_fails(name, last, message):
    print(f"review: {name}", flush=True)
    with pytest.raises(ProbiasError) as caught:
        review.read(CASES / name, last=last)
    assert message in str(caught.value)


def test_one_past_the_last_finding_fails():
    with pytest.raises(ProbiasError, match=re.escape("DR3 in row 3 is past the last finding, DR2")):
        review.read(CASES / "valid.rst", last=2)


def test_one_short_of_the_last_finding_fails():
    with pytest.raises(ProbiasError, match="the table stops at DR3, so DR4 is missing"):
        review.read(CASES / "valid.rst", last=4)


def test_missing_file_fails():
    with pytest.raises(ProbiasError, match="absent.rst: no such file"):
        review.read(CASES / "absent.rst")


def test_file_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "latin.rst"
    path.write_bytes((CASES / "valid.rst").read_bytes().replace(b"V_5%", b"V_5\xb0"))
    with pytest.raises(ProbiasError, match="garbled, not UTF-8"):
        review.read(path, last=3)


def test_last_finding_below_one_fails():
    with pytest.raises(ProbiasError, match="the last finding must be DR1 or later, not DR0"):
        review.read(CASES / "valid.rst", last=0)
