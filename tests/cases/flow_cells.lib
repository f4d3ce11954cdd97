/* Three cells with known leakage for the flow's figures */
library (flow_cells) {
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  cell (two_state) {
    area : 5.0;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 300;
      when : "A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (stateless) {
    cell_leakage_power : 50;
  }
  cell (filler) {
    cell_leakage_power : 0;
  }
}
