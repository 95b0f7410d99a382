#!/usr/bin/env python3
# =============================================================================
# combine.py: parallel fingers folded into one wide device
# =============================================================================
#
# Magic's merge writes N equal fingers as one device with M=N. The kit draws
# mismatch once for each instance, so M=N would give the N fingers one shared
# draw, sqrt(N) times the spread of N fingers drawn apart. The fingers are
# written instead as one device N times as wide, whose mismatch follows its
# whole area as the schematic's does.

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SCALED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CombineError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise CombineError(f"{text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def combine_line(line):
    words = line.split()
    if not words or words[0][:1].upper() != "X" or not any(MOS.match(word) for word in words):
        return line
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    count = values.get("m")
    if count is None:
        return line
    try:
        factor = int(count)
    except ValueError:
        raise CombineError(f"multiplier {count!r} is not a whole number in {words[0]}") from None
    if factor < 1:
        raise CombineError(f"multiplier {factor} in {words[0]}")
    out = []
    for word in words:
        key = word.split("=", 1)[0].lower() if "=" in word else None
        if key == "m":
            continue
        if key in SCALED:
            name, value = word.split("=", 1)
            out.append(f"{name}={spice_number(value) * factor:.6g}")
        else:
            out.append(word)
    return " ".join(out)


def combine(text, cell):
    lines = []
    found = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt "):
            words = line.split()
            if words[1] != f"{cell}_flat":
                raise CombineError(f"subcircuit {words[1]}, not {cell}_flat")
            words[1] = cell
            line = " ".join(words)
            found = True
        elif line.lower().startswith(".ends"):
            line = f".ends {cell}"
        lines.append(combine_line(line))
    if not found:
        raise CombineError(f"no subcircuit {cell}_flat")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: combine.py CELL FLAT.spice OUT.spice", file=sys.stderr)
        return 2
    cell, source, target = arguments
    try:
        with open(source) as stream:
            text = combine(stream.read(), cell)
    except (CombineError, OSError) as error:
        print(f"combine: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
