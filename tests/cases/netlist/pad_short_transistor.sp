* a thick-oxide transistor with three nodes

* tiny_PadOut4mA
.subckt tiny_PadOut4mA vss vdd iovss iovdd c2p pad
Xn pad ng iovss sg13_hv_nmos l=0.6um w=4.4um
Xp pad pg iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um
.ends tiny_PadOut4mA
