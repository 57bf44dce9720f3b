* lullclock__saff_1 output glitch with one and four kit inv_1 inputs on Q

* Use Gear steps and a tight reltol, as in the margin bench
.option klu method=gear reltol=1e-4

* Supply
Vpwr vpwr 0 {vdd}

* Sequence
* 14 clocks at 100 MHz, rising edges at 5 ns, 15 ns, ... 135 ns. The first
* edge writes 1 and the eighth writes 0. D stays high through edges 2 to 7
* and low through edges 9 to 14, so those edges store what Q already holds.
* D falls with CLK at 70 ns, in a cycle that still holds 1.
.param slew=50p
Vclock clock_in 0 pulse(0 {vdd} {5n-slew/2} {slew} {slew} {5n-slew} 10n)
Vdata d_in 0 pwl(0 {vdd} {70n-slew/2} {vdd} {70n+slew/2} 0)

* One kit inv_1 input on Q
xclock1 clock_in 0 0 vpwr vpwr clk1 sky130_fd_sc_hd__clkbuf_1
xdata1 d_in 0 0 vpwr vpwr d1 sky130_fd_sc_hd__buf_1
xdut1 clk1 d1 0 0 vpwr vpwr q1 qn1 lullclock__saff_1
xload1 q1 0 0 vpwr vpwr y1 sky130_fd_sc_hd__inv_1

* Four kit inv_1 inputs on Q
xclock4 clock_in 0 0 vpwr vpwr clk4 sky130_fd_sc_hd__clkbuf_1
xdata4 d_in 0 0 vpwr vpwr d4 sky130_fd_sc_hd__buf_1
xdut4 clk4 d4 0 0 vpwr vpwr q4 qn4 lullclock__saff_1
xload4a q4 0 0 vpwr vpwr y4a sky130_fd_sc_hd__inv_1
xload4b q4 0 0 vpwr vpwr y4b sky130_fd_sc_hd__inv_1
xload4c q4 0 0 vpwr vpwr y4c sky130_fd_sc_hd__inv_1
xload4d q4 0 0 vpwr vpwr y4d sky130_fd_sc_hd__inv_1

* Start state 0
.ic v(q1)=0 v(qn1)={vdd} v(q4)=0 v(qn4)={vdd}

.control
tran 1p 145n 0 10p

* Windows, from 2 ns after each writing edge to the next
let high_from = 7n
let high_to = 75n
let low_from = 77n
let low_to = 145n
let supply = v(vpwr)[0]

* One inv_1 on Q, Q high
meas tran q1_high_max max v(q1) from=$&high_from to=$&high_to
meas tran q1_high_min min v(q1) from=$&high_from to=$&high_to
meas tran qn1_low_max max v(qn1) from=$&high_from to=$&high_to
meas tran qn1_low_min min v(qn1) from=$&high_from to=$&high_to

* One inv_1 on Q, Q low
meas tran q1_low_max max v(q1) from=$&low_from to=$&low_to
meas tran q1_low_min min v(q1) from=$&low_from to=$&low_to
meas tran qn1_high_max max v(qn1) from=$&low_from to=$&low_to
meas tran qn1_high_min min v(qn1) from=$&low_from to=$&low_to

* Four inv_1 on Q, Q high
meas tran q4_high_max max v(q4) from=$&high_from to=$&high_to
meas tran q4_high_min min v(q4) from=$&high_from to=$&high_to
meas tran qn4_low_max max v(qn4) from=$&high_from to=$&high_to
meas tran qn4_low_min min v(qn4) from=$&high_from to=$&high_to

* Four inv_1 on Q, Q low
meas tran q4_low_max max v(q4) from=$&low_from to=$&low_to
meas tran q4_low_min min v(q4) from=$&low_from to=$&low_to
meas tran qn4_high_max max v(qn4) from=$&low_from to=$&low_to
meas tran qn4_high_min min v(qn4) from=$&low_from to=$&low_to

* Excursions from the rails, as shares of VDD
let high1 = max(q1_high_max - supply, supply - q1_high_min)
let low1 = max(q1_low_max, 0 - q1_low_min)
let high_n1 = max(qn1_high_max - supply, supply - qn1_high_min)
let low_n1 = max(qn1_low_max, 0 - qn1_low_min)
let q_excursion_load1 = max(max(high1, low1), max(high_n1, low_n1)) / supply
let high4 = max(q4_high_max - supply, supply - q4_high_min)
let low4 = max(q4_low_max, 0 - q4_low_min)
let high_n4 = max(qn4_high_max - supply, supply - qn4_high_min)
let low_n4 = max(qn4_low_max, 0 - qn4_low_min)
let q_excursion_load4 = max(max(high4, low4), max(high_n4, low_n4)) / supply
let q_excursion = max(q_excursion_load1, q_excursion_load4)
print q_excursion_load1 q_excursion_load4 q_excursion
.endc
