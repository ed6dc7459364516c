* the high state's DC level; the low state's is the transient's first point
alter @vc2p[pwl] = [ {{held}} ]
op
let dc_high = v(pad)
print dc_high
echo doublings {{doublings}}
