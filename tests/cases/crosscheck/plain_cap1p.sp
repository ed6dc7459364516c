* one transient of sg13g2_IOPadInOut30mA, driver enabled, into 1 pF to ground, iovdd {{iovdd}} V
.include dantenna_tt0.lib
.include header.spice
.include netlist.sp
.global sub!
vtie sub! iovss 0
vio iovdd 0 {{iovdd}}
vios iovss 0 0
vcore vdd 0 {{vdd}}
vgnd vss 0 0
vin c2p 0 pwl(0 0 1n 0 1.1n {{vdd}} 16n {{vdd}} 16.1n 0)
ven c2p_en 0 {{vdd}}
xpad vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA
cterm pad 0 1p
.tran 1p 32n 0 10p
.control
set num_threads=1
run
meas tran low find v(pad) at=1n
meas tran high find v(pad) at=16n
meas tran settled find v(pad) at=32n
let mid_rise = (low + high) / 2
let mid_fall = (high + settled) / 2
print mid_rise mid_fall
meas tran rise_delay trig v(c2p) val={{vref}} rise=1 targ v(pad) val=mid_rise rise=1 td=1.05n
meas tran fall_delay trig v(c2p) val={{vref}} fall=1 targ v(pad) val=mid_fall fall=1 td=16.05n
.endc
.end
