# =============================================================================
# icarus_run.py: shared runner of the register's Icarus benches
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (.*)$")


class RunError(Exception):
    pass


def counts(text, figures, listed):
    """Each named count, printed once as 'name = N', and the lines that
    match the listed pattern (one for each case a count is made of)."""
    values = {}
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if listed.match(line):
            lines.append(line)
            continue
        match = FIGURE.match(line)
        if not match and line.split(" ", 1)[0] in figures:
            raise RunError(f"unreadable line: {line}")
        if not match or match.group(1) not in figures:
            continue
        name, value = match.groups()
        if name in values:
            raise RunError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise RunError(f"{name} is not a count: {value}")
        values[name] = int(value)
    for name in figures:
        if name not in values:
            raise RunError(f"no line '{name} = N'")
    return values, lines


def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from None
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main(name, description, simulate, report, default_work, arguments):
    """Simulate into $SIGNOFF_DIR (or read a log given by --log) and print
    the report's lines, or the error and exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--log", help="read this log instead of simulating")
    options = parser.parse_args(arguments)
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", default_work)
    try:
        if options.log:
            with open(options.log, encoding="utf-8") as handle:
                text = handle.read()
        else:
            text = simulate(os.path.abspath(work))
        lines = report(text)
    except (OSError, UnicodeDecodeError, RunError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
