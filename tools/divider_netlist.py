#!/usr/bin/env python3
"""Divider unit chains"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = "rppd w=2u l=0.615u"

# name, first node, last node, units, bulk: the core's divider and the thd bench's copies
CHAINS = {
    "cells/kotar_core.sp": [("r1", "vss", "d", 6, "vss"), ("r2a", "d", "m", 5, "vss"),
                            ("r2b", "m", "x", 34, "vss")],
    "benches/thd.sp": [("r1copy", "r1copy", "0", 6, "0"), ("r2acopy", "r2acopy", "mcopy", 5, "0")],
}


def chain(name, first, last, units, bulk):
    """Series units from first to last, with inner nodes name_1 to name_(units - 1)."""
    nodes = [first] + [f"{name}_{k}" for k in range(1, units)] + [last]
    return [f"x{name}{k + 1} {nodes[k]} {nodes[k + 1]} {bulk} {UNIT}" for k in range(units)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail unless every file holds its chains")
    args = parser.parse_args(argv)

    # type out each chain, or check that the file holds it line for line
    missing = 0
    for path, chains in CHAINS.items():
        text = (ROOT / path).read_text()
        for spec in chains:
            lines = chain(*spec)
            if args.check:
                if "\n".join(lines) not in text:
                    print(f"divider_netlist: {path} does not hold the {spec[0]} chain", file=sys.stderr)
                    missing += 1
                else:
                    print(f"divider_netlist: {path} holds the {spec[0]} chain ({spec[3]} units)")
            else:
                print(f"* {path}: {spec[0]}")
                print("\n".join(lines))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
