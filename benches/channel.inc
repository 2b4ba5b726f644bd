* The Lintrel channel on its bench: the sensor and bias model, the five blocks,
* the channel that wires them, and its instance. Included by the channel decks.
* Probe inner nets as xch.out1, xch.outsf, xch.out2, xch.vfb2.
.include sensor.inc
.include ../netlists/lintrel_csa.sp
.include ../netlists/lintrel_sf.sp
.include ../netlists/lintrel_gain.sp
.include ../netlists/lintrel_replica.sp
.include ../netlists/lintrel_disc.sp
.include ../netlists/lintrel_channel.sp
xch in hit vref vth vkrum ibcsa iff ibsf ibgain irep ibdisc en vdd 0 lintrel_channel
