* file ends inside a subcircuit

* lib_open
.subckt lib_open a b
Xn a b b b sg13_lv_nmos l=0.13um w=1.0um

