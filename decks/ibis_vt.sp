* V-t tables of {{pad}} into the {{load}} load at nominal supply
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
vfixed fixed 0 {{iovdd}}

vc2p c2p vss pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0)
{{enable}}
x1 {{pad_nodes}} {{pad}}
{{load_element}}

.tran 1p {{t_stop}} 0 {{t_max_step}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vt.txt v(pad) v(c2p)
{{levels}}
.endc
.end
