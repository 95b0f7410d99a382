#!/usr/bin/env python3
# =============================================================================
# pip_load.py: capacitance at pip and Rf's orientation in A1
# =============================================================================

import os
import re
import sys

CELL = "a1"
INPUT = "pip"
ALLOWANCE_FF = 500.0
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(text, cell):
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
                body = []
        elif keyword == ".ends":
            return body
        elif keyword == ".subckt":
            raise NetlistError(f"subcircuit inside {cell}")
        else:
            body.append(words)
    if body is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def input_load(body, node=INPUT):
    """Capacitance from node to each other net, in farads."""
    load = {}
    for words in body:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {' '.join(words)}")
        first, second = words[1], words[2]
        value = spice_number(words[3])
        for extra in words[4:]:
            key, _, text = extra.partition("=")
            if key.lower() == "m":
                value *= spice_number(text)
        if value < 0:
            raise NetlistError(f"negative capacitor: {' '.join(words)}")
        if first == second or node not in (first, second):
            continue
        other = second if first == node else first
        load[other] = load.get(other, 0.0) + value
    return load


def rf_r1_on_input(body, node=INPUT):
    """1 when every res_xhigh_po of the cell has its r1 terminal on node."""
    resistors = [words for words in body
                 if words[0][0].lower() == "x"
                 and any("res_xhigh_po" in word.lower() for word in words[4:])]
    if not resistors:
        raise NetlistError("no res_xhigh_po in the cell")
    for words in resistors:
        if len(words) < 5:
            raise NetlistError(f"resistor without terminals: {' '.join(words)}")
    return int(all(words[2] == node for words in resistors))


def figure_name(net):
    return re.sub(r"[^a-z0-9]+", "_", net.lower()).strip("_") or "unnamed"


def report(text):
    body = cell_body(text, CELL)
    load = input_load(body)
    lines = [f"{INPUT} load in {CELL}, allowance {ALLOWANCE_FF:g} fF"]
    for net in sorted(load):
        lines.append(f"{INPUT}_{figure_name(net)}_ff = {load[net] * 1e15:.4g}")
    total = sum(load.values()) * 1e15
    lines.append(f"{INPUT}_total_ff = {total:.4g}")
    lines.append(f"rf_r1_on_{INPUT} = {rf_r1_on_input(body)}")
    return lines


def main(arguments):
    path = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("pip_load: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        lines = report(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"pip_load: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
