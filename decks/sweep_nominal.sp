let thr_a_rise = (lo_rise_{{index}} + hi_{{index}}) / 2
let thr_a_fall = (hi_{{index}} + lo_fall_{{index}}) / 2
let p_rise = (thr_a_rise - {{vss}}) / ({{iovdd}} - {{vss}})
let p_fall = (thr_a_fall - {{vss}}) / ({{iovdd}} - {{vss}})
print thr_a_rise thr_a_fall p_rise p_fall
