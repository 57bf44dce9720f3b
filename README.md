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

The area is signoff's `lullclock__saff_1.area_um2` figure, the cell
boundary, from the `.ci/run` run of the CI section below. It misses the
specification's limit of dfxtp_1's area, and signoff/pending holds that row.
signoff's saff_area row itself reads 29.18 um2, because it measures the
bounding box of all layers, nwell and rail overhang included.
The inverters, buffers and clock buffers of the plan are not drawn yet, and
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

## Energy bench

The step bench measures one flip-flop, and signoff runs it as the saff_energy
bench on lullclock__saff_1 and the kit's sky130_fd_sc_hd__dfxtp_1, both as
`signoff extract` gives them, in one run. The sizing loop will call the same
code, `lullclock.step`, for each step.

| part | set-up |
| --- | --- |
| clock | 100 MHz, through the kit's clkbuf_1 on a supply of its own |
| data | through the kit's buf_1 on a supply of its own, changed a quarter period before the edge that takes it |
| load | four kit inv_1 inputs on Q, on a supply that is not counted |
| start | .ic Q = 0 (and Q_N = VDD where there is one), then 2 warm-up cycles |
| time step | at most 10 ps, Gear integration, reltol 1e-4, KLU |

| figure | definition |
| --- | --- |
| energy_0 | energy per cycle from the cell's VPWR and both driver supplies over 16 cycles, mean of D held low and D held high, in fJ |
| energy_50 | the same with D changing every second cycle |
| energy_100 | the same with D changing every cycle |
| clk_q | CLK 50% to Q 50% at the cell's pins, the larger of rising and falling Q, in ps |
| setup | smallest D-to-CLK offset at the pins at which Q is right and clk_q within 10% of its long-setup value, the larger of rising and falling D, in ps |
| hold | earliest D change after CLK by the same rule, in ps |
| area | from the LEF's SIZE, which the layout's boundary sets, in um2 |

Q is read after every clock edge of the energy runs, and a wrong level stops
the bench with an error. Setup and hold are each found by halving a source
offset window of -512 to 512 ps ten times, to 1 ps, after checking that the
window's low end fails and its high end passes. Each cell runs in one ngspice
session with one thread, and the two cells run in parallel.

These figures are from the whole `signoff run` inside the `.ci/run` run of
the CI section below (build/signoff/lullclock/spec/saff_energy/CORNER/command.log).

| figure | saff_1 tt | dfxtp_1 tt | ratio tt | saff_1 ss | dfxtp_1 ss | ratio ss |
| --- | --- | --- | --- | --- | --- | --- |
| energy_0 (fJ) | 78.46 | 65.89 | 1.191 | 62.31 | 52.61 | 1.184 |
| energy_50 (fJ) | 108.19 | 98.24 | 1.101 | 87.45 | 78.25 | 1.117 |
| energy_100 (fJ) | 137.93 | 130.54 | 1.057 | 112.58 | 103.83 | 1.084 |
| clk_q rising Q (ps) | 311.3 | 359.2 | | 504.7 | 577.5 | |
| clk_q falling Q (ps) | 482.6 | 340.5 | | 874.4 | 569.6 | |
| setup (ps) | 19.0 | 103.8 | | 24.8 | 194.7 | |
| hold (ps) | 240.3 | -32.0 | | 394.0 | -44.9 | |
| setup + clk_q (ps) | 501.6 | 463.0 | 1.083 | 899.2 | 772.2 | 1.164 |
| area (um2) | 23.77 | 20.02 | | 23.77 | 20.02 | |

The table below follows the flip-flop through its layouts. The first two
columns are from the same kind of `.ci/run` run on commits 40aefff (met1 and
met2) and ca8bea1 (the first router on poly, li1 and met1); the last is this
run, with the router of the layout-speed change.

| row | met1 and met2, 20 sites | poly, li1 and met1, 20 sites | poly, li1 and met1, 19 sites |
| --- | --- | --- | --- |
| saff_energy, 50% activity | 1.214 | 1.088 | 1.101 |
| saff_energy_idle | 1.329 | 1.185 | 1.191 |
| saff_energy_busy | 1.156 | 1.039 | 1.057 |
| saff_d_to_q at tt | 1.209 | 1.110 | 1.083 |
| saff_d_to_q at ss | 1.304 | 1.189 | 1.164 |
| wiring_fF | 18.56 | 15.12 | 14.85 |

The 19-site cell has less wiring capacitance and less of it weighted by the
net weights below (29.2 against 29.9 fJ per cycle at 50% activity, from
their wiring reports), and its setup plus clock-to-Q is shorter, but its
energy per cycle is 1.2% higher at 50% activity. The weights count each
net's capacitance to ground, and the netlist also holds coupling between
nets and the resistance of poly wires, which they do not count. Choosing a
layout by its simulated energy is the sizing loop's work.

signoff extracts lullclock__saff_1 with resistances and capacitances, as
the library asks, and the kit's dfxtp_1 with capacitances only, its default
for a kit cell. Its help reports capacitance-only extraction 9 to 14% faster
on a sky130 gate, so the timing comparison leans toward the kit's cell.

The flip-flop misses every energy row and the d-to-q row of the
specification, and signoff/pending lists each with its value. Its skew
tolerance, the smaller clock-to-Q less the larger hold, is 71 ps at tt.

To run the bench alone at one corner:

    signoff sim signoff/lullclock.toml saff_energy --corner tt

Both corners of the bench alone took 178 s on two cores
(`taskset -c 0,1 signoff sim signoff/lullclock.toml saff_energy`, run on
this machine), against the 6 minutes that the bench may take.

tests/test_step_checks.py checks the bench on the flip-flop's schematic
against other calculations.

| figure | second calculation | tolerance |
| --- | --- | --- |
| energy | 10 fF on the data driver's output adds C VDD^2 for every full swing of D | 5% |
| clock-to-Q | the crossings read in Python from a waveform saved at a 2 ps step | 2% or 2 ps |
| setup and hold | a plain sweep of eleven offsets 2 ps apart around the result, each a copy of the bench in one transient, for falling D | 3 ps |

## Set-up

You need the chip machine's tools on PATH: ngspice, Magic, Netgen, KLayout and
`signoff`, the project's sign-off command, with PDK_ROOT holding sky130A.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. The install
builds the router's core from C, so you also need a C compiler and Python's
headers (Debian's gcc and python3-dev, which `.ci/run` installs where they
are missing).

Build the library and run sign-off:

    make install signoff

Run the tests:

    make test

## Flow

| step | command | output |
| --- | --- | --- |
| schematic | `make cells` | build/views/cells/CELL.spice |
| layout | `make layout` | build/gds/CELL.gds and build/reports/layout_CELL.txt |
| abstract | `make lef` | build/views/lef/CELL.lef |
| promote | `make views` | copies the built views over cells/ and lef/ |
| extraction | `make extract` | build/extracted/CELL.spice |
| sign-off | `make signoff` | build/signoff/lullclock/report.json |
| energy bench | `signoff sim signoff/lullclock.toml saff_energy` | the saff_energy figures at tt and ss |
| pin access | `make access` | a table of each pin's access points, from OpenROAD |
| net weights | `make weights` | src/lullclock/layout/weights.toml |
| wiring report | `make wiring` | reports/wiring_saff_1.md |
| layout benchmark | `make bench-layout` | each case's times, width and match, in build/bench-layout/ |

`make views` is the only step that writes the committed views. Sign-off's
rebuilt check compares them with build/views/, so a stale committed view
fails instead of being overwritten.

## Layout generator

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
7. It tries placement seed 2, and seed 7 only where seed 2 can't route. The
   seed sets both the placement and the router's net order.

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
strip-end rules (17 sites with gate isolation). Seed 2 places it at 18
sites, routes it with room everywhere at 26 sites, and takes back all but
three steps of room, which leaves 19 sites.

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
| unroutable | tests/cases/layout_bench/unroutable.sp, 20 nets over 40 fingers, written by draw_unroutable.py beside it |

| case | median (s) | runs (s) | width (sites) | signoff extract |
| --- | --- | --- | --- | --- |
| saff_1 | 2.12 | 2.07 2.12 2.29 | 19 | match |
| widths_1 | 3.29 | 3.40 2.65 3.29 | 27 | match |
| widths_2 | 9.90 | 10.79 9.90 9.71 | 35 | match |
| widths_3 | 5.46 | 5.27 5.46 5.81 | 31 | match |
| widths_4 | 3.20 | 3.44 3.20 2.93 | 27 | match |
| widths_5 | 4.67 | 4.74 4.67 4.62 | 32 | match |
| unroutable | 3.91 | 3.73 3.91 4.87 | refused | |

The times are whole `lullclock layout` commands, Python's start included, from
`taskset -c 7 make bench-layout` on commit 4f174f7 on this machine with the
other cores idle. The flip-flop, widths_1, widths_4 and the schematic that
can't route meet the plan's budgets of 5 s and 10 s. widths_2 and widths_3
miss 5 s, and widths_5 sits on it. Times on this machine vary from run to
run: a second run of the same commit right after it
(`taskset -c 7 python -m lullclock.layout.benchmark`, without the match) gave
medians of 2.07, 2.99, 9.41, 6.04, 3.08, 5.23 and 4.65 s in the order of the
table. signoff/pending lists widths_2, widths_3 and widths_5.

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
| CLK | 3 |
| D | 3 |
| Q | 5 |
| Q_N | 8 |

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
(68 to 75 s on eight cores). X costs more than VDD^2, because load on X
slows it and adds switching on Q. DB and Q_N save up to 0.005 fJ per fF with
D held, which the table writes as 0.

### Wiring

`make wiring` extracts the flip-flop with `signoff extract` and writes
reports/wiring_saff_1.md: each net's capacitance, its weight and their
product, and the plan's budget. Its total equals signoff's wiring_fF, which
tests/test_wiring.py checks against a run of signoff's pex check.

| item | budget | drawn flip-flop |
| --- | --- | --- |
| wiring in all | 8 fF | 14.85 fF |
| SB | 1.5 fF | 3.80 fF |
| RB | 1.5 fF | 2.04 fF |
| X | 1.2 fF | 1.30 fF |

The figures are from `make wiring` on the committed layout. None is met yet,
and signoff/pending lists them.

## Sign-off

`signoff run signoff/lullclock.toml` runs every check. signoff/pending lists
each item that fails now with its reason, and every cell, bench and fault of
the plan that is not built yet. CI prints that list.

These are the figures of the flip-flop's benches after extraction, with rc
parasitics, from the same CI run.

| row | bench | limit | tt 1.80 V 25 C | ss 1.60 V 100 C |
| --- | --- | --- | --- | --- |
| counter | benches/counter.sp | 0 states wrong | 0 | 0 |
| saff_transistors | saff_devices | 25 | 25 | 25 |
| precharge_margin | benches/margin.sp | at least 0.9 x VDD | 0.984 | 0.986 |
| first_capture | benches/margin.sp | at most 1.1 x steady clk-Q | 1.028 | 1.030 |
| hold_margin | benches/margin.sp | at most 0.1 x VDD | 0.0022 | 0.0019 |
| output_glitch | benches/glitch.sp | at most 0.1 x VDD | 0.033 | 0.030 |
| saff_energy | saff_energy | at most 1.0 x dfxtp_1, tt only | 1.101 | |
| saff_energy_idle | saff_energy | at most 1.0 x dfxtp_1, tt only | 1.191 | |
| saff_energy_busy | saff_energy | at most 1.0 x dfxtp_1, tt only | 1.057 | |
| saff_d_to_q | saff_energy | at most 1.0 x dfxtp_1 | 1.083 | 1.164 |

saff_energy_target, at most 0.7 x dfxtp_1 at 50% activity, is a stretch row
that gates nothing.

Before layout, `python -m lullclock.prelayout` proves that the widths in
sizes/chosen.toml write and hold both levels of Q at eight corners, tt, ss
and ff and the skewed fs and sf. reports/starting_widths.md holds its
levels and its glitch figures. Its glitch on the schematic, 3.7% of VDD with
one inv_1 on Q and 2.6% with four at tt, is checked by a second simulation,
the glitch bench after extraction, which reads 3.3% with one inv_1 and 2.5%
with four at tt in the whole signoff run above
(build/signoff/lullclock/spec/glitch/tt/run.log). Both put the lighter load's
excursion higher.

## CI

`.ci/run` installs the package in a virtual environment, rebuilds every view,
runs `make test` and runs sign-off whole. Its stage times on this machine:

| stage | time |
| --- | --- |
| install | 19 s |
| build (schematic, layout, LEF) | 2 s |
| test (`make test`, 340 tests) | 395 s |
| signoff (whole, with the benches) | 249 s |
| total | 665 s |

These times are one run of `.ci/run` on a clean clone of commit 0870dcd with
HOME empty, limited to two of this machine's eight cores with
`taskset -c 0,1`. The build stage took 421 s with the first router on
poly, li1 and met1.
