# Lintrel: the design review's findings, their runs and results

The project's own table of the findings of the design review of the plan (R1 to R10)
and of the second review of the plan (cases 1 and 2). Each names the run that tests
it and its result. Unless said otherwise the run is `signoff run signoff/lintrel.toml`
on the schematic netlists of this commit (2026-12-23), whose rows print the figures;
rows named r* and enable_*, coupling_hit_in are the project's stretch rows (printed,
gating nothing), the others the specification's or the project's gating rows.
"Met" means the finding's own test passes; where the plan's budget is missed but no
limit of the specification is, that is said.

| # | finding | run | result | met |
|---|---|---|---|---|
| R1 | Krummenacher feedback wired with the wrong sign | bench `krum` (OUT1 forced, OUT1 - VKRUM swept -0.65 to +0.65 V, IN held at its closed-loop level), every corner: rows r1_krum_sign, r1_krum_plateau, r1_krum_gf | the current into IN rises with OUT1 at every corner (sign_ok = 1); plateau 58.6 to 63.3 nA (budget >= 55); Gf 112.9 nS (ss_hot) to 136.4 nS (ff_cold) against the budget's 120 to 133 | sign and plateau met; Gf outside its budget at ss_hot and ff_cold (open, signoff/pending r1_gf_corners) |
| R2 | Krummenacher linear range does not fit at 1.62 V | bench `headroom` (.op at 0 and 20 nA, every corner; the post script takes the least Vds - Vdsat of each block's saturated devices): row r2_headroom; then `recovery` at ss_cold and ss_hot (rows recovery_2us, recovery_no_osc) | least margin 111.9 mV (ss_cold, 20 nA), every block above the 50 mV budget at every corner with 0 and 20 nA; the recovery rows are met at both slow corners (0.736 mV worst, at ss_hot) | met |
| R3 | PMOS follower has no headroom | bench `headroom` (row r3_outsf_headroom), bench `sfdc` (OUT1 swept +0.3 V: rows r3_sf_gain, r3_sf_headroom), row gain_2fc_leak (`make corners Q=2fC LEAK=20n` is the same bench at every corner) | VDD - OUTSF >= 549 mV; follower slope >= 0.953; VDD - OUTSF - Vdsat >= 281 mV at OUT1 + 0.3 V (ss_cold); gain at 2 fC with 20 nA 115.1 to 152.7 mV/fC | met |
| R4 | nA bias pins swamped by the bias source's own resistance | bench `bias` at 1.62, 1.80 and 1.98 V (tt), with and without the 100 MOhm shunts: rows r4_rfb2_supply, r4_rfb2_shunt, r4_ktail_shunt | Rfb2 5.17 to 5.21 MOhm, Krummenacher tail 61 to 63 nA; the shunts move Rfb2 by at most 2.4 % and the tail by at most 2.1 % | met |
| R5 | Replica's VFB2 runs out of headroom and recreates the FPIX2 fault | bench `replica` (VREF 0.9 to 1.3 V, every corner): rows r5_vfb2, r5_rfb2_min, r5_rfb2_max; `recovery` at ff_cold with VREF 0.9 and 1.1 V: row r5_recovery_vref | least VFB2 0.382 V (ss_cold); Rfb2 4.89 to 5.57 MOhm over the sweep and the corners; recovery at ff_cold 0.030 and 0.032 mV | met |
| R6 | Recovery and leakage benches pass a dead channel | the recovery and leak figures are built on the hit (HIT's edge, OUT2's excursion, and in `recovery` a 2 fC calibration charge of at least 40 mV/fC); planted faults sf_bias_cut and krum_iff_cut (patches in tests/faults) aimed at row recovery_tt; row gain_2fc_leak at every corner | both faults turn recovery_tt from met (0.143 mV) to failing (no figure: the calibration gain is 13.8 mV/fC with the follower's bias cut, and HIT never rises with IFF cut); the third planted fault, Mfb2's gate a fixed 150 mV below VREF, fails it with 23.9 mV (and 2.7 mV of oscillation); signoff's faults check: 3 of 3 caught | met |
| R7 | Gain budget ignored the shaping of two high-passes | `pulse` at 2 fC at every corner (row gain_2fc); bench `ac` (tf, t2, and the peak that the .ac's shaping predicts, by an inverse transform in its post script): rows r7_tf, r7_t2, r7_expected_peak | gain 113.3 to 148.8 mV/fC; t2 89.9 to 135.2 ns; the .ac predicts 91 to 123 mV/fC; tf 110.4 to 205.0 ns against the budget's 150 to 170. The plan's fix went the other way here: with Cc/Cf2 = 4 the chain gave 177 mV/fC (design notes), so Cc/Cf2 is 3 and Cf1 22 fF | gain met; tf, and t2 at ss_hot by 0.2 ns, outside their budgets (open, r1_gf_corners) |
| R8 | Recovery budget left out the small-signal tail | `recovery` at ss_hot (row recovery_2us) and with IREP -50 % and +50 % at ss_hot (row r8_recovery_irep); tf and t2 from bench `ac` | 0.736 mV at ss_hot at the nominal IREP (limit 2 mV); 0.161 mV with IREP +50 % and 9.0 mV with IREP -50 % (t2 then doubles); at ss_hot tf = 205 ns, t2 = 135 ns | met at the nominal bias; the -50 % case open (signoff/pending r8_irep_ss_hot) |
| R9 | ENC budget underrated the nfet input's flicker noise | `noise` at every corner with the post script's five largest device contributions (rows enc, enc_stretch, r9_enc_contributions); the input device's L in the gm/ID tables (tools/gmid/nfet_01v8.csv, L = 0.15 to 8 um, flicker column) | ENC 164.8 to 207.4 e (ss_hot), limit 250 met; 185.1 e at tt against the 150 e stretch; the largest parts are the input device (74 to 87 e) and the Krummenacher mirror (its four devices, 35 to 71 e each where they are among the five largest) | limit met; stretch and the plan's 175 e worst missed (open, r9_krum_mirror) |
| R10 | Simulator tolerance above the oscillation limit | `[spice] options = "reltol=1e-4"`; bench `method` (the recovery record with trap and with gear, tt): row r10_method; the baseline's drift before the hit is printed by `recovery` (drift_mv) | osc_mv printed as 0 mV (under 1 uV) with trap and with gear, difference 0 (budget 0.05); in `recovery` the hit comes at 2 us, and OUT2 drifts at most 0.07 mV over the 0.5 us before it at the nominal bias (0.41 mV with IREP -50 % at ss_hot, where the 2 fC calibration pulse has not quite settled) | met |

## Second review of the plan

Both cases were found by reading; each held for the plan as written.

| case | what it says | run | result | status |
|---|---|---|---|---|
| 1 | The assembled channel is never extracted, so coupling from HIT back to IN (0.18 fF moves 0.32 fC, the whole threshold) is never simulated. | bench `coupling`: the schematic channel with 0.18 fF from HIT to IN, rising edges of HIT counted after 0.5, 1 and 30 fC at tt (row coupling_hit_in) | one clean edge at each charge: the discriminator's 2.5 mV hysteresis holds it on the schematic. The drawn channel is not built: its DRC, LVS and coupled-capacitance extraction, with every "extracted" row and model_peak judged on that netlist, stand in signoff/pending (channel_extraction) | not built yet; the schematic run shows no re-firing at 0.18 fF |
| 2 | The linear model has no clipping, so its time over threshold is wrong for large charges and nothing checks it. | `pulse` at 30 fC at tt (row chain_hit) and `recovery` (tot_ns) | the circuit does clip as the case says: at 30 fC OUT1 reaches 1.63 V and OUT2 0 V (pulse, tt), and HIT's time over threshold is 601 ns at tt and 503 to 758 ns over the corners (recovery, 30 fC with 20 nA). The model is not built; the rule (limits, Mfb2's nonlinear current, the discriminator's delay; time over threshold and time walk against the extracted channel at 1, 4, 10 and 30 fC) stands in signoff/pending under model_peak | not built yet |
