# Lintrel: design notes

Each design failure met on the way: what was seen, its cause, the fix. Figures come
from the runs named, on the schematic unless the note says a block was extracted;
"block deck" means a scratch deck of one block driven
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
    mismatch); it was not enough, and note 36 gives the fix.

34. **The channel took about 6.3 us to settle after EN rose, and HIT fired while it
    started** (startup bench, tt, 20 nA: 6.4 us after EN, 7.0 us after power-up). Cause:
    both filter capacitors (pbf and casc_p) sit at VDD after power-up or EN, so the folded
    source stays off, and IN starts at VSS with only the Krummenacher's 40 to 60 nA to
    charge about 200 fF. Fix: two start-up aids. A replica folded-source unit and
    cascode, compared with one bn unit, turn on two l = 4 pull-downs on pbf and casc_p
    while the replica is starved; both lines settle about 0.1 us after EN and the aid is
    off at rest. A replica of the input device senses IN 45 to 63 mV below its rest level
    and a feed device then charges IN from VDD; at rest it sits at VGS = -0.6 V. The
    filters are unchanged, so their noise benefit stays (scratch .noise, tt: 206.9 to
    206.0 e). Settling after EN is now 4.7 to 5.7 us over the corners (startup bench,
    preamplifier and gain stage extracted).
35. **The first IN start-up aid latched the preamplifier at ss_cold after power-up** (OUT1
    at VSS, IN at 0.676 V). Cause: a w = 0.42, l = 4 reference put the trip point above
    IN's rest level. Fix: reference w = 1, l = 8 and sensing replica w = 1, l = 0.5.
36. **Answer to note 10: the net Krummenacher current below VKRUM came within 1.8 nA of
    zero in 100 mismatch samples** (krum bench, figure below_na, tt, 100 samples,
    schematic). Cause: the Krummenacher mirror's mismatch, 2.2 nA for 5 mV of Vt on kd1 or
    km1. A mirror gain of 1.3 raised the least magnitude to 5.6 nA but doubled the
    recovery residual at ss_hot (0.74 to 1.39 mV); a w = 2 mirror gave 4.3 mV at tt.
    Neither was kept. Fix: the OUT1-side degeneration is shorter than the VKRUM side
    (l = 3.3 against 6), so below VKRUM it saturates at a higher current, and the tail
    and its diode are w = 1, l = 10 (plateau sigma 5.9 to 2.7 nA). Least magnitude now
    10.9 nA over the same 100 samples (row krum_below_mc). OUT1 rests about 95 mV above
    VKRUM in exchange.
37. **Each side of the Krummenacher pair was one w = 0.42, l = 4 device, which cannot be
    drawn ABBA** (second review, R13). Fix: two w = 0.42, l = 2 units in series a side,
    drawn ABBA; the r1 rows ran again on the changed schematic.
38. **The first drawn preamplifier lost 23 % of its OUT1 step** (signoff run
    signoff/lintrel_csa.toml, extracted). Cause: 5 fF from IN to OUT1 on parallel tracks.
    Fix: the IN devices grouped together and Cf1 at the block's edge: IN carries 13.7 fF
    of wiring and 1.3 fF to OUT1.
39. **The extracted preamplifier failed recovery: 1.70 mV at tt and 2.72 mV at ss_hot
    against 2 mV** (signoff sim recovery, preamplifier extracted). Cause: 7.9 fF of wiring
    on km_d slowed the Krummenacher mirror's pole. Fix: mirror units w = 0.7, l = 1.4:
    0.08 and 0.25 mV.
40. **A stub on each folded-source drain added about 7 fF to the folding node.** Fix: the
    drains stay on one bus.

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
    of csa, sf, gain and replica at tt). Cause: the first gain budget, 114 mV/fC, took a shaping factor
    of 0.70 from slower poles; this chain rises in 20 to 36 ns against tf = 157 ns and
    t2 = 109 ns, and keeps about 0.9 of the step. Fix: Cc = 60 fF (three units, Cc/Cf2 =
    3): 137 mV/fC at tt (signoff sim pulse), 123 to 150 expected with the MIM corners.
    The budget moves; the specification's 80 to 160 mV/fC does not.

16. **Charge gain 161 mV/fC at ff_cold with 20 nA, over the specification's 160**
    (signoff run, row gain_2fc_leak; 156.6 mV/fC with no leakage). Cause: the low MIM
    corner moves Cf1 alone (Cc/Cf2 is a ratio of identical units), and the corners
    spread the gain from 122 to 161 mV/fC around 139 at tt. Fix: Cf1 = 21 fF in place of
    the first 20 fF (116 to 155 mV/fC), then 22 fF once note 17's larger input pair had
    raised the gain again (to 159 mV/fC at ff_cold with 20 nA and 21 fF, signoff sim pulse
    on a scratch copy of the project).
17. **Threshold sigma 247 e against the 250 e limit, met with no margin** (signoff run,
    thr_sigma, 100 samples). Cause: the gain stage's offset at OUT2 was 4.1 mV rms against
    its 2.0 mV budget (the discriminator's 1.5 mV was inside its budget): an input pair of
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
21. **The discriminator's first port list had no bias pin**, although its bias comes
    from the channel's 0.4 uA IBDISC pin. Fix: the block's ports are
    `OUT2 VTH HIT IBDISC EN VDD VSS`, wired to the channel's IBDISC.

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

29. **The discriminator moved its own input: at 1 fC the rise at OUT2 was 52.2 ns with
    HIT firing against 22.5 ns with the threshold out of reach** (signoff sim pulse, tt,
    vthr = 0.5 for the quiet run). Cause: the gate charge of the comparator's OUT2-side
    input. Held quiet, that input follows OUT2 and its gate-source capacitance is
    bootstrapped (26 fF seen at OUT2); near the threshold the pair shares its tail and
    OUT2 sees 45 to 50 fF; after firing the threshold side goes into triode and drags the
    tail 40 to 50 mV down. With an ideal unity buffer in front of that input, firing and
    quiet both gave 134.6 mV/fC and 14.6 ns (scratch deck, tt), so the whole effect went
    through that gate. Drain cascodes (50.9 ns), a clamp on o1 (29.4 ns, 9 % less gain)
    and a follower on the tail (33.4 ns) did not cure it. Fix: a unity-gain follower
    (five-transistor amplifier, 2.4 uA) drives the comparator from OUT2, and its pair
    stays balanced whatever the comparator does: the rise differs by 1.06 ns at most and
    the gain by 1.27 % at most over the four corners at 1 and 4 fC (signoff sim kickback,
    discriminator and gain stage extracted).
30. **The follower added about 1.5 mV rms of offset** (block deck, 200 mismatch samples).
    Fix: comparator input units w = 6 in place of 4: 2.09 mV rms for the whole
    discriminator against its 2.0 mV budget (thr_sigma 168.5 e, limit 250, met).
31. **The extracted discriminator took 41 to 52 ns at 100 mV of overdrive against 25 to
    33 ns on the schematic** (signoff run signoff/lintrel_disc.toml). Cause: about 22 fF of
    wiring on o1. Fix: the second stage over the middle of the load and two-finger units
    sharing a drain: 17.8 fF and 38 to 47 ns.
32. **The 8 fC rise reached 60.2 ns at ss_hot with the extracted discriminator** (signoff
    sim pulse, follower units w = 4). Cause: once OUT2 falls faster than the follower's
    2.4 uA tail can slew its output, the follower's input pair cuts off and its gate
    capacitance loads the gain stage while it slews. Fix: follower units w = 3 (53.4 ns
    with the gain stage schematic).
33. **Via 2 length and metal 3 notch errors in the drawn discriminator** (KLayout deck).
    Cause: two stubs of one net landing 0.1 to 0.66 um apart, and a spine via beside a
    stub via. Fix: such stubs land on the first via, and spines keep 0.85 um from vias
    of the same net.

41. **The first channel floorplan slowed the 8 fC rise from 57.6 to 66.1 ns at ss_hot**
    (signoff sim pulse, every block extracted, with and then without the assembled
    channel's extraction). Cause: OUT2 ran from the gain stage over the replica on metal 5
    and down the bus to the discriminator at the bottom, about 20 fF of wiring; 20 fF
    added to OUT2 on the block extractions gave the same 65.4 ns, while 10 fF on OUT1 or
    OUTSF cost 0.3 ns. Fix: the discriminator sits right over the gain stage and OUT2
    climbs 35 um on metal 5 between them (5.4 fF), which gave 60.6 ns.
42. **The 8 fC rise was still 60.6 ns at ss_hot on the extracted channel** (row
    rise_1to8fc, limit 60). Fix: IBGAIN 0.35 to 0.40 uA (56.0 ns; 0.45 uA gave 51.9 ns).
    Power at tt goes from 50.9 to 52.1 uW (limit 55), and the gain loop keeps 55.5 degrees
    or more (signoff sim stability at tt, ss_hot and ff_cold on the extracted blocks).
43. **The replica first sat 11.7 um above Mfb2** (channel layout). Cause: it was placed to
    line up the two VFB2 pins, not the devices. Fix: it is placed by the offset that puts
    xmrep level with Mfb2, 2.05 um apart with the wells 1.27 um apart (they can't merge,
    because the gain stage's well steps in at Mfb2), and VFB2 climbs the gap on metal 4.
44. **MIM spacing errors in the channel** (capm.11 in Magic, capm.2b_a in KLayout). Cause:
    the via stack that lifts OUTSF out of the gain stage put its metal 3 pad 1.2 um from a
    Cc unit's bottom plate. Fix: the channel's own wiring keeps metal 3 1.4 um from any
    capm.
45. **The follower's rest level moved from 0.784 to 0.748 V in the extraction** (signoff
    sim sfdc, tt). Cause: the drawn follower is four fingers of w = 2, which fall in
    another model bin than one w = 8 device. Fix: the schematic is four w = 2 units too.
46. **Metal spacing errors in the first drawn replica** (met1.2 and m3.2, signoff run
    signoff/lintrel_replica.toml). Cause: a 0.6 um VDD tie leg 0.1 um from a switch's
    source bus, and port pads taller than their 0.85 um-pitch tracks allow. Fix: a 0.3 um
    leg, and pads as tall as their track.

## Model (model/lintrel.va)

Each run below is `signoff sim signoff/lintrel.toml model --corner C`, the model against
the extracted channel.

47. **The model's OUT2 rang between 1.05 and 1.24 V after 30 fC** (tt). Cause: Mfb2's
    exponential return was taken from the lagged OUT2, which put the two-pole rise inside
    a loop of exponential gain. Fix: the Krummenacher and Mfb2 currents act on the charge
    states, not on the outputs.
48. **The 1 fC peak came out 12 % low** (tt). Cause: the gain stage's closed loop has two
    poles with overshoot, and a one-pole fit gave a step peak of 2.26 against 2.82. Fix: a
    two-pole, slew-limited rise with its damping fitted; 0.4 % at 4 fC.
49. **Time over threshold at 30 fC was 822 ns against 457 unclipped, then 18 % short with
    a hard clamp** (tt). Cause: with OUT2 on its floor the excess charge lifts X, and Mfb2
    drains it exponentially. Fix: that drain is modelled, with its slope fitted from a
    clipping step and ramp of the gain stage alone.
50. **The peak at 4 fC was 14 % high** (tt). Cause: the follower's fast gain is 0.90
    against 0.958 at DC (its bias line settles in about 40 ns), and its rise slews near
    27 V/us. Fix: a two-speed, slewing follower fitted from a 20 mV and a 1 V step.
51. **The model's operating point failed** (tt) when the Krummenacher corner fitted to a
    sharpness of 20. Cause: `pow(u, 20)` overflowed during Newton steps. Fix: the limiter
    is written in 1/u past the corner, and the sharpness is bounded at 10.
52. **The discriminator fitted from steps fired 4 ns late, and ToT at 30 fC came out
    22 ns long** (tt). Cause: parameters from steps don't carry over to the channel's 30
    to 40 ns ramps, and the transistors' HIT fall delay stays near 60 ns. Fix: the
    discriminator is fitted on both HIT edges of CR-RC pulses.
53. **The walk error was 4.9 to 5.8 ns** (tt, ss_hot, ss_cold). Cause: at 30 fC OUT1 slews
    at about 130 V/us and OUT2 first moves 20 to 30 mV the wrong way, so the transistors
    fire about 4 ns later. Fix: an OUT1 slew rate fitted from the 30 fC rise, and X's
    feedthrough to OUT2.
54. **ToT at 1 fC was 70 ns against 105** (ss_cold). Cause: the rounded clips moved the
    rest levels, so OUT2 rested 5 mV high. Fix: clips that keep the rest level.
55. **`pre_osdi "path"` did not load the model.** Cause: the quotes. Fix: an unquoted
    path.

The model's Krummenacher return is sharper than the transistors', whose discharge
current builds over about 150 ns. With note 75's plateau pole (runs before the injection
circuit moved over Cf1), ToT at 10 fC runs long
(318.0 against 305.2 ns at tt, 366.3 against 336.0 ns at ss_hot), and at ff_cold, which
no ToT row covers, ToT at 30 fC is 14.3 % short.

## Benches and datasheet, since the channel was drawn

56. **The bench sfdc read the follower's headroom from a device's vdsat by name**, which an
    extraction renumbers. Fix: a second copy of the follower with its gate at VDD, OUTSF
    forced by a swept source, and the knee read from the current through that source
    (577 mV at tt on the schematic, against 614 mV by vdsat before the change).
57. **The follower's and the replica's port pads stopped 0.35 um short of the outline**
    (layout check of each port's side). Cause: a router track runs 0.35 um past its last
    point. Fix: the tracks are extended to the edge less 0.35 um.
58. **`make datasheet` stopped with "the configuration has no drawn cell"** once
    `signoff/lintrel.toml` gave every cell its layout under `[library]`. Cause: the
    generator looked only at `[[cell]]` entries. Fix: it reads the library's layout key
    too, unless a cell's own entry takes it away.

## Threshold as a charge scan finds it: discriminator, injection and trim

Figures below come from `signoff sim` runs named in each note; "dev" means the drawn
preamplifier, follower, gain stage and replica as their own extractions with the new
blocks as schematics, "extracted" the channel's own flat extraction.

59. **The charge-scan threshold sat 1370 to 1850 e above the static trip** (bench scurve on
    the extracted channel of the last release with the first-cut injection circuit in the
    bench: 3597 e against 2047 e at tt, 3987 against 2137 e at ss_cold). Cause: near
    threshold OUT2 stays within a few mV of its peak for about 20 ns, and the comparator's
    mirror node carried about 0.5 pF of load gate (a pole near 3.5 MHz). Fix: a comparator
    load of w = 0.42, l = 4 (7 um^2 of gate in place of 64), an input pair of w = 1.5, l = 4
    (the same area on a quarter of the drain width), a second stage that trips with its
    gate well above the mirror node, and no hysteresis legs. The schematic gap fell to 210
    to 350 e, the extracted one to 390 to 870 e (note 62).
60. **The trim DAC on the comparator's output node doubled the gap** (block pulse bench,
    6.7 to 13.5 mV), because its 10 fF of switch and wiring capacitance slowed the fastest
    node. Fix: the trim currents go into the input follower's two nodes (TRA, its mirror
    diode, and TRB, its output), where a current difference offsets the follower by
    (ITRA - ITRB)/gm and the comparator's nodes stay internal.
61. **A small comparator load at gm/ID near 11 let its mismatch through**: 5.9 to 6.2 mV rms
    of offset (block bench, 60 samples, w = 1, l = 1 load). Fix: w = 0.42, l = 4 at gm/ID
    near 4.5, which gave 2.2 to 2.7 mV, and 2.15 mV rms with the rest of the block.
62. **The drawn discriminator gave back most of the gain in speed**: its comparator output
    carries about 13 fF of wiring, 0.74 fF of it to o2, where the second stage's gain
    multiplies it. Reordering the tracks removed the coupling to o2 and saved about 2 ns.
    The gap on the extracted channel is 390 to 870 e against the project's 300 e row; it
    stays open in signoff/pending with its three attempts.
63. **The new discriminator fires 5.4 mV early**: its second stage trips with the output
    node about 0.5 V above the mirror node, against a first-stage gain near 100. VTH was
    moved from VREF - 35.9 mV to VREF - 39.8 mV for a 2000 e static trip on the extracted
    channel (offset bench, tt: 1765 e at 35.9 mV).
64. **With EN low and MASK high the node between HIT's three series pull-ups floated.** Fix:
    a small nfet on the inverted enable holds it low.
65. **Cinj read 2 % high** when the decks integrated the held source's saved current with
    `meas integ` (4.286 against 4.204 fF): ngspice's first step after each breakpoint is
    backward Euler, which a trapezoid over the saved samples does not follow. Fix: the decks
    integrate the current in the circuit, an F source into 1 fF.
66. **5 fC did not fit in CAL's swing at ff_cold.** The kit's MIM edge term moves a plate
    of about 1.2 um by -21 % and +26 % over the corners, not the 11.5 % of the area term,
    so Cinj is 3.2 fF there and 5 fC needs 1.56 V. Fix: CAL rests at VDD - 0.2 V, which
    gives 1.68 V of swing at 1.98 V and keeps 3 % of the input capacitance at tt.
67. **INJEN's fall left the plate floating for a gate delay**, and toggles put 34 to 85 e
    into IN on the extracted block. Causes: both PMOS switches off at once while the NMOS
    switches do not conduct at the rest level, the plate's stubs across the routing
    channel, and neighbouring select wires kicking EN. Fix: cross-coupled NORs drive the
    PMOS switches so that the one turning on leads, the switches are drawn together with
    their drains straight into the plate, and EN keeps an empty track from the select
    wires (23.5 e worst, limit 50).
68. **NMOS current switches in the trim DAC** ran saturated and put bit 4's units 90 mV
    lower than bit 0's, so the 15-to-16 step came out 8 % short; standard PMOS switches
    then could not conduct at ss_cold with TRA near 0.95 V (step -4.5 mV at code 16). Fix:
    pfet_01v8_lvt switches, w = 0.84, l = 0.35, with TRA or TRB as their source.
69. **DC sweeps of VTH through the DAC's codes jumped branches**: under signoff's
    HSPICE-compatible mode the nominal runs fell into gmin stepping and tripped 2 to 3 mV
    early at random. Fix: the tdac bench finds each code's trip with a slow ramp of VTH in
    time (100 uV/us), started 6 mV under the trip that the codes before predict.
70. **The trim reach fell short of 3.5 sigma of the charge-scan spread**: 14.7 and 15.6 mV
    at tt against 16.9 mV (3.5 x 289.8 e), with ITRIM at 0.1 uA. Fix: ITRIM 0.13 uA, which
    scales the step by about 1.27.
71. **The first channel assembly left no room for the trim DAC** (70 x 48 um, "no free
    spot"), and its m5 joins crossed: the supplies could not get past the TRA and TRB
    runs, and two lifts of one net left 0.25 um notches on metal 4 (Magic met4.2, KLayout
    m4.2). Fix: the DAC redrawn in 5 rows of 8 units, the new blocks placed after the old
    routes and clear of them, the joins tried shortest first with TRA and TRB routed as a
    pair, and the board refusing a shape of the same net that neither touches nor clears
    another route. The outline grew by 4807 um^2 against 3751 um^2 of new blocks.

72. **On the extracted channel a CAL step gave 6.8 to 11.5 % more than the sensor's pulse,
    and an INJEN toggle 369 to 451 e at IN** (bench inj, every corner), against 0.03 to
    0.3 % and under 25 e with the block in the channel's schematic. Cause: IN's metal 5
    run from the preamplifier crosses the injection circuit, over its plate (0.39 fF from
    IN to the plate against 0.27 fF in the block alone) and its select lines. Tried: IN and
    EN kept 2 um off the circuit, which gave 2.0 to 3.6 % and 21 to 27 e, but IN's longer run
    raised ENC at ss_hot to 250.04 e (noise bench), over the specification's 250 e. Not
    kept. Fix: the circuit is turned a quarter and stands over the preamplifier's left
    edge, above the bus tracks' ends, with Cinj right over Cf1. IN joins it by a 16.6 um
    metal 4 drop from Cinj's pad onto Cf1's via stack, beside the circuit and over none of
    it, and the circuit's supply and enable come down columns on its left to the bus. IN's
    wiring in the channel's extraction fell from 28.6 to 15.4 fF (0.27 fF of it to the
    plate, as in the block alone). On the extracted channel the rows give 0.09 to 0.12 %
    and 24 to 29 e over the corners (bench inj), and ENC is 245.0 e at ss_hot (bench noise).

## The model with the redesigned discriminator

Each run is `signoff sim signoff/lintrel.toml model --corner C`, the model fitted on the
blocks' own extractions against the channel's flat extraction.

73. **The model found no operating point at ss_hot with the redesigned discriminator**
    (model bench, ss_hot: "Transient op failed, timestep too small", every node NaN).
    Cause: at ss_hot OUT2 clips at VSS after 30 fC, so the fitted floor `out2_min` is
    -1 mV, and from all nodes at 0 V Newton's first steps sent the model to NaN (any floor
    under about 12 mV did). Fix: the model's deck sets VREF and VTH as nodesets at their
    bench levels. The model then runs at every corner.
74. **The walk error at ss_hot was 9.2 ns** (model bench, ss_hot, against 5 ns). Cause: the
    discriminator's fitted offset sat on its bound of -5 mV, while the redesigned
    discriminator fires 5.4 mV early statically and about 10 mV early on the fit's pulses.
    Fix: the offset is bounded at +-15 mV. The walk error fell to 2.0 ns at tt and 2.1 ns
    at ss_hot.
75. **ToT at 30 fC was then 12 % short** (model bench: 468 against 530 ns at tt, row
    model_tot 11.9 % at tt and 11.4 % at ss_hot against 10 %). Two causes of about equal
    weight. The model's OUT1 left its top about 25 ns before the preamplifier's own 30 fC
    record, so OUT2 left its floor 39 ns early. The discriminator's law, fitted on its
    block extraction, puts HIT's fall 33 ns before the channel's when it is run on the
    channel's own OUT2. Tried first: hysteresis, from slow ramps of OUT2 through VTH at
    1 mV/us. The drawn discriminator's trips lie only 0.44 mV apart, and the law's own
    delay already opens 2.6 mV, so it was not kept. Then an input stage that slews, fitted
    with a clipped pulse added to the discriminator's runs (25 V/us at tt). It reproduces
    that pulse's 91 ns recovery on the block, and gave 11.65 % at tt and 10.64 % at
    ss_hot. It is kept. Fix: the Krummenacher pair's current builds more slowly near its
    plateau (the preamplifier's own 30 fC record fits a 43 ns pole there at tt, against
    21 ns for small signals), so the model's pole moves from `tkrum` to a fitted `tplat`
    with the square of the share of the plateau. ToT is then within 8.9 % at tt and 9.0 %
    at ss_hot (9.0 and 9.3 % once the injection circuit moved over Cf1, in the
    clean-clone CI run of commit eedd72a), and the peak at 4 fC within 5.0 %. With the fourth power in place of the
    square, ToT at 10 fC ran 11 % long at ss_hot.

## Run time of the spec check

76. **The offset bench took about 110 s of CPU a mismatch sample on the extracted channel,
    most of it in two DC sweeps of VTH** (33 points). Cause: under signoff's
    HSPICE-compatible mode every DC point of the channel falls into gmin stepping, about
    2.7 s a point. A ramp of VTH in time cannot replace the sweeps alone: at 25 to 200
    uV/us HIT fires 0.04 to 0.13 mV past the DC trip, and moves by about 0.03 mV with the
    time step and the start of the ramp, because held 0.02 mV past the trip it takes 20 us
    to rise (scratch copies of the offset deck, sample 1 at tt). Fix: offset and scurve
    find the trip with a ramp of 2 mV/us from OUT2 - 16 mV, with HIT checked low before
    it, which fires up to 0.4 mV late. A DC sweep of six or seven points under that
    crossing then reads the trip on the 0.2 mV grid of the old sweeps. Every printed
    figure of offset (ten samples at tt and the four corners) and of scurve (tt and
    ss_cold) is unchanged, and a sample takes 52 s of CPU in offset and 143 s in scurve,
    against 111 and 188 s.

77. **The trim and scurve benches ran two thirds of every transient before the injection,
    and krum ran its second sweep in full** (about 97 s a trim sample and 110 s an scurve
    sample on the extracted channel). Cause: CAL stepped at 1 us, the bench model's default,
    and every transient of the charge searches (11 in a trim sample, 7 or 8 in scurve's,
    besides Cinj and the charge gain) ran to 1.4 or 1.5 us on a 1 ns step. The channel
    starts from its operating point, so that first microsecond only held HIT's check before
    CAL and the baselines. krum's second DC sweep, without the pin shunts, ran over +-0.65 V
    in 261 points, and only the current at OUT1 - VKRUM = +0.6 V is read from it. Fix: trim
    and scurve step CAL (scurve also the sensor's charge) at 0.3 us, check HIT low from 50
    to 290 ns and take the baselines before the step, and stop 0.4 us after it. Both print
    `late_ns`, HIT's latest rise after CAL among the runs of the search that fired, which
    was 104 to 115 ns in the runs below. krum's second sweep covers +0.55 to +0.65 V on the
    first sweep's grid. The old decks and the new ones were run on trim at tt (samples 1 to
    5, and the nominal devices), scurve at tt (nominal, samples 1 to 3) and ss_cold, and
    krum at tt (nominal, samples 1 to 10, VDD 1.62 to 1.98 V) and at the other three
    corners. trim_code, trim_inside, cinj_ff, thr_trim_e, thr_static_e, thr_dyn_e,
    thr_gap_e, scan_runs and every krum figure are unchanged to the last printed digit. Only
    scurve's gain_mv_fc moves, by 0.0005 mV/fC at tt and on sample 2, below the six digits
    that the static threshold is computed with. Side by side on the same loaded machine, the
    nominal run at tt took 112 s against 148 s in trim and 109 s against 142 s in scurve. In
    the runs above a trim sample took 52 to 60 s against 94 to 105 s, and a krum run 7.4 s
    against 12.0 s on average.

78. **make datasheet's tdac run at ff_cold stopped after 30 minutes** ("ngspice had not
    finished", `signoff sim signoff/lintrel.toml tdac --samples 0 -j 4` while a clean-clone
    `.ci/run` used the other cores). Cause: 32 slow VTH ramps on the discriminator block at
    ff_cold with four more jobs than cores. Fix: none in the bench. The same command, run
    again with the machine free, finished at every corner and gave the datasheet's trim
    curve. Run make datasheet on a machine that CI does not share.

## Return after a large hit with leakage

Figures come from `signoff sim signoff/lintrel.toml coupling` on the channel's flat
extraction, or from scratch copies of its decks that save OUT1, km_d and OUT2 (named
"scratch" below); the crossings are `corners/hits.toml`.

79. **30 fC with 20 nA of leakage fired HIT twice at tt and ff_cold** (coupling, extracted:
    HIT rose again 1.2 us after the charge at tt; also at the fast hot crossings, and at
    ff 1.62 V 70 C with VREF 1.3 V from 4 fC). Cause: on the Krummenacher plateau the
    OUT1 side of the pair carries nothing, and km_d sagged from 0.422 to 0.303 V at tt
    (scratch). When OUT1 came back the mirror's cancelling current lagged, OUT1
    undershot its baseline by 42 mV, and the gain stage turned the undershoot's return
    into a 47 mV excursion of OUT2 in the signal's direction. With 20 nA of leakage the
    mirror rests at 20 nA instead of 30, so its pole is slower. The drawn km_d, with 6.7 fF of wiring, about doubled it: with
    that wiring removed the same scratch run undershot 19 mV. The benches missed it
    because the function rows record only whether HIT fired, coupling_extracted counted
    edges with no leakage, and the recovery bench judges OUT2 from 2 us after the hit.
    Fix: a keep-alive that holds the mirror at a floor while the OUT1 side is off
    (notes 80 to 82), and coupling_extracted now counts edges after 1, 10 and 30 fC with
    0 and 20 nA over 4 us.
80. **The first keep-alive held the mirror close to its rest, and so sat at its own
    threshold at rest with 20 nA** (schematic, operating point at tt: ka_sense at 0.62 V,
    where the copy and the reference carry the same 44 nA). A 60 nA reference engaged at
    rest, moved OUT1's rest by 21 mV and fired HIT twice at tt (scratch). A bare feed with
    no copy into the tail slowed the plateau by the floor's current, and a copy into IN in
    place of the tail left OUT2 15.2 mV under its baseline at ff_cold against 12.7 mV
    (scratch). Fix: a 26 nA reference against a w=0.42 l=0.5 copy, so the feed
    reaches 1 nA only when the mirror falls to 7.8 to 9.5 nA, 2.2 to 2.6 times under its
    rest at 20 nA, at the four corners and four crossings. The feed's current is taken
    through a pfet diode whose copy goes into the tail, which the VKRUM side passes to IN
    while the pair is switched.
81. **Drawn, the keep-alive pulled km_d down just as the mirror had to rise** (scratch,
    ff_cold, 30 fC with 20 nA: OUT2 33 mV under its baseline 1 us after the hit). Cause:
    ka_sense, which falls 0.8 V as the keep-alive lets go, ran on the track next to km_d
    (0.70 fF); removing that one capacitance in the scratch deck gave 15 mV. A reference
    and pfet diode two rows up also gave ka_sense and ka_g 10 and 12 fF of wiring, and
    the diode's node then took 0.4 us to turn on, which slowed the plateau's start. Fix:
    km_d's neighbours in its channel are enb and pf, the keep-alive's pfets stand beside
    the mirror in a well of their own with the reference drawn mirrored so that its
    drain faces the sense pair, and the comparator node and the diode's node carry
    5.6 and 4.0 fF of wiring.
82. **At ff 1.62 and 1.98 V, 70 C, 4 to 30 fC with 20 nA still fired twice** (hits, with the
    keep-alive and w=0.7 l=1.4 mirror units). Cause: the mirror's pole against the
    preamplifier's own time constant, which is short at fast corners: 4 fC, which never
    reaches the keep-alive's floor, undershot by about 18 mV at OUT1 (scratch, ff_hot_low). Smaller
    mirror units gave one hit there in the scratch runs, but w=0.42 l=0.7 units let the
    net current below VKRUM come to -1.8 nA in 100 samples (krum, schematic, row
    krum_below_mc against -5 nA), and w=0.42 l=1 units -5.3 nA. Fix: w=0.42 l=1 units
    with the OUT1-side degeneration at l=3 (was 3.3), which gives -7.4 nA in those
    samples, Gf 127.8 nS at tt, and ENC 243.7 e at ss_hot (noise, extracted).
83. **The model's time over threshold at 10 fC then ran 12 % long at tt** (model bench, row
    model_tot 12.4 % at tt against 10 %). Cause: the smaller mirror and the shorter
    degeneration sharpen the Krummenacher's corner, and the discharge fitted from 70 to
    10 % of OUT1's excursion set the model's sharpness to 2.6, too soft below 10 %. Fix:
    the discharge is fitted down to 3 % of the excursion: model_tot 6.9 % at tt and 7.9 %
    at ss_hot.
84. **Row r2_headroom read -38.9 mV at ss_hot with the keep-alive** (headroom, in the
    clean-clone .ci/run of commit f9e8a0f, every corner below 0). Cause: the keep-alive's
    copy xm_ka_copy is a current comparator; while the mirror carries more than
    xm_ka_ref's 26 nA it holds ka_sense 16 mV above VSS, in triode by design, and the
    bench's post script counted it as a saturated device. Fix: it is named among the
    devices that sit in triode by design. The least margin is then 77.5 mV
    (discriminator, ss_cold), and 112.8 mV in the preamplifier (xm_kv2, ff_cold), in the
    clean-clone .ci/run of commit 2f25478.

## Runs recorded here

- Review R10, the solver's share of the oscillation figure: bench `method` (the recovery
  record at tt, 30 fC with 20 nA, run with trap and then with gear, reltol 1e-4):
  osc_mv printed as 0 mV (under 1 uV) both times, difference 0 against the 0.05 mV
  budget (signoff run signoff/lintrel.toml, row r10_method, schematic).
