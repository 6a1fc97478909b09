library (test) {
  cell ("latch") {
    pin (Q) { direction : output; }
    latch ("IQ", "IQN") { enable : "CLK"; data_in : "D"; }
  }
  cell ("gate") {
    clock_gating_integrated_cell : "latch_posedge";
    latch ("IQ", "IQN") { enable : "CLK"; data_in : "GATE"; }
  }
  cell ("inv") {
    pin (Y) { direction : output; }
  }
}
