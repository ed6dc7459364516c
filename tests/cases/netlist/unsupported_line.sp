* a MOS element line, which the reader does not take

* lib_one
.subckt lib_one a b
M1 a b b b sg13_lv_nmos l=0.13um w=1.0um
.ends lib_one
