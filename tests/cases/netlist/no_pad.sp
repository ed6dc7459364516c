* no such pad

* lib_inv
.subckt lib_inv vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um w=1.0um
.ends lib_inv

* lib_in
.subckt lib_in vss vdd iovss iovdd p2c pad
Xr pad p2c sub! rppd l=2.0um w=1.0um
.ends lib_in
