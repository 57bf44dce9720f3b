# Starting widths of lullclock__saff_1

This report shows that the widths in sizes/chosen.toml write and hold both levels of Q before layout, on the schematic. You can rebuild it with the command below.

```
python -m lullclock.prelayout --report reports/starting_widths.md
```

## Bench

CLK is driven through the kit's clkbuf_1 and D through its buf_1, at 100 MHz. Q drives 4 kit inv_1 inputs at every corner, and one at the glitch corners. The bench starts from Q = 0, set by .ic, and writes 1, 0 and 1, holding each for 4 cycles. At the end of each hold it reads Q and Q_N 0.5 ns before CLK falls and a quarter period after. A level passes when it is within 10% of VDD of its rail. Only the runs with 4 loads gate the result.

| device | fingers | finger width (um) |
| --- | --- | --- |
| P5 | 1 | 0.78 |
| N8 | 1 | 0.43 |
| PI1 | 1 | 0.44 |
| NI1 | 1 | 0.47 |
| PI2 | 1 | 0.47 |
| NI2 | 1 | 0.42 |
| PI3 | 1 | 0.45 |
| NI3 | 1 | 0.42 |
| N5 | 1 | 0.44 |

The latch devices are listed. The others are in sizes/chosen.toml.

## Levels

Each cell gives Q / Q_N in V, the reading farthest from its rail at the end of the hold.

| corner | VDD (V) | inv_1 loads | after 1 | after 0 | after 1 again | result |
| --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 1.80 | 4 | 1.800 / 0.000 | 0.000 / 1.800 | 1.800 / 0.000 | pass |
| ss_100C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| ss_n40C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| ff_n40C_1v95 | 1.95 | 4 | 1.950 / 0.000 | 0.000 / 1.950 | 1.950 / 0.000 | pass |
| fs_n40C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| fs_100C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| sf_n40C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| sf_100C_1v60 | 1.60 | 4 | 1.600 / 0.000 | 0.000 / 1.600 | 1.600 / 0.000 | pass |
| tt_025C_1v80 | 1.80 | 1 | 1.800 / 0.000 | 0.000 / 1.800 | 1.800 / 0.000 | pass |
| ff_n40C_1v95 | 1.95 | 1 | 1.950 / 0.000 | 0.000 / 1.950 | 1.950 / 0.000 | pass |

## Glitch on a held level

With D and Q held, each cell gives the largest excursion of Q or Q_N from its rail after the rising or the falling clock edge, as a share of VDD, and the net that made it. The glitch bench after layout allows 10%.

| corner | inv_1 loads | 1 held, rise | 1 held, fall | 0 held, rise | 0 held, fall |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 1 | 2.0% Q | 2.7% Q | 1.2% Q | 0.6% Q_N |
| tt_025C_1v80 | 4 | 1.3% Q | 1.1% Q | 0.9% Q | 0.4% Q_N |
| ff_n40C_1v95 | 1 | 2.1% Q | 3.3% Q | 1.2% Q | 0.6% Q_N |
| ff_n40C_1v95 | 4 | 1.4% Q | 1.4% Q | 0.9% Q | 0.4% Q_N |
