let frac_{{method}}_{{edge}}_{{index}} = 0
if swing_{{edge}}_{{index}} > 0
  let frac_{{method}}_{{edge}}_{{index}} = (thr_{{method}}_{{edge}}_{{index}} - lo_{{edge}}_{{index}}) / swing_{{edge}}_{{index}}
end
print frac_{{method}}_{{edge}}_{{index}}
if frac_{{method}}_{{edge}}_{{index}} >= {{min_fraction}} & frac_{{method}}_{{edge}}_{{index}} <= {{max_fraction}}
  meas tran d{{method}}_{{edge}}_{{index}} trig v(c2p) val={{vref}} {{edge}}=1 targ v(pad) val=thr_{{method}}_{{edge}}_{{index}} {{edge}}=1 td=$&trig_{{edge}}_{{index}}
else
  echo excluded {{method}}_{{edge}}_{{index}}
end
