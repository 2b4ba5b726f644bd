#!/usr/bin/env python3
"""Lintrel user simulations."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lintrel.toml"
LIMITS = ROOT / "signoff/lintrel.limits.toml"
PROCESS_CORNER = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
Q_RANGE_FC = (0.0, 100.0)        # the specification's range is 1 to 30 fC
LEAK_RANGE_NA = (0.0, 100.0)     # the specification's range is 0 to 20 nA
TEMP_RANGE_C = (-40.0, 125.0)    # the kit's model range; the specification's is -20 to 70 C

_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_CHARGE_UNITS = {"fc": 1e-15, "pc": 1e-12, "ac": 1e-18}
_CURRENT_UNITS = {"pa": 1e-12, "p": 1e-12, "na": 1e-9, "n": 1e-9, "ua": 1e-6, "u": 1e-6}


class ArgError(ValueError):
    """A user argument that is malformed or out of range."""


def _parse_with_unit(text: str, units: dict[str, float], lo: float, hi: float,
                     what: str, example: str, range_text: str) -> float:
    """A number with a unit from `units` (case-insensitive), inside [lo, hi]."""
    m = re.fullmatch(_NUM + r"\s*([a-zA-Z]+)", text.strip())
    if not m or m.group(2).lower() not in units:
        raise ArgError(f"{what}={text!r}: give a {example}")
    value = float(m.group(1)) * units[m.group(2).lower()]
    if not lo <= value <= hi:
        raise ArgError(f"{what}={text}: out of range, {range_text}")
    return value


def parse_charge(text: str) -> float:
    """'4fC' -> 4e-15 (coulomb). The unit is required: fC, pC or aC."""
    lo, hi = Q_RANGE_FC
    return _parse_with_unit(text, _CHARGE_UNITS, lo * 1e-15, hi * 1e-15, "Q",
                            "charge with its unit, such as Q=4fC", f"{lo:g} to {hi:g} fC")


def parse_current(text: str) -> float:
    """'20n' or '20nA' -> 2e-8 (ampere). The unit is required: p, n, u (with or without A)."""
    lo, hi = LEAK_RANGE_NA
    return _parse_with_unit(text, _CURRENT_UNITS, lo * 1e-9, hi * 1e-9, "LEAK",
                            "current with its unit, such as LEAK=20n", f"{lo:g} to {hi:g} nA")


def parse_temp(text: str | None) -> float | None:
    """'27' or '-20' (C) -> float; empty -> None (the corner's own)."""
    if text is None or text.strip() == "":
        return None
    t = text.strip()
    if t.upper().endswith("C"):
        t = t[:-1]
    if not re.fullmatch(_NUM, t):
        raise ArgError(f"TEMP={text!r}: give a temperature in C, such as TEMP=27")
    value = float(t)
    lo, hi = TEMP_RANGE_C
    if not lo <= value <= hi:
        raise ArgError(f"TEMP={text}: out of range, {lo:g} to {hi:g} C")
    return value


def locked_corners(limits: Path = LIMITS) -> dict[str, dict]:
    """The corners of the locked limits file, by name."""
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise ArgError(f"{limits} is missing (copy it from the lock)") from None
    return {c["name"]: c for c in data.get("corner", [])}


def resolve_corner(name: str, temp: float | None, corners: dict[str, dict]) -> tuple[str, float | None]:
    """CORNER and TEMP -> (locked corner to run, temperature to force or None)."""
    n = name.strip()
    if n in corners:
        return n, temp
    if n in PROCESS_CORNER and PROCESS_CORNER[n] in corners:
        return PROCESS_CORNER[n], 27.0 if temp is None else temp
    choices = ", ".join(sorted(set(PROCESS_CORNER) | set(corners)))
    raise ArgError(f"CORNER={name!r}: not a process or corner; choose one of {choices}")


# the figure that shows a bench ran, whatever rows the conditions break
RAN = {"pulse": "hit", "offset": "thr_e", "recovery": "settle_mv"}


def ran_everywhere(stdout: str, benches: list[str], corners: list[str]) -> list[str]:
    """The bench and corner pairs that printed no figure of their own."""
    missing = []
    for bench in benches:
        for corner in corners:
            head = f"{bench} {corner}"
            if not any(line.startswith((head + " ", head + ":")) and f"{RAN[bench]}=" in line
                       for line in stdout.splitlines()):
                missing.append(head)
    return missing


def signoff_sim(benches: list[str], out: str, corners: list[str], at: dict[str, float],
                samples: int | None = None, schematic: bool = False) -> int:
    cmd = ["signoff", "sim", CONFIG, *benches, "--out", out, "--corner", ",".join(corners)]
    if schematic:
        cmd.append("--schematic")
    for k, v in at.items():
        cmd += ["--at", f"{k}={v:g}"]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    print("+ " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    # signoff sim also judges the rows against these conditions, which need not
    # be the rows' own: print the benches' figures and the closing line only
    lines = proc.stdout.splitlines()
    for line in lines:
        if not line.startswith("row ") and not line.startswith("Not a sign-off"):
            print(line)
    if lines:
        print(lines[-1])
    # signoff sim exits non-zero when a row misses under these conditions; only a
    # bench that printed nothing is a failure here
    missing = ran_everywhere(proc.stdout, benches, corners)
    if missing:
        print(proc.stderr, file=sys.stderr, end="")
        print(f"sim: no figures from {', '.join(missing)}", file=sys.stderr)
        return proc.returncode or 1
    return 0


def plot_pulse(out: Path, png: Path, title: str) -> None:
    """OUT1, OUT2 and HIT of the pulse bench's run, from its pulse_wave.txt."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = sorted(out.glob("**/pulse_wave.txt"))
    if not waves:
        raise SystemExit(f"sim: no pulse_wave.txt under {out}: the pulse bench wrote no waveform")
    d = np.loadtxt(waves[0])
    t = d[:, 0] * 1e6
    fig, ax = plt.subplots(3, 1, sharex=True, figsize=(6, 5))
    for a, col, lab in zip(ax, (1, 5, 7), ("OUT1 (V)", "OUT2 (V)", "HIT (V)")):
        a.plot(t, d[:, col], lw=1)
        a.set_ylabel(lab)
        a.grid(alpha=0.3)
    ax[-1].set_xlabel("time (us)")
    ax[-1].set_xlim(0.9, 1.6)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    print(f"sim: plot written to {png}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Lintrel's user simulations")
    ap.add_argument("what", choices=["sim", "pex", "corners", "mc"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="")
    ap.add_argument("--q", default="4fC")
    ap.add_argument("--leak", default="0n")
    ap.add_argument("--check", action="store_true", help="check the arguments only")
    a = ap.parse_args(argv)
    try:
        corners = locked_corners()
        temp = parse_temp(a.temp)
        q = parse_charge(a.q)
        leak = parse_current(a.leak)
        corner, temp = resolve_corner(a.corner, temp, corners)
    except ArgError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.check:
        print(f"corner={corner} temp={temp} q={q:g} leak={leak:g}")
        return 0
    if a.what in ("sim", "pex"):
        at = {"q": q, "leak": leak}
        if temp is not None:
            at["temp"] = temp
        out = f"build/{a.what}"
        rc = signoff_sim(["pulse"], out, [corner], at, schematic=a.what == "sim")
        if rc != 0:
            return rc
        netlist = "schematic" if a.what == "sim" else "channel extracted"
        t = f"pulse, {corner}" + (f", {temp:g} C" if temp is not None else "") + \
            f", Q = {q * 1e15:g} fC, leak = {leak * 1e9:g} nA ({netlist})"
        plot_pulse(ROOT / out, ROOT / out / "pulse.png", t)
        return 0
    if a.what == "corners":
        return signoff_sim(["pulse"], "build/corners", sorted(corners), {"q": q, "leak": leak})
    return signoff_sim(["offset", "recovery"], "build/mc", ["tt"], {}, samples=None)


if __name__ == "__main__":
    sys.exit(main())
