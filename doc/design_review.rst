The latch and its design review
===============================

This page describes the storage latch of lullclock__saff_1, the hazards that
come with it, and the faults that the design review of the plan found, each
with its fix and the test or bench that covers it. Read it before you change
the flip-flop's topology, its sizes or a bench that proves it.

The latch
---------

lullclock__saff_1 is the single-ended-latch sense-amplifier flip-flop of
"Power and Area Efficient Sense Amplifier Based Flip Flop with Wide Voltage
and Temperature Upholding for Portable IoT Applications", Section 3. On the
rising clock edge its sensing stage pulls SB or RB low, chosen by D, and the
completion NAND2 raises X once the stage has resolved. The latch takes the
result from SB.

The cell has 25 transistors, which leaves no room for an output buffer. Q is
therefore the latch node C itself, and the load you put on Q sits on the
storage node. The write and the keeper are sized with four kit inv_1 inputs
on Q.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 50

   * - devices
     - gate
     - between
     - purpose
   * - P5
     - SB
     - VPWR and Q
     - writes a 1
   * - N8
     - X
     - S and Q
     - passes S onto Q while X is high
   * - INV1 (PI1, NI1)
     - SB
     - drives S
     - makes S the complement of SB
   * - INV2 (PI2, NI2)
     - Q
     - drives Q_N
     - drives Q_N from Q
   * - INV3 (PI3, NI3)
     - Q_N
     - drives Q, NI3 through K
     - the keeper, which holds Q while X is low
   * - N5
     - SB
     - K and VGND
     - sits in series with the keeper's NMOS

Neither paper places N5. Its wiring is the project's own choice, and the
reason is written in the topology template and in the generated schematic's
header.

Normal operation
~~~~~~~~~~~~~~~~

Q follows S while X is high, and INV2 and INV3 hold it while X is low. While
CLK is low SB is precharged high, so N5 conducts and the keeper holds a stored
0 statically. Every storage node is static in both clock phases, because a
gated clock can stay low for as long as the margin bench's 0.5 ms.

To write a 1, SB falls. N5 then releases the keeper's pull-down, and P5
charges Q against nothing but Q's load, so the write of a 1 is not ratioed.
Before layout a 0.42 um P5 wrote a 1 with four inv_1 inputs on Q at tt, ss
1.60 V -40 C, fs 1.60 V -40 C and ff 1.95 V -40 C.

To write a 0, SB stays high and S is low. N8 and INV1's NMOS pull Q down in
series against the keeper's PMOS, so this write is the ratioed one, and it
sets the falling clock-to-Q. signoff runs the saff_energy bench
(signoff/lullclock.toml), which measures this clock-to-Q and the energy per
cycle of the flip-flop and of the kit's sky130_fd_sc_hd__dfxtp_1 on the same
bench. tests/test_step_checks.py compares the bench's energy with a hand
C VDD^2 calculation, its clock-to-Q with a second simulation read from the
waveform, and its setup and hold searches with a plain sweep of offsets.

Known hazards
~~~~~~~~~~~~~

Five hazards come with this latch. Each is held by a bench or a test, and the
review row in the last column records it.

.. list-table::
   :header-rows: 1
   :widths: 18 47 27 8

   * - hazard
     - failing case
     - held by
     - row
   * - X and S race
     - When D = 1, X and S both rise one gate delay after SB falls. If X wins,
       N8 briefly passes the old S, which is low, onto Q, and Q can glitch
       even when it should hold high. A glitch on Q is fatal in a ripple
       divider, where Q clocks the next stage.
     - The glitch bench, with one and with four inv_1 inputs on Q.
     - R18
   * - ratioed write at sf
     - At sf (slow NMOS, fast PMOS) N8 and INV1's NMOS are weakest against the
       keeper's PMOS. At sf 100 C the keeper PMOS still loses at 2.6 times its
       width and wins at 3.1 times.
     - tests/test_starting_widths.py at sf -40 C and 100 C, and its
       test_strong_keeper_fails.
     - R15
   * - keeper at ff
     - At ff the keeper is weakest against a glitch, and it must still hold Q.
     - tests/test_starting_widths.py at ff 1.95 V -40 C, and the ff glitch
       rows of reports/starting_widths.md.
     - R10
   * - unset keeper pair
     - An operating point with nothing to guide it puts the keeper pair at its
       metastable point, Q = Q_N = 0.78 V at tt, drawing 11.8 uA instead of
       7.7 pA.
     - Every bench starts from a written state, with .ic and without uic.
     - R12
   * - counter without reset
     - The 3-bit counter of "Design and Analysis of High Performance Frequency
       Divider in 32 nm CMOS Technology for Biomedical Applications", Section
       2.4, has no reset. Started from an operating point, one stage sat
       mid-rail at 0.82 V, so the first count is undefined.
     - The counter bench, which sets each stage with .ic on Q and Q_N.
     - R2

Design review
-------------

The table keeps the faults found in the lullclock plan before design work,
each with a worked failing case, the fix the project took, and the test or
bench that covers it. Rows R1 to R13 come from the first review of the plan.
Rows R14 to R18 come from a second review of the plan and the specification.
Rows R19 to R22 come from a review of the plan's layout revision, rows R23 to
R27 from a review of the loop's layout step, rows R28 to R31 from a review
of the block-first order, and rows R32 to R35 from a review of the plan's
revision for the buffer cells and the CI budget. Row R36 comes from a check
of the Liberty setup tables against captures after a clock cycle.
A row whose test is not built yet says so and names the part that will carry
it, and signoff/pending lists that part.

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
     - dont_touch on every lullclock inverter, buffer and clock buffer before
       floorplan, and the kit's inverters, buffers, clock buffers and delay
       buffers in DONT_USE_CELLS, because the platform swaps cells of equal
       footprint. The plan set dont_touch on every lullclock instance, but on
       the flip-flops it stopped CTS ("Attempt to disconnect term CLK of
       dont_touch instance", ODB-0370), so the flip-flops are left out. The
       kit's flip-flops are excluded by block/kit_sequential.mk.
       global_connect skips dont_touch instances, so
       block/connect_lullclock.tcl connects their supplies after the PDN.
     - ``make block`` ends with ``python -m lullclock.block check``, which
       fails on a lullclock cell with no instance in 6_final.odb
       (tests/test_block.py), and signoff's routed check runs DRC and LVS
       on the block in CI.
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
     - signoff's rebuilt check on cells/ and lef/ in every CI run. The Liberty
       and Verilog views join it when the Liberty characterisation writes them.
   * - R4
     - Q is the latch node C. With four inv_1 inputs on Q, the paper's width ratios
       were reported to leave a written 1 at 0.57 V.
     - high
     - Q = C is stated in the template, and the starting widths are a set proved to
       write and hold both levels with that load. With N5 gated by SB a written 1
       is not ratioed, and the proof found no corner where it fails (see R15).
     - tests/test_starting_widths.py (test_corner_writes_and_holds) at eight
       corners before layout. After extraction, the counter bench, and the
       saff_energy bench, which reads Q after every clock edge of its energy
       runs with four inv_1 inputs on Q at tt and ss and stops on a wrong level
       (tests/test_step.py, test_wrong_q_in_an_energy_run_refused).
   * - R5
     - N5 appears only in the paper's width table, and no text places it.
     - low
     - N5 sits in series with the keeper's NMOS and is gated by SB. The reason is in
       the topology template and in the generated schematic's header.
     - The saff_transistors row (saff_devices bench, 25 devices), LVS, and
       tests/test_schematic.py (test_twenty_five_devices).
   * - R6
     - lclayout 0.0.18 failed or varied on most cells of the plan. It left
       outputs open after a logged success, drew three different layouts from
       one placement, and placed nothing for the largest drives.
     - high
     - lclayout draws a cell only where three trial runs all match and give equal
       GDS. The flip-flop is drawn by the project's gdstk generator.
     - ``make lclayout-trial`` and reports/lclayout_trial.md, which chose
       lclayout for lullclock__inv_1 alone. Every layout goes through the
       netgen match of ``signoff extract`` before a figure is taken from it
       (tests/test_open_output.py), and signoff's lvs and rebuilt checks run
       on every cell in CI.
   * - R7
     - The planted-fault test could end with no feasible candidate on a clean copy,
       because random widths were infeasible 40 to 80% of the time.
     - high
     - The committed widths are enqueued as the first trial, and the test fails
       loudly when nothing is chosen.
     - ``lullclock size`` enqueues sizes/chosen.toml before the sampler starts
       and measures it first; a run whose trial 0 fails stops with an error
       (tests/test_size.py, test_two_trial_run_chooses_trial_0).
       ``make check-loop`` runs both trials as candidates and exits 1 with
       "the loop chose nothing" when the loop ends without a choice
       (tests/test_check_loop.py, test_loop_that_chose_nothing_fails_loudly).
   * - R8
     - Two workers seeded alike on one study drew identical widths.
     - high
     - Worker k seeds its sampler with the run's seed plus k.
     - tests/test_size.py, test_two_workers_draw_different_widths, which also
       checks that one seed draws the same widths on a fresh study.
   * - R9
     - The serial fault stage pushed the CI budget to the 60 minute limit.
     - medium
     - Two loop steps instead of four, a 10 ns step in the long margin phases, and a
       budget row of its own for the faults.
     - ``make check-loop`` runs two trials and re-checks at ss 1.60 V 100 C
       only. .ci/run prints each stage's time, the faults check's time from
       signoff's report included, and the README records them.
   * - R10
     - The ratioed write was reported hardest at ss 1.60 V -40 C, and the keeper
       weakest at ff, and neither corner was checked.
     - high
     - The starting widths are proved at ss 1.60 V -40 C and ff 1.95 V -40 C
       besides tt and ss 1.60 V 100 C. The loop's final re-check runs the
       counter, margin and glitch decks and the setup and hold searches on each
       candidate's extracted netlist at the same corners, and at fs and sf, and
       chooses the first candidate that passes them all.
     - tests/test_starting_widths.py; the re-check records of the chosen run
       in reports/pareto_saff_1.md; tests/test_size.py
       (test_recheck_takes_the_first_that_passes,
       test_no_candidate_passes_and_nothing_is_written).
   * - R11
     - An nfet folded in two at 0.66 to 0.83 um has fingers under 0.42 um, which no
       model bin accepts.
     - medium
     - Each device is fingers times a finger width. The width is refused below
       0.42 um and above the generator's row limit, 0.65 um for n and 0.80 um for p,
       which the poly end caps and the kit's implant edges set.
     - tests/test_sizes.py (test_finger_at_each_end_accepted,
       test_finger_past_each_end_refused) and tests/test_generator.py
       (test_reader_accepts_each_end, test_reader_refuses_device), at both ends
       of each range and one step past them.
   * - R12
     - An operating point of an unset keeper pair sits at its metastable point and
       draws a million times the leakage.
     - medium
     - Benches start from .ic states. Leakage comes from operating points with
       .nodeset, refusing any storage node between 10% and 90% of VDD.
     - The pre-layout and signoff benches start from .ic, and
       tests/test_prelayout.py (test_deck_starts_from_a_written_state) checks
       the pre-layout deck. tests/test_characterise.py
       (test_leakage_with_a_mid_rail_storage_node_refused,
       test_leakage_off_its_state_refused) checks the leakage reader, and
       tests/test_characterise_runs.py
       (test_leakage_agrees_with_a_transient_from_the_other_state) compares
       one state with a transient that writes it from the other stored state.
   * - R13
     - A step whose tool failed was scored as an infeasible design, so a broken
       set-up looked like an empty design space.
     - medium
     - Tool failures stop the run with an error. Only design failures are
       infeasible.
     - The runner raises a tool error of its own when ngspice is missing
       (tests/test_ngspice.py and tests/test_step.py,
       test_missing_ngspice_is_a_tool_error; tests/test_prelayout.py,
       test_missing_ngspice_refused). The step bench stops with an error on a
       missing or garbled netlist and on an analysis that stopped early
       (tests/test_step.py). In the loop, a layout that does not match its
       schematic is an infeasible trial with its stage kept, and a missing
       ngspice, netlist or signoff stops the run without writing anything
       (tests/test_size.py, test_netgen_mismatch_is_a_design_failure,
       test_design_failure_is_an_infeasible_trial,
       test_missing_ngspice_is_a_tool_failure,
       test_missing_signoff_is_a_tool_failure,
       test_tool_failure_stops_the_run). The score_prelayout [[fault]] names
       the message that ``make check-loop`` prints on a mismatch, so a crash of
       the patched copy fails the faults check instead of counting as a catch
       (tests/test_check_loop.py, test_fault_entry_names_the_mismatch_message).
   * - R14
     - Q is the storage node, and the write of a 0 into a heavily loaded Q needs CLK
       high long enough. A short CLK high pulse can lose the captured value, and a
       Liberty file without a minimum pulse width lets timing analysis accept it.
     - high
     - Characterise the minimum CLK high and low widths at Q's largest Liberty load,
       for both data values at tt and ss, and write them as min_pulse_width with
       that load as Q's max_capacitance.
     - The characteriser takes both widths with 61.8 fF on Q, Q's
       max_capacitance, and tests/test_characterise_runs.py
       (test_pulse_search_agrees_with_a_sweep) sweeps the high width at that
       load. signoff's arcs check simulates the width with 0.5 fF on Q and
       calls it too much, which stands on signoff/pending with its reason.
   * - R15
     - At fs the write of a 1 through P5 and at sf the write of a 0 through N8 and
       INV1 are weakest, and the plan checked neither skewed corner.
     - high
     - fs and sf at 1.60 V, -40 C and 100 C, are in the starting-width proof. Run at
       those corners, the starting widths write and hold both levels. The write of a
       1 is not ratioed here, because N5 releases the keeper's pull-down. The write
       of a 0 is weakest at sf 100 C, where the keeper PMOS still loses at 2.6 times
       its width and wins at 3.1 times.
     - tests/test_starting_widths.py, whose test_strong_keeper_fails also checks
       that an oversized keeper fails at sf 100 C. The loop's final re-check runs
       every candidate at fs and sf, -40 C and 100 C, on its extracted netlist
       (the re-check records in reports/pareto_saff_1.md).
   * - R16
     - The area limit of 20.02 um2 is 16 sites. One n row of 14 gates with the
       N5 wiring chosen needs at least three diffusion breaks, so the cell can't fit
       at the generator's pitch.
     - high
     - None yet. The generator draws the flip-flop in 19 sites, 8.74 um or 23.77
       um2. Meeting the limit needs branched diffusion and a router that needs
       no room beyond the placement's.
     - signoff's saff_area row, which fails and stands on signoff/pending.
   * - R17
     - INV2 drives Q_N from Q itself, so Q_N switches only after Q's whole load has
       moved. A CLK to Q_N table taken with Q lightly loaded is optimistic as soon
       as Q drives a gate.
     - medium
     - Characterise CLK to Q_N with Q at a stated load, 0.5 fF, and measure once
       how far the table is off at Q's smallest and largest loads.
     - tests/test_characterise_runs.py
       (test_q_n_table_off_at_q_smallest_and_largest_loads). At tt the table is
       exact with Q at 0.5 fF and about 63% short with Q at 61.8 fF, which the
       README's Q_N section states.
   * - R18
     - With D and Q held high, a lighter Q load gives a deeper dip on Q at the clock
       edges, and a bench loaded with four inv_1 inputs hides the worst case.
     - medium
     - The glitch bench loads Q with one inv_1 input and with four, in both clock
       edges, and judges the larger excursion. Before layout the dip was 3.7% of VDD
       with one load against 2.6% with four at tt, under the 10% limit.
     - The glitch bench at tt and ss, and reports/starting_widths.md.
   * - R19
     - A budget of 16 sites can't be met with one n row. Eight nets meet an odd
       number of n drains and sources, so the 14 n fingers need at least four
       diffusion strips, and an enforced 16-site budget would fail every layout.
     - high
     - The generator computes the one-row floor from the schematic and writes it
       in its build report beside the width it reached: 18 sites (8.08 um), 17
       with gate isolation. The drawn flip-flop is 19 sites. Sixteen sites needs
       branched diffusion.
     - tests/test_floor.py derives 18 and 17 sites from the committed schematic.
       signoff's saff_area row fails and stands on signoff/pending with the
       derivation.
   * - R20
     - In the row template li1 has no horizontal room, so li1 and met1 alone can't
       route the flip-flop, and a count-bounded failure becomes the slowest case.
     - high
     - The generator routes on poly, li1 and met1. Each gate's poly leaves its
       diffusion at the nearest free level and the router places the gate
       contacts, so poly carries gate nets in the band between the rows. The
       first routing has room before every column, and the room the routed
       cell can spare is taken back. Routing stops once its clash count has
       not fallen for a set number of passes. The LEF writer refuses via and
       met2.
     - signoff's drc, lvs and lef checks on the drawn flip-flop;
       tests/test_lef.py plants a met2 wire, which the writer must refuse.
       ``make bench-layout`` times a schematic that can't route, which the
       generator refuses (R26).
   * - R21
     - The LEF writer put a pin net's own met1 into OBS, so the block router found
       no access point for CLK, D and Q_N of the first flip-flop.
     - high
     - A pin net's own metal is written into its PORT and only other metal into
       OBS. The committed abstract now gives CLK 3, D 3, Q 5 and Q_N 8 access
       points.
     - tests/test_pin_access.py runs OpenROAD's pin access on every committed LEF
       placed alone, on the kit's dfxtp_1, and on the abstract written before the
       fix, which must fail. tests/test_lef.py checks that a pin's met1 is in its
       PORT.
   * - R22
     - The plan weighted nets by data activity where they switch every cycle, so
       moving 1 fF from Q onto A looked free and really cost 1.3 fJ per cycle.
     - medium
     - Each net's weight is the step bench's extra energy per cycle per fF added
       to it, measured on the schematic at 0%, 50% and 100% activity and kept in
       src/lullclock/layout/weights.toml. The placer weighs each net's span by
       its 50% weight, and the router each net's wire.
     - tests/test_weights.py compares the table with a fresh measurement, checks D
       and CLK against their hand values (VDD^2 per rise) and checks linearity
       at 4 fF. reports/wiring_saff_1.md gives each net's drawn capacitance
       beside its weight.
   * - R23
     - A planted fault scores the schematic, but a final re-check that draws the
       chosen widths again reports their true figure, which the fault test's own
       re-extraction matches, so the fault is never caught.
     - high
     - The loop reports the figures that each step scored and recorded in the
       study. The re-check adds corner results and never replaces them.
     - tests/test_size.py, test_two_trial_run_chooses_trial_0, whose report row
       and chosen.json record for the chosen trial are the stand-in step's
       figures. In CI, signoff's faults check runs ``make check-loop``, which
       compares those recorded figures with a fresh extraction, on a clean
       copy and on one with tests/faults/score_prelayout.patch.
   * - R24
     - A sampled width set changes a finger count, and the first trial's placement
       has no slot for the new finger. Nearly every sample does this, so a layout
       warm-started from the first trial either rules out good widths or falls
       back to the slow cold draw.
     - high
     - No warm start. Every step draws its layout cold, and the generator's
       budget of 5 s on one core covers any widths in the search space, finger
       counts included.
     - ``make bench-layout`` draws the committed flip-flop and five width sets
       of the search space (tests/cases/layout_bench/widths_1.toml to
       widths_5.toml, drawn with seed 1 by draw_width_sets.py; every set
       changes some device's finger count), three times each on one core, and
       matches each layout to its schematic with ``signoff extract``. It also
       draws widths_refused_1.toml, a set that placement seeds 2 and 7 alone
       could not route, which tests/test_layout_bench.py draws and matches
       once in every test run. The README gives its table. A time over 5 s
       stands on signoff/pending.
   * - R25
     - Candidates ranked on warm-started layouts would be committed on cold
       ones, and wiring moves clock-to-Q by about 15 ps per fF, so a candidate on
       the delay limit could be committed over it.
     - medium
     - Withdrawn with the warm start. A step draws its layout cold, so its
       figures depend on its widths alone.
     - ``make check-loop`` draws and extracts the chosen widths again in a
       fresh folder and requires energy_50 within 2% and clk_q within 2% or
       1 ps of the loop's figures. It runs in every CI run through signoff's
       faults check.
   * - R26
     - CI draws the flip-flop cold once in the build and about three times in
       each copy of the planted-fault test. At the first router's 817 s a
       layout, that is 95 minutes against CI's 60.
     - high
     - The router negotiates in C over clash tables built once per frame, so a
       clash is a look-up. Each frame with room taken back takes up the
       negotiation of the frame before it instead of starting again. The
       flip-flop now takes under 2 s on one core.
     - ``make bench-layout``, with the schematic that can't route
       (tests/cases/layout_bench/unroutable.sp), which must be refused; the
       README's benchmark table and CI stage times. tests/test_route.py checks
       the clash table against every pair of shapes, a negotiation taken up by
       another frame, and the refusal of the schematic that can't route.
   * - R27
     - With two workers, trial 0 goes to whichever worker asks first, and trial
       1 is drawn from seed s or s + 1 by that race, so one commit can test
       different widths from run to run.
     - medium
     - A run with one worker takes its trials in its own process, in order. The
       planted fault's test is to run the loop with one worker.
     - tests/test_size.py runs its whole loops with one worker, and
       ``make check-loop`` runs the real loop with one worker
       (tests/test_check_loop.py,
       test_loop_arguments_run_two_trials_on_one_worker).
   * - R28
     - This ORFS has no CTS_BUF_CELL. scripts/cts.tcl reads only CTS_BUF_LIST,
       and the gcd run used two buffer types (clkbuf_8 at the root, clkbuf_16
       at the sinks). With drives 2, 4 and 8 in the library, at least two
       clock-buffer drives would have no instance, and signoff's routed check
       fails on a row cell that has none.
     - high
     - CTS_BUF_LIST names the lullclock clock buffers, and every drive of every
       lullclock buffer, inverter and clock buffer is also instantiated by hand
       in the block's wrapper with dont_touch. CTS_BUF_LIST names
       lullclock__clkbuf_1, the one clock buffer so far.
     - ``make block`` ends with ``python -m lullclock.block check``, which
       counts the masters of the final database and fails on a row cell with
       no instance (tests/test_block.py,
       test_a_row_cell_without_instance_fails). CI runs it on every commit.
   * - R29
     - The CI budget summed 28 minutes measured and 25 to come, but left out the
       buffers bench, the shift register, the routed check's DRC and LVS, and
       the per-cell checks of 12 more cells. With them CI passes 60 minutes on
       2 cores.
     - high
     - The budget lists every stage to come, the buffers bench measures only
       delay at ss, and the step bench is made faster before drives 2, 4 and 8
       are added.
     - The README's CI table, on 2 cores, with the block stage and the routed
       check. The faster step bench is built (``make bench-step``, and
       tests/test_step_compare.py against the bench it replaced); the loop's
       rate on 8 cores is on signoff/pending (plan:step:loop_rate).
   * - R30
     - An LFSR seeded by an asynchronous reset stops Yosys: with a flip-flop
       that has no clear or preset and every kit flip-flop excluded,
       "$_DFF_PN0_ cannot be legalized".
     - medium
     - The block's RTL has no asynchronous set or reset and loads the LFSR's
       seed synchronously. The README says that asynchronous resets can't be
       mapped until a flip-flop with reset exists.
     - The block's flow in CI (``make block``) and its master count, which
       fails on any flip-flop that is not a lullclock cell
       (tests/test_block.py, test_a_kit_flip_flop_fails).
       tests/test_block.py also checks that block/kit_sequential.mk excludes
       every kit cell that holds state and no other.
   * - R31
     - Once lullclock inverters and buffers are instantiated by hand in the
       block, the kit comparison flow, which reads the same RTL without the
       lullclock Liberty, stops in synthesis on a module that is not part of
       the design.
     - medium
     - The core is block/lullclock_demo_core.v and the wrapper
       block/lullclock_demo.v. The kit flow (block/compare.mk) reads the core's
       file alone.
     - reports/block_demo.md, which ``make block-compare`` writes with both
       columns.
   * - R32
     - "Rise and fall delays within 10% of their mean" lets each edge sit 10%
       from the mean, an imbalance of 0.20 against the row's 0.10. A clkbuf_1
       drawn like the kit's (126.7 ps rise, 110.7 ps fall at tt on the bench)
       would pass the loop at 0.135 and fail clkbuf_balance. The bench also
       printed clkbuf_imbalance for inverters and buffers, where inv_1's 0.42
       would fail the row.
     - high
     - One definition everywhere: the difference of the rise and fall delays
       over their mean, at most 0.10. clkbuf_imbalance is printed for clock
       buffers only.
     - Not built yet. The buffers bench will carry a test with unequal edges
       in both orders, and clkbuf_balance in CI. signoff/pending lists
       plan:bench:buffers and lullclock:spec:clkbuf_balance.
   * - R33
     - The loop bounded delay at tt only, with an allowance for a slower first
       trial, while buffer_delay is judged at tt and ss. An inv_8 whose NMOS is
       cut from 5.2 to about 2.2 um falls in about 100 ps at tt, inside the
       bound, and in about 184 ps at ss against the kit's 169.5 ps (1.09).
     - high
     - The buffer loop's constraints are the rows themselves, with no
       first-trial allowance. The starting widths must meet the kit's delay at
       tt and ss, and the best candidates are re-checked for delay at ss and
       balance, least energy first.
     - Not built yet. The loop for the buffer cells will carry constraint
       tests just past each limit, and buffer_delay at ss in CI.
       signoff/pending lists lullclock:spec:buffer_delay and the buffer cells.
   * - R34
     - The CI budget did not close. The measured maxima (3378 s) plus the
       stated budgets to come (866 s) pass 60 minutes on 2 cores before the 12
       cells' own checks, and the faster step bench alone wins back too
       little.
     - high
     - A budget for every stage, 3050 s in all: 360 s of unit tests, 600 s of
       faults with the re-check's benches on every core, 180 s for the
       buffers bench. Drives 2, 4 and 8 wait for a CI run that shows each
       stage within its budget.
     - The README's CI table, with each stage's time on 2 cores beside its
       budget and the run that measured it. .ci/run prints the faults check's
       time apart from the rest of signoff.
   * - R35
     - signoff extracts a kit cell that the project does not list with
       capacitance only, which its help gives as 9 to 14% faster on a sky130
       gate than rc. saff_energy's cells.spice held 175 resistors for
       lullclock__saff_1 and none for dfxtp_1, clkbuf_1, buf_1 or inv_1, so
       every delay ratio was set against a faster kit netlist.
     - medium
     - signoff/kit.toml lists the kit's dfxtp_1, clkbuf_1, buf_1 and inv_1
       with rc and is never run whole. The step bench (``--extract-kit``, as
       saff_energy runs it), the sizing loop's reference and drivers, and
       ``make check-loop`` extract the kit's cells through it, and refuse a
       kit netlist that holds no resistor.
     - tests/test_kit.py: every cell that signoff/kit.toml lists extracts
       with resistors, the step bench's kit cells are all listed, saff_energy
       takes no kit cell from signoff's own netlist, and an extraction with no
       resistor is refused. saff_d_to_q in CI. buffer_delay is not built yet.
   * - R36
     - From the operating point, the tt setup of D rising at 0.5 ns slews read
       34.5 ps against 70.3 ps after a clock cycle.
     - high
     - Setup and hold captures follow a cycle writing the other bit.
     - tests/test_characterise_runs.py (test_setup_after_a_clock_cycle)
