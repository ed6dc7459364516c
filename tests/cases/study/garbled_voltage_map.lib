library (garbled_voltage_map) {
  nom_temperature : 125;
  voltage_map (iovdd, three);
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
}
