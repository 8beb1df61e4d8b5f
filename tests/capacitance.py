"""Capacitance by net of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

# Mirror nets of flash5_latch, set side first
MIRROR = (("SB", "RB"), ("S", "R"), ("SZ", "RZ"), ("DP", "DN"), ("Q", "QB"), ("INP", "INN"))

# Pairs whose coupling must mirror too, as (net, other) on the set side
COUPLINGS = (("SB", "Q"), ("S", "Q"), ("SB", "SZ"), ("SB", "QB"), ("S", "QB"), ("DP", "Q"), ("DP", "QB"),
             ("SB", "S"), ("SB", "DP"), ("SB", "CLK"), ("S", "CLK"), ("DP", "CLK"), ("Q", "CLK"))

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def net(node):
    """Net of an extracted node: Magic appends __ and a suffix to the schematic name."""
    return node.split("__", 1)[0].upper()


def read(path):
    """Total capacitance of each net and coupling of each pair of nets, in fF."""
    lines = Path(path).read_text().splitlines()
    totals, couplings = {}, {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("C"):
            continue
        found = CAPACITOR.match(line)
        if not found:
            raise ValueError(f"{path}:{number}: unparsed capacitor line: {line}")
        first, second, value = net(found.group(1)), net(found.group(2)), float(found.group(3)) * 1e15
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + value
    if not totals:
        raise ValueError(f"{path}: no capacitors")
    return totals, couplings


def mirrored(name):
    for left, right in MIRROR:
        if name == left:
            return right
        if name == right:
            return left
    return name


def table(path):
    """Rows (label, set side, reset side) of totals and couplings, in fF."""
    totals, couplings = read(path)
    rows = []
    for left, right in MIRROR:
        if left not in totals or right not in totals:
            raise ValueError(f"{path}: no capacitance on {left if left not in totals else right}")
        rows.append((f"{left} / {right} total", totals[left], totals[right]))
    for first, second in COUPLINGS:
        ours = couplings.get(tuple(sorted((first, second))), 0.0)
        theirs = couplings.get(tuple(sorted((mirrored(first), mirrored(second)))), 0.0)
        rows.append((f"{first}-{second} / {mirrored(first)}-{mirrored(second)}", ours, theirs))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of mirror nets in an extracted flash5_latch")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=0.05, help="largest mirror difference in fF")
    args = parser.parse_args(argv)
    try:
        rows = table(args.netlist)
    except (OSError, ValueError) as error:
        print(f"capacitance: error: {error}", file=sys.stderr)
        return 2
    worst = 0.0
    print("| Net pair | set side | reset side | difference |")
    print("|---|---|---|---|")
    for label, left, right in rows:
        worst = max(worst, abs(left - right))
        print(f"| {label} | {left:.3f} fF | {right:.3f} fF | {left - right:+.3f} fF |")
    verdict = "PASS" if worst <= args.limit else "FAIL"
    print(f"capacitance: {verdict}  largest difference {worst:.3f} fF against {args.limit} fF")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
