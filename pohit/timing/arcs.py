"""Timing arcs from a cell's Boolean function.

The `function` of each output pin is read from the kit's Liberty (pohit.libread); it is the
cell's logic, not a measured value. This module parses Liberty function syntax, evaluates it,
and derives for every input -> output pair:

- timing_sense: positive_unate when the output never falls as the input rises (with the other
  inputs held), negative_unate when it never rises, non_unate when both happen under different
  side-input vectors;
- the side-input vectors that make the output sensitive to the input, each with the sense of the
  output's response, and one chosen vector (the first in binary order over the other inputs in pin
  order);
- its timing groups (groups()): one for a unate arc; for a non-unate one a positive_unate and a
  negative_unate group, as the kit's Liberty writes them (the specification, section 5), each
  holding the sensitising vectors of its own sense, all of which are simulated.

Liberty function syntax handled: identifiers, the constants 0 and 1, ! (prefix NOT), ' (postfix
NOT), ^ (XOR), & and * (AND), | and + (OR), parentheses. Inversion binds first, then XOR, then
AND, then OR; operators of one level group left to right. Juxtaposition (AND by a space) is not
read: it raises FunctionError, as does anything else this parser cannot account for.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import PohitError

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class FunctionError(PohitError):
    """A Liberty function string this parser cannot read, or a cell it cannot derive arcs for."""


# ---------------------------------------------------------------------------------------------
# expressions
# ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Expr:
    op: str                       # "var", "const", "not", "and", "or", "xor"
    args: tuple = ()
    name: str = ""                # for var
    value: int = 0                # for const

    def eval(self, env: dict) -> int:
        op = self.op
        if op == "var":
            if self.name not in env:
                raise FunctionError(f"no value for input {self.name}")
            v = env[self.name]
            if v not in (0, 1, True, False):
                raise FunctionError(f"input {self.name} = {v!r} is not 0 or 1")
            return int(v)
        if op == "const":
            return self.value
        if op == "not":
            return 1 - self.args[0].eval(env)
        vals = [a.eval(env) for a in self.args]
        if op == "and":
            return int(all(vals))
        if op == "or":
            return int(any(vals))
        if op == "xor":
            return sum(vals) % 2
        raise FunctionError(f"unknown operator {op}")

    def variables(self) -> list:
        """Input names in order of first appearance."""
        if self.op == "var":
            return [self.name]
        out = []
        for a in self.args:
            for v in a.variables():
                if v not in out:
                    out.append(v)
        return out

    def __str__(self) -> str:
        return self.liberty()

    def liberty(self) -> str:
        """The expression in Liberty syntax (!, &, |, ^ with parentheses around every operand that
        is itself a binary operation)."""
        if self.op == "var":
            return self.name
        if self.op == "const":
            return str(self.value)
        if self.op == "not":
            a = self.args[0]
            inner = a.liberty()
            return f"!{inner}" if a.op in ("var", "const", "not") else f"!({inner})"
        sym = {"and": " & ", "or": " | ", "xor": " ^ "}[self.op]
        parts = []
        for a in self.args:
            s = a.liberty()
            parts.append(s if a.op in ("var", "const", "not") else f"({s})")
        return sym.join(parts)


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def _tokenize(text: str) -> list:
    toks, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read the function {text!r} at {text[pos:]!r}")
        ident, const, sym = m.groups()
        if ident is not None:
            toks.append(("id", ident))
        elif const is not None:
            toks.append(("const", int(const)))
        elif sym is not None:
            toks.append(("sym", sym))
        else:
            raise FunctionError(f"cannot read the function {text!r} at {text[pos:]!r}")
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return toks


def parse_function(text: str) -> Expr:
    """Parse a Liberty `function` string such as "(!A) | (!B)" into an Expr."""
    if not isinstance(text, str) or not text.strip():
        raise FunctionError(f"empty function {text!r}")
    s = text.strip()
    if len(s) >= 2 and s[0] == '"' and s[-1] == '"':
        s = s[1:-1]
    toks = _tokenize(s)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = toks[pos]
        pos += 1
        return t

    def binary(level):
        ops = ({"|", "+"}, {"&", "*"}, {"^"})[level]
        kind = ("or", "and", "xor")[level]
        nxt = (lambda: binary(level + 1)) if level < 2 else unary
        args = [nxt()]
        while (t := peek()) is not None and t[0] == "sym" and t[1] in ops:
            take()
            args.append(nxt())
        return args[0] if len(args) == 1 else Expr(kind, tuple(args))

    def unary():
        t = peek()
        if t is None:
            raise FunctionError(f"function {text!r} ends where an operand is expected")
        if t == ("sym", "!"):
            take()
            e = Expr("not", (unary(),))
        elif t == ("sym", "("):
            take()
            e = binary(0)
            if peek() != ("sym", ")"):
                raise FunctionError(f"function {text!r}: missing ')'")
            take()
        elif t[0] == "id":
            take()
            e = Expr("var", name=t[1])
        elif t[0] == "const":
            take()
            e = Expr("const", value=t[1])
        else:
            raise FunctionError(f"function {text!r}: unexpected {t[1]!r}")
        while peek() == ("sym", "'"):
            take()
            e = Expr("not", (e,))
        return e

    e = binary(0)
    if pos != len(toks):
        t = toks[pos]
        if t[0] in ("id", "const") or t == ("sym", "(") or t == ("sym", "!"):
            raise FunctionError(f"function {text!r}: juxtaposition (AND by a space) is not read")
        raise FunctionError(f"function {text!r}: unexpected {t[1]!r}")
    return e


# ---------------------------------------------------------------------------------------------
# arcs
# ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    related_pin: str
    out_pin: str
    timing_sense: str
    side_inputs: dict                       # the chosen vector: {other input: 0 or 1}
    # every sensitising side vector with the sense of the output's response to a rising input
    sensitising: tuple = field(default=())  # ((vector items in pin order, POSITIVE or NEGATIVE), ...)

    @property
    def key(self) -> tuple:
        """(related_pin, out_pin, timing_sense): one timing group of a written library."""
        return (self.related_pin, self.out_pin, self.timing_sense)

    def vectors(self) -> list:
        """Every sensitising side vector of this arc's own sense ({pin: 0 or 1}, binary order).
        A non-unate arc has two senses: take its groups() first."""
        if self.timing_sense == NON_UNATE:
            raise FunctionError(f"arc {self.related_pin}->{self.out_pin} is non_unate: its groups() hold "
                                f"the vectors of each sense")
        got = [dict(v) for v, s in self.sensitising if s == self.timing_sense]
        return got or [dict(self.side_inputs)]

    def groups(self) -> list:
        """The arc's timing groups: itself when unate; for a non-unate arc a positive_unate and a
        negative_unate group, each with its own sense's vectors and the first of them chosen."""
        if self.timing_sense != NON_UNATE:
            return [self]
        out = []
        for sense in (POSITIVE, NEGATIVE):
            sens = tuple((v, s) for v, s in self.sensitising if s == sense)
            out.append(Arc(related_pin=self.related_pin, out_pin=self.out_pin, timing_sense=sense,
                           side_inputs=dict(sens[0][0]), sensitising=sens))
        return out

    def output_edge(self, input_edge: str) -> str:
        """'rise' or 'fall' of the output for an input edge 'rise' or 'fall' (unate arcs only)."""
        if input_edge not in ("rise", "fall"):
            raise FunctionError(f"input edge {input_edge!r}: use 'rise' or 'fall'")
        if self.timing_sense == POSITIVE:
            return input_edge
        if self.timing_sense == NEGATIVE:
            return "fall" if input_edge == "rise" else "rise"
        raise FunctionError(f"arc {self.related_pin}->{self.out_pin} is {self.timing_sense}: "
                            f"its output edge depends on the side inputs")


def sense_of(expr: Expr, pin: str, inputs: list) -> tuple[str | None, list]:
    """(timing_sense or None when the output never depends on `pin`, sensitising vectors).

    Every assignment of the other `inputs` is tried; a vector sensitises the arc when the
    output differs between pin=0 and pin=1."""
    if pin not in inputs:
        raise FunctionError(f"{pin} is not one of the inputs {inputs}")
    others = [p for p in inputs if p != pin]
    sens = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        lo = expr.eval({**env, pin: 0})
        hi = expr.eval({**env, pin: 1})
        if lo != hi:
            sens.append((env, POSITIVE if hi > lo else NEGATIVE))
    if not sens:
        return None, []
    kinds = {s for _, s in sens}
    sense = kinds.pop() if len(kinds) == 1 else NON_UNATE
    return sense, sens


def derive_arcs(outputs: dict, inputs: list) -> list:
    """Arcs of a cell: outputs {pin: function string or Expr}, inputs in pin order.

    An input that the output's function does not name gives no arc; a function naming a pin
    that is not an input raises."""
    arcs = []
    for out_pin, fn in outputs.items():
        expr = parse_function(fn) if isinstance(fn, str) else fn
        unknown = [v for v in expr.variables() if v not in inputs]
        if unknown:
            raise FunctionError(f"function of {out_pin} names {unknown}, not inputs of the cell ({inputs})")
        for pin in inputs:
            sense, sens = sense_of(expr, pin, inputs)
            if sense is None:
                continue
            chosen = dict(sens[0][0])
            arcs.append(Arc(related_pin=pin, out_pin=out_pin, timing_sense=sense, side_inputs=chosen,
                            sensitising=tuple((tuple(v.items()), s) for v, s in sens)))
    return arcs


@dataclass(frozen=True)
class CellLogic:
    cell: str                 # full cell name
    inputs: list              # input pins in the kit Liberty's order
    outputs: dict             # {output pin: Expr}
    arcs: list                # one per (input, output) pair the function depends on

    @property
    def groups(self) -> list:
        """Every timing group of the cell (Arc.groups of each arc, in arc order)."""
        return [g for a in self.arcs for g in a.groups()]


def cell_logic(liberty: Path, cell: str) -> CellLogic:
    """Inputs, output functions and arcs of `cell` (full name) from a Liberty file.

    Only pin directions and functions are read. A cell with no input, no output with a
    function, an inout pin or a function that does not parse raises FunctionError."""
    from .. import libread
    g = libread.read_cell(Path(liberty), cell)
    inputs, outputs = [], {}
    for p in g.sub("pin"):
        d = p.attrs.get("direction")
        if d == "input":
            inputs.append(p.name)
        elif d == "output":
            if "function" not in p.attrs:
                raise FunctionError(f"{cell}: output {p.name} has no function (not a combinational output)")
            outputs[p.name] = parse_function(p.attrs["function"])
        else:
            raise FunctionError(f"{cell}: pin {p.name} has direction {d!r}; only input and output are handled")
    if not inputs or not outputs:
        raise FunctionError(f"{cell}: needs inputs and outputs, found {inputs} and {list(outputs)}")
    return CellLogic(cell=cell, inputs=inputs, outputs=outputs, arcs=derive_arcs(outputs, inputs))
