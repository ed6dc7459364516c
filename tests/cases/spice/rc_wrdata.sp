* rc step written with wrdata
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 100p 5n 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc_wrdata.txt v(in) v(out)
.endc
.end
