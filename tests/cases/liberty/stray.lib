library (stray_lib) {
  time_unit : "1ps";
  cell (STRAYx1) {
    area : 1;
    pin (A) {
      direction input;
    }
  }
}
