#!/usr/bin/env python3
"""Fine range, largest step and monotonicity from a fine-code sweep of the fine bench.

Reads the values.csv that `signoff sim signoff/lo_iq.toml fine` leaves, with the
row fine_points at every (corner, code, fine) asked for, and exits non-zero if
any of those points is missing, unreadable or did not oscillate.
"""

import argparse
import csv
import math
import sys

ROW = "fine_points"


class SweepError(Exception):
    pass


def number_list(text):
    """Integers from a comma list, where a-b stands for every integer from a to b."""
    values = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            start = int(first)
            stop = int(last) if last else start
        except ValueError as error:
            raise SweepError(f"not a list of integers: {text}") from error
        if stop < start:
            raise SweepError(f"empty range: {part}")
        values.extend(range(start, stop + 1))
    return values


def parse_where(where):
    """Corner, code and fine code of a values.csv place such as 'tt code=0.0 fine=5.0'."""
    fields = where.split()
    if not fields:
        raise SweepError("empty place")
    corner, settings = fields[0], {}
    for field in fields[1:]:
        name, _, value = field.partition("=")
        try:
            settings[name] = float(value)
        except ValueError as error:
            raise SweepError(f"place {where!r}: {field!r} is not name=number") from error
    if "code" not in settings or "fine" not in settings:
        raise SweepError(f"place {where!r} names no code and fine code")
    code, fine = settings["code"], settings["fine"]
    if code != int(code) or fine != int(fine):
        raise SweepError(f"place {where!r}: codes are not integers")
    return corner, int(code), int(fine)


def read_points(path):
    """Frequency in GHz of every (corner, code, fine) of the fine_points row."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SweepError(f"{path}: no row, where and value columns")
    points = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != ROW:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise SweepError(f"{path}:{number}: value {row['value']!r} is not a number") from error
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: value is not finite")
        key = parse_where(row["where"] or "")
        if key in points and points[key] != value:
            raise SweepError(f"{path}:{number}: {row['where']} has two values")
        points[key] = value
    return points


def summarise(frequencies):
    """Range in %, largest step in % of f and the count of steps that do not lower f.

    frequencies runs from the lowest fine code to the highest; a step is taken
    from each code to the next.
    """
    if len(frequencies) < 2:
        raise SweepError("fewer than two fine codes")
    steps = [(high - low) / high * 100 for high, low in zip(frequencies[:-1], frequencies[1:])]
    return {
        "range_pct": (frequencies[0] / frequencies[-1] - 1) * 100,
        "largest_step_pct": max(steps),
        "not_lowering": sum(1 for step in steps if step <= 0),
    }


def check(points, corners, codes, fines):
    """Summaries for every corner and code, and the points that are missing or dead."""
    missing, dead, results = [], [], {}
    for corner in corners:
        for code in codes:
            frequencies = []
            for fine in fines:
                value = points.get((corner, code, fine))
                if value is None:
                    missing.append((corner, code, fine))
                elif value <= 0:
                    dead.append((corner, code, fine))
                frequencies.append(value)
            if all(value is not None and value > 0 for value in frequencies):
                results[(corner, code)] = summarise(frequencies)
    return results, missing, dead


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="?", default="build/fine_sweep/spec/values.csv")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--codes", default="0,7")
    parser.add_argument("--fines", default="0-63")
    arguments = parser.parse_args(argv[1:])
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        codes = number_list(arguments.codes)
        fines = number_list(arguments.fines)
        points = read_points(arguments.values)
        results, missing, dead = check(points, corners, codes, fines)
    except SweepError as error:
        print(f"fine_sweep: {error}", file=sys.stderr)
        return 1

    print(f"fine codes {fines[0]} to {fines[-1]}")
    print(f"{'corner':<8} {'B':>2} {'range %':>8} {'largest step %':>15} {'not lowering':>13}")
    for (corner, code), result in results.items():
        print(f"{corner:<8} {code:>2} {result['range_pct']:>8.3f} {result['largest_step_pct']:>15.4f} "
              f"{result['not_lowering']:>13d}")
    for corner, code, fine in missing:
        print(f"fine_sweep: {corner} B = {code} F = {fine} did not run", file=sys.stderr)
    for corner, code, fine in dead:
        print(f"fine_sweep: {corner} B = {code} F = {fine} did not oscillate", file=sys.stderr)
    return 1 if missing or dead else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
