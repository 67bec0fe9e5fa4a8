# Unmet figures and items not yet built

Made by `pohit run --out out --workers 2` at commit bd5b60871ec1 on 2026-12-20 23:32 UTC (sky130A sky130_fd_sc_hd tt_025C_1v80; ihp-sg13g2 sg13g2_stdcell typ_1p20V_25C).

| item | specification | reason | measured |
|---|---|---|---|
| timing of mux2i_4 | 5, 9 (kit_median_extracted) | the median error of its tables against the kit's misses the specification's limit 10%; left out of the written library (on the known-miss list) | median 15.00% over 784 entries, worst 29.1% at sky130_fd_sc_hd__mux2i_4 S->Y negative_unate fall_transition[1][0] |
| timed path mux2i_s_neg | 9 (path_rel) | not timed: mux2i_4 is left out of the written library (its tables miss the kit median (15.00%)) | - |
| timed path mux2i_s_pos | 9 (path_rel) | not timed: mux2i_4 is left out of the written library (its tables miss the kit median (15.00%)) | - |
| timing of mux2i_4 on the kit's plain netlist | 9 (kit_median_plain) | the median error of its tables against the kit's misses the specification's limit 25% (on the known-miss list) | median 25.94% over 784 entries, worst 61.8% at sky130_fd_sc_hd__mux2i_4 A1->Y cell_fall[6][0] |
| timing of fa_1 on the kit's plain netlist | 9 (kit_median_plain) | the median error of its input pin capacitance against the kit's misses the specification's limit 25% (on the known-miss list) | median 42.63% over 9 entries, worst 44.0% at sky130_fd_sc_hd__fa_1 pin CIN fall_capacitance |
| timing of sg13g2_stdcell | 2.3, 2.4, 5 | not built yet: the ihp-sg13g2 pass has its SET side only; no Liberty of sg13g2_stdcell is written (its timing library is to hold sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_1 for Yosys) | - |
| sa/sb and the wiring resistance in the product's extracted netlists | 5, 9 (kit_median_extracted) | built as the netlist form c+sasb+r (`pohit run --netlist-form c+sasb+r`), not the product's: with it nand2_1, which section 5 requires in the written library (its two-input gate for Yosys), misses the kit median, while mux2i_4 meets it (8.54 %); docs/results.md, 'Netlist forms' | nand2_1 tables' median 10.41 % over 392 entries, worst 88.2 % at A->Y cell_fall[6][0] (`pohit run --out out --kit sky130A --netlist-form c+sasb+r --workers 2` at commit 0b261f984af1, 2026-12-19) |
| the tests' and CI's time on 2 cores | 6.7, 9 (ci_minutes) | within ci_minutes (60 min) on this project's machine, but not shown within it on every machine of its kind: a slower one ran the CI of 6b0cf5b in 5012 s (83.5 min) where this one took 1875 s, 2.67 times as long, and at that ratio the CI of 7ac42d1 would take about 3670 s there (an estimate, not measured); above the aim of 35 minutes for CI; README, 'CI's time', says where the time goes, what was cut and what each cut measured | CI 1375 s: the fixed sample 923 s, the tests 432 s (.ci/run on a fresh clone of 7ac42d1, 2 pinned cores, 2026-12-20 22:46 UTC); 1875 s at 6b0cf5b on this machine (2026-12-20 20:26 UTC) |
| rest of sky130_fd_sc_hd's combinational cells | 2.3, 2.5, 9 (library_hours) | not built yet: SET, SER and ranking of every combinational cell of the kit's Liberty (section 2.5) with their playback; library_hours (2 h on 8 workers) not measured | - |
| sky130_fd_sc_hd corners other than tt_025C_1v80 | 2.3 | not built yet | - |

10 rows. No release while this list holds a row.
