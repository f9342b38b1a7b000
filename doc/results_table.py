#!/usr/bin/env python3
"""The datasheet's table of rows by corner, written as reStructuredText from a run's values.csv."""
import argparse
import csv
import os
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def read_values(path):
    """{row: {corner: [(where, value, netlist, is_sample)]}} in the file's order."""
    if not os.path.isfile(path):
        raise SystemExit(f"results_table: {path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"results_table: {path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            words = record["where"].split()
            if not words:
                raise SystemExit(f"results_table: {path}: a row without a corner")
            corner, _, sample = words[0].partition("_sample_")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results_table: {path}: {record['value']!r} is not a number") from None
            entry = table.setdefault(record["row"], {"unit": record["unit"], "corners": {}})
            entry["corners"].setdefault(corner, []).append(
                (" ".join(words[1:]), value, record["netlist"], bool(sample)))
    if not table:
        raise SystemExit(f"results_table: {path}: no values")
    return table


def cell(values):
    """Values at one corner, joined by ' / ' in the file's order, or their range for mismatch
    samples, or a dash."""
    if not values:
        return "-"
    if any(sample for *_, sample in values):
        numbers = [value for _, value, _, _ in values]
        return f"{len(numbers)} samples, {min(numbers):.4g} to {max(numbers):.4g}"
    return " / ".join(f"{value:.4g}" for _, value, _, _ in values)


def rst(table, limits, run):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 12 12 12 12 12 16", "",
             "   * - Row (unit)", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Run"]
    for row, entry in table.items():
        netlists = sorted({netlist for values in entry["corners"].values() for _, _, netlist, _ in values})
        lines.append(f"   * - ``{row}`` ({entry['unit']})")
        lines.append(f"     - {limits.get(row, '-')}")
        for corner in CORNERS:
            lines.append(f"     - {cell(entry['corners'].get(corner, []))}")
        lines.append(f"     - {run}, {' and '.join(netlists)}")
    return "\n".join(lines) + "\n"


def read_limits(path):
    """{row: 'min to max'} from a limits file, by a plain reading of its [[spec]] tables."""
    limits = {}
    name = None
    bounds = {}
    with open(path) as handle:
        for line in handle.read().splitlines() + ["[[spec]]"]:
            text = line.strip()
            if text.startswith("[["):
                if name:
                    if "min" in bounds and "max" in bounds:
                        limits[name] = f"{bounds['min']} to {bounds['max']}"
                    elif "min" in bounds:
                        limits[name] = f"at least {bounds['min']}"
                    elif "max" in bounds:
                        limits[name] = f"at most {bounds['max']}"
                name, bounds = None, {}
            elif text.startswith("name = "):
                name = text.split("=", 1)[1].strip().strip('"')
            elif text.startswith(("min = ", "max = ")):
                key, value = (part.strip() for part in text.split("=", 1))
                bounds[key] = value
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/ranzo.limits.toml")
    parser.add_argument("--run", required=True, help="the run's name in the datasheet")
    args = parser.parse_args(argv)
    sys.stdout.write(rst(read_values(args.values), read_limits(args.limits), args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
