/* Rail-current test library, cut off inside a cell group. */
library (rail_garbled) {
  voltage_unit : "1V";
  leakage_power_unit : "1uW";
  nom_voltage : 1.2;
  cell (weft_buf_1) {
    area : 47.1744;
    cell_leakage_power : 120
