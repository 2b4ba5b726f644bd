"""The user's arguments of make sim, make corners and make mc (tools/sim.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

import sim

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("text,value", [
    ("4fC", 4e-15), ("0.5fC", 0.5e-15), ("30 fC", 30e-15), ("2e0fC", 2e-15),
    ("0.03pC", 30e-15), ("0fC", 0.0), ("100fC", 100e-15), ("4FC", 4e-15),
])
def test_charge_good(text, value):
    assert sim.parse_charge(text) == pytest.approx(value, rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("text", ["4", "4e-15", "four fC", "4 fF", "4fCC", "", "-1fC", "101fC", "1pC", "4 C"])
def test_charge_bad(text):
    with pytest.raises(sim.ArgError):
        sim.parse_charge(text)


@pytest.mark.parametrize("text,value", [
    ("0n", 0.0), ("20n", 20e-9), ("20nA", 20e-9), ("500p", 0.5e-9), ("0.02u", 20e-9), ("1.5NA", 1.5e-9),
])
def test_current_good(text, value):
    assert sim.parse_current(text) == pytest.approx(value, rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("text", ["20", "20e-9", "20mA", "-1n", "101n", "1u", "n", "20 nV"])
def test_current_bad(text):
    with pytest.raises(sim.ArgError):
        sim.parse_current(text)


@pytest.mark.parametrize("text,value", [("27", 27.0), ("-20", -20.0), ("70C", 70.0), ("", None), (None, None)])
def test_temp_good(text, value):
    assert sim.parse_temp(text) == value


@pytest.mark.parametrize("text", ["hot", "27K", "-41", "126", "1e3"])
def test_temp_bad(text):
    with pytest.raises(sim.ArgError):
        sim.parse_temp(text)


def test_corner_names_and_processes():
    corners = sim.locked_corners()
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_cold"}
    assert sim.resolve_corner("ss_cold", None, corners) == ("ss_cold", None)
    assert sim.resolve_corner("ss_cold", 0.0, corners) == ("ss_cold", 0.0)
    assert sim.resolve_corner("tt", None, corners) == ("tt", None)
    assert sim.resolve_corner("ss", None, corners) == ("ss_hot", 27.0)
    assert sim.resolve_corner("ff", -20.0, corners) == ("ff_cold", -20.0)


@pytest.mark.parametrize("name", ["nokit", "sf", "fs", "TT", "ss cold", ""])
def test_corner_bad(name):
    with pytest.raises(sim.ArgError, match="not a process or corner"):
        sim.resolve_corner(name, None, sim.locked_corners())


def run_make(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/sim.py"), *args, "--check"],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line_good():
    r = run_make("sim", "--corner", "ss", "--q", "2fC", "--leak", "20n")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "corner=ss_hot temp=27.0 q=2e-15 leak=2e-08"


@pytest.mark.parametrize("args,word", [
    (["--corner", "nokit"], "CORNER"), (["--q", "4"], "Q="), (["--leak=-3n"], "LEAK="), (["--q=-1fC"], "Q="), (["--temp=-50"], "TEMP="),
    (["--temp", "500"], "TEMP="),
])
def test_command_line_bad_is_one_line_and_nonzero(args, word):
    r = run_make("sim", *args)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and word in lines[0]


def test_a_bench_that_printed_nothing_is_a_failure():
    out = ("pulse tt leak=0 q=4e-15: base=1.1, hit=1, gain_mv_fc=110\n"
           "row function_quiet, missed: 1 (at most 0) at tt\n"
           "pulse ss_hot leak=0 q=4e-15: base=1.1\n")
    assert sim.ran_everywhere(out, ["pulse"], ["tt"]) == []
    assert sim.ran_everywhere(out, ["pulse"], ["tt", "ss_hot"]) == ["pulse ss_hot"]
    assert sim.ran_everywhere("", ["offset"], ["tt"]) == ["offset tt"]
