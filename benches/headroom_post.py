#!/usr/bin/env python3
"""Saturation margins from the headroom bench."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_guard  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["xcsa", "xsf", "xgain", "xrep", "xdisc"]
CELLS = {"xcsa": "lintrel_csa", "xsf": "lintrel_sf", "xgain": "lintrel_gain",
         "xrep": "lintrel_replica", "xdisc": "lintrel_disc"}
# Switches, logic and start-up aids sit in triode or at a rail by design; at hot,
# fast corners their leakage passes the current floor, so they go by name.
SWITCH = re.compile(r"^(xsw_|xinv_|xmen_|xm_inv_|xminv_|xmhit_|xm_su_|xm_kick_|xm_il_)|_(off|on)$")
NAMES = {"xcsa": "csa", "xsf": "sf", "xgain": "gain", "xrep": "rep", "xdisc": "disc"}
TRIODE = {
    # instance prefix inside the block: why it is meant to be in triode
    ("xcsa", "xm_rv"): "Krummenacher source degeneration (long triode devices, review R2)",
    ("xcsa", "xm_ro"): "Krummenacher source degeneration (long triode devices, review R2)",
    ("xcsa", "xm_kv1"): "source-side unit of the Krummenacher pair's two-unit series stack",
    ("xcsa", "xm_ko1"): "source-side unit of the Krummenacher pair's two-unit series stack",
    ("xcsa", "xm_kd2"): "lower unit of the Krummenacher mirror's two-unit series stack (one L=4 device)",
    ("xcsa", "xm_km2"): "lower unit of the Krummenacher mirror's two-unit series stack (one L=4 device)",
    ("xcsa", "xm_ka_copy"): "keep-alive's current comparator, at VSS while the mirror carries more than xm_ka_ref",
    ("xrep", "xms"): "the replica's sink is a 10-unit series stack: only its top unit xms1 saturates",
    ("xdisc", "xmb_sink"): "discriminator: second-stage sink, holds o2 at VSS while OUT2 > VTH",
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
    if SWITCH.search(inst):
        return True
    return any(block == b and inst.startswith(p) for (b, p) in TRIODE)


def devices(text: str, cell: str) -> dict[str, tuple]:
    """Instance -> (model, l, gate, body, {drain, source}) of every MOS in one subcircuit."""
    found, inside = {}, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm" and len(words) > 5 and "fet" in words[5]:
            size = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            nets = [word.lower() for word in words[1:5]]
            found[head] = (words[5].lower(), float(size.get("l", "nan")), nets[1], nets[3],
                           frozenset((nets[0], nets[2])))
    return found


def schematic_names(netlist: str, folder: Path = ROOT / "netlists") -> dict[tuple[str, str], str]:
    """(block instance, simulated device) -> the schematic's device of the same terminals.

    An extracted block has its devices renumbered; each is matched to a schematic
    unit with the same model, length and nets (units in parallel are equivalent).
    A device with no match keeps its own name, so it is counted, never excused.
    """
    names = {}
    for block, cell in CELLS.items():
        simulated = devices(netlist, cell)
        path = folder / f"{cell}.sp"
        drawn = devices(path.read_text(), cell) if path.is_file() else {}
        by_terminals = {}
        for name, key in drawn.items():
            by_terminals.setdefault(key, name)
        for name, key in simulated.items():
            names[(block, name)] = name if name in drawn else by_terminals.get(key, name)
    return names


def margins(devs: dict[str, dict[str, float]],
            names: dict[tuple[str, str], str] | None = None) -> dict[str, tuple[float, str]]:
    out: dict[str, tuple[float, str]] = {}
    for name, d in devs.items():
        w = where(name)
        if w is None or w[0] not in BLOCKS or not {"id", "vds", "vdsat"} <= set(d):
            continue
        block, inst = w[0], (names or {}).get(w, w[1])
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
        cells = f.parent / "cells.spice"
        names = schematic_names(cells.read_text()) if cells.is_file() else None
        m = margins(parse_show(f.read_text(errors="replace")), names)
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
