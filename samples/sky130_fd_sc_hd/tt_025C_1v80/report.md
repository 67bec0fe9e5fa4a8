# Pohit report: sky130A sky130_fd_sc_hd tt_025C_1v80

Made by `pohit run --out out --workers 2` at commit bd5b60871ec1 on 2026-12-20 23:32 UTC; 2 workers, 1405.1 s in all.

## Checks

| check | verdict | detail |
|---|---|---|
| LVS inv_1 | pass | Circuits match uniquely |
| DC transfer inv_1: simulation netlist against the kit's netlist | pass | Y from A: VM 0.7915 V against the kit netlist's 0.7915 V (+0.00 mV, bound 0.02 mV) |
| LVS nor3_2 | pass | Circuits match uniquely |
| DC transfer nor3_2: simulation netlist against the kit's netlist | pass | Y from A: VM 0.7830 V against the kit netlist's 0.7830 V (+0.00 mV, bound 0.02 mV) |
| LVS a2bb2oi_1 | pass | Circuits match uniquely |
| DC transfer a2bb2oi_1: simulation netlist against the kit's netlist | pass | Y from A1_N: VM 0.7894 V against the kit netlist's 0.7894 V (+0.00 mV, bound 0.02 mV) |
| LVS mux2i_4 | pass | Circuits match uniquely |
| DC transfer mux2i_4: simulation netlist against the kit's netlist | pass | Y from A0: VM 0.7853 V against the kit netlist's 0.7853 V (+0.00 mV, bound 0.02 mV) |
| LVS fa_1 | pass | Circuits match uniquely |
| DC transfer fa_1: simulation netlist against the kit's netlist | pass | COUT from A: VM 0.7791 V against the kit netlist's 0.7791 V (+0.00 mV, bound 0.02 mV); SUM from A: VM 0.7773 V against the kit netlist's 0.7773 V (+0.00 mV, bound 0.02 mV) |
| LVS clkbuf_8 | pass | Circuits match uniquely |
| DC transfer clkbuf_8: simulation netlist against the kit's netlist | pass | X from A: VM 0.8202 V against the kit netlist's 0.8202 V (+0.00 mV, bound 0.02 mV) |
| LVS nand2_1 | pass | Circuits match uniquely |
| DC transfer nand2_1: simulation netlist against the kit's netlist | pass | Y from A: VM 0.7982 V against the kit netlist's 0.7982 V (+0.00 mV, bound 0.02 mV) |
| SET playback inv_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback inv_1 (4.3, 6.4, 9) | pass | Y=0 -0.33 % (check's quadrature error 0.22 %); Y=1 -0.01 % (check's quadrature error 0.03 %); cell -0.01 % (check's quadrature error 0.03 %) |
| SET Qcrit agreement inv_1 (3.5) | pass | Y=0: 0.059 fC; Y=1: 0.070 fC (the specification's limit 0.2 fC) |
| SET playback nor3_2 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback nor3_2 (4.3, 6.4, 9) | pass | Y=0 +0.12 % (check's quadrature error 0.11 %); Y=1 -0.10 % (check's quadrature error 0.10 %); cell -0.10 % (check's quadrature error 0.10 %) |
| SET Qcrit agreement nor3_2 (3.5) | pass | Y=0: 0.000 fC; Y=1: 0.051 fC (the specification's limit 0.2 fC) |
| SET playback a2bb2oi_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback a2bb2oi_1 (4.3, 6.4, 9) | pass | Y=0 +0.06 % (check's quadrature error 0.04 %); Y=1 +0.16 % (check's quadrature error 0.08 %); cell +0.16 % (check's quadrature error 0.08 %) |
| SET Qcrit agreement a2bb2oi_1 (3.5) | pass | Y=0: 0.023 fC; Y=1: 0.016 fC (the specification's limit 0.2 fC) |
| SET playback mux2i_4 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback mux2i_4 (4.3, 6.4, 9) | pass | Y=0 +0.05 % (check's quadrature error 0.08 %); Y=1 +0.09 % (check's quadrature error 0.29 %); cell +0.09 % (check's quadrature error 0.29 %) |
| SET Qcrit agreement mux2i_4 (3.5) | pass | Y=0: 0.086 fC; Y=1: 0.027 fC (the specification's limit 0.2 fC) |
| SET playback fa_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: COUT=0 written; COUT=1 written; SUM=0 written; SUM=1 written |
| SET SER playback fa_1 (4.3, 6.4, 9) | pass | COUT=0 +0.16 % (check's quadrature error 0.42 %); COUT=1 +0.15 % (check's quadrature error 0.29 %); SUM=0 +0.00 % (check's quadrature error 0.01 %); SUM=1 +0.20 % (check's quadrature error 0.48 %); cell +0.18 % (check's quadrature error 0.39 %) |
| SET Qcrit agreement fa_1 (3.5) | pass | COUT=0: 0.121 fC; COUT=1: 0.082 fC; SUM=0: 0.020 fC; SUM=1: 0.039 fC (the specification's limit 0.2 fC) |
| SET playback clkbuf_8 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: X=0 written; X=1 written |
| SET SER playback clkbuf_8 (4.3, 6.4, 9) | pass | X=0 +0.41 % (check's quadrature error 0.99 %); X=1 +0.11 % (check's quadrature error 0.17 %); cell +0.11 % (check's quadrature error 0.17 %) |
| SET Qcrit agreement clkbuf_8 (3.5) | pass | X=0: 0.062 fC; X=1: 0.027 fC (the specification's limit 0.2 fC) |
| the library holds every cell asked (5) | pass | written inv_1, nand2_1, nor3_2, a2bb2oi_1, fa_1, clkbuf_8; asked inv_1, nand2_1, nor3_2, a2bb2oi_1, mux2i_4, fa_1, clkbuf_8; left out: ['cell sky130_fd_sc_hd__mux2i_4: excluded by the caller']; of them on the known-miss list: mux2i_4 |
| OpenSTA reads the library (6.2) | pass | pohit_sky130_fd_sc_hd__tt_025C_1v80: 6 cells |
| Yosys maps adder2 (6.3) | pass | cells {'sky130_fd_sc_hd__inv_1': 12, 'sky130_fd_sc_hd__nand2_1': 13, 'sky130_fd_sc_hd__nor3_2': 2}, area 113.8592 |
| Yosys maps mux_nor_aoi with nor3_2 or a2bb2oi_1 (6.3) | pass | cells {'sky130_fd_sc_hd__inv_1': 9, 'sky130_fd_sc_hd__nand2_1': 16, 'sky130_fd_sc_hd__nor3_2': 4, 'sky130_fd_sc_hd__a2bb2oi_1': 1}, area 142.6368; abc does not use fa_1 |
| kit median (9) | pass | library median 6.93% |
| output drive report | pass | 20 arcs |
| unseen points (9) | pass | 4064 comparisons, worst 4.21 ps (0.49 of its bound); 0 pass only a class's wider bound |
| timed paths (9) | pass | chain fall: STA 266.6 ps, ngspice 278.1 ps (4.15%); chain rise: STA 233.6 ps, ngspice 242.7 ps (3.76%); fa_cout fall: STA 439.0 ps, ngspice 447.3 ps (1.85%); fa_cout rise: STA 679.0 ps, ngspice 678.0 ps (0.15%); inv_buf fall: STA 213.9 ps, ngspice 221.0 ps (3.23%); inv_buf rise: STA 190.7 ps, ngspice 191.7 ps (0.50%); fa_sum_pos fall: STA 438.6 ps, ngspice 410.7 ps (6.80%); fa_sum_pos rise: STA 731.4 ps, ngspice 729.7 ps (0.23%); fa_sum_neg fall: STA 697.4 ps, ngspice 687.5 ps (1.44%); fa_sum_neg rise: STA 804.9 ps, ngspice 810.9 ps (0.73%) |
| kit median, plain netlists (9) | pass | library median 16.21%; inv_1 12.87%, nand2_1 7.95%, nor3_2 10.70%, a2bb2oi_1 8.69%, mux2i_4 25.94%, fa_1 17.94%, clkbuf_8 19.26% |

## Where the time goes (2 workers)

Every ngspice process of this run, by stage and kind of run (pohit/runtime.py): processes run and decks answered from the point store, transients, their summed ngspice time, and the wall time during which at least one process of that kind ran. Ratio: wall time / (summed ngspice time / 2 workers); 1.00 means the workers ran that kind and nothing else all along.

| stage | kind | ngspice processes | reused | transients | summed ngspice s | wall s | ratio |
|---|---|---|---|---|---|---|---|
| extraction | DC transfer | 16 | 0 | 16 | 16.4 | 16.4 | 2.00 |
| extraction | all | 16 | 0 | 16 | 16.4 | 16.4 | 2.00 |
| SET | model-building transients | 194 | 0 | 278 | 156.4 | 128.0 | 1.64 |
| SET | other vectors' search | 233 | 11 | 244 | 164.0 | 144.1 | 1.76 |
| SET | finer bisection | 140 | 0 | 140 | 211.1 | 185.8 | 1.76 |
| SET | playback | 14 | 0 | 718 | 484.4 | 395.4 | 1.63 |
| SET | operating points | 14 | 0 | 14 | 1.4 | 1.3 | 1.93 |
| SET | all | 595 | 11 | 1394 | 1017.2 | 577.0 | 1.13 |
| timing sweeps | sweep points | 575 | 0 | 9199 | 625.0 | 320.7 | 1.03 |
| timing sweeps | grid probes | 253 | 0 | 3585 | 270.0 | 137.1 | 1.02 |
| timing sweeps | pin capacitance | 34 | 0 | 34 | 4.6 | 2.5 | 1.10 |
| timing sweeps | all | 862 | 0 | 12818 | 899.6 | 460.3 | 1.02 |
| unseen points | unseen reference runs | 130 | 0 | 2934 | 282.7 | 143.2 | 1.01 |
| unseen points | all | 130 | 0 | 2934 | 282.7 | 143.2 | 1.01 |
| timed paths | path reference runs | 5 | 0 | 5 | 6.1 | 6.1 | 2.00 |
| timed paths | all | 5 | 0 | 5 | 6.1 | 6.1 | 2.00 |
| plain netlists | sweep points | 259 | 0 | 4621 | 362.5 | 184.5 | 1.02 |
| plain netlists | pin capacitance | 34 | 0 | 34 | 4.9 | 2.6 | 1.05 |
| plain netlists | all | 293 | 0 | 4655 | 367.5 | 187.1 | 1.02 |
| all | all | 1901 | 11 | 21822 | 2589.5 | 1390.1 | 1.07 |

The job took 1405.1 s; 1390.1 s of it had an ngspice process running, and 15.0 s had none (extraction and LVS, OpenSTA, Yosys, fitting and writing).

## SET of inv_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=1 | 86.000 (85.941) | 85.9394 | 117.200 | 2.600e-09 | 9.09-254.23 | 10 | written |
| Y=1 | A=0 | 40.500 (40.430) | 40.4293 | 71.700 | 1.690e-09 | 18.60-402.41 | 13 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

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
| Y=0 | 44 | 0.24 (1.31 ps at 92.686 fC) | 1.31 ps at 92.686 fC | 5.21 (10.41 ps at 87.000 fC) | 5.04 (10.08 ps at 87.000 fC) | 0.00 (0.02 ps at 117.200 fC) |
| Y=1 | 53 | 0.09 (0.52 ps at 43.000 fC) | 0.83 ps at 50.529 fC | 5.88 (19.41 ps at 41.320 fC) | 6.00 (16.14 ps at 41.020 fC) | 0.00 (0.01 ps at 71.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 13 | 7 | 20 | 0 | 10 | 46 |
| Y=1 | 11 | 7 | 18 | 0 | 10 | 55 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 6.4320e-23 | 9.8235e-22 | 0.0655 | 1.7e-12 | 6.4534e-23 | -0.33 % | 0.22 % | pass |
| Y=1 | 6.6587e-20 | 5.2704e-19 | 0.1263 | 1.1e-14 | 6.6594e-20 | -0.01 % | 0.03 % | pass |
| cell | 3.3326e-20 | - | - | - | 3.3329e-20 | -0.01 % | 0.03 % | pass |

## SET of nor3_2 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1 | 169.375 (169.375) | 169.3704 | 200.575 | 6.210e-09 | 1.96-169.23 | 13 | written |
| Y=1 | A=0 B=0 C=0 | 45.875 (45.824) | 45.8259 | 77.075 | 5.265e-09 | 21.62-607.91 | 11 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1: 169.375; A=0 B=1 C=0: above 169.375; A=0 B=1 C=1: above 169.375; A=1 B=0 C=0: above 169.375; A=1 B=0 C=1: above 169.375; A=1 B=1 C=0: above 169.375; A=1 B=1 C=1: above 169.375 | within 0.2 | A | B=0 C=0 |
| Y=1 | A=0 B=0 C=0: 45.875 | within 0.2 | A | B=0 C=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (p, 0.1350, off), X2 (n, 0.0877, off), X4 (n, 0.0877, off), X5 (n, 0.0877, off), X6 (n, 0.0877, off), X7 (n, 0.0877), X8 (n, 0.0877), X10 (p, 0.1350, off) | 0.6210 | 0.2700 (0.43) |
| Y=1 | X0 (p, 0.1350), X2 (n, 0.0877, off), X4 (n, 0.0877, off), X5 (n, 0.0877, off), X6 (n, 0.0877, off), X7 (n, 0.0877, off), X8 (n, 0.0877, off), X10 (p, 0.1350) | 0.5265 | 0.5265 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 54 | 0.06 (0.39 ps at 189.432 fC) | 0.39 ps at 189.432 fC | 5.74 (11.48 ps at 171.035 fC) | 4.98 (9.97 ps at 170.195 fC) | 0.00 (0.02 ps at 187.204 fC) |
| Y=1 | 48 | 0.24 (0.49 ps at 45.885 fC) | 2.33 ps at 51.446 fC | 5.60 (23.03 ps at 46.535 fC) | 6.32 (18.29 ps at 46.175 fC) | 0.00 (0.09 ps at 77.075 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 15 | 7 | 22 | 6 | 10 | 56 |
| Y=1 | 11 | 7 | 18 | 0 | 10 | 50 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 4.0678e-28 | 1.0613e-26 | 0.0383 | 1.1e-14 | 4.0627e-28 | +0.12 % | 0.11 % | pass |
| Y=1 | 1.4709e-19 | 7.4268e-19 | 0.1981 | 1.1e-14 | 1.4723e-19 | -0.10 % | 0.10 % | pass |
| cell | 7.3546e-20 | - | - | - | 7.3617e-20 | -0.10 % | 0.10 % | pass |

## SET of a2bb2oi_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A1_N=0 A2_N=1 B1=1 B2=1 | 57.375 (57.352) | 57.3513 | 88.575 | 8.775e-10 | 9.10-351.33 | 12 | written |
| Y=1 | A1_N=0 A2_N=1 B1=1 B2=0 | 27.750 (27.734) | 27.7338 | 58.950 | 1.755e-09 | 13.77-669.38 | 10 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A1_N=0 A2_N=0 B1=0 B2=0: 87.000; A1_N=0 A2_N=0 B1=0 B2=1: above 87.000; A1_N=0 A2_N=0 B1=1 B2=0: 87.000; A1_N=0 A2_N=0 B1=1 B2=1: above 87.000; A1_N=0 A2_N=1 B1=1 B2=1: 57.375; A1_N=1 A2_N=0 B1=1 B2=1: 57.375; A1_N=1 A2_N=1 B1=1 B2=1: 57.375 | >= 29.625 | A1_N | A2_N=0 B1=0 B2=0 |
| Y=1 | A1_N=0 A2_N=1 B1=0 B2=0: 32.500; A1_N=0 A2_N=1 B1=0 B2=1: 28.250; A1_N=0 A2_N=1 B1=1 B2=0: 27.750; A1_N=1 A2_N=0 B1=0 B2=0: above 27.750; A1_N=1 A2_N=0 B1=0 B2=1: above 27.750; A1_N=1 A2_N=0 B1=1 B2=0: 27.750; A1_N=1 A2_N=1 B1=0 B2=0: above 27.750; A1_N=1 A2_N=1 B1=0 B2=1: above 27.750; A1_N=1 A2_N=1 B1=1 B2=0: 27.750 | >= 4.750 | A1_N | A2_N=0 B1=0 B2=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X4 (p, 0.3400), X5 (n, 0.0877), X6 (n, 0.0877, off) | 0.0877 | 0.0000 (0.00) |
| Y=1 | X4 (p, 0.3400), X5 (n, 0.0877, off), X6 (n, 0.0877, off) | 0.1755 | 0.1755 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 51 | 0.10 (0.96 ps at 68.518 fC) | 0.96 ps at 68.518 fC | 7.51 (18.14 ps at 58.035 fC) | 8.07 (17.13 ps at 57.875 fC) | 0.00 (0.00 ps at 75.204 fC) |
| Y=1 | 45 | 0.12 (2.25 ps at 38.893 fC) | 2.25 ps at 38.893 fC | 7.20 (32.16 ps at 28.410 fC) | 8.70 (22.89 ps at 27.970 fC) | 0.00 (0.01 ps at 58.950 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 11 | 7 | 18 | 54 | 10 | 53 |
| Y=1 | 9 | 7 | 16 | 46 | 10 | 47 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 2.2571e-21 | 2.2671e-20 | 0.0996 | 1.1e-14 | 2.2558e-21 | +0.06 % | 0.04 % | pass |
| Y=1 | 8.0884e-19 | 3.5937e-18 | 0.2251 | 2.3e-13 | 8.0751e-19 | +0.16 % | 0.08 % | pass |
| cell | 4.0555e-19 | - | - | - | 4.0488e-19 | +0.16 % | 0.08 % | pass |

## SET of mux2i_4 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A0=0 A1=1 S=1 | 227.750 (227.664) | 227.6640 | 258.950 | 1.097e-08 | 8.62-143.81 | 12 | written |
| Y=1 | A0=0 A1=1 S=0 | 110.250 (110.223) | 110.2288 | 141.450 | 1.097e-08 | 7.19-300.57 | 12 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A0=0 A1=1 S=1: 227.750; A0=1 A1=0 S=0: above 227.750; A0=1 A1=1 S=0: above 227.750; A0=1 A1=1 S=1: above 227.750 | within 0.2 | A0 | A1=0 S=0 |
| Y=1 | A0=0 A1=0 S=0: 118.000; A0=0 A1=0 S=1: 117.875; A0=0 A1=1 S=0: 110.250; A0=1 A1=0 S=1: above 110.250 | >= 7.750 | A0 | A1=0 S=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (n, 0.0877), X1 (n, 0.1690), X3 (p, 0.1350, off), X4 (p, 0.1350), X9 (p, 0.1350), X13 (p, 0.1350), X14 (n, 0.0877, off), X15 (n, 0.0877, off), X18 (p, 0.2600, off), X21 (n, 0.0877, off), X22 (n, 0.0877), X23 (p, 0.1350, off), X25 (n, 0.0877), X27 (p, 0.1350, off), X31 (p, 0.2600), X33 (n, 0.1690, off) | 1.0973 | 0.6650 (0.61) |
| Y=1 | X0 (n, 0.0877), X1 (n, 0.1690), X3 (p, 0.1350, off), X4 (p, 0.1350), X9 (p, 0.1350), X13 (p, 0.1350), X14 (n, 0.0877, off), X15 (n, 0.0877, off), X18 (p, 0.2600, off), X21 (n, 0.0877, off), X22 (n, 0.0877), X23 (p, 0.1350, off), X25 (n, 0.0877), X27 (p, 0.1350, off), X31 (p, 0.2600), X33 (n, 0.1690, off) | 1.0973 | 0.4323 (0.39) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 51 | 0.08 (0.16 ps at 228.950 fC) | 0.16 ps at 228.950 fC | 4.43 (8.85 ps at 229.410 fC) | 3.77 (7.54 ps at 228.950 fC) | 0.00 (0.00 ps at 245.579 fC) |
| Y=1 | 50 | 0.31 (0.62 ps at 110.260 fC) | 0.73 ps at 115.821 fC | 7.29 (14.59 ps at 110.875 fC) | 7.50 (14.99 ps at 110.875 fC) | 0.00 (0.02 ps at 128.079 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 15 | 7 | 22 | 3 | 10 | 53 |
| Y=1 | 13 | 7 | 20 | 29 | 10 | 52 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 2 of 40 | -1.854e-31 | 2.568e-33 |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 1.2191e-31 | 3.3968e-30 | 0.0359 | 1.1e-14 | 1.2184e-31 | +0.05 % | 0.08 % | pass |
| Y=1 | 1.0303e-23 | 1.1564e-22 | 0.0891 | 1.1e-14 | 1.0294e-23 | +0.09 % | 0.29 % | pass |
| cell | 5.1515e-24 | - | - | - | 5.1470e-24 | +0.09 % | 0.29 % | pass |

## SET of fa_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| COUT=0 | A=0 B=0 CIN=0 | 110.750 (110.629) | 110.6295 | 141.950 | 2.600e-09 | 16.63-264.90 | 11 | written |
| COUT=1 | A=1 B=1 CIN=1 | 63.500 (63.418) | 63.4154 | 94.700 | 1.690e-09 | 23.60-459.13 | 9 | written |
| SUM=0 | A=1 B=1 CIN=0 | 112.500 (112.480) | 112.4794 | 143.700 | 2.600e-09 | 7.31-279.96 | 13 | written |
| SUM=1 | A=0 B=0 CIN=1 | 63.625 (63.586) | 63.5851 | 94.825 | 1.690e-09 | 16.12-470.64 | 10 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| COUT=0 | A=0 B=0 CIN=0: 110.750; A=0 B=0 CIN=1: above 110.750; A=0 B=1 CIN=0: above 110.750; A=1 B=0 CIN=0: above 110.750 | within 0.2 | A | B=0 CIN=1 |
| COUT=1 | A=0 B=1 CIN=1: 63.625; A=1 B=0 CIN=1: 63.625; A=1 B=1 CIN=0: 63.625; A=1 B=1 CIN=1: 63.500 | within 0.2 | A | B=0 CIN=1 |
| SUM=0 | A=0 B=0 CIN=0: 113.625; A=0 B=1 CIN=1: 112.750; A=1 B=0 CIN=1: 112.750; A=1 B=1 CIN=0: 112.500 | 1.125 | A | B=0 CIN=0 |
| SUM=1 | A=0 B=0 CIN=1: 63.625; A=0 B=1 CIN=0: 63.625; A=1 B=0 CIN=0: 63.625; A=1 B=1 CIN=1: above 63.625 | within 0.2 | A | B=0 CIN=0 |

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
| COUT=0 | 47 | 0.02 (0.04 ps at 110.760 fC) | 0.08 ps at 136.379 fC | 4.54 (11.51 ps at 111.750 fC) | 4.55 (9.62 ps at 111.410 fC) | 0.00 (0.01 ps at 128.579 fC) |
| COUT=1 | 42 | 0.02 (0.13 ps at 65.979 fC) | 0.13 ps at 65.979 fC | 5.15 (19.87 ps at 64.320 fC) | 5.35 (16.86 ps at 64.020 fC) | 0.00 (0.01 ps at 81.329 fC) |
| SUM=0 | 53 | 0.10 (0.19 ps at 112.510 fC) | 0.19 ps at 112.510 fC | 7.44 (15.62 ps at 113.160 fC) | 7.61 (15.98 ps at 113.160 fC) | 0.00 (0.02 ps at 143.700 fC) |
| SUM=1 | 45 | 0.04 (0.22 ps at 65.545 fC) | 0.23 ps at 66.041 fC | 6.32 (21.37 ps at 64.285 fC) | 6.97 (16.70 ps at 63.938 fC) | 0.00 (0.01 ps at 81.454 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| COUT=0 | 13 | 7 | 20 | 3 | 10 | 49 |
| COUT=1 | 11 | 7 | 18 | 36 | 10 | 44 |
| SUM=0 | 13 | 7 | 20 | 42 | 10 | 55 |
| SUM=1 | 11 | 7 | 18 | 25 | 10 | 47 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| COUT=0 | 0 of 40 | - | - |
| COUT=1 | 0 of 40 | - | - |
| SUM=0 | 0 of 40 | - | - |
| SUM=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| COUT=0 | 2.0392e-24 | 2.5452e-23 | 0.0801 | 1.1e-14 | 2.0360e-24 | +0.16 % | 0.42 % | pass |
| COUT=1 | 2.7879e-21 | 1.7680e-20 | 0.1577 | 1.1e-14 | 2.7837e-21 | +0.15 % | 0.29 % | pass |
| SUM=0 | 1.6537e-24 | 1.9658e-23 | 0.0841 | 1.1e-14 | 1.6537e-24 | +0.00 % | 0.01 % | pass |
| SUM=1 | 2.7297e-21 | 1.7357e-20 | 0.1573 | 1.1e-14 | 2.7241e-21 | +0.20 % | 0.48 % | pass |
| cell | 2.7606e-21 | - | - | - | 2.7558e-21 | +0.18 % | 0.39 % | pass |

## SET of clkbuf_8 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| X=0 | A=0 | 389.625 (389.562) | 389.5605 | 420.825 | 1.120e-08 | 4.61-100.16 | 13 | written |
| X=1 | A=1 | 256.500 (256.473) | 256.4726 | 287.700 | 4.704e-09 | 3.47-116.59 | 13 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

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
| X=0 | 54 | 0.10 (0.19 ps at 389.719 fC) | 0.19 ps at 389.719 fC | 2.69 (5.37 ps at 391.285 fC) | 2.27 (4.54 ps at 390.825 fC) | 0.01 (0.03 ps at 420.825 fC) |
| X=1 | 53 | 0.02 (0.05 ps at 256.510 fC) | 0.05 ps at 256.510 fC | 3.74 (7.47 ps at 258.160 fC) | 3.25 (6.50 ps at 257.500 fC) | 0.00 (0.00 ps at 287.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| X=0 | 17 | 7 | 24 | 0 | 10 | 56 |
| X=1 | 17 | 7 | 24 | 0 | 10 | 55 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| X=0 | 0 of 40 | - | - |
| X=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sky130 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| X=0 | 2.1129e-42 | 1.4568e-40 | 0.0145 | 1.1e-14 | 2.1043e-42 | +0.41 % | 0.99 % | pass |
| X=1 | 4.2453e-34 | 2.0906e-32 | 0.0203 | 1.1e-14 | 4.2409e-34 | +0.11 % | 0.17 % | pass |
| cell | 2.1227e-34 | - | - | - | 2.1204e-34 | +0.11 % | 0.17 % | pass |

## Pohit's speed-up on each SET state

The transients that built each state's written model (the coarse bisection of its vector and the samples) beside the 150 direct charges of a dense sweep of Q that a user would otherwise run; their ratio is Pohit's speed-up. The search over the other vectors is given beside it; the two checks (finer bisection, playback) are not counted on either side.

| cell | pin=state | model transients | other vectors' search | dense sweep | speed-up |
|---|---|---|---|---|---|
| inv_1 | Y=0 | 20 | 0 | 150 | 7.5 |
| inv_1 | Y=1 | 18 | 0 | 150 | 8.3 |
| nor3_2 | Y=0 | 22 | 6 | 150 | 6.8 |
| nor3_2 | Y=1 | 18 | 0 | 150 | 8.3 |
| a2bb2oi_1 | Y=0 | 18 | 54 | 150 | 8.3 |
| a2bb2oi_1 | Y=1 | 16 | 46 | 150 | 9.4 |
| mux2i_4 | Y=0 | 22 | 3 | 150 | 6.8 |
| mux2i_4 | Y=1 | 20 | 29 | 150 | 7.5 |
| fa_1 | COUT=0 | 20 | 3 | 150 | 7.5 |
| fa_1 | COUT=1 | 18 | 36 | 150 | 8.3 |
| fa_1 | SUM=0 | 20 | 42 | 150 | 7.5 |
| fa_1 | SUM=1 | 18 | 25 | 150 | 8.3 |
| clkbuf_8 | X=0 | 24 | 0 | 150 | 6.2 |
| clkbuf_8 | X=1 | 24 | 0 | 150 | 6.2 |

## SET run time (2 workers)

Wall time of each cell's SET (bisections, samples, finer-bisection check, playback) on 2 worker threads, against the summed wall time of its ngspice processes (each process loads the models and runs its transients). Their ratio, summed process time / (wall time x workers), is the share of the workers' time spent inside ngspice. Decks answered from the point store are counted apart: they ran before, in an interrupted run that this one resumes, or in this run (a strike of the search over vectors at a charge that the vector's bisection then runs again is the same deck).

| cell | wall s | ngspice processes | summed ngspice s | share inside ngspice | transients outside the two checks | decks reused from the point store |
|---|---|---|---|---|---|---|
| inv_1 | 10.9 | 50 | 16.5 | 0.75 | 38 | 0 |
| nor3_2 | 43.4 | 58 | 75.3 | 0.87 | 40 | 0 |
| a2bb2oi_1 | 53.7 | 141 | 96.8 | 0.90 | 34 | 5 |
| mux2i_4 | 149.0 | 85 | 252.3 | 0.85 | 42 | 1 |
| fa_1 | 278.7 | 201 | 487.2 | 0.87 | 76 | 5 |
| clkbuf_8 | 47.4 | 60 | 89.2 | 0.94 | 48 | 0 |
| all | 583.2 | 595 | 1017.2 | 0.87 | 278 | 11 |

## Ranking by gate SER (the specification, section 4.4)

Highest SER first: the cell most easily upset first. SER = integral of Ppulse(W) Platch(W) dW, only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not; a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2). F, K and Qs are borrowed values of Pulse-width generation probability for gate SER, section 4.1, not sky130 data; so are the latch window and clock period of Platch; A is each state's own.

| rank | cell | SER 1/s | unmasked rate 1/s | masking ratio | least Qcrit fC | at pin=state | vector | SER by state 1/s |
|---|---|---|---|---|---|---|---|---|
| 1 | a2bb2oi_1 | 4.055e-19 | 1.808e-18 | 0.2243 | 27.750 | Y=1 | A1_N=0 A2_N=1 B1=1 B2=0 | Y=0: 2.257e-21; Y=1: 8.088e-19 |
| 2 | nor3_2 | 7.355e-20 | 3.713e-19 | 0.1981 | 45.875 | Y=1 | A=0 B=0 C=0 | Y=0: 4.068e-28; Y=1: 1.471e-19 |
| 3 | inv_1 | 3.333e-20 | 2.640e-19 | 0.1262 | 40.500 | Y=1 | A=0 | Y=0: 6.432e-23; Y=1: 6.659e-20 |
| 4 | fa_1 | 2.761e-21 | 1.754e-20 | 0.1574 | 63.500 | COUT=1 | A=1 B=1 CIN=1 | COUT=0: 2.039e-24; COUT=1: 2.788e-21; SUM=0: 1.654e-24; SUM=1: 2.730e-21 |
| 5 | mux2i_4 | 5.152e-24 | 5.782e-23 | 0.0891 | 110.250 | Y=1 | A0=0 A1=1 S=0 | Y=0: 1.219e-31; Y=1: 1.030e-23 |
| 6 | clkbuf_8 | 2.123e-34 | 1.045e-32 | 0.0203 | 256.500 | X=1 | A=1 | X=0: 2.113e-42; X=1: 4.245e-34 |

## Timing groups and side vectors (the specification, section 5)

Each group's table is the entry-wise worst over its sense's side vectors (criterion `max`); a non-unate pin has a positive_unate and a negative_unate group. Worst: the vector that gave a table's worst entries, with how many of its entries it gave. Spread: the largest difference between vectors over a table's entries, named where it exceeds the unseen bound (max(5 % of the larger, 2 ps); the specification, section 9).

| cell | group | vectors run | worst by table | spread beyond the unseen bound |
|---|---|---|---|---|
| inv_1 | A->Y negative_unate | (none) | cell_rise: (none) (195); cell_fall: (none) (195); rise_transition: (none) (195); fall_transition: (none) (195) | - |
| nand2_1 | A->Y negative_unate | B=1 | cell_rise: B=1 (143); cell_fall: B=1 (143); rise_transition: B=1 (143); fall_transition: B=1 (143) | - |
| nand2_1 | B->Y negative_unate | A=1 | cell_rise: A=1 (132); cell_fall: A=1 (132); rise_transition: A=1 (132); fall_transition: A=1 (132) | - |
| nor3_2 | A->Y negative_unate | B=0 C=0 | cell_rise: B=0 C=0 (99); cell_fall: B=0 C=0 (99); rise_transition: B=0 C=0 (99); fall_transition: B=0 C=0 (99) | - |
| nor3_2 | B->Y negative_unate | A=0 C=0 | cell_rise: A=0 C=0 (108); cell_fall: A=0 C=0 (108); rise_transition: A=0 C=0 (108); fall_transition: A=0 C=0 (108) | - |
| nor3_2 | C->Y negative_unate | A=0 B=0 | cell_rise: A=0 B=0 (143); cell_fall: A=0 B=0 (143); rise_transition: A=0 B=0 (143); fall_transition: A=0 B=0 (143) | - |
| a2bb2oi_1 | A1_N->Y positive_unate | A2_N=0 B1=0 B2=0; A2_N=0 B1=0 B2=1; A2_N=0 B1=1 B2=0 | cell_rise: A2_N=0 B1=0 B2=1 (56); cell_fall: A2_N=0 B1=0 B2=1 (56); rise_transition: A2_N=0 B1=0 B2=1 (56); fall_transition: A2_N=0 B1=0 B2=1 (56) | cell_rise 315.85 ps at slew 23.1 ps, load 69.59 fF; rise_transition 401.78 ps at slew 10.0 ps, load 69.59 fF |
| a2bb2oi_1 | A2_N->Y positive_unate | A1_N=0 B1=0 B2=0; A1_N=0 B1=0 B2=1; A1_N=0 B1=1 B2=0 | cell_rise: A1_N=0 B1=0 B2=1 (63); cell_fall: A1_N=0 B1=0 B2=1 (63); rise_transition: A1_N=0 B1=0 B2=1 (63); fall_transition: A1_N=0 B1=0 B2=1 (63) | cell_rise 316.09 ps at slew 23.1 ps, load 69.59 fF; rise_transition 401.80 ps at slew 53.1 ps, load 69.59 fF |
| a2bb2oi_1 | B1->Y negative_unate | A1_N=0 A2_N=1 B2=1; A1_N=1 A2_N=0 B2=1; A1_N=1 A2_N=1 B2=1 | cell_rise: A1_N=0 A2_N=1 B2=1 (45), A1_N=1 A2_N=0 B2=1 (18); cell_fall: A1_N=0 A2_N=1 B2=1 (39), A1_N=1 A2_N=0 B2=1 (14), A1_N=1 A2_N=1 B2=1 (10); rise_transition: A1_N=0 A2_N=1 B2=1 (52), A1_N=1 A2_N=1 B2=1 (6), A1_N=1 A2_N=0 B2=1 (5); fall_transition: A1_N=0 A2_N=1 B2=1 (55), A1_N=1 A2_N=0 B2=1 (8) | - |
| a2bb2oi_1 | B2->Y negative_unate | A1_N=0 A2_N=1 B1=1; A1_N=1 A2_N=0 B1=1; A1_N=1 A2_N=1 B1=1 | cell_rise: A1_N=0 A2_N=1 B1=1 (63), A1_N=1 A2_N=0 B1=1 (47); cell_fall: A1_N=0 A2_N=1 B1=1 (58), A1_N=1 A2_N=0 B1=1 (31), A1_N=1 A2_N=1 B1=1 (21); rise_transition: A1_N=0 A2_N=1 B1=1 (84), A1_N=1 A2_N=0 B1=1 (17), A1_N=1 A2_N=1 B1=1 (9); fall_transition: A1_N=0 A2_N=1 B1=1 (77), A1_N=1 A2_N=0 B1=1 (33) | - |
| mux2i_4 | A0->Y negative_unate | A1=0 S=0; A1=1 S=0 | cell_rise: A1=1 S=0 (108); cell_fall: A1=0 S=0 (108); rise_transition: A1=0 S=0 (108); fall_transition: A1=1 S=0 (108) | cell_rise 77.54 ps at slew 1500.0 ps, load 0.50 fF; cell_fall 64.62 ps at slew 1500.0 ps, load 0.50 fF; rise_transition 70.91 ps at slew 1500.0 ps, load 0.50 fF; fall_transition 53.87 ps at slew 1500.0 ps, load 0.50 fF |
| mux2i_4 | A1->Y negative_unate | A0=0 S=1; A0=1 S=1 | cell_rise: A0=1 S=1 (108); cell_fall: A0=0 S=1 (108); rise_transition: A0=0 S=1 (108); fall_transition: A0=1 S=1 (108) | cell_rise 83.21 ps at slew 1500.0 ps, load 0.50 fF; cell_fall 63.92 ps at slew 1500.0 ps, load 0.50 fF; rise_transition 69.47 ps at slew 1500.0 ps, load 0.50 fF; fall_transition 59.52 ps at slew 1500.0 ps, load 0.50 fF |
| mux2i_4 | S->Y positive_unate | A0=1 A1=0 | cell_rise: A0=1 A1=0 (49); cell_fall: A0=1 A1=0 (49); rise_transition: A0=1 A1=0 (49); fall_transition: A0=1 A1=0 (49) | - |
| mux2i_4 | S->Y negative_unate | A0=0 A1=1 | cell_rise: A0=0 A1=1 (81); cell_fall: A0=0 A1=1 (81); rise_transition: A0=0 A1=1 (81); fall_transition: A0=0 A1=1 (81) | - |
| fa_1 | A->COUT positive_unate | B=0 CIN=1; B=1 CIN=0 | cell_rise: B=0 CIN=1 (44), B=1 CIN=0 (12); cell_fall: B=0 CIN=1 (56); rise_transition: B=1 CIN=0 (42), B=0 CIN=1 (14); fall_transition: B=0 CIN=1 (32), B=1 CIN=0 (24) | - |
| fa_1 | B->COUT positive_unate | A=0 CIN=1; A=1 CIN=0 | cell_rise: A=1 CIN=0 (56); cell_fall: A=0 CIN=1 (56); rise_transition: A=0 CIN=1 (35), A=1 CIN=0 (21); fall_transition: A=1 CIN=0 (31), A=0 CIN=1 (25) | cell_fall 143.56 ps at slew 1500.0 ps, load 8.85 fF |
| fa_1 | CIN->COUT positive_unate | A=0 B=1; A=1 B=0 | cell_rise: A=0 B=1 (35), A=1 B=0 (21); cell_fall: A=0 B=1 (56); rise_transition: A=0 B=1 (50), A=1 B=0 (6); fall_transition: A=1 B=0 (44), A=0 B=1 (12) | - |
| fa_1 | A->SUM positive_unate | B=0 CIN=0; B=1 CIN=1 | cell_rise: B=1 CIN=1 (56); cell_fall: B=0 CIN=0 (56); rise_transition: B=1 CIN=1 (56); fall_transition: B=0 CIN=0 (56) | cell_fall 200.91 ps at slew 10.0 ps, load 155.65 fF |
| fa_1 | A->SUM negative_unate | B=0 CIN=1; B=1 CIN=0 | cell_rise: B=0 CIN=1 (48), B=1 CIN=0 (1); cell_fall: B=0 CIN=1 (49); rise_transition: B=0 CIN=1 (35), B=1 CIN=0 (14); fall_transition: B=1 CIN=0 (35), B=0 CIN=1 (14) | - |
| fa_1 | B->SUM positive_unate | A=0 CIN=0; A=1 CIN=1 | cell_rise: A=1 CIN=1 (56); cell_fall: A=0 CIN=0 (56); rise_transition: A=1 CIN=1 (56); fall_transition: A=0 CIN=0 (56) | cell_fall 227.41 ps at slew 1500.0 ps, load 155.65 fF |
| fa_1 | B->SUM negative_unate | A=0 CIN=1; A=1 CIN=0 | cell_rise: A=0 CIN=1 (49); cell_fall: A=0 CIN=1 (46), A=1 CIN=0 (3); rise_transition: A=0 CIN=1 (29), A=1 CIN=0 (20); fall_transition: A=1 CIN=0 (35), A=0 CIN=1 (14) | cell_rise 134.53 ps at slew 1500.0 ps, load 22.97 fF; cell_fall 62.61 ps at slew 23.1 ps, load 1.30 fF |
| fa_1 | CIN->SUM positive_unate | A=0 B=0; A=1 B=1 | cell_rise: A=1 B=1 (63); cell_fall: A=0 B=0 (63); rise_transition: A=1 B=1 (63); fall_transition: A=0 B=0 (63) | cell_rise 87.50 ps at slew 1500.0 ps, load 3.39 fF; cell_fall 302.04 ps at slew 1500.0 ps, load 155.65 fF |
| fa_1 | CIN->SUM negative_unate | A=0 B=1; A=1 B=0 | cell_rise: A=0 B=1 (49); cell_fall: A=0 B=1 (49); rise_transition: A=1 B=0 (49); fall_transition: A=0 B=1 (49) | - |
| clkbuf_8 | A->X positive_unate | (none) | cell_rise: (none) (70); cell_fall: (none) (70); rise_transition: (none) (70); fall_transition: (none) (70) | - |

Grid refinement (pohit/timing/grid.py), in rounds (at most 4): at the centre of every cell of the grid not probed before (the first round: every cell of the kit's grid; each later round: the cells the last round's splits made) run the vectors that give the group's table (the worst over its vectors) at one of the cell's corners; a cell whose centre, the worst over those runs, misses half the base unseen bound against the table's bilinear value is split on the axis its edge probes name, and every vector then runs at the added points. Split: the first round's kit intervals by their index, each later round's added index value (ns or pF) after its round (r2:, r3:, ...). Cells not probed: cells a split of the last round allowed made, which no round probed. The kit median compares only at the kit's own points.

| cell | group | kit grid | written grid | rounds | slew split | load split | cells not probed | probe runs | added runs |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A->Y negative_unate | 7x7 | 13x15 | 4 | 2, 3, 4, 5, r2:0.863057, r3:1.28769 | 2, 3, 4, r2:0.000917585, r2:0.00245025, r2:0.00505415, r2:0.0134963, r2:0.124586 | 0 | 664 | 292 |
| nand2_1 | A->Y negative_unate | 7x7 | 13x11 | 3 | 2, 3, 4, 5, r2:0.863057, r2:1.28769 | 3, 4, r2:0.00239157, r2:0.00629723 | 0 | 468 | 188 |
| nand2_1 | B->Y negative_unate | 7x7 | 12x11 | 3 | 2, 3, 4, 5, r2:0.863057 | r2:0.00239157, r2:0.00629723, r2:0.0165812, r2:0.0436599 | 0 | 448 | 166 |
| nor3_2 | A->Y negative_unate | 7x7 | 11x9 | 3 | 2, 3, 4, 5 | r2:0.0274872, r2:0.0656106 | 0 | 352 | 100 |
| nor3_2 | B->Y negative_unate | 7x7 | 12x9 | 3 | 2, 3, 4, 5, r2:0.863057 | r2:0.0274872, r2:0.0656106 | 0 | 392 | 118 |
| nor3_2 | C->Y negative_unate | 7x7 | 13x11 | 3 | 2, 3, 4, 5, r2:0.863057, r2:1.28769 | r2:0.00482436, r2:0.0115156, r2:0.0274872, r2:0.0656106 | 0 | 532 | 188 |
| a2bb2oi_1 | A1_N->Y positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 100 | 42 |
| a2bb2oi_1 | A2_N->Y positive_unate | 7x7 | 9x7 | 2 | 3, 5 | - | 0 | 132 | 84 |
| a2bb2oi_1 | B1->Y negative_unate | 7x7 | 9x7 | 2 | 4, 5 | - | 0 | 303 | 84 |
| a2bb2oi_1 | B2->Y negative_unate | 7x7 | 11x10 | 3 | 2, 3, 4, 5 | r2:0.00966352, r2:0.0219988, r2:0.0500797 | 0 | 757 | 366 |
| mux2i_4 | A0->Y negative_unate | 7x7 | 12x9 | 3 | 2, 3, 4, 5, r2:0.863057 | 5, r2:0.0485029 | 0 | 704 | 236 |
| mux2i_4 | A1->Y negative_unate | 7x7 | 12x9 | 3 | 2, 3, 4, 5, r2:0.863057 | 5, r2:0.0485029 | 0 | 696 | 236 |
| mux2i_4 | S->Y positive_unate | 7x7 | 7x7 | 1 | - | - | 0 | 72 | 0 |
| mux2i_4 | S->Y negative_unate | 7x7 | 9x9 | 3 | 4, 5 | r2:0.0485029, r2:0.130587 | 0 | 244 | 64 |
| fa_1 | A->COUT positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 181 | 28 |
| fa_1 | B->COUT positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 188 | 28 |
| fa_1 | CIN->COUT positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 198 | 28 |
| fa_1 | A->SUM positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 104 | 28 |
| fa_1 | A->SUM negative_unate | 7x7 | 7x7 | 1 | - | - | 0 | 116 | 0 |
| fa_1 | B->SUM positive_unate | 7x7 | 8x7 | 2 | 5 | - | 0 | 108 | 28 |
| fa_1 | B->SUM negative_unate | 7x7 | 7x7 | 1 | - | - | 0 | 120 | 0 |
| fa_1 | CIN->SUM positive_unate | 7x7 | 9x7 | 3 | 5, r2:0.863057 | - | 0 | 136 | 56 |
| fa_1 | CIN->SUM negative_unate | 7x7 | 7x7 | 1 | - | - | 0 | 108 | 0 |
| clkbuf_8 | A->X positive_unate | 7x7 | 10x7 | 2 | 3, 4, 5 | - | 0 | 172 | 42 |
| all | | | | | | | | 7295 | 2402 |

Points run per cell (each point one transient of one input edge):

| cell | kit grid | refinement (probes and added points) | pin capacitance and reruns | wall s |
|---|---|---|---|---|
| inv_1 | 98 | 762 | 2 + 27 reruns | 6.7 |
| nand2_1 | 196 | 1022 | 4 + 5 reruns | 12.6 |
| nor3_2 | 294 | 1322 | 6 + 43 reruns | 40.6 |
| a2bb2oi_1 | 1176 | 1648 | 8 + 54 reruns | 67.9 |
| mux2i_4 | 588 | 1900 | 6 + 8 reruns | 124.2 |
| fa_1 | 1764 | 1404 | 6 + 150 reruns | 199.8 |
| clkbuf_8 | 98 | 200 | 2 + 25 reruns | 10.4 |

## Kit median (the specification, section 9, kit_median_extracted)

Kit median gate (the specification, section 9): limit 10% on the median per cell (its table entries; its pin capacitance entries) and over the library's table entries

| scope | entries | median % | worst % | worst at | verdict |
|---|---|---|---|---|---|
| cell sky130_fd_sc_hd__inv_1 | 196 | 8.64 | 170.53 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nand2_1 | 392 | 8.89 | 43.46 | sky130_fd_sc_hd__nand2_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nor3_2 | 588 | 4.05 | 4688.04 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__a2bb2oi_1 | 784 | 5.54 | 36.63 | sky130_fd_sc_hd__a2bb2oi_1 B2->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__fa_1 | 1764 | 8.89 | 18.36 | sky130_fd_sc_hd__fa_1 CIN->SUM positive_unate cell_rise[6][0] | pass |
| cell sky130_fd_sc_hd__clkbuf_8 | 196 | 5.45 | 20.40 | sky130_fd_sc_hd__clkbuf_8 A->X rise_transition[1][6] | pass |
| pin capacitance of sky130_fd_sc_hd__inv_1 | 3 | 5.33 | 5.61 | sky130_fd_sc_hd__inv_1 pin A fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nand2_1 | 6 | 5.86 | 9.89 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nor3_2 | 9 | 1.66 | 8.01 | sky130_fd_sc_hd__nor3_2 pin C fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__a2bb2oi_1 | 12 | 4.88 | 11.12 | sky130_fd_sc_hd__a2bb2oi_1 pin A2_N fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__fa_1 | 9 | 4.11 | 6.11 | sky130_fd_sc_hd__fa_1 pin CIN rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__clkbuf_8 | 3 | 3.00 | 4.70 | sky130_fd_sc_hd__clkbuf_8 pin A rise_capacitance | pass |
| cell_rise | 980 | 9.62 | 60.13 | sky130_fd_sc_hd__inv_1 A->Y cell_rise[6][0] | reported |
| cell_fall | 980 | 4.82 | 4688.04 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | reported |
| rise_transition | 980 | 9.01 | 38.91 | sky130_fd_sc_hd__inv_1 A->Y rise_transition[0][0] | reported |
| fall_transition | 980 | 5.81 | 19.90 | sky130_fd_sc_hd__nand2_1 A->Y fall_transition[0][0] | reported |
| pin capacitance (library) | 42 | 4.61 | 11.12 | sky130_fd_sc_hd__a2bb2oi_1 pin A2_N fall_capacitance | reported |
| library | 3920 | 6.93 | 4688.04 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | pass |


## Output drive against the kit's tables

Drive resistance (kohm) from the 20-80% transition's slope over the last load interval at the fastest input, divided by ln 4; the kit's Liberty is read as a reference only.

| arc | pull-up kit | pull-up Pohit | Pohit/kit | pull-down kit | pull-down Pohit | Pohit/kit |
|---|---|---|---|---|---|---|
| inv_1 A->Y negative_unate | 5.790 | 7.566 | 1.307 | 3.156 | 3.047 | 0.965 |
| nand2_1 A->Y negative_unate | 6.363 | 7.566 | 1.189 | 4.875 | 5.160 | 1.058 |
| nand2_1 B->Y negative_unate | 6.272 | 7.567 | 1.207 | 4.833 | 5.160 | 1.067 |
| nor3_2 A->Y negative_unate | 10.751 | 11.243 | 1.046 | 1.552 | 1.519 | 0.979 |
| nor3_2 B->Y negative_unate | 10.770 | 11.243 | 1.044 | 1.592 | 1.524 | 0.957 |
| nor3_2 C->Y negative_unate | 10.835 | 11.243 | 1.038 | 1.609 | 1.524 | 0.947 |
| a2bb2oi_1 A1_N->Y positive_unate | 14.614 | 14.986 | 1.025 | 2.832 | 2.949 | 1.041 |
| a2bb2oi_1 A2_N->Y positive_unate | 14.706 | 14.986 | 1.019 | 2.829 | 2.949 | 1.042 |
| a2bb2oi_1 B1->Y negative_unate | 14.691 | 14.986 | 1.020 | 4.581 | 5.161 | 1.127 |
| a2bb2oi_1 B2->Y negative_unate | 13.817 | 14.978 | 1.084 | 4.561 | 5.162 | 1.132 |
| fa_1 A->COUT positive_unate | 6.775 | 7.553 | 1.115 | 3.007 | 2.826 | 0.940 |
| fa_1 B->COUT positive_unate | 6.805 | 7.553 | 1.110 | 3.006 | 2.802 | 0.932 |
| fa_1 CIN->COUT positive_unate | 6.811 | 7.551 | 1.109 | 3.003 | 2.794 | 0.931 |
| fa_1 A->SUM positive_unate | 6.848 | 7.564 | 1.105 | 3.027 | 2.856 | 0.944 |
| fa_1 A->SUM negative_unate | 6.838 | 7.562 | 1.106 | 3.135 | 2.893 | 0.923 |
| fa_1 B->SUM positive_unate | 6.849 | 7.565 | 1.105 | 3.035 | 2.858 | 0.942 |
| fa_1 B->SUM negative_unate | 6.855 | 7.560 | 1.103 | 3.156 | 2.896 | 0.918 |
| fa_1 CIN->SUM positive_unate | 6.851 | 7.565 | 1.104 | 3.038 | 2.857 | 0.941 |
| fa_1 CIN->SUM negative_unate | 6.864 | 7.560 | 1.101 | 3.162 | 2.933 | 0.928 |
| clkbuf_8 A->X positive_unate | 1.183 | 0.946 | 0.799 | 0.693 | 0.608 | 0.877 |

## Unseen points (the specification, section 9, unseen_rel/unseen_abs)

4064 comparisons: at the five fixed points off each group's written grid (both axes, the last interval of each and of both) and at the centre of every cell of the written grid that the refinement made (a cell with an added index value at one of its ends); each against the worst, per table type, of reference runs under every side vector of the group's sense.

| table | worst at | model ps | reference ps | error ps | bound ps | verdict |
|---|---|---|---|---|---|---|
| cell_rise | sky130_fd_sc_hd__clkbuf_8 A->X positive_unate cell_rise at slew 863.06 ps, load 47.903 fF | 319.590 | 324.840 | 5.250 | 16.242 | pass |
| cell_fall | sky130_fd_sc_hd__nor3_2 A->Y negative_unate cell_fall at slew 863.06 ps, load 11.516 fF | 167.967 | 172.179 | 4.211 | 8.609 | pass |
| rise_transition | sky130_fd_sc_hd__nand2_1 A->Y negative_unate rise_transition at slew 1393.84 ps, load 114.961 fF | 1270.942 | 1245.807 | 25.135 | 62.290 | pass |
| fall_transition | sky130_fd_sc_hd__nand2_1 A->Y negative_unate fall_transition at slew 1181.53 ps, load 114.961 fF | 920.627 | 900.260 | 20.367 | 45.013 | pass |


Per cell:

| cell | comparisons | worst ratio to its bound | worst at | error ps | bound ps |
|---|---|---|---|---|---|
| inv_1 | 692 | 0.453 | sky130_fd_sc_hd__inv_1 A->Y negative_unate cell_fall at slew 1393.84 ps, load 1.893 fF | 0.906 | 2.000 |
| nand2_1 | 928 | 0.452 | sky130_fd_sc_hd__nand2_1 A->Y negative_unate fall_transition at slew 1181.53 ps, load 114.961 fF | 20.367 | 45.013 |
| nor3_2 | 1132 | 0.489 | sky130_fd_sc_hd__nor3_2 A->Y negative_unate cell_fall at slew 863.06 ps, load 11.516 fF | 4.211 | 8.609 |
| a2bb2oi_1 | 656 | 0.476 | sky130_fd_sc_hd__a2bb2oi_1 B1->Y negative_unate cell_fall at slew 863.06 ps, load 21.999 fF | 8.631 | 18.147 |
| fa_1 | 492 | 0.375 | sky130_fd_sc_hd__fa_1 B->COUT positive_unate fall_transition at slew 863.06 ps, load 0.901 fF | 1.233 | 3.287 |
| clkbuf_8 | 164 | 0.428 | sky130_fd_sc_hd__clkbuf_8 A->X positive_unate fall_transition at slew 1287.69 ps, load 167.355 fF | 3.686 | 8.611 |

## Timed paths (the specification, section 9, path_rel)

| path | side inputs | input edge | STA ps | ngspice ps | error % |
|---|---|---|---|---|---|
| chain | nand2_1 B = 1 | fall | 266.6 | 278.1 | 4.15 |
| chain | nand2_1 B = 1 | rise | 233.6 | 242.7 | 3.76 |
| fa_cout | fa_1 B = 0, CIN = 1 (COUT = A), SUM open | fall | 439.0 | 447.3 | 1.85 |
| fa_cout | fa_1 B = 0, CIN = 1 (COUT = A), SUM open | rise | 679.0 | 678.0 | 0.15 |
| inv_buf | none | fall | 213.9 | 221.0 | 3.23 |
| inv_buf | none | rise | 190.7 | 191.7 | 0.50 |
| fa_sum_pos | fa_1 B = 0, CIN = 0 (SUM = A), COUT open | fall | 438.6 | 410.7 | 6.80 |
| fa_sum_pos | fa_1 B = 0, CIN = 0 (SUM = A), COUT open | rise | 731.4 | 729.7 | 0.23 |
| fa_sum_neg | fa_1 B = 0, CIN = 1 (SUM = !A), COUT open | fall | 697.4 | 687.5 | 1.44 |
| fa_sum_neg | fa_1 B = 0, CIN = 1 (SUM = !A), COUT open | rise | 804.9 | 810.9 | 0.73 |

## Kit median on the kit's plain netlists (the specification, section 9, kit_median_plain)

Kit median gate (the specification, section 9): limit 25% on the median per cell (its table entries; its pin capacitance entries) and over the library's table entries

| scope | entries | median % | worst % | worst at | verdict |
|---|---|---|---|---|---|
| cell sky130_fd_sc_hd__inv_1 | 196 | 12.87 | 298.00 | sky130_fd_sc_hd__inv_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nand2_1 | 392 | 7.95 | 182.53 | sky130_fd_sc_hd__nand2_1 A->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__nor3_2 | 588 | 10.70 | 15391.84 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__a2bb2oi_1 | 784 | 8.69 | 47.61 | sky130_fd_sc_hd__a2bb2oi_1 B1->Y cell_fall[6][0] | pass |
| cell sky130_fd_sc_hd__mux2i_4 | 784 | 25.94 | 61.80 | sky130_fd_sc_hd__mux2i_4 A1->Y cell_fall[6][0] | FAIL |
| cell sky130_fd_sc_hd__fa_1 | 1764 | 17.94 | 40.11 | sky130_fd_sc_hd__fa_1 A->COUT cell_fall[0][0] | pass |
| cell sky130_fd_sc_hd__clkbuf_8 | 196 | 19.26 | 37.73 | sky130_fd_sc_hd__clkbuf_8 A->X rise_transition[2][0] | pass |
| pin capacitance of sky130_fd_sc_hd__inv_1 | 3 | 19.64 | 20.30 | sky130_fd_sc_hd__inv_1 pin A fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nand2_1 | 6 | 21.42 | 25.37 | sky130_fd_sc_hd__nand2_1 pin A rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__nor3_2 | 9 | 14.16 | 21.85 | sky130_fd_sc_hd__nor3_2 pin C fall_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__a2bb2oi_1 | 12 | 22.39 | 28.38 | sky130_fd_sc_hd__a2bb2oi_1 pin B2 rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__mux2i_4 | 9 | 13.13 | 20.73 | sky130_fd_sc_hd__mux2i_4 pin S rise_capacitance | pass |
| pin capacitance of sky130_fd_sc_hd__fa_1 | 9 | 42.63 | 43.98 | sky130_fd_sc_hd__fa_1 pin CIN fall_capacitance | FAIL |
| pin capacitance of sky130_fd_sc_hd__clkbuf_8 | 3 | 20.68 | 21.69 | sky130_fd_sc_hd__clkbuf_8 pin A rise_capacitance | pass |
| cell_rise | 1176 | 17.29 | 45.83 | sky130_fd_sc_hd__mux2i_4 A0->Y cell_rise[0][0] | reported |
| cell_fall | 1176 | 17.61 | 15391.84 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | reported |
| rise_transition | 1176 | 13.33 | 52.26 | sky130_fd_sc_hd__mux2i_4 S->Y negative_unate rise_transition[0][0] | reported |
| fall_transition | 1176 | 15.08 | 53.28 | sky130_fd_sc_hd__mux2i_4 S->Y negative_unate fall_transition[1][0] | reported |
| pin capacitance (library) | 51 | 20.73 | 43.98 | sky130_fd_sc_hd__fa_1 pin CIN fall_capacitance | reported |
| library | 4704 | 16.21 | 15391.84 | sky130_fd_sc_hd__nor3_2 C->Y cell_fall[6][0] | pass |


## Unmet

5 measured misses stand in UNMET.md beside the items not yet built.

## Run facts

```
{
 "command": "pohit run --out out --workers 2",
 "commit": "bd5b60871ec1",
 "date": "2026-12-20 23:32 UTC",
 "kit": "sky130A",
 "library": "sky130_fd_sc_hd",
 "corner": "tt_025C_1v80",
 "workers": 2,
 "netlist_form": "c",
 "set_inv_1_s": 10.9,
 "set_nor3_2_s": 43.4,
 "set_a2bb2oi_1_s": 53.7,
 "set_mux2i_4_s": 149.0,
 "set_fa_1_s": 278.7,
 "set_clkbuf_8_s": 47.4,
 "set_speedup_per_state": [
  {
   "cell": "inv_1",
   "pin": "Y",
   "state": 0,
   "model_transients": 20,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "inv_1",
   "pin": "Y",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "nor3_2",
   "pin": "Y",
   "state": 0,
   "model_transients": 22,
   "other_vectors_search": 6,
   "dense_sweep": 150,
   "speedup": 6.82
  },
  {
   "cell": "nor3_2",
   "pin": "Y",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "a2bb2oi_1",
   "pin": "Y",
   "state": 0,
   "model_transients": 18,
   "other_vectors_search": 54,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "a2bb2oi_1",
   "pin": "Y",
   "state": 1,
   "model_transients": 16,
   "other_vectors_search": 46,
   "dense_sweep": 150,
   "speedup": 9.38
  },
  {
   "cell": "mux2i_4",
   "pin": "Y",
   "state": 0,
   "model_transients": 22,
   "other_vectors_search": 3,
   "dense_sweep": 150,
   "speedup": 6.82
  },
  {
   "cell": "mux2i_4",
   "pin": "Y",
   "state": 1,
   "model_transients": 20,
   "other_vectors_search": 29,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "fa_1",
   "pin": "COUT",
   "state": 0,
   "model_transients": 20,
   "other_vectors_search": 3,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "fa_1",
   "pin": "COUT",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 36,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "fa_1",
   "pin": "SUM",
   "state": 0,
   "model_transients": 20,
   "other_vectors_search": 42,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "fa_1",
   "pin": "SUM",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 25,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "clkbuf_8",
   "pin": "X",
   "state": 0,
   "model_transients": 24,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 6.25
  },
  {
   "cell": "clkbuf_8",
   "pin": "X",
   "state": 1,
   "model_transients": 24,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 6.25
  }
 ],
 "set_wall_s": 583.2,
 "set_ngspice_s": 1017.2,
 "timing_inv_1_s": 6.7,
 "timing_nand2_1_s": 12.6,
 "timing_nor3_2_s": 40.6,
 "timing_a2bb2oi_1_s": 67.9,
 "timing_mux2i_4_s": 124.2,
 "timing_fa_1_s": 199.8,
 "timing_clkbuf_8_s": 10.4,
 "timing_sweeps_s": 462.2,
 "library_cells": [
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__nor3_2",
  "sky130_fd_sc_hd__a2bb2oi_1",
  "sky130_fd_sc_hd__fa_1",
  "sky130_fd_sc_hd__clkbuf_8"
 ],
 "library_left_out": [
  "cell sky130_fd_sc_hd__mux2i_4: excluded by the caller"
 ],
 "total_s": 1405.1,
 "ngspice_points_run": 1901,
 "ngspice_points_reused": 11,
 "resumed_an_unfinished_run": false,
 "time_by_stage_and_kind": [
  {
   "stage": "extraction",
   "kind": "DC transfer",
   "ngspice_processes": 16,
   "reused_from_store": 0,
   "transients": 16,
   "summed_ngspice_s": 16.4,
   "wall_s": 16.4,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "extraction",
   "kind": "all",
   "ngspice_processes": 16,
   "reused_from_store": 0,
   "transients": 16,
   "summed_ngspice_s": 16.4,
   "wall_s": 16.4,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "SET",
   "kind": "model-building transients",
   "ngspice_processes": 194,
   "reused_from_store": 0,
   "transients": 278,
   "summed_ngspice_s": 156.4,
   "wall_s": 128.0,
   "wall_over_summed_per_worker": 1.637
  },
  {
   "stage": "SET",
   "kind": "other vectors' search",
   "ngspice_processes": 233,
   "reused_from_store": 11,
   "transients": 244,
   "summed_ngspice_s": 164.0,
   "wall_s": 144.1,
   "wall_over_summed_per_worker": 1.758
  },
  {
   "stage": "SET",
   "kind": "finer bisection",
   "ngspice_processes": 140,
   "reused_from_store": 0,
   "transients": 140,
   "summed_ngspice_s": 211.1,
   "wall_s": 185.8,
   "wall_over_summed_per_worker": 1.76
  },
  {
   "stage": "SET",
   "kind": "playback",
   "ngspice_processes": 14,
   "reused_from_store": 0,
   "transients": 718,
   "summed_ngspice_s": 484.4,
   "wall_s": 395.4,
   "wall_over_summed_per_worker": 1.633
  },
  {
   "stage": "SET",
   "kind": "operating points",
   "ngspice_processes": 14,
   "reused_from_store": 0,
   "transients": 14,
   "summed_ngspice_s": 1.4,
   "wall_s": 1.3,
   "wall_over_summed_per_worker": 1.933
  },
  {
   "stage": "SET",
   "kind": "all",
   "ngspice_processes": 595,
   "reused_from_store": 11,
   "transients": 1394,
   "summed_ngspice_s": 1017.2,
   "wall_s": 577.0,
   "wall_over_summed_per_worker": 1.134
  },
  {
   "stage": "timing sweeps",
   "kind": "sweep points",
   "ngspice_processes": 575,
   "reused_from_store": 0,
   "transients": 9199,
   "summed_ngspice_s": 625.0,
   "wall_s": 320.7,
   "wall_over_summed_per_worker": 1.026
  },
  {
   "stage": "timing sweeps",
   "kind": "grid probes",
   "ngspice_processes": 253,
   "reused_from_store": 0,
   "transients": 3585,
   "summed_ngspice_s": 270.0,
   "wall_s": 137.1,
   "wall_over_summed_per_worker": 1.016
  },
  {
   "stage": "timing sweeps",
   "kind": "pin capacitance",
   "ngspice_processes": 34,
   "reused_from_store": 0,
   "transients": 34,
   "summed_ngspice_s": 4.6,
   "wall_s": 2.5,
   "wall_over_summed_per_worker": 1.095
  },
  {
   "stage": "timing sweeps",
   "kind": "all",
   "ngspice_processes": 862,
   "reused_from_store": 0,
   "transients": 12818,
   "summed_ngspice_s": 899.6,
   "wall_s": 460.3,
   "wall_over_summed_per_worker": 1.023
  },
  {
   "stage": "unseen points",
   "kind": "unseen reference runs",
   "ngspice_processes": 130,
   "reused_from_store": 0,
   "transients": 2934,
   "summed_ngspice_s": 282.7,
   "wall_s": 143.2,
   "wall_over_summed_per_worker": 1.013
  },
  {
   "stage": "unseen points",
   "kind": "all",
   "ngspice_processes": 130,
   "reused_from_store": 0,
   "transients": 2934,
   "summed_ngspice_s": 282.7,
   "wall_s": 143.2,
   "wall_over_summed_per_worker": 1.013
  },
  {
   "stage": "timed paths",
   "kind": "path reference runs",
   "ngspice_processes": 5,
   "reused_from_store": 0,
   "transients": 5,
   "summed_ngspice_s": 6.1,
   "wall_s": 6.1,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "timed paths",
   "kind": "all",
   "ngspice_processes": 5,
   "reused_from_store": 0,
   "transients": 5,
   "summed_ngspice_s": 6.1,
   "wall_s": 6.1,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "plain netlists",
   "kind": "sweep points",
   "ngspice_processes": 259,
   "reused_from_store": 0,
   "transients": 4621,
   "summed_ngspice_s": 362.5,
   "wall_s": 184.5,
   "wall_over_summed_per_worker": 1.018
  },
  {
   "stage": "plain netlists",
   "kind": "pin capacitance",
   "ngspice_processes": 34,
   "reused_from_store": 0,
   "transients": 34,
   "summed_ngspice_s": 4.9,
   "wall_s": 2.6,
   "wall_over_summed_per_worker": 1.047
  },
  {
   "stage": "plain netlists",
   "kind": "all",
   "ngspice_processes": 293,
   "reused_from_store": 0,
   "transients": 4655,
   "summed_ngspice_s": 367.5,
   "wall_s": 187.1,
   "wall_over_summed_per_worker": 1.018
  },
  {
   "stage": "all",
   "kind": "all",
   "ngspice_processes": 1901,
   "reused_from_store": 11,
   "transients": 21822,
   "summed_ngspice_s": 2589.5,
   "wall_s": 1390.1,
   "wall_over_summed_per_worker": 1.074
  }
 ]
}
```
