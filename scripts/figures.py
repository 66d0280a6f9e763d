#!/usr/bin/env python3
"""Print named figures from one bench run's log (`name = value`, one a line).

Usage: figures.py RUN_LOG NAME [NAME ...]

Every figure asked for must be in the log, or the script exits non-zero: a
missing or unparsed figure is never printed as zero.
"""
import re
import sys

ONE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

UNITS = {"_mv": "mV", "_ns": "ns", "_pj": "pJ", "_ua": "uA", "_v": "V", "_ms": "ms", "_pct": "%"}


def unit(name):
    for suffix, u in UNITS.items():
        if name.endswith(suffix):
            return u
    return ""


def parse_log(lines):
    """Figures of one bench log; the last value of a name wins. A figure line whose
    value is not a number is an error (ngspice's own `meas` lines have more fields
    and are not figure lines)."""
    figures = {}
    for line in lines:
        m = ONE.match(line)
        if not m:
            continue
        value = m.group("value")
        if not NUMBER.match(value):
            raise ValueError(f"unparsed figure line: {line.strip()!r}")
        figures[m.group("name")] = float(value)
    return figures


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    path, names = argv[0], argv[1:]
    with open(path) as f:
        try:
            figures = parse_log(f.read().splitlines())
        except ValueError as e:
            print(f"figures.py: {path}: {e}", file=sys.stderr)
            return 1
    missing = [n for n in names if n not in figures]
    for name in names:
        if name in figures:
            print(f"  {name:14s} {figures[name]:g} {unit(name)}".rstrip())
    for name in missing:
        print(f"figures.py: {path}: {name} MISSING", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
