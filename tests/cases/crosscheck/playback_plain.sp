* IBIS model of {{pad}} at corner {{corner}} into {{load_text}}, iovdd {{iovdd}} V
* Ku and Kd scale the pull-up and pull-down tables in time; c2p only triggers the delays
viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0
vin c2p 0 pwl(0 0 1n 0 1.1n {{vdd}} 16n {{vdd}} 16.1n 0)

ccomp pad iovss {{c_comp}}
* the clamp tables carry no current near the rails, so 1 pS keeps the operating point regular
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

{{load}}
.tran 1p 32n 0 10p
.control
set num_threads=1
run
meas tran rise_delay trig v(c2p) val={{vref}} rise=1 targ v(pad) val={{threshold_rise}} rise=1 td=1.05n
meas tran fall_delay trig v(c2p) val={{vref}} fall=1 targ v(pad) val={{threshold_fall}} fall=1 td=16.05n
.endc
.end
