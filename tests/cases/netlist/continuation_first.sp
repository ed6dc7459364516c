* a continuation line with nothing before it

+ lib_one a b
.subckt lib_one a b
.ends lib_one
