#!/usr/bin/env python3
"""Margin table of every row, from the values.csv that a signoff run or sim leaves."""
import argparse
import csv
import re
import sys
from pathlib import Path

import sweeps

CORNERS = ("tt", "ss", "ff")


class MarginError(RuntimeError):
    pass


def read_values(path):
    """{row: {corner: value}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path}: no row, where and value columns")
        for entry in reader:
            corner = entry["where"].split()[0]
            if corner not in CORNERS:
                raise MarginError(f"{path}: row {entry['row']} at an unknown corner {entry['where']!r}")
            try:
                values.setdefault(entry["row"], {})[corner] = float(entry["value"])
            except ValueError:
                raise MarginError(f"{path}: row {entry['row']} has value {entry['value']!r}") from None
    return values


def source(row):
    """Which run makes the row's figure, from the parenthesis that ends its about text, or else its bench."""
    found = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    words = found[1] if found else ""
    for kind in ("model", "schematic", "extracted", "settling"):
        if words.startswith(kind):
            return words
    return f"{row['figure'].split('.')[0]} bench" if "figure" in row else words or "not named"


def table(rows, values, corner_benches=None):
    """One line a row: figure at each corner, limit, least margin and the run that made it. A row of a bench
    without corners (the logic, or one not built yet) stands at tt."""
    lines = []
    for name, row in rows.items():
        found = values.get(name, {})
        corners = row.get("corners", CORNERS)
        if corner_benches is not None and row["figure"].split(".")[0] not in corner_benches:
            corners = ("tt",)
        cells, margins = [], []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            value = found.get(corner)
            cells.append(sweeps.show(value))
            if value is not None:
                margins.append(sweeps.margin(value, row))
        if not margins:
            least = "no figure"
        else:
            least = sweeps.show_margin(min(margins, key=lambda margin: margin[0]))
            if len(margins) < len(corners):
                least += " (corners missing)"
        kind = "stretch" if row.get("stretch") else ""
        lines.append([name + (f" ({kind})" if kind else "")] + cells +
                     [sweeps.limit_text(row), row.get("unit", ""), least, source(row)])
    return lines


HEADER = ["Row", "tt", "ss", "ff", "Limit", "Unit", "Least margin", "Run"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made it, for the table's caption")
    parser.add_argument("--rst", type=Path, help="write the table as RST here")
    parser.add_argument("--markdown", action="store_true", help="print a Markdown table, for the README")
    args = parser.parse_args()
    try:
        rows, benches = sweeps.configuration()
        lines = table(rows, read_values(args.values), benches)
    except (MarginError, sweeps.SweepError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    if args.rst:
        sweeps.rst_table(args.rst, f"Every row at every corner, {args.run}", HEADER, lines,
                         f"benches/margins.py from the values.csv of {args.run}")
    if args.markdown:
        print("| " + " | ".join(HEADER) + " |")
        print("|" + "---|" * len(HEADER))
        for line in lines:
            print("| " + " | ".join(line) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
