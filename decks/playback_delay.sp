if {{start}} {{before}} {{threshold}} & reach_{{edge}}_{{index}} {{reached}} {{threshold}}
  meas tran d{{method}}_{{edge}}_{{index}} trig v(c2p) val={{vref}} {{edge}}=1 targ v(pad) val={{threshold}} {{edge}}=1 td=$&trig_{{edge}}_{{index}}
else
  echo no crossing d{{method}}_{{edge}}_{{index}}
end
