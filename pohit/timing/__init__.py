"""Stage 5: NLDM timing of cells (the specification, section 5).

arcs: arcs and timing senses from the cells' Boolean functions.
nldm: ngspice sweeps of every arc on the kit's index grid and the input pins' capacitance.
"""
from .arcs import Arc, CellLogic, FunctionError, cell_logic, derive_arcs, parse_function, sense_of
from .nldm import ArcTiming, CellTiming, TimingError, characterise_cell, characterise_extracted, exclusions

__all__ = ["Arc", "CellLogic", "FunctionError", "cell_logic", "derive_arcs", "parse_function", "sense_of",
           "ArcTiming", "CellTiming", "TimingError", "characterise_cell", "characterise_extracted", "exclusions"]
