* lullclock__saff_1 3-bit ripple counter

* Use Gear steps and a tight reltol, as in the margin bench
.option klu method=gear reltol=1e-4

* Supply
Vpwr vpwr 0 {vdd}

* Input clock, 100 MHz, first rising edge at 5 ns, through a kit clock buffer
.param period=10n first=5n slew=50p
Vclock clock_in 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
xclock clock_in 0 0 vpwr vpwr clock sky130_fd_sc_hd__clkbuf_1

* Counter with nothing on Q
xbare1 clock bare_qn1 0 0 vpwr vpwr bare_q1 bare_qn1 lullclock__saff_1
xbare2 bare_qn1 bare_qn2 0 0 vpwr vpwr bare_q2 bare_qn2 lullclock__saff_1
xbare3 bare_qn2 bare_qn3 0 0 vpwr vpwr bare_q3 bare_qn3 lullclock__saff_1

* Counter with four kit inv_1 inputs on each Q
xload1 clock load_qn1 0 0 vpwr vpwr load_q1 load_qn1 lullclock__saff_1
xload2 load_qn1 load_qn2 0 0 vpwr vpwr load_q2 load_qn2 lullclock__saff_1
xload3 load_qn2 load_qn3 0 0 vpwr vpwr load_q3 load_qn3 lullclock__saff_1
xinv1a load_q1 0 0 vpwr vpwr load_y1a sky130_fd_sc_hd__inv_1
xinv1b load_q1 0 0 vpwr vpwr load_y1b sky130_fd_sc_hd__inv_1
xinv1c load_q1 0 0 vpwr vpwr load_y1c sky130_fd_sc_hd__inv_1
xinv1d load_q1 0 0 vpwr vpwr load_y1d sky130_fd_sc_hd__inv_1
xinv2a load_q2 0 0 vpwr vpwr load_y2a sky130_fd_sc_hd__inv_1
xinv2b load_q2 0 0 vpwr vpwr load_y2b sky130_fd_sc_hd__inv_1
xinv2c load_q2 0 0 vpwr vpwr load_y2c sky130_fd_sc_hd__inv_1
xinv2d load_q2 0 0 vpwr vpwr load_y2d sky130_fd_sc_hd__inv_1
xinv3a load_q3 0 0 vpwr vpwr load_y3a sky130_fd_sc_hd__inv_1
xinv3b load_q3 0 0 vpwr vpwr load_y3b sky130_fd_sc_hd__inv_1
xinv3c load_q3 0 0 vpwr vpwr load_y3c sky130_fd_sc_hd__inv_1
xinv3d load_q3 0 0 vpwr vpwr load_y3d sky130_fd_sc_hd__inv_1

* Start state 000
* Set SB and RB of stages 2 and 3 too. Their CLK is the Q_N of the stage
* before, high at the start, so their sensing stages hold a decision and the
* operating point could resolve it either way. SB high, RB low is a captured 0.
.ic v(bare_q1)=0 v(bare_qn1)={vdd} v(bare_q2)=0 v(bare_qn2)={vdd} v(bare_q3)=0 v(bare_qn3)={vdd}
.ic v(xbare2.sb)={vdd} v(xbare2.rb)=0 v(xbare3.sb)={vdd} v(xbare3.rb)=0
.ic v(load_q1)=0 v(load_qn1)={vdd} v(load_q2)=0 v(load_qn2)={vdd} v(load_q3)=0 v(load_qn3)={vdd}
.ic v(xload2.sb)={vdd} v(xload2.rb)=0 v(xload3.sb)={vdd} v(xload3.rb)=0

.control
tran 5p 245n 0 50p

* Read the count 9 ns after each of the 24 input rising edges, 1 ns before
* the next, as a reader clocked by the input would. The ripple through three
* stages with four inv_1 on each Q takes 4.5 ns at ss.
let half = v(vpwr)[0] / 2
let bare_errors = 0
let load_errors = 0
let bare_before = 0
let load_before = 0
let edge = 1
while edge le 24
  let sample = 5n + (edge - 1) * 10n + 9n

  * Count of the bare counter
  meas tran bare_v1 find v(bare_q1) at=$&sample
  meas tran bare_v2 find v(bare_q2) at=$&sample
  meas tran bare_v3 find v(bare_q3) at=$&sample
  let bare_count = (bare_v1 gt half) + 2 * (bare_v2 gt half) + 4 * (bare_v3 gt half)
  let bare_errors = bare_errors + (bare_count ne (bare_before + 1) % 8)
  let bare_before = bare_count

  * Count of the loaded counter
  meas tran load_v1 find v(load_q1) at=$&sample
  meas tran load_v2 find v(load_q2) at=$&sample
  meas tran load_v3 find v(load_q3) at=$&sample
  let load_count = (load_v1 gt half) + 2 * (load_v2 gt half) + 4 * (load_v3 gt half)
  let load_errors = load_errors + (load_count ne (load_before + 1) % 8)
  let load_before = load_count

  echo edge $&edge bare $&bare_count loaded $&load_count
  let edge = edge + 1
end

let errors = bare_errors + load_errors
print bare_errors load_errors errors
.endc
