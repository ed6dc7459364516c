* an output pad whose ngate drives no device from pad to iovss

.subckt clamp_p iovdd pad gate
Xup pad gate iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends clamp_p

.subckt pad_out2mA vss vdd iovss iovdd c2p pad
Xp iovdd pad pgate clamp_p
Xoff pad iovss iovss iovss sg13_hv_nmos l=0.6um w=2um
Xbuffer ngate c2p vss vss sg13_hv_nmos l=0.45um w=1.9um
.ends pad_out2mA
