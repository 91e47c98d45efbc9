library (asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407) {
  /* cell (OLDONLYx1_TEST) is gone from this edition */
  cell (AND2x2_TEST) {
    area : 2;
  }
}
