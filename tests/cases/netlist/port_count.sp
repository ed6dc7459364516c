* an instance whose node count differs from the ports

* lib_one
.subckt lib_one a b
.ends lib_one

* lib_two
.subckt lib_two a b c
Xone a b c lib_one
.ends lib_two
