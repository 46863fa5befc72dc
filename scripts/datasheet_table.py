#!/usr/bin/env python3
"""The results table of doc/datasheet.md, from a signoff run's values.csv and the limits.

Writes two blocks of the datasheet in place, each between its marker comments: the table of
every row at each corner, and the figures below it (core area, rows not met). Any missing or
garbled input stops it with a message and leaves the datasheet as it was.
"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# What each bench simulates, by the netlist mark that signoff writes in values.csv.
# "schematic" there means the bench holds a cell with no layout: in saver_biquad that is
# the sequencer, whose transistors come from synthesis, so those benches read
# "extracted filter, schematic sequencer". Any other mark stops the script rather than
# naming a view it cannot vouch for.
FILTER_VIEWS = {"configured": "extracted filter"}
WHOLE_VIEWS = {"schematic": "extracted filter, schematic sequencer"}
VIEWS = {
    "ac": FILTER_VIEWS, "tune": FILTER_VIEWS, "noise": FILTER_VIEWS,
    "zin": FILTER_VIEWS, "stab": FILTER_VIEWS, "thd_ss": FILTER_VIEWS,
    "thd": WHOLE_VIEWS, "wake": WHOLE_VIEWS, "wake_1mhz": WHOLE_VIEWS, "wake_long": WHOLE_VIEWS,
    "pd": WHOLE_VIEWS, "power": WHOLE_VIEWS,
    "seq": {"configured": "sequencer RTL and gates (Icarus)"},
    "flow": {"configured": "sequencer layout (ORFS)"},
    "model": {"configured": "model"},
}

TABLE_MARK = "datasheet-table"
FIGURES_MARK = "datasheet-figures"


class TableError(Exception):
    """The datasheet table cannot be written from the given inputs."""


# ---------------------------------------------------------------- inputs

def read_rows(config):
    """[spec row dicts] of a signoff configuration and the files it includes, limits first."""
    config = Path(config)
    try:
        with open(config, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as err:
        raise TableError(f"{config}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{config}: {err}") from None
    rows = []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        # signoff names includes from the project root; the config's own folder is tried second
        found = [c for c in (Path(inc), config.parent / inc) if c.is_file()]
        if not found:
            raise TableError(f"{config}: include '{inc}' not found")
        rows += read_rows(found[0])
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise TableError(f"{config}: a [[spec]] without name or bench.figure: {spec}")
        rows.append(spec)
    names = [r["name"] for r in rows]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise TableError(f"{config}: rows named twice: {', '.join(sorted(dup))}")
    return rows


def view_of(bench, netlist):
    """The view a figure comes from, in the datasheet's words."""
    views = VIEWS.get(bench)
    if views is None:
        raise TableError(f"bench '{bench}' has no view in this datasheet")
    if netlist not in views:
        raise TableError(f"bench '{bench}' is marked '{netlist}',"
                         f" expected {' or '.join(views)}")
    return views[netlist]


def read_values(path, rows):
    """{row: {where: (value, netlist)}} from values.csv, every row known to the limits."""
    try:
        found = record_table.read_values(path)
    except record_table.RecordError as err:
        raise TableError(str(err)) from None
    known = {r["name"]: r for r in rows}
    values = {}
    for name, where, value, _unit, netlist in found:
        if name not in known:
            raise TableError(f"{path}: row '{name}' is not in the limits")
        if not math.isfinite(value):
            raise TableError(f"{path}: '{name}' at '{where}' is not finite")
        view_of(known[name]["figure"].split(".")[0], netlist)
        values.setdefault(name, {})[where] = (value, netlist)
    return values


def read_verdicts(path):
    """{row: (status, pending)} from the spec check of a signoff report.json."""
    try:
        with open(path) as fh:
            report = json.load(fh)
        items = report["checks"]["spec"]["items"]
        return {i["name"]: (i["status"], i.get("pending")) for i in items}
    except OSError as err:
        raise TableError(f"{path}: {err.strerror}") from None
    except (ValueError, KeyError, TypeError) as err:
        raise TableError(f"{path}: no spec items ({err})") from None


def read_area(path):
    """[(CELL.area_um2, value)] of a drawn cell's run, from its report.json."""
    try:
        with open(path) as fh:
            figures = json.load(fh)["figures"]
        found = [(k, v) for k, v in figures.items() if k.endswith(".area_um2")]
    except OSError as err:
        raise TableError(f"{path}: {err.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TableError(f"{path}: no figures") from None
    if not found:
        raise TableError(f"{path}: no area figure")
    for name, area in found:
        if not isinstance(area, (int, float)) or not area > 0:
            raise TableError(f"{path}: {name} is {area!r}")
    return [(name, float(area)) for name, area in found]


def read_pending(path):
    """[(item, text)] of signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise TableError(f"{path}: {err.strerror}") from None
    items = []
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        item, _, text = line.strip().partition(" ")
        if not text.strip():
            raise TableError(f"{path}: '{item}' has no figure or reason")
        items.append((item, text.strip()))
    return items


# ---------------------------------------------------------------- table

def fmt(value):
    return f"{value:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = f"{fmt(lo)} to {fmt(hi)}"
    elif lo is not None:
        text = f"at least {fmt(lo)}"
    elif hi is not None:
        text = f"at most {fmt(hi)}"
    else:
        text = "no limit"
    if row.get("stretch") and text != "no limit":
        text += " (stretch)"
    return text


def cells_of(row, found):
    """The tt, ss_cold and ff_hot cells of one row, and the netlist marks used."""
    marks = set()
    if row.get("samples"):
        samples = [v for w, v in found.items() if w.startswith("tt sample ")]
        if not samples:
            return ["not measured", "", ""], marks
        marks |= {m for _, m in samples}
        nums = [v for v, _ in samples]
        return [f"{fmt(min(nums))} to {fmt(max(nums))} ({len(nums)} samples)", "", ""], marks
    cells = []
    for corner in CORNERS:
        if row.get("corners") and corner not in row["corners"]:
            cells.append("n/s")
            continue
        if row.get("at"):
            # printed under "CORNER temp=.. vdd=..", once for each combination
            runs = [v for w, v in found.items() if w.split()[0] == corner and w != corner]
        else:
            runs = [found[corner]] if corner in found else []
        if not runs:
            cells.append("not measured")
            continue
        nums = [v for v, _ in runs]
        marks |= {m for _, m in runs}
        cells.append(fmt(nums[0]) if len(nums) == 1 else f"{fmt(min(nums))} to {fmt(max(nums))}")
    return cells, marks


SIGNOFF_WORDS = {"pass": "met", "fail": "missed", "error": "no value"}


def table_lines(rows, values, run, verdicts=None):
    head = "| row | limit | tt | ss_cold | ff_hot | unit | made by |"
    if verdicts is not None:
        head += " signoff |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        cells, marks = cells_of(row, found)
        bench = row["figure"].split(".")[0]
        made = "; ".join(f"{run}, {view_of(bench, m)}" for m in sorted(marks)) or ""
        label = name
        for n, (key, given) in enumerate(row.get("at", {}).items()):
            levels = given if isinstance(given, list) else [given]
            label += (" at " if n == 0 else ", ") + f"{key} " + "/".join(str(x) for x in levels)
        line = (f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                + f" | {row.get('unit', '')} | {made} |")
        if verdicts is not None and row.get("stretch"):
            # signoff gates nothing on a stretch row and lists no verdict for it
            line += " stretch, not judged |"
        elif verdicts is not None:
            if name not in verdicts:
                raise TableError(f"report has no verdict for row '{name}'")
            status, pending = verdicts[name]
            if status not in SIGNOFF_WORDS:
                raise TableError(f"row '{name}': unknown status '{status}'")
            word = SIGNOFF_WORDS[status]
            if pending:
                word += ", pending"
            line += f" {word} |"
        lines.append(line)
    return lines


def figure_lines(areas, pending):
    lines = [f"- {name.split('.')[0]} area ({name} of its `signoff run`): {area:.0f} um^2."
             for name, area in areas]
    lines += ["", "Not met, from signoff/pending:", "",
             "| item | figure or reason |", "|---|---|"]
    lines += [f"| {item} | {text} |" for item, text in pending]
    return lines


def replace_block(text, mark, lines, source):
    begin, end = f"<!-- {mark} begin -->", f"<!-- {mark} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{source}: needs one '{begin}' and one '{end}', in that order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    note = "<!-- written by scripts/datasheet_table.py; do not edit by hand -->"
    return head + begin + "\n" + note + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--config", required=True, help="signoff configuration, e.g. signoff/saver_biquad.toml")
    p.add_argument("--values", required=True, help="spec/values.csv of the run")
    p.add_argument("--report", help="report.json of the same run, for signoff's verdict on each row")
    p.add_argument("--run", required=True, help="words naming the run, e.g. 'signoff run'")
    p.add_argument("--area", required=True, action="append",
                   help="report.json of a drawn cell's signoff run; may be given again")
    p.add_argument("--pending", required=True, help="signoff/pending")
    p.add_argument("--doc", required=True, help="the datasheet, rewritten between its markers")
    args = p.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.values, rows)
        verdicts = read_verdicts(args.report) if args.report else None
        table = table_lines(rows, values, args.run, verdicts)
        areas = [a for path in args.area for a in read_area(path)]
        figures = figure_lines(areas, read_pending(args.pending))
        try:
            text = Path(args.doc).read_text()
        except OSError as err:
            raise TableError(f"{args.doc}: {err.strerror}") from None
        text = replace_block(text, TABLE_MARK, table, args.doc)
        text = replace_block(text, FIGURES_MARK, figures, args.doc)
    except TableError as err:
        print(f"datasheet_table: {err}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
