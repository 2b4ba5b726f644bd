# Lintrel

Lintrel is one readout channel of a hybrid-pixel particle-tracking chip, on the
SKY130 process. A 150 fF sensor pixel delivers 1 to 30 fC of electrons, and the
channel turns that charge into a discriminator hit with an untrimmed threshold
dispersion of at most 250 electrons (the specification, section "Requirements").
The second stage's feedback transistor takes its gate from a replica-biased cell
that tracks VREF. The classic two-stage front end breaks into a low-frequency
oscillation when its feedback gate is set too close to VREF, and in Lintrel there
is no such setting. A test charge can be injected through a small MIM capacitor on IN
(`lintrel_inj`), a 5-bit DAC trims each pixel's threshold (`lintrel_tdac`), and MASK
silences HIT with the channel biased. The seven blocks are hand-written SPICE on the
kit's transistors and MIM capacitors, and there is no logic yet.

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

The datasheet, `doc/datasheet.md`, is the user guide: pins, operating conditions,
results with their sources, and the curves (OUT2 at 1, 4 and 30 fC, gain against
charge, time over threshold and time walk, recovery, noise, layouts).

## Results

The table is signoff's own (`build/signoff/lintrel/spec/table.md`) from
`signoff run signoff/lintrel.toml` (signoff 1.6c), as `make test` runs it, in a clean-clone
`.ci/run` of commit 2f25478 on 2026-12-24, at every corner of the locked limits file (tt
1.80 V 27 C, ss_cold 1.62 V -20 C, ss_hot 1.62 V 70 C, ff_cold 1.98 V -20 C) with signoff's
fixed mismatch seeds. The specification's rows come first, then the project's. A
"(stretch)" row prints a figure and gates nothing. "Worst" is the value farthest from the
limit, and "Where" gives its corner and conditions.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rise to 90% of peak at 4 fC, extracted, every corner | at most 60 | 40.614 | ns | ss_hot leak=0 q=4e-15 | 34.839 | 40.614 | met |
| Charge gain at 2 fC, extracted, every corner | at least 80, at most 160 | 89.669 | mV/fC | ss_hot leak=0 q=2e-15 | 89.669 | 116.57 | met |
| Threshold sigma before trim at a 2000-electron threshold, mismatch at typical | at most 250 | 208.72 | e | tt, sigma of 100 samples | 208.72 | 208.72 | met |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA leakage, extracted, every corner | at most 2 | 0.821 | mV | ss_hot leak=2e-08 q=3e-14 | 0.169 | 0.821 | met |
| No oscillation after 30 fC with 20 nA leakage, extracted, every corner | at most 0.5 | 0.001 | mV | ss_cold leak=2e-08 q=3e-14 | 0 | 0.001 | met |
| No oscillation after 30 fC with 20 nA leakage in every mismatch sample | at most 0.5 | 0.002 | mV | tt leak=2e-08 q=3e-14 sample 14 | 0 | 0.002 | met |
| Baseline shift for leakage from 0 to 20 nA, every corner | at most 10 | 0 | mV | tt | 0 | 0 | met |
| ENC at 150 fF with no leakage, worst corner | at most 250 | 243.72 | e rms | ss_hot leak=0 | 191.28 | 243.72 | met |
| ENC at 150 fF with no leakage, typical (stretch) | at most 150 | 217.75 | e rms | tt leak=0 | 217.75 | 217.75 | missed (stretch) |
| Channel power at typical | at most 55 | 53.307 | uW | tt | 53.307 | 53.307 | met |
| Model peak at 4 fC against the extracted transistors | at most 10 | 3.2756 | % | ss_hot | 0.88915 | 3.2756 | met |
| 1, 2, 4 and 30 fC each fire HIT, at typical (1 = fired) | at least 1 | 1 |  | tt leak=0 q=1e-15 | 1 | 1 | met |
| 1 and 30 fC each fire HIT with 0 and 20 nA of leakage, every corner (1 = fired) | at least 1 | 1 |  | tt leak=0 q=1e-15 | 1 | 1 | met |
| No charge, no hit, with 0 and 20 nA of leakage, every corner (0 = quiet) | at most 0 | 0 |  | tt leak=0 q=0 | 0 | 0 | met |
| Preamplifier loop (Cf1 and Krummenacher) phase margin, 0 and 20 nA, every corner | at least 45 | 59.538 | deg | ss_hot leak=2e-08 | 59.538 | 64.075 | met |
| Gain-stage loop (Cf2 and Mfb2) phase margin, every corner | at least 45 | 57.88 | deg | ff_cold | 57.88 | 60.561 | met |
| Gain of a 2 fC hit 10 us after power-up from 0 V, 0 and 20 nA, every corner | at least 80, at most 160 | 89.924 | mV/fC | ss_hot leak=0 | 89.924 | 120.87 | met |
| Gain of a 2 fC hit 10 us after EN rises, 0 and 20 nA, every corner | at least 80, at most 160 | 89.925 | mV/fC | ss_hot leak=0 | 89.925 | 120.85 | met |
| Gain of a 2 fC hit 10 us after power-up from 0 V with 20 nA, in every mismatch sample | at least 80, at most 160 | 99.844 | mV/fC | tt leak=2e-08 sample 28 | 99.844 | 110.44 | met |
| Nominal threshold with no mismatch, at tt (2000 e set by vthr) | at least 1900, at most 2100 | 2029.5 | e | tt | 2029.5 | 2029.5 | met |
| Rise to 90% of peak at 1, 2, 4 and 8 fC, every corner | at most 60 | 55.285 | ns | ss_hot leak=0 q=8e-15 | 30.131 | 55.285 | met |
| Rise at OUT2 firing against quiet, 1 and 4 fC, every corner | at most 5 | 0.201 | ns | tt leak=0 q=4e-15 | 0.007 | 0.201 | met |
| Gain at OUT2 firing against quiet, 1 and 4 fC, every corner | at most 3 | 1.1765 | % | ff_cold leak=0 q=1e-15 | 0.03132 | 1.1765 | met |
| Net Krummenacher current into IN at OUT1 - VKRUM = -0.6 V, every one of 100 samples | at least -200, at most -5 | -14.231 | nA | tt sample 85 | -55.882 | -14.231 | met |
| OUT2 within 2 mV of its baseline after EN rises, 0 and 20 nA, every corner | at most 9 | 5.267 | us | ff_cold leak=0 | 4.0062 | 5.267 | met (stretch) |
| OUT2 within 2 mV of its baseline after power-up, 0 and 20 nA, every corner | at most 9 | 5.8479 | us | ss_cold leak=2e-08 | 3.9588 | 5.8479 | met (stretch) |
| HIT's rising edges during the 9 us after power-up (printed; a channel may fire while it starts) | at most 20 | 2 |  | tt leak=0 | 2 | 2 | met (stretch) |
| HIT's rising edges during the 9 us after EN rises (printed) | at most 20 | 3 |  | ff_cold leak=0 | 2 | 3 | met (stretch) |
| Loop crossover frequencies (printed): preamplifier | at least 1 | 32.843 | MHz | ss_hot leak=0 | 32.843 | 37.723 | met (stretch) |
| Loop crossover frequencies (printed): gain stage | at least 1 | 9.2556 | MHz | ss_hot | 9.2556 | 11.116 | met (stretch) |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA, at tt (the planted faults' target) | at most 2 | 0.405 | mV | tt leak=2e-08 q=3e-14 | 0.405 | 0.405 | met |
| Charge gain at 2 fC with 20 nA of leakage, every corner (review R3, R6) | at least 80, at most 160 | 91.805 | mV/fC | ss_hot leak=2e-08 q=2e-15 | 91.805 | 120.75 | met |
| Charge-scan threshold less the static trip, every corner (review R14, R19) | at most 300 | 1210 | e | ss_cold | 730 | 1210 | missed |
| Charge-scan threshold sigma before trim, 30 samples at tt | at most 250 | 244.96 | e | tt, sigma of 30 samples | 244.96 | 244.96 | met |
| Trimmed charge-scan threshold sigma, target 2000 e, 30 samples at tt | at most 40 | 28.479 | e | tt, sigma of 30 samples | 28.479 | 28.479 | met |
| Trim search ends inside the code range (1 = code 1 to 30), every one of 30 samples at tt | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met |
| OUT2 peak from a CAL step against the sensor's pulse of the same charge (measured Cinj), every corner | at most 3 | 0.1308 | % | ff_cold | 0.087294 | 0.1308 | met |
| HIT edges over a whole CAL cycle at 5 fC, fall and slow return, every corner | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met |
| HIT edges when INJEN rises and falls with CAL at rest, every corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| Charge at IN when INJEN rises and falls with CAL at rest, every corner | at most 50 | 29.902 | e | ss_cold | 24.568 | 29.902 | met |
| Cinj measured in the run at tt (3.5 to 5 fF; 3 % of 150 fF is 4.5 fF) | at least 3.5, at most 5 | 4.0742 | fF | tt | 4.0742 | 4.0742 | met (stretch) |
| HIT edges after 30 fC with MASK high, every corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| OUT2's largest move from its baseline while MASK toggles, every corner | at most 0.5 | 0.365 | mV | ff_cold | 0.253 | 0.365 | met |
| Least step of the static threshold between adjacent trim codes, every corner | at least 0.01 | 0.90497 | mV | ss_cold | 0.90497 | 1.2799 | met |
| Least step of the static threshold between adjacent trim codes, every one of 30 samples at tt | at least 0.01 | 0.6184 | mV | tt sample 9 | 0.6184 | 1.2072 | met |
| Trim reach below code 16 at tt, against 3.5 sigma of the untrimmed charge-scan threshold | at least 16.9 | 19.858 | mV | tt | 19.858 | 19.858 | met |
| Trim reach below code 16 at ss_cold, against 3.5 sigma of the untrimmed charge-scan threshold | at least 14.8 | 17.766 | mV | ss_cold | 17.766 | 17.766 | met |
| Trim reach above code 16 at tt, against 3.5 sigma of the untrimmed charge-scan threshold | at least 16.9 | 18.611 | mV | tt | 18.611 | 18.611 | met |
| Trim reach above code 16 at ss_cold, against 3.5 sigma of the untrimmed charge-scan threshold | at least 14.8 | 16.589 | mV | ss_cold | 16.589 | 16.589 | met |
| EN low, bias currents off: current from VDD (power-down) | at most 10 | 0.98075 | nA | ss_hot | 0.28958 | 0.98075 | met (stretch) |
| EN low: HIT held low | at most 10 | 6.2135e-06 | mV | ss_hot | 3.2263e-06 | 6.2135e-06 | met (stretch) |
| R1: Krummenacher slope Gf at balance (budget 120 to 133 nS) | at least 120, at most 133 | 143.23 | nS | ss_cold | 121.84 | 143.23 | missed (stretch) |
| R1: Krummenacher plateau, current into IN at OUT1 - VKRUM = +0.6 V (budget >= 55 nA) | at least 55 | 59.228 | nA | ss_cold | 59.228 | 61.874 | met (stretch) |
| R1: current into IN rises with OUT1 (1 = negative feedback) | at least 1 | 1 |  | tt | 1 | 1 | met (stretch) |
| R2: least Vds - Vdsat over the saturated devices, 0 and 20 nA (budget >= 50 mV) | at least 50 | 77.47 | mV | ss_cold leak=0 | 77.47 | 123.2 | met (stretch) |
| R3: VDD - OUTSF at rest, 0 and 20 nA | at least 50 | 532.46 | mV | ss_cold leak=2e-08 | 532.46 | 1142.2 | met (stretch) |
| R3: follower slope over OUT1 + 0.3 V (budget >= 0.85) | at least 0.85 | 0.95527 |  | ff_cold | 0.95527 | 0.95805 | met (stretch) |
| R3: VDD - OUTSF - source Vdsat at OUT1 + 0.3 V (budget >= 50 mV) | at least 50 | 276.11 | mV | ss_cold | 276.11 | 800.87 | met (stretch) |
| R4: Rfb2 at 1.62, 1.80 and 1.98 V with the bench's pin shunts (budget 4 to 6.5 MOhm) | at least 4, at most 6.5 | 5.2136 | MOhm | tt vdd=1.98 | 5.2136 | 5.255 | met (stretch) |
| R4: how far the bench's 100 MOhm pin shunts move Rfb2, 1.62 to 1.98 V | at most 5 | 2.406 | % | tt vdd=1.98 | 1.8121 | 2.406 | met (stretch) |
| R4: how far the bench's pin shunts move the Krummenacher tail (its plateau), 1.62 to 1.98 V | at most 5 | 2.0992 | % | tt vdd=1.98 | 1.521 | 2.0992 | met (stretch) |
| R5: least VFB2 over VREF 0.9 to 1.3 V (budget >= 0.3 V) | at least 0.3 | 0.38203 | V | ss_cold | 0.38203 | 0.56851 | met (stretch) |
| R5: least Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at least 4 | 4.9426 | MOhm | ff_cold | 4.9426 | 5.4435 | met (stretch) |
| R5: largest Rfb2 over VREF 0.9 to 1.3 V (budget 4 to 6.5 MOhm) | at most 6.5 | 5.6151 | MOhm | ss_hot | 4.9963 | 5.6151 | met (stretch) |
| R5: recovery at ff_cold with VREF 0.9 and 1.1 V, 30 fC and 20 nA | at most 2 | 0.169 | mV | ff_cold leak=2e-08 q=3e-14 vref=1.1 | 0.1665 | 0.169 | met (stretch) |
| R7: preamplifier feedback time constant tf = Cf1/Gf (budget 150 to 170 ns) | at least 150, at most 170 | 92.529 | ns | ff_cold | 92.529 | 159.43 | missed (stretch) |
| R7: gain-stage time constant t2 = Rfb2 Cf2 (budget 80 to 135 ns) | at least 80, at most 135 | 72.751 | ns | ff_cold | 72.751 | 110.42 | missed (stretch) |
| R7: the charge gain that the .ac's shaping predicts (to set beside gain_2fc) | at least 80, at most 160 | 86.57 | mV/fC | ss_cold | 86.57 | 113.1 | met (stretch) |
| R8: recovery at ss_hot with IREP swept -50% and +50% | at most 2 | 1.756 | mV | ss_hot irep=2.5e-07 leak=2e-08 q=3e-14 | 0.436 | 1.756 | met (stretch) |
| R9: ENC with the largest device contributions printed (noise bench's post script), at every corner | at most 175 | 243.72 | e rms | ss_hot leak=0 | 191.28 | 243.72 | missed (stretch) |
| R10: oscillation figure with trap and with gear, their difference (budget <= 0.05 mV) | at most 0.05 | 0 | mV | tt leak=2e-08 q=3e-14 | 0 | 0 | met (stretch) |
| Case 1 of the second review: HIT edges after 0.5, 1 and 30 fC with 0.18 fF more from HIT to IN (1 = clean) | at least 1, at most 1 | 1 |  | tt chit=1.8e-16 leak=0 q=5e-16 | 1 | 1 | met (stretch) |
| HIT's rising edges in the 4 us after 1, 10 and 30 fC with 0 and 20 nA, extracted, every corner (1 = one hit) | at least 1, at most 1 | 1 |  | tt chit=0 leak=0 q=1e-15 | 1 | 1 | met |
| HIT's rising edges after 30 fC with 20 nA, every one of 30 mismatch samples at tt (1 = one hit) | at least 1, at most 1 | 1 |  | tt leak=2e-08 q=3e-14 sample 1 | 1 | 1 | met |
| Model against the extracted channel: worst time-over-threshold error over 1, 4, 10 and 30 fC | at most 10 | 7.8553 | % | ss_hot | 6.8997 | 7.8553 | met |
| Model against the extracted channel: worst time-walk error (HIT delay less that at 30 fC) over 1, 4, 10 and 30 fC | at most 5 | 2.4484 | ns | ss_hot | 2.0273 | 2.4484 | met |
| Preamplifier discharge slope after 30 fC, fitted from the extracted preamplifier (the model's Iff), every corner | at least 1.3, at most 2.9 | 1.6856 | V/us | ss_hot | 1.6856 | 2.262 | met |

That run ended **SIGNOFF OPEN** (its last line: SIGNOFF OPEN lintrel (not signed off)),
with only the row named below open, listed in `signoff/pending`; only SIGNOFF PASS is
signed off. Every row of the specification is met at every corner, the model's rows
included, and every channel row simulates the channel's own flat extraction (Magic,
capacitance only), which holds the wiring and coupling between the seven blocks. The
stability, model and tdac benches use each block's own extraction, and the stability bench
adds the channel's wiring on IN, OUT1, OUTSF and OUT2. ENC at ss_hot is 243.7 e against
250 e, with 15.6 fF of wiring on IN in the channel's extraction. One of the project's rows misses and stands in
`signoff/pending` with its best figure and three recorded attempts: the charge-scan
threshold's gap to the static trip (`thr_gap`, 730 to 1210 e in real charge against
300 e). The untrimmed charge-scan spread is 245.0 e (`thr_dyn_sigma`, 250 e asked), and
after the trim search 28.5 e (`trim_sigma`, 40 e asked). These figures are noiseless,
because the transistor bench has no noise in its transients.

One charge gives one hit at the sign-off corners: HIT rises once in the 4 us after 1, 10
and 30 fC with 0 and 20 nA of leakage at every corner (`coupling_extracted`), and after
30 fC with 20 nA in each of 30 mismatch samples at tt (`one_hit_mc`). Outside them, with
VREF at 1.3 V and 20 nA of leakage, a large charge fires HIT a second time at two
crossings: after 10, 20 and 30 fC at ff, 1.62 V and 70 C, and after 10 and 30 fC at ss,
1.62 V and 70 C with low R and C (`make hits`, extracted channel, 310 of 315 runs with
one hit; `doc/crossings.md`, and `signoff/pending` as `crossing_second_hit`).

The five planted circuit faults are caught (5 of 5), among them the trim DAC's top bit on
the wrong weight. Each drawn cell's own configuration (`signoff/lintrel_csa.toml`, `_sf`,
`_gain`, `_replica`, `_disc`, `_tdac`, `_inj` and `_channel`) ends **SIGNOFF PASS**, with
zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, the extraction, and
its own row at every corner, and the planted layout fault in `lintrel_disc` is caught by
LVS and the one in `lintrel_tdac` by its row. The whole `.ci/run` took 89 minutes on this
machine's 8 cores, 76 of them in the spec check (`signoff/pending`, `ci_time`). The release bars were not
tried in this run, and the missed project row would stop a release.

What is still open, and why, is `signoff/pending` (`make test` prints it). The review
findings and the runs that cover them are in `doc/design_review.rst`, and every failure
met on the way, with its cause and fix, is in `doc/design-notes.md`. The results of the
crossings outside CI are in `doc/crossings.md`.

## Pins

The channel (`netlists/lintrel_channel.sp`) wires the seven blocks. Its pins, with the
levels that the benches give them (`benches/sensor.inc`):

| Pin | Direction | Level or bias |
|---|---|---|
| IN | in/out | sensor node; electrons draw current out of it; rests near 0.6 V |
| HIT | out | rail to rail, high while OUT2 is below the discriminator's trip, which VTH sets; 10 fF load |
| VREF | in | 1.10 V through 10 kOhm (0.9 to 1.3 V); the gain stage's reference |
| VTH | in | VREF - 39.8 mV through 10 kOhm: a static trip of 2000 electrons at tt (extracted, trim code 16); the discriminator's offset moves it with process and temperature |
| VKRUM | in | 0.35 V through 10 kOhm; gates only |
| IBCSA | in | 1.0 uA into the pin |
| IFF | in | 0.6 uA into the pin, divided 10:1 to the 60 nA Krummenacher tail |
| IBSF | in | 0.25 uA into the pin |
| IBGAIN | in | 0.4 uA into the pin |
| IREP | in | 0.5 uA into the pin, divided 70:1 to the replica's 7.6 nA |
| IBDISC | in | 0.4 uA into the pin |
| ITRIM | in | 0.13 uA into the pin, divided by nine on chip to the trim DAC's unit current |
| CAL | in | injection line; rests at VDD - 0.2 V through 1 kOhm with 1 pF; a fall of dV in 2 ns injects Cinj dV of electrons, and it returns at 90 kV/s |
| CALREST | in | VDD - 0.2 V, CAL's resting level, through 10 kOhm |
| INJEN | in | static; high connects Cinj's plate to CAL, low holds it on CALREST; changed only with CAL at rest |
| MASK | in | static; high holds HIT low while the channel stays biased |
| TRIM4..TRIM0 | in | static trim code, offset binary; 16 (10000) is the untrimmed channel |
| EN | in | static enable; low turns every branch off, holds HIT low and leaves no node floating |
| VDD, VSS | supply | 1.62 to 1.98 V |

Each current pin is fed from VDD by an ideal source with 100 MOhm and 1 pF beside it,
and each voltage pin through 10 kOhm with 1 pF. The blocks' own ports:

| Block | Ports | Area |
|---|---|---|
| `lintrel_csa` | IN OUT1 VKRUM IBCSA IFF EN VDD VSS | 11,367 um^2 |
| `lintrel_sf` | OUT1 OUTSF IBSF EN VDD VSS | 653 um^2 |
| `lintrel_gain` | OUTSF OUT2 VREF VFB2 IBGAIN EN VDD VSS | 2,754 um^2 |
| `lintrel_replica` | VREF VFB2 IREP EN VDD VSS | 1,016 um^2 |
| `lintrel_disc` | OUT2 VTH HIT IBDISC TRA TRB MASK EN VDD VSS | 3,808 um^2 |
| `lintrel_tdac` | TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITRIM TRA TRB EN VDD VSS | 3,066 um^2 |
| `lintrel_inj` | IN CAL CALREST INJEN EN VDD VSS | 685 um^2 |
| `lintrel_channel` | IN HIT VREF VTH VKRUM IBCSA IFF IBSF IBGAIN IREP IBDISC ITRIM CAL CALREST INJEN MASK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDD VSS | 45,406 um^2 |

The areas are signoff's `area_um2` figures (`signoff run signoff/lintrel_channel.toml`, in the same `.ci/run`).

## Layout

Every cell comes from one gdstk script, `layout/draw.py`, with the unit devices, taps,
MIM units, vias and labels of `layout/units.py`, the row and routing helpers of
`layout/rows.py`, and one drawing a cell (`layout/csa.py`, `sf.py`, `gain.py`,
`replica.py`, `disc.py`, `tdac.py`, `inj.py`, `channel.py`). Matched groups are drawn from the schematic's own
unit devices: the input pairs as ABBA or cross-coupled quads, the current-source rows
interdigitated around their diodes, and dummies at the row ends. The channel stacks the
gain stage with the replica on its left (xmrep level with Mfb2, 2 um apart), the
discriminator right over the gain stage so that OUT2 stays short, then the follower and
the preamplifier. Its bias and supply pins run down a bus of metal 4 tracks on the left
to the bottom edge, IN is labelled at the preamplifier's edge for the bump above, and
OUTSF and OUT2 cross the blocks on metal 5. The trim DAC is placed where it grows the
outline least, clear of the routes already drawn (turned a quarter, right of the
preamplifier's lower half), and TRA, TRB and its supplies are joined on metal 5 along the
shortest paths that fit. The injection circuit is turned a quarter and stands over the
preamplifier's left edge, above the ends of the bus tracks, with Cinj right over Cf1: IN
reaches it by a short metal 4 drop that crosses nothing of the circuit, and its supply and
enable come down to the bus on its left. The static pins (MASK, TRIM4..TRIM0, ITRIM, CAL,
CALREST, INJEN) are labelled on the blocks' own pins, where a pixel's register and column
lines will reach them. Every path is drawn explicitly, and the script checks each against
the blocks' metal as it draws. `make layout` writes
`build/gds/<cell>.gds`; signoff checks each with Magic's full DRC, the kit's KLayout deck
and netgen LVS, and extracts its capacitance. The pictures are written by `make
layout-png`.

| lintrel_csa | lintrel_gain | lintrel_disc |
|---|---|---|
| ![lintrel_csa](doc/img/lintrel_csa.png) | ![lintrel_gain](doc/img/lintrel_gain.png) | ![lintrel_disc](doc/img/lintrel_disc.png) |

| lintrel_tdac | lintrel_inj |
|---|---|
| ![lintrel_tdac](doc/img/lintrel_tdac.png) | ![lintrel_inj](doc/img/lintrel_inj.png) |

| lintrel_sf | lintrel_replica | lintrel_channel |
|---|---|---|
| ![lintrel_sf](doc/img/lintrel_sf.png) | ![lintrel_replica](doc/img/lintrel_replica.png) | ![lintrel_channel](doc/img/lintrel_channel.png) |

## Model

`model/lintrel.va` (module `lintrel_model`, compiled with OpenVAF) is the channel from
charge to HIT in continuous time: the preamplifier's Q/Cf1 step with its rise and the
Krummenacher return (slope Gf, plateau Iff), the follower's gain, level and slewing, the
gain stage's Cc/Cf2 step with Mfb2's saturating return and t2, the clip levels of OUT1,
OUTSF and OUT2, and the discriminator's delay against overdrive. The bench `model`
(`model/bench.py`) fits its parameters (`model/fit.py`) from runs of each block's own
extraction at the same corner, then runs the model and the extracted channel at 1, 4, 10
and 30 fC. It prints `peak_err_pct` at 4 fC (row `model_peak`), the worst error of time
over threshold (`model_tot`) and of time walk (`model_walk`), and writes `tot_walk.csv`;
`model_fit` is the fit alone.

| Port | Direction | Meaning |
|---|---|---|
| in | in | charge input, held at its virtual ground |
| vref | in | gain-stage reference and OUT2 baseline |
| vth | in | threshold |
| out1, outsf, out2 | out | the blocks' outputs |
| hit | out | 0 to VDD |
| vdd, vss | supply | |

## Set up and run

You need ngspice, Magic, netgen, KLayout and OpenVAF, the SKY130 kit under `$PDK_ROOT`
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
| `make layout` | draws the seven blocks and the channel into `build/gds` |
| `make pex CORNER=ss TEMP=-20` | the same pulse bench on the channel's extraction (it runs `make layout` first); the plot goes to `build/pex/pulse.png` |
| `make corners Q=2fC LEAK=20n` | the pulse bench at every locked corner on the extracted channel |
| `make mc` | the threshold (100 samples) and recovery (30 samples) benches at tt with signoff's fixed seeds |
| `make model CORNER=tt` | compiles the model, fits it and compares it with the extracted channel at a corner of the locked limits file, prints time over threshold and time walk against charge, and plots them in `build/model/tot_walk_<corner>.png` |
| `make datasheet` | runs the datasheet's benches at tt into `build/datasheet` and rewrites `doc/datasheet.md` and its plots; its results table comes from the last `signoff run signoff/lintrel.toml` (`make test`), and it fails if any run, file or figure it reads is missing |
| `make crossings` | each block's shortest bench at the corners that the sign-off corners leave out (`corners/crossings.toml`); not part of CI |
| `make hits JOBS=7` | HIT's rising edges in the 4 us after 1 to 30 fC with 0 to 20 nA and VREF 0.9 to 1.3 V at the crossings of `corners/hits.toml`, on the extracted channel, into `build/hits`; not part of CI |
| `make test` | pytest, `make corners Q=2fC LEAK=20n`, `signoff run` on every configuration in `signoff/`, and the pending list; fails if any run ends in FAIL or ERROR |
| `make gmid` | rebuilds the gm/ID tables `tools/gmid/*.csv` from the kit |
| `make layout-png` | rewrites the layout pictures in `doc/img` |

Each bench runs by hand too: `cd benches && ngspice -b pulse.sp` (tt, the defaults on
its `.param` lines). `signoff sim signoff/lintrel.toml BENCH --corner C` runs it at a
corner with the kit's corner files.

## Benches

| Bench | What it prints |
|---|---|
| `pulse` | `gain_mv_fc` (OUT2's excursion over Q), `rise_ns` (injection to 90 % of it), `hit` |
| `recovery` | `settle_mv` (largest distance from the baseline from 2 us after a 30 fC hit), `osc_mv` (peak to peak over the last 2 us of 10 us), both voided unless a 2 fC calibration charge shows 40 mV/fC or more and HIT fires; `hit_edges`, HIT's rising edges after the 30 fC charge |
| `leak` | `shift_mv`, OUT2's settled shift from 0 to 20 nA, built on a 2 fC hit |
| `noise` | `enc_e`, integrated output noise at OUT2 over the charge gain; the largest device contributions |
| `offset` | `thr_e`, the firing charge of one mismatch sample for the nominal threshold |
| `power` | `power_uw` from an idle transient |
| `stability` | `csa_pm_deg`, `gain_pm_deg` and the crossovers: Middlebrook's two injections at each amplifier's input gates, inside the whole channel (`benches/stability.py`) |
| `startup` | `power_mv_fc` and `enable_mv_fc` (2 fC, 10 us after power-up from 0 V and after EN rises), each printed only when HIT was low over the 1 us before the charge and fired for it; HIT's edges and OUT2's settling time during start-up |
| `kickback` | `rise_diff_ns`, `gain_diff_pct`: OUT2 with HIT firing against the threshold out of reach |
| `coupling` | `hit_edges`, HIT's rising edges in the 4 us after a charge, on the extracted channel with and without a capacitor added from HIT to IN |
| `model`, `model_fit` | the model against the extracted channel, and the fit alone (`model/bench.py`) |
| `krum`, `headroom`, `sfdc`, `replica`, `bias`, `ac`, `method`, `enable` | the review's checks (`doc/design_review.rst`); `bias` and `headroom` read inner nodes by name and include `benches/blocks.inc`, so they run on the blocks' own extractions |
| `scurve` | `cinj_ff` (Cinj from a second injection circuit with its IN held, in the same run), `thr_static_e` (static trip from a ramp of VTH and a short DC sweep around it), `thr_dyn_e` (the smallest charge injected through CAL that fires HIT, by bisection bracketed from the static trip, 20 e resolution) and `thr_gap_e`, all in real charge; `late_ns`, HIT's latest rise after CAL in the search, which must stay well inside the 400 ns that each run records after CAL |
| `trim` | a successive-approximation search of the trim code with 2000 e injected (one transient a bit), `trim_code`, `trim_inside` (1 for codes 1 to 30), then `thr_trim_e`, the trimmed charge-scan threshold, and `late_ns` as in `scurve` |
| `tdac` | the discriminator and the trim DAC alone: the static trip at each of the 32 codes, from a slow ramp of VTH; `step_min_mv`, `step_max_mv`, `lsb_mv`, `range_lo_mv`, `range_hi_mv` |
| `inj` | `cinj_ff`, `inj_agree_pct` (OUT2 from a CAL step against the sensor's pulse of the same charge), `cycle_edges` (a whole CAL cycle at 5 fC), `toggle_edges` and `toggle_e` (INJEN toggled with CAL at rest) |
| `mask` | `mask_edges` (30 fC with MASK high) and `mask_out2_mv` (OUT2 while MASK toggles) |
| `csa_step`, `sf_step`, `gain_step`, `replica_dc`, `disc_step`, `tdac_dc`, `inj_step` | one block alone, for its own configuration `signoff/<block>.toml` |

## What is where

```
netlists/   one block a file and lintrel_channel, which wires them
benches/    sensor.inc (the sensor and bias model), channel.inc, blocks.inc, one deck
            a question, and the scripts that read what a deck wrote
layout/     the gdstk drawing of the seven blocks and the channel
model/      lintrel.va, its fit and its command bench, and the plot of make model
signoff/    lintrel.toml (the channel), one configuration a drawn cell, corners.toml,
            lintrel.limits.toml (the locked rows), pending
corners/    crossings.toml and hits.toml, the corners that CI does not run
tools/      gmid.py and its generated tables tools/gmid/*.csv; sim.py (make sim, pex,
            corners, mc); datasheet.py (make datasheet)
tests/      pytest of the project's Python; cases/ (records written for the tests);
            faults/ (the planted faults, as patches)
doc/        datasheet.md (generated from datasheet.in.md), design_review.rst,
            design-notes.md, crossings.md, img/ (plots and layout pictures)
```

Every amplifying or mirror device in a netlist cites the gm/ID table row its size came
from, as `[gmid DEVICE L=.. gm/ID=..]`.
