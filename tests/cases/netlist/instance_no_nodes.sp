* an instance with no nodes

* lib_one
.subckt lib_one a b
Xn sg13_lv_nmos l=0.13um w=1.0um
.ends lib_one
