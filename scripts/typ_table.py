#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# typ_table.py : output power and phase of the typical codes run
# ------------------------------------------------------------------------------

import re
import sys

CODES = [(63, 0), (0, 63), (31, 31), (-20, 17)]


def main(path):
    text = open(path, errors="replace").read()
    figures = {name: float(value) for name, value in re.findall(r"\b(\w+)\s*=\s*([-+]?\d[\d.eE+-]*)", text)}
    rows = []
    for code in CODES:
        name = f"i{code[0]}_q{code[1]}".replace("-", "m")
        try:
            rows.append((code, figures[f"pout_{name}_dbm"], figures[f"phase_{name}_deg"], figures[f"error_{name}_pct"]))
        except KeyError as missing:
            print(f"typ_table: error: {path} has no figure {missing}", file=sys.stderr)
            return 1
    print()
    print("  (I, Q)       Pout (dBm)   Phase (deg)   Vector error (%)")
    for code, power, phase, error in rows:
        print(f"  {str(code):<12} {power:>10.2f}   {phase:>11.2f}   {error:>16.2f}")
    if "vector_error_pct" in figures:
        print(f"\n  vector_error_pct = {figures['vector_error_pct']:.3f} over every code of the sequence")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
