* sg13g2_IOPadOut4mA driving high into 50 ohm to iovdd, at iovdd {{iovdd}} V
.include dantenna_tt0.lib
.include header.spice
.include netlist.sp
.global sub!
vtie sub! iovss 0
vio iovdd 0 {{iovdd}}
vios iovss 0 0
vcore vdd 0 1.2
vgnd vss 0 0
vin c2p 0 1.2
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
rterm pad iovdd 50
.control
set num_threads=1
op
let high = v(pad)
print high
.endc
.end
