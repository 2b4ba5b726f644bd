"""The model's fits and the model bench's measurements, on records with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import plot  # noqa: E402

T0 = 1e-6


def record(stop, response, step=0.5e-9):
    """A record from 0 to `stop` with `response(tau)` after T0 and its baseline before."""
    t = np.arange(0.0, stop, step)
    tau = np.maximum(t - T0, 0.0)
    return t, np.where(t >= T0, response(tau), 0.0)


# preamplifier

def test_charge_step_returns_its_parameters():
    truth = dict(cf1=23e-15, tr1=3e-9, zeta1=0.6, tf=120e-9, tkrum=20e-9)
    t, v = record(T0 + 1.2e-6, lambda tau: fit.preamp_response(
        tau, 1e-15 / truth["cf1"], 1e-9, truth["tr1"], truth["zeta1"], truth["tf"], truth["tkrum"]))
    got = fit.fit_charge_step(t, 0.44 + v, T0, 1e-15)
    for name, value in truth.items():
        assert got[name] == pytest.approx(value, rel=0.03), name
    assert got["out1_rest"] == pytest.approx(0.44, abs=1e-6)


def test_charge_step_of_the_wrong_sign_fails():
    t, v = record(T0 + 1.2e-6, lambda tau: fit.preamp_response(tau, 0.04, 1e-9, 3e-9, 0.6, 120e-9, 20e-9))
    with pytest.raises(fit.FitError):
        fit.fit_charge_step(t, 0.44 - v, T0, 1e-15)


@pytest.mark.parametrize("srate", [60e6, 120e6])
def test_preamp_slew_returns_its_rate(srate):
    small = dict(cf1=23e-15, tr1=3e-9, zeta1=0.6, tf=120e-9, tkrum=20e-9, out1_rest=0.44, out1_max=1.6,
                 out1_knee=0.1)
    t, v = record(T0 + 0.3e-6, lambda tau: fit.preamp_response(
        tau, 30e-15 / small["cf1"], 1e-9, small["tr1"], small["zeta1"], small["tf"], small["tkrum"], srate))
    got = fit.fit_preamp_slew(t, fit.clipped(0.44 + v, 0.44, 1.6, 0.1), T0, 30e-15, small)
    assert got["srate1"] == pytest.approx(srate, rel=0.03)


@pytest.mark.parametrize("slope", [1.0e6, 2.0e6])
def test_discharge_returns_its_slope_and_top(slope):
    rest, top, knee, x0, start = 0.44, 1.62, 0.1, 1.4, 20e-9
    tau = np.arange(0.0, 1.5e-6, 0.5e-9)
    inside = fit.krummenacher_discharge(tau, x0, slope, 120e-9, 20e-9, 6.0)
    t = np.arange(0.0, T0 + start + tau[-1], 0.5e-9)
    internal = np.interp(t - T0 - start, tau, inside, left=x0)
    rising = np.clip((t - T0) / start, 0.0, 1.0)
    v = fit.clipped(rest + rising * internal, rest, top, knee)
    got = fit.fit_discharge(t, v, T0, rest, 120e-9, 20e-9)
    assert got["slope"] == pytest.approx(slope, rel=0.02)
    assert got["out1_max"] == pytest.approx(top, abs=0.01)
    assert got["out1_knee"] == pytest.approx(knee, rel=0.2)


def test_discharge_without_a_large_step_fails():
    t, v = record(T0 + 1.2e-6, lambda tau: fit.preamp_response(tau, 0.04, 1e-9, 3e-9, 0.6, 120e-9, 20e-9))
    with pytest.raises(fit.FitError):
        fit.fit_discharge(t, 0.44 + v, T0, 0.44, 120e-9, 20e-9)


PREAMP = dict(cf1=23e-15, tr1=3e-9, zeta1=0.6, tf=120e-9, tkrum=20e-9, out1_rest=0.44, out1_max=1.5,
              out1_knee=0.2, srate1=100e6, iff=46e-9, sharp=8.0)


def large_record(plateau_lag, top=1.62, knee=0.13, srate=120e6):
    plateau = (PREAMP["iff"] / PREAMP["cf1"], PREAMP["sharp"], plateau_lag)
    t, v = record(T0 + 1.2e-6, lambda tau: fit.preamp_response(
        tau, 30e-15 / PREAMP["cf1"], 1e-9, PREAMP["tr1"], PREAMP["zeta1"], PREAMP["tf"], PREAMP["tkrum"],
        srate, plateau))
    return t, fit.clipped(0.44 + v, 0.44, top, knee)


@pytest.mark.parametrize("plateau_lag", [20e-9, 45e-9])
def test_preamp_large_returns_its_top_and_plateau_lag(plateau_lag):
    t, v = large_record(plateau_lag)
    got = fit.fit_preamp_large(t, v, T0, 30e-15, PREAMP)
    assert got["tplat"] == pytest.approx(plateau_lag, rel=0.1)
    assert got["out1_max"] == pytest.approx(1.62, abs=0.02)
    assert got["srate1"] == pytest.approx(120e6, rel=0.1)


def test_preamp_plateau_lag_holds_out1_up_longer():
    _, early = large_record(20e-9)
    t, late = large_record(45e-9)
    middle = (t > T0 + 0.2e-6) & (t < T0 + 0.4e-6)
    assert np.all(late[middle] > early[middle])


def test_preamp_large_without_a_large_step_fails():
    t, v = record(T0 + 1.2e-6, lambda tau: fit.preamp_response(tau, 0.04, 1e-9, 3e-9, 0.6, 120e-9, 20e-9))
    with pytest.raises(fit.FitError):
        fit.fit_preamp_large(t, 0.44 + v, T0, 30e-15, PREAMP)


# follower

def follower_sweep(gain=0.95, rest_in=0.44, rest_out=0.84, top=1.8, knee=0.07):
    out1 = np.arange(0.1, 1.8, 0.005)
    line = rest_out + gain * (out1 - rest_in)
    return out1, fit.clipped(line, rest_out, top, knee)


def test_follower_returns_gain_level_and_top():
    out1, outsf = follower_sweep()
    got = fit.fit_follower(out1, outsf, 0.44)
    assert got["asf"] == pytest.approx(0.95, rel=0.01)
    assert got["outsf_rest"] == pytest.approx(0.84, abs=1e-3)
    assert got["outsf_max"] == pytest.approx(1.8, abs=0.01)
    assert got["outsf_knee"] == pytest.approx(0.07, rel=0.1)


def test_follower_that_inverts_fails():
    out1, outsf = follower_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_follower(out1, 2.0 - outsf, 0.44)


def test_follower_steps_return_slew_lag_and_share():
    dc = {"asf": 0.95, "outsf_max": 1.8, "outsf_knee": 0.07, "outsf_rest": 0.84}
    truth = (30e6, 2e-9, 0.2, 0.93, 30e-9)
    records = {}
    for size in (0.02, 1.0):
        corners = ((T0, 0.0), (T0 + 2e-9, size))
        shifted = [(time - T0, value) for time, value in corners]
        t, v = record(T0 + 0.4e-6, lambda tau: fit.follower_response(
            tau, shifted, dc["asf"], dc["outsf_max"], dc["outsf_knee"], dc["outsf_rest"], *truth))
        records[corners] = (t, dc["outsf_rest"] + v)
    got = fit.fit_follower_steps(records, dc)
    assert got["srate_sf"] == pytest.approx(truth[0], rel=0.03)
    assert got["tsf"] == pytest.approx(truth[1], rel=0.1)
    assert got["ksf"] == pytest.approx(truth[2], abs=0.02)
    assert got["fsf"] == pytest.approx(truth[3], abs=0.01)
    assert got["tsf_slow"] == pytest.approx(truth[4], rel=0.1)


# gain stage

STAGE = dict(g2=2.7, tr2=11e-9, zeta2=0.5, t2=120e-9, slew2=0.33e6, srate2=17e6, early2=1.5, kx2=0.08)


def gain_records(stage, steps=(2e-3, 100e-3, 200e-3, 300e-3)):
    records = {}
    for step in steps:
        t, y = record(T0 + 1.5e-6, lambda tau: fit.gain_response(
            tau, [(0, 0), (2e-9, step)], stage["g2"], stage["tr2"], stage["zeta2"], stage["t2"],
            stage["slew2"], stage["srate2"], stage["early2"], through=stage["kx2"]))
        records[step] = (t, 1.1 - y)
    return records


def test_gain_steps_return_their_parameters():
    got = fit.fit_gain_steps(gain_records(STAGE), T0, 2e-9)
    for name, value in STAGE.items():
        assert got[name] == pytest.approx(value, rel=0.05), name
    assert got["out2_base"] == pytest.approx(1.1, abs=1e-6)


def test_gain_steps_of_the_wrong_sign_fail():
    records = {step: (t, 2.2 - v) for step, (t, v) in gain_records(STAGE, (2e-3, 100e-3)).items()}
    with pytest.raises(fit.FitError):
        fit.fit_gain_steps(records, T0, 2e-9)


def test_gain_clip_returns_floor_and_drain_scale():
    span, xscale = 1.1, 0.08
    corners = [(T0, 0.0), (T0 + 20e-9, 0.9), (T0 + 120e-9, 0.9), (T0 + 570e-9, 0.0)]
    shifted = [(time - T0, value) for time, value in corners]
    t, free = record(T0 + 0.9e-6, lambda tau: fit.gain_response(
        tau, shifted, STAGE["g2"], STAGE["tr2"], STAGE["zeta2"], STAGE["t2"], STAGE["slew2"], STAGE["srate2"],
        STAGE["early2"], top=span, xscale=xscale, through=STAGE["kx2"]))
    v = 1.1 - fit.clipped(free, 0.0, span, 60e-3)
    got = fit.fit_gain_clip(t, v, corners, STAGE)
    assert got["vx"] == pytest.approx(xscale, rel=0.1)
    assert got["out2_knee"] == pytest.approx(60e-3, rel=0.1)
    assert got["out2_min"] == pytest.approx(v.min(), abs=1e-9)


# discriminator

DISC = dict(vos=0.9e-3, kdisc=1.2e9, vlin=31e-3, tdisc=17e-9)


def disc_waves(disc, heights=(80e-3, 120e-3, 200e-3, 450e-3, 1.0)):
    grid = np.arange(0.0, 700e-9, 0.1e-9)
    waves = []
    for height in heights:
        overdrive = height * fit.pulse_shape(grid - 50e-9, 40e-9) - 35.9e-3
        waves.append((grid, overdrive, *fit.disc_edges(grid, overdrive, *disc.values())))
    return waves


def test_disc_returns_its_parameters():
    got = fit.fit_disc(disc_waves(DISC))
    assert got["kdisc"] == pytest.approx(DISC["kdisc"], rel=0.05)
    assert got["tdisc"] == pytest.approx(DISC["tdisc"], rel=0.05)
    assert got["vlin"] == pytest.approx(DISC["vlin"], rel=0.05)
    assert got["vos"] == pytest.approx(DISC["vos"], abs=0.3e-3)


def test_disc_fires_later_and_shorter_for_a_smaller_pulse():
    small, large = disc_waves(DISC, (80e-3, 450e-3))
    assert small[2] > large[2]
    assert small[3] - small[2] < large[3] - large[2]


def test_disc_pulse_without_hit_fails():
    waves = disc_waves(DISC)
    grid, overdrive, _, _ = waves[0]
    waves[0] = (grid, overdrive, None, None)
    with pytest.raises(fit.FitError):
        fit.fit_disc(waves)


def clipped_overdrive(grid):
    """VTH - OUT2 for OUT2 held near VSS for 300 ns and ramped back over 150 ns."""
    times, depths = zip(*fit.DISC_CLIP)
    return np.interp(grid - 50e-9, times, depths, left=0.0) - 35.9e-3


def test_disc_slew_delays_a_deep_pulse_and_leaves_a_small_one():
    grid = np.arange(0.0, 700e-9, 0.1e-9)
    fast = fit.disc_edges(grid, clipped_overdrive(grid), *DISC.values())
    slow = fit.disc_edges(grid, clipped_overdrive(grid), *DISC.values(), 4e6)
    assert slow[1] - fast[1] > 20e-9
    small = disc_waves(DISC, (80e-3,))[0]
    assert fit.disc_edges(grid, small[1], *DISC.values(), 4e6) == pytest.approx(small[2:], abs=2e-9)


def test_disc_returns_its_slew_from_a_clipped_pulse():
    grid = np.arange(0.0, 700e-9, 0.1e-9)
    waves = []
    for overdrive in [height * fit.pulse_shape(grid - 50e-9, 40e-9) - 35.9e-3
                      for height in (80e-3, 120e-3, 200e-3, 450e-3, 1.0)] + [clipped_overdrive(grid)]:
        waves.append((grid, overdrive, *fit.disc_edges(grid, overdrive, *DISC.values(), 4e6)))
    got = fit.fit_disc(waves)
    assert got["sdisc"] == pytest.approx(4e6, rel=0.1)
    assert got["kdisc"] == pytest.approx(DISC["kdisc"], rel=0.05)


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_record(tmp_path / "absent.txt", 2)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 2\n" * 20 + "not a number\n")
    with pytest.raises(fit.FitError):
        fit.read_record(path, 2)


def test_record_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((20, 2)))
    with pytest.raises(fit.FitError):
        fit.read_record(path, 2)


def test_record_with_nan_fails():
    t = np.arange(20.0)
    v = np.ones(20)
    v[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.checked(t, v)


# bench measurements

def pulse(peak, delay, width, vdd=1.8):
    t = np.arange(0.0, 3e-6, 0.5e-9)
    tau = t - T0
    out2 = 1.1 - peak * np.where(tau > 0, (tau / 40e-9) * np.exp(1 - tau / 40e-9), 0.0)
    hit = np.where((tau > delay) & (tau < delay + width), vdd, 0.0)
    return t, out2, hit


def test_pulse_figures_return_peak_delay_and_width():
    t, out2, hit = pulse(0.44, 50e-9, 210e-9)
    got = bench.pulse_figures(t, out2, hit, 1.8, T0)
    assert got["peak"] == pytest.approx(0.44, rel=1e-3)
    assert got["delay"] == pytest.approx(50e-9, abs=1e-9)
    assert got["tot"] == pytest.approx(210e-9, abs=1e-9)


def test_pulse_with_hit_high_before_the_charge_fails():
    t, out2, hit = pulse(0.44, 50e-9, 210e-9)
    hit[(t > T0 - 100e-9) & (t < T0 - 50e-9)] = 1.8
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(t, out2, hit, 1.8, T0)


def test_pulse_without_hit_fails():
    t, out2, hit = pulse(0.44, 50e-9, 210e-9)
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(t, out2, np.zeros_like(hit), 1.8, T0)


def table(values):
    return {q: {"peak": peak, "delay": delay, "tot": tot} for q, (peak, delay, tot) in zip(bench.CHARGES, values)}


def test_errors_pick_the_worst_charge_in_either_order():
    transistors = table([(0.1, 60e-9, 100e-9), (0.4, 50e-9, 200e-9), (1.0, 48e-9, 300e-9), (1.1, 47e-9, 450e-9)])
    for worst in (0, 3):
        values = [(0.1, 60e-9, 100e-9), (0.44, 50e-9, 200e-9), (1.0, 48e-9, 300e-9), (1.1, 47e-9, 450e-9)]
        values[worst] = (values[worst][0], values[worst][1] + 4e-9, values[worst][2] * 1.2)
        peak, tot, walk = bench.errors(transistors, table(values))
        assert peak == pytest.approx(10.0)
        assert tot == pytest.approx(20.0)
        assert walk == pytest.approx(4e-9)


def test_channel_netlist_is_found_in_any_case():
    assert bench.has_channel("* x\n.SUBCKT lintrel_channel IN HIT\n.ends\n")
    assert bench.has_channel(".subckt LINTREL_CHANNEL in hit\n")
    assert not bench.has_channel(".subckt lintrel_csa IN OUT1\n* lintrel_channel\n")
    assert not bench.has_channel(".subckt lintrel_channel_lb IN\n")


# plot

def test_table_is_read_with_its_transistor_points(tmp_path):
    path = tmp_path / "tot_walk.csv"
    path.write_text(",".join(plot.COLUMNS) + "\n1,115,19,120,16.5\n1.5,140,14,,\n30,480,0,484,0\n")
    rows = plot.read_table(path)
    assert [row["charge_fc"] for row in rows] == [1.0, 1.5, 30.0]
    assert rows[1]["transistor_tot_ns"] is None
    assert rows[2]["model_tot_ns"] == 480.0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tot_walk.csv"
    path.write_text(",".join(plot.COLUMNS) + "\n1,115,19,120,16.5\n2,abc,9,,\n")
    with pytest.raises(ValueError):
        plot.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        plot.read_table(tmp_path / "absent.csv")


def test_every_model_parameter_is_in_the_model():
    source = (Path(__file__).resolve().parent.parent / "model" / "lintrel.va").read_text()
    for name in bench.MODEL_PARAMETERS:
        assert f"parameter real {name} " in source, name
