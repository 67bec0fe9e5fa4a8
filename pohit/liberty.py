"""Write NLDM Liberty for the cells Pohit characterised (the specification, sections 5 and 6.2).

One library per call, in Liberty's own names: the header carries the units, the kit Liberty's
thresholds, the corner as nominal and operating conditions; each cell its area, pg_pins, input
pins with capacitance and output pins with function and one timing() group per arc and sense (a
non-unate pin gets a positive_unate and a negative_unate group, as the kit writes them), each
table with its own index_1 and index_2. Every number written comes from a CellTiming (Pohit's own
ngspice runs, the layout's area, the kit grid's indices and the corner's conditions): nothing is
copied from the kit's shipped Liberty tables.

Arcs or cells the caller marks as failed (the exclusion list) are left out. A table that is not
complete and finite, an arc marked failed but not excluded, or an exclusion that names nothing
raises LibertyWriteError: the writer never fills a value in.

SET figures (set_figures) are written as user attributes, declared in the library group with
Liberty's define() and written only for cells characterised for both SET and timing: on each
output pin set_least_qcrit_at_0_fc and set_least_qcrit_at_1_fc, the least Qcrit of that output
state in fC, at the state's least-Qcrit input vector (the specification, section 3.4); on the cell
set_ser_per_s, the gate SER in 1/s with latch-window masking only (the specification, section
4.2), when the cell has a SER figure. F, K and Qs in them are the borrowed values of "Pulse-width
generation probability for gate SER", section 4.1, not sky130 data. The define lines are written
only when a written cell carries figures, and only for the attributes written. A name that is not
a cell given, a pin that is not an output of its cell, an output without both states, a Qcrit
that is not finite and positive, or a SER that is not finite and >= 0 (0 is a figure: every
pulse narrower than the latch window) raises LibertyWriteError. A cell given figures but left out (the
exclusion list) is not written, nor are its figures; a cell without figures carries none.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import PohitError
from .kit import Kit
from .timing.nldm import TABLE_TYPES, CellTiming, kit_thresholds

TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# Order of the tables inside a timing() group.
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PG_POWER = ("primary_power", "nwell")
PG_GROUND = ("primary_ground", "pwell")
# SET figures as user attributes (define()d in the library group): the least Qcrit of each output
# state on the output pin, in fC, and the cell's gate SER, in 1/s
SET_QCRIT_ATTRIBUTES = {0: "set_least_qcrit_at_0_fc", 1: "set_least_qcrit_at_1_fc"}
SET_SER_ATTRIBUTE = "set_ser_per_s"
SET_ATTRIBUTES = (*SET_QCRIT_ATTRIBUTES.values(), SET_SER_ATTRIBUTE)


class LibertyWriteError(PohitError):
    """Something the writer would have to invent, or an exclusion that names nothing."""


@dataclass
class WriteReport:
    path: Path
    cells: list = field(default_factory=list)          # cells written
    arcs: int = 0                                      # timing groups written
    left_out: list = field(default_factory=list)       # what was left out and why
    set_cells: list = field(default_factory=list)      # cells written with SET figures


def _num(x: float) -> str:
    if not math.isfinite(x):
        raise LibertyWriteError(f"not a finite number: {x}")
    s = f"{x:.10f}"
    return "0.0000000000" if s == "-0.0000000000" else s


def _list(xs) -> str:
    return ", ".join(_num(float(x)) for x in xs)


def _q(s: str) -> str:
    if '"' in s:
        raise LibertyWriteError(f"a quote in a name: {s!r}")
    return f'"{s}"'


def template_name(n1: int, n2: int) -> str:
    return f"del_1_{n1}_{n2}"


def _exclusion_sets(exclude, cells) -> tuple[set, set]:
    """(cells left out whole, timing groups left out as (cell, related_pin, out_pin, timing_sense)).
    An exclusion (cell, related_pin, out_pin) leaves out every group of that pin pair."""
    whole, arcs = set(), set()
    known_cells = {c.cell for c in cells}
    known = {(c.cell, *a.key) for c in cells for a in c.arcs}
    for e in exclude or ():
        if isinstance(e, str):
            if e not in known_cells:
                raise LibertyWriteError(f"exclusion {e!r} names no cell given to the writer")
            whole.add(e)
            continue
        e = tuple(e)
        hit = {k for k in known if k[:len(e)] == e} if len(e) in (3, 4) else set()
        if not hit:
            raise LibertyWriteError(f"exclusion {e!r} is not (cell, related_pin, out_pin[, timing_sense]) of a "
                                    f"given timing group")
        arcs |= hit
    return whole, arcs


def _check_arc(cell: str, a) -> None:
    n1, n2 = len(a.index_1_ns), len(a.index_2_pF)
    if n1 < 1 or n2 < 1:
        raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: empty index")
    for idx, label in ((a.index_1_ns, "index_1"), (a.index_2_pF, "index_2")):
        if not np.all(np.isfinite(idx)) or np.any(np.diff(idx) <= 0) or idx[0] < 0:
            raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: {label} {idx} is not increasing")
    for k in TABLE_TYPES:
        if k not in a.tables:
            raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: no {k}")
        v = np.asarray(a.tables[k], dtype=float)
        if v.shape != (n1, n2):
            raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: {k} is {v.shape}, index {n1}x{n2}")
        if not np.all(np.isfinite(v)):
            raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: {k} holds points without a value")
    for k in ("rise_transition", "fall_transition"):
        if np.any(np.asarray(a.tables[k]) <= 0):
            raise LibertyWriteError(f"{cell} {a.related_pin}->{a.out_pin}: {k} holds a value <= 0")


def _positive(x, what: str, zero: bool = False) -> float:
    """x as a float when it is a finite number > 0 (>= 0 with zero); LibertyWriteError otherwise."""
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise LibertyWriteError(f"{what}: {x!r} is not a number")
    x = float(x)
    if not (math.isfinite(x) and (x >= 0 if zero else x > 0)):
        raise LibertyWriteError(f"{what}: {x!r} is not a finite number {'>=' if zero else '>'} 0")
    return x


def _set_names(set_figures, cells) -> dict:
    """set_figures checked for names: {cell: figures}; a name that is no cell given raises."""
    if set_figures is None:
        return {}
    if not isinstance(set_figures, dict):
        raise LibertyWriteError(f"set_figures is a {type(set_figures).__name__}, not a dict of cells")
    known = {c.cell for c in cells}
    for n in set_figures:
        if n not in known:
            raise LibertyWriteError(f"SET figures of {n!r}, which is no cell given to the writer")
    return dict(set_figures)


def _set_lines(c, figs) -> tuple[dict, str | None]:
    """({output pin: [Liberty lines of its attributes, no indent]}, the cell's set_ser_per_s line or
    None) of the SET figures of one written cell; anything missing or not a positive number raises."""
    if not isinstance(figs, dict) or "qcrit_fC" not in figs or "ser_per_s" not in figs:
        raise LibertyWriteError(f"{c.cell}: SET figures {figs!r} are not {{'qcrit_fC': ..., 'ser_per_s': ...}}")
    extra = sorted(set(figs) - {"qcrit_fC", "ser_per_s"})
    if extra:
        raise LibertyWriteError(f"{c.cell}: SET figures hold {extra}, which the writer does not know")
    q = figs["qcrit_fC"]
    if not isinstance(q, dict):
        raise LibertyWriteError(f"{c.cell}: qcrit_fC {q!r} is not a dict of output pins")
    for p in q:
        if p not in c.outputs:
            raise LibertyWriteError(f"{c.cell}: Qcrit of pin {p!r}, which is not an output of the cell "
                                    f"(outputs {list(c.outputs)})")
    pins = {}
    for o in c.outputs:
        states = q.get(o)
        if not isinstance(states, dict) or set(states) != set(SET_QCRIT_ATTRIBUTES):
            raise LibertyWriteError(f"{c.cell}: output {o} has Qcrit of states "
                                    f"{sorted(states) if isinstance(states, dict) else states!r}, not of both 0 and 1")
        pins[o] = []
        for s, attr in SET_QCRIT_ATTRIBUTES.items():
            v = _positive(states[s], f"{c.cell} {o}={s} least Qcrit (fC)")
            text = f"{v:.4f}"
            if float(text) <= 0:
                raise LibertyWriteError(f"{c.cell} {o}={s}: least Qcrit {v!r} fC is 0 to four decimals")
            pins[o].append(f"{attr} : {text};")
    ser = figs["ser_per_s"]
    # a SER of 0 is a figure (every pulse of the cell narrower than the latch window, pohit.set.ser)
    ser_line = None if ser is None else f"{SET_SER_ATTRIBUTE} : {_positive(ser, f'{c.cell} SER (1/s)', zero=True):.6e};"
    return pins, ser_line


def _table(lines: list, ind: str, kind: str, a) -> None:
    v = np.asarray(a.tables[kind], dtype=float)
    lines.append(f"{ind}{kind} ({_q(template_name(*v.shape))}) {{")
    lines.append(f'{ind}    index_1 ("{_list(a.index_1_ns)}");')
    lines.append(f'{ind}    index_2 ("{_list(a.index_2_pF)}");')
    rows = [f'"{_list(r)}"' for r in v]
    sep = ", \\\n" + ind + "        "
    lines.append(f"{ind}    values ({sep.join(rows)});")
    lines.append(f"{ind}}}")


def library_name(kit: Kit) -> str:
    return f"pohit_{kit.library}__{kit.conditions.corner}"


def write_library(path: Path, cells: list[CellTiming], kit: Kit, exclude=(), name: str | None = None,
                  pg_pins: bool = True, set_figures: dict | None = None) -> WriteReport:
    """Write `cells` (CellTiming) as one Liberty library at `path`.

    exclude: cell names (the whole cell is left out), (cell, related_pin, out_pin) tuples (every
    timing group of that arc is left out) and (cell, related_pin, out_pin, timing_sense) tuples
    (that group is left out). A cell left with an output without any arc is left out whole, as
    is a cell with no arc at all. Returns what was written and left out.

    set_figures: None, or {full cell name: {"qcrit_fC": {output pin: {0: fC, 1: fC}},
    "ser_per_s": 1/s or None}}, the SET figures of the cells characterised for SET, written as the
    user attributes SET_ATTRIBUTES on the cells written (see the module's docstring)."""
    path = Path(path)
    if not cells:
        raise LibertyWriteError("no cells to write")
    names = [c.cell for c in cells]
    if len(set(names)) != len(names):
        raise LibertyWriteError(f"a cell given twice: {names}")
    whole, arc_ex = _exclusion_sets(exclude, cells)
    set_figs = _set_names(set_figures, cells)
    used = set()                                       # SET attributes written
    th = kit_thresholds(kit)
    cond = kit.conditions
    report = WriteReport(path=path)

    body, templates, voltages = [], set(), {}
    for c in cells:
        if c.cell in whole:
            report.left_out.append(f"cell {c.cell}: excluded by the caller")
            continue
        arcs = []
        for a in c.arcs:
            if (c.cell, *a.key) in arc_ex:
                report.left_out.append(f"arc {c.cell} {a.related_pin}->{a.out_pin} {a.timing_sense}: excluded by "
                                       f"the caller")
                continue
            if a.failed:
                raise LibertyWriteError(f"{c.cell} {a.related_pin}->{a.out_pin} is marked failed ({a.failed}) "
                                        f"but not excluded")
            _check_arc(c.cell, a)
            arcs.append(a)
        bare = [o for o in c.outputs if not any(a.out_pin == o for a in arcs)]
        if bare or not arcs:
            report.left_out.append(f"cell {c.cell}: output(s) {bare or list(c.outputs)} left without an arc")
            continue
        inputs = sorted({a.related_pin for a in c.arcs})
        for p in inputs:
            caps = c.pins.get(p)
            if not caps or any(k not in caps for k in ("capacitance", "rise_capacitance", "fall_capacitance")):
                raise LibertyWriteError(f"{c.cell}: input {p} has no measured capacitance")
            if any(not (math.isfinite(caps[k]) and caps[k] > 0) for k in caps):
                raise LibertyWriteError(f"{c.cell}: input {p} capacitance {caps} is not positive and finite")
        if not (math.isfinite(c.area_um2) and c.area_um2 > 0):
            raise LibertyWriteError(f"{c.cell}: area {c.area_um2}")
        set_pins, ser_line = _set_lines(c, set_figs[c.cell]) if c.cell in set_figs else ({}, None)

        i = "    "
        L = [f"{i}cell ({_q(c.cell)}) {{", f"{i}    area : {_num(c.area_um2)};"]
        if ser_line:
            L.append(f"{i}    {ser_line}")
            used.add(SET_SER_ATTRIBUTE)
        power = [p for p, t in c.pg_pins.items() if t == "primary_power"]
        ground = [p for p, t in c.pg_pins.items() if t == "primary_ground"]
        if pg_pins:
            if len(power) != 1 or len(ground) != 1:
                raise LibertyWriteError(f"{c.cell}: pg_pins {c.pg_pins} do not name one primary power and ground")
            for p, t in sorted(c.pg_pins.items()):
                if t not in PG_POWER + PG_GROUND:
                    raise LibertyWriteError(f"{c.cell}: pg_pin {p} of type {t!r}")
                voltages[p] = cond.vdd if t in PG_POWER else 0.0
                L += [f"{i}    pg_pin ({_q(p)}) {{", f"{i}        pg_type : {_q(t)};",
                      f"{i}        voltage_name : {_q(p)};", f"{i}    }}"]
        related = ([f"{i}        related_ground_pin : {_q(ground[0])};",
                    f"{i}        related_power_pin : {_q(power[0])};"] if pg_pins else [])
        for p in inputs:
            caps = c.pins[p]
            L += [f"{i}    pin ({_q(p)}) {{",
                  f"{i}        capacitance : {_num(caps['capacitance'])};",
                  f"{i}        direction : \"input\";",
                  f"{i}        fall_capacitance : {_num(caps['fall_capacitance'])};"] + related + [
                  f"{i}        rise_capacitance : {_num(caps['rise_capacitance'])};",
                  f"{i}    }}"]
        for o, fn in c.outputs.items():
            L += [f"{i}    pin ({_q(o)}) {{", f"{i}        direction : \"output\";",
                  f"{i}        function : {_q(fn)};"]
            L += [f"{i}        {s}" for s in set_pins.get(o, ())]
            if set_pins:
                used.update(SET_QCRIT_ATTRIBUTES.values())
            L += related
            for a in [a for a in arcs if a.out_pin == o]:
                L += [f"{i}        timing () {{",
                      f"{i}            related_pin : {_q(a.related_pin)};",
                      f"{i}            timing_sense : {_q(a.timing_sense)};",
                      f"{i}            timing_type : \"combinational\";"]
                for k in TABLE_ORDER:
                    _table(L, i + "            ", k, a)
                    templates.add(np.asarray(a.tables[k]).shape)
                L.append(f"{i}        }}")
                report.arcs += 1
            L.append(f"{i}    }}")
        L.append(f"{i}}}")
        body += L
        report.cells.append(c.cell)
        if c.cell in set_figs:
            report.set_cells.append(c.cell)
    if not report.cells:
        raise LibertyWriteError(f"nothing left to write: {report.left_out}")

    lib = name or library_name(kit)
    i = "    "
    H = ["/* NLDM timing measured by Pohit with ngspice (the specification, section 5): "
         f"kit {kit.name}, library {kit.library}, corner {cond.corner}.",
         "   Tables on the index grid of the kit's own tables; values from Pohit's runs. */",
         f"library ({_q(lib)}) {{",
         f'{i}technology ("cmos");',
         f'{i}delay_model : "table_lookup";',
         f'{i}time_unit : "1ns";',
         f'{i}voltage_unit : "1V";',
         f'{i}current_unit : "1mA";',
         f'{i}leakage_power_unit : "1nW";',
         f'{i}pulling_resistance_unit : "1kohm";',
         f'{i}capacitive_load_unit (1.0000000000, "pf");']
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        H.append(f"{i}{k} : {_num(th[k])};")
    H += [f"{i}nom_process : 1.0000000000;",
          f"{i}nom_temperature : {_num(cond.temperature)};",
          f"{i}nom_voltage : {_num(cond.vdd)};",
          f"{i}operating_conditions ({_q(cond.corner)}) {{",
          f"{i}    process : 1.0000000000;",
          f"{i}    temperature : {_num(cond.temperature)};",
          f"{i}    voltage : {_num(cond.vdd)};",
          f"{i}}}",
          f"{i}default_operating_conditions : {_q(cond.corner)};"]
    for p, v in sorted(voltages.items()):
        H.append(f"{i}voltage_map ({_q(p)}, {_num(v)});")
    if used:
        H += [f"{i}/* SET figures of Pohit, as user attributes: on an output pin, set_least_qcrit_at_0_fc and",
              f"{i}   set_least_qcrit_at_1_fc, the least Qcrit of that output state in fC, at the state's",
              f"{i}   least-Qcrit input vector (the specification, section 3.4); on a cell, set_ser_per_s, the gate",
              f"{i}   SER in 1/s with latch-window masking only (the specification, section 4.2). F, K and Qs are",
              f"{i}   borrowed from \"Pulse-width generation probability for gate SER\", section 4.1. */"]
        for a in SET_QCRIT_ATTRIBUTES.values():
            if a in used:
                H.append(f"{i}define ({a}, pin, float);")
        if SET_SER_ATTRIBUTE in used:
            H.append(f"{i}define ({SET_SER_ATTRIBUTE}, cell, float);")
    for n1, n2 in sorted(templates):
        H += [f"{i}lu_table_template ({_q(template_name(n1, n2))}) {{",
              f"{i}    variable_1 : {_q(TEMPLATE_VARIABLES[0])};",
              f"{i}    variable_2 : {_q(TEMPLATE_VARIABLES[1])};",
              f'{i}    index_1 ("{", ".join(str(k + 1) for k in range(n1))}");',
              f'{i}    index_2 ("{", ".join(str(k + 1) for k in range(n2))}");',
              f"{i}}}"]
    text = "\n".join(H + body + ["}", ""])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return report
