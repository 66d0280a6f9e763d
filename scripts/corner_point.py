#!/usr/bin/env python3
"""Print a corner's own supply and temperature as signoff's --at options.

Usage: corner_point.py LIMITS_TOML CORNER
"""
import sys
import tomllib
from pathlib import Path


def point(limits, corner):
    for c in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if c.get("name") == corner:
            return f"--at vdd={c['vdd']:g} --at temp={c['temp']:g}"
    raise KeyError(f"no corner {corner!r} in {limits}")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(point(*argv))
    except (OSError, KeyError) as e:
        print(f"corner_point.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
