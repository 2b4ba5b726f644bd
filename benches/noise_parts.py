#!/usr/bin/env python3
"""Largest noise contributions from the noise bench."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_guard  # noqa: E402
import headroom_post  # noqa: E402

QE = 1.602177e-19


def parts(text: str) -> dict[str, float]:
    """Integrated output noise power per device, from ngspice's per-device totals.

    A MOS total reads onoise_total.m.PATH.msky130_fd_pr__MODEL (its parts add
    .id, .1overf, ... after it); a resistor's reads onoise_total_NAME (its parts
    add _thermal and _1overf). Parts are skipped, totals kept.
    """
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = re.match(r"\s*onoise_total[._](\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if "msky130_fd_pr__" in name:
            mm = re.match(r"(?:m\.)?(.+)\.msky130_fd_pr__\w+$", name)
            if not mm:
                continue  # a part of a MOS device's noise
            name = mm.group(1)
        elif name.endswith(("_thermal", "_1overf")):
            continue
        out[name] = out.get(name, 0.0) + value
    return out


def main() -> int:
    if op_guard.main() != 0:
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f = folder / "noise_parts.txt"
    log = folder / "run.log"
    if not f.is_file():
        print(f"noise_parts: {f} is missing", file=sys.stderr)
        return 1
    gain = None
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(r"\s*gain_mv_fc\s*=\s*([-+0-9.eE]+)", line)
            if m:
                gain = float(m.group(1))
    if not gain or gain <= 0:
        print("noise_parts: no gain_mv_fc in run.log", file=sys.stderr)
        return 1
    p = parts(f.read_text(errors="replace"))
    if not p:
        print(f"noise_parts: no device noise in {f}", file=sys.stderr)
        return 1
    total = sum(p.values())
    cells = folder / "cells.spice"
    names = headroom_post.schematic_names(cells.read_text()) if cells.is_file() else {}
    for dev, v in sorted(p.items(), key=lambda kv: -kv[1])[:5]:
        enc = v ** 0.5 / (gain * 1e12) / QE
        where = dev.split(".")
        unit = names.get((where[1], where[2])) if len(where) == 3 and where[0] == "xch" else None
        shown = f"{dev} ({unit})" if unit and unit != where[2] else dev
        print(f"noise part: {shown} {enc:.1f} e rms ({100 * v / total:.1f} % of the total power)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
