* point {{index}}, iovdd {{iovdd}} V
reset
alter viovdd dc={{iovdd}}
run
meas tran lo_rise_{{index}} find v(pad) at={{t_rise}}
meas tran hi_{{index}} find v(pad) at={{t_fall}}
meas tran lo_fall_{{index}} find v(pad) at={{t_stop}}
{{nominal}}
let swing_rise_{{index}} = hi_{{index}} - lo_rise_{{index}}
let swing_fall_{{index}} = hi_{{index}} - lo_fall_{{index}}
let frac_a_rise_{{index}} = 0
let frac_a_fall_{{index}} = 0
if swing_rise_{{index}} > 0
  let frac_a_rise_{{index}} = (tran1.thr_a_rise - lo_rise_{{index}}) / swing_rise_{{index}}
end
if swing_fall_{{index}} > 0
  let frac_a_fall_{{index}} = (tran1.thr_a_fall - lo_fall_{{index}}) / swing_fall_{{index}}
end
print frac_a_rise_{{index}} frac_a_fall_{{index}}

* method (a), searched only after the trigger
if frac_a_rise_{{index}} >= {{min_fraction}} & frac_a_rise_{{index}} <= {{max_fraction}}
  meas tran trig_rise_{{index}} when v(c2p)={{vref}} rise=1
  meas tran da_rise_{{index}} trig v(c2p) val={{vref}} rise=1 targ v(pad) val=tran1.thr_a_rise rise=1 td=$&trig_rise_{{index}}
else
  echo excluded a_rise_{{index}}
end
if frac_a_fall_{{index}} >= {{min_fraction}} & frac_a_fall_{{index}} <= {{max_fraction}}
  meas tran trig_fall_{{index}} when v(c2p)={{vref}} fall=1
  meas tran da_fall_{{index}} trig v(c2p) val={{vref}} fall=1 targ v(pad) val=tran1.thr_a_fall fall=1 td=$&trig_fall_{{index}}
else
  echo excluded a_fall_{{index}}
end

wrdata wave_{{index}}.txt v(pad) v(c2p) v(x1.{{ngate}}) v(x1.{{pgate}})
