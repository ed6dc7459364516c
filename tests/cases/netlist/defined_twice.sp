* a subcircuit defined twice

* lib_one
.subckt lib_one a b
.ends lib_one

* LIB_ONE
.subckt LIB_ONE a b
.ends LIB_ONE
