# Pohit report: sky130A sky130_fd_sc_hd tt_025C_1v80

Made by `pohit run --out out --workers 2` at commit f3697b1ba3d1 on 2026-12-18 00:03 UTC; 2 workers, 1271.1 s in all.

## Checks

| check | verdict | detail |
|---|---|---|
| LVS inv_1 | pass | Circuits match uniquely |
| LVS nor3_2 | pass | Circuits match uniquely |
| LVS a2bb2oi_1 | pass | Circuits match uniquely |
| LVS mux2i_4 | pass | Circuits match uniquely |
| LVS fa_1 | pass | Circuits match uniquely |
| LVS clkbuf_8 | pass | Circuits match uniquely |
| LVS nand2_1 | pass | Circuits match uniquely |
| SET playback inv_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET Qcrit agreement inv_1 (3.5) | pass | Y=0: 0.059 fC; Y=1: 0.070 fC (the specification's limit 0.2 fC) |
| SET playback nor3_2 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET Qcrit agreement nor3_2 (3.5) | pass | Y=0: 0.000 fC; Y=1: 0.051 fC (the specification's limit 0.2 fC) |
| SET playback a2bb2oi_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET Qcrit agreement a2bb2oi_1 (3.5) | pass | Y=0: 0.023 fC; Y=1: 0.016 fC (the specification's limit 0.2 fC) |
| SET playback mux2i_4 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET Qcrit agreement mux2i_4 (3.5) | pass | Y=0: 0.086 fC; Y=1: 0.027 fC (the specification's limit 0.2 fC) |
| SET playback fa_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: COUT=0 written; COUT=1 written; SUM=0 written; SUM=1 written |
| SET Qcrit agreement fa_1 (3.5) | pass | COUT=0: 0.121 fC; COUT=1: 0.082 fC; SUM=0: 0.020 fC; SUM=1: 0.039 fC (the specification's limit 0.2 fC) |
| SET playback clkbuf_8 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: X=0 written; X=1 written |
| SET Qcrit agreement clkbuf_8 (3.5) | pass | X=0: 0.062 fC; X=1: 0.027 fC (the specification's limit 0.2 fC) |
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

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A=1: 86.000 | within 0.2 | A | (none) |
| Y=1 | A=0: 40.500 | within 0.2 | A | (none) |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (n, 0.1690), X1 (p, 0.2600, off) | 0.2600 | 0.2600 (1.00) |
| Y=1 | X0 (n, 0.1690, off), X1 (p, 0.2600) | 0.1690 | 0.1690 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 43 | 0.24 (1.31 ps at 92.686 fC) | 1.31 ps at 92.686 fC | 5.21 (10.41 ps at 87.000 fC) | 5.04 (10.08 ps at 87.000 fC) | 0.00 (0.02 ps at 117.200 fC) |
| Y=1 | 52 | 0.09 (0.52 ps at 43.000 fC) | 0.83 ps at 50.529 fC | 5.88 (19.41 ps at 41.320 fC) | 6.00 (16.14 ps at 41.020 fC) | 0.00 (0.01 ps at 71.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 13 | 7 | 20 | 0 | 10 | 45 |
| Y=1 | 11 | 7 | 18 | 0 | 10 | 54 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET of nor3_2 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1 | 169.375 (169.375) | 169.3704 | 200.575 | 6.210e-09 | 1.96-169.23 | 13 | written |
| Y=1 | A=0 B=0 C=0 | 45.875 (45.824) | 45.8259 | 77.075 | 5.265e-09 | 21.62-607.91 | 11 | written |

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1: 169.375; A=0 B=1 C=0: 169.750; A=0 B=1 C=1: 306.125; A=1 B=0 C=0: 169.750; A=1 B=0 C=1: 306.125; A=1 B=1 C=0: 306.500; A=1 B=1 C=1: 442.500 | 273.125 | A | B=0 C=0 |
| Y=1 | A=0 B=0 C=0: 45.875 | within 0.2 | A | B=0 C=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (p, 0.1350, off), X2 (n, 0.0877, off), X4 (n, 0.0877, off), X5 (n, 0.0877, off), X6 (n, 0.0877, off), X7 (n, 0.0877), X8 (n, 0.0877), X10 (p, 0.1350, off) | 0.6210 | 0.2700 (0.43) |
| Y=1 | X0 (p, 0.1350), X2 (n, 0.0877, off), X4 (n, 0.0877, off), X5 (n, 0.0877, off), X6 (n, 0.0877, off), X7 (n, 0.0877, off), X8 (n, 0.0877, off), X10 (p, 0.1350) | 0.5265 | 0.5265 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 53 | 0.06 (0.39 ps at 189.432 fC) | 0.39 ps at 189.432 fC | 5.74 (11.48 ps at 171.035 fC) | 4.98 (9.97 ps at 170.195 fC) | 0.00 (0.02 ps at 187.204 fC) |
| Y=1 | 47 | 0.24 (0.49 ps at 45.885 fC) | 2.33 ps at 51.446 fC | 5.60 (23.03 ps at 46.535 fC) | 6.32 (18.29 ps at 46.175 fC) | 0.00 (0.09 ps at 77.075 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 15 | 7 | 22 | 98 | 10 | 55 |
| Y=1 | 11 | 7 | 18 | 0 | 10 | 49 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET of a2bb2oi_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A1_N=0 A2_N=1 B1=1 B2=1 | 57.375 (57.352) | 57.3513 | 88.575 | 8.775e-10 | 9.10-351.33 | 12 | written |
| Y=1 | A1_N=0 A2_N=1 B1=1 B2=0 | 27.750 (27.734) | 27.7338 | 58.950 | 1.755e-09 | 13.77-669.38 | 10 | written |

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A1_N=0 A2_N=0 B1=0 B2=0: 87.000; A1_N=0 A2_N=0 B1=0 B2=1: 89.000; A1_N=0 A2_N=0 B1=1 B2=0: 87.000; A1_N=0 A2_N=0 B1=1 B2=1: 128.500; A1_N=0 A2_N=1 B1=1 B2=1: 57.375; A1_N=1 A2_N=0 B1=1 B2=1: 57.375; A1_N=1 A2_N=1 B1=1 B2=1: 57.375 | 71.125 | A1_N | A2_N=0 B1=0 B2=0 |
| Y=1 | A1_N=0 A2_N=1 B1=0 B2=0: 32.500; A1_N=0 A2_N=1 B1=0 B2=1: 28.250; A1_N=0 A2_N=1 B1=1 B2=0: 27.750; A1_N=1 A2_N=0 B1=0 B2=0: 32.500; A1_N=1 A2_N=0 B1=0 B2=1: 28.250; A1_N=1 A2_N=0 B1=1 B2=0: 27.750; A1_N=1 A2_N=1 B1=0 B2=0: 32.500; A1_N=1 A2_N=1 B1=0 B2=1: 28.250; A1_N=1 A2_N=1 B1=1 B2=0: 27.750 | 4.750 | A1_N | A2_N=0 B1=0 B2=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X4 (p, 0.3400), X5 (n, 0.0877), X6 (n, 0.0877, off) | 0.0877 | 0.0000 (0.00) |
| Y=1 | X4 (p, 0.3400), X5 (n, 0.0877, off), X6 (n, 0.0877, off) | 0.1755 | 0.1755 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 50 | 0.10 (0.96 ps at 68.518 fC) | 0.96 ps at 68.518 fC | 7.51 (18.14 ps at 58.035 fC) | 8.07 (17.13 ps at 57.875 fC) | 0.00 (0.00 ps at 75.204 fC) |
| Y=1 | 44 | 0.12 (2.25 ps at 38.893 fC) | 2.25 ps at 38.893 fC | 7.20 (32.16 ps at 28.410 fC) | 8.70 (22.89 ps at 27.970 fC) | 0.00 (0.01 ps at 58.950 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 11 | 7 | 18 | 76 | 10 | 52 |
| Y=1 | 9 | 7 | 16 | 78 | 10 | 46 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET of mux2i_4 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A0=0 A1=1 S=1 | 227.750 (227.664) | 227.6640 | 258.950 | 1.097e-08 | 8.62-143.81 | 12 | written |
| Y=1 | A0=0 A1=1 S=0 | 110.250 (110.223) | 110.2288 | 141.450 | 1.097e-08 | 7.19-300.57 | 12 | written |

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A0=0 A1=1 S=1: 227.750; A0=1 A1=0 S=0: 228.375; A0=1 A1=1 S=0: 235.875; A0=1 A1=1 S=1: 235.875 | 8.125 | A0 | A1=0 S=0 |
| Y=1 | A0=0 A1=0 S=0: 118.000; A0=0 A1=0 S=1: 117.875; A0=0 A1=1 S=0: 110.250; A0=1 A1=0 S=1: 110.375 | 7.750 | A0 | A1=0 S=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (n, 0.0877), X1 (n, 0.1690), X3 (p, 0.1350, off), X4 (p, 0.1350), X9 (p, 0.1350), X13 (p, 0.1350), X14 (n, 0.0877, off), X15 (n, 0.0877, off), X18 (p, 0.2600, off), X21 (n, 0.0877, off), X22 (n, 0.0877), X23 (p, 0.1350, off), X25 (n, 0.0877), X27 (p, 0.1350, off), X31 (p, 0.2600), X33 (n, 0.1690, off) | 1.0973 | 0.6650 (0.61) |
| Y=1 | X0 (n, 0.0877), X1 (n, 0.1690), X3 (p, 0.1350, off), X4 (p, 0.1350), X9 (p, 0.1350), X13 (p, 0.1350), X14 (n, 0.0877, off), X15 (n, 0.0877, off), X18 (p, 0.2600, off), X21 (n, 0.0877, off), X22 (n, 0.0877), X23 (p, 0.1350, off), X25 (n, 0.0877), X27 (p, 0.1350, off), X31 (p, 0.2600), X33 (n, 0.1690, off) | 1.0973 | 0.4323 (0.39) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 50 | 0.08 (0.16 ps at 228.950 fC) | 0.16 ps at 228.950 fC | 4.43 (8.85 ps at 229.410 fC) | 3.77 (7.54 ps at 228.950 fC) | 0.00 (0.00 ps at 245.579 fC) |
| Y=1 | 49 | 0.31 (0.62 ps at 110.260 fC) | 0.73 ps at 115.821 fC | 7.29 (14.59 ps at 110.875 fC) | 7.50 (14.99 ps at 110.875 fC) | 0.00 (0.02 ps at 128.079 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 15 | 7 | 22 | 45 | 10 | 52 |
| Y=1 | 13 | 7 | 20 | 39 | 10 | 51 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 2 of 40 | -1.854e-31 | 2.568e-33 |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET of fa_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| COUT=0 | A=0 B=0 CIN=0 | 110.750 (110.629) | 110.6295 | 141.950 | 2.600e-09 | 16.63-264.90 | 11 | written |
| COUT=1 | A=1 B=1 CIN=1 | 63.500 (63.418) | 63.4154 | 94.700 | 1.690e-09 | 23.60-459.13 | 9 | written |
| SUM=0 | A=1 B=1 CIN=0 | 112.500 (112.480) | 112.4794 | 143.700 | 2.600e-09 | 7.31-279.96 | 13 | written |
| SUM=1 | A=0 B=0 CIN=1 | 63.625 (63.586) | 63.5851 | 94.825 | 1.690e-09 | 16.12-470.64 | 10 | written |

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| COUT=0 | A=0 B=0 CIN=0: 110.750; A=0 B=0 CIN=1: 112.000; A=0 B=1 CIN=0: 111.875; A=1 B=0 CIN=0: 111.750 | 1.250 | A | B=0 CIN=1 |
| COUT=1 | A=0 B=1 CIN=1: 63.625; A=1 B=0 CIN=1: 63.625; A=1 B=1 CIN=0: 63.625; A=1 B=1 CIN=1: 63.500 | within 0.2 | A | B=0 CIN=1 |
| SUM=0 | A=0 B=0 CIN=0: 113.625; A=0 B=1 CIN=1: 112.750; A=1 B=0 CIN=1: 112.750; A=1 B=1 CIN=0: 112.500 | 1.125 | A | B=0 CIN=0 |
| SUM=1 | A=0 B=0 CIN=1: 63.625; A=0 B=1 CIN=0: 63.625; A=1 B=0 CIN=0: 63.625; A=1 B=1 CIN=1: 63.875 | 0.250 | A | B=0 CIN=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| COUT=0 | X25 (p, 0.2600, off), X27 (n, 0.1690) | 0.2600 | 0.2600 (1.00) |
| COUT=1 | X25 (p, 0.2600), X27 (n, 0.1690, off) | 0.1690 | 0.1690 (1.00) |
| SUM=0 | X10 (n, 0.1690), X23 (p, 0.2600, off) | 0.2600 | 0.2600 (1.00) |
| SUM=1 | X10 (n, 0.1690, off), X23 (p, 0.2600) | 0.1690 | 0.1690 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| COUT=0 | 46 | 0.02 (0.04 ps at 110.760 fC) | 0.08 ps at 136.379 fC | 4.54 (11.51 ps at 111.750 fC) | 4.55 (9.62 ps at 111.410 fC) | 0.00 (0.01 ps at 128.579 fC) |
| COUT=1 | 41 | 0.02 (0.13 ps at 65.979 fC) | 0.13 ps at 65.979 fC | 5.15 (19.87 ps at 64.320 fC) | 5.35 (16.86 ps at 64.020 fC) | 0.00 (0.01 ps at 81.329 fC) |
| SUM=0 | 52 | 0.10 (0.19 ps at 112.510 fC) | 0.19 ps at 112.510 fC | 7.44 (15.62 ps at 113.160 fC) | 7.61 (15.98 ps at 113.160 fC) | 0.00 (0.02 ps at 143.700 fC) |
| SUM=1 | 44 | 0.04 (0.22 ps at 65.545 fC) | 0.23 ps at 66.041 fC | 6.32 (21.37 ps at 64.285 fC) | 6.97 (16.70 ps at 63.938 fC) | 0.00 (0.01 ps at 81.454 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| COUT=0 | 13 | 7 | 20 | 39 | 10 | 48 |
| COUT=1 | 11 | 7 | 18 | 33 | 10 | 43 |
| SUM=0 | 13 | 7 | 20 | 39 | 10 | 54 |
| SUM=1 | 11 | 7 | 18 | 33 | 10 | 46 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| COUT=0 | 0 of 40 | - | - |
| COUT=1 | 0 of 40 | - | - |
| SUM=0 | 0 of 40 | - | - |
| SUM=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET of clkbuf_8 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| X=0 | A=0 | 389.625 (389.562) | 389.5605 | 420.825 | 1.120e-08 | 4.61-100.16 | 13 | written |
| X=1 | A=1 | 256.500 (256.473) | 256.4726 | 287.700 | 4.704e-09 | 3.47-116.59 | 13 | written |

Qcrit (coarse bisection) under every input vector that gives the state; the state's figure is the least, its vector named above. The spread is the greatest less the least, reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| X=0 | A=0: 389.625 | within 0.2 | A | (none) |
| X=1 | A=1: 256.500 | within 0.2 | A | (none) |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| X=0 | X1 (p, 0.1400, off), X2 (p, 0.1400, off), X4 (n, 0.0588), X5 (p, 0.1400, off), X6 (n, 0.0588), X7 (p, 0.1400, off), X9 (n, 0.0588), X11 (p, 0.1400, off), X12 (p, 0.1400, off), X13 (n, 0.0588), X14 (n, 0.0588), X15 (p, 0.1400, off), X16 (n, 0.0588), X17 (p, 0.1400, off), X18 (n, 0.0588), X19 (n, 0.0588) | 1.1200 | 1.1200 (1.00) |
| X=1 | X1 (p, 0.1400), X2 (p, 0.1400), X4 (n, 0.0588, off), X5 (p, 0.1400), X6 (n, 0.0588, off), X7 (p, 0.1400), X9 (n, 0.0588, off), X11 (p, 0.1400), X12 (p, 0.1400), X13 (n, 0.0588, off), X14 (n, 0.0588, off), X15 (p, 0.1400), X16 (n, 0.0588, off), X17 (p, 0.1400), X18 (n, 0.0588, off), X19 (n, 0.0588, off) | 0.4704 | 0.4704 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| X=0 | 53 | 0.10 (0.19 ps at 389.719 fC) | 0.19 ps at 389.719 fC | 2.69 (5.37 ps at 391.285 fC) | 2.27 (4.54 ps at 390.825 fC) | 0.01 (0.03 ps at 420.825 fC) |
| X=1 | 52 | 0.02 (0.05 ps at 256.510 fC) | 0.05 ps at 256.510 fC | 3.74 (7.47 ps at 258.160 fC) | 3.25 (6.50 ps at 257.500 fC) | 0.00 (0.00 ps at 287.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the coarse bisections of the state's other vectors apart):

| pin=state | coarse bisection | samples | outside the checks | other vectors' coarse bisections | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| X=0 | 17 | 7 | 24 | 0 | 10 | 55 |
| X=1 | 17 | 7 | 24 | 0 | 10 | 54 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| X=0 | 0 of 40 | - | - |
| X=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.

## SET run time (2 workers)

Wall time of each cell's SET (bisections, samples, finer-bisection check, playback) on 2 worker threads, against the summed wall time of its ngspice processes (each process loads the models and runs its transients). Their ratio, summed process time / (wall time x workers), is the share of the workers' time spent inside ngspice.

| cell | wall s | ngspice processes | summed ngspice s | share inside ngspice | transients outside the two checks |
|---|---|---|---|---|---|
| inv_1 | 20.6 | 50 | 32.0 | 0.77 | 38 |
| nor3_2 | 115.9 | 150 | 213.8 | 0.92 | 40 |
| a2bb2oi_1 | 114.7 | 200 | 217.6 | 0.95 | 34 |
| mux2i_4 | 293.4 | 138 | 577.0 | 0.98 | 42 |
| fa_1 | 490.2 | 244 | 956.1 | 0.98 | 76 |
| clkbuf_8 | 133.3 | 60 | 260.6 | 0.98 | 48 |
| all | 1168.1 | 842 | 2257.0 | 0.97 | 278 |

## First ranking: unmasked pulse rate (the specification, sections 3.6, 3.7; section 4 later)

Each cell's rate is the sum over its outputs and both states of Pcollect(Qcrit) - Pcollect(Qmax), at each state's least-Qcrit vector, higher rate first. The unmasked pulse rate counts every pulse that reaches VDD/2: the latch-window masking Platch(W) and the per-cell SER of the specification, section 4, come later. F, K and Qs are borrowed values of Pulse-width generation probability for gate SER, section 4.1, not sky130 data; A is each state's own.

| rank | cell | unmasked rate 1/s | least Qcrit fC | at pin=state | vector | states |
|---|---|---|---|---|---|---|
| 1 | a2bb2oi_1 | 3.616e-18 | 27.750 | Y=1 | A1_N=0 A2_N=1 B1=1 B2=0 | 2 |
| 2 | nor3_2 | 7.427e-19 | 45.875 | Y=1 | A=0 B=0 C=0 | 2 |
| 3 | inv_1 | 5.280e-19 | 40.500 | Y=1 | A=0 | 2 |
| 4 | fa_1 | 3.508e-20 | 63.500 | COUT=1 | A=1 B=1 CIN=1 | 4 |
| 5 | mux2i_4 | 1.156e-22 | 110.250 | Y=1 | A0=0 A1=1 S=0 | 2 |
| 6 | clkbuf_8 | 2.091e-32 | 256.500 | X=1 | A=1 | 2 |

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
 "command": "pohit run --out out --workers 2",
 "commit": "f3697b1ba3d1",
 "date": "2026-12-18 00:03 UTC",
 "kit": "sky130A",
 "library": "sky130_fd_sc_hd",
 "corner": "tt_025C_1v80",
 "workers": 2,
 "set_inv_1_s": 20.6,
 "set_nor3_2_s": 115.9,
 "set_a2bb2oi_1_s": 114.7,
 "set_mux2i_4_s": 293.4,
 "set_fa_1_s": 490.2,
 "set_clkbuf_8_s": 133.3,
 "set_wall_s": 1168.1,
 "set_ngspice_s": 2257.0,
 "timing_sweeps_s": 39.0,
 "library_cells": [
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__clkbuf_8"
 ],
 "library_left_out": [],
 "total_s": 1271.1
}
```
