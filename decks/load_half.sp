rload pad half 50
vhalf half 0 {{half}}
