# Pohit report: ihp-sg13g2 sg13g2_stdcell typ_1p20V_25C

Made by `pohit run --out out --workers 2` at commit bd5b60871ec1 on 2026-12-20 23:32 UTC; 2 workers, 549.6 s in all.

## Checks

| check | verdict | detail |
|---|---|---|
| LVS inv_1 | pass | Circuits match uniquely |
| DC transfer inv_1: simulation netlist against the kit's netlist | pass | Y from A: VM 0.6059 V against the kit netlist's 0.6059 V (+0.00 mV, bound 0.01 mV) |
| LVS nor3_2 | pass | Circuits match uniquely |
| DC transfer nor3_2: simulation netlist against the kit's netlist | pass | Y from A: VM 0.6001 V against the kit netlist's 0.6001 V (+0.00 mV, bound 0.01 mV) |
| LVS a22oi_1 | pass | Circuits match uniquely |
| DC transfer a22oi_1: simulation netlist against the kit's netlist | pass | Y from A1: VM 0.6112 V against the kit netlist's 0.6112 V (+0.00 mV, bound 0.01 mV) |
| LVS mux2_2 | pass | Circuits match uniquely |
| DC transfer mux2_2: simulation netlist against the kit's netlist | pass | X from A0: VM 0.5943 V against the kit netlist's 0.5943 V (+0.00 mV, bound 0.01 mV) |
| LVS xor2_1 | pass | Circuits match uniquely |
| DC transfer xor2_1: simulation netlist against the kit's netlist | pass | X from A: VM 0.6139 V against the kit netlist's 0.6139 V (+0.00 mV, bound 0.01 mV) |
| LVS buf_8 | pass | Circuits match uniquely |
| DC transfer buf_8: simulation netlist against the kit's netlist | pass | X from A: VM 0.6056 V against the kit netlist's 0.6056 V (+0.00 mV, bound 0.01 mV) |
| SET playback inv_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback inv_1 (4.3, 6.4, 9) | pass | Y=0 +0.00 % (check's quadrature error 0.07 %); Y=1 +0.25 % (check's quadrature error 0.12 %); cell +0.22 % (check's quadrature error 0.12 %) |
| SET Qcrit agreement inv_1 (3.5) | pass | Y=0: 0.117 fC; Y=1: 0.117 fC (the specification's limit 0.2 fC) |
| SET playback nor3_2 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback nor3_2 (4.3, 6.4, 9) | pass | Y=0 -0.06 % (check's quadrature error 0.02 %); Y=1 -0.08 % (check's quadrature error 0.05 %); cell -0.08 % (check's quadrature error 0.05 %) |
| SET Qcrit agreement nor3_2 (3.5) | pass | Y=0: 0.113 fC; Y=1: 0.121 fC (the specification's limit 0.2 fC) |
| SET playback a22oi_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: Y=0 written; Y=1 written |
| SET SER playback a22oi_1 (4.3, 6.4, 9) | pass | Y=0 +0.06 % (check's quadrature error 0.38 %); Y=1 +0.02 % (check's quadrature error 0.03 %); cell +0.02 % (check's quadrature error 0.07 %) |
| SET Qcrit agreement a22oi_1 (3.5) | pass | Y=0: 0.066 fC; Y=1: 0.109 fC (the specification's limit 0.2 fC) |
| SET playback mux2_2 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: X=0 written; X=1 written |
| SET SER playback mux2_2 (4.3, 6.4, 9) | pass | X=0 +0.18 % (check's quadrature error 0.58 %); X=1 +0.11 % (check's quadrature error 0.47 %); cell +0.11 % (check's quadrature error 0.48 %) |
| SET Qcrit agreement mux2_2 (3.5) | pass | X=0: 0.117 fC; X=1: 0.105 fC (the specification's limit 0.2 fC) |
| SET playback xor2_1 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: X=0 written; X=1 written |
| SET SER playback xor2_1 (4.3, 6.4, 9) | pass | X=0 +0.05 % (check's quadrature error 0.10 %); X=1 -0.04 % (check's quadrature error 0.04 %); cell -0.04 % (check's quadrature error 0.04 %) |
| SET Qcrit agreement xor2_1 (3.5) | pass | X=0: 0.055 fC; X=1: 0.105 fC (the specification's limit 0.2 fC) |
| SET playback buf_8 (6.4, 9) | pass | every state's written model within its bound, or on the known-miss list: X=0 written; X=1 written |
| SET SER playback buf_8 (4.3, 6.4, 9) | pass | X=0 +0.10 % (check's quadrature error 0.33 %); X=1 +0.37 % (check's quadrature error 1.56 %); cell +0.37 % (check's quadrature error 1.56 %) |
| SET Qcrit agreement buf_8 (3.5) | pass | X=0: 0.117 fC; X=1: 0.047 fC (the specification's limit 0.2 fC) |

## Where the time goes (2 workers)

Every ngspice process of this run, by stage and kind of run (pohit/runtime.py): processes run and decks answered from the point store, transients, their summed ngspice time, and the wall time during which at least one process of that kind ran. Ratio: wall time / (summed ngspice time / 2 workers); 1.00 means the workers ran that kind and nothing else all along.

| stage | kind | ngspice processes | reused | transients | summed ngspice s | wall s | ratio |
|---|---|---|---|---|---|---|---|
| extraction | DC transfer | 12 | 0 | 12 | 4.8 | 4.8 | 2.00 |
| extraction | all | 12 | 0 | 12 | 4.8 | 4.8 | 2.00 |
| SET | model-building transients | 173 | 1 | 246 | 165.1 | 104.3 | 1.26 |
| SET | other vectors' search | 158 | 5 | 163 | 102.4 | 72.7 | 1.42 |
| SET | finer bisection | 120 | 0 | 120 | 202.8 | 139.2 | 1.37 |
| SET | playback | 12 | 0 | 645 | 494.2 | 318.2 | 1.29 |
| SET | operating points | 12 | 0 | 12 | 1.4 | 1.4 | 2.00 |
| SET | all | 475 | 6 | 1186 | 965.9 | 536.9 | 1.11 |
| all | all | 487 | 6 | 1198 | 970.7 | 541.7 | 1.12 |

The job took 549.6 s; 541.7 s of it had an ngspice process running, and 7.9 s had none (extraction and LVS, OpenSTA, Yosys, fitting and writing).

## SET of inv_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=1 | 81.125 (81.008) | 81.0102 | 112.325 | 3.808e-09 | 12.24-240.99 | 14 | written |
| Y=1 | A=0 | 64.125 (64.008) | 64.0064 | 95.325 | 2.516e-09 | 12.71-268.23 | 15 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A=1: 81.125 | within 0.2 | A | (none) |
| Y=1 | A=0: 64.125 | within 0.2 | A | (none) |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (n, 0.2516), X1 (p, 0.3808, off) | 0.3808 | 0.3808 (1.00) |
| Y=1 | X0 (n, 0.2516, off), X1 (p, 0.3808) | 0.2516 | 0.2516 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 57 | 0.10 (0.21 ps at 81.135 fC) | 0.29 ps at 93.382 fC | 5.09 (10.41 ps at 82.325 fC) | 4.47 (9.14 ps at 82.325 fC) | 0.00 (0.03 ps at 98.954 fC) |
| Y=1 | 60 | 0.24 (1.63 ps at 75.268 fC) | 1.63 ps at 75.268 fC | 4.83 (9.94 ps at 65.250 fC) | 4.49 (8.99 ps at 65.125 fC) | 0.00 (0.01 ps at 95.325 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 13 | 7 | 20 | 0 | 10 | 59 |
| Y=1 | 13 | 7 | 20 | 0 | 10 | 62 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 1.6103e-22 | 2.9545e-21 | 0.0545 | 1.5e-14 | 1.6102e-22 | +0.00 % | 0.07 % | pass |
| Y=1 | 1.5110e-21 | 2.4002e-20 | 0.0630 | 1.1e-14 | 1.5073e-21 | +0.25 % | 0.12 % | pass |
| cell | 8.3604e-22 | - | - | - | 8.3418e-22 | +0.22 % | 0.12 % | pass |

## SET of nor3_2 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1 | 160.750 (160.637) | 160.6396 | 191.950 | 9.880e-09 | 9.53-151.28 | 13 | written |
| Y=1 | A=0 B=0 C=0 | 64.250 (64.129) | 64.1296 | 95.450 | 8.436e-09 | 31.60-396.58 | 14 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A=0 B=0 C=1: 160.750; A=0 B=1 C=0: above 160.750; A=0 B=1 C=1: above 160.750; A=1 B=0 C=0: above 160.750; A=1 B=0 C=1: above 160.750; A=1 B=1 C=0: above 160.750; A=1 B=1 C=1: above 160.750 | within 0.2 | A | B=0 C=0 |
| Y=1 | A=0 B=0 C=0: 64.250 | within 0.2 | A | B=0 C=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X4 (p, 0.2128, off), X5 (p, 0.2128, off), X6 (n, 0.1406, off), X7 (n, 0.1406, off), X8 (n, 0.1406, off), X9 (n, 0.1406, off), X10 (n, 0.1406), X11 (n, 0.1406) | 0.9880 | 0.4256 (0.43) |
| Y=1 | X4 (p, 0.2128), X5 (p, 0.2128), X6 (n, 0.1406, off), X7 (n, 0.1406, off), X8 (n, 0.1406, off), X9 (n, 0.1406, off), X10 (n, 0.1406, off), X11 (n, 0.1406, off) | 0.8436 | 0.8436 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 53 | 0.11 (0.22 ps at 160.760 fC) | 0.22 ps at 160.760 fC | 4.08 (8.15 ps at 162.500 fC) | 3.36 (6.73 ps at 161.950 fC) | 0.01 (0.03 ps at 178.579 fC) |
| Y=1 | 56 | 0.18 (0.37 ps at 64.260 fC) | 0.37 ps at 64.260 fC | 5.88 (26.37 ps at 65.250 fC) | 5.91 (22.56 ps at 64.875 fC) | 0.00 (0.05 ps at 95.450 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 15 | 7 | 22 | 6 | 10 | 55 |
| Y=1 | 13 | 7 | 20 | 0 | 10 | 58 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 2.1738e-27 | 6.0309e-26 | 0.0360 | 1.1e-14 | 2.1750e-27 | -0.06 % | 0.02 % | pass |
| Y=1 | 1.0131e-20 | 7.9005e-20 | 0.1282 | 1.1e-14 | 1.0139e-20 | -0.08 % | 0.05 % | pass |
| cell | 5.0653e-21 | - | - | - | 5.0694e-21 | -0.08 % | 0.05 % | pass |

## SET of a22oi_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| Y=0 | A1=0 A2=0 B1=1 B2=1 | 55.250 (55.184) | 55.1833 | 86.450 | 6.920e-09 | 15.83-370.65 | 11 | written |
| Y=1 | A1=0 A2=1 B1=1 B2=0 | 43.500 (43.391) | 43.3893 | 74.700 | 7.456e-09 | 23.38-457.13 | 11 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| Y=0 | A1=0 A2=0 B1=1 B2=1: 55.250; A1=0 A2=1 B1=1 B2=1: 55.250; A1=1 A2=0 B1=1 B2=1: above 55.250; A1=1 A2=1 B1=0 B2=0: above 55.250; A1=1 A2=1 B1=0 B2=1: above 55.250; A1=1 A2=1 B1=1 B2=0: above 55.250; A1=1 A2=1 B1=1 B2=1: above 55.250 | within 0.2 | A1 | A2=1 B1=0 B2=0 |
| Y=1 | A1=0 A2=0 B1=0 B2=0: 68.750; A1=0 A2=0 B1=0 B2=1: 52.250; A1=0 A2=0 B1=1 B2=0: 51.625; A1=0 A2=1 B1=0 B2=0: above 51.625; A1=0 A2=1 B1=0 B2=1: 44.000; A1=0 A2=1 B1=1 B2=0: 43.500; A1=1 A2=0 B1=0 B2=0: above 43.500; A1=1 A2=0 B1=0 B2=1: above 43.500; A1=1 A2=0 B1=1 B2=0: above 43.500 | >= 25.250 | A1 | A2=1 B1=0 B2=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| Y=0 | X0 (n, 0.2664), X1 (n, 0.2664, off), X3 (p, 0.2128, off), X4 (p, 0.2128, off) | 0.6920 | 0.4256 (0.62) |
| Y=1 | X0 (n, 0.2664, off), X1 (n, 0.2664, off), X3 (p, 0.2128, off), X4 (p, 0.2128) | 0.7456 | 0.5328 (0.71) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| Y=0 | 48 | 0.18 (2.05 ps at 70.850 fC) | 2.05 ps at 70.850 fC | 5.53 (17.46 ps at 56.250 fC) | 5.73 (12.02 ps at 55.650 fC) | 0.00 (0.00 ps at 73.079 fC) |
| Y=1 | 48 | 0.10 (0.19 ps at 43.510 fC) | 0.62 ps at 50.207 fC | 5.17 (18.96 ps at 44.500 fC) | 5.05 (14.09 ps at 44.020 fC) | 0.00 (0.02 ps at 74.700 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| Y=0 | 11 | 7 | 18 | 17 | 10 | 50 |
| Y=1 | 11 | 7 | 18 | 54 | 10 | 50 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| Y=0 | 0 of 40 | - | - |
| Y=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| Y=0 | 2.5803e-20 | 2.4465e-19 | 0.1055 | 1.3e-11 | 2.5788e-20 | +0.06 % | 0.38 % | pass |
| Y=1 | 1.9005e-19 | 1.4933e-18 | 0.1273 | 2.2e-13 | 1.9002e-19 | +0.02 % | 0.03 % | pass |
| cell | 1.0793e-19 | - | - | - | 1.0790e-19 | +0.02 % | 0.07 % | pass |

## SET of mux2_2 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| X=0 | A0=0 A1=0 S=0 | 155.625 (155.508) | 155.5085 | 186.825 | 6.160e-09 | 9.55-156.07 | 11 | written |
| X=1 | A0=0 A1=1 S=1 | 115.625 (115.520) | 115.5184 | 146.825 | 4.070e-09 | 10.06-170.25 | 12 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| X=0 | A0=0 A1=0 S=0: 155.625; A0=0 A1=0 S=1: 155.625; A0=0 A1=1 S=0: above 155.625; A0=1 A1=0 S=1: above 155.625 | within 0.2 | A0 | A1=0 S=0 |
| X=1 | A0=0 A1=1 S=1: 115.625; A0=1 A1=0 S=0: 115.625; A0=1 A1=1 S=0: 115.625; A0=1 A1=1 S=1: 115.625 | within 0.2 | A0 | A1=0 S=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| X=0 | X4 (n, 0.2035), X5 (p, 0.3080, off), X8 (n, 0.2035), X9 (p, 0.3080, off) | 0.6160 | 0.6160 (1.00) |
| X=1 | X4 (n, 0.2035, off), X5 (p, 0.3080), X8 (n, 0.2035, off), X9 (p, 0.3080) | 0.4070 | 0.4070 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| X=0 | 48 | 0.01 (0.01 ps at 158.000 fC) | 0.02 ps at 183.482 fC | 3.88 (7.75 ps at 157.545 fC) | 3.17 (6.35 ps at 156.825 fC) | 0.00 (0.02 ps at 186.825 fC) |
| X=1 | 51 | 0.03 (0.05 ps at 115.645 fC) | 0.06 ps at 144.597 fC | 4.26 (8.53 ps at 117.045 fC) | 3.60 (7.21 ps at 116.825 fC) | 0.00 (0.01 ps at 133.454 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| X=0 | 15 | 7 | 22 | 18 | 10 | 50 |
| X=1 | 13 | 7 | 20 | 42 | 10 | 53 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| X=0 | 0 of 40 | - | - |
| X=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| X=0 | 2.8521e-27 | 8.0119e-26 | 0.0356 | 1.1e-14 | 2.8469e-27 | +0.18 % | 0.58 % | pass |
| X=1 | 8.0224e-25 | 1.9402e-23 | 0.0413 | 1.1e-14 | 8.0133e-25 | +0.11 % | 0.47 % | pass |
| cell | 4.0255e-25 | - | - | - | 4.0209e-25 | +0.11 % | 0.48 % | pass |

## SET of xor2_1 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| X=0 | A=1 B=1 | 61.500 (61.445) | 61.4414 | 92.700 | 1.628e-09 | 15.46-395.74 | 10 | written |
| X=1 | A=1 B=0 | 49.250 (49.145) | 49.1449 | 80.450 | 3.256e-09 | 28.20-496.96 | 13 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| X=0 | A=0 B=0: 93.000; A=1 B=1: 61.500 | 31.500 | A | B=0 |
| X=1 | A=0 B=1: 49.750; A=1 B=0: 49.250 | 0.500 | A | B=0 |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| X=0 | X0 (n, 0.1628, off), X3 (p, 0.3808), X9 (n, 0.1628) | 0.1628 | 0.0000 (0.00) |
| X=1 | X0 (n, 0.1628, off), X3 (p, 0.3808), X9 (n, 0.1628, off) | 0.3256 | 0.3256 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| X=0 | 44 | 0.16 (2.12 ps at 77.100 fC) | 2.12 ps at 77.100 fC | 6.09 (18.21 ps at 62.320 fC) | 6.46 (13.99 ps at 61.900 fC) | 0.00 (0.06 ps at 92.700 fC) |
| X=1 | 54 | 0.13 (1.69 ps at 59.279 fC) | 1.69 ps at 59.279 fC | 4.95 (22.52 ps at 50.250 fC) | 5.01 (17.21 ps at 49.770 fC) | 0.00 (0.02 ps at 67.079 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| X=0 | 11 | 7 | 18 | 14 | 10 | 46 |
| X=1 | 11 | 7 | 18 | 12 | 10 | 56 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| X=0 | 0 of 40 | - | - |
| X=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| X=0 | 2.6518e-21 | 2.2880e-20 | 0.1159 | 1.1e-14 | 2.6504e-21 | +0.05 % | 0.10 % | pass |
| X=1 | 4.5381e-20 | 2.7909e-19 | 0.1626 | 1.9e-14 | 4.5401e-20 | -0.04 % | 0.04 % | pass |
| cell | 2.4017e-20 | - | - | - | 2.4026e-20 | -0.04 % | 0.04 % | pass |

## SET of buf_8 (the specification, section 3)

| pin=state | vector | Qcrit fC (finer) | Q0 fC | Qmax fC | A cm2 | W range ps | model points | tables |
|---|---|---|---|---|---|---|---|---|
| X=0 | A=0 | 594.625 (594.508) | 594.5142 | 625.825 | 1.702e-08 | 4.61-77.02 | 13 | written |
| X=1 | A=1 | 445.625 (445.578) | 445.5824 | 476.825 | 1.125e-08 | 3.07-81.84 | 11 | written |

Qcrit (coarse bisection) under the input vectors that give the state; the state's figure is the least, its vector named above. The first vector is bisected; each later one is struck once at the least Qcrit found before it, and bisected only if that gives a pulse, else reported as above that charge (it cannot be the least; pohit.set.characterise.search_least). The spread is the greatest less the least (at least that, where a vector is known only to lie above a charge: '>='), reported where it exceeds qcrit_agreement (0.2 fC). Load (the specification, section 3.2): four copies take the struck node on the load pin, their other inputs at the side levels.

| pin=state | Qcrit fC by vector | spread fC | load pin | side levels |
|---|---|---|---|---|
| X=0 | A=0: 594.625 | within 0.2 | A | (none) |
| X=1 | A=1: 445.625 | within 0.2 | A | (none) |

Transistors on the struck node (diffusion area on it, um2; off: off in that state, so part of A). A counts every off transistor on the node, as the specification, section 3.6, says; of it, only the p-channel part (output at 0) or the n-channel part (output at 1) collects charge in the direction of section 3.1, and that share is given beside it.

| pin=state | devices | A um2 | share of A in section 3.1's direction |
|---|---|---|---|
| X=0 | X3 (n, 0.1406), X5 (p, 0.2128, off), X6 (n, 0.1406), X7 (p, 0.2128, off), X8 (n, 0.1406), X9 (n, 0.1406), X10 (p, 0.2128, off), X11 (n, 0.1406), X12 (p, 0.2128, off), X13 (p, 0.2128, off), X14 (n, 0.1406), X15 (p, 0.2128, off), X16 (n, 0.1406), X17 (n, 0.1406), X18 (p, 0.2128, off), X19 (p, 0.2128, off) | 1.7024 | 1.7024 (1.00) |
| X=1 | X3 (n, 0.1406, off), X5 (p, 0.2128), X6 (n, 0.1406, off), X7 (p, 0.2128), X8 (n, 0.1406, off), X9 (n, 0.1406, off), X10 (p, 0.2128), X11 (n, 0.1406, off), X12 (p, 0.2128), X13 (p, 0.2128), X14 (n, 0.1406, off), X15 (p, 0.2128), X16 (n, 0.1406, off), X17 (n, 0.1406, off), X18 (p, 0.2128), X19 (p, 0.2128) | 1.1248 | 1.1248 (1.00) |

Playback against the separately written reference deck at charges no model saw (dense in the first 2 fC above Qcrit, and a quarter, half and three quarters of every interval between model points). Each entry: the worst error as a fraction of its own bound max(5 % of W, 2 ps), with that point's error and charge; then the largest absolute error and its charge, which may be another point. The written model is judged; the baseline (the method as written: a polynomial in Q through the m samples) is reported only.

| pin=state | unseen | written model: worst ratio | written: largest error | baseline deg 3 | baseline deg 4 | strike deck vs reference deck |
|---|---|---|---|---|---|---|
| X=0 | 54 | 0.06 (0.12 ps at 594.656 fC) | 0.12 ps at 594.656 fC | 1.97 (3.94 ps at 596.545 fC) | 1.62 (3.24 ps at 595.825 fC) | 0.00 (0.00 ps at 612.454 fC) |
| X=1 | 48 | 0.06 (0.12 ps at 445.645 fC) | 0.12 ps at 445.645 fC | 2.51 (5.01 ps at 447.285 fC) | 2.14 (4.28 ps at 446.625 fC) | 0.00 (0.00 ps at 463.454 fC) |

Transients per state by kind (the target: at most 20 outside the two checks, the finer bisection and the playback; the search over the state's other vectors apart: one strike each at the least so far, and a bisection where that gives a pulse):

| pin=state | coarse bisection | samples | outside the checks | other vectors' search | finer-bisection check | playback |
|---|---|---|---|---|---|---|
| X=0 | 19 | 7 | 26 | 0 | 10 | 56 |
| X=1 | 17 | 7 | 24 | 0 | 10 | 50 |

Ppulse(W): the sum of the interval probabilities equals Pcollect(Qcrit) - Pcollect(Qmax) by construction; the check (the specification, section 3.10) is the quadrature in W of the model's density, met by every written table.

Quadratic report (the specification, section 3.11): a degree-2 fit in Q on the same n charge intervals, beside the written model (the <cell>.<pin>_<state>.quadratic.csv tables).

| pin=state | negative intervals | most negative Ppulse 1/(s ps) | least written-model Ppulse there |
|---|---|---|---|
| X=0 | 0 of 40 | - | - |
| X=1 | 0 of 40 | - | - |

F, K and Qs are borrowed from Pulse-width generation probability for gate SER, section 4.1; they are not sg13g2 data.


Gate SER (the specification, section 4.2): the integral of Ppulse(W) Platch(W) dW of the written model, Platch of Pulse-width generation probability for gate SER, section 4.2.2, equation (10), with L = 30 ps and C = 1000 ps (borrowed); only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not. Quadrature: adaptive Gauss-Kronrod in W; its error, stated as quad's own estimate and as the difference against the sum over the Ppulse table's intervals. The playback (sections 4.3, 6.4; pohit.checks.ser_playback, written apart): the same integral in Q, trapezoid over the direct runs at the playback's unseen charges, its own error from every second charge and the end pieces; it must agree within unseen_rel (5 %) with its error on the strict side. The cell: a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2).

| item | SER 1/s | unmasked rate 1/s | masking ratio | quadrature error (rel.) | playback SER 1/s | model - playback | playback's quadrature error | verdict |
|---|---|---|---|---|---|---|---|---|
| X=0 | 1.1632e-55 | 1.6004e-53 | 0.0073 | 1.1e-14 | 1.1620e-55 | +0.10 % | 0.33 % | pass |
| X=1 | 3.2729e-46 | 3.7627e-44 | 0.0087 | 1.1e-14 | 3.2610e-46 | +0.37 % | 1.56 % | pass |
| cell | 1.6365e-46 | - | - | - | 1.6305e-46 | +0.37 % | 1.56 % | pass |

## Pohit's speed-up on each SET state

The transients that built each state's written model (the coarse bisection of its vector and the samples) beside the 150 direct charges of a dense sweep of Q that a user would otherwise run; their ratio is Pohit's speed-up. The search over the other vectors is given beside it; the two checks (finer bisection, playback) are not counted on either side.

| cell | pin=state | model transients | other vectors' search | dense sweep | speed-up |
|---|---|---|---|---|---|
| inv_1 | Y=0 | 20 | 0 | 150 | 7.5 |
| inv_1 | Y=1 | 20 | 0 | 150 | 7.5 |
| nor3_2 | Y=0 | 22 | 6 | 150 | 6.8 |
| nor3_2 | Y=1 | 20 | 0 | 150 | 7.5 |
| a22oi_1 | Y=0 | 18 | 17 | 150 | 8.3 |
| a22oi_1 | Y=1 | 18 | 54 | 150 | 8.3 |
| mux2_2 | X=0 | 22 | 18 | 150 | 6.8 |
| mux2_2 | X=1 | 20 | 42 | 150 | 7.5 |
| xor2_1 | X=0 | 18 | 14 | 150 | 8.3 |
| xor2_1 | X=1 | 18 | 12 | 150 | 8.3 |
| buf_8 | X=0 | 26 | 0 | 150 | 5.8 |
| buf_8 | X=1 | 24 | 0 | 150 | 6.2 |

## SET run time (2 workers)

Wall time of each cell's SET (bisections, samples, finer-bisection check, playback) on 2 worker threads, against the summed wall time of its ngspice processes (each process loads the models and runs its transients). Their ratio, summed process time / (wall time x workers), is the share of the workers' time spent inside ngspice. Decks answered from the point store are counted apart: they ran before, in an interrupted run that this one resumes, or in this run (a strike of the search over vectors at a charge that the vector's bisection then runs again is the same deck).

| cell | wall s | ngspice processes | summed ngspice s | share inside ngspice | transients outside the two checks | decks reused from the point store |
|---|---|---|---|---|---|---|
| inv_1 | 20.6 | 52 | 33.9 | 0.83 | 40 | 0 |
| nor3_2 | 86.8 | 60 | 154.1 | 0.89 | 42 | 0 |
| a22oi_1 | 77.9 | 117 | 125.9 | 0.81 | 36 | 2 |
| mux2_2 | 125.2 | 110 | 222.9 | 0.89 | 42 | 4 |
| xor2_1 | 93.2 | 74 | 158.3 | 0.85 | 36 | 0 |
| buf_8 | 137.6 | 62 | 270.7 | 0.98 | 50 | 0 |
| all | 541.2 | 475 | 965.9 | 0.89 | 246 | 6 |

## Ranking by gate SER (the specification, section 4.4)

Highest SER first: the cell most easily upset first. SER = integral of Ppulse(W) Platch(W) dW, only latch-window masking is modelled (Pulse-width generation probability for gate SER, section 4.2.2, equation (10)); logic and electrical masking are not; a cell's figure is the sum over its outputs of the mean of the output's two states (each state taken as equally likely; the specification, section 4.2). F, K and Qs are borrowed values of Pulse-width generation probability for gate SER, section 4.1, not sg13g2 data; so are the latch window and clock period of Platch; A is each state's own.

| rank | cell | SER 1/s | unmasked rate 1/s | masking ratio | least Qcrit fC | at pin=state | vector | SER by state 1/s |
|---|---|---|---|---|---|---|---|---|
| 1 | a22oi_1 | 1.079e-19 | 8.690e-19 | 0.1242 | 43.500 | Y=1 | A1=0 A2=1 B1=1 B2=0 | Y=0: 2.580e-20; Y=1: 1.901e-19 |
| 2 | xor2_1 | 2.402e-20 | 1.510e-19 | 0.1591 | 49.250 | X=1 | A=1 B=0 | X=0: 2.652e-21; X=1: 4.538e-20 |
| 3 | nor3_2 | 5.065e-21 | 3.950e-20 | 0.1282 | 64.250 | Y=1 | A=0 B=0 C=0 | Y=0: 2.174e-27; Y=1: 1.013e-20 |
| 4 | inv_1 | 8.360e-22 | 1.348e-20 | 0.0620 | 64.125 | Y=1 | A=0 | Y=0: 1.610e-22; Y=1: 1.511e-21 |
| 5 | mux2_2 | 4.025e-25 | 9.741e-24 | 0.0413 | 115.625 | X=1 | A0=0 A1=1 S=1 | X=0: 2.852e-27; X=1: 8.022e-25 |
| 6 | buf_8 | 1.636e-46 | 1.881e-44 | 0.0087 | 445.625 | X=1 | A=1 | X=0: 1.163e-55; X=1: 3.273e-46 |

## Side by side with sky130_fd_sc_hd (the specification, section 2.4)

Each cell of section 2.2 in sky130_fd_sc_hd (sky130A, 1.8 V) beside its nearest equivalent in sg13g2_stdcell (ihp-sg13g2, 1.2 V). The two are not alike: the supply differs (1.8 V against 1.2 V), and so do the cells, where the kit has no such cell (the reason stands in the last column), their drive and their layouts; the process and its models differ too. F, K and Qs are the document's borrowed values in both, and A is each state's own, from each kit's extracted layout. So the table ranks the two libraries' cells under one method, not the two processes.

| sky130_fd_sc_hd | least Qcrit fC | SER 1/s | unmasked rate 1/s | sg13g2_stdcell | least Qcrit fC | SER 1/s | unmasked rate 1/s | SER sg13g2 / sky130 | equivalent because |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 40.500 at Y=1 | 3.333e-20 | 2.640e-19 | inv_1 | 64.125 at Y=1 | 8.360e-22 | 1.348e-20 | 0.0251 | the same cell |
| nor3_2 | 45.875 at Y=1 | 7.355e-20 | 3.713e-19 | nor3_2 | 64.250 at Y=1 | 5.065e-21 | 3.950e-20 | 0.0689 | the same cell |
| a2bb2oi_1 | 27.750 at Y=1 | 4.055e-19 | 1.808e-18 | a22oi_1 | 43.500 at Y=1 | 1.079e-19 | 8.690e-19 | 0.266 | the kit has no AOI with inverted inputs |
| mux2i_4 | 110.250 at Y=1 | 5.152e-24 | 5.782e-23 | mux2_2 | 115.625 at X=1 | 4.025e-25 | 9.741e-24 | 0.0781 | no inverting mux |
| fa_1 | 63.500 at COUT=1 | 2.761e-21 | 1.754e-20 | xor2_1 | 49.250 at X=1 | 2.402e-20 | 1.510e-19 | 8.7 | no adder: the exclusive-or of its SUM |
| clkbuf_8 | 256.500 at X=1 | 2.123e-34 | 1.045e-32 | buf_8 | 445.625 at X=1 | 1.636e-46 | 1.881e-44 | 7.71e-13 | by function and drive |

## Unmet

0 measured misses stand in UNMET.md beside the items not yet built.

## Run facts

```
{
 "command": "pohit run --out out --workers 2",
 "commit": "bd5b60871ec1",
 "date": "2026-12-20 23:32 UTC",
 "kit": "ihp-sg13g2",
 "library": "sg13g2_stdcell",
 "corner": "typ_1p20V_25C",
 "workers": 2,
 "netlist_form": "c",
 "set_inv_1_s": 20.6,
 "set_nor3_2_s": 86.8,
 "set_a22oi_1_s": 77.9,
 "set_mux2_2_s": 125.2,
 "set_xor2_1_s": 93.2,
 "set_buf_8_s": 137.6,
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
   "model_transients": 20,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 7.5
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
   "model_transients": 20,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "a22oi_1",
   "pin": "Y",
   "state": 0,
   "model_transients": 18,
   "other_vectors_search": 17,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "a22oi_1",
   "pin": "Y",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 54,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "mux2_2",
   "pin": "X",
   "state": 0,
   "model_transients": 22,
   "other_vectors_search": 18,
   "dense_sweep": 150,
   "speedup": 6.82
  },
  {
   "cell": "mux2_2",
   "pin": "X",
   "state": 1,
   "model_transients": 20,
   "other_vectors_search": 42,
   "dense_sweep": 150,
   "speedup": 7.5
  },
  {
   "cell": "xor2_1",
   "pin": "X",
   "state": 0,
   "model_transients": 18,
   "other_vectors_search": 14,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "xor2_1",
   "pin": "X",
   "state": 1,
   "model_transients": 18,
   "other_vectors_search": 12,
   "dense_sweep": 150,
   "speedup": 8.33
  },
  {
   "cell": "buf_8",
   "pin": "X",
   "state": 0,
   "model_transients": 26,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 5.77
  },
  {
   "cell": "buf_8",
   "pin": "X",
   "state": 1,
   "model_transients": 24,
   "other_vectors_search": 0,
   "dense_sweep": 150,
   "speedup": 6.25
  }
 ],
 "set_wall_s": 541.2,
 "set_ngspice_s": 965.9,
 "total_s": 549.6,
 "ngspice_points_run": 487,
 "ngspice_points_reused": 6,
 "resumed_an_unfinished_run": false,
 "time_by_stage_and_kind": [
  {
   "stage": "extraction",
   "kind": "DC transfer",
   "ngspice_processes": 12,
   "reused_from_store": 0,
   "transients": 12,
   "summed_ngspice_s": 4.8,
   "wall_s": 4.8,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "extraction",
   "kind": "all",
   "ngspice_processes": 12,
   "reused_from_store": 0,
   "transients": 12,
   "summed_ngspice_s": 4.8,
   "wall_s": 4.8,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "SET",
   "kind": "model-building transients",
   "ngspice_processes": 173,
   "reused_from_store": 1,
   "transients": 246,
   "summed_ngspice_s": 165.1,
   "wall_s": 104.3,
   "wall_over_summed_per_worker": 1.264
  },
  {
   "stage": "SET",
   "kind": "other vectors' search",
   "ngspice_processes": 158,
   "reused_from_store": 5,
   "transients": 163,
   "summed_ngspice_s": 102.4,
   "wall_s": 72.7,
   "wall_over_summed_per_worker": 1.421
  },
  {
   "stage": "SET",
   "kind": "finer bisection",
   "ngspice_processes": 120,
   "reused_from_store": 0,
   "transients": 120,
   "summed_ngspice_s": 202.8,
   "wall_s": 139.2,
   "wall_over_summed_per_worker": 1.372
  },
  {
   "stage": "SET",
   "kind": "playback",
   "ngspice_processes": 12,
   "reused_from_store": 0,
   "transients": 645,
   "summed_ngspice_s": 494.2,
   "wall_s": 318.2,
   "wall_over_summed_per_worker": 1.288
  },
  {
   "stage": "SET",
   "kind": "operating points",
   "ngspice_processes": 12,
   "reused_from_store": 0,
   "transients": 12,
   "summed_ngspice_s": 1.4,
   "wall_s": 1.4,
   "wall_over_summed_per_worker": 2.0
  },
  {
   "stage": "SET",
   "kind": "all",
   "ngspice_processes": 475,
   "reused_from_store": 6,
   "transients": 1186,
   "summed_ngspice_s": 965.9,
   "wall_s": 536.9,
   "wall_over_summed_per_worker": 1.112
  },
  {
   "stage": "all",
   "kind": "all",
   "ngspice_processes": 487,
   "reused_from_store": 6,
   "transients": 1198,
   "summed_ngspice_s": 970.7,
   "wall_s": 541.7,
   "wall_over_summed_per_worker": 1.116
  }
 ]
}
```
