library (asap7sc7p5t_DFFHQNV2X_RVT_FF_nldm_FAKE) {
  cell (FAKEONLYx1_TEST) {
    area : 5;
  }
}
