* inout4mA operating point without the sub! tie
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 25
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
viovdd iovdd 0 3.3
viovss iovss 0 0
vvdd vdd vss 1.2
vvss vss 0 0
ven en vss 1.2
vc2p c2p vss 0
x1 vss vdd iovss iovdd p2c c2p en pad sg13g2_IOPadInOut4mA
cl pad 0 5p
.control
op
print v(pad)
.endc
.end
