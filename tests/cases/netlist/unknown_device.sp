* an instance of a device the kit does not have

* lib_one
.subckt lib_one a b
Xd a b dantennax l=0.64um w=0.48um
.ends lib_one
