* point {{index}}, {{where}}
reset
{{alter}}
run
meas tran lo_rise_{{index}} find v(pad) at={{t_rise}}
meas tran hi_{{index}} find v(pad) at={{t_fall}}

* how far the pad gets within each edge's run
meas tran reach_rise_{{index}} max v(pad) from={{t_rise}} to={{t_rise_run_end}}
meas tran reach_fall_{{index}} min v(pad) from={{t_fall}} to={{t_fall_run_end}}

meas tran trig_rise_{{index}} when v(c2p)={{vref}} rise=1
meas tran trig_fall_{{index}} when v(c2p)={{vref}} fall=1
{{delays}}
wrdata wave_{{index}}.txt v(pad) v(c2p)
