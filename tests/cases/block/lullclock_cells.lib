/* Liberty case for the block census: the lullclock row cells, functions only */
library (lullclock_case) {
  cell ("lullclock__saff_1") {
    area : 23.77;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") { direction : input; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; function : "IQ"; }
    pin ("Q_N") { direction : output; function : "IQ_N"; }
  }
  cell ("lullclock__inv_1") {
    area : 3.75;
    pin ("A") { direction : input; }
    pin ("Y") { direction : output; function : "!A"; }
  }
  cell ("lullclock__buf_1") {
    area : 5.0;
    pin ("A") { direction : input; }
    pin ("X") { direction : output; function : "A"; }
  }
  cell ("lullclock__clkbuf_1") {
    area : 5.0;
    pin ("A") { direction : input; }
    pin ("X") { direction : output; function : "A"; }
  }
}
