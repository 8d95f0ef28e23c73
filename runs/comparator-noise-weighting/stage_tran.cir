* comparator-noise-weighting: CS stage from rest, input pulse before the crossing

.param gm=100u rout=1.2meg cload=50f slope=2.4e6 vtrip=0.24
.param tpulse=8n apulse=0 wpulse=0.2n edge=10p

* ramp crosses the fixed input at t = 0
vramp ramp 0 pwl(0 {vtrip} 1u {vtrip+slope*1u})
vfix fix 0 dc {vtrip}

* pulse area is apulse*wpulse, centred on tpulse
vpulse in fix pulse(0 {apulse} {tpulse-(wpulse+edge)/2} {edge} {edge} {wpulse-edge} 1)

g1 0 out ramp in {gm}
r1 out 0 {rout}
c1 out 0 {cload}
.ic v(out)=0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 1p 22n 0 1p uic

.control
set num_threads=1
set numdgt=15
run
meas tran tstop when v(out)=0.6 rise=1
print tstop
wrdata stage_tran.txt v(out)
.endc

.end
