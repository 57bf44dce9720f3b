/* Liberty case for the block census: a flip-flop, a latch, a state table and a gate */
library (census_case) {
  cell ("case_dff") {
    area : 20.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") { direction : input; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; function : "IQ"; }
  }
  cell ("case_latch") {
    area : 15.0;
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("GATE") { direction : input; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; function : "IQ"; }
  }
  cell ("case_state") {
    area : 18.0;
    statetable ("CLK D", "IQ") {
      table : "R 0 : - : 0, R 1 : - : 1";
    }
    pin ("CLK") { direction : input; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; }
  }
  cell ("case_inv") {
    area : 3.75;
    pin ("A") { direction : input; }
    pin ("Y") { direction : output; function : "!A"; }
  }
}
