* IBIS playback of {{pad}} into the {{load}} load, {{points_text}}
* the die node is pad, with C_comp and the four I-V tables of the written model; the pull-up
* and pull-down tables are scaled by Ku and Kd, which are PWL sources in time. c2p is the same
* stimulus as in the transistor bench and only triggers the delays

viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0
vvss vss 0 0
vfixed fixed 0 {{iovdd}}
vc2p c2p vss pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0)

ccomp pad iovss {{c_comp}}
* 1 pS keeps the die node regular at the operating point when the clamp tables carry no current
* and Ku and Kd are still zero in the first Newton iteration
rshunt pad iovss 1e12
bpulldown pad iovss i = v(kd) * pwl(v(pad, iovss),
{{pulldown}})
bpullup pad iovdd i = v(ku) * pwl(v(iovdd, pad),
{{pullup}})
bgndclamp pad iovss i = pwl(v(pad, iovss),
{{gnd_clamp}})
bpowerclamp pad iovdd i = pwl(v(iovdd, pad),
{{power_clamp}})

vku ku 0 pwl(
{{ku}})
vkd kd 0 pwl(
{{kd}})

{{load_element}}

.tran 1p {{t_stop}} 0 {{t_max_step}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{{points}}
.endc
.end
