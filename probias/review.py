"""Design review table reader."""

import io
import re
from pathlib import Path

from docutils import nodes
from docutils.core import publish_doctree

from probias import ProbiasError

COLUMNS = ("ID", "Failing case", "Severity", "Fix or reason for none", "Test or run")
SEVERITIES = ("high", "medium", "low")
FINDING = re.compile(r"DR([1-9][0-9]*)")
WARNING_LEVEL = 2


def parse(text, source):
    """Return the doctree of reStructuredText and the system messages of warning level or above."""
    # Keep docutils' report off stderr and read no docutils.conf, because the messages are taken from the tree.
    settings = {"report_level": WARNING_LEVEL, "halt_level": 5, "warning_stream": io.StringIO(),
                "_disable_config": True, "file_insertion_enabled": False, "raw_enabled": False}
    try:
        tree = publish_doctree(text, source_path=str(source), settings_overrides=settings)
    except Exception as error:
        raise ProbiasError(f"{source}: garbled, docutils stopped: {error}") from error

    # Take the transforms' messages as well, because an unknown link target is reported only there.
    found = list(tree.findall(nodes.system_message))
    found += [message for message in tree.transform_messages if all(message is not other for other in found)]
    messages = [message.astext() for message in found if message["level"] >= WARNING_LEVEL]
    return tree, messages


def cells(row):
    return [" ".join(entry.astext().split()) for entry in row.children]


def table_rows(path):
    """Return the header and the body rows of the one table in an .rst file, as lists of cell texts."""
    path = Path(path)
    if not path.is_file():
        raise ProbiasError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise ProbiasError(f"{path}: garbled, not UTF-8 ({error})") from error

    tree, messages = parse(text, path)
    if messages:
        count = "1 problem" if len(messages) == 1 else f"{len(messages)} problems"
        raise ProbiasError(f"{path}: garbled, docutils reports {count}, the first: {messages[0].splitlines()[0]}")
    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise ProbiasError(f"{path}: garbled, {len(tables)} tables where one is expected")

    # take the header from thead and the rows from tbody
    groups = [child for child in tables[0].children if isinstance(child, nodes.tgroup)]
    if len(groups) != 1:
        raise ProbiasError(f"{path}: garbled, the table has {len(groups)} column groups")
    heads = [child for child in groups[0].children if isinstance(child, nodes.thead)]
    bodies = [child for child in groups[0].children if isinstance(child, nodes.tbody)]
    if len(heads) != 1 or len(heads[0].children) != 1:
        raise ProbiasError(f"{path}: the table needs exactly one header row, {', '.join(COLUMNS)}")
    header = cells(heads[0].children[0])
    body = [cells(row) for body in bodies for row in body.children]
    return header, body


def read(path, last=32):
    """Return the rows of a design review table as dicts by column, checked against DR1 to DR<last>."""
    if last < 1:
        raise ProbiasError(f"the last finding must be DR1 or later, not DR{last}")
    header, body = table_rows(path)

    # check the header
    if tuple(header) != COLUMNS:
        raise ProbiasError(f"{path}: the header is {' | '.join(header)}, not {' | '.join(COLUMNS)}")
    if not body:
        raise ProbiasError(f"{path}: the table has no rows")

    rows = []
    seen = {}
    for number, row in enumerate(body, start=1):
        if len(row) != len(COLUMNS):
            raise ProbiasError(f"{path}: row {number} has {len(row)} cells, not {len(COLUMNS)}")
        record = dict(zip(COLUMNS, row))
        name = record["ID"] or f"row {number}"

        # check each cell
        for column in COLUMNS:
            if not record[column]:
                raise ProbiasError(f"{path}: {name} has an empty cell in the column {column}")
        match = FINDING.fullmatch(record["ID"])
        if not match:
            raise ProbiasError(f"{path}: row {number} has the ID {record['ID']!r}, not of the form DR1, DR2, ...")
        if record["Severity"].lower() not in SEVERITIES:
            raise ProbiasError(f"{path}: {name} has the severity {record['Severity']!r}, "
                               f"not one of {', '.join(SEVERITIES)}")

        # check the ID against its place
        finding = int(match.group(1))
        if name in seen:
            raise ProbiasError(f"{path}: {name} is repeated, in rows {seen[name]} and {number}")
        if finding > last:
            raise ProbiasError(f"{path}: {name} in row {number} is past the last finding, DR{last}")
        if finding != number:
            missing = f"DR{number}" if finding == number + 1 else f"DR{number} to DR{finding - 1}"
            raise ProbiasError(f"{path}: the IDs have a gap, {missing} missing before {name} in row {number}")
        seen[name] = number
        rows.append(record)

    # check the end of the table
    if len(rows) < last:
        missing = f"DR{last} is" if len(rows) == last - 1 else f"DR{len(rows) + 1} to DR{last} are"
        raise ProbiasError(f"{path}: the table stops at DR{len(rows)}, so {missing} missing")
    return rows
