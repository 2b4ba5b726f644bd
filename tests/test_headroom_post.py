"""The headroom bench's post script: parsing ngspice's show table and the margins."""
import pytest

import headroom_post as h

SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xch.xcsa.xm_in.msky m.xch.xcsa.xm_rv1.ms m.xch.xgain.xmn_t1.m m.xch.xsf.xmsf.msky1 m.xch.xrep.xms1.msky m.xch.xrep.xms2.msky m.xch.xdisc.xmb_tail1 m.xch.xdisc.xmen_p.m
      model xch.xcsa.xm_in:nshort xch.xcsa.xm_rv1:plow xch.xgain.xmn_t1:nsh xch.xsf.xmsf:plowvt xch.xrep.xms1:nsh xch.xrep.xms2:nsh xch.xdisc.xmb_tail1:n xch.xdisc.xmen_p:psh
         id 1e-05 3e-08 3.5e-07 2.8e-06 7.6e-09 7.6e-09 4e-07 1e-14
        vds 0.9 0.05 0.3 0.5 0.4 0.004 0.2 0.0001
      vdsat 0.05 0.2 0.1 0.1 0.06 0.06 0.1 0.3
"""


def test_parse_and_margins():
    d = h.parse_show(SHOW)
    assert d["m.xch.xcsa.xm_in.msky"] == {"id": 1e-05, "vds": 0.9, "vdsat": 0.05}
    m = h.margins(d)
    assert m["xcsa"] == (pytest.approx(850.0), "xm_in")        # xm_rv1 is triode by design
    assert m["xrep"] == (pytest.approx(340.0), "xms1")         # top of the stack counts, xms2 not
    assert m["xgain"][0] == pytest.approx(200.0)
    assert m["xdisc"] == (pytest.approx(100.0), "xmb_tail1")   # xmen_p carries no current


def test_names_cut_to_the_same_text_fail():
    bad = SHOW.replace("m.xch.xcsa.xm_rv1.ms", "m.xch.xcsa.xm_in.msky")
    with pytest.raises(ValueError, match="stands twice"):
        h.parse_show(bad)


def test_short_row_fails():
    bad = SHOW.replace("vdsat 0.05 0.2", "vdsat 0.2")
    with pytest.raises(ValueError, match="values for"):
        h.parse_show(bad)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("ok\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert h.main() != 0


def test_main_fails_when_a_block_is_missing(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("ok\n")
    (tmp_path / "headroom_show.txt").write_text(SHOW.replace("m.xch.xsf.", "m.xch.xzz."))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert h.main() != 0


EXTRACTED = """* t
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS
X0 VSS IN fold VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.5
X1 rv_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=0.42 l=4
X2 ghost g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends lintrel_csa
"""


SCHEMATIC = """* t
.subckt lintrel_csa IN OUT1 VKRUM IBCSA IFF EN VDD VSS
xm_in fold IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1 as=1 pd=1 ps=1
xm_rv2 rv_m VKRUM tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=1 as=1 pd=1 ps=1
.ends lintrel_csa
"""


def test_extracted_devices_take_their_schematic_names(tmp_path):
    (tmp_path / "lintrel_csa.sp").write_text(SCHEMATIC)
    names = h.schematic_names(EXTRACTED, tmp_path)
    assert names[("xcsa", "x0")] == "xm_in"          # drain and source swapped by the extraction
    assert names[("xcsa", "x1")].startswith("xm_r")  # a degeneration unit, triode by design
    assert names[("xcsa", "x2")] == "x2"             # no schematic device: counted, never excused


def test_switches_and_logic_are_left_out_by_name():
    assert h.triode("xcsa", "xm_in_off") and h.triode("xgain", "xsw_x") and h.triode("xdisc", "xmen_n")
    assert not h.triode("xcsa", "xm_in") and not h.triode("xgain", "xmn_t1")
