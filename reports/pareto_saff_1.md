# Pareto report of lullclock__saff_1

This report was written by `lullclock size lullclock__saff_1 --trials 200 --workers 8 --seed 1` on commit 17a9103. Each trial drew the candidate's layout, extracted it with `signoff extract` and ran the step bench on the extracted netlist at tt, 1.80 V, 25 C. The loop minimises energy_50, the energy per cycle at 50% data activity.

## Limits

A trial is feasible when its setup plus clock-to-Q is at most 501.6 ps, the larger of sky130_fd_sc_hd__dfxtp_1's and trial 0's, and its skew tolerance, the smaller clock-to-Q less the larger hold, is at least 71.0 ps, the smaller of 100 ps and trial 0's.

| trials | feasible | over a limit | failed |
| --- | --- | --- | --- |
| 200 | 155 | 44 | 1 |

| failed at | trials |
| --- | --- |
| bench | 1 |

## Choice

Energies are in fJ per cycle, times in ps and areas in um2.

| design | energy_50 | energy_0 | energy_100 | setup + clk_q | skew tolerance | area |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfxtp_1 | 98.24 | 65.89 | 130.54 | 463.0 | 372.5 | 20.02 |
| trial 0, the widths before this run | 108.19 | 78.46 | 137.93 | 501.6 | 71.0 | 23.77 |
| trial 144, chosen | 100.85 | 72.95 | 128.75 | 460.4 | 161.9 | 23.77 |

![energy_50 against setup plus clock-to-Q and against area](pareto_saff_1.png)

## Re-check

The best feasible trials were re-checked in turn, least energy first, on their extracted netlists at tt 1.80 V 25 C, ss 1.60 V 100 C, ss 1.60 V -40 C, ff 1.95 V -40 C, fs 1.60 V -40 C, fs 1.60 V 100 C, sf 1.60 V -40 C, sf 1.60 V 100 C. At each corner the counter, margin and glitch decks were judged by the specification's rows, and the setup and hold searches of the step bench had to resolve. The first trial that passed everywhere was chosen.

| trial | result | first failure |
| --- | --- | --- |
| 144 | pass |  |

Re-check of trial 144, margins and glitch as shares of VDD:

| corner | counter errors | precharge | first capture | droop | glitch | setup fall (ps) | setup rise (ps) | hold fall (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 0 | 0.980 | 1.026 | 0.0019 | 0.037 | 7.5 | -8.7 | 245.3 |
| ss_100C_1v60 | 0 | 0.982 | 1.034 | 0.0017 | 0.027 | 1.3 | -11.9 | 424.9 |
| ss_n40C_1v60 | 0 | 0.979 | 1.029 | 0.0018 | 0.020 | 38.2 | -5.7 | 428.7 |
| ff_n40C_1v95 | 0 | 0.977 | 1.026 | 0.0021 | 0.043 | 8.0 | -7.0 | 157.3 |
| fs_n40C_1v60 | 0 | 0.981 | 1.031 | 0.0017 | 0.014 | -5.2 | -7.7 | 355.2 |
| fs_100C_1v60 | 0 | 0.985 | 1.039 | 0.0017 | 0.016 | -40.1 | -13.4 | 358.2 |
| sf_n40C_1v60 | 0 | 0.976 | 1.020 | 0.0020 | 0.042 | 51.5 | -8.2 | 300.9 |
| sf_100C_1v60 | 0 | 0.979 | 1.027 | 0.0019 | 0.052 | 19.6 | -12.3 | 290.4 |

## Pareto fronts

energy_50 against setup + clock-to-Q (ps):

| trial | setup + clock-to-Q (ps) | energy_50 |
| --- | --- | --- |
| 4 | 414.11 | 150.61 |
| 87 | 426.50 | 102.10 |
| 120 | 426.60 | 101.80 |
| 182 | 435.99 | 101.65 |
| 144 | 460.42 | 100.85 |

energy_50 against area (um2):

| trial | area (um2) | energy_50 |
| --- | --- | --- |
| 144 | 23.77 | 100.85 |
