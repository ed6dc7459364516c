* one transient of sg13g2_IOPadOut4mA into 50 ohm to ground, iovdd {{iovdd}} V, vdd {{vdd}} V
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
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
rterm pad 0 50
.tran 1p 32n 0 10p
.control
set num_threads=1
run
meas tran low find v(pad) at=1n
meas tran high find v(pad) at=16n
meas tran low_end find v(pad) at=32n
meas tran rise_delay trig v(c2p) val={{vref}} rise=1 targ v(pad) val={{threshold_rise}} rise=1 td=1.05n
meas tran fall_delay trig v(c2p) val={{vref}} fall=1 targ v(pad) val={{threshold_fall}} fall=1 td=16.05n
.endc
.end
