* point {{index}}: {{label}}
alter cload = {{load}}
alter @vc2p[pwl] = [ 0 {{v_start}} {{t_ramp_start}} {{v_start}} {{t_ramp_end}} {{v_end}} ]
tran 1p {{t_stop}} 0 {{t_max_step}}
meas tran trig_{{index}} when v(c2p)={{v_input}} {{input_sense}}=1
let last_{{index}} = v(pad)[length(v(pad)) - 1]
print last_{{index}}
if last_{{index}} {{past}} {{v_output}}
  meas tran delay_{{index}} trig v(c2p) val={{v_input}} {{input_sense}}=1 targ v(pad) val={{v_output}} {{sense}}=1 td=$&trig_{{index}}
else
  echo missed delay_{{index}}
end
if last_{{index}} {{past}} {{v_far}}
  meas tran slew_{{index}} trig v(pad) val={{v_near}} {{sense}}=1 td=$&trig_{{index}} targ v(pad) val={{v_far}} {{sense}}=1 td=$&trig_{{index}}
else
  echo missed slew_{{index}}
end
wrdata kit_{{index}}.txt v(pad) v(c2p)
destroy all
