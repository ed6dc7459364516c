alter vpad dc={{voltage}}
op
let pad_current_{{index}} = i(vpad)
print pad_current_{{index}}
