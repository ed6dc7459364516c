let thr_{{gate}}_{{edge}}_{{index}} = ({{gate}}_{{before}}_{{index}} + {{gate}}_{{after}}_{{index}}) / 2
if {{gate}}_{{after}}_{{index}} < {{gate}}_{{before}}_{{index}}
  meas tran d{{gate}}_{{edge}}_{{index}} trig v(c2p) val={{vref}} {{edge}}=1 targ v(x1.{{net}}) val=thr_{{gate}}_{{edge}}_{{index}} fall=1 td=$&trig_{{edge}}_{{index}}
else
  if {{gate}}_{{after}}_{{index}} > {{gate}}_{{before}}_{{index}}
    meas tran d{{gate}}_{{edge}}_{{index}} trig v(c2p) val={{vref}} {{edge}}=1 targ v(x1.{{net}}) val=thr_{{gate}}_{{edge}}_{{index}} rise=1 td=$&trig_{{edge}}_{{index}}
  else
    echo excluded {{gate}}_{{edge}}_{{index}}
  end
end
