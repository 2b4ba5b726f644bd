#!/usr/bin/env python3
"""Lintrel datasheet."""
from __future__ import annotations

import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PULSE_COMMAND = ("signoff sim signoff/lintrel.toml pulse --corner tt --samples 0 "
                 "--at q=1f,2f,4f,8f,16f,30f --at leak=0 --out build/datasheet/pulse -j 2")
RECOVERY_COMMAND = ("signoff sim signoff/lintrel.toml recovery --corner tt --samples 0 "
                    "--at q=30f --at leak=20n --out build/datasheet/recovery -j 2")
NOISE_COMMAND = "signoff sim signoff/lintrel.toml noise --corner tt --samples 0 --out build/datasheet/noise -j 2"
MODEL_COMMAND = "signoff sim signoff/lintrel.toml model --corner tt --samples 0 --out build/datasheet/model -j 2"
TABLE_COMMAND = "signoff run signoff/lintrel.toml"
TRIM_COMMAND = "signoff sim signoff/lintrel.toml tdac --samples 0 --out build/datasheet/tdac -j 4"
TRIM_CODES = 32
CORNER_NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold"]

CORNER = "tt"
GAIN_CHARGES_FC = [1, 2, 4, 8, 16, 30]
WAVE_CHARGES_FC = [1, 4, 30]
RECOVERY_CHARGE_FC = 30
RECOVERY_LEAK_NA = 20
CLIP_LEVEL = 0.05
MODEL_COLUMNS = ["charge_fc", "model_tot_ns", "model_walk_ns", "transistor_tot_ns", "transistor_walk_ns"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BLOCKS = ["lintrel_channel", "lintrel_csa", "lintrel_sf", "lintrel_gain", "lintrel_replica", "lintrel_disc",
          "lintrel_tdac", "lintrel_inj"]
FIGURE_SIZE = (6.0, 4.0)
FIGURE_DPI = 100

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(RuntimeError):
    """An input that is missing or can't be read."""


def say(message):
    print(f"datasheet: {message}", flush=True)


def spice_number(text):
    """'30f' -> 3e-14, '2e-08' -> 2e-08, '1.8' -> 1.8."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- run folders

def run_conditions(name, corner):
    """A run folder's name as signoff writes it ('tt_leak_0_q_4f') -> {'leak': 0.0, 'q': 4e-15}."""
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    tokens = name[len(corner) + 1:].split("_")
    if len(tokens) % 2:
        return None
    conditions = {}
    for key, value in zip(tokens[0::2], tokens[1::2]):
        try:
            conditions[key] = spice_number(value)
        except ValueError:
            return None
    return conditions


def bench_runs(folder, bench, corner=CORNER):
    """Every run of BENCH at CORNER under a `signoff sim --out FOLDER`, with its conditions."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"run folder {folder} is missing (run: make datasheet)")
    runs_dir = folder / "spec" / bench
    if not runs_dir.is_dir():
        raise DatasheetError(f"{folder} holds no runs of bench {bench} ({runs_dir} is missing)")
    runs = []
    for run in sorted(runs_dir.iterdir()):
        conditions = run_conditions(run.name, corner) if run.is_dir() else None
        if conditions is not None and "sample" not in conditions:
            runs.append((conditions, run))
    if not runs:
        raise DatasheetError(f"{runs_dir} holds no run at {corner}")
    return runs


def pick_run(runs, where, **wanted):
    """The one run whose conditions are exactly WANTED (values to 0.1 %)."""
    for conditions, run in runs:
        if set(conditions) != set(wanted):
            continue
        if all(np.isclose(conditions[key], value, rtol=1e-3, atol=1e-21) for key, value in wanted.items()):
            return run
    text = " ".join(f"{key}={value:g}" for key, value in wanted.items()) or "no condition"
    raise DatasheetError(f"{where}: no run at {CORNER} with {text}")


def log_figure(run, name):
    """The last 'NAME = number' line of a run's run.log (print and meas lines alike)."""
    text = read_text(Path(run) / "run.log", f"run {Path(run).name}")
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", text)
    if not values:
        raise DatasheetError(f"{Path(run) / 'run.log'} prints no {name}")
    return float(values[-1])


def run_netlist(run):
    """Which cells a run simulated from their extraction and which from their schematic."""
    text = read_text(Path(run) / "cells.spice", f"run {Path(run).name}")
    extracted, schematic = [], []
    for cell, mark in re.findall(r"(?m)^\* (lintrel_\w+)(, extracted by \w+)?\s*$", text):
        (extracted if mark else schematic).append(cell)
    if not extracted and not schematic:
        raise DatasheetError(f"{Path(run) / 'cells.spice'} names no lintrel cell")
    return extracted, schematic


def netlist_words(run):
    extracted, schematic = run_netlist(run)
    parts = []
    if extracted:
        parts.append(", ".join(f"`{c}`" for c in extracted) + " extracted")
    if schematic:
        parts.append(", ".join(f"`{c}`" for c in schematic) + " schematic")
    return " and ".join(parts)


def words_list(items):
    """['1', '4', '10'] -> '1, 4 and 10'."""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def hertz(frequency):
    for scale, unit in [(1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")]:
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def wrdata(path, vectors, what):
    """ngspice wrdata columns (scale, value per vector) -> scale and one array per vector."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} can't be parsed: {error}") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 10:
        raise DatasheetError(f"{path}: expected {2 * vectors} columns and at least 10 rows, "
                             f"found {data.shape[1]} and {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds values that are not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise DatasheetError(f"{path}: its scale does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


# ---------------------------------------------------------------- curves

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, sharex=True, squeeze=False)
    return figure, [a[0] for a in axes]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    say(f"wrote {path}")


def pulse_curves(folder, images):
    say(f"reading the pulse runs in {folder}")
    runs = bench_runs(folder, "pulse")
    points = {}
    for q in sorted(set(GAIN_CHARGES_FC) | set(WAVE_CHARGES_FC)):
        run = pick_run(runs, f"pulse in {folder}", q=q * 1e-15, leak=0.0)
        points[q] = {"run": run, "gain": log_figure(run, "gain_mv_fc"), "peak": log_figure(run, "peak_mv")}

    figure, (axis,) = new_figure()
    for q in WAVE_CHARGES_FC:
        t, (_, _, out2, _) = wrdata(points[q]["run"] / "pulse_wave.txt", 4, f"pulse run at {q} fC")
        keep = (t >= 0.9e-6) & (t <= 1.6e-6)
        axis.plot((t[keep] - 1e-6) * 1e9, out2[keep], label=f"{q} fC")
        if q == max(WAVE_CHARGES_FC):
            clipped = t[out2 < CLIP_LEVEL]
            clip_ns = (clipped[-1] - clipped[0]) * 1e9 if clipped.size else 0.0
    axis.set_xlabel("time from injection (ns)")
    axis.set_ylabel("OUT2 (V)")
    axis.grid(alpha=0.3)
    axis.legend(title="charge")
    save(figure, images / "pulse_out2.png")

    charges = np.array(GAIN_CHARGES_FC, dtype=float)
    figure, (top, bottom) = new_figure(2)
    top.plot(charges, [points[q]["peak"] for q in GAIN_CHARGES_FC], "o-")
    top.set_ylabel("OUT2 peak (mV)")
    bottom.plot(charges, [points[q]["gain"] for q in GAIN_CHARGES_FC], "s-", color="C1")
    bottom.set_ylabel("gain (mV/fC)")
    bottom.set_xlabel("charge (fC)")
    bottom.set_xscale("log")
    bottom.set_xticks(charges, [f"{q:g}" for q in charges])
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    save(figure, images / "gain.png")

    return {
        "pulse_netlist": netlist_words(points[4]["run"]),
        "gain_2fc": f"{points[2]['gain']:.1f}",
        "gain_4fc": f"{points[4]['gain']:.1f}",
        "peak_4fc": f"{points[4]['peak']:.0f}",
        "peak_30fc": f"{points[30]['peak']:.0f}",
        "rise_4fc": f"{log_figure(points[4]['run'], 'rise_ns'):.1f}",
        "clip_30fc_ns": f"{clip_ns:.0f}",
    }


def recovery_curve(folder, images):
    say(f"reading the recovery run in {folder}")
    runs = bench_runs(folder, "recovery")
    run = pick_run(runs, f"recovery in {folder}", q=RECOVERY_CHARGE_FC * 1e-15, leak=RECOVERY_LEAK_NA * 1e-9)
    t, (out2, _) = wrdata(run / "recovery_wave.txt", 2, "recovery run")
    t_hit = log_figure(run, "thit")
    settle = log_figure(run, "settle_mv")
    base = float(np.mean(out2[(t >= 1.8e-6) & (t <= 1.99e-6)]))

    figure, (top, bottom) = new_figure(2)
    top.plot(t * 1e6, out2, color="C0")
    top.set_ylabel("OUT2 (V)")
    after = t >= t_hit
    bottom.plot(t[after] * 1e6, (out2[after] - base) * 1e3, color="C0")
    bottom.axhspan(-2, 2, color="C2", alpha=0.15, label="2 mV band")
    bottom.axvline((t_hit + 2e-6) * 1e6, color="C3", linestyle="--", label="2 us after HIT")
    bottom.set_ylim(-6, 6)
    bottom.set_ylabel("OUT2 - baseline (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize="small")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, images / "recovery.png")
    return {
        "recovery_netlist": netlist_words(run),
        "recovery_settle_mv": f"{settle:.3g}",
        "recovery_tot_ns": f"{log_figure(run, 'tot_ns'):.0f}",
        "recovery_osc_mv": f"{log_figure(run, 'osc_mv'):.3g}",
    }


def noise_curve(folder, images):
    say(f"reading the noise run in {folder}")
    runs = bench_runs(folder, "noise")
    run = pick_run(runs, f"noise in {folder}", leak=0.0)
    frequency, (density,) = wrdata(run / "noise_spectrum.txt", 1, "noise run")
    total_uv = log_figure(run, "vnoise_uv")
    enc = log_figure(run, "enc_e")

    # Compare the spectrum's area with the deck's total, which catches V/sqrt(Hz) read as V^2/Hz.
    area_uv = float(np.sqrt(np.trapezoid(density, frequency))) * 1e6
    if not np.isclose(area_uv, total_uv, rtol=0.05):
        raise DatasheetError(f"{run / 'noise_spectrum.txt'}: its area gives {area_uv:.4g} uV rms, "
                             f"the run printed vnoise_uv = {total_uv:.4g}")

    figure, (axis,) = new_figure()
    axis.loglog(frequency, np.sqrt(density) * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at OUT2 (nV/√Hz)")
    axis.grid(alpha=0.3, which="both")
    save(figure, images / "noise.png")
    return {
        "noise_netlist": netlist_words(run),
        "noise_total_uv": f"{total_uv:.0f}",
        "noise_enc_e": f"{enc:.0f}",
        "noise_band": f"{hertz(frequency[0])} to {hertz(frequency[-1])}",
    }


def trim_curve(folder, images):
    """The static threshold against the trim code at every corner, from the tdac bench's log."""
    say(f"reading the trim DAC runs in {folder}")
    curves = {}
    for corner in CORNER_NAMES:
        run = Path(folder) / "spec" / "tdac" / corner
        text = read_text(run / "run.log", f"tdac run at {corner}")
        found = re.findall(rf"(?m)^tdac: code (\d+) trip ({NUMBER}) mV\s*$", text)
        codes = [int(code) for code, _ in found]
        if codes != list(range(TRIM_CODES)):
            raise DatasheetError(f"{run / 'run.log'}: the trips of codes 0 to {TRIM_CODES - 1} are not all "
                                 f"there in order (found {len(codes)})")
        curves[corner] = np.array([float(trip) for _, trip in found])
    figure, (axis,) = new_figure()
    for corner, trips in curves.items():
        axis.plot(range(TRIM_CODES), trips - trips[16], marker=".", label=corner)
    axis.set_xlabel("trim code (TRIM4..TRIM0)")
    axis.set_ylabel("static trip less that at code 16 (mV at OUT2)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, images / "trim.png")
    steps = {corner: np.diff(trips) for corner, trips in curves.items()}
    least = min(steps, key=lambda corner: steps[corner].min())
    return {
        "trim_lsb_tt": f"{np.mean(steps['tt']):.2f}",
        "trim_range_tt": f"{curves['tt'][0] - curves['tt'][16]:.1f} to +{curves['tt'][31] - curves['tt'][16]:.1f}",
        "trim_least_step": f"{steps[least].min():.2f}",
        "trim_least_corner": least,
        "trim_netlist": netlist_words(Path(folder) / "spec" / "tdac" / "tt"),
    }


def model_table(path):
    text = read_text(path, "model run")
    rows = list(csv.reader(text.splitlines()))
    if not rows or [c.strip() for c in rows[0]] != MODEL_COLUMNS:
        raise DatasheetError(f"{path}: expected the header {','.join(MODEL_COLUMNS)}")
    model, transistor = [], []
    try:
        for row in rows[1:]:
            if not row:
                continue
            if len(row) != len(MODEL_COLUMNS):
                raise ValueError(f"{len(row)} fields in {','.join(row)}")
            charge = float(row[0])
            model.append((charge, float(row[1]), float(row[2])))
            if row[3].strip() or row[4].strip():
                transistor.append((charge, float(row[3]), float(row[4])))
    except ValueError as error:
        raise DatasheetError(f"{path} can't be parsed: {error}") from None
    if len(model) < 5 or len(transistor) < 2:
        raise DatasheetError(f"{path}: {len(model)} model rows and {len(transistor)} transistor points "
                             f"are too few for the curve")
    return np.array(sorted(model)), np.array(sorted(transistor))


def model_curve(folder, images):
    say(f"reading the model run in {folder}")
    runs = bench_runs(folder, "model")
    run = pick_run(runs, f"model in {folder}")
    model, transistor = model_table(run / "tot_walk.csv")

    figure, (top, bottom) = new_figure(2)
    top.plot(model[:, 0], model[:, 1], label="model")
    top.plot(transistor[:, 0], transistor[:, 1], "o", label="transistors")
    top.set_ylabel("time over threshold (ns)")
    top.legend(fontsize="small")
    bottom.plot(model[:, 0], model[:, 2], label="model")
    bottom.plot(transistor[:, 0], transistor[:, 2], "o", label="transistors")
    bottom.set_ylabel("walk (ns)")
    bottom.set_xlabel("charge (fC)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, images / "tot_walk.png")
    return {
        "model_netlist": netlist_words(run),
        "model_points": words_list([f"{q:g}" for q in transistor[:, 0]]),
        "walk_charge_fc": f"{transistor[0, 0]:g}",
        "model_walk_ns": f"{np.interp(transistor[0, 0], model[:, 0], model[:, 2]):.1f}",
        "transistor_walk_ns": f"{transistor[0, 2]:.1f}",
    }


# ---------------------------------------------------------------- results table

def read_config(path, root):
    """A signoff configuration with its includes: rows, corners and drawn cells."""
    rows, drawn, corners, locked = [], [], [], set()
    pending = [(Path(path), False)]
    while pending:
        file, is_include = pending.pop(0)
        try:
            data = tomllib.loads(read_text(file, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file} can't be parsed: {error}") from None
        for spec in data.get("spec", []):
            rows.append(spec)
            if is_include:
                locked.add(spec["name"])
        library = data.get("library", {})
        if library.get("layout"):
            drawn += [name for name in library.get("cells", [])
                      if all(cell.get("layout", "x") for cell in data.get("cell", []) if cell["name"] == name)]
        drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
        corners += data.get("corner", [])
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            pending.append((Path(root) / include, True))
    name = tomllib.loads(read_text(Path(path), "configuration")).get("name", Path(path).stem)
    return {"name": name, "rows": rows, "drawn": list(dict.fromkeys(drawn)), "corners": corners, "locked": locked}


def read_values(folder):
    path = Path(folder) / "values.csv"
    text = read_text(path, "results table (signoff run signoff/lintrel.toml leaves it)")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(c not in reader.fieldnames for c in VALUE_COLUMNS):
        raise DatasheetError(f"{path}: expected the columns {','.join(VALUE_COLUMNS)}, "
                             f"found {','.join(reader.fieldnames or [])}")
    values = {}
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
        if not entry["row"] or entry["where"] is None or entry["netlist"] is None:
            raise DatasheetError(f"{path}, line {number}: a field is missing")
        values.setdefault(entry["row"], []).append((entry["where"], value))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_table(folder):
    path = Path(folder) / "table.md"
    text = read_text(path, "results table (signoff run signoff/lintrel.toml leaves it)")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: expected the columns {', '.join(TABLE_COLUMNS)}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells: {line}")
        table.append(dict(zip(TABLE_COLUMNS, cells)))
    return table


def typical(entries):
    """The value at the typical corner; a range where the row runs several conditions there."""
    if not entries:
        return ""

    def one_sample(where):
        return re.search(r"\bsample \d+", where) is not None

    def at_corner(where):
        return where.replace(",", " ").split()[:1] == [CORNER]

    nominal = [v for where, v in entries if at_corner(where) and not one_sample(where)]
    if nominal:
        low, high = min(nominal), max(nominal)
        return f"{low:.4g}" if np.isclose(low, high) else f"{low:.4g} to {high:.4g}"
    samples = [v for where, v in entries if one_sample(where)]
    if samples:
        return f"{np.mean(samples):.4g} (mean)"
    return "not run at tt"


def row_source(row, folder):
    """Model, extraction, schematic, or mixed, from the cells that the row's runs simulated."""
    bench = row["figure"].split(".")[0]
    runs_dir = Path(folder) / bench
    runs = sorted(p for p in runs_dir.iterdir() if p.is_dir()) if runs_dir.is_dir() else []
    if not runs:
        raise DatasheetError(f"{runs_dir}: no run of bench {bench} beside the results table")
    extracted, schematic = set(), set()
    for run in runs:
        cells_extracted, cells_schematic = run_netlist(run)
        extracted.update(cells_extracted)
        schematic.update(cells_schematic)
    netlist = "mixed" if extracted and schematic else "extraction" if extracted else "schematic"
    return f"model against {netlist}" if bench == "model" else netlist


def read_report(folder, name):
    """The report of the whole signoff run that left the table: its verdict and rows."""
    path = Path(folder).parent / "report.json"
    text = read_text(path, f"report of the whole run (signoff run signoff/{name}.toml leaves it)")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} can't be parsed: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name') if isinstance(report, dict) else None!r}, "
                             f"not of signoff/{name}.toml")
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"{path}: the run ended SIGNOFF {report.get('verdict')}; the datasheet takes "
                             f"only a whole run that ended SIGNOFF PASS or SIGNOFF OPEN")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: the run left out {', '.join(map(str, report['not_run']))}; "
                             f"run signoff run signoff/{name}.toml whole")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check")
    return {
        "rows": {item.get("name") for item in spec["items"]},
        "figures": report.get("figures", {}),
    }


def same_figure(printed, value):
    try:
        return np.isclose(float(printed), float(value), rtol=2e-4, atol=0.0)
    except (TypeError, ValueError):
        return False


def met(status):
    stretch = " (stretch)" if "(stretch)" in status else ""
    if status.startswith("met"):
        return "yes" + stretch
    if status.startswith("missed"):
        return "no" + stretch
    return status.replace(" on the schematic", "")


def results(folder, config):
    say(f"reading the results table in {folder} and the run's report beside it")
    report = read_report(folder, config["name"])
    values = read_values(folder)
    table = read_table(folder)
    by_about = {row.get("about", row["name"]): row for row in config["rows"]}
    listed = {entry["Row"] for entry in table}
    for row in config["rows"]:
        about = row.get("about", row["name"])
        if about not in listed:
            raise DatasheetError(f"{Path(folder) / 'table.md'} has no row {row['name']} ({about}); "
                                 f"it is not the table of a whole run")
        # a stretch row gates nothing, so the report lists it only among its notes
        if not row.get("stretch") and row["name"] not in report["rows"]:
            raise DatasheetError(f"{Path(folder).parent / 'report.json'} judged no row {row['name']}")
    lines = {True: [], False: []}
    head = ("| Row | Limit | Worst | Unit | Where | Typical | Met | Source |\n"
            "|---|---|---|---|---|---|---|---|")
    for entry in table:
        row = by_about.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"{Path(folder) / 'table.md'}: row {entry['Row']!r} is not in the configuration")
        measured = values.get(row["name"], [])
        if not measured and entry["Worst"]:
            raise DatasheetError(f"{Path(folder) / 'values.csv'} has no value for row {row['name']}")
        figure = report["figures"].get(f"spec.{row['name']}")
        if entry["Worst"] and figure is not None:
            value = figure.get("value") if isinstance(figure, dict) else figure
            if not same_figure(entry["Worst"], value):
                raise DatasheetError(f"{Path(folder) / 'table.md'}: row {row['name']} gives {entry['Worst']}, "
                                     f"the run's report {value}; the table is not that run's")
        source = row_source(row, folder) if measured else ""
        cells = [entry["Row"], entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"],
                 typical(measured), met(entry["Status"]), source]
        lines[row["name"] in config["locked"]].append("| " + " | ".join(cells) + " |")
    if not lines[True]:
        raise DatasheetError(f"{Path(folder) / 'table.md'} holds none of the specification's rows")
    return {
        "results_spec": head + "\n" + "\n".join(lines[True]),
        "results_project": head + "\n" + "\n".join(lines[False]),
    }


# ---------------------------------------------------------------- the design

PINS = [
    ("IN", "in/out", "sensor node", "150 fF sensor with a charge `q` and a leakage `leak` (0 to 20 nA)"),
    ("HIT", "out", "rail to rail", "high while OUT2 is below the discriminator's trip, which VTH sets; 10 fF load"),
    ("VREF", "in", "voltage", "{vref} V through 10 kOhm; 0.9 to 1.3 V allowed"),
    ("VTH", "in", "voltage", "VREF - {vthr_mv} mV, a static trip of 2000 electrons at tt; the discriminator's offset moves it with process and temperature"),
    ("VKRUM", "in", "voltage", "{vkrum} V through 10 kOhm; gates only"),
    ("IBCSA", "in", "current", "{ibcsa_ua} uA into the pin"),
    ("IFF", "in", "current", "{iff_ua} uA into the pin, divided 10:1 to the Krummenacher tail"),
    ("IBSF", "in", "current", "{ibsf_ua} uA into the pin"),
    ("IBGAIN", "in", "current", "{ibgain_ua} uA into the pin"),
    ("IREP", "in", "current", "{irep_ua} uA into the pin, divided 70:1 in the replica"),
    ("IBDISC", "in", "current", "{ibdisc_ua} uA into the pin"),
    ("ITRIM", "in", "current", "{itrim_ua} uA into the pin, divided on chip for the trim DAC's unit step"),
    ("CAL", "in", "voltage", "rests at {vcal} through 1 kOhm; a fall of dV injects Cinj dV of electrons"),
    ("CALREST", "in", "voltage", "{vcal}, CAL's resting level, through 10 kOhm"),
    ("INJEN", "in", "logic level", "high connects Cinj to CAL, low holds it on CALREST; change it with CAL at rest"),
    ("MASK", "in", "logic level", "high holds HIT low while the channel stays biased"),
    ("TRIM4", "in", "logic level", "trim code, bit 4 (offset binary; code 16 is the untrimmed channel)"),
    ("TRIM3", "in", "logic level", "trim code, bit 3"),
    ("TRIM2", "in", "logic level", "trim code, bit 2"),
    ("TRIM1", "in", "logic level", "trim code, bit 1"),
    ("TRIM0", "in", "logic level", "trim code, bit 0"),
    ("EN", "in", "logic level", "high (VDD) turns the channel on; low turns every branch off and holds HIT low"),
    ("VDD", "supply", "power", "1.62 to 1.98 V, 1.80 V typical"),
    ("VSS", "supply", "ground", "0 V"),
]


def bench_parameters(path):
    params = {}
    for line in read_text(path, "bench environment").splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                try:
                    params[key.lower()] = spice_number(value)
                except ValueError:
                    pass
    needed = ["vref", "vthr", "vkrum", "ibcsa", "iff", "ibsf", "ibgain", "irep", "ibdisc", "itrim"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise DatasheetError(f"{path} sets no {', '.join(missing)}")
    return params


def subckt_ports(root, cell, what):
    """A subcircuit's ports from its netlist, continuation lines included."""
    text = read_text(root / f"netlists/{cell}.sp", what)
    match = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise DatasheetError(f"netlists/{cell}.sp has no .subckt {cell} line")
    return match.group(1).replace("\n+", " ").split()


def calrest_level(path):
    """CAL's resting level as sensor.inc sets it: VDD less a drop."""
    text = read_text(path, "bench environment")
    match = re.search(r"(?mi)^\.param\b.*\bvcal\s*=\s*\{\s*vdd\s*-\s*(" + NUMBER + r")\s*\}", text)
    if not match:
        raise DatasheetError(f"{path} sets no vcal as {{vdd-DROP}}")
    return f"VDD - {float(match.group(1)):.2f} V"


def pins(root):
    ports = subckt_ports(root, "lintrel_channel", "channel netlist")
    if sorted(ports) != sorted(p[0] for p in PINS):
        raise DatasheetError(f"the pin table lists {', '.join(p[0] for p in PINS)}, "
                             f"lintrel_channel has {', '.join(ports)}")
    p = bench_parameters(root / "benches/sensor.inc")
    words = {"vref": f"{p['vref']:.2f}", "vthr_mv": f"{p['vthr'] * 1e3:.1f}", "vkrum": f"{p['vkrum']:.2f}",
             "vcal": calrest_level(root / "benches/sensor.inc")}
    for name in ["ibcsa", "iff", "ibsf", "ibgain", "irep", "ibdisc", "itrim"]:
        words[f"{name}_ua"] = f"{p[name] * 1e6:.2f}"
    order = {name: k for k, name in enumerate(ports)}
    lines = ["| Pin | Direction | Kind | Bench setting |", "|---|---|---|---|"]
    for name, direction, kind, setting in sorted(PINS, key=lambda pin: order[pin[0]]):
        lines.append(f"| {name} | {direction} | {kind} | {setting.format(**words)} |")
    return "\n".join(lines)


def block_ports(root):
    words = {}
    for cell in BLOCKS[1:]:
        words[f"ports_{cell}"] = " ".join(subckt_ports(root, cell, f"block {cell}"))
    return words


def diagram(root):
    blocks = re.findall(r"(?s)```\n(.*?)```", read_text(root / "README.md", "README"))
    diagrams = [block for block in blocks if "[csa]" in block and "HIT" in block]
    if not diagrams:
        raise DatasheetError("README.md has no block diagram (a fenced block with [csa] and HIT)")
    return diagrams[0].rstrip("\n")


def corners(config):
    if not config["corners"]:
        raise DatasheetError("the configuration has no corner")
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in config["corners"]:
        cells = [corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                 corner.get("res", "typical")]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def layouts(config, images, out):
    drawn = [cell for cell in BLOCKS if cell in config["drawn"]]
    if not drawn:
        raise DatasheetError("the configuration has no drawn cell")
    lines = []
    for cell in drawn:
        path = Path(images) / f"{cell}.png"
        if not path.is_file() or not path.read_bytes().startswith(b"\x89PNG"):
            raise DatasheetError(f"{path} is missing or not a PNG (run: make layout-png)")
        lines.append(f"![{cell}]({os.path.relpath(path, Path(out).parent)})\n\n*`{cell}`*")
    undrawn = [f"`{cell}`" for cell in BLOCKS if cell not in config["drawn"]]
    if undrawn:
        lines.append("Not drawn yet: " + ", ".join(undrawn) + ". They are simulated from their schematics.")
    return "\n\n".join(lines)


def fill(template, words):
    names = set(re.findall(r"\{\{(\w+)\}\}", template))
    unknown = sorted(names - set(words))
    if unknown:
        raise DatasheetError(f"the template asks for {', '.join(unknown)}, which the generator does not make")
    return re.sub(r"\{\{(\w+)\}\}", lambda m: words[m.group(1)], template)


def build(args):
    root = Path(args.root)
    images = Path(args.images)
    out = Path(args.out)
    config = read_config(root / args.config, root)
    template = read_text(args.template, "template")

    # check the inputs that need no plot before any PNG is written
    words = {
        "diagram": diagram(root),
        "pins": pins(root),
        "corners": corners(config),
        "layouts": layouts(config, images, out),
        "pulse_command": PULSE_COMMAND,
        "recovery_command": RECOVERY_COMMAND,
        "noise_command": NOISE_COMMAND,
        "model_command": MODEL_COMMAND,
        "table_command": TABLE_COMMAND,
        "trim_command": TRIM_COMMAND,
    }
    words.update(block_ports(root))
    words.update(results(args.table, config))
    extracted = [c for c in BLOCKS if c in config["drawn"]]
    words["extracted_cells"] = ", ".join(f"`{c}`" for c in extracted)
    words["schematic_cells"] = ", ".join(f"`{c}`" for c in BLOCKS if c not in config["drawn"]) or "none"

    # plot the curves
    images.mkdir(parents=True, exist_ok=True)
    words.update(pulse_curves(Path(args.pulse), images))
    words.update(recovery_curve(Path(args.recovery), images))
    words.update(noise_curve(Path(args.noise), images))
    words.update(model_curve(Path(args.model), images))
    words.update(trim_curve(Path(args.tdac), images))
    for name in ["pulse_out2", "gain", "recovery", "noise", "tot_walk", "trim"]:
        words[f"img_{name}"] = os.path.relpath(images / f"{name}.png", out.parent)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(fill(template, words))
    say(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    runs = ROOT / "build/datasheet"
    for bench in ["pulse", "recovery", "noise", "model", "tdac"]:
        parser.add_argument(f"--{bench}", default=str(runs / bench), help=f"signoff sim folder of {bench}")
    parser.add_argument("--table", default=str(ROOT / "build/signoff/lintrel/spec"),
                        help="spec folder of a whole signoff run (values.csv, table.md; report.json beside it)")
    parser.add_argument("--config", default="signoff/lintrel.toml", help="configuration, relative to --root")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--template", default=str(ROOT / "doc/datasheet.in.md"))
    parser.add_argument("--images", default=str(ROOT / "doc/img"), help="plots and layout pictures")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
