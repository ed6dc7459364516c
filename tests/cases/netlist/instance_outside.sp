* an instance outside any subcircuit

Xtop a b lib_one

* lib_one
.subckt lib_one a b
.ends lib_one
