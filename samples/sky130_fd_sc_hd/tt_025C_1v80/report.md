# Pohit report: sky130A sky130_fd_sc_hd tt_025C_1v80

Made by `pohit run --out out --workers 4` at commit 99a8bf66b393 on 2026-12-17 22:50 UTC; 4 workers, 123.6 s in all.

## Checks

| check | verdict | detail |
|---|---|---|
| LVS inv_1 | pass | Circuits match uniquely |
| LVS nand2_1 | pass | Circuits match uniquely |
| LVS clkbuf_8 | pass | Circuits match uniquely |
| SET playback inv_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET Qcrit agreement inv_1 (3.5) | pass | Y=0: 0.059 fC; Y=1: 0.070 fC (the specification's limit 0.2 fC) |
| the library holds every cell asked (5) | pass | written inv_1, nand2_1, clkbuf_8; asked inv_1, nand2_1, clkbuf_8; left out: nothing |
| OpenSTA reads the library (6.2) | pass | pohit_sky130_fd_sc_hd__tt_025C_1v80: 3 cells |
| Yosys maps adder2 (6.3) | pass | cells {'sky130_fd_sc_hd__inv_1': 10, 'sky130_fd_sc_hd__nand2_1': 14}, area 90.0864 |
| kit median (9) | pass | library median 7.80% |
| output drive report | pass | 4 arcs |
| unseen points (9) | pass | 80 comparisons, worst 10.59 ps (0.80 of its bound); 3 pass only a class's wider bound |
| timed path (9) | pass | fall: STA 266.1 ps, ngspice 278.1 ps (4.33%); rise: STA 232.2 ps, ngspice 242.7 ps (4.34%) |
| kit median, plain netlists (9) | pass | library median 12.43%; inv_1 12.87%, nand2_1 7.96%, clkbuf_8 19.26% |

## SET of inv_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=1 | 86.000 (85.941) | 85.9394 | 117.200 | 2.600e-09 | 9.09-254.23 | 10 | written |
| Y=1 | A=0 | 40.500 (40.430) | 40.4293 | 71.700 | 1.690e-09 | 18.60-402.41 | 13 | written |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 43 | 0.24 (1.31 ps at 92.686 fC) | 1.31 ps at 92.686 fC | 5.21 (10.41 ps at 87.000 fC) | 5.04 (10.08 ps at 87.000 fC) | 0.00 (0.02 ps at 117.200 fC) |
| Y=1 | 52 | 0.09 (0.52 ps at 43.000 fC) | 0.83 ps at 50.529 fC | 5.88 (19.41 ps at 41.320 fC) | 6.00 (16.14 ps at 41.020 fC) | 0.00 (0.01 ps at 71.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback):

| pin=state | coarse bisection | samples | outside the checks | finer-bisection check | playback |
|---|---|---|---|---|---|
| Y=0 | 13 | 7 | 20 | 10 | 45 |
| Y=1 | 11 | 7 | 18 | 10 | 54 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## Kit median (the specification, section 9, kit_median_extracted)

Kit median gate (the specification, section 9): limit 10% on the median per cell (its table entries; its pin capacitance entries) and over the library's table entries

| scope | entries | median % | worst % | worst at | verdict |
|---|---|---|---|---|---|
| cell sky130_fd_sc_hd__inv_1 | 196 | 8.64 | 170.51 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nand2_1 | 392 | 8.86 | 43.44 | sky130_fd_sc_hd__nand2_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__clkbuf_8 | 196 | 5.47 | 20.40 | sky130_fd_sc_hd__clkbuf_8 A->X rise_transition[1][6] | pass |
| pin capacitance of sky130_fd_sc_hd__inv_1 | 3 | 5.32 | 5.59 | sky130_fd_sc_hd__inv_1 pin A fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nand2_1 | 6 | 5.83 | 9.87 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__clkbuf_8 | 3 | 2.97 | 4.67 | sky130_fd_sc_hd__clkbuf_8 pin A rise_capacitance | pass |
| cell_rise | 196 | 17.68 | 60.13 | sky130_fd_sc_hd__inv_1 A->Y cell_rise[6][0] | reported |
| cell_fall | 196 | 3.91 | 170.51 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | reported |
| rise_transition | 196 | 19.21 | 38.85 | sky130_fd_sc_hd__inv_1 A->Y rise_transition[0][0] | reported |
| fall_transition | 196 | 5.48 | 19.87 | sky130_fd_sc_hd__nand2_1 A->Y fall_transition[0][0] | reported |
| pin capacitance (library) | 12 | 5.26 | 9.87 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | reported |
| library | 784 | 7.80 | 170.51 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |


## Output drive against the kit's tables

Drive resistance (kohm) from the 20-80% transition's slope over the last load interval at the fastest input, divided by ln 4; the kit's Liberty is read as a reference only.

| arc | pull-up kit | pull-up Pohit | Pohit/kit | pull-down kit | pull-down Pohit | Pohit/kit |
|---|---|---|---|---|---|---|
| inv_1 A->Y | 5.790 | 7.566 | 1.307 | 3.156 | 3.047 | 0.965 |
| nand2_1 A->Y | 6.363 | 7.566 | 1.189 | 4.875 | 5.160 | 1.058 |
| nand2_1 B->Y | 6.272 | 7.567 | 1.207 | 4.833 | 5.160 | 1.067 |
| clkbuf_8 A->X | 1.183 | 0.946 | 0.799 | 0.693 | 0.608 | 0.877 |

## Unseen points (the specification, section 9, unseen_rel/unseen_abs)

| table | worst at | model ps | reference ps | error ps | bound ps | verdict |
|---|---|---|---|---|---|---|
| cell_rise | sky130_fd_sc_hd__inv_1 A->Y cell_rise at slew 1075.37 ps, load 6.245 fF | 389.351 | 403.300 | 13.949 | 20.165 | pass |
| cell_fall | sky130_fd_sc_hd__inv_1 A->Y cell_fall at slew 1075.37 ps, load 6.245 fF | 121.179 | 131.770 | 10.591 | 13.177 | pass |
| rise_transition | sky130_fd_sc_hd__inv_1 A->Y rise_transition at slew 1075.37 ps, load 6.245 fF | 237.601 | 247.100 | 9.499 | 12.355 | pass |
| fall_transition | sky130_fd_sc_hd__inv_1 A->Y fall_transition at slew 990.45 ps, load 135.926 fF | 670.081 | 648.740 | 21.341 | 32.437 | pass |


## Timed path (the specification, section 9, path_rel)

fall: STA 266.1 ps, ngspice 278.1 ps (4.33%); rise: STA 232.2 ps, ngspice 242.7 ps (4.34%)

## Kit median on the kit's plain netlists (the specification, section 9, kit_median_plain)

Kit median gate (the specification, section 9): limit 25% on the median per cell (its table entries; its pin capacitance entries) and over the library's table entries

| scope | entries | median % | worst % | worst at | verdict |
|---|---|---|---|---|---|
| cell sky130_fd_sc_hd__inv_1 | 196 | 12.87 | 297.96 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nand2_1 | 392 | 7.96 | 182.50 | sky130_fd_sc_hd__nand2_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__clkbuf_8 | 196 | 19.26 | 37.81 | sky130_fd_sc_hd__clkbuf_8 A->X rise_transition[2][0] | pass |
| pin capacitance of sky130_fd_sc_hd__inv_1 | 3 | 19.62 | 20.28 | sky130_fd_sc_hd__inv_1 pin A fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nand2_1 | 6 | 21.41 | 25.35 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__clkbuf_8 | 3 | 20.66 | 21.67 | sky130_fd_sc_hd__clkbuf_8 pin A rise_capacitance | pass |
| cell_rise | 196 | 16.46 | 34.92 | sky130_fd_sc_hd__inv_1 A->Y cell_rise[6][1] | reported |
| cell_fall | 196 | 9.15 | 297.96 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | reported |
| rise_transition | 196 | 16.95 | 37.81 | sky130_fd_sc_hd__clkbuf_8 A->X rise_transition[2][0] | reported |
| fall_transition | 196 | 7.45 | 42.52 | sky130_fd_sc_hd__inv_1 A->Y fall_transition[0][0] | reported |
| pin capacitance (library) | 12 | 20.94 | 25.35 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | reported |
| library | 784 | 12.43 | 297.96 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |


## Unmet

1 measured misses stand in UNMET.md beside the items not yet built.

## Run facts

```
{
 "command": "pohit run --out out --workers 4",
 "commit": "99a8bf66b393",
 "date": "2026-12-17 22:50 UTC",
 "kit": "sky130A",
 "library": "sky130_fd_sc_hd",
 "corner": "tt_025C_1v80",
 "workers": 4,
 "set_inv_1_s": 39.0,
 "timing_sweeps_s": 25.8,
 "library_cells": [
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__clkbuf_8"
 ],
 "library_left_out": [],
 "total_s": 123.6
}
```
