"""Design review table tests."""

import io
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

REVIEW = Path(__file__).resolve().parents[1] / "doc" / "design_review.rst"
HEADER = [
    "Id",
    "Failing case",
    "Severity",
    "Fix, or reason for none",
    "Test or run, and status",
]
# Review findings, then the findings of the switch design
FINDINGS = [f"DR-{number}" for number in range(1, 61)] + [f"SD-{number}" for number in range(1, 17)]
SEVERITIES = {"high", "medium", "low"}


def read_table(text):
    """Parse reStructuredText and return the rows of its one table.

    Any docutils warning or error raises ValueError, so a broken table, a
    stray markup character or an unknown directive fails.
    """
    messages = io.StringIO()
    settings = {"halt_level": 2, "report_level": 2, "warning_stream": messages}
    try:
        document = docutils.core.publish_doctree(text, settings_overrides=settings)
    except docutils.utils.SystemMessage as error:
        raise ValueError(f"docutils: {error}") from error
    if messages.getvalue():
        raise ValueError(f"docutils: {messages.getvalue().strip()}")

    # Take the single table
    tables = list(document.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ValueError(f"expected one table, found {len(tables)}")

    # Collect each row's cell texts
    rows = []
    for row in tables[0].findall(docutils.nodes.row):
        cells = [" ".join(entry.astext().split()) for entry in row.findall(docutils.nodes.entry)]
        rows.append(cells)
    return rows


def check_review(text):
    """Return the finding rows, raising ValueError on any departure."""
    rows = read_table(text)

    # Check the header
    if not rows or rows[0] != HEADER:
        raise ValueError(f"header is {rows[:1]}, expected {HEADER}")
    findings = rows[1:]

    # Check each row's cells and severity
    for cells in findings:
        if any(not cell for cell in cells):
            raise ValueError(f"row {cells[0]} has an empty cell")
        if cells[2] not in SEVERITIES:
            raise ValueError(f"row {cells[0]} has severity {cells[2]!r}")

    # Check the identifiers in order
    identifiers = [cells[0] for cells in findings]
    if identifiers != FINDINGS:
        raise ValueError(f"identifiers are {identifiers}, expected DR-1 to DR-60 and SD-1 to SD-16 in order")
    return findings


def check_review_file(path):
    """Read a review table file and check it."""
    return check_review(Path(path).read_text(encoding="utf-8"))


def review_text():
    return REVIEW.read_text(encoding="utf-8")


# Committed table

def test_committed_table_holds_every_finding_with_a_severity():
    print(f"reading {REVIEW}")
    findings = check_review_file(REVIEW)
    print(f"{len(findings)} rows, severities {sorted({cells[2] for cells in findings})}")
    assert [cells[0] for cells in findings] == FINDINGS


def test_second_review_cases_use_their_review_ids():
    print("SR-1 and SR-2 are gone, DR-16 and DR-17 name the two cases")
    text = review_text()
    assert "SR-1" not in text and "SR-2" not in text
    findings = dict((cells[0], cells) for cells in check_review(text))
    assert "hld" in findings["DR-16"][1]
    assert "mismatch" in findings["DR-17"][1]


# Broken input

def test_missing_file_fails():
    print("reading a review table that does not exist")
    with pytest.raises(FileNotFoundError):
        check_review_file(REVIEW.parent / "no_review.rst")


def test_broken_grid_table_fails():
    print("a grid table whose right border is one column short")
    text = (
        "+----+------+\n"
        "| Id | Case |\n"
        "+====+======+\n"
        "| DR-1 | x |\n"
        "+----+------+\n"
    )
    with pytest.raises(ValueError, match="docutils"):
        read_table(text)


# Each edit below must make the committed table fail
EDITS = [
    (
        "the closing quotes of the literal on DR-17 lost",
        "``simtah:study:mismatch``. Open",
        "``simtah:study:mismatch. Open",
        "docutils",
    ),
    ("the fix cell of DR-15 dropped", "     - The pedestal bench carries no trnoise.\n", "", "docutils"),
    ("the severity column headed Priority", "     - Severity\n", "     - Priority\n", "header"),
    (
        "the fix of DR-27 left empty",
        "     - The first phase after ben rises is hld.\n",
        "     -\n",
        "empty cell",
    ),
    ("severity 'severe' on DR-1", "     - high\n", "     - severe\n", "severity 'severe'"),
    ("DR-12 renamed to DR-61", "   * - DR-12\n", "   * - DR-61\n", "identifiers"),
]


@pytest.mark.parametrize("description, old, new, message", EDITS)
def test_edited_table_fails(description, old, new, message):
    print(description)
    text = review_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        check_review(text.replace(old, new, 1))


def test_findings_out_of_order_fail():
    print("the identifiers of DR-1 and DR-2 exchanged")
    text = review_text().replace("   * - DR-1\n", "   * - DR-0\n", 1)
    text = text.replace("   * - DR-2\n", "   * - DR-1\n", 1).replace("   * - DR-0\n", "   * - DR-2\n", 1)
    assert text.index("   * - DR-2\n") < text.index("   * - DR-1\n")
    with pytest.raises(ValueError, match="identifiers"):
        check_review(text)


def test_second_table_fails():
    print("a second table after the review table")
    text = review_text() + "\n.. list-table::\n\n   * - a\n     - b\n"
    with pytest.raises(ValueError, match="one table"):
        check_review(text)


def test_empty_input_fails():
    print("an empty document")
    with pytest.raises(ValueError, match="one table"):
        check_review("")
