* lullclock__saff_1 4-bit shift register

* Use Gear steps and a tight reltol, as in the margin bench
.option klu method=gear reltol=1e-4

* Supply
Vpwr vpwr 0 {vdd}

* Input clock, 100 MHz, first rising edge at 5 ns, through a lullclock clock buffer
.param period=10n first=5n slew=50p
Vclock clock_in 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
xclock clock_in 0 0 vpwr vpwr clock lullclock__clkbuf_1

* Pattern
* 0xB38F057C, most significant bit first, then its first three bits again so
* that the last stage also holds all 32. It has 17 ones and 15 zeros, runs of
* ones of every length from 1 to 5 and of zeros of 1, 2, 3 and 5, isolated
* ones and zeros (0101010), and a 1 first, so that the first edge writes a 1
* into a stage that holds 0. Runs of 4 and more fill all four stages alike.
* Bit i is on the input from i periods to i+1, so it changes at the input
* clock's falling edges and edge i+1 captures it.
* bits 1011 0011 1000 1111 0000 0101 0111 1100 101
Vdata d_in 0 pwl(0 {vdd}
+ {1*period-slew/2} {vdd} {1*period+slew/2} 0
+ {2*period-slew/2} 0 {2*period+slew/2} {vdd}
+ {4*period-slew/2} {vdd} {4*period+slew/2} 0
+ {6*period-slew/2} 0 {6*period+slew/2} {vdd}
+ {9*period-slew/2} {vdd} {9*period+slew/2} 0
+ {12*period-slew/2} 0 {12*period+slew/2} {vdd}
+ {16*period-slew/2} {vdd} {16*period+slew/2} 0
+ {21*period-slew/2} 0 {21*period+slew/2} {vdd}
+ {22*period-slew/2} {vdd} {22*period+slew/2} 0
+ {23*period-slew/2} 0 {23*period+slew/2} {vdd}
+ {24*period-slew/2} {vdd} {24*period+slew/2} 0
+ {25*period-slew/2} 0 {25*period+slew/2} {vdd}
+ {30*period-slew/2} {vdd} {30*period+slew/2} 0
+ {32*period-slew/2} 0 {32*period+slew/2} {vdd}
+ {33*period-slew/2} {vdd} {33*period+slew/2} 0
+ {34*period-slew/2} 0 {34*period+slew/2} {vdd})

* Data through a lullclock buffer
xdata d_in 0 0 vpwr vpwr d lullclock__buf_1

* Chain, each Q on the next stage's D, Q_N open, the last Q on a lullclock inverter
xstage1 clock d 0 0 vpwr vpwr q1 qn1 lullclock__saff_1
xstage2 clock q1 0 0 vpwr vpwr q2 qn2 lullclock__saff_1
xstage3 clock q2 0 0 vpwr vpwr q3 qn3 lullclock__saff_1
xstage4 clock q3 0 0 vpwr vpwr q4 qn4 lullclock__saff_1
xout q4 0 0 vpwr vpwr out lullclock__inv_1

* Start state 0000
.ic v(q1)=0 v(qn1)={vdd} v(q2)=0 v(qn2)={vdd} v(q3)=0 v(qn3)={vdd} v(q4)=0 v(qn4)={vdd}

.control
tran 5p 355n 0 50p

* Pattern as on Vdata
compose pattern values 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 0 1 0 1 0 1 1 1 1 1 0 0

* Read every stage and the inverter 9 ns after each of the 35 input rising
* edges, 1 ns before the next. After edge n, stage k holds bit n-k of the
* pattern, or its start state 0 while n < k. The inverter is scored
* against the stage 4 level that it reads.
let half = v(vpwr)[0] / 2
let stage_errors = 0
let output_errors = 0
let edge = 1
while edge le 35
  let sample = 5n + (edge - 1) * 10n + 9n

  * Expected bits
  let expect1 = (edge ge 1) * pattern[(edge - 1) % 32]
  let expect2 = (edge ge 2) * pattern[(edge + 30) % 32]
  let expect3 = (edge ge 3) * pattern[(edge + 29) % 32]
  let expect4 = (edge ge 4) * pattern[(edge + 28) % 32]

  * Sampled bits
  meas tran v1 find v(q1) at=$&sample
  meas tran v2 find v(q2) at=$&sample
  meas tran v3 find v(q3) at=$&sample
  meas tran v4 find v(q4) at=$&sample
  meas tran vout find v(out) at=$&sample
  let bit1 = v1 gt half
  let bit2 = v2 gt half
  let bit3 = v3 gt half
  let bit4 = v4 gt half
  let bitout = vout gt half

  * Score
  let wrong = (bit1 ne expect1) + (bit2 ne expect2) + (bit3 ne expect3) + (bit4 ne expect4)
  let stage_errors = stage_errors + wrong
  let output_errors = output_errors + (bitout eq bit4)
  echo edge $&edge stages $&bit1 $&bit2 $&bit3 $&bit4 expected $&expect1 $&expect2 $&expect3 $&expect4 inverter $&bitout
  let edge = edge + 1
end

let errors = stage_errors + output_errors
print stage_errors output_errors errors
.endc
