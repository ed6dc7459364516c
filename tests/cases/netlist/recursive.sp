* a subcircuit that contains itself

* lib_one
.subckt lib_one a b
Xtwo a b lib_two
.ends lib_one

* lib_two
.subckt lib_two a b
Xone b a lib_one
.ends lib_two
