# Timing a design with Pohit's cells in OpenSTA: read the kit's Liberty first, Pohit's last

Pohit's library defines cells under the kit's own names (`sky130_fd_sc_hd__inv_1`, ...), and a
design also needs cells Pohit does not write, such as the kit's flip-flops, so both libraries are
read. When two libraries read define the same cell name, OpenSTA 3.1 links the instance to the
cell of the **first** library read but takes its timing (delay and slew tables, and its input pin
capacitance) from the **last** library read. OpenSTA prints no warning about it. Reading Pohit's
library first and the kit's second gives the kit's timing for every cell both define, while
`report_dcalc` names Pohit's library.

Read the kit's Liberty first and Pohit's library last:

```tcl
# 1. the kit's Liberty: the flip-flops and every cell Pohit's library does not define
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# 2. Pohit's library LAST: for a cell both define, OpenSTA times it from the last library read
read_liberty samples/sky130_fd_sc_hd/tt_025C_1v80/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog design.v
link_design top
read_sdc design.sdc
report_checks -fields {slew cap input_pins}
# to check one instance of a Pohit cell: the table values printed must be Pohit's (the
# "Library:" line names the kit's library all the same, the library the instance is linked to)
report_dcalc -from u1/A -to u1/Y
```

## What was run

OpenSTA 3.1.0 (`sta -no_init -no_splash -exit script.tcl`), on the design
`tests/cases/opensta_read_order.v`: the kit's flip-flop `ff1` (`sky130_fd_sc_hd__dfxtp_1`) drives
the inverter `u1` (`sky130_fd_sc_hd__inv_1`), which drives the D pin of a second flip-flop `ff2`;
constraints `tests/cases/opensta_read_order.sdc` (clock `clk` of 5 ns, input transition 0.1 ns).
The two libraries: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` and Pohit's committed
`samples/sky130_fd_sc_hd/tt_025C_1v80/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib`, both in ns and pF.
Each order ran `report_dcalc -from u1/A -to u1/Y -digits 9` and `report_checks -rise_through u1/Y`
/ `-fall_through u1/Y -fields {slew cap input_pins} -digits 9`. The reported delay was compared
with each library's table looked up bilinearly (`pohit.checks.interp.bilinear`) at the input slew
and load that OpenSTA reports (ns, pF):

| order read | `Library:` line | arc | slew | load | OpenSTA delay | Pohit's table there | kit's table there |
|---|---|---|---|---|---|---|---|
| kit, then Pohit | kit's | cell_fall (A ^ -> Y v) | 0.037829876 | 0.001681 | 0.026757015 | 0.026757014 | 0.027676983 |
| kit, then Pohit | kit's | cell_rise (A v -> Y ^) | 0.024471402 | 0.001674 | 0.040092245 | 0.040092242 | 0.033266435 |
| Pohit, then kit | Pohit's | cell_fall (A ^ -> Y v) | 0.038839288 | 0.001681 | 0.027981192 | 0.027052403 | 0.027981190 |
| Pohit, then kit | Pohit's | cell_rise (A v -> Y ^) | 0.025035296 | 0.001674 | 0.033508264 | 0.040345078 | 0.033508264 |

In each order OpenSTA's delay is the table of the library read last, within 3e-9 ns, and the two
tables differ there by 0.0009 ns (cell_fall) to 0.0068 ns (cell_rise). The inverter's input pin capacitance follows the same
rule: the load on `ff1/Q` (the inverter's pin A only) was 0.0022687 pF (Pohit's rise_capacitance)
with Pohit's library last, and 0.002390 pF (the kit's) with the kit's last. Reading Pohit's
library after `link_design` (kit, `read_verilog`, `link_design`, then Pohit's library) also gave
Pohit's delays (0.026757 and 0.040092 ns at the same points). Reading Pohit's library before
`read_verilog` and `link_design` with the kit's read only after them leaves the flip-flops
unlinked (`Warning 198: ... module sky130_fd_sc_hd__dfxtp_1 not found. Creating black box`):
read every library before `link_design`.

`tests/test_opensta_read_order.py` runs both orders and checks both arcs: with the kit first and
Pohit's library last, OpenSTA's delays (from `report_dcalc` and from the timed path's row of the
inverter) are Pohit's tables within 1e-6 ns and at least 1e-4 ns from the kit's; with the other
order they are the kit's. It fails when `sta` is missing, a library or case file is missing, OpenSTA
prints a warning or an error, or a report cannot be parsed.
