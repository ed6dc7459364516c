library (no_iovdd) {
  nom_temperature : 25;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
}
