library (asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120) {
  cell (AND2x2_TEST) {
    area : 1;
  }
  cell (OLDONLYx1_TEST) {
    area : 3;
  }
}
