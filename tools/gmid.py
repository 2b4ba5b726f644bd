#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices."""
from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    # name: (polarity, minimum L in um)
    "nfet_01v8": ("n", 0.15),
    "nfet_01v8_lvt": ("n", 0.15),
    "pfet_01v8": ("p", 0.15),
    "pfet_01v8_lvt": ("p", 0.35),
}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]      # um, after the device's minimum
GM_ID_GRID = list(range(4, 27, 2))        # 1/V
W_UM = 5.0
VDS = 0.9
VGS_STEP = 0.005
F_FLICKER = 1e3
F_WHITE = 1e8
COLUMNS = ["l_um", "gm_id", "vgs_v", "id_w_ua_um", "gm_gds", "ft_mhz",
           "vn_white_nv_rthz_1um", "vn_flicker_1khz_nv_rthz_1um"]


def lengths_of(device: str) -> list[float]:
    """The L grid of a device: its minimum, then LENGTHS above it."""
    lmin = DEVICES[device][1]
    return [lmin] + [l for l in LENGTHS if l > lmin]


def mos_line(name: str, d: str, g: str, s: str, device: str, w: float, l: float) -> str:
    """One kit MOS instance with junction areas for a single finger."""
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return (f"x{name} {d} {g} {s} {s} sky130_fd_pr__{device} w={w:g} l={l:g} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def kit_header(corner: str = "tt", temp: float = 27.0) -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid.py: PDK_ROOT is not set (the SKY130 kit's folder)")
    lib = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"gmid.py: no SKY130 model library at {lib}")
    return f".lib {lib} {corner}\n.temp {temp:g}\n"


def sign_of(device: str) -> float:
    return 1.0 if DEVICES[device][0] == "n" else -1.0


def dc_deck(device: str, lengths: list[float], data: str) -> str:
    """Every L at once: shared gate, each drain through its own 0 V source."""
    sgn = sign_of(device)
    lines = [f"* gm/ID sweep of {device}", kit_header(),
             f"vg g 0 0", f"vd dd 0 {sgn * VDS:g}"]
    saves = []
    for i, l in enumerate(lengths):
        lines.append(f"vm{i} dd d{i} 0")
        lines.append(mos_line(f"m{i}", f"d{i}", "g", "0", device, W_UM, l))
        inst = f"@m.xm{i}.msky130_fd_pr__{device}"
        saves += [f"{inst}[gm]", f"{inst}[gds]", f"{inst}[cgg]", f"i(vm{i})"]
    lines.append(".save v(g) " + " ".join(saves))
    stop = sgn * 1.8
    step = sgn * VGS_STEP
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {stop:g} {step:g}",
              f"wrdata {data} " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck: str, folder: Path, ngspice: str) -> str:
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    proc = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        bad = [ln for ln in log.splitlines() if "error" in ln.lower()][:5]
        raise RuntimeError(f"ngspice failed in {folder}: " + "; ".join(bad or [log[-400:]]))
    return log


def read_wrdata(path: Path, ncols: int) -> np.ndarray:
    """wrdata writes x,y pairs per vector; keep the sweep once, then each y."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * ncols:
        raise ValueError(f"{path}: {raw.shape[1]} columns, expected {2 * ncols}")
    return np.column_stack([raw[:, 0]] + [raw[:, 2 * k + 1] for k in range(ncols)])


def grid_points(vgs: np.ndarray, gm: np.ndarray, ids: np.ndarray, gds: np.ndarray,
                cgg: np.ndarray, targets=GM_ID_GRID) -> list[dict]:
    """Rows of the table at each target gm/ID, on the strong side of its peak.

    vgs is the gate-source magnitude, increasing; the other arrays are magnitudes
    at each point. Each target between the peak and the last point is found by
    linear interpolation in VGS; targets the device never reaches are left out.
    """
    vgs = np.asarray(vgs, float)
    ids = np.abs(np.asarray(ids, float))
    gm = np.abs(np.asarray(gm, float))
    ok = ids > 1e-15
    if ok.sum() < 3:
        raise ValueError("too few conducting points in the sweep")
    vgs, ids, gm = vgs[ok], ids[ok], gm[ok]
    gds = np.abs(np.asarray(gds, float))[ok]
    cgg = np.abs(np.asarray(cgg, float))[ok]
    gmid = gm / ids
    peak = int(np.argmax(gmid))
    rows = []
    for t in targets:
        seg = gmid[peak:]
        if t > seg[0] or t < seg[-1]:
            continue
        # first index after the peak where gm/ID falls to t
        k = int(np.argmax(seg <= t)) + peak
        if k == peak:
            x = vgs[peak]
            frac = 0.0
            k = peak + 1
        else:
            frac = (gmid[k - 1] - t) / (gmid[k - 1] - gmid[k])
        def at(arr):
            return float(arr[k - 1] + frac * (arr[k] - arr[k - 1]))
        x = at(vgs)
        i_d, g_m, g_ds, c_gg = at(ids), at(gm), at(gds), at(cgg)
        rows.append({
            "gm_id": float(t),
            "vgs_v": x,
            "id_w_ua_um": i_d / W_UM * 1e6,
            "gm_gds": g_m / g_ds if g_ds > 0 else math.inf,
            "ft_mhz": g_m / (2 * math.pi * c_gg) / 1e6 if c_gg > 0 else math.nan,
        })
    return rows


def noise_deck(device: str, points: list[tuple[float, float]]) -> str:
    """Input-referred noise at each (L, VGS): one device, gate swept by alter."""
    sgn = sign_of(device)
    lines = [f"* noise of {device}", kit_header(),
             "vg g 0 dc 0 ac 1", f"vd dd 0 {sgn * VDS:g}", "vm dd d 0",
             "hout out 0 vm 1"]
    # one instance a length, each alone in the circuit while its noise runs
    lens = sorted({l for l, _ in points})
    for i, l in enumerate(lens):
        lines.append(mos_line(f"m{i}", f"d{i}", "g", "0", device, 1.0, l))
        lines.append(f"rs{i} d d{i} 1e12")
    lines += [".control", "set num_threads=1"]
    for i, l in enumerate(lens):
        for j, _ in enumerate(lens):
            lines.append(f"alter rs{j} resistance = {'1e-3' if j == i else '1e12'}")
        for (ll, v) in points:
            if ll != l:
                continue
            lines.append(f"alter vg dc = {sgn * v:.5f}")
            lines.append(f"noise v(out) vg dec 1 {F_FLICKER:g} {F_WHITE:g}")
            lines.append("setplot noise1")
            lines.append("let n1 = onoise_spectrum[0]")
            lines.append("let n2 = onoise_spectrum[length(onoise_spectrum)-1]")
            lines.append(f'echo "NOISE {l:g} {v:.5f} $&n1 $&n2"')
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_noise(log: str) -> dict[tuple[float, float], tuple[float, float]]:
    out = {}
    for ln in log.splitlines():
        if ln.startswith("NOISE "):
            _, l, v, n1, n2 = ln.split()
            out[(round(float(l), 4), round(float(v), 5))] = (float(n1), float(n2))
    return out


def split_noise(i_low: float, i_high: float, gm: float) -> tuple[float, float]:
    """Input-referred white density (drain-current noise at the high frequency
    over the DC gm, so that the gate-drain capacitance does not bend it) and the
    flicker part at the low frequency (total less white, in power), in nV/rtHz."""
    if gm <= 0:
        raise ValueError("gm must be positive")
    white = i_high / gm
    flick = math.sqrt(max((i_low / gm) ** 2 - white ** 2, 0.0))
    return white * 1e9, flick * 1e9


def build(device: str, folder: Path, ngspice: str) -> list[dict]:
    lengths = lengths_of(device)
    data = folder / "dc.txt"
    run_ngspice(dc_deck(device, lengths, data.name), folder, ngspice)
    table = read_wrdata(data, 4 * len(lengths))
    vgs = np.abs(table[:, 0])
    rows = []
    for i, l in enumerate(lengths):
        gm, gds, cgg, idd = (table[:, 1 + 4 * i + k] for k in range(4))
        for r in grid_points(vgs, gm, idd, gds, cgg):
            r["l_um"] = l
            rows.append(r)
    points = [(r["l_um"], round(r["vgs_v"], 5)) for r in rows]
    noise = parse_noise(run_ngspice(noise_deck(device, points), folder, ngspice))
    for r in rows:
        key = (round(r["l_um"], 4), round(r["vgs_v"], 5))
        if key not in noise:
            raise RuntimeError(f"{device}: no noise result at L={r['l_um']} VGS={r['vgs_v']:.4f}")
        gm_1um = r["gm_id"] * r["id_w_ua_um"] * 1e-6
        r["vn_white_nv_rthz_1um"], r["vn_flicker_1khz_nv_rthz_1um"] = split_noise(*noise[key], gm_1um)
    return rows


def write_csv(path: Path, device: str, rows: list[dict]) -> None:
    head = [
        f"# gm/ID table of sky130_fd_pr__{device}: generated by tools/gmid.py, do not edit",
        f"# run: python3 tools/gmid.py (ngspice DC sweep and .noise), kit section tt, 27 C, |VDS| = {VDS} V, "
        f"W = {W_UM} um (noise scaled to W = 1 um)",
        "# columns: L (um), gm/ID (1/V), |VGS| (V), ID/W (uA/um), gm/gds, fT = gm/(2 pi cgg) (MHz),",
        f"# input-referred white noise at {F_WHITE:g} Hz and flicker part at {F_FLICKER:g} Hz "
        "of a 1 um wide device (nV/rtHz)",
    ]
    lines = head + [",".join(COLUMNS)]
    for r in rows:
        lines.append(",".join(f"{r[c]:.6g}" for c in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def read_csv(path: Path) -> list[dict]:
    """Read a table back (for the netlists' citations and the tests)."""
    rows = []
    cols = None
    for ln in path.read_text().splitlines():
        if not ln or ln.startswith("#"):
            continue
        if cols is None:
            cols = ln.split(",")
            continue
        rows.append(dict(zip(cols, (float(x) for x in ln.split(",")))))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="tools/gmid")
    ap.add_argument("--ngspice", default="ngspice")
    ap.add_argument("--device", action="append", choices=sorted(DEVICES))
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in args.device or list(DEVICES):
        with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_") as tmp:
            rows = build(device, Path(tmp), args.ngspice)
        if not rows:
            raise SystemExit(f"gmid.py: no table rows for {device}")
        write_csv(out / f"{device}.csv", device, rows)
        print(f"{device}: {len(rows)} rows -> {out / (device + '.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
