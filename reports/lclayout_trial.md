# lclayout trial

Run on commit 29457ed with `make lclayout-trial`.

Each cell was drawn 3 times by lclayout 0.0.18 with the technology file tech/lclayout_sky130.py, at most 50 router iterations on each of at most 1 placements, Python's hash seed fixed at 0 and address randomisation off, as `lullclock layout` runs it. Each layout was post-processed (lullclock.layout.post) and matched with the schematic by `signoff extract` in a folder of its own. A cell is drawn by lclayout only where all three runs matched and gave byte-identical GDS, and by the gdstk generator everywhere else. The choice is written to tech/generators.toml.

## Choice

| cell | schematic sha256 | runs matched | identical GDS | generator |
| --- | --- | --- | --- | --- |
| lullclock__saff_1 | 086ff143416e | 0 of 3 | no | gdstk |
| lullclock__inv_1 | 1cec21e2ab11 | 3 of 3 | yes | lclayout |
| lullclock__buf_1 | 31107f012da3 | 0 of 3 | yes | gdstk |
| lullclock__clkbuf_1 | f74a52dbbf47 | 0 of 3 | no | gdstk |

## Runs

| cell | run | placed | routed | lclayout LVS | netgen | time | GDS sha256 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lullclock__saff_1 | 1 | yes | no | none | not run: no routing within the bound of 50 router iterations | 245.6 s | none |
| lullclock__saff_1 | 2 | yes | no | none | not run: no routing within the bound of 50 router iterations | 247.6 s | none |
| lullclock__saff_1 | 3 | yes | no | none | not run: no routing within the bound of 50 router iterations | 260.5 s | none |
| lullclock__inv_1 | 1 | yes | yes | SUCCESS | match | 2.8 s | bdf21cceb606 |
| lullclock__inv_1 | 2 | yes | yes | SUCCESS | match | 2.8 s | bdf21cceb606 |
| lullclock__inv_1 | 3 | yes | yes | SUCCESS | match | 2.9 s | bdf21cceb606 |
| lullclock__buf_1 | 1 | yes | yes | FAILED | mismatch: FAIL  lullclock__buf_1: the layout does not match the schematic: 8 nets in the layout, 7 in the schematic; in the layout, port X lacks 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(1.455,0.235) (1 nfet_01v8 source/drain) | 4.3 s | 24c29059fbc9 |
| lullclock__buf_1 | 2 | yes | yes | FAILED | mismatch: FAIL  lullclock__buf_1: the layout does not match the schematic: 8 nets in the layout, 7 in the schematic; in the layout, port X lacks 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(1.455,0.235) (1 nfet_01v8 source/drain) | 3.7 s | 24c29059fbc9 |
| lullclock__buf_1 | 3 | yes | yes | FAILED | mismatch: FAIL  lullclock__buf_1: the layout does not match the schematic: 8 nets in the layout, 7 in the schematic; in the layout, port X lacks 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(1.455,0.235) (1 nfet_01v8 source/drain) | 4.7 s | 24c29059fbc9 |
| lullclock__clkbuf_1 | 1 | yes | no | none | not run: AssertionError: Node ('poly', (1725, 1865)) is reserved for net X but has been used for net AB. at lclayout/graphrouter/hv_router.py:233 in _route_hv | 3.3 s | none |
| lullclock__clkbuf_1 | 2 | yes | no | none | not run: AssertionError: Node ('poly', (1725, 1865)) is reserved for net X but has been used for net AB. at lclayout/graphrouter/hv_router.py:233 in _route_hv | 3.3 s | none |
| lullclock__clkbuf_1 | 3 | yes | no | none | not run: AssertionError: Node ('poly', (1725, 1865)) is reserved for net X but has been used for net AB. at lclayout/graphrouter/hv_router.py:233 in _route_hv | 3.2 s | none |

Placed and routed are what lclayout logged; its router can log success with a net left open, which the netgen match then finds. Times are wall-clock seconds of lclayout alone, two runs at once on two cores. The schematic digests are of the copies that the runs read; a cell whose schematic has changed since needs the trial again.
