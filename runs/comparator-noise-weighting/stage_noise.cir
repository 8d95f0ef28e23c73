* comparator-noise-weighting: .noise on the same stage at the trip point

.param gm=100u rout=1.2meg cload=50f vtrip=0.24 rnoise=1k

vramp ramp 0 dc {vtrip}
vfix fix 0 dc {vtrip} ac 1

* white input noise, 4kTR, the only noisy element
rn in fix {rnoise}

g1 0 out ramp in {gm}
r1 out 0 {rout} noisy=0
c1 out 0 {cload}

.control
set num_threads=1
set numdgt=15
noise v(out) vfix dec 100 100 10g
print onoise_total
ac lin 1 100 100
print mag(v(out))
.endc

.end
