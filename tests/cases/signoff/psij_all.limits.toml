# limits of the writer's test: one locked row of another pad
[[spec]]
name = "sg13g2_IOPadTriOut16mA.kit_median_rise_pct"
figure = "sg13g2_IOPadTriOut16mA_kit.kit_median_rise_pct"
max = 25
unit = "%"
