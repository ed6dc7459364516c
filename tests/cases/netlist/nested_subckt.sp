* nested .subckt

* lib_outer
.subckt lib_outer a b
Xn a b b b sg13_lv_nmos l=0.13um w=1.0um
* lib_inner
.subckt lib_inner a b
.ends lib_inner
.ends lib_outer
