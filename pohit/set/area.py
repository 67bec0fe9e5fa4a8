"""A of Pcollect (the specification, section 3.6): the diffusion area on the struck node of the
transistors that are off in that state, from the netlist extracted from the kit's layout.

Off-ness comes from each transistor's gate level under the input vector, read from an ngspice
operating point of the extracted cell alone (pohit/decks/set_op.sp): an n-channel device is off
with its gate at the low rail, a p-channel device with its gate at the high rail. A gate level
farther than LEVEL_FRACTION * VDD from both rails is undecided and raises SetError, and so does
an output whose level disagrees with the state the cell's function gives.
The area of a device on the node is its ad (drain on the node) and/or as (source on the node),
um2 at the netlist's scale (Device.area_on), converted to cm2 with 1 um2 = 1e-8 cm2.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..extract import Extracted
from ..spice import SpiceError, deck_template, render, run_deck
from . import SetError
from .strike import LEVEL_FRACTION, StrikeSetup, fmt

UM2_TO_CM2 = 1e-8


@dataclass(frozen=True)
class AreaResult:
    node: str
    state: int
    area_um2: float
    area_cm2: float
    off_devices: tuple          # names of the off devices with a terminal on the node
    levels: dict                # net -> V at the operating point
    node_devices: tuple = ()    # every device with diffusion on the node: (name, n/p, um2, off?)


def node_levels(setup: StrikeSetup, extracted: Extracted, run_dir: Path) -> dict:
    """DC level (V) of every gate net and every output of the extracted cell under setup.vector."""
    nets = sorted({d.g for d in extracted.devices} | set(setup.outputs))
    ports = set(setup.ports)
    nodes = {p: f"in_{p}".lower() for p in setup.inputs}
    for o in setup.outputs:
        nodes[o] = f"out_{o}".lower()
    lines, names = [], {}
    for i, net in enumerate(nets):
        if net in ports:
            if net in nodes:
                ref = nodes[net]
            else:
                ref = setup.supplies[net]
        else:
            ref = f"xdut.{net}".lower()
        name = f"lvl{i}"
        names[name] = net
        lines.append(f"let {name} = v({ref})")
        lines.append(f'echo "{name} = $&{name}"')
    kit, c = setup.kit, setup.kit.conditions
    sources = "\n".join(f"Vin_{p} in_{p.lower()} 0 {fmt(c.vdd * setup.vector[p])}" for p in setup.inputs)
    dut = " ".join(nodes.get(p) or setup.supplies[p] for p in setup.ports)
    deck = render(deck_template("set_op.sp"), cell=setup.cell, vector_text=setup.vector_text, kit=kit.name,
                  corner=c.corner, section=c.section, temperature=fmt(c.temperature), vdd=fmt(c.vdd),
                  model_lines="\n".join(kit.model_lines("short")), netlist=str(extracted.rc_netlist),
                  input_sources=sources, dut_nodes=dut, subckt=setup.cell, print_lines="\n".join(lines))
    try:
        res = run_deck(deck, Path(run_dir), "op", expect=list(names))
    except SpiceError as e:
        raise SetError(f"operating point of {setup.cell} under {setup.vector_text}: {e}") from e
    meas = res.only()
    return {names[k]: meas[k] for k in names}


def logic_level(v: float, vdd: float, what: str) -> int:
    if abs(v) <= LEVEL_FRACTION * vdd:
        return 0
    if abs(v - vdd) <= LEVEL_FRACTION * vdd:
        return 1
    raise SetError(f"{what} sits at {v:.4g} V, at neither rail (within {LEVEL_FRACTION:.0%} of {vdd} V)")


def off_devices(extracted: Extracted, levels: dict, vdd: float) -> list:
    """Devices whose channel is off at these gate levels."""
    out = []
    for d in extracted.devices:
        g = logic_level(levels[d.g], vdd, f"gate net {d.g} of {d.name}")
        if (d.polarity == "n" and g == 0) or (d.polarity == "p" and g == 1):
            out.append(d)
    return out


def struck_area(extracted: Extracted, node: str, off: list) -> tuple[float, tuple]:
    """(um2, names) of the off devices' diffusion on `node`."""
    area, names = 0.0, []
    for d in off:
        a = d.area_on(node)
        if a > 0:
            area += a
            names.append(d.name)
    return area, tuple(names)


def area_for_state(setup: StrikeSetup, extracted: Extracted, run_dir: Path) -> AreaResult:
    levels = node_levels(setup, extracted, run_dir)
    vdd = setup.vdd
    got = logic_level(levels[setup.out_pin], vdd, f"output {setup.out_pin}")
    if got != setup.state:
        raise SetError(f"{setup.cell}: output {setup.out_pin} is {got} under {setup.vector_text}, "
                       f"expected {setup.state} from the cell's function")
    off = off_devices(extracted, levels, vdd)
    um2, names = struck_area(extracted, setup.out_pin, off)
    if not um2 > 0:
        raise SetError(f"{setup.cell}: no off transistor has diffusion on {setup.out_pin} in state {setup.state}")
    return AreaResult(node=setup.out_pin, state=setup.state, area_um2=um2, area_cm2=um2 * UM2_TO_CM2,
                      off_devices=names, levels=levels,
                      node_devices=node_devices(extracted, setup.out_pin, {d.name for d in off}))


def node_devices(extracted: Extracted, node: str, off_names=frozenset()) -> tuple:
    """Every transistor with diffusion on `node`: (name, polarity n/p, um2 on the node, off in
    this state), in netlist order. These are the struck node's devices (report.md, the JSON)."""
    out = []
    for d in extracted.devices:
        a = d.area_on(node)
        if a > 0:
            out.append((d.name, d.polarity, a, d.name in off_names))
    return tuple(out)
