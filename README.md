# lullclock

lullclock is a small SKY130 standard-cell library built around a 25-transistor
sense-amplifier flip-flop with a single-ended latch, and the Python tool that
sizes its cells for the least energy per clock at 1.8 V. Every cell is drawn by
the project's own generator, sits in the kit's 2.72 um unithd rows beside
sky130_fd_sc_hd cells, and is judged after extraction.

## Cells

| cell | function | ports | area | kit counterpart |
| --- | --- | --- | --- | --- |
| lullclock__saff_1 | positive-edge D flip-flop, Q and Q_N | CLK D VGND VNB VPB VPWR Q Q_N | 25.02 um2 (9.20 by 2.72 um) | sky130_fd_sc_hd__dfxtp_1, 20.02 um2 |

The area is signoff's `lullclock__saff_1.area_um2` figure, the cell
boundary, from the `.ci/run` run of the CI section below. It misses the
specification's limit of dfxtp_1's area, and signoff/pending holds that row.
signoff's saff_area row itself reads 30.66 um2, because it measures the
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

## Set-up

You need the chip machine's tools on PATH: ngspice, Magic, Netgen, KLayout and
`signoff`, the project's sign-off command, with PDK_ROOT holding sky130A.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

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

`make views` is the only step that writes the committed views. Sign-off's
rebuilt check compares them with build/views/, so a stale committed view
fails instead of being overwritten.

## Layout generator

The gdstk generator in src/lullclock/layout draws a cell from its schematic
alone, deterministically. It splits each transistor into fingers, places n
and p fingers in one row each so that fingers with a common gate net share a
poly column, anneals the order with fixed seeds against width, wire length and
crowding, and routes on met1 and met2 over a fixed grid with negotiated
congestion. It keeps the narrowest of four placements that route.

| item | value |
| --- | --- |
| height | 2.72 um, rails on met1 and li1 as the kit's |
| gate pitch | 0.48 um, one poly contact per gate column in a band at y = 1.36 um |
| n fingers | 0.42 to 0.65 um, hanging from y = 0.89 um |
| p fingers | 0.42 to 0.80 um, standing on y = 1.68 um |
| routing | li1 strips on contacts, met1 and met2 on five tracks |
| pins | li1 |
| width | a multiple of 0.46 um |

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
| precharge_margin | benches/margin.sp | at least 0.9 x VDD | 0.968 | 0.970 |
| first_capture | benches/margin.sp | at most 1.1 x steady clk-Q | 1.031 | 1.036 |
| hold_margin | benches/margin.sp | at most 0.1 x VDD | 0.0034 | 0.0028 |
| output_glitch | benches/glitch.sp | at most 0.1 x VDD | 0.049 | 0.035 |

Before layout, `python -m lullclock.prelayout` proves that the widths in
sizes/chosen.toml write and hold both levels of Q at eight corners, tt, ss
and ff and the skewed fs and sf. reports/starting_widths.md holds its
levels and its glitch figures. Its glitch on the schematic, 3.7% of VDD with
one inv_1 on Q and 2.6% with four at tt, is checked by a second simulation,
the glitch bench after extraction: `signoff sim signoff/lullclock.toml glitch
--corner tt` prints 4.9% with one inv_1 and 3.1% with four. Both put the
the lighter load's excursion higher.

## CI

`.ci/run` installs the package in a virtual environment, rebuilds every view,
runs `make test` and runs sign-off whole. Its stage times on this machine:

| stage | time |
| --- | --- |
| install | 27 s |
| build (schematic, layout, LEF) | 39 s |
| test (`make test`, 123 tests) | 105 s |
| signoff (whole, with the benches) | 256 s |
| total | 427 s |

These times are one run of `.ci/run` on a clean clone with HOME empty,
limited to two of this machine's eight cores with `taskset -c 0,1`.
