library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122) {
  cell ( "INVx1_TEST" ) {
    area : 4;
  }
}
