# Lintrel

Lintrel is one readout channel of a hybrid-pixel particle-tracking chip, on the
SKY130 process: a 150 fF sensor pixel delivers 1 to 30 fC of electrons and the
channel turns it into a discriminator hit, with an untrimmed threshold dispersion
of at most 250 electrons (the specification, section "The brief"). The second
stage's feedback transistor takes its gate from a replica-biased cell that tracks
VREF, so the classic two-stage front end's low-frequency oscillation, which comes
from a feedback gate voltage set a fixed step below VREF, has no setting to come
from. The five blocks are hand-written SPICE on the kit's transistors and MIM
capacitors; there is no logic.

```
          sensor (bench)                      AC coupling         discriminator input (all figures here)
            |                                     |                        |
 IN --+-- [csa] -- OUT1 -- [sf] -- OUTSF --||-- X --[gain]-- OUT2 ---------+--[disc]-- HIT
      |    NMOS-input folded       PMOS lvt    Cc   | OTA, + at VREF        |   vs VTH
   Cdet,   cascode; Cf1 in         follower         | Cf2 and Mfb2 in       |
   Q, Ileak parallel with the                       | feedback, X to OUT2   |
           Krummenacher pair (IFF, VKRUM)           |                       |
                                      [replica] --VFB2 (gate of Mfb2), from VREF and IREP
```

## Results

Run: `signoff run signoff/lintrel.toml` (signoff 1.6c, the command that `make test` and
CI run) on 2026-12-23, on the **schematic** netlists of this commit (no block is drawn
or extracted yet, so rows the specification marks "extracted" are judged on the
schematic), at every corner of the locked limits file (tt 1.80 V 27 C, ss_cold 1.62 V
-20 C, ss_hot 1.62 V 70 C, ff_cold 1.98 V -20 C) and with signoff's fixed mismatch
seeds. Its last line: **SIGNOFF OPEN** (everything that failed stands in
`signoff/pending`: only model_peak, whose Verilog-A model is not built). The planted
faults: 3 of 3 caught. The table is signoff's own (`build/signoff/lintrel/spec/table.md`):
the specification's rows first, then the project's; "(stretch)" rows print a figure and
gate nothing; "Worst" is the value farthest from the limit, "Where" its corner and
conditions.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rise to 90% of peak at 4 fC, extracted, every corner | at most 60 | 43.015 | ns | ss_hot leak=0 q=4e-15 | 34.229 | 43.015 | met on the schematic |
| Charge gain at 2 fC, extracted, every corner | at least 80, at most 160 | 148.83 | mV/fC | ff_cold leak=0 q=2e-15 | 113.25 | 148.83 | met on the schematic |
| Threshold sigma before trim at a 2000-electron threshold, mismatch at typical | at most 250 | 152.7 | e | tt, sigma of 100 samples | 152.7 | 152.7 | met on the schematic |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA leakage, extracted, every corner | at most 2 | 0.736 | mV | ss_hot leak=2e-08 q=3e-14 | 0.032 | 0.736 | met on the schematic |
| No oscillation after 30 fC with 20 nA leakage, extracted, every corner | at most 0.5 | 0 | mV | tt leak=2e-08 q=3e-14 | 0 | 0 | met on the schematic |
| No oscillation after 30 fC with 20 nA leakage in every mismatch sample | at most 0.5 | 0.001 | mV | tt leak=2e-08 q=3e-14 sample 21 | 0 | 0.001 | met on the schematic |
| Baseline shift for leakage from 0 to 20 nA, every corner | at most 10 | 0 | mV | tt | 0 | 0 | met on the schematic |
| ENC at 150 fF with no leakage, worst corner | at most 250 | 207.35 | e rms | ss_hot leak=0 | 164.79 | 207.35 | met on the schematic |
| ENC at 150 fF with no leakage, typical (stretch) | at most 150 | 185.05 | e rms | tt leak=0 | 185.05 | 185.05 | missed on the schematic (stretch) |
| Channel power at typical | at most 55 | 45.829 | uW | tt | 45.829 | 45.829 | met on the schematic |
| Model peak at 4 fC against the extracted transistors | at most 10 |  | % |  |  |  | not measured |
| The whole chain at tt: 1, 2, 4 and 30 fC each fire HIT (1 = fired) | at least 1 | 1 |  | tt leak=0 q=1e-15 | 1 | 1 | met on the schematic |
| The whole chain at tt: charge gain at 2 fC inside the specification's 80 to 160 mV/fC | at least 80, at most 160 | 130.8 | mV/fC | tt leak=0 q=2e-15 | 130.8 | 130.8 | met on the schematic |
| The whole chain at tt: rise to 90% at 4 fC inside the specification's 60 ns | at most 60 | 38.004 | ns | tt leak=0 q=4e-15 | 38.004 | 38.004 | met on the schematic |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA, at tt (the planted faults' target) | at most 2 | 0.143 | mV | tt leak=2e-08 q=3e-14 | 0.143 | 0.143 | met on the schematic |
| Charge gain at 2 fC with 20 nA of leakage, every corner (review R3, R6) | at least 80, at most 160 | 152.67 | mV/fC | ff_cold leak=2e-08 q=2e-15 | 115.1 | 152.67 | met on the schematic |
| EN low, bias currents off: current from VDD (power-down) | at most 10 | 0.63285 | nA | ss_hot | 0.11905 | 0.63285 | met on the schematic (stretch) |
| EN low: HIT held low | at most 10 | 0.001067 | mV | ss_hot | 5.7071e-06 | 0.001067 | met on the schematic (stretch) |
| R1: Krummenacher slope Gf at balance (budget 120 to 133 nS) | at least 120, at most 133 | 112.93 | nS | ss_hot | 112.93 | 136.43 | missed on the schematic (stretch) |
| R1: Krummenacher plateau, current into IN at OUT1 - VKRUM = +0.6 V (budget >= 55 nA) | at least 55 | 58.604 | nA | ss_cold | 58.604 | 63.271 | met on the schematic (stretch) |
| R1: current into IN rises with OUT1 (1 = negative feedback) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic (stretch) |
| R2: least Vds - Vdsat over the saturated devices, 0 and 20 nA (budget >= 50 mV) | at least 50 | 111.9 | mV | ss_cold leak=2e-08 | 111.9 | 122.7 | met on the schematic (stretch) |
| R3: VDD - OUTSF at rest, 0 and 20 nA | at least 50 | 549.22 | mV | ss_cold leak=2e-08 | 549.22 | 1185.8 | met on the schematic (stretch) |
| R3: follower slope over OUT1 + 0.3 V (budget >= 0.85) | at least 0.85 | 0.9528 |  | tt | 0.9528 | 0.95638 | met on the schematic (stretch) |
| R3: VDD - OUTSF - source Vdsat at OUT1 + 0.3 V (budget >= 50 mV) | at least 50 | 281.27 | mV | ss_cold | 281.27 | 799.75 | met on the schematic (stretch) |
| R4: Rfb2 at 1.62, 1.80 and 1.98 V with the bench's pin shunts (budget 4 to 6.5 MOhm) | at least 4, at most 6.5 | 5.1727 | MOhm | tt vdd=1.98 | 5.1727 | 5.2117 | met on the schematic (stretch) |
| R4: how far the bench's 100 MOhm pin shunts move Rfb2, 1.62 to 1.98 V | at most 5 | 2.3676 | % | tt vdd=1.98 | 1.783 | 2.3676 | met on the schematic (stretch) |
| R4: how far the bench's pin shunts move the Krummenacher tail, 1.62 to 1.98 V | at most 5 | 2.1006 | % | tt vdd=1.98 | 1.5286 | 2.1006 | met on the schematic (stretch) |
| R5: least VFB2 over VREF 0.9 to 1.3 V (budget >= 0.3 V) | at least 0.3 | 0.38203 | V | ss_cold | 0.38203 | 0.56851 | met on the schematic (stretch) |
| R5: least Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at least 4 | 4.8863 | MOhm | ff_cold | 4.8863 | 5.4155 | met on the schematic (stretch) |
| R5: largest Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at most 6.5 | 5.5677 | MOhm | ss_hot | 4.9383 | 5.5677 | met on the schematic (stretch) |
| R5: recovery at ff_cold with VREF 0.9 and 1.1 V, 30 fC and 20 nA | at most 2 | 0.032 | mV | ff_cold leak=2e-08 q=3e-14 vref=1.1 | 0.0301 | 0.032 | met on the schematic (stretch) |
| R7: preamplifier feedback time constant tf = Cf1/Gf (budget 150 to 170 ns) | at least 150, at most 170 | 110.36 | ns | ff_cold | 110.36 | 204.98 | missed on the schematic (stretch) |
| R7: gain-stage time constant t2 = Rfb2 Cf2 (budget 80 to 135 ns) | at least 80, at most 135 | 135.24 | ns | ss_hot | 89.939 | 135.24 | missed on the schematic (stretch) |
| R7: the charge gain that the .ac's shaping predicts (to set beside gain_2fc) | at least 80, at most 160 | 91.29 | mV/fC | ss_hot | 91.29 | 123.1 | met on the schematic (stretch) |
| R8: recovery at ss_hot with IREP swept -50% and +50% | at most 2 | 9.008 | mV | ss_hot irep=2.5e-07 leak=2e-08 q=3e-14 | 0.161 | 9.008 | missed on the schematic (stretch) |
| R9: ENC with the largest device contributions printed (noise bench's post script), at every corner | at most 175 | 207.35 | e rms | ss_hot leak=0 | 164.79 | 207.35 | missed on the schematic (stretch) |
| R10: oscillation figure with trap and with gear, their difference (budget <= 0.05 mV) | at most 0.05 | 0 | mV | tt leak=2e-08 q=3e-14 | 0 | 0 | met on the schematic (stretch) |
| Case 1 of the second review: HIT edges after 0.5, 1 and 30 fC with 0.18 fF from HIT to IN (1 = clean) | at least 1, at most 1 | 1 |  | tt chit=1.8e-16 leak=0 q=5e-16 | 1 | 1 | met on the schematic (stretch) |

What is still open, and why, is `signoff/pending` (make test prints it); the review's
findings and their runs are `docs/review.md`; each failure met on the way is in
`docs/design-notes.md`.

## Set up and run

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (`sky130A`), Python 3.11
with `venv`, and **`signoff`**, the sign-off command of this machine, which the project
does not carry: it judges every row below. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

    make sim      # one 4 fC pulse at tt: the figures and build/sim/pulse.png (OUT1, OUT2, HIT)
    make test     # pytest, make corners, signoff run signoff/lintrel.toml, the pending list

`make test` is what CI runs (`.ci/run` installs what it uses first). The first make
builds a Python virtual environment in `.venv` (numpy, scipy, pytest, matplotlib, gdstk).

## The user's targets

| target | what it does |
|---|---|
| `make sim CORNER=tt TEMP=27 Q=4fC LEAK=0n` | the pulse bench on the channel: rise, gain, hit, and a plot of OUT1, OUT2 and HIT in `build/sim/pulse.png`. CORNER is a process (`tt`, `ss`, `ff`: run at the supply and R/C of its locked corner, `ss_hot` and `ff_cold`, at TEMP, 27 C unless given) or a corner of the locked limits file (`tt`, `ss_cold`, `ss_hot`, `ff_cold`: at its own temperature unless TEMP is given). Q takes a charge with its unit (`4fC`, 0 to 100 fC), LEAK a current with its unit (`20n`, `20nA`, 0 to 100 nA), TEMP -40 to 125 C. A malformed or out-of-range value is refused with a one-line error and a non-zero exit. |
| `make corners Q=2fC LEAK=20n` | the pulse bench at every locked corner |
| `make mc` | the mismatch rows at tt with signoff's fixed seeds: threshold (100 samples) and recovery (30 samples) |
| `make test` | pytest, `make corners Q=2fC LEAK=20n` (the project row gain_2fc_leak's bench by hand), `signoff run signoff/lintrel.toml`, and `signoff/pending`; fails on SIGNOFF FAIL or ERROR |
| `make gmid` | rebuilds the gm/ID tables `tools/gmid/*.csv` from the kit |
| `make layout`, `make pex`, `make model`, `make datasheet` | not built yet: each says so, exits non-zero, and stands in `signoff/pending` |

## What is where

```
netlists/   one block a file (lintrel_csa, _sf, _gain, _replica, _disc) and lintrel_channel,
            which wires them and is included by the benches
benches/    sensor.inc (the sensor and bias model), channel.inc, one deck a question, and
            the post scripts that read what a deck wrote
signoff/    lintrel.toml (the sign-off configuration), lintrel.limits.toml (the locked
            copy of the specification's rows), pending (what is still open, and why)
tools/      gmid.py and its tables tools/gmid/*.csv (generated, with the generator);
            sim.py (make sim, corners, mc)
tests/      pytest of the project's Python; faults/ (the planted faults, as patches)
docs/       design-notes.md (failures met: cause, fix), review.md (the design review's
            findings: run, result)
```

Every device in a netlist cites the gm/ID table row its size came from, as
`[gmid DEVICE L=.. gm/ID=..]`. Each bench runs by hand too: `cd benches && ngspice -b
pulse.sp` (tt, the defaults on its `.param` lines); `signoff sim signoff/lintrel.toml
BENCH --corner C` runs it at a corner with the kit's corner files.
