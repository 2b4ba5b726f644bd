#!/usr/bin/env python3
"""Peak of the chain shaping from the ac bench."""
import os
import re
import sys
from pathlib import Path

import numpy as np


def impulse_peak(f: np.ndarray, h: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """Peak magnitude of the impulse response (per coulomb) and its time."""
    w = 2 * np.pi * f
    # v(t) = 1/pi * int_0^inf Re[H e^{jwt}] dw for a real system
    ph = np.exp(1j * np.outer(t, w))
    v = np.trapezoid((h[None, :] * ph).real, w, axis=1) / np.pi
    k = int(np.argmax(np.abs(v)))
    return float(abs(v[k])), float(t[k])


def figure(log: str, name: str) -> float | None:
    for line in log.splitlines():
        m = re.match(rf"\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            return float(m.group(1))
    return None


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = folder / "ac_out2.txt"
    log = folder / "run.log"
    if not data.is_file() or not log.is_file():
        print(f"ac_peak: {data} or {log} is missing", file=sys.stderr)
        return 1
    d = np.loadtxt(data, ndmin=2)
    if d.shape[1] < 3 or d.shape[0] < 100:
        print(f"ac_peak: {data} holds no complex response", file=sys.stderr)
        return 1
    f, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    t = np.linspace(0, 2e-6, 2001)
    peak, tpk = impulse_peak(f, h, t)
    expected = peak * 1e-15 * 1e3          # V per coulomb -> mV per fC
    print(f"expected_mv_fc = {expected:.4g}")
    print(f"t_peak_ns = {tpk * 1e9:.4g}")
    text = log.read_text(errors="replace")
    parts = [figure(text, n) for n in ("a1_mv_fc", "asf", "a2")]
    if None in parts:
        print("ac_peak: a1_mv_fc, asf or a2 missing from run.log", file=sys.stderr)
        return 1
    print(f"peak_factor = {expected / (parts[0] * parts[1] * parts[2]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
