# =============================================================================
# rst_text.py: tables and paragraphs of the generated records
# =============================================================================

import os
import textwrap


def table(header, body):
    """An RST simple table, whose last column may run on."""
    cells = [header] + [[str(cell) for cell in line] for line in body]
    widths = [max(len(line[index]) for line in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for count, line in enumerate(cells):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if count == 0:
            lines.append(rule)
    return lines + [rule, ""]


def paragraph(text):
    return textwrap.wrap(text, 79) + [""]


def netlist_sources(folder, subject="Every figure"):
    """Which cells a run simulated from their layout and which from xschem."""
    names = sorted(os.listdir(os.path.join(folder, "netlists")))
    drawn = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    schematic = [name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice")]
    text = f"{subject} comes from ngspice"
    if drawn:
        text += f" with {', '.join(drawn)} extracted from the layout (capacitance only)"
    if schematic:
        text += (" and " if drawn else " with ") + f"{', '.join(schematic)} netlisted from xschem"
    return text + "."
