"""Liberty function parsing, timing senses and side inputs (pohit.timing.arcs)."""
import itertools

import pytest

from pohit import libread
from pohit.kit import load_kit
from pohit.timing.arcs import (NEGATIVE, NON_UNATE, POSITIVE, FunctionError, cell_logic, derive_arcs,
                               parse_function, sense_of)


def truth(expr, names):
    return [expr.eval(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, names, table", [
    ("!A", ["A"], [1, 0]),
    ("A'", ["A"], [1, 0]),
    ("(A)", ["A"], [0, 1]),
    ("(!A) | (!B)", ["A", "B"], [1, 1, 1, 0]),
    ("A & B", ["A", "B"], [0, 0, 0, 1]),
    ("A * B", ["A", "B"], [0, 0, 0, 1]),
    ("A | B", ["A", "B"], [0, 1, 1, 1]),
    ("A + B", ["A", "B"], [0, 1, 1, 1]),
    ("A ^ B", ["A", "B"], [0, 1, 1, 0]),
    ("(A&B)'", ["A", "B"], [1, 1, 1, 0]),
    ("!(A|B)", ["A", "B"], [1, 0, 0, 0]),
    ("A & 1", ["A"], [0, 1]),
    ("A | 0", ["A"], [0, 1]),
    ("A''", ["A"], [0, 1]),
])
def test_function_truth_tables(text, names, table):
    assert truth(parse_function(text), names) == table


def test_precedence_inversion_xor_and_or():
    # inversion first, then XOR, then AND, then OR
    e = parse_function("A | B & C")            # A | (B & C)
    assert e.eval({"A": 0, "B": 1, "C": 0}) == 0
    assert e.eval({"A": 1, "B": 0, "C": 0}) == 1
    e = parse_function("A ^ B & C")            # (A ^ B) & C
    assert e.eval({"A": 1, "B": 0, "C": 0}) == 0
    assert e.eval({"A": 1, "B": 0, "C": 1}) == 1
    e = parse_function("!A ^ B")               # (!A) ^ B
    assert e.eval({"A": 0, "B": 0}) == 1
    assert e.eval({"A": 1, "B": 1}) == 1
    e = parse_function("A + B * C'")           # A | (B & !C)
    assert e.eval({"A": 0, "B": 1, "C": 0}) == 1
    assert e.eval({"A": 0, "B": 1, "C": 1}) == 0


@pytest.mark.parametrize("text", ["A B", "A (B)", "", "A &", "(A", "A)", "A $ B", "& A", "A !B"])
def test_unreadable_functions_raise(text):
    with pytest.raises(FunctionError):
        parse_function(text)


@pytest.mark.parametrize("text", ["(!A) | (!B)", "A ^ B & C", "!(A1 & A2) | B1'", "(A0 & !S) | (A1 & S)",
                                  "A ^ (B | !C)"])
def test_printed_function_reads_back_the_same(text):
    e = parse_function(text)
    names = e.variables()
    assert truth(parse_function(e.liberty()), names) == truth(e, names)


def test_unknown_value_raises():
    with pytest.raises(FunctionError):
        parse_function("A & B").eval({"A": 1})
    with pytest.raises(FunctionError):
        parse_function("A").eval({"A": 2})


def arcs_of(fn, inputs):
    return {a.related_pin: a for a in derive_arcs({"Y": fn}, inputs)}


def test_inv_is_negative_unate():
    a = arcs_of("!A", ["A"])["A"]
    assert a.timing_sense == NEGATIVE and a.side_inputs == {}
    assert a.output_edge("rise") == "fall" and a.output_edge("fall") == "rise"


def test_nand2_both_negative_with_side_input_one():
    arcs = arcs_of("(!A) | (!B)", ["A", "B"])
    assert arcs["A"].timing_sense == NEGATIVE and arcs["A"].side_inputs == {"B": 1}
    assert arcs["B"].timing_sense == NEGATIVE and arcs["B"].side_inputs == {"A": 1}


def test_nor2_side_input_zero():
    arcs = arcs_of("!(A | B)", ["A", "B"])
    assert arcs["A"].timing_sense == NEGATIVE and arcs["A"].side_inputs == {"B": 0}


def test_buf_and2_positive_unate():
    a = arcs_of("(A)", ["A"])["A"]
    assert a.timing_sense == POSITIVE
    assert a.output_edge("rise") == "rise" and a.output_edge("fall") == "fall"
    arcs = arcs_of("A & B", ["A", "B"])
    assert arcs["B"].timing_sense == POSITIVE and arcs["B"].side_inputs == {"A": 1}


def test_xor_non_unate():
    arcs = arcs_of("A ^ B", ["A", "B"])
    for p in "AB":
        assert arcs[p].timing_sense == NON_UNATE
        assert {s for _, s in arcs[p].sensitising} == {POSITIVE, NEGATIVE}
        with pytest.raises(FunctionError):
            arcs[p].output_edge("rise")


def test_mux_select_is_non_unate_data_positive():
    arcs = arcs_of("(A0 & !S) | (A1 & S)", ["A0", "A1", "S"])
    assert arcs["S"].timing_sense == NON_UNATE
    assert arcs["A0"].timing_sense == POSITIVE and arcs["A0"].side_inputs == {"A1": 0, "S": 0}
    assert arcs["A1"].timing_sense == POSITIVE and arcs["A1"].side_inputs == {"A0": 0, "S": 1}


def test_side_vectors_all_sensitise():
    # a21oi: Y = !((A1 & A2) | B1); every listed vector must make Y follow the pin, none other
    fn = parse_function("(!A1 & !B1) | (!A2 & !B1)")
    inputs = ["A1", "A2", "B1"]
    for pin in inputs:
        sense, vecs = sense_of(fn, pin, inputs)
        assert sense == NEGATIVE
        others = [p for p in inputs if p != pin]
        listed = [tuple(v[o] for o in others) for v, _ in vecs]
        for bits in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, bits))
            differs = fn.eval({**env, pin: 0}) != fn.eval({**env, pin: 1})
            assert differs == (bits in listed)


def test_unused_input_gives_no_arc_and_unknown_pin_raises():
    assert set(arcs_of("!A", ["A", "B"])) == {"A"}
    with pytest.raises(FunctionError):
        derive_arcs({"Y": "!C"}, ["A"])


def test_kit_cells_senses_match_the_kit_liberty():
    kit = load_kit()
    for cell, want in (("inv_1", {("A", "Y"): NEGATIVE}),
                       ("nand2_1", {("A", "Y"): NEGATIVE, ("B", "Y"): NEGATIVE}),
                       ("clkbuf_8", {("A", "X"): POSITIVE})):
        name = kit.cell_name(cell)
        logic = cell_logic(kit.reference_liberty, name)
        got = {(a.related_pin, a.out_pin): a.timing_sense for a in logic.arcs}
        assert got == want
        g = libread.read_cell(kit.reference_liberty, name)
        for (rp, op), sense in got.items():
            assert libread.arc_tables(g, op, rp)["timing_sense"] == sense
    nand = cell_logic(kit.reference_liberty, kit.cell_name("nand2_1"))
    assert {a.related_pin: a.side_inputs for a in nand.arcs} == {"A": {"B": 1}, "B": {"A": 1}}
