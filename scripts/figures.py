#!/usr/bin/env python3
"""Print named figures from the output of `signoff sim` or from a bench's run.log.

`signoff sim` prints one line a run, `BENCH CORNER: name=value, name=value`;
a bench's own log has one figure a line, `name = value`.  Every figure asked
for must be found in every run, or the script exits non-zero: a missing
figure is never printed as zero.
"""
import re
import sys

SUMMARY = re.compile(r"^(?P<bench>[\w.-]+) (?P<where>[^:]+): (?P<body>.*)$")
ONE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+0-9.eEinfaINF]+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

UNITS = {"_mv": "mV", "_ns": "ns", "_pj": "pJ", "_ua": "uA", "_v": "V", "_ms": "ms", "_pct": "%"}


def unit(name):
    for suffix, u in UNITS.items():
        if name.endswith(suffix):
            return u
    return ""


def parse_number(text):
    text = text.strip()
    if not NUMBER.match(text):
        raise ValueError(f"not a number: {text!r}")
    return float(text)


def parse_summary(lines, bench):
    """Runs of BENCH from `signoff sim` output: a list of (where, {name: value})."""
    runs = []
    for line in lines:
        m = SUMMARY.match(line.strip())
        if not m or m.group("bench") != bench:
            continue
        figures = {}
        for item in m.group("body").split(", "):
            if "=" not in item:
                raise ValueError(f"unparsed item {item!r} in: {line.strip()}")
            name, value = item.split("=", 1)
            figures[name.strip()] = parse_number(value)
        runs.append((m.group("where").strip(), figures))
    return runs


def parse_log(lines):
    """Figures of one bench log, `name = value` a line; the last value of a name wins."""
    figures = {}
    for line in lines:
        m = ONE.match(line)
        if m:
            figures[m.group("name")] = parse_number(m.group("value"))
    return figures


def main(argv):
    if len(argv) < 3:
        print("usage: figures.py LOG BENCH NAME [NAME ...]", file=sys.stderr)
        return 2
    path, bench, names = argv[0], argv[1], argv[2:]
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        runs = parse_summary(lines, bench)
    except ValueError as e:
        print(f"figures.py: {path}: {e}", file=sys.stderr)
        return 1
    if not runs:
        print(f"figures.py: no run of bench {bench} in {path}", file=sys.stderr)
        return 1
    missing = 0
    for where, figures in runs:
        print(f"{bench} at {where}:")
        for name in names:
            if name not in figures:
                print(f"  {name:14s} MISSING", file=sys.stderr)
                missing += 1
            else:
                print(f"  {name:14s} {figures[name]:g} {unit(name)}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
