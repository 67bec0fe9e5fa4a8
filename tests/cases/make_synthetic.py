"""Writes the synthetic Liberty files of tests/cases/ used by the sign-off check tests.

Every table value, index grid and pin capacitance here is made up (simple formulas of slew and
load); none is sky130 data and none is read from the kit's Liberty. The areas of the first three
files are made up too; those of synthetic_seven.lib are the layouts' sizes (the SIZE of each
macro in the kit's LEF, read at run time through pohit.timing.nldm.cell_area_um2), as the written
library's areas are, so that Yosys's abc weighs the cells by the same areas as on the written
library. An area is not a table value: nothing of the kit's Liberty is read. Cell functions are
Boolean functions of the cells (the same as the kit's), written out here. The header holds the
usual delay and slew thresholds (50 %, 20-80 %) and the corner's 1.8 V and 25 C.
Run it to rewrite the files (synthetic_seven.lib needs the kit's LEF, $PDK_ROOT):

    .venv/bin/python tests/cases/make_synthetic.py

synthetic_hd.lib    a valid NLDM library of three cells: sky130_fd_sc_hd__inv_1, __nand2_1
                    and __clkbuf_8 (7x7 tables, index_1/index_2 on every table)
synthetic_kit.lib   a "kit-like" library with the same cells and grids and other made-up values,
                    standing in for the kit's Liberty in the kit median gate's tests
synthetic_nor3.lib  inv_1, nor3_2 and clkbuf_8: three cell classes but no two-input gate, which
                    Yosys's abc cannot map a 2-bit adder with (the specification, section 5)
synthetic_seven.lib the seven cells of the written library: inv_1, nand2_1, clkbuf_8, nor3_2,
                    a2bb2oi_1, mux2i_4 and fa_1, with their areas from the kit's LEF; a pin whose
                    arc is not unate (mux2i_4's S, every input of fa_1's SUM) has a positive_unate
                    and then a negative_unate timing group with the same related_pin, and fa_1 has
                    two output pins (the specification, section 5)
"""
from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).parent

SLEW_NS = [0.012, 0.03, 0.07, 0.15, 0.32, 0.7, 1.4]
LOADS_PF = {
    "inv_1": [0.0006, 0.0015, 0.004, 0.01, 0.026, 0.065, 0.17],
    "nand2_1": [0.0006, 0.0014, 0.0037, 0.0095, 0.024, 0.061, 0.155],
    "clkbuf_8": [0.0006, 0.002, 0.007, 0.024, 0.08, 0.27, 0.85],
    "nor3_2": [0.0006, 0.0016, 0.0042, 0.011, 0.029, 0.076, 0.2],
    "a2bb2oi_1": [0.0006, 0.0013, 0.0034, 0.0088, 0.022, 0.056, 0.14],
    "mux2i_4": [0.0006, 0.0019, 0.006, 0.019, 0.06, 0.19, 0.6],
    "fa_1": [0.0006, 0.0014, 0.0036, 0.0092, 0.023, 0.059, 0.15],
}

# made-up drive figures per cell and output edge: (intrinsic ns, ns per ns of slew, ns per pF)
DRIVE = {
    "inv_1": {"rise": (0.021, 0.31, 4.6), "fall": (0.017, 0.22, 3.1)},
    "nand2_1": {"rise": (0.026, 0.29, 4.9), "fall": (0.031, 0.27, 4.4)},
    "clkbuf_8": {"rise": (0.093, 0.19, 0.51), "fall": (0.101, 0.17, 0.47)},
    "nor3_2": {"rise": (0.052, 0.36, 5.8), "fall": (0.023, 0.21, 2.2)},
    "a2bb2oi_1": {"rise": (0.061, 0.33, 5.1), "fall": (0.044, 0.25, 3.4)},
    "mux2i_4": {"rise": (0.038, 0.27, 1.3), "fall": (0.035, 0.24, 1.1)},
    "fa_1": {"rise": (0.24, 0.18, 4.2), "fall": (0.27, 0.16, 3.0)},
}
# a second output of a cell: its made-up drive figures are the cell's times this factor
OUTPUT_FACTOR = {("fa_1", "SUM"): 1.18}

CELLS = {
    # cell: (inputs with made-up pin caps pF (cap, rise, fall), output, function, timing_sense, area)
    "inv_1": ({"A": (0.00310, 0.00322, 0.00298)}, "Y", "(!A)", "negative_unate", 5.0),
    "nand2_1": ({"A": (0.00328, 0.00341, 0.00315), "B": (0.00335, 0.00352, 0.00318)}, "Y",
                "(!A) | (!B)", "negative_unate", 6.0),
    "clkbuf_8": ({"A": (0.00530, 0.00556, 0.00504)}, "X", "(A)", "positive_unate", 17.5),
    "nor3_2": ({"A": (0.00560, 0.00581, 0.00539), "B": (0.00566, 0.00590, 0.00542),
                "C": (0.00571, 0.00597, 0.00545)}, "Y", "(!A&!B&!C)", "negative_unate", 12.5),
}
POS, NEG, BOTH = "positive_unate", "negative_unate", ("positive_unate", "negative_unate")
# cells with more than one output or with pins of different senses:
# cell: (inputs as in CELLS, {output: (function, {input: sense or (senses, one timing group each)})})
MULTI_CELLS = {
    "a2bb2oi_1": ({"A1_N": (0.00250, 0.00259, 0.00241), "A2_N": (0.00262, 0.00273, 0.00251),
                   "B1": (0.00245, 0.00254, 0.00236), "B2": (0.00253, 0.00264, 0.00242)},
                  {"Y": ("(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)",
                         {"A1_N": POS, "A2_N": POS, "B1": NEG, "B2": NEG})}),
    "mux2i_4": ({"A0": (0.00850, 0.00880, 0.00820), "A1": (0.00866, 0.00899, 0.00833),
                 "S": (0.01170, 0.01215, 0.01125)},
                {"Y": ("(!A0&!S) | (!A1&S)", {"A0": NEG, "A1": NEG, "S": BOTH})}),
    "fa_1": ({"A": (0.00700, 0.00726, 0.00674), "B": (0.00630, 0.00652, 0.00608),
              "CIN": (0.00470, 0.00487, 0.00453)},
             {"COUT": ("(A&B) | (A&CIN) | (B&CIN)", {"A": POS, "B": POS, "CIN": POS}),
              "SUM": ("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)", {"A": BOTH, "B": BOTH, "CIN": BOTH})}),
}
HD_CELLS = ("inv_1", "nand2_1", "clkbuf_8")
SEVEN_CELLS = ("inv_1", "nand2_1", "clkbuf_8", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1")


def fmt_list(xs) -> str:
    return ", ".join(f"{x:.7f}" for x in xs)


def table_text(kind: str, slews, loads, f, ind: str) -> str:
    rows = [fmt_list(f(s, c) for c in loads) for s in slews]
    body = ", \\\n".join(f'{ind}    "{r}"' for r in rows)
    return (f'{ind}{kind} ("del_1_7_7") {{\n'
            f'{ind}    index_1("{fmt_list(slews)}");\n'
            f'{ind}    index_2("{fmt_list(loads)}");\n'
            f'{ind}    values(\\\n{body});\n'
            f'{ind}}}\n')


def cell_shape(cell: str):
    """(inputs, {output: (function, {input: senses tuple})}, made-up area or None) of a cell."""
    if cell in MULTI_CELLS:
        inputs, outs = MULTI_CELLS[cell]
        return inputs, {o: (fn, {p: (v,) if isinstance(v, str) else v for p, v in senses.items()})
                        for o, (fn, senses) in outs.items()}, None
    inputs, out, func, sense, area = CELLS[cell]
    return inputs, {out: (func, {p: (sense,) for p in inputs})}, area


def cell_text(cell: str, scale: float, pin_scale: float, pin_offset: int, area: float | None = None) -> str:
    inputs, outputs, made_up_area = cell_shape(cell)
    area = made_up_area if area is None else area
    loads = LOADS_PF[cell]
    ind = "        "
    s = [f'    cell ("sky130_fd_sc_hd__{cell}") {{\n', f"{ind}area : {area:.4f};\n"]
    for pg, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        s.append(f'{ind}pg_pin ("{pg}") {{\n{ind}    pg_type : "{typ}";\n{ind}    voltage_name : "{pg}";\n{ind}}}\n')
    for k, (pin, caps) in enumerate(inputs.items()):
        c = [v * pin_scale for v in caps]
        s.append(f'{ind}pin ("{pin}") {{\n'
                 f'{ind}    direction : "input";\n'
                 f'{ind}    capacitance : {c[0]:.7f};\n'
                 f'{ind}    rise_capacitance : {c[1]:.7f};\n'
                 f'{ind}    fall_capacitance : {c[2]:.7f};\n'
                 f'{ind}    related_ground_pin : "VGND";\n'
                 f'{ind}    related_power_pin : "VPWR";\n'
                 f'{ind}}}\n')
    for out, (func, senses) in outputs.items():
        out_factor = OUTPUT_FACTOR.get((cell, out), 1.0)
        s.append(f'{ind}pin ("{out}") {{\n{ind}    direction : "output";\n{ind}    function : "{func}";\n'
                 f'{ind}    max_capacitance : {loads[-1]:.7f};\n'
                 f'{ind}    related_ground_pin : "VGND";\n{ind}    related_power_pin : "VPWR";\n')
        t_ind = ind + "        "
        for k, pin in enumerate(inputs):
            for j, sense in enumerate(senses[pin]):
                # a second group (the other sense of a pin that is not unate) is 4 % slower
                pin_factor = (1.0 + 0.07 * (k + pin_offset)) * (1.0 + 0.04 * j) * out_factor
                s.append(f"{ind}    timing () {{\n{ind}        related_pin : \"{pin}\";\n"
                         f"{ind}        timing_sense : \"{sense}\";\n{ind}        timing_type : \"combinational\";\n")
                for kind, edge, slope in (("cell_rise", "rise", 1.0), ("cell_fall", "fall", 1.0),
                                          ("rise_transition", "rise", 1.9), ("fall_transition", "fall", 1.7)):
                    a, b, r = DRIVE[cell][edge]
                    trans = kind.endswith("transition")

                    def f(sl, c, a=a, b=b, r=r, trans=trans, slope=slope, pin_factor=pin_factor):
                        v = (0.6 * a if trans else a) + (0.5 * b if trans else b) * sl ** 0.9 + slope * r * c
                        return v * scale * pin_factor

                    s.append(table_text(kind, SLEW_NS, loads, f, t_ind))
                s.append(f"{ind}    }}\n")
        s.append(f"{ind}}}\n")
    s.append("    }\n")
    return "".join(s)


def library_text(name: str, scale: float, pin_scale: float, cells=HD_CELLS, areas=None) -> str:
    """A library of `cells`; `areas` ({cell: um2}) replaces the cells' made-up areas."""
    head = f'''library ("{name}") {{
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {{
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }}
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.45;
    lu_table_template ("del_1_7_7") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
'''
    return head + "".join(cell_text(c, scale, pin_scale, i, (areas or {}).get(c))
                          for i, c in enumerate(cells)) + "}\n"


def lef_areas(cells) -> dict:
    """{cell: area um2} of the cells' layouts: the SIZE of each macro in the kit's LEF."""
    import sys
    sys.path.insert(0, str(HERE.parents[1]))
    from pohit.kit import load_kit
    from pohit.timing.nldm import cell_area_um2
    kit = load_kit("sky130A", "tt_025C_1v80")
    return {c: cell_area_um2(kit, c) for c in cells}


def main():
    (HERE / "synthetic_hd.lib").write_text(library_text("pohit_synthetic_hd", 1.0, 1.0))
    (HERE / "synthetic_kit.lib").write_text(library_text("pohit_synthetic_kit", 1.0 / 1.04, 1.0 / 1.03))
    (HERE / "synthetic_nor3.lib").write_text(library_text("pohit_synthetic_nor3", 1.0, 1.0,
                                                          ("inv_1", "nor3_2", "clkbuf_8")))
    (HERE / "synthetic_seven.lib").write_text(library_text("pohit_synthetic_seven", 1.0, 1.0, SEVEN_CELLS,
                                                           lef_areas(SEVEN_CELLS)))


if __name__ == "__main__":
    main()
