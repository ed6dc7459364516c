* one {{edge}} edge of sg13g2_IOPadOut4mA at corner {{corner}} into {{load}} F, input ramp ends at {{ramp_end}} s
.include dantenna_tt0.lib
.lib {{models}}/cornerMOSlv.lib {{mos}}
.lib {{models}}/cornerMOShv.lib {{mos}}
.lib {{models}}/cornerRES.lib {{res}}
.lib {{models}}/cornerCAP.lib {{cap}}
.lib {{models}}/cornerHBT.lib {{hbt}}
.lib {{models}}/cornerDIO.lib {{dio}}
.include {{models}}/sg13g2_bondpad.lib
.temp {{temp}}
.include netlist.sp
.global sub!
vtie sub! iovss 0
vio iovdd 0 {{iovdd}}
vios iovss 0 0
vgnd vss 0 0
vcore vdd vss {{vdd}}
vin c2p vss pwl(0 {{from}} 1n {{from}} {{ramp_end}} {{to}})
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
cload pad 0 {{load}}
.control
set num_threads=1
tran 1p 20n 0 10p
meas tran delay trig v(c2p) val={{input}} {{edge}}=1 targ v(pad) val={{output}} {{edge}}=1
meas tran slew trig v(pad) val={{near}} {{edge}}=1 targ v(pad) val={{far}} {{edge}}=1
.endc
.end
