* an instance of a subcircuit the file does not define

* lib_one
.subckt lib_one a b
Xn a b b b sg13_lv_nmos l=0.13um w=1.0um
Xmissing a b lib_two
.ends lib_one
