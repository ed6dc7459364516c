* rc step whose output never reaches the measured level
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.control
run
meas tran good0 when v(out)=0.5 rise=1
meas tran bad0 when v(out)=7 rise=1
.endc
.end
