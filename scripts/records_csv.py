#!/usr/bin/env python3
"""Take columns of the table in a model record (records/model_*.md) into a CSV for the datasheet.

    records_csv.py RECORD.md OUTPUT.csv 'HEADER=name' ...

Each HEADER is a column heading of the record's table, taken as the CSV column 'name'. A missing
table, a missing heading or a cell that is not a number stops it with no output written.
"""

import sys
from pathlib import Path


class RecordError(Exception):
    pass


def table(text):
    """Headings and rows of the first markdown table in text."""
    lines = [line.strip() for line in text.splitlines()]
    start = next((i for i, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or start + 1 >= len(lines) or not set(lines[start + 1]) <= set("|-: "):
        raise RecordError("no table")
    cells = lambda line: [c.strip() for c in line.strip("|").split("|")]
    head = cells(lines[start])
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(head):
            raise RecordError(f"row '{line}' has {len(row)} cells, the heading {len(head)}")
        rows.append(row)
    if not rows:
        raise RecordError("the table has no rows")
    return head, rows


def columns(text, wanted):
    """CSV text of the wanted (heading, name) columns."""
    head, rows = table(text)
    index = []
    for heading, name in wanted:
        if heading not in head:
            raise RecordError(f"no column '{heading}'")
        index.append(head.index(heading))
    out = [",".join(name for _, name in wanted)]
    for row in rows:
        values = [row[i] for i in index]
        for v in values:
            try:
                float(v)
            except ValueError:
                raise RecordError(f"'{v}' is not a number") from None
        out.append(",".join(values))
    return "\n".join(out) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3 or any("=" not in a for a in args[2:]):
        print(__doc__, file=sys.stderr)
        return 2
    wanted = [tuple(a.rsplit("=", 1)) for a in args[2:]]
    try:
        text = columns(Path(args[0]).read_text(), wanted)
    except (RecordError, OSError) as err:
        print(f"records_csv: {args[0]}: {err}", file=sys.stderr)
        return 1
    Path(args[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(args[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
