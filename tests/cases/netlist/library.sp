* small library for the reader

* LIB_INV
.SUBCKT LIB_INV vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um
+ w=1.0um
Xp o i vdd vdd sg13_lv_pmos l = 0.13um w= 2.0um
.Ends LIB_INV

.subckt lib_buf vdd vss i o params: gain=1
* two inverters
Xa vdd vss i mid lib_inv
Xb vdd vss mid o LIB_INV
Xload o vss dantenna l=0.64um w=0.48um
.ends

* lib_top
.subckt lib_top vdd vss a y
Xbuf vdd vss a y lib_late
.ends lib_top

* lib_late
.subckt lib_late vdd vss a y
Xbuf vdd vss a y lib_buf
.ends lib_late
