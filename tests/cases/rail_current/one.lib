/* Rail-current test library, in uW at 1.2 V. */
library (rail_one) {
  voltage_unit : "1V";
  leakage_power_unit : "1uW";
  nom_voltage : 1.2;
  cell (weft_buf_1) {
    area : 47.1744;
    cell_leakage_power : 120;
  }
  cell (weft_buf_2) {
    area : 83.4624;
    cell_leakage_power : 240;
  }
  cell (weft_bias) {
    area : 381.024;
    cell_leakage_power : 60;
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
