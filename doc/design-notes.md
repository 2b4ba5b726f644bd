# Lintrel: design notes

Each design failure met on the way: what was seen, its cause, the fix. Figures are
schematic, from the runs named; "block deck" means a scratch deck of one block driven
from ideal sources (not committed), "signoff sim" means
`signoff sim signoff/lintrel.toml BENCH --corner C` on the committed netlists.

## Preamplifier (lintrel_csa)

1. **Folded current source gave 4 uA in place of 11.5 uA; the loop latched with the
   folding node at 0 V** (block deck, tt). Cause: one W = 12.88 um device copying a
   W = 0.56 um diode; the kit's width bins make a width ratio an inexact current ratio.
   Fix: 23 identical W = 1, L = 2 units beside the diode unit.
2. **The OUT1-side Krummenacher device sat in triode** (block deck, tt). Cause: the
   nfet_01v8 mirror diode (0.71 V) stood above the source of a wide lvt pair device
   (about 0.65 V). Fix: pair devices W = 0.42, L = 4 (VSG 0.55 V) and the mirror in
   nfet_01v8_lvt (0.45 V).
3. **Every block-level operating point failed and fell back to a transient one**
   (block decks). Cause: the bench model leaves HIT (and IN, and unused current pins)
   with no DC path when the block that drives it is not in the deck. Fix: block decks
   tie those nodes (1 GOhm or 1 MOhm); the channel decks need nothing.
4. **The operating point gave NaN at every ss temperature** (block deck). Cause: the
   IFF divider units at nfet_01v8 W = 0.42, L = 20; the root cause in the model was not
   found. Fix: W = 0.5 (L = 16 also works).
5. **A strong-inversion Krummenacher mirror (2 x L = 20) made a 43 % undershoot at 4 fC**
   (block deck, tt). Cause: about 280 fF on the mirror diode lagged 72 degrees at
   1 MHz. Fix: a 2 x L = 2 lvt mirror; this leaves the mirror in moderate inversion
   (gm/ID about 21), against review R9's rule (see the open items).
6. **Gf rose 2.2 times by 4 MHz** (block deck, tt). Cause: degeneration devices with
   their gates on VSS (2 x L = 20 a side) had about 150 fF of channel capacitance that
   shorted the degeneration above 0.3 MHz. Fix: gates on VKRUM with 2 x L = 4; Gf is
   flat within 4 % up to 1 MHz.
7. **ENC 279 e at tt, over the 250 e limit** (signoff sim noise, tt). Cause: the bias
   reference of the folded current source (IBCSA pin diode, the 0.5 uA sink and the PMOS
   diode) is copied 23 times into the folding node; the noise bench's largest
   contributions were those devices, 170 e together. Fix: a triode resistor and an
   850 fF MOS capacitor filter the gate line (corner near 0.2 MHz). ENC 193 e at tt; the
   largest contribution is now the input device (92 e), then the Krummenacher mirror
   (about 110 e for its four devices).
8. **The filter's resistor turned off at ss_cold, and with it the folded current source**
   (signoff run: ENC 608 e and rise 67 ns at ss_cold; then, once note 9's change took
   the margin away, OUT1 and IN latched near VSS at ss_cold). Cause: the first resistor
   was a pfet_01v8_lvt with its gate on VSS; at 1.62 V and -20 C the PMOS diode's gate
   line sits at 0.43 V, under its threshold, so the filtered line floated. Fix: two
   nfet_01v8 W = 0.5, L = 20 units in series with their gates on VDD (VGS 1.0 to 1.2 V at
   every corner).
9. **The folded sink sat in triode at ss_cold (-58 mV of Vds - Vdsat), and the cascode
   gate line's noise reached OUT1 (400 e of the 608 e at ss_cold)** (signoff run,
   headroom and noise benches). Cause: a sink and an NMOS cascode stacked under
   OUT1's 0.35 V rest level. Fix: no NMOS cascode; the sink's drains are on OUT1
   (0.35 V of VDS); the open-loop gain stays above 60 dB on the sink's output
   resistance. The PMOS cascode's gate line got an 850 fF filter capacitor.
10. **In 1 of 100 mismatch samples the preamplifier latched at rest** (signoff run,
    offset, tt, sample 50: OUT1 at VSS, IN at 0.645 V, the folding node at 0.08 V, a
    gain of 0.1 mV/fC). Cause: below VKRUM the Krummenacher's net current saturates at
    about -14 nA (the OUT1-side degeneration saturates), and a mismatch of the pair and
    the small mirror (W = 0.42, L = 2 units) can cancel it, leaving a second stable
    state. First fix: mirror units W = 1 (2.4 times the area, 1.5 times less current
    mismatch); whether that is enough is read from the next mismatch run, see
    signoff/pending.

## Follower (lintrel_sf)

11. **The first follower deck did not converge (singular matrix at IN and HIT)**: the same
   cause and fix as note 3.

## Gain stage and replica (lintrel_gain, lintrel_replica)

12. **Rfb2 came out 9.4 MOhm, not the expected 4.75** (block deck, tt). Cause: with
   Mfb2 w = 1, l = 1 at 5.4 nA, DIBL: the replica diode sits at about 0.25 V across it
   while Mfb2 sits at zero, so Rfb2 I / UT came out 1.3 to 3.8 over L (worst at 0.5 um).
   Fix: l = 2 units, and the replica current raised to IREP/70 = 7.6 nA: Rfb2 4.9 to
   5.6 MOhm over the corners (benches/replica.sp).
13. **Feedback factor x GBW was 15 MHz at first** (block deck, tt; budget 20 MHz).
    Cause: 2.1 uA tail and W = 8 input devices (16 fF at the summing node). Fix: 2.8 uA
    tail and W = 3 units (12.6 fF): 19.7 MHz at tt, 17.2 at ss_hot; the stage now takes
    4.3 uA against its 3.5 uA budget.
14. **OTA gain 39 dB** (block deck; budget 40 dB). Cause: Rfb2 loads OUT2 at DC. Fix:
    the same current increase: 41 dB loaded, 52 dB on its own.
15. **Charge gain 177 mV/fC at 2 fC, over the specification's 160** (scratch chain deck
    of csa, sf, gain and replica at tt). Cause: the plan's 114 mV/fC took a shaping factor
    of 0.70 from slower poles; this chain rises in 20 to 36 ns against tf = 157 ns and
    t2 = 109 ns, and keeps about 0.9 of the step. Fix: Cc = 60 fF (three units, Cc/Cf2 =
    3): 137 mV/fC at tt (signoff sim pulse), 123 to 150 expected with the MIM corners.
    The plan's budget moves; the specification's 80 to 160 mV/fC does not.

16. **Charge gain 161 mV/fC at ff_cold with 20 nA, over the specification's 160**
    (signoff run, row gain_2fc_leak; 156.6 mV/fC with no leakage). Cause: the low MIM
    corner moves Cf1 alone (Cc/Cf2 is a ratio of identical units), and the corners
    spread the gain from 122 to 161 mV/fC around 139 at tt. Fix: Cf1 = 21 fF in place of
    the plan's 20 fF (116 to 155 mV/fC), then 22 fF once note 17's larger input pair had
    raised the gain again (to 159 mV/fC at ff_cold with 20 nA and 21 fF, signoff sim pulse
    on a scratch copy of the project).
17. **Threshold sigma 247 e against the 250 e limit, met with no margin** (signoff run,
    thr_sigma, 100 samples). Cause: the gain stage's offset at OUT2 was 4.1 mV rms against
    the plan's 2.0 mV (the discriminator's 1.5 mV was inside its budget): an input pair of
    3 um^2 a side, and top sources that carry 1.3 times the pair's current, so their
    mismatch counts about 1.2 times at the input (their gm over the pair's, estimated). Fix: input units w = 6, l = 1 (12 um^2 a side,
    the same W/L) and top-source units w = 2, l = 4 (with their diode): 2.05 mV rms and
    146 e (signoff sim offset, tt, 100 samples, with Cf1 = 21 fF); 152.7 e with Cf1 = 22 fF (signoff run).

## Discriminator (lintrel_disc)

18. **57 ns delay at 100 mV overdrive, 218 ns at 10 mV** (block deck, tt). Cause: a
    second stage sized like the load (32 um^2 of gate) on the first stage's output. Fix:
    a W = 0.42, L = 0.5 device: 20 ns and 71 ns.
19. **Systematic offset of +1.2 mV with the second stage W = 1, L = 0.5** (block deck).
    Cause: it tripped with its gate well above the mirror voltage, so the two input
    devices saw different drain voltages. Fix: W = 0.42, L = 0.5: +0.15 mV.
20. **Hysteresis read 11 mV at first** (block deck). Cause: a 7 mV/us ramp measured the
    comparator's delay, not its hysteresis. Fix: measured by DC sweeps up and down:
    2.5 mV.
21. **The discriminator needs a bias pin that the plan's port list does not give it.**
    The plan's block table lists `lintrel_disc OUT2 VTH HIT EN VDD VSS`, while the plan
    also feeds it from the 0.4 uA IBDISC pin that the channel has. Fix: the block's ports
    are `OUT2 VTH HIT IBDISC EN VDD VSS`, wired to the channel's IBDISC.

## Benches

22. **The offset bench's DC sweep took 7 minutes a sample** (signoff sim offset, tt).
    Cause: each DC point of the whole channel costs about 0.5 s (its nA loops), and the
    first sweep had 700 points. Fix: a coarse sweep (2 mV steps over +-16 mV around
    OUT2's rest level) and a fine one (0.2 mV steps over +-1.5 mV around the trip):
    33 points, about 20 s a sample.
23. **`.temp 27` in the decks overrode the corners' temperatures** (signoff sim headroom,
    ss_cold refused the run). Fix: no deck sets its temperature; ngspice's default is
    27 C for hand runs.
24. **Comparisons in ngspice `let` lines were read as output redirection** (`>`): the
    decks use `gt`, `lt`, `ge`, `le`.
25. **A follower with its bias cut still passed the recovery row** (planted fault
    sf_bias_cut, signoff sim recovery, tt): the 30 fC hit reached OUT2 through the
    follower's gate capacitance, with half the excursion, and the baseline still
    settled. Cause: the recovery figures were voided only when HIT did not rise. A
    first fix, voiding them unless OUT2 clipped for 30 fC, was wrong: in mismatch
    samples a healthy channel bottoms out at 0.3 to 0.7 V (Mfb2 turns on hard when the
    summing node jumps above VREF), and 8 of 30 recovery_mc samples were voided
    (signoff run, tt). Fix: a 2 fC calibration charge 1.7 us before the hit; the
    figures are voided when its gain is under 40 mV/fC, half the specification's least
    gain. The design was not changed.

## Layout

26. **The first drawn gain stage slowed the channel by about 13 ns** (signoff sim pulse
    with lintrel_gain extracted and the other blocks schematic: rise at ss_hot 43.0 to
    55.9 ns at 4 fC, 56.5 to 71.1 ns at 8 fC; the block's own step peaked at 36 ns against
    20 ns on the schematic). Cause: one 65 um row of top sources, the output mirror far
    from the cascodes, and long spines, which put 24 fF on each folding node (6.5 fF
    between them), 22 fF on OUT2 and 21 fF on the mirror gate. Fix: the top sources in
    two rows around one drain channel, the mirror beside the cascodes, Cf2 above the
    output, the pair between the sources and the cascodes with its gates under the x
    spine, drain metal kept to the drain regions. The block step now peaks at 24.6 to
    31.0 ns over the corners (signoff run signoff/lintrel_gain.toml, extracted).
27. **Like units closer than 0.63 um failed the implant spacing rule** (Magic DRC on the
    sample cell). Fix: one nsdm or psdm rectangle covers a whole group of like units
    (`cover` in layout/units.py).
28. **Metal 3 near a MIM unit failed capm.11** (KLayout deck): unrelated metal 3 must
    stay 1.34 um from a capm, so MIM units sit 1.5 um apart; 0.3 um metal 3 tracks with
    0.5 um via pads left notches that failed the spacing rule, so tracks are as wide as
    their pads.

## Runs recorded here

- Review R10, the solver's share of the oscillation figure: bench `method` (the recovery
  record at tt, 30 fC with 20 nA, run with trap and then with gear, reltol 1e-4):
  osc_mv printed as 0 mV (under 1 uV) both times, difference 0 against the 0.05 mV
  budget (signoff run signoff/lintrel.toml, row r10_method, schematic).
