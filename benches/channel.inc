* Lintrel channel on its bench
.include sensor.inc
.include ../netlists/lintrel_csa.sp
.include ../netlists/lintrel_sf.sp
.include ../netlists/lintrel_gain.sp
.include ../netlists/lintrel_replica.sp
.include ../netlists/lintrel_disc.sp
.include ../netlists/lintrel_tdac.sp
.include ../netlists/lintrel_inj.sp
.include ../netlists/lintrel_channel.sp
xch in hit vref vth vkrum ibcsa iff ibsf ibgain irep ibdisc itrim cal calrest injen mask trim4 trim3 trim2 trim1 trim0 en vdd 0 lintrel_channel
