# lullclock

lullclock is a small SKY130 standard-cell library built around a 25-transistor
sense-amplifier flip-flop with a single-ended latch, and the Python tool that
sizes its cells for the least energy per clock at 1.8 V. Every cell is drawn by
the project's own generator, sits in the kit's 2.72 um unithd rows beside
sky130_fd_sc_hd cells, and is judged after extraction.

## Cells

| cell | function | ports | area | kit counterpart |
| --- | --- | --- | --- | --- |
| lullclock__saff_1 | positive-edge D flip-flop, Q and Q_N | CLK D VGND VNB VPB VPWR Q Q_N | 23.77 um2 (8.74 by 2.72 um) | sky130_fd_sc_hd__dfxtp_1, 20.02 um2 |
| lullclock__inv_1 | Y = !A | A VGND VNB VPB VPWR Y | 6.26 um2 (2.30 by 2.72 um) | sky130_fd_sc_hd__inv_1, 3.75 um2 |
| lullclock__buf_1 | X = A | A VGND VNB VPB VPWR X | 5.00 um2 (1.84 by 2.72 um) | sky130_fd_sc_hd__buf_1, 3.75 um2 |
| lullclock__clkbuf_1 | X = A, rise and fall delays balanced | A VGND VNB VPB VPWR X | 6.26 um2 (2.30 by 2.72 um) | sky130_fd_sc_hd__clkbuf_1, 3.75 um2 |

Each area is signoff's `CELL.area_um2` figure, the cell boundary, from the
`.ci/run` run of the CI section below, and each kit area is the kit LEF's
SIZE. The flip-flop misses the specification's limit of dfxtp_1's area, and
signoff/pending holds that row. signoff's saff_area row itself reads
29.18 um2, because it measures the bounding box of all layers, nwell and
rail overhang included. The buffers have no area row in the specification.
inv_1 is two sites wider than the kit's, because lclayout draws it (see
Layout generators) and spaces its gates 1.5 sites apart. The gdstk generator
draws the same schematic in 3 sites. buf_1 is one site wider than the kit's,
because the gdstk generator puts the two stages in two columns with a
diffusion break, and clkbuf_1 is two sites wider, for its output PMOS in two
fingers (see Inverter, buffer and clock buffer below).
The cells' views are cells/ (schematics), lef/, lib/ (Liberty at tt and ss)
and verilog/. Drives 2, 4 and 8 of the plan are not drawn yet, and
signoff/pending lists them.

### The flip-flop

| part | devices | purpose |
| --- | --- | --- |
| sensing stage | P1 P2 (precharge), P3 P4 and N1 N2 (cross-coupled), N3 N4 (data), N6 (clock foot), N7 (bridge, gate X) | SB or RB falls on the rising clock edge, chosen by D |
| completion NAND | PXS PXR NXS NXR | X rises once the stage has resolved |
| data inverter | PDB NDB | DB for N4 |
| INV1 | PI1 NI1 | S, the complement of SB |
| latch | P5 (gate SB), N8 (gate X, passes S), INV2 (PI2 NI2, Q to Q_N), INV3 (PI3 NI3, the keeper), N5 | Q is the latch node itself |

N5 sits in series with the keeper's NMOS and is gated by SB, so it releases
the keeper while a 1 is written. The flip-flop has no reset. Its devices are
nfet_01v8 and pfet_01v8_hvt at L = 0.15 um, each sized as fingers times a
finger width in sizes/chosen.toml.

### Inverter, buffer and clock buffer

| cell | devices | widths in sizes/chosen.toml (fingers x um) |
| --- | --- | --- |
| lullclock__inv_1 | PY NY, A to Y | PY 2 x 0.65, NY 1 x 0.65 |
| lullclock__buf_1 | PAB NAB (A to AB), PX NX (AB to X) | PAB 0.65, NAB 0.62, PX 0.80, NX 0.48 |
| lullclock__clkbuf_1 | the buffer's four devices | PAB 0.65, NAB 0.65, PX 2 x 0.45, NX 0.50 |

The three cells use the kit's pin names, so you can swap each for its kit
counterpart in a netlist. Their devices are nfet_01v8 and pfet_01v8_hvt at
L = 0.15 um, as in the flip-flop. These are starting widths, which the
buffers loop has not sized yet. Each was chosen on the extracted layout with
the buffers bench's driver and load from the plan: the kit's buf_1 driven by
a 50 ps ramp, and four kit inv_1 inputs on the output, every kit cell
extracted with rc. The table gives the delays from the cell's input pin to
its output pin at 50%. The runs were probes in ngspice, not committed,
since the buffers bench is the next issue's. The kit cells ran on the same
deck.

| cell | tt, output rising and falling | ss, output rising and falling | kit's larger edge, tt and ss |
| --- | --- | --- | --- |
| lullclock__inv_1 | 93.2, 66.0 ps | 131.6, 100.1 ps | 107.5 and 146.6 ps (Y rising) |
| lullclock__buf_1 | 160.9, 141.5 ps | 227.3, 218.7 ps | 166.7 and 237.4 ps (X rising) |
| lullclock__clkbuf_1 | 152.1, 150.4 ps | 229.6, 229.4 ps | 166.4 and 237.1 ps (X rising) |

On the same bench each of the three draws more energy per output transition
than its kit counterpart, so buffer_energy is not met (signoff/pending).

The clock buffer's rise and fall differ by 1.1% of their mean at tt and
0.1% at ss, against the specification's 10%. The kit's clkbuf_1 has the
same widths as its buf_1 and differs by 30% at tt on this deck. With the
output PMOS in one finger, at most 0.80 um, no width set tried kept the
edges within 10% at tt and the fall within the kit's delay at ss, so the
output PMOS has two fingers. The inverter's figures are on the layout that
lclayout draws, and its PMOS fingers went from 0.60 to 0.65 um on that
layout, where 0.60 um rose in 150.1 ps at ss against the kit's 146.6 ps.

## Energy bench

The step bench measures one flip-flop, and signoff runs it as the saff_energy
bench on lullclock__saff_1 and the kit's sky130_fd_sc_hd__dfxtp_1 in one
run. The sizing loop calls the same code, `lullclock.step`, for each step.
Every netlist on the bench is extracted with resistances and capacitances,
the lullclock cell as signoff extracts it and the kit's flip-flop, drivers
and load through signoff/kit.toml (see The kit's cells below).

| part | set-up |
| --- | --- |
| clock | 100 MHz, through the kit's clkbuf_1 on a supply of its own |
| data | through the kit's buf_1 on a supply of its own, changed a quarter period before the edge that takes it |
| load | four kit inv_1 inputs on Q, on a supply that is not counted |
| start | .ic Q = 0 (and Q_N = VDD where there is one), then 2 warm-up cycles |
| time step | at most 10 ps, Gear integration, reltol 1e-4, KLU |
| models | the corner's section of the kit's combined library, written out line by line |

| figure | definition |
| --- | --- |
| energy_0 | energy per cycle from the cell's VPWR and both driver supplies, mean of a cycle with D held low and one with D held high, in fJ |
| energy_50 | the same over two cycles that change Q and two that hold it, D changing every second cycle |
| energy_100 | the same over the two cycles that change Q, one rising and one falling |
| clk_q | CLK 50% to Q 50% at the cell's pins, the larger of rising and falling Q, in ps |
| setup | smallest D-to-CLK offset at the pins at which Q is right and clk_q within 10% of its long-setup value, the larger of rising and falling D, in ps |
| hold | earliest D change after CLK by the same rule, in ps |
| area | from the LEF's SIZE, which the layout's boundary sets, in um2 |

Each cell runs in one ngspice session with one thread, and the two cells run
in parallel. The session loads the circuit once. Python then sends it each
analysis in turn and reads its measures before it chooses the next.

1. **Energy run.** D is low for two edges, high for two and low for two, so
   edges 2 to 5 are the counted cycles: a rise of Q, a held 1, a fall and a
   held 0, each from one read of Q to the next. Q is read after every edge,
   and a wrong level stops the bench with an error. clk_q is timed at edges 2
   and 4, and it is the long-setup value of the searches.
2. **Captures.** A capture starts from the operating point, writes the other
   bit at a first edge, holds CLK low for half a period, and moves D by the
   offset before (setup) or after (hold) the second edge. Q is read twice the
   clk_q limit after that edge, or 1 ns after it where that is later.
3. **Searches.** The searches run in turn, setup for rising and then falling
   D, then hold for both. Each has a window of plus and minus its long-setup
   clk_q, and starts at the offset where the search of the same kind for the
   other D edge ended, or at 0 for the first of its kind. It walks down from
   passing captures or up from failing ones until it has both, then closes
   the bracket to 1 ps. Each step aims at the secant through the two
   captures whose clk_q lies nearest the limit, and steps half a picosecond
   past its root, so that two captures close the bracket. A capture whose Q
   is wrong has no clk_q, and the walk doubles its step past it. It halves a
   bracket less than 2 ps wide or one that three steps have not halved, and
   it fails at a window end that it can't pass, and after 24 captures.

The bench takes its shortcuts from what the slower bench before it showed on
the committed flip-flop's extracted netlist at tt, in probes that are not
committed. In steady state a cycle's energy depended only on the bit it
wrote and the bit before it: the 16 counted cycles of that bench's 50%
pattern repeated every four cycles to 0.001 fJ, and the mean
of its two held cycles gave the D-held patterns' energy_0 to 0.001 fJ. A
capture whose first edge came 0.3 ns after the start, with CLK high for 1 ns
and low for 5 ns, gave the same clk_q to 0.01 ps as one on the 100 MHz
clock. Low for 2 ns it gave 4.4 ps less, and at a 20 ps step limit 2 ps
more, so the bench keeps the half period low and the 10 ps step. The
comparison below holds the result.

These figures are from the whole `signoff run` inside the `.ci/run` run of
commit 5e27940 in the CI section below
(build/signoff/lullclock/spec/saff_energy/CORNER/command.log), with the kit's
cells extracted with rc. The run of commit 4cb92ea gave the same ratios to
every printed digit.

| figure | saff_1 tt | dfxtp_1 tt | ratio tt | saff_1 ss | dfxtp_1 ss | ratio ss |
| --- | --- | --- | --- | --- | --- | --- |
| energy_0 (fJ) | 72.74 | 65.24 | 1.115 | 57.89 | 52.32 | 1.106 |
| energy_50 (fJ) | 100.55 | 97.25 | 1.034 | 81.12 | 77.73 | 1.044 |
| energy_100 (fJ) | 128.36 | 129.27 | 0.993 | 104.36 | 103.13 | 1.012 |
| clk_q rising Q (ps) | 408.4 | 383.4 | | 634.0 | 608.3 | |
| clk_q falling Q (ps) | 454.1 | 370.2 | | 806.7 | 606.9 | |
| setup (ps) | 7.5 | 110.0 | | 1.5 | 200.4 | |
| hold (ps) | 250.2 | -32.7 | | 429.2 | -46.2 | |
| setup + clk_q (ps) | 461.6 | 493.4 | 0.935 | 808.2 | 808.6 | 0.9995 |
| area (um2) | 23.77 | 20.02 | | 23.77 | 20.02 | |

The table below follows the flip-flop through its layouts, widths and
extractions. The first three columns are from the same kind of `.ci/run`
run on commits 40aefff (met1 and met2), ca8bea1 (the first router on poly,
li1 and met1) and c7fca05 (the router of the layout-speed change), all with
the starting widths and the step bench before the faster one. The fourth is
the run of commit d838067, with the widths that the sizing loop chose and
the kit's cells extracted with capacitances only, and the last is the run
above.

| row | met1 and met2, 20 sites | poly, li1 and met1, 20 sites | poly, li1 and met1, 19 sites | loop's widths, 19 sites, kit with c | the same, kit with rc |
| --- | --- | --- | --- | --- | --- |
| saff_energy, 50% activity | 1.214 | 1.088 | 1.101 | 1.027 | 1.034 |
| saff_energy_idle | 1.329 | 1.185 | 1.191 | 1.106 | 1.115 |
| saff_energy_busy | 1.156 | 1.039 | 1.057 | 0.986 | 0.993 |
| saff_d_to_q at tt | 1.209 | 1.110 | 1.083 | 0.993 | 0.935 |
| saff_d_to_q at ss | 1.304 | 1.189 | 1.164 | 1.043 | 0.9995 |
| wiring_fF | 18.56 | 15.12 | 14.85 | 13.44 | 13.44 |

Between the two routers, the 19-site cell has less wiring capacitance and
less of it weighted by the net weights below (29.2 against 29.9 fJ per cycle
at 50% activity, from their wiring reports), and its setup plus clock-to-Q
is shorter, but its energy per cycle is 1.2% higher at 50% activity. The
weights count each net's capacitance to ground, and the netlist also holds
coupling between nets and the resistance of poly wires, which they do not
count. The sizing loop therefore judges each candidate by its simulated
energy after layout. Its choice writes a 1 through one 0.78 um P5 finger
instead of three of 0.70 um, which takes load off SB, and it saves 6.8% at
50% activity on the cell before it.

The flip-flop meets saff_energy_busy and saff_d_to_q at both corners. It
misses saff_energy at 50% activity and saff_energy_idle, and signoff/pending
lists each with its value. Its skew tolerance, the smaller clock-to-Q less
the larger hold, is 161 ps at tt, against 71 ps with the starting widths.

### The kit's cells

signoff extracts a kit cell that a configuration does not list with
capacitances only, and its help gives that as 9 to 14% faster on a sky130
gate than rc, which every lullclock cell gets. signoff/kit.toml therefore
lists the kit cells that a bench sets beside a lullclock cell, with
`parasitics = "rc"`:

| kit cell | on the step bench |
| --- | --- |
| sky130_fd_sc_hd__dfxtp_1 | the flip-flop's counterpart |
| sky130_fd_sc_hd__clkbuf_1 | clock driver |
| sky130_fd_sc_hd__buf_1 | data driver |
| sky130_fd_sc_hd__inv_1 | the four loads on Q |

The file exists for `signoff extract` alone. Never run it whole, since the
kit's own cells are not the project's to sign off. The step bench with
`--extract-kit` (as saff_energy runs it), the sizing loop and `make
check-loop` extract these cells through it, each in its own run folder, and
refuse a kit netlist that holds no resistor. saff_energy takes only
lullclock__saff_1 from signoff's netlist, so a kit cell there would stop the
bench as a subcircuit defined twice.

The step bench on dfxtp_1 at tt with each extraction gave these figures,
from `lullclock.sizing.measure` on commit f34b343 in a probe that is not
committed:

| dfxtp_1 figure | c, c drivers | rc, c drivers | rc, rc drivers |
| --- | --- | --- | --- |
| clk_q rising Q (ps) | 359.2 | 382.2 | 383.4 |
| clk_q falling Q (ps) | 340.5 | 368.8 | 370.2 |
| setup rising D (ps) | 65.3 | 71.5 | 71.8 |
| setup falling D (ps) | 104.1 | 109.3 | 110.0 |
| energy_50 (fJ) | 98.24 | 97.63 | 97.25 |

The rc netlist is 23 and 28 ps slower in clock-to-Q, 6 and 5 ps longer in
setup and 0.61 fJ lower in energy_50. The plan's review, on a bench of its
own with c drivers, found 22 and 28 ps, 6 and 6 ps and 0.63 fJ, so both
benches see the same change. The rc drivers and load add little more.

To run the bench alone at one corner:

    signoff sim signoff/lullclock.toml saff_energy --corner tt

Both corners of the bench alone took 58 s on two cores
(`taskset -c 2,3 signoff sim signoff/lullclock.toml saff_energy` on commit
c9d5ca7, on this machine), against 178 s with the bench before it.

tests/test_step_checks.py checks the bench on the flip-flop's schematic
against other calculations.

| figure | second calculation | tolerance |
| --- | --- | --- |
| energy | 10 fF on the data driver's output adds C VDD^2 for every full swing of D | 5% |
| clock-to-Q | the crossings read in Python from a waveform saved at a 2 ps step | 2% or 2 ps |
| setup and hold | a plain sweep of eleven offsets 2 ps apart around the result, each a copy of the bench on the 100 MHz clock in one transient, for falling D | 3 ps |

### Step time

`make bench-step` times the sizing loop's step on the committed widths, one
step after another on one core (`CORE=N` picks it), in build/bench-step/. It
extracts the bench's drivers once, as the loop does, and leaves that out of
the times. Times never fail it.

| run | layout (s) | extract (s) | bench (s) | step (s) |
| --- | --- | --- | --- | --- |
| 1 | 1.2 | 3.2 | 19.5 | 23.9 |
| 2 | 0.9 | 2.7 | 21.5 | 25.1 |
| 3 | 1.8 | 3.4 | 25.0 | 30.2 |
| median | 1.2 | 3.2 | 21.5 | 25.1 |

The times are from `make bench-step CORE=7` on commit 433c943 on this
machine, with the other cores idle. The plan asks for 40 s. The bench before
this one took 134.5 s of a 139 s step on one core, in the review that asked
for a faster one. On commit c9d5ca7, whose searches all started at 0 and took
three captures fewer on this cell, the median step was 21.3 s.

Times on this machine vary more than the work does. The bench of the layout
benchmark's widths_4 set, 26 captures, took 32.8 s on one core and 47.1 s on
another in the same minutes, with the same figures.

### Beside the bench it replaced

tests/test_step_compare.py draws, extracts and measures four flip-flops with
the step bench, as the loop does, and compares each figure with what the
bench before it measured on commit 6ca9160. tests/cases/step_compare/ holds
those figures and the script that measured them.

| figure | tolerance | largest difference |
| --- | --- | --- |
| energy_0, energy_50, energy_100 | 0.5% | 0.104%, dfxtp_1's energy_0 |
| clk_q rising and falling | 1% or 2 ps | 0.05 ps |
| setup and hold, rising and falling D | 2 ps | 0.54 ps, widths_1's falling hold |

The four are the committed lullclock__saff_1, the kit's dfxtp_1 and the
layout benchmark's widths_1 and widths_4, whose clk_q reaches 726 ps. The
differences are from a run of the test on commit 433c943.

## Set-up

You need the chip machine's tools on PATH: ngspice, Magic, Netgen, KLayout,
Yosys, OpenROAD and `signoff`, the project's sign-off command, with PDK_ROOT
holding sky130A and FLOW_HOME holding OpenROAD-flow-scripts with its sky130hd
platform.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. The install
builds the router's core from C, so you also need a C compiler and Python's
headers (Debian's gcc and python3-dev, which `.ci/run` installs where they
are missing). The install takes Optuna and Matplotlib from PyPI for the
sizing loop. `make build` also installs lclayout 0.0.18 and KLayout 0.29.12
from PyPI into .lclayout-venv, because tech/generators.toml names lclayout
for lullclock__inv_1, and runs it under setarch from util-linux.

Build the library and run sign-off:

    make install signoff

Run the tests:

    make test

`make test` needs nothing built before it: the tests that read a layout draw
their own in a folder of their own. On a clean clone of commit f34b343 with
HOME empty, `make install` then `make test` passed all 604 tests in 290 s
on two cores (`taskset -c 0,1`), 5 min 28 s with the install.

## Flow

| step | command | output |
| --- | --- | --- |
| schematic | `make cells` | build/views/cells/CELL.spice |
| layout | `make layout` | build/gds/CELL.gds and build/reports/layout_CELL.txt |
| abstract | `make lef` | build/views/lef/CELL.lef |
| extraction | `make extract` | build/extracted/CELL.spice |
| Liberty | `make lib` | build/views/lib/lullclock__tt_025C_1v80.lib and lullclock__ss_100C_1v60.lib |
| Verilog | `make verilog` | build/views/verilog/CELL.v, from the tt Liberty |
| promote | `make views` | copies the built views over cells/, lef/, lib/ and verilog/ |
| datasheet | `python -m lullclock.datasheet lullclock__saff_1` | the datasheet table below, from lib/ and the kit's Liberty |
| routed block | `make block` | build/block/, with lullclock_demo's final database and GDS, and its master count |
| kit comparison | `make block-compare` | reports/block_demo.md, from a second run of the block's core on the kit's flip-flops |
| sign-off | `make signoff` | build/signoff/lullclock/report.json |
| energy bench | `signoff sim signoff/lullclock.toml saff_energy` | the saff_energy figures at tt and ss |
| shift register | `signoff sim signoff/lullclock.toml shift_register` | shift_register.errors at tt and ss |
| lclayout trial | `make lclayout-trial` | reports/lclayout_trial.md and tech/generators.toml |
| pin access | `make access` | a table of each pin's access points, from OpenROAD |
| net weights | `make weights` | src/lullclock/layout/weights.toml |
| wiring report | `make wiring` | reports/wiring_saff_1.md |
| layout benchmark | `make bench-layout` | each case's times, width and match, in build/bench-layout/ |
| step time | `make bench-step` | one-core times of three steps of the sizing loop, in build/bench-step/ |
| sizing loop | `make size` | sizes/chosen.toml, reports/pareto_saff_1.md and its PNG |

`make views` is the only step that writes the committed views. Sign-off's
rebuilt check compares them with build/views/, so a stale committed view
fails instead of being overwritten.

## Sizing loop

`lullclock size lullclock__saff_1` chooses the flip-flop's widths for the
least energy per clock after layout, and writes them to sizes/chosen.toml.
`make size` runs it with 200 trials in build/size/lullclock__saff_1. Each
trial is one step, in a folder of its own under the run folder:

| stage | what it does | a design that fails here | a tool that fails here |
| --- | --- | --- | --- |
| schematic | writes the candidate's schematic from its widths | | |
| layout | draws it with the gdstk generator and writes its LEF | infeasible (layout, abstract) | |
| extract | `signoff extract` with the step's folder as the project root | a netgen mismatch is infeasible | stops the run |
| bench | the step bench of the Energy bench section at tt on the extracted netlist | a wrong Q, an early stop or a missing measure is infeasible | a missing ngspice or netlist stops the run |

An infeasible trial keeps its stage and message in the study. A run that
meets a tool failure exits non-zero and writes nothing.

The loop is an Optuna study that minimises energy_50 under two limits, both
set by figures measured in the same run:

| limit | value |
| --- | --- |
| setup + clock-to-Q | at most the larger of sky130_fd_sc_hd__dfxtp_1's and trial 0's |
| skew tolerance, the smaller clock-to-Q less the larger hold | at least 100 ps or trial 0's, whichever is smaller |

Trial 0 is the committed sizes/chosen.toml, enqueued before the sampler
starts, so a run always holds a feasible trial. The run first measures
dfxtp_1 and trial 0 side by side and keeps the limits in the study. The
other trials then run in worker processes, as many as the cores by default,
each with one ngspice thread and its own folder. Worker k seeds Optuna's TPE
sampler with the run's seed plus k. A run with one worker takes its trials
in its own process, in order. Each finished trial prints one line with the
best feasible figure so far.

| option | default | meaning |
| --- | --- | --- |
| --trials | 200 | trials in the study, trial 0 included |
| --workers | the cores | worker processes |
| --seed | 1 | sampler seed of worker 0 |
| --work | build/size | run folder; a run folder that holds a study takes it up again |
| --storage | a journal file in the run folder | any Optuna RDB URL, for workers on several machines |
| --sizes | sizes/chosen.toml | trial 0, and where the choice is written |
| --candidates | 8 | best feasible trials re-checked at most |
| --recheck-corners | all eight | re-check at these corners only, named as tt_025C_1v80 |
| --recheck-workers | the cores | re-check benches run at once, one ngspice thread each |

The journal file holds several local workers at once, where an SQLite file
locks.

### Final re-check

The best feasible trials are re-checked in turn, least energy first, on
their extracted netlists. At each corner below the counter, margin and
glitch decks of benches/ run as signoff runs them, judged by the
specification's rows, and the step bench's setup and hold searches must
resolve. The first trial that passes everywhere is chosen. A run where none
of the candidates passes ends with an error and changes nothing.

| corner | VDD | temperature |
| --- | --- | --- |
| tt | 1.80 V | 25 C |
| ss | 1.60 V | 100 C and -40 C |
| ff | 1.95 V | -40 C |
| fs | 1.60 V | -40 C and 100 C |
| sf | 1.60 V | -40 C and 100 C |

The loop then writes sizes/chosen.toml, naming its run and trial,
chosen.json in the run folder with the figures that the chosen trial's step
scored, and reports/pareto_saff_1.md with reports/pareto_saff_1.png: energy_50 against
setup plus clock-to-Q and against area for every feasible trial, the re-check
records and the Pareto fronts. The figures there are those that each step
scored; the re-check only adds corner results. `make views` then promotes
the new schematic and LEF.

### The run

The committed widths come from `make size` on commit 17a9103, that is
`lullclock size lullclock__saff_1 --trials 200 --workers 8 --seed 1`, on
this machine with its eight cores. reports/pareto_saff_1.md is its report.

| item | value |
| --- | --- |
| trials | 200: 155 feasible, 44 over a limit, 1 failed at the bench, where Q did not cross half VDD after the last two edges of the full-activity run |
| limits | setup + clock-to-Q at most 501.6 ps, trial 0's; skew tolerance at least 71.0 ps, trial 0's |
| chosen | trial 144, the first candidate re-checked, which passed at all eight corners |
| energy_50 | 100.85 fJ, against trial 0's 108.19 fJ and dfxtp_1's 98.24 fJ |
| setup + clock-to-Q | 460.4 ps, against trial 0's 501.6 ps and dfxtp_1's 463.0 ps |
| skew tolerance | 161.9 ps, against trial 0's 71.0 ps |
| area | 23.77 um2, 19 sites, as before |
| time | 56 min: dfxtp_1 and trial 0 side by side in 98 s, 199 trials in 49.9 min, the re-check in 4.2 min |
| steps per minute | 4.0 on eight cores, a median step of 117 s |

That run extracted dfxtp_1 and the bench's drivers and load with
capacitances only. The loop now extracts them with rc (see The kit's cells).
Its limits were trial 0's, and dfxtp_1's setup plus clock-to-Q lies below
trial 0's 501.6 ps with either extraction (463.0 ps with c, 493.4 ps with
rc), so the rc reference would have set the same limits. The loop has not
been run again since.

The loop's figures for trial 144 are those of the step that scored it, and
signoff's saff_energy bench on the committed cell gave the same figures,
100.85 fJ and 460.4 ps, in the CI run of commit 13742c9. The faster step
bench of the CI run below gives 100.85 fJ and 460.2 ps, 0.2 ps less setup. The re-check's counter, margin and
glitch figures at tt and ss equal those of signoff's own runs of the same
decks in that CI run, to the digits that both print (precharge 0.980 and
0.982, first capture 1.026 and 1.034, glitch 0.037 and 0.027), so the
re-check runs the decks as signoff does; its six other corners use the same
deck writer. Since the kit's cells are extracted with rc, the re-check's
decks read the kit's clkbuf_1 and inv_1 with rc, while signoff's own runs
of counter, margin and glitch read them as signoff extracts an unlisted kit
cell, with capacitances only. Listing them in signoff/lullclock.toml would
put the kit's cells under the library's own checks, so those three rows
keep signoff's extraction of the kit's drivers and loads.

### Loop rate

Short runs give the loop's rate with the faster step bench, with the other
cores idle:

    lullclock size lullclock__saff_1 --trials 24 --workers 8 --seed 1 --work build/size-rate/run \
        --sizes build/size-rate/chosen.toml --reports build/size-rate/reports \
        --candidates 1 --recheck-corners tt_025C_1v80

| commit | 23 sampled trials, first start to last end | steps a minute | each step, median and mean | eight workers over the mean step |
| --- | --- | --- | --- | --- |
| 433c943 | 3.12 min | 7.4 | 54.5 s, 55.2 s | 8.7 a minute |
| 433c943, again | 2.94 min | 7.8 | 54.3 s, 53.6 s | 9.0 a minute |
| c9d5ca7 | 2.49 min | 9.2 | 43.8 s, 43.4 s | 11.1 a minute |

The times are Optuna's start and end of each trial in the run's journal.
Each whole run, with dfxtp_1 and trial 0 first and the re-check at tt, took
4 min 46 s to 5 min 38 s. The sampled widths drew cells of 25.0 to 46.3 um2
in these runs, against the committed 23.8 um2, with more fingers to place
and route, more nodes to simulate and slower edges. Eight steps at once also
share the machine, so a step takes about twice as long as `make
bench-step`'s. On commit 433c943 the benches of the sampled trials took 23.6
captures on average, against 25.9 with the step code of commit c9d5ca7, yet
its steps ran longer. The spread of this machine's times above accounts for
that, and the same step code as c9d5ca7, in a run just before it was
committed, gave 7.7 steps a minute with a mean step of 52.9 s. The last
workers stand idle while the final steps finish. No run reached the plan's
10 steps a minute from end to end, and signoff/pending holds that figure.

tests/test_size.py runs whole two-trial loops with one worker and a
stand-in step, to check the choice of trial 0, an infeasible trial that
keeps its stage, a tool failure that stops the run, the re-check order, a
run that chooses nothing, a garbled sizes file and a study taken up before
its limits exist. It runs the real layout and `signoff extract` on a layout
that does not match its schematic, the step with ngspice, a netlist or
signoff missing, and two worker processes without signoff, whose first
tool failure stops the run. The unit tests do not run the whole loop on the
real step; `make check-loop` below does, in every CI run.

### Checking the loop

`make check-loop` runs the loop on the real step for two trials and checks
that the figures it scored belong to the widths it chose. It works in
build/check-loop, which it empties first, and never writes sizes/ or
reports/.

| stage | what it does |
| --- | --- |
| loop | `lullclock size` from a copy of sizes/chosen.toml: 2 trials (trial 0 and one sampled point), one worker, seed 1, both trials candidates, re-checked at ss 1.60 V 100 C only, its four benches on every core given |
| rebuild | the chosen widths alone, in build/check-loop/fresh: `lullclock schematic`, `lullclock layout`, then `signoff extract` of the cell, and of the bench's drivers and load with rc through signoff/kit.toml |
| bench | `python -m lullclock.step` on the fresh netlists at tt, the bench that signoff's saff_energy row runs |
| compare | energy_50 within 2%, and clk_q within 2% or 1 ps, whichever is larger, of the figures in the loop's chosen.json |

It runs one worker because with several the sampled widths depend on which
worker took trial 0. It exits 1 and prints "differs from the loop's step"
for each figure out of tolerance. It also exits 1, without that message,
when the loop chose nothing or stopped on a tool failure.

In the CI run of the CI section below, on commit 5e27940, signoff's faults
check ran it on both copies, one after the other, in 504 s on two cores:

| copy | trial 1 | chosen | energy_50, loop / rebuilt | clk_q, loop / rebuilt | verdict | time |
| --- | --- | --- | --- | --- | --- | --- |
| clean | feasible, 140.95 fJ at 477.5 ps against the 493.4 ps limit | trial 0 | 100.549 / 100.549 fJ | 454.1 / 454.1 ps | pass | 251 s |
| with score_prelayout.patch | under the skew floor, 46.9 ps | trial 0 | 70.506 / 100.549 fJ | 273.6 / 454.1 ps | fails on both figures, caught | 247 s |

The delay limit there is dfxtp_1's 493.4 ps with rc, above trial 0's
461.6 ps. In the CI run of commit d838067, with dfxtp_1 extracted with
capacitances only, the limit was lower and trial 1 of the clean copy was
over it at 476.7 ps; the stage took 438 s. With the bench before the faster
one, the CI run of commit 2f0226b gave the same choices in 929 s, 524 s for
the clean copy and 401 s for the patched one. The CI run of commit 7f18c97
took 406 s for the stage, and that of commit bcc752a, where the re-check
still ran its benches one after another, 530 s.

The Makefile puts the tree's own src/ first on PYTHONPATH, since a copy of
the project keeps the virtual environment, whose editable install points at
the tree it was made in.

tests/faults/score_prelayout.patch is a deliberate test bug. It makes each
step measure the candidate's schematic instead of its extracted netlist, so
the loop scores figures without wiring. signoff's faults check
(`[[fault]]` in signoff/lullclock.toml) runs `make check-loop` on a clean
copy of the project, which must pass, and on a copy with the patch applied,
which must fail and print the mismatch message; a crash of the patched copy
is not a catch. tests/test_check_loop.py covers each tolerance one step past
its edge in both senses, a missing or garbled loop record, a loop that chose
nothing, and that the patch still applies.

## Layout generators

Each cell is drawn by one of two generators, which tech/generators.toml
names: the project's gdstk generator, or lclayout 0.0.18 followed by
lullclock's post-processing in KLayout's Python API. `make lclayout-trial`
writes that file and reports/lclayout_trial.md. It runs lclayout three times
on every cell with a schematic, bounded by router iterations and
placements, and checks each run with the netgen match of `signoff extract`.
A cell gets lclayout only where all three runs match and give identical
GDS. Rerun the trial when lclayout, tech/ or a schematic changes. CI does
not run it.

| cell | generator | trial result |
| --- | --- | --- |
| lullclock__saff_1 | gdstk | placed, not routed within 50 router iterations |
| lullclock__inv_1 | lclayout | three matches, identical GDS |
| lullclock__buf_1 | gdstk | lclayout logged success with X open in all three runs |
| lullclock__clkbuf_1 | gdstk | lclayout stopped on an assertion in its router in all three runs |

| command | what it does |
| --- | --- |
| `make lclayout-install` | installs lclayout in .lclayout-venv, with KLayout 0.29.12 |
| `make lclayout-trial` | runs the trial and writes tech/generators.toml and reports/lclayout_trial.md |

lclayout 0.0.18 crashes on KLayout 0.30, whose regions give back polygons
with properties, so it runs in its own environment with 0.29.12, the last
release before 0.30. It reads tech/lclayout_sky130.py, the project's
technology file for 2.72 um rows on the unithd site, with a gate pitch of
0.69 um (1.5 sites). Each of its rule values names its rule in the kit's
design rules. lclayout's metal1 is li1 and its via1 is mcon, so signal
routing stays on li1 and pins are on li1, as in the kit's cells. Its li1
spacing is 0.21 um where li.3 allows 0.17 um, because lclayout checks a
wire against another net's contact pad from the pad's side only, and with
0.17 um its inverter failed li.3. lclayout takes the device type from the
model name's first letter, so it reads a copy of the schematic with NMOS and
PMOS model names, made in its run folder.

lullclock.layout.post then draws what lclayout does not: the met1 rails with
their mcon, npc around the poly contacts, nwell, nsdm, psdm and hvtp
stretched to the width padded to whole sites, the port labels on li1, and
the cell boundary. lclayout's router can log success with a net left open,
so every layout goes through the netgen match of `signoff extract` before
any figure is taken from it (tests/test_open_output.py cuts the output of
inv_1 and buf_1 and checks that a loop step refuses the layout at its
extraction).

`lullclock layout CELL` refuses a cell that tech/generators.toml does not
name, and its report, build/reports/layout_CELL.txt, begins with the
generator's name. lclayout walks sets of objects in the order of their
memory addresses, and with a fixed hash seed alone three runs gave three
different layouts. It therefore runs with address randomisation off
(`setarch --addr-no-randomize`, from util-linux), hash seed 0 and a bare
environment.

### The gdstk generator

The gdstk generator in src/lullclock/layout draws a cell from its schematic
alone, deterministically, on poly, li1 and met1. No cell draws met2, and the
LEF writer refuses a layout that does.

1. It splits each transistor into fingers and orders the n row by annealing,
   against width first and then each net's wire span times its measured
   weight (see Net weights).
2. It seats the p row on the n row's gate columns by dynamic programming, so
   that n and p gates of one net share a column, and a p finger with no
   partner takes the room that an n diffusion break leaves.
3. It routes every net on a grid of poly, li1 and met1 with negotiated
   congestion. Each gate's poly leaves its diffusion at the nearest free
   level, and the router places the gate contacts, mcons and wires, keeping
   each layer's spacing, licon.14 and licon.9 to the diffusion, and ct.2 and
   licon.2 between any two cuts. Wire cost is weighted by net weight too.
   Each net's tree grows from its first terminal to the nearest terminal
   still apart, and each pass routes again only the nets that clash.
4. The first routing has 0.215 um of room before every gate column and
   after the last, and 0.43 um where that fails. Once the cell routes, it
   takes the room back two columns at a time, and a column at a time where
   two at once fail, and keeps each narrower cell that still routes.
5. Each frame, the placement drawn with some room, takes up the negotiation
   of the frame before it: its history costs and each route that still holds
   in the new frame. So the routing
   converges once, and a step of room taken back only mends the routes near
   it. A frame is given up once its clash count has not fallen for 100
   passes with room everywhere, or 150 with room taken back.
6. Once the narrowest frame routes, it routes each net again around all the
   others, from each of its terminals as the root, and keeps the cheapest
   tree that clashes with nothing.
7. It tries placement seeds 2, 7, 1, 3, 4 and 5 in turn, and keeps the first
   cell that routes. The seed sets both the placement and the router's net
   order.

The negotiation runs in C (src/lullclock/layout/negotiate.c, which pip builds
as the module lullclock.layout._negotiate). The Python side builds, once per
frame, the table of element pairs that clash, so that a clash in the
negotiation is a look-up in counts kept up to date as routes are laid and
lifted.

| item | value |
| --- | --- |
| height | 2.72 um, rails on met1 and li1 as the kit's |
| gate pitch | 0.43 um with a shared contact, 0.42 um over an uncontacted series node, 0.48 um between fingers of unequal width, 0.95 um across a diffusion break |
| n fingers | 0.42 to 0.65 um, standing on y = 0.235 um |
| p fingers | 0.42 to 0.80 um, hanging from y = 2.485 um |
| routing | poly in the band between the rows, li1 and met1 anywhere, on 0.17 um levels |
| pins | li1, with an mcon and met1 on inputs whose net reaches only gates |
| width | a multiple of 0.46 um |

The build report, build/reports/layout_CELL.txt, gives each seed's routing,
the room it kept, the width reached and the cell's one-row floor, which the
generator derives from the schematic. For the flip-flop the floor is 18
sites: eight nets meet an odd number of n drains and sources, so its 14 n
fingers need four diffusion strips, 8.08 um at the kit's contact, spacing and
strip-end rules (17 sites with gate isolation). Seed 2 places the
committed widths at 19 sites, routes them with room everywhere at 26 sites,
and takes all of that room back. With the starting widths it placed the
cell at 18 sites and kept three steps of room, which also left 19 sites.

### Layout benchmark

`make bench-layout` draws each case three times, one after another, on one
core, and matches each routed layout with its schematic in `signoff extract`,
in a folder of its own under build/bench-layout/. It fails when a case that
must route doesn't, when the schematic that can't route is not refused by
the router, or when a layout does not match. Times never fail it.

| case | what it is |
| --- | --- |
| saff_1 | the committed flip-flop, cells/lullclock__saff_1.spice |
| widths_1 to widths_5 | width sets drawn with seed 1 from the sizing loop's search space (src/lullclock/space.py) by tests/cases/layout_bench/draw_width_sets.py; each changes the finger count of 7 to 17 devices, and they have 32 to 41 fingers against the committed 27 |
| widths_refused_1 | a width set of the same search space, drawn with a seed the project has not used, that the generator refused with seeds 2 and 7 alone (tests/cases/layout_bench/widths_refused_1.toml) |
| unroutable | tests/cases/layout_bench/unroutable.sp, 20 nets over 40 fingers, written by draw_unroutable.py beside it |

| case | median (s) | runs (s) | width (sites) | signoff extract |
| --- | --- | --- | --- | --- |
| saff_1 | 1.71 | 1.71 1.71 1.62 | 19 | match |
| widths_1 | 4.77 | 4.77 4.72 4.91 | 27 | match |
| widths_2 | 15.66 | 15.77 15.66 13.19 | 35 | match |
| widths_3 | 11.29 | 10.93 11.61 11.29 | 31 | match |
| widths_4 | 6.02 | 6.20 6.02 5.49 | 27 | match |
| widths_5 | 7.25 | 7.25 7.80 6.73 | 32 | match |
| widths_refused_1 | 10.68 | 13.44 10.68 8.90 | 32 | match |
| unroutable | 17.40 | 16.28 17.40 18.30 | refused | |

The times are whole `lullclock layout` commands, Python's start included, from
`taskset -c 7 python -m lullclock.layout.benchmark --match` on commit b68b4bb
on this machine with the other cores idle. Only the flip-flop and widths_1
meet the plan's budget of 5 s. The schematic that can't route misses its
10 s, because the generator now places and routes six seeds before it
refuses, and placing its 40 fingers takes about 2 s a seed. signoff/pending
lists each miss.

Times on this machine vary from run to run by up to half. In the same
session, a second run of b68b4bb without the match gave medians of 2.09,
4.31, 11.24, 7.80, 4.47, 7.41, 9.76 and 22.05 s in the order of the table,
and commit f609afd, which tries seeds 2 and 7 only, gave 1.61, 4.43, 11.88,
6.93, 4.30, 6.20 and 5.92 s for the cases it has (the unroutable one last).
Every case that seeds 2 or 7 route draws the same layout with both commits.

In widths_refused_1 seeds 2, 7 and 1 can't route and seed 3 draws the cell.
With seed 2, the p gate of P1, a 0.47 um finger between wider ones, is split
from the n gate of N3 below it, and its poly has no way to the other CLK
terminals with 215 or 430 nm of room. Room moves the columns apart, but the
wider fingers' diffusion still closes in on both sides and N3's gate poly
from below.

In widths_2 and widths_3 seed 2 can't route and seed 7 draws the cell. A profile of one run each of widths_2 and widths_5,
timing every frame, put most of the routing time in steps of room that could
not be taken back, each given up only after 150 passes without fewer clashes.
The first router took 817 s for the flip-flop alone.

### Pins

Each signal pin is on li1. The LEF writer puts all of a pin net's own metal
into that pin's PORT and only other nets' metal into OBS, so the block router
can reach the pin through the cell's own met1. `make access` places each
built abstract alone in a one-row block on the sky130hd platform and runs
OpenROAD's pin access on it. It fails when any pin has no access point.

| pin | access points |
| --- | --- |
| CLK | 4 |
| D | 4 |
| Q | 3 |
| Q_N | 4 |

These counts come from `python -m lullclock.access lef/lullclock__saff_1.lef`
on the committed abstract. The router gives each input, whose net reaches
only gates, an mcon and met1 as well as li1: with li1 alone, the first
drawing of this generator left D no access point. The abstract written before the
PORT fix, kept as tests/cases/access/saff_1_obstructed.lef, has none for CLK,
D and Q_N.

### Net weights

The placer is to weigh each net's wiring by what it costs. A net's weight is
the step bench's extra energy per cycle for each fF added from the net to
ground, measured on the schematic at tt, 1.8 V, 25 C with 2 fF on each net
in turn. `make weights` writes the table; tests/test_weights.py measures it
again, checks D and CLK against C VDD^2 per rise (D rises once every four
cycles at 50% activity, CLK once per cycle) and checks that 4 fF gives the
same weight as 2 fF.

| net | 0% | 50% | 100% |
| --- | --- | --- | --- |
| CLK | 3.365 | 3.371 | 3.380 |
| X | 4.143 | 4.299 | 4.455 |
| A | 1.982 | 1.994 | 2.006 |
| B | 1.986 | 1.962 | 1.939 |
| COM | 1.920 | 1.936 | 1.952 |
| SB | 1.633 | 1.628 | 1.623 |
| RB | 1.604 | 1.618 | 1.631 |
| S | 1.571 | 1.573 | 1.574 |
| Q_N | 0.000 | 1.445 | 2.890 |
| XN | 1.028 | 1.074 | 1.119 |
| Q | 0.000 | 1.067 | 2.134 |
| DB | 0.000 | 0.866 | 1.737 |
| D | 0.000 | 0.822 | 1.644 |
| K | 0.008 | 0.380 | 0.751 |

The weights are in fJ per fF per cycle, from `make weights` on this machine
(68 to 75 s on eight cores), measured on the starting widths. The sizing
loop's run drew every candidate with this table. tests/test_weights.py
measures the weights again on the committed schematic of the chosen widths,
with the faster step bench, and they agree within its 5% or 0.05 fJ/fF
(on commit f34b343 the largest difference was Q_N's at 100% activity, 2.808
against the table's 2.890, 2.8%), so the table was not made again. The
table's weights come from the kit's drivers as schematics beside the
flip-flop's schematic, with no extraction. X costs more than VDD^2, because load on X
slows it and adds switching on Q. DB and Q_N save up to 0.005 fJ per fF with
D held, which the table writes as 0.

### Wiring

`make wiring` extracts the flip-flop with `signoff extract` and writes
reports/wiring_saff_1.md: each net's capacitance, its weight and their
product, and the plan's budget. Its total equals signoff's wiring_fF, which
tests/test_wiring.py checks against a run of signoff's pex check.

| item | budget | drawn flip-flop |
| --- | --- | --- |
| wiring in all | 8 fF | 13.44 fF |
| SB | 1.5 fF | 2.78 fF |
| RB | 1.5 fF | 1.97 fF |
| X | 1.2 fF | 1.39 fF |

The figures are from `make wiring` on the committed layout. None is met yet,
and signoff/pending lists them.

## Liberty and Verilog

`make lib` characterises each cell on the netlist that `signoff extract`
writes, with rc parasitics, at the specification's corners. It runs ngspice
sessions in parallel, one thread each and up to `JOBS` at once (default: the
cores you have), and splits each corner into `JOBS` sessions of about equal
simulated time, started longest first. Each session loads the models once
and runs many analyses of one copy of the cell, so searches and tables are
bounded by counts, never by time.

| corner | process | VDD | temperature | file |
| --- | --- | --- | --- | --- |
| tt | tt | 1.80 V | 25 C | lib/lullclock__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | lib/lullclock__ss_100C_1v60.lib |

| figure | how it is taken |
| --- | --- |
| CLK to Q and CLK to Q_N delay and slew | straight ramps on CLK, 50% to 50% delays and 20% to 80% slews, over the kit dfxtp_1's CLK slews at the same corner and the kit's loads up to 61.8 fF, filled to 7 points; the other output at 0.5 fF |
| added points | after the grid, a load or slew is added (at most two on each axis) where the curve through three points leaves the straight line by more than the arcs check allows, 5% or 2 ps |
| setup and hold | 3 by 3 over CLK and D slews: the least offset at which Q is right within 10% of VDD and clock-to-Q is within 10% of its value with D moved long before or after, 14 halvings. Each capture follows an ordinary clock cycle (below) |
| minimum CLK high and low | the same rule for both data values, with Q at its max_capacitance, 61.8 fF (design review R14) |
| internal power | supply energy less leakage and half the loads' CV2 on each edge; Q and Q_N each take half the capture at 0.5 fF and what their own load adds; CLK carries the edges that leave Q as it is, `when` D&Q and !D&!Q |
| leakage | one operating point of eight copies, one for each CLK, D and stored state, with .nodeset on Q, Q_N, SB and RB, at gmin 1e-15 S; a storage node between 10% and 90% of VDD fails the run (design review R12) |
| pin capacitance | charge from the CLK or D source over the swing, rising and falling |

Before each setup or hold capture the cell runs one ordinary clock cycle, as
it does in a clocked design. A first rising CLK edge writes the other bit,
CLK stays high 5 ns and low 10 ns, and the captured edge follows. Where the
slews are slow, the high phase grows to the CLK ramp plus the 3.03 ns
settling time at 0.5 fF, and the low phase grows until a hold capture's D
can arrive halfway through it and still finish its ramp before the earliest
return that the search tries. For setup's long-setup reference, D moves
halfway through the low phase, as it does in the timing runs. For hold, D
takes the captured bit there and returns at the offset after the edge, and
the reference returns it at the top of the search window. These captures run
at a 10 ps time step. Near the setup, clock-to-Q moves little with the
offset, so a small error in clock-to-Q moves the setup several times as far.
In a probe at tt, not committed, a 50 ps step read the setup of D rising at
0.5 ns slews 10 ps short.

| constraint slews | CLK high | CLK low |
| --- | --- | --- |
| tt: 0.01, 0.5 and 1.5 ns | 5 ns, 5.5 ns at a 1.5 ns CLK slew | 10 ns, 11.0 ns with both at 1.5 ns |
| ss: 0.01, 2.5 and 5 ns | 5 to 11.4 ns | 10 to 34.4 ns |

tests/test_characterise_runs.py (test_setup_after_a_clock_cycle) checks one
entry with a second simulation, written apart from the characteriser. It
searches the tt setup of D rising at 0.5 ns CLK and D slews with its own
deck: straight ramps, 0.5 fF on Q and Q_N, a start from a stored 1 by .ic,
CLK high 5 ns and low 10 ns, reltol 1e-4, a 10 ps step and 13 halvings. It
requires the table entry within the specification's 5% or 2 ps of its
result.

A run that stops short of its end time, a missing measure, an unparsed line,
a wrong level after an edge or a figure outside the writer's bounds fails
the whole characterisation with ngspice's message, and nothing is written.

`make verilog` writes each cell's model from the tt Liberty file. Its
specify block holds each delay at the table entry nearest 0.05 ns and 9 fF,
and each $setuphold and $width at its table's largest entry.

### Inverters and buffers

`make lib` writes lullclock__inv_1, lullclock__buf_1 and lullclock__clkbuf_1
into the same two Liberty files as the flip-flop. Each cell is characterised
on its own extracted netlist, beside the flip-flop, and all sessions together
stay within `JOBS`. The gates' short sessions take the first free core.

| figure | how it is taken |
| --- | --- |
| A to Y or X delay and transition | a straight ramp on A, one analysis for each slew and load, over the kit counterpart's slews at the same corner and its loads up to the cell's max_capacitance, filled to 7 points, with points added at sharp bends as for the flip-flop |
| max_capacitance | the load at which the slower output transition, with a 1.5 ns input, reaches 1.5 ns, the max_transition of the kit's inputs, linear between five probe loads from a quarter to four times the kit counterpart's max_capacitance. The kit's hd cells follow the same rule (inv_1 reaches 1.498 ns at its 0.181 pF at tt) |
| internal power | the supply's energy in each window less leakage and half the load's CV2, named by the output's edge |
| leakage | one operating point with A low and one with A high, at gmin 1e-15 S. An output off its rail fails the run |
| input capacitance | charge from the A source over the swing, rising and falling, with 0.5 fF on the output, the mean over the slews |

The time step grows with the load only, 1 ps plus 0.5 ps per fF. A buffer
sharpens a slow input, and a step that grew with the input slew read buf_1's
output transition up to 14 ps long at a 5 ns input at ss.

A second simulation checks max_capacitance once. A separate ngspice deck,
not the characteriser's, drove each extracted cell of commit 2ad7cdd at tt
with a 2.5 ns straight ramp (1.5 ns from 20% to 80%) into its Liberty
max_capacitance alone. The slower output transition, 20% to 80%, came out at
1.487 ns for inv_1 (156.6 fF), 1.499 ns for buf_1 (105.0 fF) and 1.499 ns
for clkbuf_1 (115.6 fF), against the rule's 1.5 ns.

With a slow input on a light load an inverter's output crosses 50% before
its input does, so inv_1's tables hold small negative delays (-14 ps at
1.5 ns and 0.5 fF at tt). Each Verilog delay is taken at 0.05 ns and 9 fF,
where every delay is positive, and `make verilog` refuses a negative one.

### Q_N

INV2 drives Q_N from Q, so Q_N moves only after Q's whole load has.
test_q_n_table_off_at_q_smallest_and_largest_loads measures the tt table at a
CLK slew of 0.053 ns and 9 fF on Q_N: with Q at 0.5 fF the table matches
ngspice within 0.1%, and with Q at 61.8 fF it is 63.8% short for Q_N rising
(691 ps against 1908 ps) and 62.3% short for Q_N falling (398 ps against
1055 ps). The Q_N tables hold only with Q at 0.5 fF. Any gate on Q
makes CLK to Q_N later than they say, beyond the specification's 5% already
with one gate input, so time a path from Q_N with Q unloaded, or add margin
for Q's load.

### Datasheet

From `python -m lullclock.datasheet lullclock__saff_1` on the lib/ files of
commit 5ef4266, beside the kit's Liberty at the same corner. Clock-to-Q is at
a CLK slew of 0.05 ns with 9 fF on Q, and setup, hold and widths at the
tables' smallest slews, 0.01 ns.

| corner | figure | lullclock__saff_1 | sky130_fd_sc_hd__dfxtp_1 | unit |
| --- | --- | --- | --- | --- |
| tt | clock-to-Q, Q rising | 402.0 | 342.6 | ps |
| tt | clock-to-Q, Q falling | 462.3 | 318.7 | ps |
| tt | setup, D rising | -7.0 | 50.8 | ps |
| tt | setup, D falling | 22.5 | 103.3 | ps |
| tt | hold, D rising | 140.5 | -28.5 | ps |
| tt | hold, D falling | 185.1 | -46.8 | ps |
| tt | minimum CLK high | 1122.9 | 168.7 | ps |
| tt | minimum CLK low | 339.7 | 208.2 | ps |
| tt | CLK capacitance | 2.6 | 1.8 | fF |
| tt | D capacitance | 2.8 | 1.7 | fF |
| tt | mean leakage | 17.1 | 8.4 | pW |
| ss | clock-to-Q, Q rising | 632.6 | 681.8 | ps |
| ss | clock-to-Q, Q falling | 820.6 | 610.2 | ps |
| ss | setup, D rising | -11.3 | 122.8 | ps |
| ss | setup, D falling | 28.6 | 260.2 | ps |
| ss | hold, D rising | 257.8 | -67.6 | ps |
| ss | hold, D falling | 307.7 | -96.9 | ps |
| ss | minimum CLK high | 2141.8 | 375.2 | ps |
| ss | minimum CLK low | 516.6 | 454.3 | ps |
| ss | CLK capacitance | 2.6 | 1.7 | fF |
| ss | D capacitance | 2.8 | 1.6 | fF |
| ss | mean leakage | 24.7 | 14652.0 | pW |

The minimum CLK high width is taken with 61.8 fF on Q, where writing into
the loaded storage node sets it. signoff's arcs check runs the width with
0.5 fF on Q and finds the cell working at 786 ps at tt, 30% short of the
table, so that item stands on signoff/pending. The kit states no load for
its widths.

### Characterisation time

On two cores the characterise stage of the CI run of commit d238643 below
took 1059 s for the four cells at both corners, against 486 s on commit
f64ca26, whose setup and hold captures started from the operating point.
Each setup and hold capture now runs a first clock cycle at a 10 ps time
step, and at ss the slow constraint slews stretch that cycle. In that run
the flip-flop's two tt sessions took 351 s and 344 s and its two ss sessions
633 s and 649 s. `make block-compare` on the same sources, on four of this
machine's cores (`taskset -c 2-5`) while the CI run used two others,
characterised all four cells again in 623 s and wrote libraries
byte-identical to the committed ones.

## Routed block

block/ holds lullclock_demo, a small synchronous block whose flip-flops are
all lullclock__saff_1, and whose clock tree, port buffers and hand-placed
inverters and buffers are lullclock cells. `make block` places and routes it with
OpenROAD-flow-scripts on the sky130hd platform, beside the kit's cells, and
signoff's routed check runs DRC (Magic and KLayout) and LVS on its GDS. It
shows that the cells' pins, rails and abstracts work in a real row.

| part | flip-flops | function |
| --- | --- | --- |
| shift register | 4 | shift_in to shift_out, the chain of the proofs |
| up counter | 3 | counts on each clock while count_enable is high |
| LFSR | 16 | x^16 + x^14 + x^13 + x^11 + 1, takes seed on the clock while load is high |

| port | direction | bits | purpose |
| --- | --- | --- | --- |
| clk | input | 1 | the block's one clock, 10 ns in block/lullclock_demo.sdc |
| shift_in | input | 1 | the shift register's input |
| count_enable | input | 1 | lets the counter count |
| load | input | 1 | loads seed into the LFSR |
| seed | input | 16 | the LFSR's start value |
| shift_out | output | 1 | the shift register's last stage |
| count | output | 3 | the counter |
| random_bit | output | 1 | the LFSR's last stage |

The SDC delays every input but the clock, and every output, by 2 ns, a fifth
of the period.

### How the block is built

| file | holds |
| --- | --- |
| block/lullclock_demo_core.v | the core: shift register, counter and LFSR |
| block/lullclock_demo.v | the wrapper around the core, with hand-placed lullclock cells: two clkbuf_1 on the clock, two inv_1 on shift_in, a buf_1 on shift_out |
| block/config.mk | the flow's set-up for lullclock_demo |
| block/compare.mk | the same set-up for the core alone on the kit's flip-flops |
| block/common.mk | what the two share: platform, SDC and 40% core utilisation |
| block/kit_sequential.mk | the kit's flip-flops, latches, scan flip-flops and clock-gating latches |
| block/kit_buffers.mk | the kit's inverters, buffers, clock buffers and delay buffers |
| block/keep_lullclock.tcl | sets every lullclock inverter and buffer dont_touch before floorplan (PRE_FLOORPLAN_TCL) |
| block/connect_lullclock.tcl | connects the supplies of those instances after the PDN (POST_PDN_TCL) |
| block/flow.sh | runs the flow on one configuration in an emptied work folder |

block/config.mk adds the lullclock views as built, build/views/lef/,
build/views/lib/lullclock__tt_025C_1v80.lib and build/gds/, through
ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. Every cell of
block/kit_sequential.mk goes into DONT_USE_CELLS, so Yosys maps each flip-flop
to lullclock__saff_1 through its Liberty. Every cell of
block/kit_buffers.mk goes into DONT_USE_CELLS too, so port buffers, repair
and the clock tree use lullclock cells, and CTS_BUF_LIST names
lullclock__clkbuf_1. The wrapper instantiates every lullclock inverter,
buffer and clock buffer by hand, because the flow may leave a drive unused.
Those instances are set dont_touch before floorplan, since repair and
timing-driven global placement remove buffers. The flip-flops are not,
because CTS moves their clock pins and stops on a dont_touch instance.
global_connect skips dont_touch instances, so block/connect_lullclock.tcl
connects their supplies again after the PDN. Logic gates other than
inverters and buffers are the kit's. The kit's tap and fill cells fill the
rows.

`make block` runs block/flow.sh, which empties build/block, runs the flow on
all the cores that `nproc` gives, and prints the time of each stage. It then
counts the masters of the final database with
`python -m lullclock.block check`, which fails on any of these:

- a flip-flop or latch that is not a lullclock cell;
- fewer than 23 flip-flops placed;
- a row cell of the library with no instance;
- an instance that is not placed;
- a master with no Liberty cell that is not a tap or fill cell.

CI runs `make block` before `signoff run`. The routed check reads
build/block/results/sky130hd/lullclock_demo/base/6_final.odb and 6_final.gds.
ORFS's own LVS target fails as installed and is not used.

### Asynchronous resets

The library has no flip-flop with a set or reset yet, so a block with
asynchronous resets can't be mapped to it. With every kit flip-flop excluded,
Yosys stops with "$_DFF_PN0_ cannot be legalized" (design review R30). Load
start values synchronously, as lullclock_demo loads its LFSR's seed.

### Results

From the block run of `make block-compare` on commit d238643, on four of this
machine's cores (`taskset -c 2-5`). The flow's time on two cores is in the CI
section.

| figure | lullclock_demo |
| --- | --- |
| standard-cell area | 1039.8 um2, of which the flip-flops 546.8 um2 |
| core area | 2001.9 um2, 16 rows |
| cells, taps included | 107, with 27 taps and 176 fill cells beside them |
| flip-flops | 23, all lullclock__saff_1 |
| lullclock inverters and buffers | 24 buf_1, 5 clkbuf_1, 3 inv_1 |
| worst setup slack at tt | 6.304 ns |
| worst hold slack at tt | 0.139 ns |
| hold buffers inserted | 0 |
| flow time | 75 s on four cores, from an empty work folder, as block/flow.sh counts it |

Of the 24 buf_1, one is the wrapper's, 22 buffer the ports and one came from
placement repair. Of the 5 clkbuf_1, two are the wrapper's chain and three
are CTS's, and of the 3 inv_1 two are the wrapper's and one is CTS's dummy
load. That split was read from an earlier run of the same set-up, whose
counts were the same. The block is timed at tt only, the corner of the
platform's Liberty.

### Beside the kit's flip-flops

`make block-compare` runs the core alone through the same set-up with the
kit's flip-flops allowed, and writes reports/block_demo.md, which names its
commit. It is a comparison, not a gate, and CI does not run it. On commit
2e06d40, Yosys mapped the kit run's 23 flip-flops to 20 dfxtp_1 and 3
edfxtp_1, the counter's enable folded into the flip-flop.

The report gives area, flip-flops, slack, hold buffers and power for both
blocks. On commit d238643 the lullclock block took 1039.8 um2 of cells
against 1047.2 um2, and drew 170.76 uW against 172.71 uW. Power is
OpenSTA's at 0.1 transitions per clock period on each input but the clock.
Read it with these in mind:

- The report's flip-flop power, 94.49 uW against 107.11 uW, compares
  lullclock's Liberty with the kit's, which was characterised with other
  models (see the leakage under Datasheet). On the same models after
  extraction, the saff_energy bench puts lullclock__saff_1 at 1.034 x
  dfxtp_1 per cycle at 50% activity.
- Q is the latch node, with no output buffer (design review R4 and R5). On
  commit 2e06d40 OpenSTA gave the 23 lullclock Q pins slews of 0.16 to
  0.27 ns, against 0.03 to 0.10 ns on the kit run's flip-flops. The logic
  draws 32.15 uW against 25.24 uW. The lullclock block also has two more
  mux2 for the counter's enable, which the kit run folds into edfxtp_1. No
  run here separates the two causes.
- The clock tree draws 44.12 uW against 40.36 uW. It carries 23 CLK pins of
  2.6 fF against dfxtp_1's 1.8 fF. Its buffers are lullclock__clkbuf_1 and
  CTS's dummy load a lullclock__inv_1. On commit 2e06d40, before the library
  had a clock buffer, the tree took 65.00 uW with a kit clkbuf_16 as its
  dummy load.

A hand calculation checked the power figures once, on the run of commit
2e06d40. The three nets that the clock buffers drove held 105.2 fF in all,
pins and extracted wire, the mean of OpenSTA's rising and falling figures.
C V^2 f at 1.8 V and 100 MHz gives 34.07 uW, and OpenSTA's switching power
of the clock group was 34.43 uW, 1% apart.

### What the block showed

- Every flip-flop leaves Q_N open but one, so the flow warns of a one-pin net
  for each (RSZ-0104). The nets are legal and carry no wire.
- The flow buffers every port. With the kit's buffers excluded it took
  lullclock__buf_1 for 22 ports of lullclock_demo, and the kit run took the
  kit's clkdlybuf4s50_1 for 24.
- The detailed router reached every lullclock__saff_1 pin, and its last
  pass ended with no violation.
- The counter's low bit feeds its own Q_N back through a mux2 while its Q
  drives 9.2 fF, a mux2, a half adder and a port buffer. In the block of
  commit d238643 the flow times CLK to Q_N rising at 646 ps, the table's
  figure at that path's 0.588 ns clock slew and 3.1 fF. ngspice on the
  extracted cell, with the characteriser's timing bench, gives 646 ps with Q
  at 0.5 fF and 828 ps with Q at 9.2 fF, so the flow's figure is 22% short,
  as Q_N above warns. The path has 9.196 ns of slack. These two ngspice
  figures come from a probe run at tt that is not committed; design review
  R17 and its test cover the same error at Q's largest load.

## Sign-off

`signoff run signoff/lullclock.toml` runs every check. signoff/pending lists
each item that fails now with its reason, and every cell, bench and fault of
the plan that is not built yet. CI prints that list. Its liberty, logic and
arcs checks judge lib/ and verilog/ against fresh ngspice runs at tt and ss,
and its rebuilt check compares them with the views that `make lib verilog`
has just built. Its routed check runs DRC and LVS on the GDS of
lullclock_demo, which `make block` has just routed, and checks that the block
uses every row cell as now drawn.

These are the figures of the benches after extraction, with rc
parasitics, from the runs of commits b92bd0a and f64ca26 in the CI
section, which gave the same figures.

| row | bench | limit | tt 1.80 V 25 C | ss 1.60 V 100 C |
| --- | --- | --- | --- | --- |
| shift_register | benches/shift_register.sp | 0 bits wrong | 0 | 0 |
| counter | benches/counter.sp | 0 states wrong | 0 | 0 |
| saff_transistors | saff_devices | 25 | 25 | 25 |
| precharge_margin | benches/margin.sp | at least 0.9 x VDD | 0.980 | 0.982 |
| first_capture | benches/margin.sp | at most 1.1 x steady clk-Q | 1.026 | 1.034 |
| hold_margin | benches/margin.sp | at most 0.1 x VDD | 0.0019 | 0.0017 |
| output_glitch | benches/glitch.sp | at most 0.1 x VDD | 0.037 | 0.027 |
| saff_energy | saff_energy | at most 1.0 x dfxtp_1, tt only | 1.034 | |
| saff_energy_idle | saff_energy | at most 1.0 x dfxtp_1, tt only | 1.115 | |
| saff_energy_busy | saff_energy | at most 1.0 x dfxtp_1, tt only | 0.993 | |
| saff_d_to_q | saff_energy | at most 1.0 x dfxtp_1 | 0.935 | 0.9995 |

saff_energy_target, at most 0.7 x dfxtp_1 at 50% activity, is a stretch row
that gates nothing.

Before layout, `python -m lullclock.prelayout` proves that the widths in
sizes/chosen.toml write and hold both levels of Q at eight corners, tt, ss
and ff and the skewed fs and sf. reports/starting_widths.md holds its
levels and its glitch figures. Its glitch on the schematic, 2.7% of VDD with
one inv_1 on Q and 1.3% with four at tt, is checked by a second simulation,
the glitch bench after extraction, which reads 3.7% with one inv_1 and 2.0%
with four at tt in the whole signoff run above
(build/signoff/lullclock/spec/glitch/tt/run.log). Both put the lighter load's
excursion higher.

## CI

`.ci/run` installs the package in a virtual environment, rebuilds every view,
runs `make test`, characterises the Liberty views and writes the Verilog from
them, routes lullclock_demo with `make block`, and runs sign-off whole. Its
stage times on this machine, on two cores, beside the plan's budget for each
stage (design review R34):

| stage | commit d238643, clocked captures | commit b92bd0a, four cells | commit f64ca26, four cells | commit 4cb92ea, the flip-flop | budget on 2 cores |
| --- | --- | --- | --- | --- | --- |
| install | 51 s | 64 s | 53 s | 48 s | 60 s |
| build (schematic, layout, LEF) | 12 s | 14 s | 11 s | 4 s | 30 s for 13 cells |
| test (`make test`) | 336 s, 823 tests | 367 s, 744 tests | 372 s, 741 tests | 352 s, 605 tests | 360 s |
| characterise (`make lib verilog`, tt and ss) | 1059 s | 494 s | 486 s | 359 s | 480 s for the flip-flop, 300 s more for 12 buffer cells |
| block (`make block`, the flow and the master count) | 67 s | 103 s | 108 s | 125 s | 180 s with 13 cells |
| signoff, without the faults | 252 s | 389 s | 426 s | 330 s | 500 s, 300 s more for 12 cells |
| shift register at 2 corners | inside signoff's spec check | inside signoff's spec check | inside signoff's spec check | not built | 60 s |
| buffers bench | not built | not built | not built | not built | 180 s |
| faults, inside signoff (`make check-loop` on a clean and a patched copy) | 450 s | 561 s | 573 s | 536 s | 600 s |
| total | 2227 s | 1992 s | 2029 s | 1754 s | 3050 s |

Each column is one run of `.ci/run` on a clean clone with HOME empty,
limited to two of this machine's eight cores with `taskset -c 0,1`, while
the other cores stood nearly idle or ran other work on their own cores. Each
ended SIGNOFF OPEN, every failure on a row of signoff/pending. The signoff
row is signoff's whole time less its faults check, which .ci/run prints
apart (702 s, 950 s, 999 s and 866 s whole).

Commits f64ca26 and b92bd0a add lullclock__inv_1, buf_1 and clkbuf_1 to
every stage. Their install builds lclayout's environment beside the
package's (make -j 2), since the build draws inv_1 with lclayout, and took
53 s and 64 s against 60 s, most of it downloads from PyPI. With four cells
signoff took 389 s and 426 s without its faults, against 330 s and 342 s
with the flip-flop alone (commits 4cb92ea and 5e27940), so the three cells,
with the shift register, cost about 20 to 30 s each. On its own
the shift register takes 56 s and 58 s at both corners on two cores
(`signoff sim signoff/lullclock.toml shift_register`, with `taskset -c 0,1`).
The unit tests took 367 s and 372 s against their 360 s budget, and the
install 64 s in one run against 60 s. signoff/pending holds both rows
(plan:ci:test_time and plan:ci:install_time). Commit d238643 runs every
setup and hold capture after a clock cycle at a 10 ps step (see Liberty and
Verilog), and its characterisation took 1059 s against the 480 s of the
flip-flop plus its share of the buffer cells' 300 s, where commits b92bd0a
and f64ca26 took 494 s and 486 s. signoff/pending holds that row too
(plan:ci:characterise_time). In the same run the install took 51 s and the
unit tests 336 s, within their budgets.

In the block stage of commit d838067 the flow itself took 98 s by its own
stage times and 151 s from the start of block/flow.sh to its end. Two runs
on earlier commits of that change, each on two cores while another run used
two more: commit 7f18c97 took 1454 s (298 s of tests, 328 s of
characterisation, 123 s of block, 661 s of signoff, 406 s of faults), and
commit bcc752a, before the re-check ran on every core, 1609 s (288 s of
tests, 346 s of characterisation, 145 s of block, 790 s of signoff, 530 s of
faults).

The runs before the faster step bench took 3343 s on commit 13742c9 (675 s
of tests, 425 s of characterisation, 2060 s of signoff, 1511 s of faults),
3212 s on commit 1757258, and without the block 3241 s on commit f0858f7,
2447 s on commit 1e5c0bd and 2254 s on commit 06eb2c9. Times on this
machine vary by up to half from run to run.

At 2227 s on commit d238643 CI is about 23 minutes inside its 60-minute
limit on two cores. At 1992 s and 2029 s the runs before the clocked
captures were about 26 minutes inside, and at 1754 s and 1812 s the runs
with the flip-flop alone about 30. The
faster step bench cut the faults stage from 1511 s and 1530 s in the last
two runs before it to 406 s to 530 s, and the unit tests from 675 s and
593 s to 288 s to 336 s, since their longest fixtures run the step bench.
With the kit's cells extracted with rc, whose netlists add nodes to every
step bench, the faults stage took 504 s and 536 s against 438 s before, a
difference within this machine's spread. The kit's model section written
out line by line, in place of a `.lib` line, loads in under a second where
`.lib` took about 10 s, and that is part of every stage that runs ngspice.
