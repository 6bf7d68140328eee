#!/usr/bin/env python3
"""Crossing run summary"""

import argparse
import math
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(paths, names):
    """{name: [values]} of the 'name = number' lines of the names in the files, in file order."""
    found = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match or match.group(1) not in names:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: {match.group(1)} is {match.group(2)}")
                found.setdefault(match.group(1), []).append(value)
    return found


def shown(values):
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.6g}"
    return f"{low:.6g} to {high:.6g} over {len(values)}"


def cpu_seconds(path):
    """User and system seconds from a /usr/bin/time -f '%U %S' file."""
    with open(path) as handle:
        words = handle.read().split()
    if len(words) < 2:
        raise ValueError(f"{path}: no user and system time")
    return float(words[-2]) + float(words[-1])


def summary(title, status, paths, names, time_paths=()):
    found = figures(paths, names)
    parts = [f"{title}: {'ok' if status == 0 else f'FAILED, exit {status}'}"]
    missing = [name for name in names if name not in found]
    parts += [f"{name} {shown(found[name])}" for name in names if name in found]
    if missing:
        parts.append("missing " + " ".join(missing))
    if time_paths:
        parts.append(f"cpu {sum(cpu_seconds(path) for path in time_paths):.0f} s")
    return "; ".join(parts), bool(missing)


def main():
    parser = argparse.ArgumentParser(description="One line of chosen figures from bench logs")
    parser.add_argument("--title", required=True)
    parser.add_argument("--status", type=int, required=True, help="exit status of the bench")
    parser.add_argument("--time", action="append", default=[], help="file written by /usr/bin/time -f '%%U %%S'")
    parser.add_argument("--log", action="append", required=True)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args()
    line, missing = summary(args.title, args.status, args.log, args.names, args.time)
    print(line, flush=True)
    sys.exit(1 if missing or args.status else 0)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"crossing summary failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
