let thr_a_rise = (lo_rise_{{index}} + hi_{{index}}) / 2
let thr_a_fall = (hi_{{index}} + lo_fall_{{index}}) / 2
print thr_a_rise thr_a_fall
