antenna diode with its reverse bias pulled to zero through a resistor
{{antenna_models}}
{{corner_header}}

xdiode 0 cathode dantenna l=0.64um w=0.48um
rsource source cathode 1k
vsource source 0 pwl(0 1 1n 0)

.control
set num_threads=1
tran 10p 2n
meas tran end_voltage find v(cathode) at=2n
.endc
.end
