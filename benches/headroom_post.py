#!/usr/bin/env python3
"""Saturation margins from the headroom bench."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_guard  # noqa: E402

BLOCKS = ["xcsa", "xsf", "xgain", "xrep", "xdisc"]
NAMES = {"xcsa": "csa", "xsf": "sf", "xgain": "gain", "xrep": "rep", "xdisc": "disc"}
TRIODE = {
    # instance prefix inside the block: why it is meant to be in triode
    ("xcsa", "xm_rv"): "Krummenacher source degeneration (long triode devices, review R2)",
    ("xcsa", "xm_ro"): "Krummenacher source degeneration (long triode devices, review R2)",
    ("xcsa", "xm_kd2"): "lower unit of the Krummenacher mirror's two-unit series stack (one L=4 device)",
    ("xcsa", "xm_km2"): "lower unit of the Krummenacher mirror's two-unit series stack (one L=4 device)",
    ("xrep", "xms"): "the replica's sink is a 10-unit series stack: only its top unit xms1 saturates",
    ("xdisc", "xml_b"): "discriminator: first-stage load on the output side, at the rail while OUT2 > VTH",
    ("xdisc", "xmhys_b"): "discriminator: hysteresis leg on the output side, at the rail while OUT2 > VTH",
    ("xdisc", "xmhys_asw"): "hysteresis switch, on or off",
    ("xdisc", "xmhys_bsw"): "hysteresis switch, on or off",
}
TOP_OF_STACK = {("xrep", "xms1")}
I_MIN = 1e-9


def parse_show(text: str) -> dict[str, dict[str, float]]:
    """Device (as ngspice names it, maybe cut short) -> {id, vds, vdsat}."""
    devs: dict[str, dict[str, float]] = {}
    names: list[str] = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "device":
            names = parts[1:]
            for n in names:
                if n in devs:
                    raise ValueError(f"device name {n} stands twice (names cut short by show)")
                devs[n] = {}
        elif parts[0] in ("id", "vds", "vdsat") and names:
            vals = parts[1:]
            if len(vals) != len(names):
                raise ValueError(f"a {parts[0]} row has {len(vals)} values for {len(names)} devices")
            for n, v in zip(names, vals):
                devs[n][parts[0]] = float(v)
    return devs


def where(name: str) -> tuple[str, str] | None:
    """'m.xch.xcsa.xm_in.msky130...' -> ('xcsa', 'xm_in')."""
    parts = name.split(".")
    if len(parts) < 4 or parts[0] != "m" or parts[1] != "xch":
        return None
    return parts[2], parts[3]


def triode(block: str, inst: str) -> bool:
    if (block, inst) in TOP_OF_STACK:
        return False
    return any(block == b and inst.startswith(p) for (b, p) in TRIODE)


def margins(devs: dict[str, dict[str, float]]) -> dict[str, tuple[float, str]]:
    out: dict[str, tuple[float, str]] = {}
    for name, d in devs.items():
        w = where(name)
        if w is None or w[0] not in BLOCKS or not {"id", "vds", "vdsat"} <= set(d):
            continue
        block, inst = w
        if abs(d["id"]) < I_MIN or triode(block, inst):
            continue
        m = (abs(d["vds"]) - abs(d["vdsat"])) * 1e3
        if block not in out or m < out[block][0]:
            out[block] = (m, inst)
    return out


def main() -> int:
    if op_guard.main() != 0:
        return 1
    f = Path(os.environ.get("SIGNOFF_DIR", ".")) / "headroom_show.txt"
    if not f.is_file():
        print(f"headroom_post: {f} is missing", file=sys.stderr)
        return 1
    try:
        m = margins(parse_show(f.read_text(errors="replace")))
    except ValueError as e:
        print(f"headroom_post: {e}", file=sys.stderr)
        return 1
    missing = [b for b in BLOCKS if b not in m]
    if missing:
        print(f"headroom_post: no saturated device found in {', '.join(missing)}", file=sys.stderr)
        return 1
    for b in BLOCKS:
        print(f"{NAMES[b]}_sat_mv = {m[b][0]:.4g}")
        print(f"headroom: {NAMES[b]} is set by {m[b][1]}")
    print(f"min_sat_mv = {min(v[0] for v in m.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
