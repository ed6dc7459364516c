* .ends names another subcircuit

* lib_one
.subckt lib_one a b
Xn a b b b sg13_lv_nmos l=0.13um w=1.0um
.ends lib_two
