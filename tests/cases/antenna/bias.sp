antenna diode current and capacitance in reverse bias
{{antenna_models}}
{{corner_header}}

{{device}}
vbias cathode 0 dc 0 ac 1

* the source sees the device's admittance y, so i(vbias) = -y for the 1 V ac
* amplitude and the capacitance is -imag(i(vbias)) / (2 pi f); probe_frequency is
* named apart from the ac plot's own frequency vector
.control
set num_threads=1
compose biases values {{biases}}
let probe_frequency = 1e6
let index = 0
while index < length(biases)
  let bias = biases[index]
  alter vbias dc = bias
  op
  let current = -i(vbias)
  echo "current_$&index = $&current"
  ac lin 1 $&probe_frequency $&probe_frequency
  let capacitance = -imag(i(vbias)) / (2 * pi * probe_frequency)
  echo "capacitance_$&index = $&capacitance"
  let index = index + 1
end
.endc
.end
