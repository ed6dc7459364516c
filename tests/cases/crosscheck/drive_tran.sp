* sg13g2_IOPadOut4mA held at {{iovdd}} V while it drives low, then at 0 V while it drives high
.include dantenna_tt0.lib
.include header.spice
.include netlist.sp
.global sub!
vtie sub! iovss 0
vio iovdd 0 {{iovdd}}
vios iovss 0 0
vcore vdd 0 1.2
vgnd vss 0 0
vin c2p 0 pwl(0 1.2 1n 1.2 1.1n 0 20n 0 20.1n 1.2)
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
* the ammeter's + terminal is on the holding side, so i(vsense) is the current into the pad
vhold hold 0 pwl(0 {{iovdd}} 20n {{iovdd}} 21n 0)
vsense hold pad 0
.tran 1p 40n 0 10p
.control
set num_threads=1
run
meas tran sink_early find i(vsense) at=15n
meas tran sink avg i(vsense) from=18n to=20n
meas tran source_early find i(vsense) at=35n
meas tran source avg i(vsense) from=38n to=40n
.endc
.end
