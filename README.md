# Pohit

Pohit characterises standard cells for single-event transients (SET) and for NLDM timing with
ngspice. For each cell it learns the collected-charge to pulse-width curve W(Q) from a few
ngspice runs, by the method of *Pulse-width generation probability for gate SER* (sections 2 to
3.3), writes per-state W(Q) and Ppulse(W) tables, and writes an NLDM Liberty library of the cells
it runs, which OpenSTA, Yosys and the kit's own tables then check. The specification
(`../shared/specification.md`) holds the method, the cells, the checks and every limit; this
repository cites it as "the specification, section N".

Now built: sky130A / sky130_fd_sc_hd at tt_025C_1v80 (model section tt, 25 C, 1.80 V), with
SET of inv_1 and timing of inv_1, nand2_1 and clkbuf_8, from netlists that Magic extracts from
the kit's layouts and Netgen matches against the kit's netlists. Everything else the
specification asks for stands in [UNMET.md](UNMET.md) with its reason.

## On a fresh machine

Needs ngspice, magic, netgen, sta (OpenSTA) and yosys on PATH and the kits in `$PDK_ROOT`
(sky130A). Install, then the two commands (CI runs exactly these two lines):

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
    $ main job: .venv/bin/pohit run --out out --workers 2
    $ tests: .venv/bin/pytest -q -p no:cacheprovider

The main job writes into `out/` (not committed): `out/sky130_fd_sc_hd/tt_025C_1v80/` gets the
Liberty, `sky130_fd_sc_hd__inv_1.set.json`, the W(Q) and Ppulse(W) CSVs of every state whose fit
passes its playback, the error histogram, `report.md` and `summary.json`; `out/UNMET.md` is the
list of unmet figures. It exits 1 if any check on what it wrote fails. `.ci/run` does the
install, runs both commands, prints UNMET.md and fails on any failure.

A small sample of the main job's output is committed in
[samples/sky130_fd_sc_hd/tt_025C_1v80/](samples/sky130_fd_sc_hd/tt_025C_1v80/); its report.md
names the command, commit and date that made it.

## Layout

| folder | concern |
|---|---|
| `pohit/kit.py` | kit record from `$PDK_ROOT`: models (short form: FET files with their parameter files), cell netlists, layouts, reference Liberty, conditions |
| `pohit/extract.py` | Magic extraction (ad/as/pd/ps, parasitic capacitance, the kit's port order) and Netgen LVS (its verdict parsed) |
| `pohit/decks/` | SPICE deck templates: SET strike, operating point, NLDM arc sweep |
| `pohit/spice.py` | runs ngspice in a run folder, one thread; parses measures, raises on anything unparsed |
| `pohit/set/` | strike, bisection (Qcrit), Qmax and samples, fit, area A, Ppulse(W), writers |
| `pohit/timing/` | arcs and timing_sense from the function, NLDM sweeps on the kit's index grid, pin capacitance |
| `pohit/liberty.py`, `pohit/libread.py` | Liberty writer in Liberty's names; a reader for the kit's reference tables and read-back |
| `pohit/checks/` | OpenSTA read, Yosys map, kit median, unseen points, timed path, SET playback |
| `pohit/flow.py`, `pohit/cli.py` | the main job and the `pohit` command |
| `tests/cases/` | inputs the project writes itself: the separately written reference decks, synthetic Liberty |
| `tests/faults/` | planted faults of the specification, section 7, as patches applied to a copy |

## What is measured

FIGURES_TABLE
