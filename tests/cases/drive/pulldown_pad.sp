* a small output pad for the pull-down length fault: two pull-down devices, one with its l= on a
* continuation line, beside devices on the same nets that are not pull-down drivers

.subckt clamp_n iovss pad gate
Xdown_a iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xdown_b pad gate iovss iovss sg13_hv_nmos w=4.4um
+ l=0.45um
Xgate_diode iovss gate dantenna l=0.64um w=0.48um
.ends clamp_n

.subckt clamp_p iovdd pad gate
Xup pad gate iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends clamp_p

.subckt predriver vdd iovdd vss core ngate pgate
Xn_inv ngate core vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp_inv ngate core iovdd iovdd sg13_hv_pmos l=0.45um w=3.9um
Xn_pinv pgate core vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp_pinv pgate core iovdd iovdd sg13_hv_pmos l=0.45um w=3.9um
.ends predriver

.subckt pad_out2mA vss vdd iovss iovdd c2p pad
Xn iovss pad ngate clamp_n
Xp iovdd pad pgate clamp_p
* an off device from pad to iovss, whose gate is iovss and not ngate
Xoff pad iovss iovss iovss sg13_hv_nmos l=0.6um w=2um
* on ngate but not between pad and iovss
Xsense iovdd ngate iovss iovss sg13_hv_nmos l=0.6um w=1um
Xdrive vdd iovdd vss c2p ngate pgate predriver
.ends pad_out2mA
