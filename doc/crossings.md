# Lintrel crossings

The four sign-off corners pair slow transistors with a low supply and fast ones with a
high supply. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI, with `make crossings` (that is,
`signoff sim corners/crossings.toml csa_step gain_step disc_step krum sfdc replica
stability pulse headroom`). The netlists are the schematics, with their estimated wire
loads where a block still has them.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_lowrc | ss | 1.62 V | 70 C | low |
| ff_highrc | ff | 1.98 V | -20 C | high |

## Results

Every block works at every crossing, and every row below is met but one.

| Row | Limit | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| Preamplifier OUT1 step at 4 fC (mV/fC), 0 and 20 nA | 28 to 56 | 38.6 | 53.2 | 53.4 | 39.1 |
| Gain stage step gain over a 50 mV OUTSF step | 2.6 to 3.3 | 2.95 | 2.86 | 2.93 | 2.88 |
| Discriminator delay at 100 mV past VTH (ns) | at most 60 | 28.9 | 24.7 | 31.3 | 23.9 |
| Krummenacher plateau (nA) | at least 55 | 60.5 | 60.8 | 60.7 | 62.4 |
| Krummenacher slope Gf (nS, budget 120 to 133) | printed | 137.4 | 111.2 | 117.5 | 131.9 |
| Follower slope over OUT1 + 0.3 V | at least 0.85 | 0.956 | 0.949 | 0.953 | 0.953 |
| Least VFB2 over VREF 0.9 to 1.3 V (V) | at least 0.3 | 0.382 | 0.742 | 0.563 | 0.561 |
| Largest Rfb2 over VREF 0.9 to 1.3 V (MOhm) | at most 6.5 | 5.06 | 5.42 | 5.57 | 4.94 |
| Preamplifier loop phase margin (deg) | at least 45 | 55.5 | 59.0 | 57.8 | 53.9 |
| Gain-stage loop phase margin (deg) | at least 45 | 57.8 | 58.1 | 55.3 | 61.7 |
| Charge gain at 2 fC, 0 and 20 nA (mV/fC) | 80 to 160 | 108.9 to 110.7 | 146.9 to 149.8 | 149.0 to 151.9 | 107.9 to 109.6 |
| Rise to 90 % at 4 fC (ns) | at most 60 | 31.6 | 33.5 | 35.2 | 27.2 |
| 1 and 30 fC fire HIT | 1 | 1 | 1 | 1 | 1 |
| Least Vds - Vdsat of the saturated devices, 0 and 20 nA (mV) | at least 50 | 111.2 | -0.4 | 116.1 | 121.5 |

The miss is the Krummenacher pair's IN-side unit (`xm_kv2`) at ff_hot_low, which sits at
the edge of saturation (-0.4 mV of margin with no leakage, 12.3 mV with 20 nA). Fast
transistors at 70 C lower the input device's gate voltage, and with it IN, the pair's
drain. The unit still steers its share of the tail current, and the preamplifier's
rows at that corner are met (its OUT1 step, the loop's phase margin, the channel's gain,
rise and hit). It stands in `signoff/pending` as `crossing_krum_headroom`.

The gain stage's block bench first took VFB2 from a fixed source 0.33 V below VREF, and
at ff_hot_low that gave a step gain of 1.99, because Mfb2 then conducts far more than
the replica lets it. The bench now takes VFB2 from the replica, as the channel does.

## One hit a charge

HIT must rise once for one charge. `make hits` counts HIT's rising edges in the 4 us after
a charge (bench `coupling`, nothing added from HIT to IN) on the channel's flat extraction,
over 1, 4, 10, 20 and 30 fC, 0, 10 and 20 nA of leakage and VREF at 0.9, 1.1 and 1.3 V,
with VTH 39.8 mV under VREF and the trim at code 16. The corners are those of
`corners/hits.toml`:

| Corner | Process | Supply | Temperature | R and C | Runs with one hit |
|---|---|---|---|---|---|
| ff_hot_high | ff | 1.98 V | 70 C | low | 45 of 45 |
| ff_hot_low | ff | 1.62 V | 70 C | low | 42 of 45 |
| ff_cold_low | ff | 1.62 V | -20 C | low | 45 of 45 |
| tt_cold_low | tt | 1.62 V | -20 C | typical | 45 of 45 |
| tt_hot_high | tt | 1.98 V | 70 C | typical | 45 of 45 |
| ss_lowrc | ss | 1.62 V | 70 C | low | 43 of 45 |
| ff_highrc | ff | 1.98 V | -20 C | high | 45 of 45 |

Five runs fire HIT a second time, all with VREF at 1.3 V and 20 nA of leakage: 10, 20 and
30 fC at ff_hot_low, and 10 and 30 fC at ss_lowrc. At these corners, with VREF at 1.3 V,
the discriminator's own offset moves its trip to within about 10 mV of OUT2's baseline:
after 30 fC HIT rises again with OUT2 9.0 mV (ff_hot_low) and 10.5 mV (ss_lowrc) under it,
so the small undershoot of OUT1 after a large hit with leakage still crosses the trip. The two ss_lowrc runs
fired twice before the preamplifier's keep-alive as well (the same runs on commit f445d5f).
They stand in `signoff/pending` as `crossing_second_hit`. The four sign-off corners are
judged in CI by row coupling_extracted (1, 10 and 30 fC with 0 and 20 nA), and 30 mismatch
samples at tt by row one_hit_mc.
