* two small pads with the kit's structure

* tiny_ClampN
.subckt tiny_ClampN iovss iovdd pad gate
Xg0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xg1 pad gate iovss iovss sg13_hv_nmos l=600n w=4400n
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends tiny_ClampN

* tiny_ClampP
.subckt tiny_ClampP iovss iovdd pad gate
Xg0 iovdd gate pad iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends tiny_ClampP

* tiny_Stack
.subckt tiny_Stack iovss iovdd pad gate
Xinner iovss iovdd pad gate tiny_ClampP
Xseries pad gate mid iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends tiny_Stack

* tiny_Pre
.subckt tiny_Pre vdd vss iovdd core en nout pout
Xn nout core vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp pout en iovdd iovdd sg13_hv_pmos l=0.45um w=1.9um
.ends tiny_Pre

* tiny_PadInOut12mA
.subckt tiny_PadInOut12mA vss vdd iovss iovdd p2c c2p c2p_en pad
Xnclamp iovss iovdd pad ng tiny_ClampN
Xpclamp iovss iovdd pad pg tiny_Stack
Xpre vdd vss iovdd c2p c2p_en ng pg tiny_Pre
Xrx pad p2c vss vss sg13_hv_nmos l=0.45um w=1.9um
.ends tiny_PadInOut12mA

* tiny_PadTri2.5mA
.subckt tiny_PadTri2.5mA vss vdd iovss iovdd c2p c2p_en pad
Xnclamp iovss iovdd pad ng tiny_ClampN
Xpclamp iovss iovdd pad pg tiny_ClampP
Xpre vdd vss iovdd c2p c2p_en ng pg tiny_Pre
.ends tiny_PadTri2.5mA
