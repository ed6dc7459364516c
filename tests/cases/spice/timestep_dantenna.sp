* kit antenna diode discharged through a resistor
.lib cornerDIO.lib dio_tt
.temp 25
vin in 0 pwl(0 3.3 1n 3.3 1.1n 0)
r1 in k 1k
xd 0 k dantenna l=3.1u w=0.64u
.tran 1p 10n 0 10p
.control
run
meas tran tf when v(k)=1 fall=1
.endc
.end
