* the pull-down clamp is also placed as an off clamp on another pin, so doubling its l= would
* change a device that is not a pull-down driver

.subckt clamp_n iovss pad gate
Xdown iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
.ends clamp_n

.subckt pad_out2mA vss vdd iovss iovdd c2p pad
Xn iovss pad ngate clamp_n
Xguard iovss c2p iovss clamp_n
Xbuffer ngate c2p vss vss sg13_hv_nmos l=0.45um w=1.9um
.ends pad_out2mA
