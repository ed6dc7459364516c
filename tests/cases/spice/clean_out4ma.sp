* out4mA transient into 50 ohm
.include dantenna_tt0.lib
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 25
.global sub!
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
vsub sub! iovss 0
viovdd iovdd 0 3.3
viovss iovss 0 0
vvdd vdd vss 1.2
vvss vss 0 0
vc2p c2p vss pwl(0 0 1n 0 1.1n 1.2 16n 1.2 16.1n 0)
x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
rl pad 0 50
.tran 1p 32n 0 10p
.control
set num_threads=1
run
meas tran dr0 trig v(c2p) val=0.6 rise=1 targ v(pad) val=0.1 rise=1
meas tran df0 trig v(c2p) val=0.6 fall=1 targ v(pad) val=0.1 fall=1
let frac = df0/dr0
print frac
.endc
.end
