"""The stability bench's loop breaking, loop-gain and phase-margin arithmetic."""
import numpy as np
import pytest
from scipy.optimize import brentq

import stability

FREQ = np.logspace(1, 10, 2000)


def poles(a0, *corners):
    s = 2j * np.pi * FREQ
    gain = a0 * np.ones_like(s)
    for corner in corners:
        gain = gain / (1 + s / (2 * np.pi * corner))
    return gain


def exact_margin(a0, *corners):
    def magnitude(logf):
        f = 10 ** logf
        return np.log(a0) - sum(0.5 * np.log(1 + (f / c) ** 2) for c in corners)
    fc = 10 ** brentq(magnitude, 1, 10)
    return 180 - sum(np.degrees(np.arctan(fc / c)) for c in corners), fc


@pytest.mark.parametrize("expected", [45.0, 76.0])
def test_two_poles_give_their_known_margin(expected):
    # 100 dB with a 10 Hz pole crosses over near 1 MHz; the second pole sets the margin
    second_pole = 10 ** brentq(lambda p: exact_margin(1e5, 10.0, 10 ** p)[0] - expected, 4, 9)
    gain = poles(1e5, 10.0, second_pole)
    pm, fc = stability.phase_margin(FREQ, gain)
    exact, exact_fc = exact_margin(1e5, 10.0, second_pole)
    assert exact == pytest.approx(expected, abs=0.01)
    assert pm == pytest.approx(expected, abs=0.2)
    assert fc == pytest.approx(exact_fc, rel=0.01)


def test_phase_that_wraps_past_minus_180_is_unwrapped():
    # a third pole takes the raw angle through -180, where it jumps to +180
    gain = poles(1e5, 10.0, 2e6, 3e6)
    assert np.any(np.angle(gain) > 0) and np.any(np.angle(gain)[FREQ < 1e3] < 0)
    pm, _ = stability.phase_margin(FREQ, gain)
    exact, _ = exact_margin(1e5, 10.0, 2e6, 3e6)
    assert pm == pytest.approx(exact, abs=0.3)


def test_margin_below_zero_is_reported_not_wrapped():
    # an unstable loop: three close poles, crossover past -180 (raw angle positive there)
    gain = poles(1e3, 1e5, 1e5, 1e5)
    pm, _ = stability.phase_margin(FREQ, gain)
    exact, _ = exact_margin(1e3, 1e5, 1e5, 1e5)
    assert exact < 0
    assert pm == pytest.approx(exact, abs=0.5)


def test_positive_feedback_is_refused():
    with pytest.raises(stability.ProbeError):
        stability.phase_margin(FREQ, -poles(1e5, 10.0, 1e6))


@pytest.mark.parametrize("first, second", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_margin_of_two_crossovers_either_order(first, second):
    # |T| falls through 1 at 10 kHz, comes back above it, and falls again at 1 MHz
    logf = np.log10(FREQ)
    magnitude = 10 ** np.interp(logf, [1, 4, 4.5, 5.5, 6, 10], [3, 0, -0.5, 0.5, 0, -4])
    phase = np.interp(logf, [1, 3, 4, 5, 6, 10], [-10, first, first, -120, second, second])
    gain = magnitude * np.exp(1j * np.radians(phase))
    pm, fc = stability.phase_margin(FREQ, gain)
    assert pm == pytest.approx(180 + min(first, second), abs=0.5)
    assert fc == pytest.approx(1e4 if first < second else 1e6, rel=0.02)


def test_no_gain_no_crossover_and_garbage_fail():
    with pytest.raises(stability.ProbeError):
        stability.phase_margin(FREQ, poles(0.5, 1e3))
    with pytest.raises(stability.ProbeError):
        stability.phase_margin(FREQ, poles(1e5, 10.0) * 0 + 1e6)
    with pytest.raises(stability.ProbeError):
        stability.phase_margin(FREQ[:-1], poles(1e5, 10.0, 1e6))
    bad = poles(1e5, 10.0, 1e6)
    bad[5] = np.nan
    with pytest.raises(stability.ProbeError):
        stability.phase_margin(FREQ, bad)


@pytest.mark.parametrize("amp, za, zb", [(1e3, 1e3 + 0j, 1e6 - 2e5j), (50 * np.exp(-1j), 2e4 + 3e3j, 1e5 - 1e5j)])
def test_middlebrook_recovers_the_loaded_loop_gain(amp, za, zb):
    # amplifier: input impedance zb at the gate side b, output -amp*v(b) behind za at side a
    def solve(vx, ix):
        # unknowns v(a), v(b), i (a to b through the probe)
        m = np.array([[-1, 1, 0], [0, 1, -zb], [-1 / za, -amp / za, -1]], complex)
        v = np.array([vx, 0, -ix], complex)
        return np.linalg.solve(m, v)
    va1, vb1, _ = solve(1, 0)
    _, _, i2 = solve(0, 1)
    ivs = np.array([-i2])
    got = stability.loop_gain(np.array([va1]), np.array([vb1]), ivs)
    assert got[0] == pytest.approx(amp * zb / (za + zb), rel=1e-9)


NETLIST = """* t
.subckt blk IN OUT VDD VSS
xm1 fold IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29
xm2 IN bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
c1 IN OUT 1f
X0 OUT x VDD VDD sky130_fd_pr__pfet_01v8 ad=1 w=1 l=1
.ends blk
"""


def test_only_gates_on_the_summing_node_move():
    lines, added, moved = stability.probed(stability.subckt(NETLIST, "blk"), "IN")
    assert moved == 1 and added == ["pgate"]
    assert lines[0] == ".subckt blk_lb IN OUT VDD VSS pgate"
    assert "xm1 fold pgate VSS VSS" in lines[1]
    assert lines[2].startswith("xm2 IN bias")
    assert lines[3] == "c1 IN OUT 1f"


def test_an_inner_summing_node_becomes_a_port():
    lines, added, moved = stability.probed(stability.subckt(NETLIST, "blk"), "x")
    assert added == ["x", "pgate"] and moved == 1
    assert lines[0].endswith("VSS x pgate")


def test_no_gate_on_the_node_or_no_cell_fails():
    with pytest.raises(stability.ProbeError):
        stability.probed(stability.subckt(NETLIST, "blk"), "OUT")
    with pytest.raises(stability.ProbeError):
        stability.subckt(NETLIST, "other")


def test_garbled_ac_data_fails(tmp_path):
    (tmp_path / "a.txt").write_text("1 2 3\n4 5 x\n")
    with pytest.raises(stability.ProbeError):
        stability.read_complex(tmp_path / "a.txt", 3)
    with pytest.raises(stability.ProbeError):
        stability.read_complex(tmp_path / "missing.txt", 3)


WIRED = """* t
.subckt lintrel_channel IN OUT VSS
Cw0 IN VSS 2e-15
Cw1 IN OUT 0.5e-15
Cw2 mid VSS 4e-15
Cw3 OUT VSS 1e-15
.ends lintrel_channel
.subckt blk A Y VSS
Cw0 A VSS 0.25e-15
Cw1 Y VSS 3e-15
.ends blk
"""
SCHEMATIC = ["* channel", "x1 IN mid VSS blk", "x2 mid OUT VSS blk", ".ends"]


def test_wiring_is_the_channel_less_its_blocks():
    loads = stability.wire_loads(WIRED, SCHEMATIC, ["IN", "mid", "OUT"])
    # IN: 2.5 fF in the channel, 0.25 fF of it in x1's own A
    assert loads["IN"] == pytest.approx(2.25e-15)
    # mid: x1's Y and x2's A hold 3.25 fF of the channel's 4 fF
    assert loads["mid"] == pytest.approx(0.75e-15)
    # OUT: 1.5 fF, and x2's Y holds more than that, so nothing is added
    assert loads["OUT"] == 0.0


def test_wiring_needs_the_channel_and_plain_values():
    with pytest.raises(stability.ProbeError):
        stability.wire_loads(WIRED.replace("lintrel_channel", "other"), SCHEMATIC, ["IN"])
    with pytest.raises(stability.ProbeError):
        stability.wire_loads(WIRED.replace("2e-15", "2f"), SCHEMATIC, ["IN"])
