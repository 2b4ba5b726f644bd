"""The ac bench's post script: peak of the impulse response from a linear .ac."""
import numpy as np
import pytest
from scipy import signal

import ac_peak


def test_impulse_peak_matches_the_time_domain():
    # a CR-(RC)^2 shaper with a high-pass of 150 ns and two 10 ns poles
    t1, t2 = 150e-9, 10e-9
    num = [t1, 0.0]
    den = np.polymul([t1, 1.0], np.polymul([t2, 1.0], [t2, 1.0]))
    t = np.linspace(0, 2e-6, 4001)
    _, h = signal.impulse((num, den), T=t)
    f = np.linspace(50e3, 400e6, 8000)
    s = 2j * np.pi * f
    hw = np.polyval(num, s) / np.polyval(den, s)
    peak, tpk = ac_peak.impulse_peak(f, hw, t)
    assert peak == pytest.approx(np.max(np.abs(h)), rel=0.02)
    assert tpk == pytest.approx(t[np.argmax(np.abs(h))], abs=2e-9)


def test_figure_reads_name_value_lines():
    log = "x = 1\n  a2 = 3.9\nasf=0.9\n"
    assert ac_peak.figure(log, "a2") == 3.9
    assert ac_peak.figure(log, "asf") == 0.9
    assert ac_peak.figure(log, "a1_mv_fc") is None


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac_peak.main() != 0
