"""Writes the synthetic Liberty files of tests/cases/ used by the sign-off check tests.

Every table value, index grid, pin capacitance and area here is made up (simple formulas of
slew and load); none is sky130 data and none is read from the kit's Liberty. The header holds
the usual delay and slew thresholds (50 %, 20-80 %) and the corner's 1.8 V and 25 C.
Run it to rewrite the files:

    .venv/bin/python tests/cases/make_synthetic.py

synthetic_hd.lib    a valid NLDM library of three cells: sky130_fd_sc_hd__inv_1, __nand2_1
                    and __clkbuf_8 (7x7 tables, index_1/index_2 on every table)
synthetic_kit.lib   a "kit-like" library with the same cells and grids and other made-up values,
                    standing in for the kit's Liberty in the kit median gate's tests
synthetic_nor3.lib  inv_1, nor3_2 and clkbuf_8: three cell classes but no two-input gate, which
                    Yosys's abc cannot map a 2-bit adder with (the specification, section 5)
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
}

# made-up drive figures per cell and output edge: (intrinsic ns, ns per ns of slew, ns per pF)
DRIVE = {
    "inv_1": {"rise": (0.021, 0.31, 4.6), "fall": (0.017, 0.22, 3.1)},
    "nand2_1": {"rise": (0.026, 0.29, 4.9), "fall": (0.031, 0.27, 4.4)},
    "clkbuf_8": {"rise": (0.093, 0.19, 0.51), "fall": (0.101, 0.17, 0.47)},
    "nor3_2": {"rise": (0.052, 0.36, 5.8), "fall": (0.023, 0.21, 2.2)},
}

CELLS = {
    # cell: (inputs with made-up pin caps pF (cap, rise, fall), output, function, timing_sense, area)
    "inv_1": ({"A": (0.00310, 0.00322, 0.00298)}, "Y", "(!A)", "negative_unate", 5.0),
    "nand2_1": ({"A": (0.00328, 0.00341, 0.00315), "B": (0.00335, 0.00352, 0.00318)}, "Y",
                "(!A) | (!B)", "negative_unate", 6.0),
    "clkbuf_8": ({"A": (0.00530, 0.00556, 0.00504)}, "X", "(A)", "positive_unate", 17.5),
    "nor3_2": ({"A": (0.00560, 0.00581, 0.00539), "B": (0.00566, 0.00590, 0.00542),
                "C": (0.00571, 0.00597, 0.00545)}, "Y", "(!A&!B&!C)", "negative_unate", 12.5),
}
HD_CELLS = ("inv_1", "nand2_1", "clkbuf_8")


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


def cell_text(cell: str, scale: float, pin_scale: float, pin_offset: int) -> str:
    inputs, out, func, sense, area = CELLS[cell]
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
    s.append(f'{ind}pin ("{out}") {{\n{ind}    direction : "output";\n{ind}    function : "{func}";\n'
             f'{ind}    max_capacitance : {loads[-1]:.7f};\n'
             f'{ind}    related_ground_pin : "VGND";\n{ind}    related_power_pin : "VPWR";\n')
    t_ind = ind + "        "
    for k, pin in enumerate(inputs):
        pin_factor = 1.0 + 0.07 * (k + pin_offset)
        s.append(f"{ind}    timing () {{\n{ind}        related_pin : \"{pin}\";\n"
                 f"{ind}        timing_sense : \"{sense}\";\n{ind}        timing_type : \"combinational\";\n")
        for kind, edge, slope in (("cell_rise", "rise", 1.0), ("cell_fall", "fall", 1.0),
                                  ("rise_transition", "rise", 1.9), ("fall_transition", "fall", 1.7)):
            a, b, r = DRIVE[cell][edge]
            trans = kind.endswith("transition")

            def f(sl, c, a=a, b=b, r=r, trans=trans, slope=slope):
                v = (0.6 * a if trans else a) + (0.5 * b if trans else b) * sl ** 0.9 + slope * r * c
                return v * scale * pin_factor

            s.append(table_text(kind, SLEW_NS, loads, f, t_ind))
        s.append(f"{ind}    }}\n")
    s.append(f"{ind}}}\n    }}\n")
    return "".join(s)


def library_text(name: str, scale: float, pin_scale: float, cells=HD_CELLS) -> str:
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
    return head + "".join(cell_text(c, scale, pin_scale, i) for i, c in enumerate(cells)) + "}\n"


def main():
    (HERE / "synthetic_hd.lib").write_text(library_text("pohit_synthetic_hd", 1.0, 1.0))
    (HERE / "synthetic_kit.lib").write_text(library_text("pohit_synthetic_kit", 1.0 / 1.04, 1.0 / 1.03))
    (HERE / "synthetic_nor3.lib").write_text(library_text("pohit_synthetic_nor3", 1.0, 1.0,
                                                          ("inv_1", "nor3_2", "clkbuf_8")))


if __name__ == "__main__":
    main()
