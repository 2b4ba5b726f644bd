"""The benches' post scripts: the ENC contributions and the operating-point guard."""
import pytest

import noise_parts
import op_guard

LOG = """onoise_total = 1e-6
onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8 = 4e-7
onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8.id = 3e-7
onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8.1overf = 1e-7
onoise_total.m.xch.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt = 1e-7
onoise_total_rvref = 2e-9
onoise_total_rvref_thermal = 2e-9
"""


def test_parts_sums_totals_and_skips_parts():
    p = noise_parts.parts(LOG)
    assert p == {"xch.xcsa.xm1": 4e-7, "xch.xgain.xm3": 1e-7, "rvref": 2e-9}


def test_main_prints_the_largest(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_parts.txt").write_text(LOG)
    (tmp_path / "run.log").write_text("gain_mv_fc = 100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_parts.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("noise part: xch.xcsa.xm1 ")
    # sqrt(4e-7) V over 100 mV/fC = 1e14 V/C, in electrons
    assert float(out[0].split()[3]) == pytest.approx(4e-7 ** 0.5 / 1e14 / 1.602177e-19, rel=1e-3)


@pytest.mark.parametrize("files", [{}, {"noise_parts.txt": LOG}, {"run.log": "gain_mv_fc = 100\n"},
                                   {"noise_parts.txt": "nothing\n", "run.log": "gain_mv_fc = 100\n"}])
def test_main_fails_when_it_cannot_run(tmp_path, monkeypatch, files):
    for k, v in files.items():
        (tmp_path / k).write_text(v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_parts.main() != 0


def test_op_guard(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert op_guard.main() != 0                       # no log: cannot run, fails
    (tmp_path / "run.log").write_text("Doing analysis\nrise_ns = 30\n")
    assert op_guard.main() == 0
    (tmp_path / "run.log").write_text("Warning: Transient op started\n")
    assert op_guard.main() != 0
    assert op_guard.fell_back("Note: Transient op started\nok") == ["Note: Transient op started"]
    assert op_guard.fell_back("Warning: Dynamic gmin stepping failed\n") == []
