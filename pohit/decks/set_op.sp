* Pohit SET operating point: {{cell}} under inputs {{vector_text}}
* Kit {{kit}}, corner {{corner}}: model section {{section}}, {{temperature}} C, {{vdd}} V.
* The DC level of every transistor gate net and of every output of the extracted cell, to tell
* which transistors are off (the specification, section 3.6). Each level is printed as
* `name = value` after one @@POINT marker; the names map to nets in the caller.
{{model_lines}}
.include "{{netlist}}"
.temp {{temperature}}
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
{{input_sources}}
Xdut {{dut_nodes}} {{subckt}}

.control
op
echo "@@POINT op"
{{print_lines}}
quit
.endc
.end
