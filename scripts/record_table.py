#!/usr/bin/env python3
"""Markdown tables from a signoff values.csv: each row at each corner, and mismatch spreads."""

import argparse
import csv
import math
import sys


class RecordError(Exception):
    """The values file cannot be tabled."""


def read_values(path):
    """[(row, where, value, unit, netlist)] from values.csv, in file order."""
    try:
        with open(path, newline="") as fh:
            reader = csv.DictReader(fh)
            need = {"row", "where", "value", "unit", "netlist"}
            if not reader.fieldnames or not need <= set(reader.fieldnames):
                raise RecordError(f"{path}: header is not row,where,value,unit,netlist")
            rows = []
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path}: '{line['row']}' at '{line['where']}'"
                                      f" has no number") from None
                rows.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    except OSError as err:
        raise RecordError(f"{path}: {err.strerror}") from None
    if not rows:
        raise RecordError(f"{path}: no values")
    return rows


def corner_table(rows):
    """Markdown lines: one line a row, one column a corner; mismatch samples left out."""
    corners, table, units = [], {}, {}
    for name, where, value, unit, netlist in rows:
        if " sample " in where:
            continue
        if where not in corners:
            corners.append(where)
        table.setdefault(name, {})[where] = (value, netlist)
        units[name] = unit
    if not table:
        return []
    lines = ["| row | unit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for name, found in table.items():
        cells = [f"{found[c][0]:.4g}" if c in found else "" for c in corners]
        lines.append(f"| {name} | {units[name]} | " + " | ".join(cells) + " |")
    return lines


def sample_table(rows):
    """Markdown lines: count, least, greatest, mean and sigma of each row's mismatch samples."""
    found, units = {}, {}
    for name, where, value, unit, _ in rows:
        if " sample " in where:
            found.setdefault(name, []).append(value)
            units[name] = unit
    if not found:
        return []
    lines = ["| row | unit | samples | least | greatest | mean | sigma |",
             "|---|---|---|---|---|---|---|"]
    for name, values in found.items():
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        lines.append(f"| {name} | {units[name]} | {len(values)} | {min(values):.4g} | {max(values):.4g}"
                     f" | {mean:.4g} | {sigma:.3g} |")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("values")
    p.add_argument("--title", required=True)
    p.add_argument("--command", required=True, help="the command that made the values")
    args = p.parse_args(argv)
    try:
        rows = read_values(args.values)
    except RecordError as err:
        print(f"record_table: {err}", file=sys.stderr)
        return 1
    netlists = sorted({row[4] for row in rows})
    out = [f"# {args.title}", "",
           f"Written by scripts/record_table.py from the values of `{args.command}`"
           f" (netlist: {', '.join(netlists)}).", ""]
    for lines in (corner_table(rows), sample_table(rows)):
        if lines:
            out += lines + [""]
    print("\n".join(out).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
