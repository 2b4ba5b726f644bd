#!/usr/bin/env python3
"""Lintrel model parameters from block runs."""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
T_INJECT = 1e-6
CHARGE_SMALL = 1e-15
CHARGE_LARGE = 30e-15
SF_STEPS = {"sf_small": ((T_INJECT, 0.0), (T_INJECT + 2e-9, 0.02)),
            "sf_large": ((T_INJECT, 0.0), (T_INJECT + 2e-9, 1.0))}
GAIN_STEPS = {"gain_small": 2e-3, "gain_medium": 100e-3, "gain_large": 200e-3, "gain_largest": 300e-3}
GAIN_EDGE = 2e-9
GAIN_CLIP = [(T_INJECT, 0.0), (T_INJECT + 20e-9, 0.9), (T_INJECT + 120e-9, 0.9), (T_INJECT + 570e-9, 0.0)]
DISC_HEIGHTS = [80e-3, 120e-3, 200e-3, 450e-3, 1000e-3, None]
DISC_PEAK = 40e-9
DISC_LENGTH = 700e-9
# OUT2 held near VSS and ramped back, as after 30 fC: the input stage's recovery
DISC_CLIP = [(0.0, 0.0), (20e-9, 1.08), (320e-9, 1.08), (470e-9, 0.0)]
CF2 = 20e-15


class FitError(RuntimeError):
    """A block run is missing, garbled or can't be fitted."""


# each fit's residual (rms or worst, as its check reads it), for the bench's log
RESIDUALS = {}


def judged(result, name, limit, worst=False, scale=1.0, message=""):
    """Record a least-squares result's residual under `name`; raise FitError past `limit`."""
    residual = float(np.max(np.abs(result.fun)) if worst else np.sqrt(np.mean(result.fun ** 2))) * scale
    RESIDUALS[name] = residual
    if not result.success or not residual <= limit:
        raise FitError(f"{message} (residual {residual:.3g}, limit {limit:.3g})")
    return result


# ---------------------------------------------------------------- model equations
# The same equations as model/lintrel.va, integrated at STEP for the fits.

STEP = 0.25e-9


def limiter(x, slope, limit, sharpness):
    """slope*x near zero, +limit far out: x/(1 + |x/knee|^n)^(1/n)."""
    u = slope * x / limit
    return limit * u / (1.0 + abs(u) ** sharpness) ** (1.0 / sharpness)


def preamp_response(t, jump, edge, rise, zeta, fall, lag, srate=math.inf, plateau=None):
    """OUT1 - rest after a charge (jump = Q/Cf1 over `edge` seconds) at t = 0.

    Cf1's charge decays with `fall` through the Krummenacher's lag `lag`, and OUT1
    follows it through two poles of time constant `rise` and damping `zeta`, at a
    speed limited to `srate` (V/s). With `plateau` = (slope, sharpness, plateau lag) the
    Krummenacher's current is limiter(x, 1/fall, slope, sharpness), and its lag moves
    toward the plateau lag with the square of its share of the plateau.
    """
    t = np.asarray(t, float)
    count = int(max(t[-1], 0.0) / STEP) + 2
    out = np.zeros(count)
    feed = jump / edge
    state = output = speed = current = 0.0
    for k in range(1, count):
        drive = feed if k * STEP <= edge else 0.0
        if plateau is None:
            target, held = state / fall, lag
        else:
            slope, sharpness, plateau_lag = plateau
            target = limiter(state, 1.0 / fall, slope, sharpness)
            held = lag + (plateau_lag - lag) * (target / slope) ** 2
        current += min(STEP / held, 1.0) * (target - current)
        state += STEP * (drive - current)
        speed += STEP * ((state - output) / (rise * rise) - 2.0 * zeta * speed / rise)
        output += STEP * (speed if srate == math.inf else srate * math.tanh(speed / srate))
        out[k] = output
    return np.interp(t, np.arange(count) * STEP, out, left=0.0)


def krummenacher_discharge(t, x0, slope, fall, lag, sharpness):
    """Cf1's charge (as volts) falling from x0 at t = 0, the pair's current at its plateau.

    The current is limiter(x, 1/fall, slope, sharpness) through the lag `lag`.
    """
    t = np.asarray(t, float)
    count = int(max(t[-1], 0.0) / STEP) + 2
    out = np.empty(count)
    share = min(STEP / lag, 1.0)
    state = x0
    current = limiter(x0, 1.0 / fall, slope, sharpness)
    out[0] = state
    for k in range(1, count):
        current += share * (limiter(state, 1.0 / fall, slope, sharpness) - current)
        state -= STEP * current
        out[k] = state
    return np.interp(t, np.arange(count) * STEP, out)


def follower_response(t, corners, gain, top, knee, rest, srate, lag, coupled, fast=1.0, slow=10e-9):
    """OUTSF - rest for OUT1 - rest moving along `corners` [(time, value), ...].

    OUTSF's state follows gain*(OUT1 - rest), rounded below `top` (soft_top), with the
    time constant `lag`; it rises at no more than `srate` (V/s) and falls freely. The
    share `fast` of the gain acts at once and the rest through the time constant
    `slow` (the bias line's coupling). The share `coupled` of the remaining gap reaches
    OUTSF at once, through the follower's gate-source capacitance.
    """
    t = np.asarray(t, float)
    count = int(max(t[-1], 0.0) / STEP) + 2
    grid = np.arange(count) * STEP
    times, values = zip(*corners)
    drive = np.interp(grid, times, values)
    out = np.zeros(count)
    state = lagged = 0.0
    share = min(STEP / slow, 1.0)
    zero = soft_top(rest, top, knee)
    for k in range(1, count):
        lagged += share * (drive[k] - lagged)
        target = soft_top(rest + gain * (fast * drive[k] + (1.0 - fast) * lagged), top, knee) - zero
        gap = target - state
        state += STEP * (srate * math.tanh(gap / (srate * lag)) if gap > 0 else gap / lag)
        out[k] = state + coupled * (target - state)
    return np.interp(t, grid, out, left=0.0)


def mfb2_return(y, t2, slew, early):
    """Mfb2's return (V/s on Cf2) for OUT2 `y` below X: y/t2 near 0, towards `slew`
    far below, rising on by y/early there, and exponential above, where OUT2 is its
    source."""
    knee = slew * t2
    return slew * (1.0 - math.exp(min(-y / knee, 40.0))) * (1.0 + max(y, 0.0) / early)


def gain_response(t, corners, gain, rise, zeta, t2, slew, srate, early=1e3, top=None, xscale=None, through=0.0):
    """Baseline - OUT2 for OUTSF moving along `corners` [(time, OUTSF - rest), ...].

    Cf2 takes gain times OUTSF's change and Mfb2 returns it (mfb2_return). Past `top`
    (OUT2's floor) the excess raises X by excess/(gain + 1), and Mfb2 drains it at
    slew*(exp(dX/xscale) - 1). OUT2 follows through two poles (`rise`, `zeta`) whose
    speed is limited to `srate` (V/s). While OUT2 lags, X leaves VREF, and the share
    `through` of that lag reaches OUT2 the wrong way through Cf2.
    """
    t = np.asarray(t, float)
    count = int(max(t[-1], 0.0) / STEP) + 2
    grid = np.arange(count) * STEP
    times, values = zip(*corners)
    feed = gain * np.diff(np.interp(grid, times, values), prepend=values[0])
    out = np.zeros(count)
    state = output = speed = 0.0
    for k in range(1, count):
        state += feed[k] - STEP * mfb2_return(state, t2, slew, early)
        if top is not None and state > top:
            excess = state - top
            drain = STEP * slew * (math.exp(min(excess / ((gain + 1.0) * xscale), 40.0)) - 1.0)
            state -= min(drain, excess)
        speed += STEP * ((state - output) / (rise * rise) - 2.0 * zeta * speed / rise)
        output += STEP * srate * math.tanh(speed / srate)
        out[k] = output - through * (state - output)
    return np.interp(t, grid, out, left=0.0)


def disc_edges(t, overdrive, offset, rate, linear, lag, slew=math.inf):
    """Times at which HIT rises and then falls for the overdrive `overdrive` (VTH - OUT2)
    on the grid `t`; None where it does not.

    The overdrive less the offset passes a lag that slews at `slew` (V/s) on large
    steps; the discriminator integrates rate*linear*tanh(lagged/linear) between clamps
    at -1 and +1, and HIT crosses at 0.
    """
    t = np.asarray(t, float)
    drive = np.asarray(overdrive, float) - offset
    lagged = drive[0]
    state = -1.0
    rise = fall = None
    reach = slew * lag
    for k in range(1, t.size):
        step = t[k] - t[k - 1]
        gap = drive[k] - lagged
        if math.isfinite(reach):
            gap = reach * math.tanh(gap / reach)
        lagged += gap * (1.0 - math.exp(-step / lag))
        previous = state
        state = min(max(state + step * rate * linear * math.tanh(lagged / linear), -1.0), 1.0)
        if rise is None and state > 0 >= previous:
            rise = t[k - 1] + step * previous / (previous - state)
        elif rise is not None and state < 0 <= previous:
            fall = t[k - 1] + step * previous / (previous - state)
            break
    return rise, fall


def pulse_shape(t, peak_time):
    """A CR-RC pulse of unit height that peaks at `peak_time`, zero before t = 0."""
    u = np.maximum(np.asarray(t, float), 0.0) / peak_time
    return u * np.exp(1.0 - u)


# ---------------------------------------------------------------- fits

def baseline(t, v, start, stop):
    """Mean of v over [start, stop]; raises if the record has no point there."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 3:
        raise FitError(f"no baseline between {start:g} and {stop:g} s")
    return float(np.mean(v[window]))


def fit_charge_step(t, v, t_inject, charge, edge=1e-9):
    """Cf1 (charge over step), rise, damping, decay constant tf and the Krummenacher's
    lag, from OUT1 after a small charge."""
    t, v = checked(t, v)
    base = baseline(t, v, t_inject - 200e-9, t_inject - 5e-9)
    after = t >= t_inject
    tau, x = t[after] - t_inject, v[after] - base
    if x.max() < 1e-3:
        raise FitError(f"OUT1 moved {x.max() * 1e3:.3g} mV for the charge: no step")
    window = tau <= 1.0e-6
    tau, x = tau[window], x[window]

    def residual(p):
        return (preamp_response(tau, p[0], edge, p[1] * 1e-9, p[2], p[3] * 1e-9, p[4] * 1e-9) - x) / x.max()

    fit = least_squares(residual, [x.max(), 3, 0.5, 100, 20],
                        bounds=([0, 0.2, 0.1, 20, 0.5], [10, 100, 3, 3000, 500]), x_scale=[x.max(), 1, 0.2, 30, 10])
    judged(fit, "charge_step", 0.03, message="OUT1's charge step does not fit the preamplifier's law")
    return {"cf1": charge / fit.x[0], "tr1": fit.x[1] * 1e-9, "zeta1": fit.x[2], "tf": fit.x[3] * 1e-9,
            "tkrum": fit.x[4] * 1e-9, "out1_rest": base}


def fit_preamp_slew(t, v, t_inject, charge, small, edge=1e-9):
    """OUT1's slew rate (V/s) from its rise after a large charge, from 10 % to 80 % of its
    excursion (the charge's own edge first pulls OUT1 down through Cf1); `small` holds
    fit_charge_step's and fit_discharge's results."""
    t, v = checked(t, v)
    rest = small["out1_rest"]
    span = float(v[t >= t_inject].max()) - rest
    if span < 0.3:
        raise FitError(f"OUT1 rose {span:.3g} V for the large charge: no slew to fit")
    after = t >= t_inject
    start = int(np.argmax(after & (v > rest + 0.1 * span)))
    end = int(np.argmax(after & (v > rest + 0.8 * span)))
    window = (t >= t[start]) & (t <= t[end])
    tau, x = t[window] - t_inject, v[window] - rest
    top, knee = small["out1_max"], small["out1_knee"]

    def residual(p):
        free = preamp_response(tau, charge / small["cf1"], edge, small["tr1"], small["zeta1"], small["tf"],
                               small["tkrum"], p[0] * 1e6)
        return (soft_top(rest + free, top, knee) - soft_top(rest, top, knee) - x) / span

    fit = least_squares(residual, [100.0], bounds=([1.0], [1e4]))
    judged(fit, "preamp_slew", 0.05, message="OUT1's rise does not fit a slewing preamplifier")
    return {"srate1": fit.x[0] * 1e6}


def fit_preamp_large(t, v, t_inject, charge, params, edge=1e-9):
    """OUT1's top, knee, slew rate and the Krummenacher's plateau lag, refitted over the
    whole large charge from injection to 10 % of its excursion; `params` holds the
    preamplifier's other fitted parameters."""
    t, v = checked(t, v)
    rest = params["out1_rest"]
    after = t >= t_inject
    peak = int(np.argmax(np.where(after, v, -np.inf)))
    span = float(v[peak]) - rest
    if span < 0.3:
        raise FitError(f"OUT1 rose {span:.3g} V for the large charge: no plateau to fit")
    stop = peak + int(np.argmax(v[peak:] < rest + 0.1 * span))
    if stop <= peak:
        raise FitError("OUT1 never returns to 10 % of its excursion after the large charge")
    window = after & (t <= t[stop])
    tau, x = t[window] - t_inject, v[window]
    plateau = params["iff"] / params["cf1"]

    def residual(p):
        free = preamp_response(tau, charge / params["cf1"], edge, params["tr1"], params["zeta1"], params["tf"],
                               params["tkrum"], p[2] * 1e6, (plateau, params["sharp"], p[3] * 1e-9))
        return (clipped(rest + free, rest, p[0], p[1] * 1e-3) - x) / span

    start = [params["out1_max"], params["out1_knee"] * 1e3, params["srate1"] * 1e-6, params["tkrum"] * 1e9]
    fit = least_squares(residual, start, bounds=([rest + 0.1, 1, 1, 1], [rest + 3, 1000, 1e4, 500]),
                        x_scale=[0.1, 20, 20, 10])
    judged(fit, "preamp_large", 0.03, message="OUT1 after the large charge does not fit the preamplifier's law")
    return {"out1_max": fit.x[0], "out1_knee": fit.x[1] * 1e-3, "srate1": fit.x[2] * 1e6, "tplat": fit.x[3] * 1e-9}


def soft_top(x, top, knee):
    """x below `top`, rounded over `knee` volts."""
    return 0.5 * (x + top - np.sqrt((x - top) ** 2 + knee ** 2))


def clipped(x, rest, top, knee):
    """soft_top shifted to leave `rest` where it is."""
    return soft_top(x, top, knee) - soft_top(rest, top, knee) + rest


def fit_discharge(t, v, t_inject, rest, fall, lag):
    """The Krummenacher's plateau (as OUT1's slope, V/s) and sharpness, and OUT1's top
    and knee, from OUT1 after a large charge.

    The discharge is fitted from 70 % to 3 % of OUT1's excursion, with `fall` and `lag`
    from the small charge; OUT1's top is then fitted over the charge that the
    discharge extrapolates back to.
    """
    t, v = checked(t, v)
    top = float(v[t >= t_inject].max())
    span = top - rest
    if span < 0.3:
        raise FitError(f"OUT1 rose {span:.3g} V for the large charge: no discharge to fit")
    peak = int(np.argmax(np.where(t >= t_inject, v, -np.inf)))
    start = peak + int(np.argmax(v[peak:] < rest + 0.7 * span))
    stop = start + int(np.argmax(v[start:] < rest + 0.03 * span))
    if stop <= start + 20 or v[start] >= rest + 0.7 * span:
        raise FitError("OUT1's discharge has too few points or never returns to rest")
    tau, x = t[start:stop] - t[start], v[start:stop] - rest

    def residual(p):
        return (krummenacher_discharge(tau, x[0], p[0] * 1e6, fall, lag, p[1]) - x) / span

    guess = (x[0] - x[len(x) // 2]) / max(tau[len(x) // 2], 1e-9) * 1e-6
    fit = least_squares(residual, [guess, 3.0], bounds=([0.01, 1.0], [100, 10]), x_scale=[guess, 1])
    judged(fit, "discharge", 0.02, message="OUT1's discharge does not fit the Krummenacher law")
    slope, sharpness = fit.x[0] * 1e6, fit.x[1]

    head = (t >= t[peak]) & (t <= t[start])
    before = slope * (t[start] - t[head])

    def top_residual(p):
        return clipped(rest + p[2] + before, rest, p[0], p[1] * 1e-3) - v[head]

    fit = least_squares(top_residual, [top, 50, x[0]],
                        bounds=([rest + 0.1, 1, 0.5 * x[0]], [rest + 3, 1000, 2 * x[0]]))
    judged(fit, "out1_top", 0.05, worst=True, message="OUT1's top does not fit a rounded clip")
    return {"slope": slope, "sharpness": sharpness, "out1_max": fit.x[0], "out1_knee": fit.x[1] * 1e-3}


def fit_follower(out1, outsf, rest):
    """Follower gain over rest to rest + 0.2 V, its output at rest, and its top and knee."""
    out1, outsf = checked(out1, outsf)
    if np.any(np.diff(out1) <= 0) or out1[0] > rest or out1[-1] < rest + 0.4:
        raise FitError("the follower sweep does not rise over OUT1's range")
    at_rest = float(np.interp(rest, out1, outsf))
    gain = (float(np.interp(rest + 0.2, out1, outsf)) - at_rest) / 0.2
    if not 0.3 < gain < 1.2:
        raise FitError(f"follower gain {gain:.3g} is not a follower's")
    above = out1 >= rest

    def residual(p):
        return clipped(at_rest + gain * (out1[above] - rest), at_rest, p[0], p[1] * 1e-3) - outsf[above]

    fit = least_squares(residual, [float(outsf.max()), 30], bounds=([at_rest, 1], [at_rest + 2, 500]))
    judged(fit, "follower", 0.03, worst=True, message="the follower's top does not fit a rounded clip")
    return {"asf": gain, "outsf_rest": at_rest, "outsf_max": fit.x[0], "outsf_knee": fit.x[1] * 1e-3}


def fit_follower_steps(records, dc):
    """The follower's rising slew rate (V/s), time constant, coupled share, fast share of
    its gain and the slow part's time constant from OUT1 steps.

    `records` maps each step's corners to its (t, OUTSF); `dc` holds fit_follower's result.
    """
    pieces = []
    for corners, (t, v) in records.items():
        t, v = checked(t, v)
        t_step = corners[0][0]
        base = baseline(t, v, t_step - 100e-9, t_step - 2e-9)
        window = (t >= t_step) & (t <= t_step + 300e-9)
        tau, y = t[window] - t_step, v[window] - base
        if y.max() < 0.5 * dc["asf"] * corners[-1][1]:
            raise FitError(f"OUTSF rose {y.max():.3g} V for a {corners[-1][1]:.3g} V step")
        pieces.append(([(time - t_step, value) for time, value in corners], tau, y))

    def residual(p):
        return np.concatenate([
            (follower_response(tau, shifted, dc["asf"], dc["outsf_max"], dc["outsf_knee"], dc["outsf_rest"],
                               p[0] * 1e6, p[1] * 1e-9, p[2], p[3], p[4] * 1e-9) - y) / y.max()
            for shifted, tau, y in pieces])

    fit = least_squares(residual, [30, 2, 0.2, 0.95, 30], bounds=([1, 0.05, 0, 0.5, 1], [1000, 100, 0.9, 1, 1000]),
                        x_scale=[10, 1, 0.1, 0.05, 10])
    judged(fit, "follower_steps", 0.03, message="OUTSF's steps do not fit a slewing follower")
    return {"srate_sf": fit.x[0] * 1e6, "tsf": fit.x[1] * 1e-9, "ksf": fit.x[2], "fsf": fit.x[3],
            "tsf_slow": fit.x[4] * 1e-9}


def fit_gain_steps(records, t_step, edge):
    """Gain Cc/Cf2, rise, damping, t2, Mfb2's limit and OUT2's slew rate (both V/s),
    Mfb2's Early voltage (V of OUT2) and the share of X's excursion at OUT2 from OUTSF
    steps.

    `records` maps each step (V) to its (t, OUT2); every step is fitted at once with
    gain_response over the 1.5 us after the step.
    """
    pieces = []
    for step, (t, v) in records.items():
        t, v = checked(t, v)
        base = baseline(t, v, t_step - 100e-9, t_step - 2e-9)
        window = (t >= t_step) & (t <= t_step + 1.5e-6)
        y = base - v[window]
        if y.max() < 0.5 * step:
            raise FitError(f"OUT2 moved {y.max() * 1e3:.3g} mV for a {step * 1e3:.3g} mV step")
        pieces.append((step, t[window] - t_step, y, base))

    def residual(p):
        return np.concatenate([
            (gain_response(tau, [(0, 0), (edge, step)], p[0], p[1] * 1e-9, p[2], p[3] * 1e-9, p[4] * 1e6,
                           p[5] * 1e6, p[6], through=p[7]) - y) / y.max()
            for step, tau, y, _ in pieces])

    fit = least_squares(residual, [3, 10, 0.7, 100, 0.4, 30, 2, 0.05],
                        bounds=([0.5, 0.5, 0.1, 10, 0.01, 1, 0.05, 0], [10, 200, 3, 2000, 100, 1000, 1e3, 1]),
                        x_scale=[1, 5, 0.2, 50, 0.2, 10, 1, 0.05])
    judged(fit, "gain_steps", 0.03, message="OUT2's steps do not fit the gain stage's law")
    return {"g2": fit.x[0], "tr2": fit.x[1] * 1e-9, "zeta2": fit.x[2], "t2": fit.x[3] * 1e-9,
            "slew2": fit.x[4] * 1e6, "srate2": fit.x[5] * 1e6, "early2": fit.x[6], "kx2": fit.x[7],
            "out2_base": pieces[0][3]}


def fit_gain_clip(t, v, corners, stage):
    """OUT2's floor, its rounding, and the voltage scale of X's drain while OUT2 sits on
    it, from a step that clips OUT2 and a ramp back; `stage` holds fit_gain_steps'
    result."""
    t, v = checked(t, v)
    t_step = corners[0][0]
    base = baseline(t, v, t_step - 100e-9, t_step - 2e-9)
    floor = float(v[t >= t_step].min())
    span = base - floor
    if span < 0.3:
        raise FitError(f"OUT2 fell {span:.3g} V for the clipping step: no floor")
    window = (t >= t_step) & (t <= corners[-1][0] + 300e-9)
    tau, y = t[window] - t_step, base - v[window]
    shifted = [(time - t_step, value) for time, value in corners]

    def residual(p):
        free = gain_response(tau, shifted, stage["g2"], stage["tr2"], stage["zeta2"], stage["t2"],
                             stage["slew2"], stage["srate2"], stage["early2"], top=span, xscale=p[0] * 1e-3,
                             through=stage["kx2"])
        return (clipped(free, 0.0, span, p[1] * 1e-3) - y) / span

    fit = least_squares(residual, [30.0, 50.0], bounds=([1.0, 1.0], [500.0, 1000.0]))
    judged(fit, "gain_clip", 0.05, message="OUT2's clip and return do not fit the gain stage's law")
    return {"out2_min": floor, "out2_knee": fit.x[1] * 1e-3, "vx": fit.x[0] * 1e-3}


def fit_disc(waves):
    """Discriminator offset, rate, linear range, input lag and input slew rate from HIT's
    edges.

    `waves` holds (t, overdrive, rise, fall) for each OUT2 pulse, the edges in seconds.
    """
    if len(waves) < 3:
        raise FitError("the discriminator needs three or more pulses")
    for _, overdrive, rise, fall in waves:
        if rise is None or fall is None or not fall > rise:
            raise FitError("a discriminator pulse has no clean HIT edge pair")
    scale = max(fall - rise for _, _, rise, fall in waves)

    def residual(p):
        errors = []
        for t, overdrive, rise, fall in waves:
            got_rise, got_fall = disc_edges(t, overdrive, p[0] * 1e-3, p[1] * 1e9, p[2] * 1e-3, p[3] * 1e-9,
                                            p[4] * 1e6)
            errors += [((got_rise if got_rise is not None else t[-1]) - rise) / scale,
                       ((got_fall if got_fall is not None else t[-1]) - fall) / scale]
        return np.array(errors)

    # Start from a narrow and a wide linear range and keep the better: a start that leaves
    # the smallest pulse unfired sits on a flat residual.
    fits = [least_squares(residual, start, bounds=([-15, 0.01, 1, 0.5, 1], [15, 100, 500, 200, 1e4]),
                          x_scale=[1, 1, 10, 5, 10], diff_step=1e-3)
            for start in ([0.0, 3.0, 12.0, 30.0, 100.0], [0.0, 1.0, 50.0, 10.0, 100.0])]
    fit = min(fits, key=lambda candidate: candidate.cost)
    judged(fit, "disc", 10e-9, worst=True, scale=scale, message="HIT's edges do not fit the discriminator's law")
    return {"vos": fit.x[0] * 1e-3, "kdisc": fit.x[1] * 1e9, "vlin": fit.x[2] * 1e-3, "tdisc": fit.x[3] * 1e-9,
            "sdisc": fit.x[4] * 1e6}


def checked(x, y):
    """Two equal, finite, non-empty float arrays; raises otherwise."""
    try:
        x = np.asarray(x, float)
        y = np.asarray(y, float)
    except (TypeError, ValueError) as error:
        raise FitError(f"not numbers: {error}") from None
    if x.ndim != 1 or x.shape != y.shape or x.size < 10:
        raise FitError(f"records of shapes {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a record holds NaN or inf")
    if np.any(np.diff(x) < 0):
        raise FitError("the record's scale does not rise")
    return x, y


def read_record(path, columns):
    """Scale and `columns` vectors from an ngspice wrdata file (wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing: the run wrote nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path.name}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 1 + columns:
        raise FitError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, expected 1 + {columns}")
    return [data[:, k] for k in range(1 + columns)]


# ---------------------------------------------------------------- block runs

def preamble(title, header, netlist, charge=0.0):
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param q={charge:g} leak=0",
        f'.include "{ROOT}/benches/sensor.inc"',
    ])


def transient(name, vectors, stop, step="0.5n"):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step} {stop:g} 0 1n",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def csa_deck(header, netlist, charge, stop):
    """Preamplifier alone for a charge, OUT1 loaded by the follower and its load."""
    return "\n".join([
        preamble(f"model fit: preamplifier, {charge * 1e15:g} fC", header, netlist, charge),
        "xcsa in out1 vkrum ibcsa iff en vdd 0 lintrel_csa",
        "xsf out1 outsf ibsf en vdd 0 lintrel_sf",
        "cload outsf 0 85f",
        "rhit_tie hit 0 1meg",
        ".save v(out1) v(in)",
        transient("csa", ["v(out1)", "v(in)"], stop),
    ])


def sf_deck(header, netlist, vdd):
    """Follower's DC transfer over the whole OUT1 range."""
    return "\n".join([
        preamble("model fit: follower", header, netlist),
        "vout1 out1 0 0.45",
        "xsf out1 outsf ibsf en vdd 0 lintrel_sf",
        "cload outsf 0 85f",
        "rin_tie in 0 1meg",
        "rhit_tie hit 0 1meg",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vout1 0.1 {vdd:.4f} 0.005",
        "wrdata sf.txt v(outsf)",
        ".endc",
        ".end",
        "",
    ])


def sf_step_deck(header, netlist, rest, corners):
    """Follower alone, OUT1 moved along `corners`, OUTSF loaded by the gain stage."""
    points = " ".join(f"{time:g} {rest + value:.5f}" for time, value in [(0.0, 0.0), *corners])
    return "\n".join([
        preamble(f"model fit: follower, {corners[-1][1] * 1e3:g} mV step", header, netlist),
        f"vout1 out1 0 pwl({points})",
        "xsf out1 outsf ibsf en vdd 0 lintrel_sf",
        "xrep vref vfb2 irep en vdd 0 lintrel_replica",
        "xg outsf out2 vref vfb2 ibgain en vdd 0 lintrel_gain",
        "xdisc out2 vth hit ibdisc tra trb mask en vdd 0 lintrel_disc",
        "xtdac trim4 trim3 trim2 trim1 trim0 itrim tra trb en vdd 0 lintrel_tdac",
        "rin_tie in 0 1meg",
        ".save v(outsf)",
        transient("sf", ["v(outsf)"], corners[-1][0] + 1e-6),
    ])


def gain_deck(header, netlist, rest, corners, title):
    """Gain stage alone, OUTSF moved along `corners` [(time, OUTSF - rest), ...] through
    the follower's 20 kOhm, OUT2 loaded by the discriminator."""
    points = " ".join(f"{time:g} {rest + value:.5f}" for time, value in [(0.0, 0.0), *corners])
    return "\n".join([
        preamble(f"model fit: gain stage, {title}", header, netlist),
        f"vsf sf_s 0 pwl({points})",
        "rsf sf_s outsf 20k",
        "xrep vref vfb2 irep en vdd 0 lintrel_replica",
        "xg outsf out2 vref vfb2 ibgain en vdd 0 lintrel_gain",
        "xdisc out2 vth hit ibdisc tra trb mask en vdd 0 lintrel_disc",
        "xtdac trim4 trim3 trim2 trim1 trim0 itrim tra trb en vdd 0 lintrel_tdac",
        "rin_tie in 0 1meg",
        ".save v(out2) v(vref)",
        transient("gain", ["v(out2)", "v(vref)"], corners[-1][0] + 1.5e-6),
    ])


def disc_deck(header, netlist, height):
    """Discriminator alone: OUT2 falls from VREF in a CR-RC pulse of `height` at 1 us, or
    with height None along DISC_CLIP."""
    times = np.arange(0.0, DISC_LENGTH, 2e-9)
    if height is None:
        values = np.interp(times, *zip(*DISC_CLIP))
        title = "clipped pulse"
    else:
        values = height * pulse_shape(times, DISC_PEAK)
        title = f"{height * 1e3:g} mV pulse"
    points = [f"{T_INJECT + time:.4g} {{vref-{value:.6f}}}" for time, value in zip(times, values)]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "\n".join([
        preamble(f"model fit: discriminator, {title}", header, netlist),
        "vout2 out2_s 0 pwl(0 {vref} " + rows[0],
        *[f"+ {row}" for row in rows[1:]],
        "+ )",
        "rout2 out2_s out2 10k",
        "xdisc out2 vth hit ibdisc tra trb mask en vdd 0 lintrel_disc",
        "xtdac trim4 trim3 trim2 trim1 trim0 itrim tra trb en vdd 0 lintrel_tdac",
        "rin_tie in 0 1meg",
        ".save v(out2) v(hit) v(vth)",
        transient("disc", ["v(hit)", "v(out2)", "v(vth)"], T_INJECT + DISC_LENGTH, step="0.1n"),
    ])


def run_deck(folder, name, text):
    """Write and run one deck in its own folder; raises FitError when ngspice fails."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.txt"):
        old.unlink()
    (work / f"{name}.sp").write_text(text)
    with open(work / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    body = (work / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|transient op|timestep too small", body):
        raise FitError(f"ngspice failed on {name}/{name}.sp (see {name}.log)")
    return work


def run_all(folder, decks, workers=2):
    """Run {name: text} decks, `workers` at a time; returns {name: folder}."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def hit_edges(t, hit, vdd, start):
    """Times of HIT's first rise after `start` and of its next fall; None when missing."""
    t, hit = checked(t, hit)
    high = hit > vdd / 2
    if np.any(high[(t > start - 300e-9) & (t < start)]):
        raise FitError("HIT was high before the discriminator's pulse")
    rises = np.nonzero(~high[:-1] & high[1:] & (t[1:] >= start))[0]
    if rises.size == 0:
        return None, None
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    falls = falls[falls > rises[0]]
    rise = crossing(t, hit, rises[0], vdd / 2)
    return rise, (crossing(t, hit, falls[0], vdd / 2) if falls.size else None)


def crossing(t, v, k, level):
    """Time where v crosses `level` between samples k and k + 1."""
    share = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + share * (t[k + 1] - t[k]))


def fit_corner(folder, header, netlist, vdd, log=print):
    """Every block run at this corner, and the model parameters and figures fitted from them."""
    folder = Path(folder)

    # preamplifier and follower runs
    log("model fit: preamplifier and follower runs")
    runs = run_all(folder, {
        "csa_small": csa_deck(header, netlist, CHARGE_SMALL, T_INJECT + 1.6e-6),
        "csa_large": csa_deck(header, netlist, CHARGE_LARGE, T_INJECT + 2.0e-6),
        "sf_dc": sf_deck(header, netlist, vdd),
    })

    # preamplifier
    t, out1, vin = read_record(runs["csa_small"] / "csa.txt", 2)
    params = fit_charge_step(t, out1, T_INJECT, CHARGE_SMALL)
    params["vin"] = baseline(t, vin, T_INJECT - 200e-9, T_INJECT - 5e-9)
    params["gf"] = params["cf1"] / params["tf"]
    t, out1, _ = read_record(runs["csa_large"] / "csa.txt", 2)
    discharge = fit_discharge(t, out1, T_INJECT, params["out1_rest"], params["tf"], params["tkrum"])
    params["iff"] = discharge["slope"] * params["cf1"]
    params["sharp"] = discharge["sharpness"]
    params["out1_max"] = discharge["out1_max"]
    params["out1_knee"] = discharge["out1_knee"]
    params.update(fit_preamp_slew(t, out1, T_INJECT, CHARGE_LARGE, params))
    params.update(fit_preamp_large(t, out1, T_INJECT, CHARGE_LARGE, params))

    # follower transfer
    sweep_out1, outsf = read_record(runs["sf_dc"] / "sf.txt", 1)
    params.update(fit_follower(sweep_out1, outsf, params["out1_rest"]))

    # gain stage, follower steps and discriminator runs
    log("model fit: gain stage, follower steps and discriminator runs")
    rest = params["outsf_rest"]
    decks = {name: gain_deck(header, netlist, rest, [(T_INJECT, 0.0), (T_INJECT + GAIN_EDGE, step)],
                             f"{step * 1e3:g} mV step")
             for name, step in GAIN_STEPS.items()}
    decks["gain_clip"] = gain_deck(header, netlist, rest, GAIN_CLIP, "clipping step and ramp")
    for name, corners in SF_STEPS.items():
        decks[name] = sf_step_deck(header, netlist, params["out1_rest"], corners)
    for k, height in enumerate(DISC_HEIGHTS):
        decks[f"disc_{k}"] = disc_deck(header, netlist, height)
    runs = run_all(folder, decks)

    # follower dynamics
    params.update(fit_follower_steps({corners: read_record(runs[name] / "sf.txt", 1)
                                      for name, corners in SF_STEPS.items()}, params))

    # gain stage
    records = {}
    for name, step in GAIN_STEPS.items():
        t, out2, vref = read_record(runs[name] / "gain.txt", 2)
        records[step] = (t, out2)
    stage = fit_gain_steps(records, T_INJECT, GAIN_EDGE)
    params.update({key: stage[key] for key in ("g2", "tr2", "zeta2", "t2", "srate2", "early2", "kx2")})
    params["i2max"] = stage["slew2"] * CF2
    params["cf2"] = CF2
    params["out2_offset"] = stage["out2_base"] - baseline(t, vref, T_INJECT - 100e-9, T_INJECT)
    t, out2, _ = read_record(runs["gain_clip"] / "gain.txt", 2)
    params.update(fit_gain_clip(t, out2, GAIN_CLIP, stage))

    # discriminator
    waves = []
    for k in range(len(DISC_HEIGHTS)):
        t, hit, out2, vth = read_record(runs[f"disc_{k}"] / "disc.txt", 3)
        grid = np.arange(T_INJECT - 50e-9, t[-1], 0.1e-9)
        waves.append((grid, np.interp(grid, t, vth - out2), *hit_edges(t, hit, vdd, T_INJECT)))
    params.update(fit_disc(waves))

    figures = {
        "out1_mv_fc": 1e-15 / params["cf1"] * 1e3,
        "tr1_ns": params["tr1"] * 1e9,
        "out1_slew_v_per_us": params["srate1"] * 1e-6,
        "tf_ns": params["tf"] * 1e9,
        "tkrum_ns": params["tkrum"] * 1e9,
        "tplat_ns": params["tplat"] * 1e9,
        "gf_ns": params["gf"] * 1e9,
        "iff_na": params["iff"] * 1e9,
        "iff_slope_v_per_us": discharge["slope"] * 1e-6,
        "krum_sharpness": params["sharp"],
        "out1_max_v": params["out1_max"],
        "sf_gain": params["asf"],
        "sf_slew_v_per_us": params["srate_sf"] * 1e-6,
        "g2": params["g2"],
        "tr2_ns": params["tr2"] * 1e9,
        "t2_ns": params["t2"] * 1e9,
        "i2max_na": params["i2max"] * 1e9,
        "out2_slew_v_per_us": params["srate2"] * 1e-6,
        "x_drain_mv": params["vx"] * 1e3,
        "disc_lag_ns": params["tdisc"] * 1e9,
        "disc_linear_mv": params["vlin"] * 1e3,
        "disc_slew_v_per_us": params["sdisc"] * 1e-6,
        "disc_delay_80mv_ns": (waves[0][2] - T_INJECT) * 1e9,
    }
    return params, figures


def main():
    parser = argparse.ArgumentParser(description="Fit the model at one corner, outside signoff.")
    parser.add_argument("header", help="the corner's model header (signoff's header.spice)")
    parser.add_argument("netlist", help="the blocks' netlists")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--out", default=".", help="folder for the block runs")
    args = parser.parse_args()
    try:
        params, figures = fit_corner(args.out, args.header, args.netlist, args.vdd,
                                     log=lambda message: print(message, file=sys.stderr))
    except FitError as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    for name, value in {**params, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
