* an ideal delay element with the ports of an output pad, for the VSS sweep's reference test
.subckt ideal_delay vss vdd iovss iovdd c2p pad
tngate c2p vss nline vss z0=50 td=500p
rngate nline vss 50
tpgate c2p vss pline vss z0=50 td=600p
rpgate pline vss 50

* pad and gates follow the delayed input in proportion, each between its own rails
bpad pad iovss v=(v(iovdd)-v(iovss))*(v(nline)-v(vss))/(v(vdd)-v(vss))
bngate ngate vss v=(v(iovdd)-v(vss))*(1-(v(nline)-v(vss))/(v(vdd)-v(vss)))
bpgate pgate vss v=(v(iovdd)-v(vss))*(1-(v(pline)-v(vss))/(v(vdd)-v(vss)))
.ends
