# Results

What Pohit measured, each figure with the run that made it. Moved here from README.md; the
README says how to run Pohit and what it does.

## What is measured

Each figure below names the run that made it:
- **main**: the main job `pohit run --out out --workers 2` at commit bd5b60871ec1 on 2026-12-20 23:32 UTC
  (sky130A, sky130_fd_sc_hd, tt_025C_1v80, and ihp-sg13g2, sg13g2_stdcell, typ_1p20V_25C; its
  sky130A part 1405.1 s and its ihp-sg13g2 part 549.6 s on 2 workers, pinned to 2 cores while other
  jobs ran on the machine's other cores). Its output is the committed sample
  (samples/sky130_fd_sc_hd/tt_025C_1v80/ and samples/sg13g2_stdcell/typ_1p20V_25C/); each part's
  report.md has every table in full (Qcrit under every vector, load side levels, struck-node
  transistors, playback, gate SER and its playback, transients, run time, ranking). Against the run
  before it (the main job at 761bee0e024c on 2026-12-19 18:18 UTC, 4264 s): every SET figure, CSV
  table and error histogram of both kits is the same figure (compared as pohit.checks.sample_figures
  compares them: the same text, the numbers of set.json within 1e-9 of their size), and every table
  entry of the earlier library keeps its value at its index point (tests/test_figures_unmoved.py);
  what moved is what the grid refinement's later rounds added (the written grids hold more points,
  the unseen points judge the centre of every cell the refinement made) and, through the refined
  tables of nand2_1, OpenSTA's delay of the timed path chain (by 0.2 and 0.5 ps). A figure below
  named "main" that is not in those rows is the same in both runs. (The main job at 40ead3916f40,
  2026-12-20 21:58 UTC, which probed every vector at both input edges, wrote the same Liberty, byte
  for byte, and the same SET files.)
- **study**: `pohit study-set-form` at commit 99a8bf66b393 on 2026-12-17 22:51 UTC;
  docs/set_model_study.md has every table.
- **CI**: `.ci/run` on a fresh clone, named in its row.

The main job's time, in the run named "main" above (2 workers, pinned to 2 cores while the
machine's other cores ran other jobs): its sky130A part (the cells of section 2.2) 1405.1 s
(23.4 minutes), its ihp-sg13g2 part 549.6 s. Each part's report.md has the table "Where the time
goes": in the sky130A part the SET took 577 s, the timing sweeps 460 s, the unseen points 143 s
and the plain netlists 187 s. The run before it (761bee0) took 2909 s for the sky130A part: each
SET run now stops once its pulse is over and each timing run once its output has settled
(ngspice's `stop when`; the same figures), while the grid refinement's later rounds and the
unseen points at the centre of every refined cell added runs (the grid probes 3585 transients
against 3382, the unseen points 2934 against 654). The specification's main_job_minutes
(section 9: 25 minutes on 2 workers for the sky130A cells of section 2.2) is met in this run, by
95 s; it is a measure of this machine: on the machine of issue 28, which ran CI's sample 2.8 times
slower than this one, the same part would take about 66 minutes (an estimate from that ratio, not
measured).

CI runs the fixed sample on every landing (README, "What CI runs, and why"), whose figures must
equal main's, and prints the committed UNMET.md and the sample's list.

SET of the six cells (main). Qcrit is the coarse bisection's (0.2 fC at a 1 ps step), least over
the state's vectors; "finer" is the check's (0.005 fC at 0.25 ps), within qcrit_agreement
(0.2 fC) everywhere. "Written" is the written model's worst error at the unseen charges as a
fraction of its bound max(5 % of W, 2 ps) (unseen_rel, unseen_abs), with that point's error;
"baseline" the same for the method's polynomial in Q of degree 3 / 4, reported only.

The spread column is that of the search that bisected every vector (the main job at 911fe87 on
2026-12-18 03:47 UTC, recorded in tests/cases/set_qcrit_by_vector_full.json): the search now
strikes a later vector once at the least so far and bisects it only when that gives a pulse, so
main's report.md gives the spread as a lower bound; Qcrit and its vector are unchanged
(tests/test_set_least_search.py, tests/test_figures_unmoved.py).

| cell pin=state | least vector | Qcrit (finer) fC | spread over vectors fC | Qmax fC | A cm2 | unseen | written | baseline 3 / 4 | transients outside the checks |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 Y=0 | A=1 | 86.000 (85.941) | one vector | 117.200 | 2.600e-09 | 44 | 0.24 (1.31 ps) | 5.21 / 5.04 | 20 |
| inv_1 Y=1 | A=0 | 40.500 (40.430) | one vector | 71.700 | 1.690e-09 | 53 | 0.09 (0.52 ps) | 5.88 / 6.00 | 18 |
| nor3_2 Y=0 | A=0 B=0 C=1 | 169.375 (169.375) | 273.125 | 200.575 | 6.210e-09 | 54 | 0.06 (0.39 ps) | 5.74 / 4.98 | 22 |
| nor3_2 Y=1 | A=0 B=0 C=0 | 45.875 (45.824) | one vector | 77.075 | 5.265e-09 | 48 | 0.24 (0.49 ps) | 5.60 / 6.32 | 18 |
| a2bb2oi_1 Y=0 | A1_N=0 A2_N=1 B1=1 B2=1 | 57.375 (57.352) | 71.125 | 88.575 | 8.775e-10 | 51 | 0.10 (0.96 ps) | 7.51 / 8.07 | 18 |
| a2bb2oi_1 Y=1 | A1_N=0 A2_N=1 B1=1 B2=0 | 27.750 (27.734) | 4.750 | 58.950 | 1.755e-09 | 45 | 0.12 (2.25 ps) | 7.20 / 8.70 | 16 |
| mux2i_4 Y=0 | A0=0 A1=1 S=1 | 227.750 (227.664) | 8.125 | 258.950 | 1.097e-08 | 51 | 0.08 (0.16 ps) | 4.43 / 3.77 | 22 |
| mux2i_4 Y=1 | A0=0 A1=1 S=0 | 110.250 (110.223) | 7.750 | 141.450 | 1.097e-08 | 50 | 0.31 (0.62 ps) | 7.29 / 7.50 | 20 |
| fa_1 COUT=0 | A=0 B=0 CIN=0 | 110.750 (110.629) | 1.250 | 141.950 | 2.600e-09 | 47 | 0.02 (0.04 ps) | 4.54 / 4.55 | 20 |
| fa_1 COUT=1 | A=1 B=1 CIN=1 | 63.500 (63.418) | 0.125 (within 0.2) | 94.700 | 1.690e-09 | 42 | 0.02 (0.13 ps) | 5.15 / 5.35 | 18 |
| fa_1 SUM=0 | A=1 B=1 CIN=0 | 112.500 (112.480) | 1.125 | 143.700 | 2.600e-09 | 53 | 0.10 (0.19 ps) | 7.44 / 7.61 | 20 |
| fa_1 SUM=1 | A=0 B=0 CIN=1 | 63.625 (63.586) | 0.250 | 94.825 | 1.690e-09 | 45 | 0.04 (0.22 ps) | 6.32 / 6.97 | 18 |
| clkbuf_8 X=0 | A=0 | 389.625 (389.562) | one vector | 420.825 | 1.120e-08 | 54 | 0.10 (0.19 ps) | 2.69 / 2.27 | 24 |
| clkbuf_8 X=1 | A=1 | 256.500 (256.473) | one vector | 287.700 | 4.704e-09 | 53 | 0.02 (0.05 ps) | 3.74 / 3.25 | 24 |

Every state's written model passes its playback (the largest, mux2i_4 Y=1, at 0.31 of its
bound), so every state's W(Q), Ppulse(W) and quadratic-report tables are written and the
known-miss list is empty. The product's strike deck agrees with each cell's separately written
reference deck within 0.1 ps at two sample charges of every state. The target of at most 20
transients outside the two checks holds for 10 of the 14 states; nor3_2 Y=0, mux2i_4 Y=0 (22
each) and clkbuf_8 (24 each) spend more in the coarse bisection's bracket search, which doubles
from 16 fC up to their large Qcrit.

Gate SER (main; the specification, section 4): each state's integral of Ppulse(W) Platch(W) dW of
its written model, Platch of *Pulse-width generation probability for gate SER*, section 4.2.2,
equation (10), with L = 30 ps and C = 1000 ps (borrowed, as are F, K and Qs; A is each state's
own); the cell's, the sum over its outputs of the mean of the two states. Only latch-window
masking is modelled, as in the document. The product's own quadrature error (scipy's quad in W)
is below 1e-11 of each SER. "model - playback" is the written SER against the separately written
check's integral in Q over the playback's direct runs (pohit/checks/ser_playback.py), and its
quadrature error that check's own (every second charge, and the end pieces); the limit is
unseen_rel, 5 %, with that error on the strict side. Every state and cell is inside it, the
largest difference 0.41 % (clkbuf_8 X=0, whose check's error is 0.99 %), so the SER known-miss
list is empty.

| cell | item | SER 1/s | unmasked rate 1/s | masking ratio | model - playback | playback's quadrature error |
|---|---|---|---|---|---|---|
| inv_1 | Y=0 | 6.4320e-23 | 9.8235e-22 | 0.0655 | -0.33 % | 0.22 % |
| inv_1 | Y=1 | 6.6587e-20 | 5.2704e-19 | 0.1263 | -0.01 % | 0.03 % |
| inv_1 | cell | 3.3326e-20 | 2.6401e-19 | 0.1262 | -0.01 % | 0.03 % |
| nor3_2 | Y=0 | 4.0678e-28 | 1.0613e-26 | 0.0383 | +0.12 % | 0.11 % |
| nor3_2 | Y=1 | 1.4709e-19 | 7.4268e-19 | 0.1981 | -0.10 % | 0.10 % |
| nor3_2 | cell | 7.3546e-20 | 3.7134e-19 | 0.1981 | -0.10 % | 0.10 % |
| a2bb2oi_1 | Y=0 | 2.2571e-21 | 2.2671e-20 | 0.0996 | +0.06 % | 0.04 % |
| a2bb2oi_1 | Y=1 | 8.0884e-19 | 3.5937e-18 | 0.2251 | +0.16 % | 0.08 % |
| a2bb2oi_1 | cell | 4.0555e-19 | 1.8082e-18 | 0.2243 | +0.16 % | 0.08 % |
| mux2i_4 | Y=0 | 1.2191e-31 | 3.3968e-30 | 0.0359 | +0.05 % | 0.08 % |
| mux2i_4 | Y=1 | 1.0303e-23 | 1.1564e-22 | 0.0891 | +0.09 % | 0.29 % |
| mux2i_4 | cell | 5.1515e-24 | 5.7820e-23 | 0.0891 | +0.09 % | 0.29 % |
| fa_1 | COUT=0 | 2.0392e-24 | 2.5452e-23 | 0.0801 | +0.16 % | 0.42 % |
| fa_1 | COUT=1 | 2.7879e-21 | 1.7680e-20 | 0.1577 | +0.15 % | 0.29 % |
| fa_1 | SUM=0 | 1.6537e-24 | 1.9658e-23 | 0.0841 | +0.00 % | 0.01 % |
| fa_1 | SUM=1 | 2.7297e-21 | 1.7357e-20 | 0.1573 | +0.20 % | 0.48 % |
| fa_1 | cell | 2.7606e-21 | 1.7541e-20 | 0.1574 | +0.18 % | 0.39 % |
| clkbuf_8 | X=0 | 2.1129e-42 | 1.4568e-40 | 0.0145 | +0.41 % | 0.99 % |
| clkbuf_8 | X=1 | 4.2453e-34 | 2.0906e-32 | 0.0203 | +0.11 % | 0.17 % |
| clkbuf_8 | cell | 2.1227e-34 | 1.0453e-32 | 0.0203 | +0.11 % | 0.17 % |

Ranking by gate SER (main; set_ranking.csv, set_ranking.png): 1. a2bb2oi_1 4.055e-19/s; 2. nor3_2 7.355e-20/s; 3. inv_1 3.333e-20/s; 4. fa_1 2.761e-21/s; 5. mux2i_4 5.152e-24/s; 6. clkbuf_8 2.123e-34/s. The order is that of
the unmasked rate: the masking ratios (0.02 to 0.22) do not reorder cells whose rates lie orders of
magnitude apart. Each cell's figure is dominated by its output-at-1 state, whose Qcrit is the
lower in every one of the six cells.

Run time (main; each part's report.md, "Where the time goes", has every stage and kind): on 2 workers, pinned to 2 cores while the machine's other cores were busy, the sky130A part took 1405.1 s and the ihp-sg13g2 part 549.6 s. The SET of the six sky130A cells took 577 s of wall time, 1017 s summed over 595 ngspice processes: model-building transients 156 s, the other vectors' search 164 s, the finer bisection 211 s and the playback 484 s (718 transients of the reference decks at a 0.5 ps step, each stopped once its pulse is over). The gate SER and its playback add no ngspice run but one charge below Qmax per state. The timing sweeps took 460 s, the unseen points 143 s, the timed paths 6 s, the plain netlists 187 s and the DC transfers 16 s. The ihp-sg13g2 part's SET of six cells took 537 s of wall time, 966 s summed over 475 ngspice processes (its playback 494 s). The run before it (761bee0, 2026-12-19) ran the same SET processes to their stop time: 2614 s summed for sky130A (its playback 1331 s) and 2455 s for ihp-sg13g2.

SET of ihp-sg13g2's six equivalents (main; the specification, section 2.4: sg13g2_stdcell at typ_1p20V_25C, 1.20 V, 25 C; the W threshold VDD/2 = 0.60 V). The same method, gates and columns as the sky130A table above; every state's written model passes its playback against the cell's separately written reference deck (tests/cases/reference_decks/ihp-sg13g2/), the finer bisection agrees within qcrit_agreement everywhere (the largest difference 0.121 fC), and the known-miss list is empty.

| cell pin=state | least vector | Qcrit (finer) fC | spread over vectors fC | Qmax fC | A cm2 | unseen | written | baseline 3 / 4 | transients outside the checks |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 Y=0 | A=1 | 81.125 (81.008) | one vector | 112.325 | 3.808e-09 | 57 | 0.10 (0.21 ps) | 5.09 / 4.47 | 20 |
| inv_1 Y=1 | A=0 | 64.125 (64.008) | one vector | 95.325 | 2.516e-09 | 60 | 0.24 (1.63 ps) | 4.83 / 4.49 | 20 |
| nor3_2 Y=0 | A=0 B=0 C=1 | 160.750 (160.637) | within 0.2 (a lower bound) | 191.950 | 9.880e-09 | 53 | 0.11 (0.22 ps) | 4.08 / 3.36 | 22 |
| nor3_2 Y=1 | A=0 B=0 C=0 | 64.250 (64.129) | one vector | 95.450 | 8.436e-09 | 56 | 0.18 (0.37 ps) | 5.88 / 5.91 | 20 |
| a22oi_1 Y=0 | A1=0 A2=0 B1=1 B2=1 | 55.250 (55.184) | within 0.2 (a lower bound) | 86.450 | 6.920e-09 | 48 | 0.18 (2.05 ps) | 5.53 / 5.73 | 18 |
| a22oi_1 Y=1 | A1=0 A2=1 B1=1 B2=0 | 43.500 (43.391) | >= 25.250 | 74.700 | 7.456e-09 | 48 | 0.10 (0.19 ps) | 5.17 / 5.05 | 18 |
| mux2_2 X=0 | A0=0 A1=0 S=0 | 155.625 (155.508) | within 0.2 (a lower bound) | 186.825 | 6.160e-09 | 48 | 0.01 (0.01 ps) | 3.88 / 3.17 | 22 |
| mux2_2 X=1 | A0=0 A1=1 S=1 | 115.625 (115.520) | within 0.2 | 146.825 | 4.070e-09 | 51 | 0.03 (0.05 ps) | 4.26 / 3.60 | 20 |
| xor2_1 X=0 | A=1 B=1 | 61.500 (61.445) | 31.500 | 92.700 | 1.628e-09 | 44 | 0.16 (2.12 ps) | 6.09 / 6.46 | 18 |
| xor2_1 X=1 | A=1 B=0 | 49.250 (49.145) | 0.500 | 80.450 | 3.256e-09 | 54 | 0.13 (1.69 ps) | 4.95 / 5.01 | 18 |
| buf_8 X=0 | A=0 | 594.625 (594.508) | one vector | 625.825 | 1.702e-08 | 54 | 0.06 (0.12 ps) | 1.97 / 1.62 | 26 |
| buf_8 X=1 | A=1 | 445.625 (445.578) | one vector | 476.825 | 1.125e-08 | 48 | 0.06 (0.12 ps) | 2.51 / 2.14 | 24 |

"A lower bound" and ">=": the search strikes a later vector once at the least Qcrit so far and bisects it only where that gives a pulse (report.md lists each vector's figure or the charge it lies above). xor2_1 X=0's A is the off n-channel device's diffusion only, and none of it collects charge in section 3.1's direction (report.md's share column: 0.00); A is section 3.6's, as on sky130A.

Gate SER and ranking of sg13g2_stdcell (main; set_ranking.csv of samples/sg13g2_stdcell/typ_1p20V_25C/): F, K and Qs are the document's borrowed values, not sg13g2 data, as the output says; the latch window and clock period of Platch too. Each state's SER is within 0.37 % of its playback's (buf_8 X=1, whose check's quadrature error is 1.56 %), inside unseen_rel. 1. a22oi_1 1.079e-19/s; 2. xor2_1 2.402e-20/s; 3. nor3_2 5.065e-21/s; 4. inv_1 8.360e-22/s; 5. mux2_2 4.025e-25/s; 6. buf_8 1.636e-46/s.

Side by side (main; set_side_by_side.csv and report.md of samples/sg13g2_stdcell/typ_1p20V_25C/). The supply differs (1.8 V against 1.2 V), and so do the cells: where the kit has no such cell, the nearest equivalent stands in, and drive, layout, process and models all differ. F, K and Qs are the borrowed values in both. So the table ranks the two libraries' cells under one method, not the two processes.

| sky130_fd_sc_hd | least Qcrit fC | SER 1/s | unmasked rate 1/s | sg13g2_stdcell | least Qcrit fC | SER 1/s | unmasked rate 1/s | SER sg13g2 / sky130 | equivalent because |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 40.500 at Y=1 | 3.333e-20 | 2.640e-19 | inv_1 | 64.125 at Y=1 | 8.360e-22 | 1.348e-20 | 0.0251 | the same cell |
| nor3_2 | 45.875 at Y=1 | 7.355e-20 | 3.713e-19 | nor3_2 | 64.250 at Y=1 | 5.065e-21 | 3.950e-20 | 0.0689 | the same cell |
| a2bb2oi_1 | 27.750 at Y=1 | 4.055e-19 | 1.808e-18 | a22oi_1 | 43.500 at Y=1 | 1.079e-19 | 8.690e-19 | 0.266 | the kit has no AOI with inverted inputs |
| mux2i_4 | 110.250 at Y=1 | 5.152e-24 | 5.782e-23 | mux2_2 | 115.625 at X=1 | 4.025e-25 | 9.741e-24 | 0.0781 | no inverting mux |
| fa_1 | 63.500 at COUT=1 | 2.761e-21 | 1.754e-20 | xor2_1 | 49.250 at X=1 | 2.402e-20 | 1.510e-19 | 8.7 | no adder: the exclusive-or of its SUM |
| clkbuf_8 | 256.500 at X=1 | 2.123e-34 | 1.045e-32 | buf_8 | 445.625 at X=1 | 1.636e-46 | 1.881e-44 | 7.71e-13 | by function and drive |

The sg13g2 cells' least Qcrit lies above their sky130 counterparts' in five of the six pairs (xor2_1 against fa_1's COUT is the one below), although the supply is lower; the cause (the struck nodes' capacitance, the drive, the models) is not traced here.

| figure | run | measured | the specification's limit | verdict |
|---|---|---|---|---|
| LVS of the six SET cells and nand2_1 (extracted from the kit's layouts) | main | Circuits match uniquely, no property error | unique match | pass |
| LVS of ihp-sg13g2's six equivalents (extracted by Magic from the kit's GDS) | main | Circuits match uniquely, no property error | unique match | pass |
| DC transfer of each simulation netlist against the kit's netlist, VM of each output: sky130A's seven cells / ihp-sg13g2's six | main | +0.00 mV everywhere (VM 0.7773 to 0.8202 V / 0.5943 to 0.6139 V) | 1e-5 of VDD (0.02 / 0.01 mV) | pass |
| ihp-sg13g2 SET: playback of each written model, SER against its playback, finer bisection | main | worst 0.24 of its bound (inv_1 Y=1); SER within 0.37 % (buf_8 X=1); Qcrit within 0.121 fC | unseen_rel, unseen_abs; unseen_rel; qcrit_agreement 0.2 fC | pass |
| kit median, extracted netlists: inv_1 / nand2_1 / nor3_2 / a2bb2oi_1 / fa_1 / clkbuf_8 / library of the six | main | 8.64 / 8.89 / 4.05 / 5.54 / 8.89 / 5.45 / 6.93 % | kit_median_extracted 10 % | pass |
| the same, mux2i_4 (left out of the written library; a listed known miss) | main | 15.00 % (every table faster than the kit's) | kit_median_extracted 10 % | miss, in UNMET.md |
| the same per table type (the six): cell_rise / cell_fall / rise_transition / fall_transition | main | 9.62 / 4.82 / 9.01 / 5.81 % | reported | - |
| input pin capacitance against the kit's: inv_1 / nand2_1 / nor3_2 / a2bb2oi_1 / fa_1 / clkbuf_8 | main | 5.33 / 5.86 / 1.66 / 4.88 / 4.11 / 3.00 % | kit_median_extracted 10 % | pass |
| kit median, the kit's plain netlists: inv_1 / nand2_1 / nor3_2 / a2bb2oi_1 / mux2i_4 / fa_1 / clkbuf_8 / library | main | 12.87 / 7.95 / 10.70 / 8.69 / 25.94 / 17.94 / 19.26 / 16.21 % | kit_median_plain 25 % | pass but mux2i_4's tables and fa_1's pin capacitance (42.63 %), listed known misses in UNMET.md |
| index grid refinement: 24 timing groups of the seven cells, kit grids 7x7, in rounds until every cell of the written grid has had its centre probed (per table type, the vectors that give the written table at the cell's corners) | main | written grids 7x7 to 13x15, 1 to 4 rounds, no cell left unprobed; 7295 probe runs and 2402 runs at added points (report.md, "Grid refinement") | unseen_rel, unseen_abs at half the base bound | - |
| unseen points: 5 off-grid points per group and the centre of every cell of the written grid that the refinement made, against the worst over the group's vectors (4064 comparisons of the six written cells) | main | worst 0.49 of its bound (nor3_2 A->Y cell_fall at 863 ps slew, 11.5 fF: 4.21 ps against 8.61 ps); none needs a wider bound. The earlier gate (776 comparisons, one middle per refined interval) reported 0.83, while the written inv_1 A->Y cell_fall missed at the centre of a refined cell it did not judge: 1.17 of its bound (tests/test_unseen_cell_centres.py) | unseen_rel 5 %, unseen_abs 2 ps | pass |
| timed paths, OpenSTA against ngspice, rising / falling input: inv_1 -> nand2_1 -> clkbuf_8 | main | 233.6 vs 242.7 ps (3.76 %) / 266.6 vs 278.1 ps (4.15 %) | path_rel 10 % | pass |
| the same: inv_1 -> fa_1 A -> COUT -> clkbuf_8 | main | 679.0 vs 678.0 ps (0.15 %) / 439.0 vs 447.3 ps (1.85 %) | path_rel 10 % | pass |
| the same: inv_1 -> fa_1 A -> SUM (non-unate; positive under B = 0, CIN = 0) -> clkbuf_8 | main | 731.4 vs 729.7 ps (0.23 %) / 438.6 vs 410.7 ps (6.80 %) | path_rel 10 % | pass |
| the same: inv_1 -> fa_1 A -> SUM (negative under B = 0, CIN = 1) -> clkbuf_8 | main | 804.9 vs 810.9 ps (0.73 %) / 697.4 vs 687.5 ps (1.44 %) | path_rel 10 % | pass |
| the same: inv_1 -> clkbuf_8 | main | 190.7 vs 191.7 ps (0.50 %) / 213.9 vs 221.0 ps (3.23 %) | path_rel 10 % | pass |
| the same through mux2i_4 S under each sense | main | not timed: mux2i_4 is left out of the written library | path_rel 10 % | in UNMET.md |
| OpenSTA reads the written library | main | 6 cells, no warning, no error | no warning | pass |
| Yosys maps a 2-bit adder with abc -liberty | main | 12 inv_1, 13 nand2_1, 2 nor3_2, proved equal to the design | maps | pass |
| Yosys maps mux_nor_aoi.v with abc -liberty | main | 9 inv_1, 16 nand2_1, 4 nor3_2, 1 a2bb2oi_1, proved equal; abc does not use fa_1 (two outputs) | maps, using nor3_2, a2bb2oi_1 or mux2i_4 | pass |
| planted faults 7.1 to 7.6, and the greatest Qcrit over vectors taken for the least (section 3.4) | CI | each caught by a value outside its tolerance (tests/test_faults.py); 7.6 (wrong timing sense) by the inv_1 -> clkbuf_8 path's STA delay, 24.6 / 24.2 % off ngspice against 1.1 / 3.0 % on the control, beside the sense checks | caught | pass |
| CI (`.ci/run` on a fresh clone at commit 4c130fb, `HOME` a fresh empty folder, `taskset -c 0,1`, 2026-12-18 13:31 UTC), the last CI that ran the whole main job | CI | 2779 s: the main job 2285 s, every check passed; 1416 tests passed in 473 s. CI now runs the fixed sample instead (the row below) | ci_minutes 60 min on 2 cores | within the limit |
| CI (`.ci/run` on a fresh clone at commit 69c637a, `HOME` a fresh empty folder, `taskset -c 0,1`, 2026-12-21 00:10 UTC), the fixed sample and the tests | CI | 1134 s: the fixed sample 718 s, every check passed, its figures equal to the committed run's; 2328 tests passed in 395 s. At 6b0cf5b the same took 1875 s here and 5012 s on a slower machine of the kind (README, "CI's time") | ci_minutes 60 min on 2 cores | within the limit on this machine; not shown on every machine of the kind (UNMET.md) |

### Why the rise tables are slower than the kit's

The kit median passes, but the rise tables of inv_1 and nand2_1 are 18 to 30 % slower than the
kit's (signed medians per table) while the fall tables agree within 7 %. The pull-up of inv_1, of each nand2_1 input
and (eight in parallel) of clkbuf_8's output is the same device, sky130_fd_pr__pfet_01v8_hvt of
W = 1 um, L = 0.15 um. The output drive each table implies (the 20-80 % transition's slope over
the last load interval at the fastest input, divided by ln 4; report.md, "Output drive against
the kit's tables") is, for that one device:

| cell | kit's Liberty | Pohit (ngspice, the kit's current models) |
|---|---|---|
| inv_1 | 5.79 kohm | 7.57 kohm |
| nand2_1 (input A / B) | 6.36 / 6.27 kohm | 7.57 / 7.57 kohm |
| clkbuf_8 (8 in parallel: 1.183 / 0.946 kohm) | 9.46 kohm | 7.57 kohm |

Pohit's drive is the same in all three cells, as one device's must be; the kit's tables give the
same device three drives 1.6 times apart, so no single model of that device reproduces all three
cells. The pull-down (nfet_01v8) agrees within 3.5 to 12 %. The cause lies in the kit's shipped
tables, not in the runs: in an investigation run on 2026-12-17 on the code committed as 1a8bc84, with throwaway
scripts (not repeated by CI), swapping the hvt pfet for the standard pfet_01v8 brought inv_1's rise
within 1.7 % of the kit's but made nand2_1 7 % and clkbuf_8 21 to 38 % fast, and the kit's older
model set (libs.tech/ngspice) left inv_1's rise 14 to 16 % slow. Nothing was tuned to the kit.
The product's netlists (form "c") lack the devices' stress distances sa and sb; with them the
p-channel devices' mobility rises (ku0 > 0) and inv_1's cell_rise median against the kit falls
from 25.75 to 9.23 % (below, "Netlist forms").

### Why mux2i_4 misses the kit median

mux2i_4's tables are faster than the kit's in every group (median 15.00 % in main, against
kit_median_extracted 10 %), so the cell is left out of the written library and stands on the
committed known-miss list and in UNMET.md. In the kit's own tables the drive of the x4 cells is
not four times that of the x1 cells (x1/x4 of the rise drive resistance 2.72 to 3.17 over the
inv, nand2, nor2, a21oi, o21ai and mux2i families), while a simulation of the kit's mux2i netlists
gives 4.00. The layout's own effects, which the extracted netlists lacked, close that gap; they
are measured below ("Netlist forms"): with sa/sb and the wiring resistance mux2i_4's median is
8.54 %, within the limit. The product's netlist is not that form yet, for the reason given there.

### Netlist forms: sa/sb and the wiring resistance

The extraction builds the simulation netlist in three forms (pohit/extract.py), each on the one
before:

- **c**: Magic's devices with their diffusion geometry and every parasitic capacitance (the
  product's form, PRODUCT_FORM, today);
- **c+sasb**: the same with each transistor's BSIM4 stress distances sa and sb, read from the
  kit's layout (pohit/lod.py): for each gate, the distance from each gate edge to the end of its
  diffusion strip along the channel, through any other gate in the strip; where the strip is not a
  rectangle, BSIM4's width-weighted 1/(s_eff + L/2). Written in the netlist's units. Only on
  sky130A: its nfet_01v8 and pfet_01v8_hvt cards carry ku0 = -2.7e-8 and +4.5e-8 (kvth0 9.8e-9 and
  2.65e-8; saref 1.75 um in the nfet bin of w = 0.65 um, 1.1 um in the pfet bin of w = 1 um);
  ihp-sg13g2's PSP cards have their stress coefficients at 0 and its wrappers take no sa/sb, so
  there the form is the "c" text. tests/test_lod.py checks inv_1 (sa = sb = 0.26 um from the
  diffusion at 0.34 to 1.01 um and the gate at 0.60 to 0.75 um), a finger of mux2i_4's shared
  strip (2.36 and 1.10 um), fa_1's width-weighted device, broken layouts (each refused), and one
  ngspice run: sa = sb = 0.26 um moves the nfet's drain current from 296.15 to 278.46 uA (-6.0 %,
  ku0 < 0) and the pfet's from 133.73 to 155.19 uA (+16.0 %, ku0 > 0), as the signs of ku0 say;
- **c+sasb+r**: with the wiring resistance of poly, local interconnect, metal and their contacts
  from Magic's extresist too (pohit/extract_res.py). Diffusion, diffusion-contact and well
  resistance are left out, in a copy of the kit's Magic tech file, because the device models hold
  them: sky130A's cards (rdsmod = 0 with rdsw 65.968 / 531.92 ohm um, and the wrappers' default
  nrd = nrs = 0.14/w with rsh = 89.1/w + 443.5 (n) and 361/w + 1489 (p hvt): 125 ohm a side for an
  nfet of w = 0.65 um) and ihp-sg13g2's PSP cards (rsw1: 93.6 / 538 ohm for 1 um of width); the
  module's docstring cites the lines. The network is reduced: resistors under R_SHORT = 1 ohm are
  shorted, two-resistor inner nodes are merged when their own time constant is under TAU_MAX =
  0.01 ps (the timing runs' smallest step); every capacitance of the "c" extraction is kept, spread
  over the wiring's nodes, and every net name of the "c" netlist stays a node. Its resistors
  shorted, the netlist must give the "c" netlist's devices on the same nets and pass Netgen LVS
  against the kit's netlist (lvs_resistive; a split net or swapped terminals fail it).
  tests/test_extract_res.py checks a poly gate strip of inv_1 against its sheet resistance, the
  diffusion left out, the capacitance per net, the reduction's rules on each side of both
  thresholds, LVS and its planted mismatches, and that every run writes the same text.

`pohit run --netlist-form FORM` runs a job on one form; `pohit netlist-forms --run FORM=FOLDER ...
[--report report.md]` writes the table below from such runs' output folders (pohit/netlist_forms.py).
These three runs were made on sky130A's part of the main job, each on 2 workers pinned to 2 cores
while the other runs used the machine's other cores (their report.md files are not committed; the
runs' output folders were read by `pohit netlist-forms`):

The same job on the three forms of the extracted simulation netlist (pohit.extract): c, capacitance only; c+sasb, with each transistor's stress distances sa and sb from the layout; c+sasb+r, with the wiring resistance of poly, local interconnect and metal too (the product's). The runs:

- c: `pohit run --out out --kit sky130A --netlist-form c --workers 2` at commit 539ec6898b0b on 2026-12-19 18:19 UTC
- c+sasb: `pohit run --out out --kit sky130A --netlist-form c+sasb --workers 2` at commit 0b261f984af1 on 2026-12-19 18:40 UTC
- c+sasb+r: `pohit run --out out --kit sky130A --netlist-form c+sasb+r --workers 2` at commit 0b261f984af1 on 2026-12-19 18:40 UTC

Kit median against the kit's tables (kit_median_extracted), %, per cell and table type:

| cell | tables | c | c+sasb | c+sasb+r |
|---|---|---|---|---|
| inv_1 | tables | 8.64 | 5.72 | 6.92 |
| inv_1 | cell rise | 25.75 | 9.23 | 10.88 |
| inv_1 | cell fall | 3.92 | 2.71 | 4.29 |
| inv_1 | rise transition | 29.56 | 12.88 | 13.79 |
| inv_1 | fall transition | 3.22 | 1.83 | 3.11 |
| inv_1 | pin capacitance | 5.33 | 4.38 | 4.79 |
| nand2_1 | tables | 8.89 | 9.44 | 10.41 |
| nand2_1 | cell rise | 17.90 | 7.65 | 8.54 |
| nand2_1 | cell fall | 4.99 | 10.36 | 11.52 |
| nand2_1 | rise transition | 19.71 | 9.86 | 10.76 |
| nand2_1 | fall transition | 6.81 | 10.59 | 11.40 |
| nand2_1 | pin capacitance | 5.86 | 5.13 | 5.43 |
| nor3_2 | tables | 4.05 | 1.55 | 1.56 |
| nor3_2 | cell rise | 5.22 | 1.43 | 0.62 |
| nor3_2 | cell fall | 2.74 | 2.39 | 4.83 |
| nor3_2 | rise transition | 4.19 | 1.43 | 0.89 |
| nor3_2 | fall transition | 3.15 | 1.53 | 0.74 |
| nor3_2 | pin capacitance | 1.66 | 1.56 | 2.05 |
| a2bb2oi_1 | tables | 5.54 | 4.71 | 5.16 |
| a2bb2oi_1 | cell rise | 3.39 | 1.99 | 2.14 |
| a2bb2oi_1 | cell fall | 11.42 | 8.04 | 9.01 |
| a2bb2oi_1 | rise transition | 2.44 | 3.39 | 2.49 |
| a2bb2oi_1 | fall transition | 8.93 | 7.43 | 7.89 |
| a2bb2oi_1 | pin capacitance | 4.88 | 3.96 | 4.24 |
| mux2i_4 | tables | 15.00 | 15.13 | 8.54 |
| mux2i_4 | cell rise | 16.79 | 16.35 | 11.13 |
| mux2i_4 | cell fall | 9.61 | 8.47 | 4.08 |
| mux2i_4 | rise transition | 22.23 | 22.04 | 14.42 |
| mux2i_4 | fall transition | 15.09 | 15.22 | 8.43 |
| mux2i_4 | pin capacitance | 2.18 | 2.24 | 4.29 |
| fa_1 | tables | 8.89 | 6.18 | 6.81 |
| fa_1 | cell rise | 11.07 | 5.54 | 6.29 |
| fa_1 | cell fall | 4.74 | 7.33 | 8.11 |
| fa_1 | rise transition | 10.83 | 1.57 | 2.48 |
| fa_1 | fall transition | 7.12 | 9.50 | 10.11 |
| fa_1 | pin capacitance | 4.11 | 4.06 | 3.94 |
| clkbuf_8 | tables | 5.45 | 5.45 | 4.15 |
| clkbuf_8 | cell rise | 7.07 | 6.00 | 4.01 |
| clkbuf_8 | cell fall | 1.58 | 1.84 | 1.23 |
| clkbuf_8 | rise transition | 14.11 | 13.58 | 11.51 |
| clkbuf_8 | fall transition | 5.20 | 5.99 | 5.27 |
| clkbuf_8 | pin capacitance | 3.00 | 2.74 | 3.05 |
| library | tables | 8.06 | 6.21 | 6.36 |
| library | cell rise | 10.57 | 5.21 | 5.48 |
| library | cell fall | 5.10 | 7.28 | 7.38 |
| library | rise transition | 10.44 | 3.49 | 3.43 |
| library | fall transition | 6.89 | 8.31 | 7.66 |
| library | pin capacitance | 4.11 | 3.85 | 4.15 |

Kit median on the kit's plain netlists (kit_median_plain), library, %: c 16.21; c+sasb 16.21; c+sasb+r 16.21 (no form may move it: the plain netlists are the kit's own).

Least Qcrit per state, fC (the coarse bisection's, 0.2 fC):

| cell | state | c | c+sasb | c+sasb+r |
|---|---|---|---|---|
| a2bb2oi_1 | Y=0 | 57.375 | 56.875 | 56.625 |
| a2bb2oi_1 | Y=1 | 27.750 | 28.750 | 28.750 |
| clkbuf_8 | X=0 | 389.625 | 391.000 | 382.625 |
| clkbuf_8 | X=1 | 256.500 | 253.750 | 250.250 |
| fa_1 | COUT=0 | 110.750 | 107.875 | 107.375 |
| fa_1 | COUT=1 | 63.500 | 66.875 | 66.750 |
| fa_1 | SUM=0 | 112.500 | 109.750 | 109.250 |
| fa_1 | SUM=1 | 63.625 | 67.000 | 66.875 |
| inv_1 | Y=0 | 86.000 | 81.250 | 80.500 |
| inv_1 | Y=1 | 40.500 | 45.250 | 45.000 |
| mux2i_4 | Y=0 | 227.750 | 226.125 | 200.125 |
| mux2i_4 | Y=1 | 110.250 | 110.125 | 103.750 |
| nor3_2 | Y=0 | 169.375 | 163.875 | 162.000 |
| nor3_2 | Y=1 | 45.875 | 47.625 | 47.375 |

Ranking by gate SER (rank, SER per second):

| cell | c | c+sasb | c+sasb+r |
|---|---|---|---|
| a2bb2oi_1 | 1: 4.055e-19 | 1: 3.384e-19 | 1: 3.397e-19 |
| nor3_2 | 2: 7.355e-20 | 2: 5.405e-20 | 2: 5.7e-20 |
| inv_1 | 3: 3.333e-20 | 3: 1.414e-20 | 3: 1.463e-20 |
| fa_1 | 4: 2.761e-21 | 4: 1.535e-21 | 4: 1.571e-21 |
| mux2i_4 | 5: 5.152e-24 | 5: 5.154e-24 | 5: 1.398e-23 |
| clkbuf_8 | 6: 2.123e-34 | 6: 3.287e-34 | 6: 5.612e-34 |

The order is the same in every form.

Unseen points, the worst error over its bound per cell (1 is the bound):

| cell | c | c+sasb | c+sasb+r |
|---|---|---|---|
| inv_1 | 0.808 | 0.688 | 0.683 |
| nand2_1 | 0.740 | 0.602 | - |
| nor3_2 | 0.834 | 0.534 | 0.532 |
| a2bb2oi_1 | 0.438 | 0.432 | 0.431 |
| fa_1 | 0.578 | 0.574 | 0.568 |
| clkbuf_8 | 0.279 | 0.280 | 0.278 |
| mux2i_4 | - | - | 0.574 |

Timed paths, OpenSTA against ngspice, error % (STA ps / ngspice ps):

| path | input edge | c | c+sasb | c+sasb+r |
|---|---|---|---|---|
| chain | fall | 4.22 (266.4 / 278.1) | 4.23 (259.0 / 270.4) | - |
| chain | rise | 3.97 (233.1 / 242.7) | 3.93 (231.3 / 240.8) | - |
| fa_cout | fall | 1.85 (439.0 / 447.3) | 1.82 (417.0 / 424.7) | - |
| fa_cout | rise | 0.15 (679.0 / 678.0) | 0.01 (691.2 / 691.2) | - |
| inv_buf | fall | 3.23 (213.9 / 221.1) | 2.93 (205.4 / 211.6) | - |
| inv_buf | rise | 0.50 (190.7 / 191.7) | 0.51 (191.4 / 192.4) | - |
| fa_sum_pos | fall | 6.80 (438.6 / 410.7) | 7.38 (416.7 / 388.1) | - |
| fa_sum_pos | rise | 0.23 (731.4 / 729.7) | 0.07 (748.3 / 747.8) | - |
| fa_sum_neg | fall | 1.44 (697.4 / 687.5) | 1.51 (687.6 / 677.4) | - |
| fa_sum_neg | rise | 0.73 (804.9 / 810.9) | 0.83 (800.7 / 807.4) | - |

A '-' is a figure that run did not make (a cell left out of its written library, or a path not timed through such a cell).


What the table says:

- sa/sb brings the rise tables, which were the slowest against the kit's, close to them (inv_1's
  cell_rise from 25.75 to 9.23 %, nand2_1's from 17.90 to 7.65 %: the p-channel devices' ku0 > 0),
  and moves some fall tables away from the kit's (nand2_1's cell_fall from 4.99 to 10.36 %, fa_1's
  from 4.74 to 7.33 %: the n-channel devices' ku0 < 0). The library median falls from 8.06 to 6.21 %.
- The wiring resistance moves mux2i_4 by far the most: its median from 15.13 to 8.54 %, within
  kit_median_extracted; the other cells by about a point or less.
- **nand2_1 misses kit_median_extracted with both: 10.41 % against 10 %** over 392 entries (c+sasb+r
  run: "kit median (9)" failed, nand2_1 left out). The specification, section 5, requires the written library to hold
  nand2_1 (its two-input gate, without which Yosys's abc maps nothing); without it the run's Yosys
  checks failed (abc exited with status 6) and the timed path through it (chain) could not be timed, so its
  other paths' row is "-". So the product's extraction stays "c" until it is decided what gives way;
  the c+sasb+r run's figures above are what the product would write. mux2i_4 stays on the known-miss
  list with its "c" figure (15.00 %), and nand2_1's 10.41 % on c+sasb+r stands in UNMET.md.
- The least Qcrit moves by up to 12 % (mux2i_4 Y=0 from 227.750 to 200.125 fC; inv_1 Y=1 from 40.500
  to 45.000 fC); the ranking by gate SER is the same in every form. Every state of every form passed
  its playback against the reference decks, which read the same netlist as the product's strike.
- kit_median_plain is 16.21 % in all three: the plain netlists are the kit's own.
- The unseen points stay within their bound in every form (worst 0.83, 0.69 and 0.68).

