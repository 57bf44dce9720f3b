* lullclock__saff_1 precharge, first capture and hold margins

* Use Gear steps and a tight reltol. Trapezoidal 10 ns steps ring on Q_N by
* 0.05 V, and the default reltol misses 0.02 V of the SB and RB dips at D edges.
.option klu method=gear reltol=1e-4

* Supply
Vpwr vpwr 0 {vdd}

* Sequence
* Six ordinary clocks at 100 MHz store !held, held, ..., held. CLK then stays
* low from 60 ns for 0.5 ms, rises once to capture !held, and stays high for
* 0.5 ms. D toggles at every falling edge of the ordinary clocks, then every
* 1 us from 0.5 us into the long low to the end, 500 times before the capture.
* Hold 0 and capture 1: the write through P5 is the capture that a long low
* slows most. Set held=1 for the other direction.
.param held=0 slew=50p
.param low_start=60n capture=500.06u finish=1000.06u

* Clock through a kit clock buffer
Vclock clock_in 0 pwl(0 0
+ {5n-slew/2} 0 {5n+slew/2} {vdd} {10n-slew/2} {vdd} {10n+slew/2} 0
+ {15n-slew/2} 0 {15n+slew/2} {vdd} {20n-slew/2} {vdd} {20n+slew/2} 0
+ {25n-slew/2} 0 {25n+slew/2} {vdd} {30n-slew/2} {vdd} {30n+slew/2} 0
+ {35n-slew/2} 0 {35n+slew/2} {vdd} {40n-slew/2} {vdd} {40n+slew/2} 0
+ {45n-slew/2} 0 {45n+slew/2} {vdd} {50n-slew/2} {vdd} {50n+slew/2} 0
+ {55n-slew/2} 0 {55n+slew/2} {vdd} {low_start-slew/2} {vdd} {low_start+slew/2} 0
+ {capture-slew/2} 0 {capture+slew/2} {vdd})
xclock clock_in 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_1

* Data through a kit buffer, the ordinary pattern plus the slow toggle
Vordinary d_ordinary 0 pwl(0 {vdd*(1-held)}
+ {10n-slew/2} {vdd*(1-held)} {10n+slew/2} {vdd*held}
+ {20n-slew/2} {vdd*held} {20n+slew/2} {vdd*(1-held)}
+ {30n-slew/2} {vdd*(1-held)} {30n+slew/2} {vdd*held}
+ {40n-slew/2} {vdd*held} {40n+slew/2} {vdd*(1-held)}
+ {50n-slew/2} {vdd*(1-held)} {50n+slew/2} {vdd*held}
+ {60n-slew/2} {vdd*held} {60n+slew/2} {vdd*(1-held)})
Vslow d_in d_ordinary pulse(0 {(2*held-1)*vdd} {low_start+0.5u-slew/2} {slew} {slew} {1u-slew} 2u)
xdata d_in 0 0 vpwr vpwr d sky130_fd_sc_hd__buf_1

* Flip-flop with four kit inv_1 inputs on Q
xdut clk d 0 0 vpwr vpwr q qn lullclock__saff_1
xload1 q 0 0 vpwr vpwr y1 sky130_fd_sc_hd__inv_1
xload2 q 0 0 vpwr vpwr y2 sky130_fd_sc_hd__inv_1
xload3 q 0 0 vpwr vpwr y3 sky130_fd_sc_hd__inv_1
xload4 q 0 0 vpwr vpwr y4 sky130_fd_sc_hd__inv_1

* Start state !held, as the first ordinary clock writes it
.ic v(q)={vdd*(1-held)} v(qn)={vdd*held}

.control
tran 1n 1000.06u 0 10n

* Instants of the sequence, as in the .param lines
let ordinary = 44n
let low_start = 60n
let capture = 500.06u
let finish = 1000.06u
let low_from = low_start + 10n
let high_from = capture + 10n
let before = capture - 1n

* Levels
let supply = v(vpwr)[0]
let half = supply / 2
let capture_rises = v(q)[0] gt half
let held_level = supply * (1 - capture_rises)
let captured_level = supply * capture_rises

* Clock-to-Q of the fifth ordinary edge and of the capture, both storing !held
if capture_rises
  meas tran steady_clk_q trig v(clk) val=$&half rise=1 td=$&ordinary targ v(q) val=$&half rise=1 td=$&ordinary
  meas tran first_clk_q trig v(clk) val=$&half rise=1 td=$&before targ v(q) val=$&half rise=1 td=$&before
else
  meas tran steady_clk_q trig v(clk) val=$&half rise=1 td=$&ordinary targ v(q) val=$&half fall=1 td=$&ordinary
  meas tran first_clk_q trig v(clk) val=$&half rise=1 td=$&before targ v(q) val=$&half fall=1 td=$&before
end

* Precharge level in the long low, from 10 ns after its falling edge
meas tran sb_low min v(xdut.sb) from=$&low_from to=$&capture
meas tran rb_low min v(xdut.rb) from=$&low_from to=$&capture

* Q and Q_N in the long low
meas tran q_low_max max v(q) from=$&low_from to=$&capture
meas tran q_low_min min v(q) from=$&low_from to=$&capture
meas tran qn_low_max max v(qn) from=$&low_from to=$&capture
meas tran qn_low_min min v(qn) from=$&low_from to=$&capture

* Q and Q_N in the long high, from 10 ns after the capture
meas tran q_high_max max v(q) from=$&high_from to=$&finish
meas tran q_high_min min v(q) from=$&high_from to=$&finish
meas tran qn_high_max max v(qn) from=$&high_from to=$&finish
meas tran qn_high_min min v(qn) from=$&high_from to=$&finish

* Excursions from the rails that Q and Q_N should hold
let q_low = max(q_low_max - held_level, held_level - q_low_min)
let qn_low = max(qn_low_max - captured_level, captured_level - qn_low_min)
let q_high = max(q_high_max - captured_level, captured_level - q_high_min)
let qn_high = max(qn_high_max - held_level, held_level - qn_high_min)

* Figures
let sb_rb_min = min(sb_low, rb_low) / supply
let first_clk_q_ratio = first_clk_q / steady_clk_q
let q_droop = max(max(q_low, qn_low), max(q_high, qn_high)) / supply
let steady_clk_q_ps = steady_clk_q * 1e12
let first_clk_q_ps = first_clk_q * 1e12
print steady_clk_q_ps first_clk_q_ps
print sb_rb_min first_clk_q_ratio q_droop
.endc
