* direct DC runs of {{pad}} with the driver {{state}} at the pad voltages that judge the I-V tables
.include header.spice
.include netlist.sp

* the receiver's rppd has a third terminal sub! that the kit leaves open
.global sub!
vsub sub! iovss 0

viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0
vvss vss 0 0
vvdd vdd vss {{vdd}}

vc2p c2p vss {{c2p}}
{{state_sources}}
x1 {{pad_nodes}} {{pad}}

* i(vpad) is positive for current leaving the pad
vpad pad 0 0

.control
set num_threads=1
set numdgt=12
{{points}}
.endc
.end
