# Unmet figures and items not yet built

Made by `pohit run --out out --workers 2` at commit f3697b1ba3d1 on 2026-12-18 00:03 UTC (sky130A sky130_fd_sc_hd tt_025C_1v80).

| item | specification | reason | measured |
|---|---|---|---|
| unseen_rel/unseen_abs at the specification's own bound for cell_fall of negative_unate arcs | 9 | 3 of 80 unseen comparisons miss the base bound; they pass only the specification's wider bound for their class (limits.WIDER_UNSEEN, with its measured reason) | worst sky130_fd_sc_hd__inv_1 A->Y cell_fall at slew 1075.37 ps, load 6.245 fF: error 10.59 ps, base bound 6.59 ps (8.0%), wider bound 13.18 ps |
| timing of nor3_2 | 2.2, 5 | not built yet: the written library holds inv_1, nand2_1 and clkbuf_8 | - |
| timing of a2bb2oi_1 | 2.2, 5 | not built yet: the written library holds inv_1, nand2_1 and clkbuf_8 | - |
| timing of mux2i_4 | 2.2, 5 | not built yet: the written library holds inv_1, nand2_1 and clkbuf_8 | - |
| timing of fa_1 | 2.2, 5 | not built yet: the written library holds inv_1, nand2_1 and clkbuf_8 | - |
| gate SER and the cell ranking by it | 4 | not built yet: latch-window masking Platch(W) and SER = integral of Ppulse*Platch are not computed; the first ranking (report.md, set_ranking.csv) is by the unmasked pulse rate, which counts every pulse that reaches VDD/2 | - |
| ihp-sg13g2 sg13g2_stdcell pass | 2.3 | not built yet: no kit record for ihp-sg13g2 | - |
| rest of sky130_fd_sc_hd's combinational cells | 2.3 | not built yet | - |
| sky130_fd_sc_hd corners other than tt_025C_1v80 | 2.3 | not built yet | - |

9 rows. No release while this list holds a row.
