# Lintrel

Lintrel is one readout channel of a hybrid-pixel particle-tracking chip, on the
SKY130 process. A 150 fF sensor pixel delivers 1 to 30 fC of electrons, and the
channel turns that charge into a discriminator hit with an untrimmed threshold
dispersion of at most 250 electrons (the specification, section "Requirements").
The second stage's feedback transistor takes its gate from a replica-biased cell
that tracks VREF. The classic two-stage front end breaks into a low-frequency
oscillation when its feedback gate is set too close to VREF, and in Lintrel there
is no such setting. The five blocks are hand-written SPICE on the kit's transistors
and MIM capacitors, and there is no logic.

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

Run: `signoff run signoff/lintrel.toml` (signoff 1.6c, as `make test` and CI run it) on
2026-12-23, at every corner of the locked limits file (tt 1.80 V 27 C, ss_cold 1.62 V
-20 C, ss_hot 1.62 V 70 C, ff_cold 1.98 V -20 C) and with signoff's fixed mismatch seeds.
The preamplifier, the gain stage and the discriminator are simulated from their
extracted layouts (Magic, capacitance only). The follower, the replica and the channel
that wires the five blocks are still schematics with estimated wire loads, so signoff
marks every channel row "on the schematic". Its last line is **SIGNOFF OPEN**: the only
failing row is model_peak, whose Verilog-A model is not built, and it stands in
`signoff/pending`. The three planted circuit faults are caught (3 of 3). Each drawn
block's own configuration (`signoff/lintrel_csa.toml`, `lintrel_gain.toml`,
`lintrel_disc.toml`) ends **SIGNOFF PASS**, with zero DRC errors in Magic and in the
kit's KLayout deck, an LVS match, the extraction, and its block row at every corner; the
planted layout fault in `lintrel_disc` is caught by LVS.

The table is signoff's own (`build/signoff/lintrel/spec/table.md`): the specification's
rows first, then the project's. A "(stretch)" row prints a figure and gates nothing.
"Worst" is the value farthest from the limit, and "Where" gives its corner and
conditions.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rise to 90% of peak at 4 fC, extracted, every corner | at most 60 | 43.269 | ns | ss_hot leak=0 q=4e-15 | 37.163 | 43.269 | met on the schematic |
| Charge gain at 2 fC, extracted, every corner | at least 80, at most 160 | 95.493 | mV/fC | ss_hot leak=0 q=2e-15 | 95.493 | 126.76 | met on the schematic |
| Threshold sigma before trim at a 2000-electron threshold, mismatch at typical | at most 250 | 196.06 | e | tt, sigma of 100 samples | 196.06 | 196.06 | met on the schematic |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA leakage, extracted, every corner | at most 2 | 0.229 | mV | ss_hot leak=2e-08 q=3e-14 | 0.019 | 0.229 | met on the schematic |
| No oscillation after 30 fC with 20 nA leakage, extracted, every corner | at most 0.5 | 0 | mV | tt leak=2e-08 q=3e-14 | 0 | 0 | met on the schematic |
| No oscillation after 30 fC with 20 nA leakage in every mismatch sample | at most 0.5 | 0.001 | mV | tt leak=2e-08 q=3e-14 sample 6 | 0 | 0.001 | met on the schematic |
| Baseline shift for leakage from 0 to 20 nA, every corner | at most 10 | 0 | mV | tt | 0 | 0 | met on the schematic |
| ENC at 150 fF with no leakage, worst corner | at most 250 | 240.11 | e rms | ss_hot leak=0 | 186.34 | 240.11 | met on the schematic |
| ENC at 150 fF with no leakage, typical (stretch) | at most 150 | 213.16 | e rms | tt leak=0 | 213.16 | 213.16 | missed on the schematic (stretch) |
| Channel power at typical | at most 55 | 50.931 | uW | tt | 50.931 | 50.931 | met on the schematic |
| Model peak at 4 fC against the extracted transistors | at most 10 |  | % |  |  |  | not measured |
| 1, 2, 4 and 30 fC each fire HIT, at typical (1 = fired) | at least 1 | 1 |  | tt leak=0 q=1e-15 | 1 | 1 | met on the schematic |
| 1 and 30 fC each fire HIT with 0 and 20 nA of leakage, every corner (1 = fired) | at least 1 | 1 |  | tt leak=0 q=1e-15 | 1 | 1 | met on the schematic |
| No charge, no hit, with 0 and 20 nA of leakage, every corner (0 = quiet) | at most 0 | 0 |  | tt leak=0 q=0 | 0 | 0 | met on the schematic |
| Preamplifier loop (Cf1 and Krummenacher) phase margin, 0 and 20 nA, every corner | at least 45 | 55.326 | deg | ss_hot leak=2e-08 | 55.326 | 59.652 | met on the schematic |
| Gain-stage loop (Cf2 and Mfb2) phase margin, every corner | at least 45 | 55.713 | deg | ss_cold | 55.713 | 57.489 | met on the schematic |
| Gain of a 2 fC hit 10 us after power-up from 0 V, 0 and 20 nA, every corner | at least 80, at most 160 | 95.621 | mV/fC | ss_hot leak=0 | 95.621 | 130.57 | met on the schematic |
| Gain of a 2 fC hit 10 us after EN rises, 0 and 20 nA, every corner | at least 80, at most 160 | 95.621 | mV/fC | ss_hot leak=0 | 95.621 | 130.57 | met on the schematic |
| Gain of a 2 fC hit 10 us after power-up from 0 V with 20 nA, in every mismatch sample | at least 80, at most 160 | 108.81 | mV/fC | tt leak=2e-08 sample 14 | 108.81 | 125.79 | met on the schematic |
| Nominal threshold with no mismatch, at tt (2000 e set by vthr) | at least 1900, at most 2100 | 1993.4 | e | tt | 1993.4 | 1993.4 | met on the schematic |
| Rise to 90% of peak at 1, 2, 4 and 8 fC, every corner | at most 60 | 58.432 | ns | ss_hot leak=0 q=8e-15 | 29.98 | 58.432 | met on the schematic |
| Rise at OUT2 firing against quiet, 1 and 4 fC, every corner | at most 5 | 1.086 | ns | ss_hot leak=0 q=4e-15 | 0.403 | 1.086 | met on the schematic |
| Gain at OUT2 firing against quiet, 1 and 4 fC, every corner | at most 3 | 1.419 | % | ff_cold leak=0 q=1e-15 | 0.33748 | 1.419 | met on the schematic |
| Net Krummenacher current into IN at OUT1 - VKRUM = -0.6 V, every one of 100 samples | at least -200, at most -5 | -14.647 | nA | tt sample 74 | -46.476 | -14.647 | met |
| OUT2 within 2 mV of its baseline after EN rises, 0 and 20 nA, every corner | at most 9 | 5.7218 | us | ss_cold leak=2e-08 | 4.7264 | 5.7218 | met on the schematic (stretch) |
| HIT's rising edges during the 9 us after power-up (printed; a channel may fire while it starts) | at most 20 | 3 |  | tt leak=0 | 3 | 3 | met on the schematic (stretch) |
| HIT's rising edges during the 9 us after EN rises (printed) | at most 20 | 3 |  | tt leak=2e-08 | 2 | 3 | met on the schematic (stretch) |
| Loop crossover frequencies (printed): preamplifier | at least 1 | 39.075 | MHz | ss_hot leak=0 | 39.075 | 45.017 | met on the schematic (stretch) |
| Loop crossover frequencies (printed): gain stage | at least 1 | 9.2562 | MHz | ss_hot | 9.2562 | 11.223 | met on the schematic (stretch) |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA, at tt (the planted faults' target) | at most 2 | 0.068 | mV | tt leak=2e-08 q=3e-14 | 0.068 | 0.068 | met on the schematic |
| Charge gain at 2 fC with 20 nA of leakage, every corner (review R3, R6) | at least 80, at most 160 | 97.247 | mV/fC | ss_hot leak=2e-08 q=2e-15 | 97.247 | 130.32 | met on the schematic |
| EN low, bias currents off: current from VDD (power-down) | at most 10 | 0.76681 | nA | ss_hot | 0.2253 | 0.76681 | met on the schematic (stretch) |
| EN low: HIT held low | at most 10 | 0.001067 | mV | ss_hot | 5.7071e-06 | 0.001067 | met on the schematic (stretch) |
| R1: Krummenacher slope Gf at balance (budget 120 to 133 nS) | at least 120, at most 133 | 137.55 | nS | ss_cold | 117.62 | 137.55 | missed (stretch) |
| R1: Krummenacher plateau, current into IN at OUT1 - VKRUM = +0.6 V (budget >= 55 nA) | at least 55 | 60.452 | nA | ss_cold | 60.452 | 62.353 | met (stretch) |
| R1: current into IN rises with OUT1 (1 = negative feedback) | at least 1 | 1 |  | tt | 1 | 1 | met (stretch) |
| R2: least Vds - Vdsat over the saturated devices, 0 and 20 nA (budget >= 50 mV) | at least 50 | 112.8 | mV | ff_cold leak=0 | 112.8 | 127.8 | met on the schematic (stretch) |
| R3: VDD - OUTSF at rest, 0 and 20 nA | at least 50 | 503.06 | mV | ss_cold leak=2e-08 | 503.06 | 1107.7 | met on the schematic (stretch) |
| R3: follower slope over OUT1 + 0.3 V (budget >= 0.85) | at least 0.85 | 0.9528 |  | tt | 0.9528 | 0.95638 | met on the schematic (stretch) |
| R3: VDD - OUTSF - source Vdsat at OUT1 + 0.3 V (budget >= 50 mV) | at least 50 | 281.27 | mV | ss_cold | 281.27 | 799.75 | met on the schematic (stretch) |
| R4: Rfb2 at 1.62, 1.80 and 1.98 V with the bench's pin shunts (budget 4 to 6.5 MOhm) | at least 4, at most 6.5 | 5.2185 | MOhm | tt vdd=1.98 | 5.2185 | 5.259 | met on the schematic (stretch) |
| R4: how far the bench's 100 MOhm pin shunts move Rfb2, 1.62 to 1.98 V | at most 5 | 2.4105 | % | tt vdd=1.98 | 1.8155 | 2.4105 | met on the schematic (stretch) |
| R4: how far the bench's pin shunts move the Krummenacher tail (its plateau), 1.62 to 1.98 V | at most 5 | 2.1198 | % | tt vdd=1.98 | 1.5352 | 2.1198 | met (stretch) |
| R5: least VFB2 over VREF 0.9 to 1.3 V (budget >= 0.3 V) | at least 0.3 | 0.38203 | V | ss_cold | 0.38203 | 0.56851 | met on the schematic (stretch) |
| R5: least Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at least 4 | 4.9463 | MOhm | ff_cold | 4.9463 | 5.4471 | met on the schematic (stretch) |
| R5: largest Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at most 6.5 | 5.6033 | MOhm | ss_hot | 5.0024 | 5.6033 | met on the schematic (stretch) |
| R5: recovery at ff_cold with VREF 0.9 and 1.1 V, 30 fC and 20 nA | at most 2 | 0.019 | mV | ff_cold leak=2e-08 q=3e-14 vref=1.1 | 0.0187 | 0.019 | met on the schematic (stretch) |
| R7: preamplifier feedback time constant tf = Cf1/Gf (budget 150 to 170 ns) | at least 150, at most 170 | 92.704 | ns | ff_cold | 92.704 | 163 | missed on the schematic (stretch) |
| R7: gain-stage time constant t2 = Rfb2 Cf2 (budget 80 to 135 ns) | at least 80, at most 135 | 73.628 | ns | ff_cold | 73.628 | 106.85 | missed on the schematic (stretch) |
| R7: the charge gain that the .ac's shaping predicts (to set beside gain_2fc) | at least 80, at most 160 | 92.61 | mV/fC | ss_hot | 92.61 | 121.3 | met on the schematic (stretch) |
| R8: recovery at ss_hot with IREP swept -50% and +50% | at most 2 | 2.674 | mV | ss_hot irep=2.5e-07 leak=2e-08 q=3e-14 | 0.038 | 2.674 | missed on the schematic (stretch) |
| R9: ENC with the largest device contributions printed (noise bench's post script), at every corner | at most 175 | 240.11 | e rms | ss_hot leak=0 | 186.34 | 240.11 | missed on the schematic (stretch) |
| R10: oscillation figure with trap and with gear, their difference (budget <= 0.05 mV) | at most 0.05 | 0 | mV | tt leak=2e-08 q=3e-14 | 0 | 0 | met on the schematic (stretch) |
| Case 1 of the second review: HIT edges after 0.5, 1 and 30 fC with 0.18 fF from HIT to IN (1 = clean) | at least 1, at most 1 | 0 |  | tt chit=1.8e-16 leak=0 q=5e-16 | 0 | 1 | missed on the schematic (stretch) |

What is still open, and why, is `signoff/pending` (`make test` prints it). The review
findings and the runs that cover them are in `doc/design_review.rst`, and every failure
met on the way, with its cause and fix, is in `doc/design-notes.md`. The results of the
crossings outside CI are in `doc/crossings.md`.

## Pins

The channel (`netlists/lintrel_channel.sp`) wires the five blocks. Its pins, with the
levels that the benches give them (`benches/sensor.inc`):

| Pin | Direction | Level or bias |
|---|---|---|
| IN | in/out | sensor node; electrons draw current out of it; rests near 0.6 V |
| HIT | out | rail to rail, high while OUT2 is below VTH; 10 fF load |
| VREF | in | 1.10 V through 10 kOhm (0.9 to 1.3 V); the gain stage's reference |
| VTH | in | VREF - 35.9 mV, 2000 electrons at the extracted typical gain, through 10 kOhm |
| VKRUM | in | 0.35 V through 10 kOhm; gates only |
| IBCSA | in | 1.0 uA into the pin |
| IFF | in | 0.6 uA into the pin, divided 10:1 to the 60 nA Krummenacher tail |
| IBSF | in | 0.25 uA into the pin |
| IBGAIN | in | 0.35 uA into the pin |
| IREP | in | 0.5 uA into the pin, divided 70:1 to the replica's 7.6 nA |
| IBDISC | in | 0.4 uA into the pin |
| EN | in | static enable; low turns every branch off, holds HIT low and leaves no node floating |
| VDD, VSS | supply | 1.62 to 1.98 V |

Each current pin is fed from VDD by an ideal source with 100 MOhm and 1 pF beside it,
and each voltage pin through 10 kOhm with 1 pF. The blocks' own ports:

| Block | Ports | Drawn |
|---|---|---|
| `lintrel_csa` | IN OUT1 VKRUM IBCSA IFF EN VDD VSS | yes, 11,065 um^2 |
| `lintrel_sf` | OUT1 OUTSF IBSF EN VDD VSS | no |
| `lintrel_gain` | OUTSF OUT2 VREF VFB2 IBGAIN EN VDD VSS | yes, 2,754 um^2 |
| `lintrel_replica` | VREF VFB2 IREP EN VDD VSS | no |
| `lintrel_disc` | OUT2 VTH HIT IBDISC EN VDD VSS | yes |

## Layout

The three drawn blocks come from one gdstk script, `layout/draw.py`, with the unit
devices, taps, MIM units, vias and labels of `layout/units.py` and one drawing a block
(`layout/csa.py`, `gain.py`, `disc.py`). Matched groups are drawn from the schematic's
own unit devices: the input pairs as ABBA or cross-coupled quads, the current-source
rows interdigitated around their diodes, and dummies at the row ends. `make layout`
writes `build/gds/<block>.gds`; signoff checks each with Magic's full DRC, the kit's
KLayout deck and netgen LVS, and extracts its capacitance. The pictures below are
written by `make layout-png`.

| lintrel_csa | lintrel_gain | lintrel_disc |
|---|---|---|
| ![lintrel_csa](doc/img/lintrel_csa.png) | ![lintrel_gain](doc/img/lintrel_gain.png) | ![lintrel_disc](doc/img/lintrel_disc.png) |

## Set up and run

You need ngspice, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`
(`sky130A`), Python 3.11 with `venv`, and `signoff`, the sign-off command of this
machine, which the project does not carry. signoff judges every row of the table above.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

    make sim      # one 4 fC pulse at tt on the schematic: figures and build/sim/pulse.png
    make test     # pytest, the layouts, make corners, signoff run on every configuration

`make test` is what CI runs (`.ci/run` installs what it uses first). The first make
builds a Python virtual environment in `.venv` (numpy, scipy, pytest, matplotlib, gdstk).

| Target | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 Q=4fC LEAK=0n` | the pulse bench on the schematic channel: rise, gain, hit, and a plot of OUT1, OUT2 and HIT in `build/sim/pulse.png`. CORNER is a process (`tt`, `ss`, `ff`, run at the supply and R/C of its locked corner, `ss_hot` and `ff_cold`, and at TEMP, 27 C unless given) or a corner of the locked limits file (`tt`, `ss_cold`, `ss_hot`, `ff_cold`, at its own temperature unless TEMP is given). Q takes a charge with its unit (`4fC`, 0 to 100 fC), LEAK a current with its unit (`20n`, `20nA`, 0 to 100 nA), TEMP -40 to 125 C. A malformed or out-of-range value is refused with a one-line error and a non-zero exit. |
| `make layout` | draws the preamplifier, gain stage and discriminator into `build/gds` |
| `make pex CORNER=ss TEMP=-20` | the same pulse bench with the drawn blocks extracted (it runs `make layout` first); the plot goes to `build/pex/pulse.png` |
| `make corners Q=2fC LEAK=20n` | the pulse bench at every locked corner, drawn blocks extracted |
| `make mc` | the threshold (100 samples) and recovery (30 samples) benches at tt with signoff's fixed seeds |
| `make crossings` | each block's shortest bench at the corners that the sign-off corners leave out (`corners/crossings.toml`); not part of CI |
| `make test` | pytest, `make corners Q=2fC LEAK=20n`, `signoff run` on every configuration in `signoff/`, and the pending list; fails if any run ends in FAIL or ERROR |
| `make gmid` | rebuilds the gm/ID tables `tools/gmid/*.csv` from the kit |
| `make layout-png` | rewrites the layout pictures in `doc/img` |
| `make model`, `make datasheet` | not built yet: each says so, exits non-zero, and stands in `signoff/pending` |

Each bench runs by hand too: `cd benches && ngspice -b pulse.sp` (tt, the defaults on
its `.param` lines). `signoff sim signoff/lintrel.toml BENCH --corner C` runs it at a
corner with the kit's corner files.

## Benches

| Bench | What it prints |
|---|---|
| `pulse` | `gain_mv_fc` (OUT2's excursion over Q), `rise_ns` (injection to 90 % of it), `hit` |
| `recovery` | `settle_mv` (largest distance from the baseline from 2 us after a 30 fC hit), `osc_mv` (peak to peak over the last 2 us of 10 us), both voided unless a 2 fC calibration charge shows 40 mV/fC or more and HIT fires |
| `leak` | `shift_mv`, OUT2's settled shift from 0 to 20 nA, built on a 2 fC hit |
| `noise` | `enc_e`, integrated output noise at OUT2 over the charge gain; the largest device contributions |
| `offset` | `thr_e`, the firing charge of one mismatch sample for the nominal threshold |
| `power` | `power_uw` from an idle transient |
| `stability` | `csa_pm_deg`, `gain_pm_deg` and the crossovers: Middlebrook's two injections at each amplifier's input gates, inside the whole channel (`benches/stability.py`) |
| `startup` | `power_mv_fc` and `enable_mv_fc` (2 fC, 10 us after power-up from 0 V and after EN rises), each printed only when HIT was low over the 1 us before the charge and fired for it; HIT's edges and OUT2's settling time during start-up |
| `kickback` | `rise_diff_ns`, `gain_diff_pct`: OUT2 with HIT firing against the threshold out of reach |
| `krum`, `headroom`, `sfdc`, `replica`, `bias`, `ac`, `method`, `enable`, `coupling` | the review's checks (`doc/design_review.rst`) |
| `csa_step`, `gain_step`, `disc_step` | one block alone, for its own configuration `signoff/<block>.toml` |

## What is where

```
netlists/   one block a file and lintrel_channel, which wires them
benches/    sensor.inc (the sensor and bias model), channel.inc, one deck a question,
            and the scripts that read what a deck wrote
layout/     the gdstk drawing of the three drawn blocks
signoff/    lintrel.toml (the channel), lintrel_csa/_gain/_disc.toml (each drawn block),
            corners.toml, lintrel.limits.toml (the locked rows), pending
corners/    crossings.toml, the corners that CI does not run
tools/      gmid.py and its generated tables tools/gmid/*.csv; sim.py (make sim, pex, corners, mc)
tests/      pytest of the project's Python; faults/ (the planted faults, as patches)
doc/        design_review.rst, design-notes.md, crossings.md, img/ (layout pictures)
```

Every amplifying or mirror device in a netlist cites the gm/ID table row its size came
from, as `[gmid DEVICE L=.. gm/ID=..]`.
