* drive strength of {{pad}}, sink and source current at DC
.include header.spice
.include netlist.sp

* the receiver's rppd has a third terminal sub! that the kit leaves open
.global sub!
vsub sub! iovss 0

viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0
vvss vss 0 0
vvdd vdd vss {{vdd}}

vc2p c2p vss 0
{{enable}}
x1 {{pad_nodes}} {{pad}}

* ngspice counts i(vpad) from the pad node through the source, so it is positive for current
* leaving the pad
vpad pad iovss {{iovdd}}

.control
set num_threads=1

* driver low, pad held at VDDQ
op
let i_vpad_low = i(vpad)
print i_vpad_low

* driver high, pad held at 0 V
alter vc2p dc={{vdd}}
alter vpad dc=0
op
let i_vpad_high = i(vpad)
print i_vpad_high
.endc
.end
