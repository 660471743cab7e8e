#!/usr/bin/env python3
"""Print the loop rows of a signoff run by corner, as a Markdown table (for the README).

Reads the run's spec/values.csv (written by signoff: row, where, value, unit, netlist) and
prints, for each corner, the worst of each loop row over the points that the row holds
there: lock (delay_periods, the value farthest from 1), static phase error and residual
skew at 4.0 GHz (over the four trees), and the same at 2.0 GHz.

    python3 scripts/results_by_corner.py build/signoff/dotap/spec/values.csv
"""
import csv
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLUMNS = [  # (row, header, worst-of rule)
    ("lock_4g", "lock 4.0 GHz (periods)", "far1"),
    ("phase_error_4g", "spe 4.0 GHz (ps)", "max"),
    ("skew_4g", "skew 4.0 GHz (ps)", "max"),
    ("lock_2g", "lock 2.0 GHz (periods)", "far1"),
    ("phase_error_2g", "spe 2.0 GHz (ps)", "max"),
    ("skew_2g", "skew 2.0 GHz (ps, no limit)", "max"),
]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    values = {}
    with open(sys.argv[1], newline="") as handle:
        for rec in csv.DictReader(handle):
            corner = rec["where"].split()[0]
            values.setdefault((rec["row"], corner), []).append(float(rec["value"]))
    print("| corner | " + " | ".join(h for _, h, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for corner in CORNERS:
        cells = []
        for row, _, rule in COLUMNS:
            got = values.get((row, corner))
            if not got:
                cells.append("not measured")
            elif rule == "far1":
                cells.append(f"{max(got, key=lambda v: abs(v - 1)):.4f}")
            else:
                cells.append(f"{max(got):.2f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
