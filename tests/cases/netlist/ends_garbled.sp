* .ends with more than a name

* lib_one
.subckt lib_one a b
.ends lib_one extra
