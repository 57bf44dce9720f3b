Design review
=============

This table keeps the faults found in the lullclock plan before design work, each
with a worked failing case, the fix the project took, and the test or run that
covers it. Rows R1 to R13 come from the first review of the plan. Rows R14 to R18
come from a second review of the plan and the specification. A row whose test is
not built yet says so and names the part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The flow's timing-driven global placement removes buffers. A trial netlist
       with hand-placed lullclock buffers lost four of them, so the routed check
       ("uses every row cell") would fail.
     - high
     - dont_touch on every lullclock instance before floorplan, and the kit's inv,
       buf, clkbuf, dfxtp and dfxbp cells in DONT_USE_CELLS, because the platform
       swaps cells of equal footprint.
     - Not built yet. The routed-block issue brings the block, its instance count
       test on 6_final.odb and signoff's routed check.
   * - R2
     - The ripple counter has no reset. Started from an operating point, one stage
       sat mid-rail, and with Q clocking the next stage the circuit counts down.
     - medium
     - Start states by .ic on Q and Q_N. Q_N clocks the next stage, so the count
       goes up. Each state after an input edge is scored as the previous one plus
       one, modulo 8.
     - The counter bench (benches/counter.sp) at tt and ss.
   * - R3
     - make wrote the committed views in place before sign-off, so the rebuilt
       check compared each file with itself and a stale view could never fail.
     - medium
     - Views are built into build/views/. ``make views`` alone copies them over
       cells/ and lef/.
     - signoff's rebuilt check on cells/ and lef/ in every CI run. Liberty and
       Verilog join it with the characterisation issue.
   * - R4
     - Q is the latch node C. With four inv_1 inputs on Q, the paper's width ratios
       were reported to leave a written 1 at 0.57 V.
     - high
     - Q = C is stated in the template, and the starting widths are a set proved to
       write and hold both levels with that load. With N5 gated by SB a written 1
       is not ratioed, and the proof found no corner where it fails (see R15).
     - tests/test_starting_widths.py at eight corners before layout, and the
       counter bench after extraction.
   * - R5
     - N5 appears only in the paper's width table, and no text places it.
     - low
     - N5 sits in series with the keeper's NMOS and is gated by SB. The reason is in
       the topology template and in the generated schematic's header.
     - The saff_transistors row (saff_devices bench, 25 devices) and LVS.
   * - R6
     - lclayout 0.0.18 failed or varied on most cells of the plan: open outputs
       after a logged success, three different layouts from one placement, no
       placement for the largest drives.
     - high
     - lclayout draws a cell only where three trial runs all match and give equal
       GDS. The flip-flop is drawn by the project's gdstk generator.
     - The flip-flop: signoff's lvs and rebuilt checks on its LEF. The trial
       (``make lclayout-trial``) comes with the feeding-cells issue.
   * - R7
     - The planted-fault test could end with no feasible candidate on a clean copy,
       because random widths were infeasible 40 to 80% of the time.
     - high
     - The committed widths are enqueued as the first trial, and the test fails
       loudly when nothing is chosen.
     - Not built yet. The sizing loop and its planted fault are on the pending
       list.
   * - R8
     - Two workers seeded alike on one study drew identical widths.
     - high
     - Worker k seeds its sampler with the run's seed plus k.
     - Not built yet, with the sizing loop.
   * - R9
     - The serial fault stage pushed the CI budget to the 60 minute limit.
     - medium
     - Two loop steps instead of four, a 10 ns step in the long margin phases, and a
       budget row of its own for the faults.
     - .ci/run prints each stage's time, and the README records them.
   * - R10
     - The ratioed write was reported hardest at ss 1.60 V -40 C, and the keeper
       weakest at ff, and neither corner was checked.
     - high
     - The starting widths are proved at ss 1.60 V -40 C and ff 1.95 V -40 C
       besides tt and ss 1.60 V 100 C. The loop's final re-check takes the same
       corners when it is built.
     - tests/test_starting_widths.py. The loop re-check is not built yet.
   * - R11
     - An nfet folded in two at 0.66 to 0.83 um has fingers under 0.42 um, which no
       model bin accepts.
     - medium
     - Each device is fingers times a finger width. The width is refused below
       0.42 um and above the generator's row limit, 0.65 um for n and 0.80 um for p,
       which the poly end caps and the kit's implant edges set.
     - tests/test_sizes.py and tests/test_generator.py, at both ends of each range
       and one step past them.
   * - R12
     - An operating point of an unset keeper pair sits at its metastable point and
       draws a million times the leakage.
     - medium
     - Benches start from .ic states. Leakage will come from operating points with
       .nodeset, refusing any storage node between 10% and 90% of VDD.
     - The pre-layout and signoff benches start from .ic. The leakage reader and its
       mid-rail test come with the characterisation issue.
   * - R13
     - A step whose tool failed was scored as an infeasible design, so a broken
       set-up looked like an empty design space.
     - medium
     - Tool failures stop the run with an error. Only design failures are
       infeasible.
     - The pre-layout runner fails on a missing ngspice (tests/test_prelayout.py).
       The loop's own tests come with the sizing loop.
   * - R14
     - Q is the storage node, and the write of a 0 into a heavily loaded Q needs CLK
       high long enough. A short CLK high pulse can lose the captured value, and a
       Liberty file without a minimum pulse width lets timing analysis accept it.
     - high
     - Characterise the minimum CLK high and low widths at Q's largest Liberty load,
       for both data values at tt and ss, and write them as min_pulse_width with
       that load as Q's max_capacitance.
     - Not built yet. The characterisation issue brings it, and the pending list
       holds the rule.
   * - R15
     - At fs the write of a 1 through P5 and at sf the write of a 0 through N8 and
       INV1 are weakest, and the plan checked neither skewed corner.
     - high
     - fs and sf at 1.60 V, -40 C and 100 C, are in the starting-width proof. Run at
       those corners, the starting widths write and hold both levels. The write of a
       1 is not ratioed here, because N5 releases the keeper's pull-down. The write
       of a 0 is weakest at sf 100 C, where the keeper PMOS still loses at 2.6 times
       its width and wins at 3.1 times.
     - tests/test_starting_widths.py, which also checks that an oversized keeper
       fails at sf 100 C. The loop's re-check is not built yet.
   * - R16
     - The area limit of 20.02 um2 is 16 sites. One n row of 14 gates with the
       N5 wiring chosen needs at least three diffusion breaks, so the cell can't fit
       at the generator's pitch.
     - high
     - None yet. The generator draws the flip-flop in 18 slots, 9.20 um or 25.02
       um2. Meeting the limit needs tighter pitches and branched diffusion, a
       redesign of the generator.
     - signoff's saff_area row, which fails and stands on the pending list.
   * - R17
     - INV2 drives Q_N from Q itself, so Q_N switches only after Q's whole load has
       moved. A CLK to Q_N table taken with Q lightly loaded is optimistic when Q
       drives a long net.
     - medium
     - Model Q_N in Liberty with an arc from Q, so that Q's load and slew count, and
       check it once against simulation at Q's smallest and largest loads.
     - Not built yet. The characterisation issue brings it, and the pending list
       holds the rule.
   * - R18
     - With D and Q held high, a lighter Q load gives a deeper dip on Q at the clock
       edges, and a bench loaded with four inv_1 inputs hides the worst case.
     - medium
     - The glitch bench loads Q with one inv_1 input and with four, in both clock
       edges, and judges the larger excursion. Before layout the dip was 3.7% of VDD
       with one load against 2.6% with four at tt, under the 10% limit.
     - The glitch bench at tt and ss, and reports/starting_widths.md.
