#!/usr/bin/env python3
"""Time over threshold and time walk against charge."""
from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["charge_fc", "model_tot_ns", "model_walk_ns", "transistor_tot_ns", "transistor_walk_ns"]


def read_table(path):
    """Rows of tot_walk.csv as floats, None where a transistor point is absent."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run the model bench first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for line in reader:
            try:
                rows.append({name: float(line[name]) if line[name] != "" else None for name in COLUMNS})
            except ValueError as error:
                raise ValueError(f"{path}: {error}") from None
    if len(rows) < 2 or any(row["model_tot_ns"] is None for row in rows):
        raise ValueError(f"{path}: fewer than two model points")
    return rows


def plot(rows, out, title):
    """Two panels against charge: time over threshold and time walk."""
    charge = [row["charge_fc"] for row in rows]
    points = [row for row in rows if row["transistor_tot_ns"] is not None]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for axis, key, label in ((top, "tot_ns", "time over threshold (ns)"), (bottom, "walk_ns", "time walk (ns)")):
        axis.plot(charge, [row[f"model_{key}"] for row in rows], "-", color="tab:blue", label="model")
        axis.plot([row["charge_fc"] for row in points], [row[f"transistor_{key}"] for row in points], "o",
                  color="tab:red", label="transistors")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    top.legend(loc="upper left")
    top.set_title(title)
    bottom.set_xlabel("charge (fC)")
    bottom.set_xscale("log")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tot_walk.csv from the model bench")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="Lintrel model against the transistors")
    args = parser.parse_args()
    try:
        rows = read_table(args.table)
    except ValueError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    print(f"plot: {len(rows)} charges from {args.table}", file=sys.stderr)
    print("| charge (fC) | ToT model (ns) | ToT transistors (ns) | walk model (ns) | walk transistors (ns) |")
    print("|---|---|---|---|---|")
    for row in rows:
        if row["transistor_tot_ns"] is None and row["charge_fc"] % 1:
            continue
        transistor = ("", "") if row["transistor_tot_ns"] is None else (
            f"{row['transistor_tot_ns']:.1f}", f"{row['transistor_walk_ns']:.1f}")
        print(f"| {row['charge_fc']:g} | {row['model_tot_ns']:.1f} | {transistor[0]} | "
              f"{row['model_walk_ns']:.1f} | {transistor[1]} |")
    plot(rows, args.out, args.title)
    print(f"plot: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
