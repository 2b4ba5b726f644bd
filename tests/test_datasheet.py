"""The datasheet generator against small records."""
import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

import datasheet

ROOT = Path(__file__).resolve().parent.parent
# The records in tests/cases/datasheet are written for this test, in the layout that
# signoff sim leaves; the waveforms and the spectrum are made below from known shapes.
CASES = ROOT / "tests/cases/datasheet"
GAIN_MV_FC = 110.0
SWING_MV = 1100.0
NOISE_DENSITY = 1e-13


def pulse_run(folder, charge_fc):
    folder.mkdir(parents=True)
    peak = min(GAIN_MV_FC * charge_fc, SWING_MV)
    (folder / "run.log").write_text(
        f"vmin                =  5.0e-01 at=  1.05e-06\n"
        f"peak_mv = {peak:.6e}\ngain_mv_fc = {peak / charge_fc:.6e}\nrise_ns = 4.0e+01\n")
    t = np.linspace(0, 1.6e-6, 161)
    out2 = 1.1 - peak * 1e-3 * np.clip((t - 1e-6) / 40e-9, 0, 1) * np.exp(-np.clip(t - 1.04e-6, 0, None) / 200e-9)
    hit = np.where(out2 < 1.05, 1.8, 0.0)
    columns = [t, 0.5 + 0 * t, t, 0.9 + 0 * t, t, out2, t, hit]
    np.savetxt(folder / "pulse_wave.txt", np.column_stack(columns))
    shutil.copy(CASES / "cells.spice", folder)


def make_case(tmp_path):
    runs = tmp_path / "runs"
    for q in [1, 2, 4, 8, 16, 30]:
        pulse_run(runs / f"pulse/spec/pulse/tt_leak_0_q_{q}f", q)
    # a second leakage and another corner, which the generator must pass over
    pulse_run(runs / "pulse/spec/pulse/tt_leak_20n_q_4f", 2)
    pulse_run(runs / "pulse/spec/pulse/ss_hot_leak_0_q_4f", 2)

    recovery = runs / "recovery/spec/recovery/tt_leak_20n_q_30f"
    recovery.mkdir(parents=True)
    shutil.copy(CASES / "recovery.log", recovery / "run.log")
    shutil.copy(CASES / "cells.spice", recovery)
    t = np.linspace(0, 12.2e-6, 500)
    out2 = 1.1 - 1.1 * ((t > 2e-6) & (t < 2.6e-6))
    hit = 1.8 * ((t > 2.05e-6) & (t < 2.69e-6))
    np.savetxt(recovery / "recovery_wave.txt", np.column_stack([t, out2, t, hit]))

    noise = runs / "noise/spec/noise/tt_leak_0"
    noise.mkdir(parents=True)
    shutil.copy(CASES / "noise.log", noise / "run.log")
    shutil.copy(CASES / "cells.spice", noise)
    f = np.logspace(3, 6, 61)
    np.savetxt(noise / "noise_spectrum.txt", np.column_stack([f, NOISE_DENSITY + 0 * f]))

    model = runs / "model/spec/model/tt"
    model.mkdir(parents=True)
    shutil.copy(CASES / "tot_walk.csv", model)
    shutil.copy(CASES / "cells.spice", model)

    for number, corner in enumerate(["tt", "ss_cold", "ss_hot", "ff_cold"]):
        trim = runs / f"tdac/spec/tdac/{corner}"
        trim.mkdir(parents=True)
        lsb = 0.9 + 0.05 * number
        (trim / "run.log").write_text("".join(f"tdac: code {code} trip {lsb * (code - 16) - 1.0:.4f} mV\n"
                                              for code in range(32)))
        shutil.copy(CASES / "cells.spice", trim)

    table = tmp_path / "run/spec"
    table.mkdir(parents=True)
    for name in ["values.csv", "table.md"]:
        shutil.copy(CASES / name, table)
    for run in ["pulse/tt_leak_0_q_2e-15", "recovery/tt_leak_2e-08_q_3e-14", "model/tt"]:
        (table / run).mkdir(parents=True)
        shutil.copy(CASES / "cells.spice", table / run)
    write_report(tmp_path / "run/report.json")

    images = tmp_path / "img"
    images.mkdir()
    image.imsave(images / "lintrel_csa.png", np.zeros((4, 4)))
    return [
        "--pulse", str(runs / "pulse"), "--recovery", str(runs / "recovery"),
        "--noise", str(runs / "noise"), "--model", str(runs / "model"), "--tdac", str(runs / "tdac"),
        "--table", str(table), "--config", "tests/cases/datasheet/config.toml", "--root", str(ROOT),
        "--template", str(ROOT / "doc/datasheet.in.md"),
        "--images", str(images), "--out", str(tmp_path / "doc/datasheet.md"),
    ]


def write_report(path, verdict="PASS", not_run=(), rows=("gain_2fc", "model_peak", "recovery_tt")):
    """A whole run's report.json, in the shape that signoff writes, for the case's table."""
    worst = {"gain_2fc": 95.5, "recovery_tt": 0.068}
    report = {
        "version": "1.6c", "name": "config", "verdict": verdict, "release": False, "not_run": list(not_run),
        "figures": {f"spec.{name}": {"value": worst[name], "recorded": False, "scale": None}
                    for name in rows if name in worst},
        "checks": {"spec": {"status": "pass", "items": [{"name": name, "status": "pass", "text": ""}
                                                        for name in rows]}},
    }
    path.write_text(json.dumps(report))


def fails(args, capsys, *words):
    assert datasheet.main(args) != 0
    error = capsys.readouterr().err
    for word in words:
        assert word in error, error


def test_builds_the_datasheet(tmp_path, capsys):
    assert datasheet.main(make_case(tmp_path)) == 0
    text = (tmp_path / "doc/datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[0] == "# Lintrel datasheet"
    assert "make datasheet" in lines[2]
    assert "{{" not in text

    # results: typical at tt, worst from the table, source from the runs' cells
    assert "| Charge gain at 2 fC, every corner | at least 80, at most 160 | 95.5 | mV/fC | ss_hot leak=0 q=2e-15 " \
           "| 110.3 | yes | mixed |" in text
    assert "| Model peak at 4 fC against the transistors | at most 10 |  | % |  |  | not measured |  |" in text
    assert "| 0.068 | yes (stretch) | mixed |" in text
    assert "`lintrel_csa` extracted and `lintrel_sf` schematic" in text

    # curves: figures from the runs, known charges and noise
    assert "The gain is 110.0 mV/fC at 2 fC" in text
    assert "(1100 mV at 30 fC)" in text
    assert "from 1 kHz to 1 MHz is 316 uV rms" in text
    assert "transistor channel at 1, 4, 10 and 30 fC" in text
    assert "At 1 fC the model gives 28.0 ns of walk and the\ntransistors 30.0 ns." in text
    assert "moves 0 mV peak to peak" in text
    assert "shifts the static trip by 0.90 mV a code at tt, over\n-14.4 to +13.5 mV" in text
    assert "The least step over the four corners is\n0.90 mV, at tt." in text
    for name in ["pulse_out2", "gain", "recovery", "noise", "tot_walk", "trim"]:
        png = tmp_path / "img" / f"{name}.png"
        assert f"](../img/{name}.png)" in text
        assert png.stat().st_size < 100_000
        assert image.imread(png).shape[:2] == (400, 600)

    # pins and layout
    for pin in ["IBCSA", "IREP", "EN", "VSS"]:
        assert f"| {pin} |" in text
    assert "| VREF | in | voltage | 1.10 V" in text
    assert "![lintrel_csa](../img/lintrel_csa.png)" in text
    assert "Not drawn yet: `lintrel_channel`, `lintrel_sf`, `lintrel_gain`, `lintrel_replica`, `lintrel_disc`" in text


def test_fails_on_a_partial_table(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "run/spec/table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "Baseline back" not in line))
    fails(args, capsys, "table.md", "recovery_tt")


def test_fails_on_a_schematic_only_table(tmp_path, capsys):
    # signoff sim leaves table.md and values.csv but no report of a whole run
    args = make_case(tmp_path)
    (tmp_path / "run/report.json").unlink()
    fails(args, capsys, "report.json", "missing")


def test_fails_on_a_run_that_left_checks_out(tmp_path, capsys):
    args = make_case(tmp_path)
    write_report(tmp_path / "run/report.json", verdict="PARTIAL", not_run=["drc", "lvs"])
    fails(args, capsys, "report.json", "PARTIAL")


def test_fails_on_a_row_that_the_run_did_not_judge(tmp_path, capsys):
    args = make_case(tmp_path)
    write_report(tmp_path / "run/report.json", rows=("model_peak", "recovery_tt"))
    fails(args, capsys, "report.json", "gain_2fc")


def test_fails_on_a_table_from_another_run(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "run/spec/table.md"
    path.write_text(path.read_text().replace("| 95.5 | mV/fC", "| 112.4 | mV/fC"))
    fails(args, capsys, "gain_2fc", "112.4", "95.5")


def test_model_rows_take_their_source_from_the_run():
    row = {"name": "model_peak", "figure": "model.peak_err_pct"}
    folder = ROOT / "tests/cases/datasheet/sources"
    assert datasheet.row_source(row, folder / "mixed") == "model against mixed"
    assert datasheet.row_source(row, folder / "schematic") == "model against schematic"


def test_fails_on_a_trim_run_with_a_code_missing(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "runs/tdac/spec/tdac/ss_hot/run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "code 7 " not in line))
    fails(args, capsys, "ss_hot", "codes 0 to 31")


def test_fails_on_a_missing_run_folder(tmp_path, capsys):
    args = make_case(tmp_path)
    shutil.rmtree(tmp_path / "runs/recovery")
    fails(args, capsys, "runs/recovery", "missing")


def test_fails_on_a_run_without_its_waveform(tmp_path, capsys):
    args = make_case(tmp_path)
    (tmp_path / "runs/pulse/spec/pulse/tt_leak_0_q_4f/pulse_wave.txt").unlink()
    fails(args, capsys, "pulse_wave.txt", "missing")


def test_fails_on_a_missing_charge(tmp_path, capsys):
    args = make_case(tmp_path)
    shutil.rmtree(tmp_path / "runs/pulse/spec/pulse/tt_leak_0_q_16f")
    fails(args, capsys, "q=1.6e-14")


def test_fails_on_a_garbled_values_file(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "run/spec/values.csv"
    path.write_text(path.read_text().replace("110.3", "11O.3"))
    fails(args, capsys, "values.csv", "11O.3")


def test_fails_on_a_values_file_without_its_columns(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "run/spec/values.csv"
    path.write_text("row;where;value\ngain_2fc;tt;110\n")
    fails(args, capsys, "values.csv", "columns")


def test_fails_without_the_model_table(tmp_path, capsys):
    args = make_case(tmp_path)
    (tmp_path / "runs/model/spec/model/tt/tot_walk.csv").unlink()
    fails(args, capsys, "tot_walk.csv", "missing")
    assert not (tmp_path / "doc/datasheet.md").exists()


def test_fails_on_a_model_table_with_other_columns(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "runs/model/spec/model/tt/tot_walk.csv"
    path.write_text(path.read_text().replace("model_walk_ns", "walk_ns"))
    fails(args, capsys, "tot_walk.csv", "header")


def test_fails_on_a_spectrum_in_volts_per_root_hertz(tmp_path, capsys):
    args = make_case(tmp_path)
    path = tmp_path / "runs/noise/spec/noise/tt_leak_0/noise_spectrum.txt"
    f = np.logspace(3, 6, 61)
    np.savetxt(path, np.column_stack([f, np.sqrt(NOISE_DENSITY) + 0 * f]))
    fails(args, capsys, "noise_spectrum.txt", "vnoise_uv")


def test_fails_without_a_layout_picture(tmp_path, capsys):
    args = make_case(tmp_path)
    (tmp_path / "img/lintrel_csa.png").unlink()
    fails(args, capsys, "lintrel_csa.png", "make layout-png")


def test_run_conditions_from_folder_names():
    assert datasheet.run_conditions("tt_leak_0.0_q_30f", "tt") == {"leak": 0.0, "q": pytest.approx(3e-14)}
    assert datasheet.run_conditions("tt_leak_2e-08_q_3e-14", "tt") == {"leak": 2e-08, "q": 3e-14}
    assert datasheet.run_conditions("tt", "tt") == {}
    assert datasheet.run_conditions("ss_hot_leak_0", "tt") is None
    assert datasheet.run_conditions("tt_leak", "tt") is None


def test_typical_is_the_range_at_tt_in_either_order():
    rows = [("tt leak=0 q=1e-15", 30.0), ("ss_hot leak=0 q=1e-15", 58.0), ("tt leak=0 q=8e-15", 44.0)]
    assert datasheet.typical(rows) == "30 to 44"
    assert datasheet.typical(rows[::-1]) == "30 to 44"
    assert datasheet.typical([("tt, sigma of 100 samples", 196.0)]) == "196"
    assert datasheet.typical([("tt sample 1", 1.0), ("tt sample 2", 3.0)]) == "2 (mean)"
