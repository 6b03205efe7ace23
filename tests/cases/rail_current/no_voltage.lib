/* Rail-current test library without nom_voltage. */
library (rail_no_voltage) {
  voltage_unit : "1V";
  leakage_power_unit : "1uW";
  cell (weft_buf_1) {
    area : 47.1744;
    cell_leakage_power : 120;
  }
}
