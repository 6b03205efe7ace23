/* Rail-current test library, in mW at 1.0 V. */
library (rail_two) {
  voltage_unit : "1V";
  leakage_power_unit : "1mW";
  nom_voltage : 1.0;
  cell (weft_buf_1) {
    area : 47.1744;
    cell_leakage_power : 0.08;
  }
  cell (weft_buf_2) {
    area : 83.4624;
    cell_leakage_power : 0.9;
  }
  cell (weft_tap) {
    area : 14.5152;
  }
  cell (weft_fill_2) {
    area : 7.2576;
  }
  cell (weft_fill_4) {
    area : 14.5152;
  }
}
