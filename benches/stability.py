#!/usr/bin/env python3
"""Loop stability of the preamplifier and the gain stage."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PROBE = "pgate"
SUM_PORT = "psum"

# Break each loop at its amplifier's input gates and put Middlebrook's two
# injections between those gates and the summing node, inside the whole channel
# so that every block carries its real load. The probe lives only here, so the
# same bench runs on the schematic and on the extracted blocks.
# loop name, block, its instance in the channel, summing node
LOOPS = [
    ("csa", "lintrel_csa", "xcsa", "IN"),
    ("gain", "lintrel_gain", "xgain", "x"),
]

# The blocks are their own extractions here, so the wiring between them comes from
# the channel's flat extraction: its capacitance on each net less the blocks' own.
WIRED_NETS = ["IN", "out1", "outsf", "out2"]
CHANNEL_PORTS = ("in hit vref vth vkrum ibcsa iff ibsf ibgain irep ibdisc itrim cal calrest injen mask "
                 "trim4 trim3 trim2 trim1 trim0 en vdd 0")


class ProbeError(RuntimeError):
    """The loop can't be broken or measured as asked."""


def joined_lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuations folded in."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt(text: str, name: str) -> list[str]:
    """The lines of one .subckt, from its header to its .ends."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1]
            raise ProbeError(f"{name}: no .ends")
    raise ProbeError(f"the netlist has no .subckt {name}")


def is_mos(words: list[str]) -> bool:
    """An instance line of a kit MOS: drain gate source body model ..."""
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return False
    model = next((w for w in words[1:] if "=" not in w and "fet" in w.lower()), "")
    return model != "" and words.index(model) == 5


def probed(lines: list[str], node: str) -> tuple[list[str], list[str], int]:
    """The subcircuit with every MOS gate on `node` moved to the probe node.

    Returns the new lines (subcircuit renamed NAME_lb), the ports it adds, and how
    many gates were moved.
    """
    header = lines[0].split()
    name, ports = header[1], header[2:]
    added = ([] if node.lower() in (p.lower() for p in ports) else [node]) + [PROBE]
    out = [" ".join([".subckt", f"{name}_lb", *ports, *added])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if is_mos(words) and words[2].lower() == node.lower():
            words[2] = PROBE
            moved += 1
            line = " ".join(words)
        out.append(line)
    if moved == 0:
        raise ProbeError(f"{name}: no MOS gate on {node}, so the loop can't be broken there")
    return out, added, moved


def net_capacitance(lines: list[str], net: str) -> float:
    """Farads of every capacitor with a terminal on `net` in one subcircuit."""
    total = 0.0
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c" and net.lower() in (w.lower() for w in words[1:3]):
            try:
                total += float(words[3])
            except ValueError:
                raise ProbeError(f"capacitor {words[0]}: value {words[3]!r} is not a plain number") from None
    return total


def wire_loads(netlist_text: str, channel: list[str], nets: list[str]) -> dict[str, float]:
    """Each net's wiring in the channel's extraction, less what its blocks' own extractions hold.

    `channel` is the schematic's lintrel_channel, which says which block port is on each net.
    """
    flat = subckt(netlist_text, "lintrel_channel")
    loads = {}
    for net in nets:
        own = 0.0
        for line in channel[1:]:
            words = line.split()
            if not words or words[0][0].lower() != "x":
                continue
            block = subckt(netlist_text, words[-1])
            ports = block[0].split()[2:]
            for port, wired in zip(ports, words[1:-1]):
                if wired.lower() == net.lower():
                    own += net_capacitance(block, port)
        loads[net] = max(net_capacitance(flat, net) - own, 0.0)
    return loads


def channel_with(block: str, instance: str, added: list[str], loads: dict[str, float]) -> list[str]:
    """The channel with one block replaced by its probed copy; ports PSUM and PGATE added,
    and the wiring `loads` from each net to VSS."""
    lines = subckt((ROOT / "netlists/lintrel_channel.sp").read_text(), "lintrel_channel")
    out = [lines[0].replace("lintrel_channel", "lintrel_channel_lb", 1) + f" {SUM_PORT} {PROBE}"]
    found = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == instance and words[-1].lower() == block:
            extra = [SUM_PORT if a != PROBE else PROBE for a in added]
            line = " ".join(words[:-1] + extra + [f"{block}_lb"])
            found = True
        if words and words[0].lower() == ".ends":
            out += [f"cwire_{net} {net} VSS {farads:.4g}" for net, farads in loads.items()]
        out.append(line)
    if not found:
        raise ProbeError(f"lintrel_channel has no instance {instance} of {block}")
    return out


def deck(loop: str, block_lines: list[str], channel_lines: list[str], summing_outside: str,
         header: str, netlist: str, leak: float) -> str:
    """An ngspice deck with two .ac runs, voltage then current injection."""
    return "\n".join([
        f"* stability: {loop} loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *block_lines,
        *channel_lines,
        f'.include "{ROOT}/benches/sensor.inc"',
        f".param q=0 leak={leak:g}",
        f"xch {CHANNEL_PORTS} {summing_outside} {PROBE} lintrel_channel_lb",
        f"vprobe {PROBE} {summing_outside} dc 0 ac 1",
        f"iprobe 0 {summing_outside} dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        "ac dec 40 10 10g",
        f"wrdata {loop}_v.txt v({summing_outside}) v({PROBE}) i(vprobe)",
        "alter @vprobe[acmag]=0",
        "alter @iprobe[acmag]=1",
        "ac dec 40 10 10g",
        f"wrdata {loop}_i.txt v({summing_outside}) v({PROBE}) i(vprobe)",
        ".endc",
        ".end",
        "",
    ])


def read_complex(path: Path, columns: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and `columns` complex vectors from ngspice's wrdata (single scale)."""
    if not path.is_file():
        raise ProbeError(f"{path.name} is missing: the .ac run wrote nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ProbeError(f"{path.name}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 1 + 2 * columns:
        raise ProbeError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected 1 + 2 x {columns}")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], values.T


def loop_gain(va_v, vb_v, ivs_i):
    """Middlebrook's loop gain from the two injections.

    The series source runs from the summing side a to the gate side b
    (v(b) = v(a) + Vx); ngspice's i(vprobe) flows from b to a inside the source,
    so the current from a into the gates is -i(vprobe). The shunt source injects
    1 into a. Tv = -v(a)/v(b) (voltage run), Ti = (1 - i)/i (current run).
    """
    tv = -va_v / vb_v
    i_gate = -ivs_i
    ti = (1.0 - i_gate) / i_gate
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, gain) -> tuple[float, float]:
    """(least phase margin in degrees, its crossover frequency in Hz).

    The phase is unwrapped from the lowest frequency, where a loop with negative
    feedback has a phase near 0 (modulo 360); each fall of |T| through 1 is a
    crossover, and the least margin over them is returned.
    """
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    if freq.size < 2 or freq.size != gain.size or not np.all(np.isfinite(gain)):
        raise ProbeError("the loop gain is empty, of unequal length or not finite")
    if np.any(np.diff(freq) <= 0):
        raise ProbeError("the frequencies do not rise")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise ProbeError(f"the loop gain's phase at {freq[0]:g} Hz is {np.degrees(phase[0]):.0f} deg: "
                         "positive feedback, or the probe is turned round")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ProbeError(f"|T| is {magnitude[0]:.3g} at {freq[0]:g} Hz: no loop gain to cross over")
    found = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        lf = np.log(freq[k:k + 2])
        lm = np.log(magnitude[k:k + 2])
        share = (0 - lm[0]) / (lm[1] - lm[0])
        crossing = np.exp(lf[0] + share * (lf[1] - lf[0]))
        at = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((180.0 + np.degrees(at), crossing))
    if not found:
        raise ProbeError(f"|T| stays above 1 up to {freq[-1]:g} Hz: no crossover in the sweep")
    return min(found)


def measure(loop: str, block: str, instance: str, node: str, folder: Path,
            header: str, netlist: str, leak: float) -> dict[str, float]:
    """Build, run and read one loop's deck."""
    netlist_text = Path(netlist).read_text()
    block_lines, added, moved = probed(subckt(netlist_text, block), node)
    print(f"stability: {loop}: {moved} gate(s) on {node} moved to the probe", flush=True)
    channel = subckt((ROOT / "netlists/lintrel_channel.sp").read_text(), "lintrel_channel")
    loads = wire_loads(netlist_text, channel, WIRED_NETS)
    print(f"stability: {loop}: the channel's wiring added: "
          + ", ".join(f"{net} {farads * 1e15:.2f} fF" for net, farads in loads.items()), flush=True)
    outside = "in" if node.lower() == "in" else SUM_PORT
    text = deck(loop, block_lines, channel_with(block, instance, added, loads), outside, header, netlist, leak)
    path = folder / f"stability_{loop}.sp"
    path.write_text(text)
    log = folder / f"stability_{loop}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|transient op", body):
        raise ProbeError(f"ngspice failed on {path.name} (see {log.name})")
    freq, (va_v, vb_v, _) = read_complex(folder / f"{loop}_v.txt", 3)
    freq_i, (_, _, ivs_i) = read_complex(folder / f"{loop}_i.txt", 3)
    if freq.size != freq_i.size or not np.allclose(freq, freq_i):
        raise ProbeError("the two .ac runs have different frequencies")
    gain = loop_gain(va_v, vb_v, ivs_i)
    pm, fc = phase_margin(freq, gain)
    return {f"{loop}_pm_deg": pm, f"{loop}_fc_mhz": fc / 1e6,
            f"{loop}_dc_db": 20 * np.log10(abs(gain[0]))}


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"stability: {missing} is not set (run it through signoff)", file=sys.stderr)
        return 2
    leak = float(os.environ.get("SIGNOFF_LEAK", "0") or 0)
    try:
        for loop, block, instance, node in LOOPS:
            for name, value in measure(loop, block, instance, node, folder, header, netlist, leak).items():
                print(f"{name} = {value:.6g}")
    except ProbeError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
