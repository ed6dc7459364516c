library (no_nom_temperature) {
  nom_voltage : 3.0;
  voltage_map (iovdd, 3.0);
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
}
