# limits of the writer's test: three locked rows of sg13g2_IOPadOut4mA, one of each part it names
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "sg13g2_IOPadOut4mA.slope_a_rise"
figure = "sg13g2_IOPadOut4mA_vddq.slope_a_rise"
max = 1

[[spec]]
name = "sg13g2_IOPadOut4mA.vss_slope_a_rise"
figure = "sg13g2_IOPadOut4mA_vss.slope_a_rise"
max = 1

[[spec]]
name = "sg13g2_IOPadOut4mA.sink_ma"
figure = "sg13g2_IOPadOut4mA_drive.sink_ma"
min = 3.6
max = 4.4
unit = "mA"
