library (fakeram7_64x21) {
  cell (fakeram7_64x21) {
    area : 6;
  }
}
