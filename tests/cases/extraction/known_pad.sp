* a stand-in pad of known admittance and current: 1 pF and 1 kohm from pad to iovss
.subckt known_pad vss vdd iovss iovdd c2p c2p_en pad
cpad pad iovss 1p
rpad pad iovss 1k
.ends known_pad
