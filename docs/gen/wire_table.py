#!/usr/bin/env python3
"""Nominal against doubled wire load: every row at every corner, from signoff's values.csv files."""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUFFIX = "_wire2"


def rows_and_corners(config):
    """({row: (limit text, unit)}, [corner], {corner: default cwire}) of a signoff configuration and its include"""
    data = tomllib.loads(config.read_text())
    parts = [data]
    if "include" in data:
        parts.insert(0, tomllib.loads((ROOT / data["include"]).read_text()))
    rows, corners, cwire = {}, [], {}
    for part in parts:
        for c in part.get("corner", []):
            corners.append(c["name"])
            cwire[c["name"]] = c.get("params", {}).get("cwire")
        for s in part.get("spec", []):
            bounds = []
            if "min" in s:
                bounds.append(f">= {s['min']:g}")
            if "max" in s:
                bounds.append(f"<= {s['max']:g}")
            rows[s["name"]] = (", ".join(bounds), s.get("unit", ""))
    return rows, corners, cwire


def load(label, path, cwire):
    """{(row, corner, cwire): (value, label)} of one values.csv"""
    out = {}
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            where = r["where"].split()
            corner = where[0]
            wire = next((w.split("=", 1)[1] for w in where[1:] if w.startswith("cwire=")), cwire.get(corner))
            out[(r["row"], corner, wire)] = (r["value"], label)
    return out


def table(rows, corners, cwire, found, doubled="0.30f"):
    bases = [name for name in rows if not name.endswith(SUFFIX)]
    head = ["row", "limit"] + [f"{c.split('_')[0]} {load}" for c in corners for load in ("nominal", "doubled")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for base in bases:
        limit, unit = rows[base]
        cells = []
        for c in corners:
            for wire, names in ((cwire[c], (base,)), (doubled, (base + SUFFIX, base))):
                hit = next((found[(n, c, wire)] for n in names if (n, c, wire) in found), None)
                cells.append(f"{float(hit[0]):.4g} [{hit[1]}]" if hit else "-")
        lines.append(f"| {base} | {limit} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2 or any("=" not in a for a in sys.argv[1:]):
        sys.exit("usage: wire_table.py LABEL=values.csv [LABEL=values.csv ...] (the first file found for a "
                 "row, corner and load gives its figure)")
    rows, corners, cwire = rows_and_corners(ROOT / "signoff" / "alom.toml")
    found = {}
    for arg in sys.argv[1:]:
        label, path = arg.split("=", 1)
        for key, value in load(label, path, cwire).items():
            found.setdefault(key, value)
    print(table(rows, corners, cwire, found))


if __name__ == "__main__":
    main()
