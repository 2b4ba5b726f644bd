#!/usr/bin/env python3
"""Lintrel model against the transistor channel."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = fit.ROOT
CHARGES = [1e-15, 4e-15, 10e-15, 30e-15]
PEAK_CHARGE = 4e-15
REFERENCE_CHARGE = 30e-15
GRID = np.arange(1.0, 30.001, 0.5) * 1e-15
STOP = fit.T_INJECT + 2.5e-6
MODEL_PARAMETERS = [
    "vin", "cf1", "tr1", "zeta1", "srate1", "gf", "iff", "tkrum", "tplat", "sharp", "out1_rest", "out1_max", "out1_knee",
    "asf", "outsf_rest", "outsf_max", "outsf_knee", "fsf", "tsf_slow", "tsf", "srate_sf", "ksf",
    "g2", "tr2", "zeta2", "kx2", "srate2", "t2", "cf2", "i2max", "early2",
    "out2_offset", "out2_min", "out2_knee", "vx",
    "vos", "tdisc", "kdisc", "vlin", "sdisc",
]


class BenchError(RuntimeError):
    """A run failed or a figure can't be measured."""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def has_channel(netlist_text):
    """True when the netlist holds the channel's own subcircuit (its extraction)."""
    return re.search(r"(?mi)^\s*\.subckt\s+lintrel_channel\b", netlist_text) is not None


def channel_deck(header, netlist, charge, with_schematic):
    """The transistor channel on the sensor bench for one charge."""
    lines = [
        f"* model bench: transistor channel, {charge * 1e15:g} fC",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    if with_schematic:
        lines.append(f'.include "{ROOT}/netlists/lintrel_channel.sp"')
    lines += [
        f".param q={charge:g} leak=0",
        f'.include "{ROOT}/benches/sensor.inc"',
        "xch in hit vref vth vkrum ibcsa iff ibsf ibgain irep ibdisc itrim cal calrest injen mask trim4 trim3 trim2 trim1 trim0 en vdd 0 lintrel_channel",
        ".save v(xch.out1) v(xch.outsf) v(xch.out2) v(hit)",
        fit.transient("channel", ["v(xch.out1)", "v(xch.outsf)", "v(xch.out2)", "v(hit)"], STOP),
    ]
    return "\n".join(lines)


def model_deck(osdi, params, charge, vdd):
    """The model on the same sensor bench for one charge."""
    values = " ".join(f"{name}={params[name]:.6g}" for name in MODEL_PARAMETERS)
    return "\n".join([
        f"* model bench: Verilog-A model, {charge * 1e15:g} fC",
        f".param vdd={vdd:g} q={charge:g} leak=0",
        f'.include "{ROOT}/benches/sensor.inc"',
        f".model lintrel lintrel_model {values}",
        "nch in vref vth out1 outsf out2 hit vdd 0 lintrel",
        "* start the operating point from the bias pins' levels: from 0 V a floor of OUT2 near",
        "* VSS sends Newton to NaN",
        ".nodeset v(vref)={vref} v(vth)={vref-vthr}",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 0.5n {STOP:g} 0 1n",
        "wrdata model.txt v(out1) v(outsf) v(out2) v(hit)",
        ".endc",
        ".end",
        "",
    ])


def pulse_figures(t, out2, hit, vdd, t_inject):
    """OUT2's peak below its baseline, HIT's delay from injection, and its time over threshold.

    HIT is high above VDD/2; it must be low over the 300 ns before the injection.
    """
    t, out2 = fit.checked(t, out2)
    _, hit = fit.checked(t, hit)
    base = fit.baseline(t, out2, t_inject - 200e-9, t_inject - 5e-9)
    after = t >= t_inject
    if not np.any(after):
        raise BenchError("the record ends before the injection")
    peak = base - float(out2[after].min())
    high = hit > vdd / 2
    if np.any(high[(t > t_inject - 300e-9) & (t < t_inject)]):
        raise BenchError("HIT was high before the charge")
    rises = np.nonzero(~high[:-1] & high[1:] & after[1:])[0]
    if rises.size == 0:
        raise BenchError("HIT never rose for the charge")
    rise = fit.crossing(t, hit, rises[0], vdd / 2)
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("HIT never fell back before the record's end")
    fall = fit.crossing(t, hit, falls[0], vdd / 2)
    return {"peak": peak, "delay": rise - t_inject, "tot": fall - rise}


def run(folder, name, text):
    """One deck through fit.run_deck, with BenchError in place of FitError."""
    try:
        return fit.run_deck(folder, name, text)
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def figures_of(folder, name, vdd):
    t, _, _, out2, hit = fit.read_record(Path(folder) / name / f"{name.split('_')[0]}.txt", 4)
    return pulse_figures(t, out2, hit, vdd, fit.T_INJECT)


def compare(folder, header, netlist, osdi, params, vdd):
    """Transistors and model at CHARGES, the model over GRID; returns both tables."""
    with_schematic = not has_channel(Path(netlist).read_text(errors="replace"))
    log("transistor channel from " + ("the schematic channel and the blocks' netlists" if with_schematic
                                      else "the channel's own netlist"))
    decks = {f"channel_{k}": channel_deck(header, netlist, q, with_schematic) for k, q in enumerate(CHARGES)}
    fit.run_all(folder, decks)
    transistors = {q: figures_of(folder, f"channel_{k}", vdd) for k, q in enumerate(CHARGES)}
    for q, row in transistors.items():
        log(f"transistors at {q * 1e15:g} fC: peak {row['peak'] * 1e3:.1f} mV, ToT {row['tot'] * 1e9:.1f} ns")

    log(f"model over {GRID.size} charges")
    charges = sorted(set(np.round(GRID, 20)) | set(CHARGES))
    model = {}
    for k, q in enumerate(charges):
        name = f"model_{k}"
        run(folder, name, model_deck(osdi, params, q, vdd))
        model[q] = figures_of(folder, name, vdd)
    return transistors, model


def errors(transistors, model):
    """Peak error at PEAK_CHARGE, worst ToT error (%) and worst walk error (s) over CHARGES."""
    def walk(table, q):
        return table[q]["delay"] - table[REFERENCE_CHARGE]["delay"]

    peak = abs(model[PEAK_CHARGE]["peak"] - transistors[PEAK_CHARGE]["peak"]) / transistors[PEAK_CHARGE]["peak"]
    tot = max(abs(model[q]["tot"] - transistors[q]["tot"]) / transistors[q]["tot"] for q in CHARGES)
    walk_err = max(abs(walk(model, q) - walk(transistors, q)) for q in CHARGES)
    return peak * 100, tot * 100, walk_err


def write_table(path, transistors, model):
    """The model's ToT and walk over its grid, with the transistor points beside them."""
    reference = model[REFERENCE_CHARGE]["delay"]
    reference_tr = transistors[REFERENCE_CHARGE]["delay"]
    lines = ["charge_fc,model_tot_ns,model_walk_ns,transistor_tot_ns,transistor_walk_ns"]
    for q in sorted(model):
        row = [f"{q * 1e15:.4g}", f"{model[q]['tot'] * 1e9:.4f}", f"{(model[q]['delay'] - reference) * 1e9:.4f}"]
        if q in transistors:
            row += [f"{transistors[q]['tot'] * 1e9:.4f}", f"{(transistors[q]['delay'] - reference_tr) * 1e9:.4f}"]
        else:
            row += ["", ""]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="block runs and the fit only")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        log(f"{missing} is not set (run it through signoff)")
        return 2

    try:
        log("block runs and fit")
        try:
            params, figures = fit.fit_corner(folder / "fit", header, netlist, vdd, log=log)
        finally:
            log("fit residuals: " + ", ".join(f"{name} {value:.3g}" for name, value in fit.RESIDUALS.items()))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if args.fit_only:
            return 0

        log("compiling the model")
        osdi = folder / "lintrel.osdi"
        done = subprocess.run(["openvaf", str(ROOT / "model/lintrel.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not osdi.is_file():
            raise BenchError(f"openvaf failed: {done.stderr.strip()[-400:]}")

        transistors, model = compare(folder / "compare", header, netlist, osdi, params, vdd)
        peak_err, tot_err, walk_err = errors(transistors, model)
        for q in CHARGES:
            tag = f"{q * 1e15:g}fc"
            print(f"peak_model_{tag}_mv = {model[q]['peak'] * 1e3:.6g}")
            print(f"peak_transistor_{tag}_mv = {transistors[q]['peak'] * 1e3:.6g}")
            print(f"tot_model_{tag}_ns = {model[q]['tot'] * 1e9:.6g}")
            print(f"tot_transistor_{tag}_ns = {transistors[q]['tot'] * 1e9:.6g}")
            print(f"delay_model_{tag}_ns = {model[q]['delay'] * 1e9:.6g}")
            print(f"delay_transistor_{tag}_ns = {transistors[q]['delay'] * 1e9:.6g}")
            print(f"walk_model_{tag}_ns = {(model[q]['delay'] - model[REFERENCE_CHARGE]['delay']) * 1e9:.6g}")
            print(f"walk_transistor_{tag}_ns = "
                  f"{(transistors[q]['delay'] - transistors[REFERENCE_CHARGE]['delay']) * 1e9:.6g}")
        print(f"peak_err_pct = {peak_err:.6g}")
        print(f"tot_err_pct = {tot_err:.6g}")
        print(f"walk_err_ns = {walk_err * 1e9:.6g}")
        write_table(folder / "tot_walk.csv", transistors, model)
        log(f"wrote {folder / 'tot_walk.csv'}")
    except (fit.FitError, BenchError) as error:
        log(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
