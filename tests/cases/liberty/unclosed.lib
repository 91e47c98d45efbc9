library (unclosed_lib) {
  time_unit : "1ps";
  cell (OPENx1) {
    area : 1;
    pin (A) {
      direction : input;
    }
}
