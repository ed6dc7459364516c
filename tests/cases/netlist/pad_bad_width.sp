* a driver transistor with a garbled width

* tiny_PadOut4mA
.subckt tiny_PadOut4mA vss vdd iovss iovdd c2p pad
Xn pad ng iovss iovss sg13_hv_nmos l=0.6um w=wide
Xp pad pg iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um
Xpre ng pg c2p c2p sg13_lv_nmos l=0.13um w=1.0um
.ends tiny_PadOut4mA
