* point {{index}}, iovdd {{iovdd}} V, vss and iovss {{vss}} V
reset
{{alter}}
run
meas tran lo_rise_{{index}} find v(pad) at={{t_rise}}
meas tran hi_{{index}} find v(pad) at={{t_fall}}
meas tran lo_fall_{{index}} find v(pad) at={{t_stop}}
meas tran ng_r_{{index}} find v(x1.{{ngate}}) at={{t_rise}}
meas tran ng_f_{{index}} find v(x1.{{ngate}}) at={{t_fall}}
meas tran ng_s_{{index}} find v(x1.{{ngate}}) at={{t_stop}}
meas tran pg_r_{{index}} find v(x1.{{pgate}}) at={{t_rise}}
meas tran pg_f_{{index}} find v(x1.{{pgate}}) at={{t_fall}}
meas tran pg_s_{{index}} find v(x1.{{pgate}}) at={{t_stop}}
{{nominal}}
let swing_rise_{{index}} = hi_{{index}} - lo_rise_{{index}}
let swing_fall_{{index}} = hi_{{index}} - lo_fall_{{index}}

* trigger: c2p through vss + 0.5 (vdd - vss)
meas tran trig_rise_{{index}} when v(c2p)={{vref}} rise=1
meas tran trig_fall_{{index}} when v(c2p)={{vref}} fall=1

* method (a) holds the nominal mid-swing level; method (b) holds its fraction of iovss to iovdd
let thr_a_rise_{{index}} = tran1.thr_a_rise
let thr_a_fall_{{index}} = tran1.thr_a_fall
let thr_b_rise_{{index}} = {{vss}} + tran1.p_rise * ({{iovdd}} - {{vss}})
let thr_b_fall_{{index}} = {{vss}} + tran1.p_fall * ({{iovdd}} - {{vss}})
print thr_b_rise_{{index}} thr_b_fall_{{index}}
{{delays}}
wrdata wave_{{index}}.txt v(pad) v(c2p) v(x1.{{ngate}}) v(x1.{{pgate}})
