#!/usr/bin/env python3
"""Writes a record in runs/ from the tables that the last `signoff run` of a configuration left in build/signoff/NAME/spec/:
its table of rows and every value by corner and condition."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="configuration name, for example caduceusref")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", required=True, help="the paragraph that says which run, commit and verdict")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    spec = ROOT / "build" / "signoff" / arguments.name / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    for path in (table, values):
        if not path.is_file():
            sys.exit(f"{path.relative_to(ROOT)} is missing: run signoff on {arguments.name} first")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        sys.exit(f"{values.relative_to(ROOT)} is not a table of row, where, value, unit and netlist")

    lines = [f"# {arguments.title}", "", arguments.intro, "",
             f"Written by scripts/signoff_record.py from build/signoff/{arguments.name}/spec/table.md and values.csv.", "",
             table.read_text().rstrip(), "", "## Every value", "",
             "| Row | Where | Value | Unit | Netlist |", "|---|---|---|---|---|"]
    lines += [f"| {r['row']} | {r['where']} | {float(r['value']):.6g} | {r['unit']} | {r['netlist']} |" for r in rows]
    arguments.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
