* one transient of sg13g2_IOPadOut4mA into 50 ohm to node {{load_node}}, iovdd {{iovdd}} V, vss and iovss {{vss}} V
.include dantenna_tt0.lib
.include header.spice
.include netlist.sp
.global sub!
vtie sub! iovss 0
vio iovdd 0 {{iovdd}}
vios iovss 0 {{vss}}
vgnd vss 0 {{vss}}
vcore vdd vss 1.2
vin c2p vss pwl(0 0 1n 0 1.1n 1.2 16n 1.2 16.1n 0)
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
vfixed fixed 0 3.3
rterm pad {{load_node}} 50
.tran 1p 32n 0 10p
.control
set num_threads=1
run
meas tran low find v(pad) at=1n
meas tran high find v(pad) at=16n
meas tran rise_delay trig v(c2p) val={{vref}} rise=1 targ v(pad) val={{rise_threshold}} rise=1 td=1.05n
meas tran fall_delay trig v(c2p) val={{vref}} fall=1 targ v(pad) val={{fall_threshold}} fall=1 td=16.05n

* both gates fall on the pad's rise and rise on its fall
meas tran ngate_high find v(xpad.ngate) at=1n
meas tran ngate_low find v(xpad.ngate) at=16n
meas tran pgate_high find v(xpad.pgate) at=1n
meas tran pgate_low find v(xpad.pgate) at=16n
let ngate_mid = (ngate_high + ngate_low) / 2
let pgate_mid = (pgate_high + pgate_low) / 2
meas tran ngate_rise_delay trig v(c2p) val={{vref}} rise=1 targ v(xpad.ngate) val=ngate_mid fall=1 td=1.05n
meas tran pgate_rise_delay trig v(c2p) val={{vref}} rise=1 targ v(xpad.pgate) val=pgate_mid fall=1 td=1.05n
meas tran ngate_fall_delay trig v(c2p) val={{vref}} fall=1 targ v(xpad.ngate) val=ngate_mid rise=1 td=16.05n
meas tran pgate_fall_delay trig v(c2p) val={{vref}} fall=1 targ v(xpad.pgate) val=pgate_mid rise=1 td=16.05n
.endc
.end
