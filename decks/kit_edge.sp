* kit reference of {{pad}}, {{edge}} edge, stop {{t_stop}}
.include dantenna_tt0.lib
.include header.spice
.include netlist.sp

* the receiver's rppd has a third terminal sub! that the kit leaves open
.global sub!
vsub sub! iovss 0

viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0
vvss vss 0 0
vvdd vdd vss {{vdd}}

* every point alters the ramp and the load, and its transient starts from the DC operating point at c2p = {{v_start}} V
vc2p c2p vss pwl(0 {{v_start}} {{t_ramp_start}} {{v_start}} {{t_ramp_end}} {{v_end}})
{{enable}}
x1 {{pad_nodes}} {{pad}}
cload pad 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pad c2p

{{points}}
.endc
.end
