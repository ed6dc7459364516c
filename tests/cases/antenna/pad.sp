output pad capacitance at the pad node and the gate nets, pad held at dc bias
{{antenna_models}}
{{corner_header}}
.include {{io_netlist}}

* the receiver's rppd has a third terminal on sub!, which the kit netlist leaves open
.global sub!
vsub sub! iovss 0

vvss vss 0 0
viovss iovss 0 0
vvdd vdd vss {{vdd}}
viovdd iovdd iovss {{iovdd}}
vc2p c2p vss {{c2p}}
{{circuit}}

* the gate nets are reached by their flattened names, so the kit text stays as it is
vpad pad iovss dc 0 ac 1
ingate iovss x1.ngate dc 0 ac 0
ipgate iovss x1.pgate dc 0 ac 0

* vpad sees the pad's admittance y, so with 1 V ac the capacitance is -imag(i(vpad)) / (2 pi f).
* a 1 A ac current into a gate net makes v its impedance, and the capacitance is imag(1 / v) / (2 pi f).
.control
set num_threads=1
set numdgt=12
compose biases values {{biases}}
let probe_frequency = 1e6
let index = 0
while index < length(biases)
  let bias = biases[index]
  alter vpad dc = bias
  alter vpad acmag = 1
  alter ingate acmag = 0
  alter ipgate acmag = 0
  op
  let pad_current_$&index = -i(vpad)
  let ngate_voltage_$&index = v(x1.ngate)
  let pgate_voltage_$&index = v(x1.pgate)
  print pad_current_$&index
  print ngate_voltage_$&index
  print pgate_voltage_$&index

  ac lin 1 $&probe_frequency $&probe_frequency
  let pad_capacitance_$&index = -imag(i(vpad)) / (2 * pi * probe_frequency)
  print pad_capacitance_$&index

  alter vpad acmag = 0
  alter ingate acmag = 1
  ac lin 1 $&probe_frequency $&probe_frequency
  let ngate_capacitance_$&index = imag(1 / v(x1.ngate)) / (2 * pi * probe_frequency)
  print ngate_capacitance_$&index

  alter ingate acmag = 0
  alter ipgate acmag = 1
  ac lin 1 $&probe_frequency $&probe_frequency
  let pgate_capacitance_$&index = imag(1 / v(x1.pgate)) / (2 * pi * probe_frequency)
  print pgate_capacitance_$&index
  let index = index + 1
end
.endc
.end
