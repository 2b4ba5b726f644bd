* ngspice start-up for hand runs of the benches (signoff writes its own)
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
