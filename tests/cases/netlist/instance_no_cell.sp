* an instance with no cell

* lib_one
.subckt lib_one a b
Xn l=0.13um w=1.0um
.ends lib_one
