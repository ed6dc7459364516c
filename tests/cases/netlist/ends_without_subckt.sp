* .ends without .subckt

* lib_inv
.subckt lib_inv vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um w=1.0um
.ends lib_inv
.ends lib_inv
