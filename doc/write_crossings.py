#!/usr/bin/env python3
# =============================================================================
# write_crossings.py: crossing-corner runs to an rst table
# =============================================================================

import csv
import os
import sys
import tomllib

CONFIGS = ["signoff/hauclamp.limits.toml", "signoff/hauclamp.toml"]


def limits():
    rows = {}
    for path in CONFIGS:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("corners"))
    return rows


def read_values(folder, corners):
    values = {}
    for corner in corners:
        for bench in sorted(os.listdir(os.path.join(folder, corner))):
            path = os.path.join(folder, corner, bench, "spec", "values.csv")
            if not os.path.exists(path):
                values.setdefault(("(" + bench + ")", corner), "no record")
                continue
            with open(path) as stream:
                for row in csv.DictReader(stream):
                    values[(row["row"], corner)] = float(row["value"]) if row["value"] else "no value"
    return values


def cell(value, bounds, corners):
    if corners is not None:
        return "only " + ", ".join(corners)
    if isinstance(value, str):
        return value
    low, high = bounds
    missed = (low is not None and value < low) or (high is not None and value > high)
    return f"{value:.4g}" + (" missed" if missed else "")


def main(folder, corners):
    bounds = limits()
    values = read_values(folder, corners)
    names = sorted({name for name, _ in values})
    header = ["Row", "Limit"] + corners
    lines = []
    for name in names:
        low, high, only = bounds.get(name, (None, None, None))
        limit = " ".join(part for part in (f"min {low:g}" if low is not None else "",
                                          f"max {high:g}" if high is not None else "") if part)
        lines.append([name, limit or "none"] +
                     [cell(values.get((name, corner), "not run"), (low, high), only) for corner in corners])
    widths = [max(len(str(line[k])) for line in [header] + lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)))
    print(rule)
    for line in lines:
        print("  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    print(rule)
    return 1 if any("missed" in str(text) or "no " in str(text) for line in lines for text in line) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2].split(",")))
