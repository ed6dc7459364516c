* two instances on both gate nets

* tiny_ClampN
.subckt tiny_ClampN iovss iovdd pad gate
Xg0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
.ends tiny_ClampN

* tiny_ClampP
.subckt tiny_ClampP iovss iovdd pad gate
Xg0 iovdd gate pad iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends tiny_ClampP

* tiny_Pre
.subckt tiny_Pre vdd vss iovdd core nout pout
Xn nout core vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp pout core iovdd iovdd sg13_hv_pmos l=0.45um w=1.9um
.ends tiny_Pre

* tiny_PadOut4mA
.subckt tiny_PadOut4mA vss vdd iovss iovdd c2p pad
Xnclamp iovss iovdd pad ng tiny_ClampN
Xpclamp iovss iovdd pad pg tiny_ClampP
Xpre vdd vss iovdd c2p ng pg tiny_Pre
Xpre2 vdd vss iovdd c2p ng pg tiny_Pre
.ends tiny_PadOut4mA
