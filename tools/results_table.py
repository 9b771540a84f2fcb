#!/usr/bin/env python3
"""The results table of the datasheet and the README, from a sign-off run's values.csv.

Usage: results_table.py VALUES_CSV RUN_NAME FILE [FILE ...]. Each FILE holds the lines
'<!-- results -->' and '<!-- /results -->'; what lies between them is replaced.
"""

import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN, END = "<!-- results -->", "<!-- /results -->"


class TableError(Exception):
    pass


def rows():
    """(name, figure, min, max, unit, stretch) of every row, locked ones first."""
    found = []
    for path in ("signoff/incus.limits.toml", "signoff/incus.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                found.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                              spec.get("unit", ""), spec.get("stretch", False)))
    return found


def source(name, figure, netlists):
    if figure.startswith("model."):
        return "model (fitted from block simulations at the corner)"
    if figure.startswith("cfg_tb."):
        return "RTL in Icarus"
    if figure.startswith("cfg_flow."):
        return "routed gate netlist, OpenSTA"
    # the run's netlist column names the other blocks' schematics; the drawn cells are those
    # the configuration gives a layout, which every channel bench simulates extracted
    if netlists - {"schematic", "extracted"}:
        raise TableError(f"{name}: unknown netlist {', '.join(sorted(netlists))}")
    drawn = drawn_cells()
    if not drawn:
        return "transistors, schematic"
    return f"transistors: {', '.join(drawn)} extracted, other blocks schematic"


def drawn_cells():
    with open(os.path.join(ROOT, "signoff/incus.toml"), "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if "layout" in cell]


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}" if low != high else f"exactly {low:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def figure_text(values, samples, corners):
    if not values:
        return f"({corners[0]} only)" if len(corners) == 1 else "not run"
    low, high = min(values), max(values)
    text = f"{low:.4g}" if low == high and (samples or len(values) == 1) else f"{low:.4g} to {high:.4g}"
    if samples:
        return text + f" ({samples} samples)"
    return text + (f" ({len(values)} runs)" if len(values) > 1 else "")


def table(values_csv, run_name):
    if not os.path.isfile(values_csv):
        raise TableError(f"no values at {values_csv}")
    measured = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            if corner not in CORNERS:
                raise TableError(f"unknown corner in '{entry['where']}'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError(f"{entry['row']}: value '{entry['value']}' is not a number")
            slot = measured.setdefault(entry["row"], {"netlists": set(), "samples": {}})
            slot.setdefault(corner, []).append(value)
            if " sample " in f" {entry['where']} ":
                slot["samples"][corner] = slot["samples"].get(corner, 0) + 1
            slot["netlists"].add(entry["netlist"])
    lines = [f"Figures from {run_name}.", "",
             "| row | figure | limit | tt | ss_cold | ff_hot | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, figure, low, high, unit, stretch in rows():
        got = measured.get(name, {"netlists": set(), "samples": {}})
        ran = [corner for corner in CORNERS if got.get(corner)]
        cells = [figure_text(got.get(corner, []), got["samples"].get(corner, 0), ran) for corner in CORNERS]
        every = [v for corner in CORNERS for v in got.get(corner, [])]
        if not every:
            status = "not measured"
        elif all((low is None or v >= low) and (high is None or v <= high) for v in every):
            status = "met"
        else:
            status = "missed"
        if stretch:
            status += " (stretch)"
        lines.append(f"| {name} | {figure} | {limit_text(low, high, unit)} | " + " | ".join(cells)
                     + f" | {source(name, figure, got['netlists']) if every else ''} | {status} |")
    return "\n".join(lines)


def splice(path, text):
    with open(path) as handle:
        content = handle.read()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if len(pattern.findall(content)) != 1:
        raise TableError(f"{path}: needs one {BEGIN} ... {END} block")
    with open(path, "w") as handle:
        handle.write(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", content))


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        text = table(argv[1], argv[2])
        for path in argv[3:]:
            splice(path, text)
    except (TableError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
