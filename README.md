# Pohit

Pohit characterises standard cells for single-event transients (SET) and for NLDM timing with
ngspice. For each cell it learns the collected-charge to pulse-width curve W(Q) from a few
ngspice runs, by the method of *Pulse-width generation probability for gate SER* (sections 2 to
3.3), writes per-state W(Q) and Ppulse(W) tables, and writes an NLDM Liberty library of the cells
it runs, which OpenSTA, Yosys and the kit's own tables then check. The specification (kept in
shared/, beside this repository) holds the method, the cells, the checks and every limit; this
repository cites it as "the specification, section N" and its limits as the specification's.

## On a fresh machine

Needs ngspice, magic, netgen, sta (OpenSTA) and yosys on PATH and the kits in `$PDK_ROOT`
(sky130A and ihp-sg13g2). Install, then the two commands; each line can be pasted into a shell as
it stands (CI runs the two lines marked `# main job` and `# tests`, after its own install):

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
    .venv/bin/pohit run --out out --workers 2   # main job
    .venv/bin/pytest -q -p no:cacheprovider -n 2 --dist loadfile --durations=25   # tests

The main job runs every cell: on sky130A the six SET cells and the seven timing cells, then on
ihp-sg13g2 the SET of the six equivalents, and the side-by-side table of the two kits. It makes
the committed sample (samples/sky130_fd_sc_hd/tt_025C_1v80/, samples/sg13g2_stdcell/typ_1p20V_25C/
and UNMET.md). One kit alone: `pohit run --kit ihp-sg13g2 --out out` (or `--kit sky130A`; with
`--set-cells` and `--timing-cells` to choose cells; `--corner`, `--set-cells` or `--timing-cells`
without `--kit` name sky130A's).

## What is built

Now built: sky130A / sky130_fd_sc_hd at tt_025C_1v80 (model section tt, 25 C, 1.80 V), with
SET of the specification's six cells (section 2.2: inv_1, nor3_2, a2bb2oi_1, mux2i_4, fa_1 with
its two outputs COUT and SUM, clkbuf_8; every output in both states under every input vector,
with W(Q) and Ppulse(W) tables of every state whose model passes its playback, the gate SER of
every state and cell played back against direct runs, and the ranking by it), and NLDM timing of the six cells and nand2_1 (every arc, non-unate pins as a
positive_unate and a negative_unate group, on the kit's index grids refined where bilinear
interpolation misses), from netlists that Magic extracts from the kit's layouts and Netgen
matches against the kit's netlists. mux2i_4's timing misses the kit median and is left out of the
written library as a listed known miss.

Also built: the SET side of the ihp-sg13g2 pass (the specification, section 2.4): sg13g2_stdcell
at typ_1p20V_25C (the low-voltage MOS corner library at mos_tt, PSP 103 models loaded into ngspice
as the kit's OSDI modules, 25 C, 1.20 V), with the SET, W(Q), Ppulse(W), gate SER and ranking of
the six nearest equivalents of section 2.2's cells (inv_1, nor3_2, a22oi_1, mux2_2, xor2_1,
buf_8) by the same method and gates, from netlists that Magic extracts from the kit's GDS and
Netgen matches against the kit's netlists, and one table of each sky130 cell beside its
equivalent. Its timing side is not built. Everything else the specification asks for stands in
[UNMET.md](UNMET.md) with its reason.

## How it works

### SET set-up

- **Vectors** (the specification, section 3.4): every input vector that gives an output's state
  is bisected (coarse, 0.2 fC); the state's figure is the least Qcrit, with its vector named,
  and the rest of the method runs at that vector. report.md lists Qcrit under every vector and
  the spread where it exceeds qcrit_agreement.
- **Load** (the specification, section 3.2): four copies of the cell take the struck node on pin A
  where the cell has one, else on its first input in the kit's port order (a2bb2oi_1: A1_N;
  mux2i_4: A0); their other inputs sit at the first vector, in binary order over them, under which
  the struck output follows that pin (fa_1: B=0, CIN=1 when COUT is struck; B=0, CIN=0 when SUM
  is). The JSON and report.md name the load pin and the side levels of every state.
- **Area A** (the specification, section 3.6): the diffusion on the struck node of the
  transistors off in that state, from the extracted netlist. report.md and the JSON name every
  transistor on the struck node and which are off; report.md also gives the share of A whose
  diffusion type collects charge in section 3.1's direction (p-channel for an output at 0,
  n-channel at 1), since A as specified counts both.
- **Reference decks**: playback runs a separately written deck per cell, each with its own circuit
  text, current source and width reading, filled with the product's chosen vector: sky130A's in
  pohit/reference_decks/<cell>_set_direct.sp (package data), ihp-sg13g2's in
  tests/cases/reference_decks/ihp-sg13g2/<cell>_set_direct.sp (read from the checkout: a package
  installed without it has none, and the preflight refuses that kit's SET).
- **Each SET run stops once its pulse is over** (ngspice's `stop when`: pohit/set/strike.py,
  stop_when_recovered, and each reference deck's own text): at the first time point from 3
  tau_alpha after the strike on at which the struck node is back within 0.99 of the end check's
  10 % of VDD of its rail; the stop time (1.6 ns for the strike deck, 1.4 ns for the reference
  decks) only bounds a node that never recovers. The end checks read the node's last value and
  the run's end time, and judge the injected charge against the current's integral to that end.
  A stopped run keeps the time points, and so the crossings, of a run to the stop time: every
  figure is the same (tests/set_stop_identity.py).
- **The simulation netlist against the kit's** (pohit/checks/netlist_dc.py): after LVS, which
  compares Magic's devices-only netlist, the netlist every deck includes (the devices with their
  diffusion geometry and parasitic capacitance) is checked by its DC transfer: for each output,
  the switching point of a sweep of the load pin (the other inputs at the load's side levels) on
  it and on the kit's own netlist must agree within 1e-5 of VDD (DC_VM_TOL; capacitance does not
  change a DC transfer, and on every cell of both kits the two agree to the digits ngspice prints:
  tests/cases/netlist_dc_tolerance_measure.py measured it). A cell that misses stops with its
  figure and the other cells go on. It is what catches planted fault 7.3 on ihp-sg13g2's SET
  workload, where no timing runs: sg13g2_inv_1 with its NMOS's length doubled switches 40.5 mV
  lower.
- **Gate SER** (the specification, section 4): each state's SER is the integral of
  Ppulse(W) Platch(W) dW of its written model, Platch(W) the latch-window masking of the
  document's section 4.2.2, equation (10) (L = latch_window 30 ps, C = clock_period 1000 ps,
  borrowed values of the document); a cell's SER is the sum over its outputs of the mean of the
  output's two states. **Only latch-window masking is modelled, as in the document**: logic and
  electrical masking are not. The .set.json, report.md and the Ppulse CSVs (a Pgate column)
  carry it, beside the unmasked rate weighted the same way and the masking ratio.
- **SER playback** (the specification, sections 4.3 and 6.4): pohit/checks/ser_playback.py,
  written apart from the product's SER code, computes each state's SER as the integral in Q of
  Platch(W(Q)) times -dPcollect/dQ over the playback's direct runs at charges the model never saw,
  with its own Platch and Pcollect, and states its own quadrature error (every second charge, and
  the two end pieces). The model's SER must agree within unseen_rel (5 %), the check's error
  counted on the strict side; a miss not on the committed list fails CI.
- **Ranking** (the specification, section 4.4): report.md, set_ranking.csv and set_ranking.png
  order the cells by SER, highest first, with the unmasked rate, the masking ratio, the least
  Qcrit with its output, state and vector, and each state's SER beside it. F, K and Qs are
  borrowed from the document; A is each state's own.

### Timing set-up

- **Arcs and groups** (the specification, section 5): every input an output's function depends
  on gives an arc; a unate arc is one timing group with its timing_sense, a non-unate one
  (mux2i_4's S, fa_1's SUM from each input) a positive_unate and a negative_unate group, as the
  kit writes them. Every side-input vector that sensitises a group's sense is run at every grid
  point, and the group's tables are the entry-wise worst over them, by one named criterion
  (`WORST_OVER_VECTORS = "max"` in pohit/timing/nldm.py). report.md names every vector run, the
  vector that gave each table's worst entries, and the spread between vectors where it exceeds
  the unseen bound.
- **Index grids**: each group starts on the kit's own grid for that arc and is refined in rounds
  (pohit/timing/grid.py). Each round probes the centre of every cell of the grid not probed
  before (the first round: every cell of the kit's grid; each later round: the cells the last
  round's splits made): per table type, the vectors that give the group's table (the worst over
  its vectors) at one of the cell's corners run on the input edge that gives that table, and the
  worst over them is compared with bilinear interpolation of the table (before, one vector's own
  tables were compared, the group's dominant one, though a non-unate group's rise and fall tables
  come from different vectors); where a centre misses half the base unseen bound, two more
  runs on the cell's edges say which axis to split, and the interval's middle is added on that
  axis. The rounds end when one splits nothing, or after grid.MAX_ROUNDS (4) rounds; report.md
  counts the cells a last round's splits left unprobed (none in the committed run). Every kit
  index value is kept; the kit median compares only at the kit's own points. report.md gives
  each group's table size before and after, its rounds and the runs the refinement cost. Before,
  the refinement probed the kit's cells once and never the cells its splits made: the written
  inv_1 A->Y cell_fall then missed the unseen bound at the centre of such a cell (1.29 ns,
  2.45 fF: 48.55 ps written against 51.58 ps run, 1.17 of the bound; the case
  tests/fixtures/c-unseen-cell-centres, run by tests/test_unseen_cell_centres.py).
- **Unseen points**: five fixed points off each written grid (both axes, the last interval of
  each and of both) and the centre of every cell of the written grid that the refinement made (a
  cell with an added index value at one of its ends), each against the worst over the group's
  vectors of a separately written reference deck (pohit/reference_decks/nldm_unseen_ref.sp), run
  once with the input rising first and once falling first, so that each edge starts from the
  operating point as the characterisation's runs do. The cells of the kit's own grid that no
  split touched are judged at the fixed points only; the refinement probed their centres with the
  product's decks at half the bound. A run of one input edge stops once its output has settled at
  the rail the function's sense gives (ngspice's `stop when`; the same figures as a run to its stop
  time, tests/test_unseen_batch.py). No class of arcs needs a wider bound (limits.WIDER_UNSEEN is
  empty).
- **Timed paths** (pohit/checks/path.py): seven short chains, each with its own separately
  written deck: inv_1 -> nand2_1 -> clkbuf_8; inv_1 -> mux2i_4 S -> clkbuf_8 under each sense of
  S; inv_1 -> fa_1 A -> COUT -> clkbuf_8; inv_1 -> fa_1 A -> SUM -> clkbuf_8 under each sense;
  inv_1 -> clkbuf_8. OpenSTA propagates the tied side inputs and times the group whose sense they
  give. A path through a cell left out of the written library as a listed known miss is not
  timed and stands in UNMET.md.
- **Yosys**: a 2-bit adder and pohit/checks/mux_nor_aoi.v, a small design whose mapping must use
  nor3_2, a2bb2oi_1 or mux2i_4; both are proved equal to the mapped netlists. abc leaves fa_1
  (two outputs) unused.
- **Known misses** (pohit/known_misses.py, TIMING_KNOWN_MISSES): a timing cell whose kit median
  misses is left out of the written library and stands in UNMET.md; the kit median gate fails
  unless the cell is listed there with its measured error.

### The W(Q) model

The method as the document writes it (a least-squares polynomial of degree 3 or 4 in Q through
m even charges) is computed for every cell-state and reported as the baseline; over the six
cells' 14 states it misses the specification's unseen limit by 2.3 to 8.7 times, worst within
the first 2 fC above Qcrit, because W rises there as the square root of (Q - Q0). The written model is one fixed form
for every cell-state (the specification, section 3.9): a monotone piecewise cubic (scipy's
PchipInterpolator) in u = sqrt(Q - Q0) through (Q0, 0), the m = 8 samples and every run of the
coarse bisection that crossed; Q0 is where W^2 extrapolates to zero through the two crossing
runs nearest Qcrit, clamped to the bisection's last bracket. Ppulse(W) comes from its
dQ/dW = 2u / (dW/du). The form, m and the coarse bisection's resolution (0.2 fC) were chosen by
the study [docs/set_model_study.md](docs/set_model_study.md) (`pohit study-set-form`) on inv_1 at
charges that are not the playback's, by a rule fixed in its code before it ran; a test compares
the product's constants with the study's choice line.

A state whose written model misses its playback is left out of the tables and stands in
UNMET.md; it fails CI unless it is on the committed known-miss list `pohit/known_misses.py` (each
entry with its measured error), and a listed state that passes again makes the main job say
"now passes: take it off the list". The list is empty now.

### What CI runs, and why

CI (`.ci/run`) does not run the whole main job: it runs the fixed sample of the specification,
section 6.1, `.venv/bin/pohit run --sample ci --out out --workers 2`, then the tests. The sample is
named in one place, pohit/ci_sample.py (`pohit sample ci` prints it, and CI prints it first): SET
of nor3_2 (its Y=0 is a state of seven vectors whose Qcrit spread far beyond qcrit_agreement) and
fa_1 (two outputs), and timing of inv_1, nand2_1, clkbuf_8 (the three cells Yosys and OpenSTA
need), nor3_2 (the second Yosys design) and fa_1 (non-unate groups, refined grids, three of the
timed paths, and on its plain netlist a listed miss of kit_median_plain); with inv_1, nand2_1 and
clkbuf_8 every kind of timed path the full run times runs, inv_buf (the one that catches planted
fault 7.6 by value) among them; and on ihp-sg13g2 the SET of inv_1, both states
(its OSDI models, GDS extraction, LVS, DC transfer, playback against its reference deck and SER
playback). Every gate of the main job runs on it. Its figures must equal the committed full run's
for the same cells: the run compares them itself
(pohit/checks/sample_figures.py: each sampled SET cell's set.json, CSV tables and error
histogram, and the Liberty header but for its define() lines and table templates; each cell's
ranking row, the second kit's side-by-side columns, its Liberty group, its own checks in report.md
and summary.json, its rows of report.md and UNMET.md; the module names what it leaves out and why),
and a difference fails CI, so a committed sample made by older code fails. Every character but
the digits of a figure must be equal; the figures are compared as figures, not bits, because two
hosts running the same clone do not write the same last bits: numpy's least squares go through
OpenBLAS, which picks its kernel by the processor, and its own loops through the processor's vector
units. A number written at full precision (set.json) must agree within 1e-9 of its size
(SAMPLE_RTOL; the largest move measured between OpenBLAS's kernels on the sample is 1.75e-13,
tests/cases/blas_kernel_moves.json, which names its run; a bisection step moves a Qcrit by 4e-3),
the two rounding residuals of set.json within 1e-12; a number printed to a fixed number of digits
(the CSV tables, Liberty, report.md, UNMET.md) may also differ by one unit of its last printed
digit, as a value within a rounding of a printed boundary prints on two such hosts; the error
histogram is compared by its pixels, each within one level of 255. Before, the comparison was byte
for byte and failed CI on a host whose OpenBLAS picked another kernel than the committed run's
(the case tests/fixtures/c-sample-figures-host, run by tests/test_sample_figures_host.py).

Why a sample: the whole job does not leave room within the specification's 60 minutes on 2 cores
(section 6.7) for the tests and for what is still to come (the rest of the library, the sg13g2
timing side, other corners). What the sample leaves out (on sky130A the SET of inv_1, a2bb2oi_1,
mux2i_4 and clkbuf_8 and the timing of a2bb2oi_1 and mux2i_4; on ihp-sg13g2 the SET of nor3_2,
a22oi_1, mux2_2, xor2_1 and buf_8; the side-by-side table) is made only by the main job; inv_1's
SET on both kits also runs in the planted-fault tests on every landing, and mux2i_4's timing, the
listed kit-median miss left out of the written library (its two paths listed as not timed), in
tests/test_flow_timing_run.py, with the same miss failing CI once taken off the list.

`pip install .` (not editable) works as well for sky130A: the separately written reference decks
that its checks run are package data (pohit/reference_decks/), and nothing of that kit's job is
read from the checkout at run time (tests/test_installed.py builds a wheel, installs it into a
fresh venv and runs a small job with it). ihp-sg13g2's SET reference decks lie in the checkout's
tests/cases, so its SET runs from a checkout (an editable install, as above); an installed
package without it is refused that kit's SET by the preflight, naming the missing deck.

The main job writes into `out/` (not committed): one folder per library and corner,
`out/sky130_fd_sc_hd/tt_025C_1v80/` and `out/sg13g2_stdcell/typ_1p20V_25C/`. The first gets the
Liberty; both get per SET cell `<cell>.set.json` (every output and state: Qcrit under every vector, the
least one's vector, load pin and side levels, struck-node transistors, model, playback), the
W(Q), Ppulse(W) and quadratic-report CSVs of every state whose written model passes its playback,
and the error histogram `<cell>.set_errors.png` (errors as fractions of their own bound, baseline
and written model side by side, and W(Q) over the direct runs); `set_ranking.csv`; `report.md`
and `summary.json`; the second also `set_side_by_side.csv`. `out/UNMET.md` is the one list of
unmet figures of both; `out/runs/` holds the run folder (`runs/<kit>/`: decks, logs, extractions;
`runs/points/`: the point store). Its time against the specification's main_job_minutes (section 9) is in docs/results.md and,
while missed, in UNMET.md. `.ci/run` does
the install, runs the fixed sample (above) and the tests, prints UNMET.md and fails on any failure.

### CI's time

The specification, section 6.7: CI ends within 60 minutes on a 2-core machine. `.ci/run` prints
the fixed sample's time and the tests' time as measured on the host that runs it, and fails when
the whole took longer than ci_minutes. What it measured:

| CI of | host | the fixed sample | the tests | CI |
|---|---|---|---|---|
| 6b0cf5b (before these cuts) | this project's machine (Intel Xeon, 2 cores pinned of 8), 2026-12-20 20:26 UTC | 1215 s | 637 s | 1875 s |
| 6b0cf5b | the slower machine of the same kind that issue 28 names (Intel Xeon at 2.0 GHz, 2 cores pinned) | 3401 s | 1564 s | 5012 s |
| 7ac42d1 | this project's machine, 2026-12-20 22:46 UTC | 923 s | 432 s | 1375 s |
| 69c637a | this project's machine, 2026-12-21 00:10 UTC | 718 s | 395 s | 1134 s |
| 0e467d6 (69c637a with README and docs only changed) | this project's machine, 2026-12-21 00:26 UTC, nothing else running | 760 s | 547 s | 1327 s |
| a6274d8 (the installed job's resumed run reads the seed store) | this project's machine, 2026-12-21 00:56 UTC | 669 s | 355 s | 1047 s |

The slower machine ran the same CI 2.67 times as long (the sample 2.80, the tests 2.46 times).
At those ratios the CI of 69c637a would take about 3040 s (51 minutes) there, that of 0e467d6,
the same work run a quarter of an hour later, about 3530 s (59 minutes), and that of a6274d8
about 2810 s (47 minutes): within the specification's 60 minutes, but with little room at this
machine's slower moments, and above the aim of 35 minutes. These are
estimates from the ratios, not measured: no run on that machine was made here, and this machine's
own speed moved by up to 1.4 times between runs of the same work on the same day (the tests took
395 s and 547 s; fa_1's plain netlist 95 s in one sample and 134 s in another). So 60 minutes on
every machine of the kind is not shown, and on the slower one it is at the edge; the row of
UNMET.md on CI's time stands until a run on such a machine shows it. The interrupted installed
job's resumed run reads the seed store since bdf72d5 (below), which took its test from 83
and 129 s to 43 s here.

What was cut, each without moving a figure but where named (each measured on this machine):
- **The timing runs stop once settled** (ngspice's `stop when`, which adds no time point): fa_1's
  sweeps took 340 s of ngspice instead of 614 s, every table entry the same float.
- **The SET runs stop once the pulse is over**, in the product's strike deck and the separately
  written reference decks alike: 23 to 48 % less ngspice time per cell, every W the same digits
  (tests/set_stop_identity.py, tests/test_set_stop.py).
- **The unseen gate's runs of one input edge stop once settled** at the rail the function's sense
  gives: inv_1's gate in half the time, every reference value the same.
- **Each SET state goes on** to its samples, finer bisection and playback as soon as its own search
  ends, not after every state's search.
- **The fixed sample** leaves out mux2i_4's timing and fa_1's plain netlist (pohit/ci_sample.py
  says why and where their cases still run in CI); 142 s and 95 to 134 s of the sample.
- **The point store keys a deck by its included files' contents**, not their paths, so the same
  circuit from another folder is the same point: the planted-fault workloads share one store per
  workload (a deck a fault leaves as it was is not run again; tests/test_faults.py counts it), and
  in CI the tests that run whole stages read the fixed sample's store (`POHIT_TEST_SEED_POINTS`,
  tests/conftest.py; `pohit run --seed-points` for the installed jobs). tests/test_flow_timing_run.py
  took 94 to 97 s instead of 207 s, the installed job 34 to 36 s instead of 154 s; the installed
  job resumed after its interrupt reads the store too (it took 83 s in the CI of 69c637a, 25 s with
  it: `POHIT_TEST_SEED_POINTS` at that CI's sample store, pytest of tests/test_installed.py alone on
  2 pinned cores, 2026-12-21).

What the fixes of this round added: the grid refinement probes the cells its splits make, in
rounds, and the unseen points judge the centre of every refined cell (in the sample, the unseen
reference runs took 1950 transients against 426 before, 101 s of the sample's 718 s).

Where the 1134 s of 69c637a went (this machine; the sample's report.md, "Where the time goes", and
the test command's 25 slowest tests, `--durations=25`): the sample's SET 283 s (fa_1 247 s), its
timing sweeps 272 s (fa_1 200 s), its unseen points 101 s (fa_1 63 s), its plain netlists 14 s,
the rest of it (extraction, ihp-sg13g2's inv_1, paths, Liberty, OpenSTA, Yosys) about 50 s; the
tests 395 s, the slowest tests/test_flow_timing_run.py's set-up 97 s (mux2i_4's sweeps, which the
sample no longer runs), tests/test_installed.py's interrupted and resumed job 83 s (since then its
resumed run reads the seed store) and its installed job 36 s, and the planted-fault workloads of
tests/test_faults.py (the vectors workload 41 s).

### What a run does to its output folder

- **Preflight.** Before anything is deleted or run, the job is checked (pohit/preflight.py): the
  kit, corner and cells exist; the corner is one Pohit has built (tt_025C_1v80); every tool the
  asked stages need is on PATH (magic and netgen always, ngspice for SET and timing, sta and yosys
  for timing); every SET cell has its separately written reference deck, for this corner and every
  output; the timing cells hold an inverter, a two-input gate (unate in both inputs, as NAND or
  NOR: an exclusive-or will not do) and a buffer (the specification, section 5) and make at least
  one timed path with a separately written reference deck; the output folder and every folder in
  it that the run writes can be written, lie on one file system with `out.partial/`, and have a
  path the tools' scripts can take (no white space, quotes, `\`, `;`, braces, brackets or `$`);
  no other run is writing there. A job that fails any of these is refused with one line naming
  what is missing (the default job refused at its last check, the output folder, in 0.49 s: median
  of 7 runs, 0.43 to 0.64 s, of `farm-bench --pin 4 -n 7 -- pohit run --out FILE` at commit 3055e18
  on 2026-12-18).
- **Written beside, moved in at the end.** The run is made in `out.partial/`, beside `out/`, and
  moved into `out/` only when it has ended, every cell and stage asked has run, and its checks and
  report are written (also when a check failed: the report says which). An interrupted run, one
  that ended in an internal error, and one in which a cell or stage did not run leave `out/` as it
  was and stay in `out.partial/`. The move sets the earlier files aside first and puts everything
  back if any step fails; a Ctrl-C during it waits until it has ended. A run holds
  `out.partial/.pohit-partial` locked from start to end, so a second run into the same folder is
  refused while the first runs.
- **Resume.** Every finished ngspice point is kept in `out.partial/runs/points/`, keyed by its
  deck's text with each file it includes named by its contents, not its path (and ngspice's path
  and version), so the same circuit with its files elsewhere is the same point. Magic writes an
  extracted netlist's parasitic capacitors in an order, and each capacitor's two nodes in an
  order, that change from run to run; Pohit writes them in one fixed order, so that the same cell
  gives the same deck text. `--seed-points FOLDER` (another run's `runs/points`) is read as well,
  read only: a deck found there is answered from it and counted as reused. Running the same command again
  after an interrupt reuses every finished point, reruns none of them, and writes the same
  Liberty and .set.json, byte for byte (tests/test_installed.py interrupts a small job, reruns
  it and counts the ngspice runs). report.md and summary.json say how many points were reused.
- **A second run into the same folder** replaces the files the earlier run wrote for that
  library and corner, its `runs/` and `UNMET.md` (a run of fewer cells leaves only its own cells'
  files there, so that nothing of an earlier run stands beside this one's report); `out/.pohit-files` lists every file Pohit
  wrote there. It never deletes or replaces a file that is not on that list: any other file stays,
  and a file in the places a run writes that is not on the list (a `.lib`, `.csv`, `.png`,
  `.set.json`, `report.md` or `summary.json` in the corner folder, anything in `runs/`, or
  `UNMET.md`) makes the preflight refuse the job instead. An `out/` written by a Pohit from before
  this list was kept has no `.pohit-files`, so it is refused the same way: move it away first.
  `out.partial/` is Pohit's own working folder; a new run empties it of all but its point store.
- **Progress.** One line per finished stage and cell on stderr: the time since the start, the
  stage, the cell with its place among the stage's cells, the ngspice points it took (how many
  reused) and the job's points so far.

### Exit codes

| code | meaning |
|---|---|
| 0 | every check passed |
| 1 | a check failed: each is printed. The run is in place with its report and UNMET.md; if a cell or stage did not run (its "... ran" check failed) or the run could not be moved in, it stays in `out.partial/` and `out/` is as it was |
| 2 | bad input, or the preflight refused the job: nothing was deleted or run |
| 3 | an internal error (a fault of Pohit's own code): one line on screen, the traceback in `out.partial/runs/pohit-error.log`; `out/` is as it was |
| 130 | interrupted (Ctrl-C, SIGTERM or SIGHUP): one line; the running ngspice processes are stopped; `out/` is as it was; the same command resumes from `out.partial/` |

A small sample of the main job's output is committed in
[samples/sky130_fd_sc_hd/tt_025C_1v80/](samples/sky130_fd_sc_hd/tt_025C_1v80/); its report.md
names the command, commit and date that made it.

## Layout

| folder | concern |
|---|---|
| `pohit/kit.py` | kit records from `$PDK_ROOT` (sky130A; ihp-sg13g2 with its OSDI modules and its nearest equivalents of section 2.2's cells): models, cell netlists, layouts (.mag files; a GDS), reference Liberty and its thresholds, conditions, supplies where the Liberty names none |
| `pohit/magic_lvs.py`, `pohit/extract.py`, `pohit/lod.py`, `pohit/extract_res.py`, `pohit/netlist_forms.py` | Magic extraction with each kit's own set-up (ad/as/pd/ps in um2 and um whatever the kit's units, parasitic capacitance, the kit's port order) and Netgen LVS (its verdict parsed) (magic_lvs); the netlist forms (c, c+sasb, c+sasb+r) built on it (extract: extract_and_lvs): sa/sb from the layout, the wiring resistance, the table of runs on each form |
| `pohit/decks/` | SPICE deck templates: SET strike, operating point, NLDM arc sweep |
| `pohit/spice.py` | runs ngspice in a run folder, one thread; parses measures, raises on anything unparsed |
| `pohit/set/` | strike, bisection (Qcrit), the vectors and their least (characterise), Qmax and samples, area A, the baseline fits in Q (fit), the written model in sqrt(Q - Q0) (model) and its study (study), Ppulse(W), the first ranking (rank), writers |
| `pohit/known_misses.py` | the committed lists of cell-states whose written SET model misses its playback and of timing cells that miss the kit median |
| `docs/` | results.md (every measured figure with its run), the study that fixed the written W(Q) model, the OpenSTA read order |
| `pohit/timing/` | arcs, timing groups and side vectors from the function, NLDM sweeps on the kit's index grid and its refinement (grid), pin capacitance |
| `pohit/liberty/`, `pohit/libread.py` | Liberty writer in Liberty's names (write_library; validate: the checks of what it is given; set_attributes: the SET user attributes; text: the Liberty text); a reader for the kit's reference tables and read-back |
| `pohit/checks/` | OpenSTA read, Yosys map (adder2.v, mux_nor_aoi.v), kit median, unseen points, timed paths (chain*.v), SET playback, SER playback, the simulation netlist's DC transfer against the kit's netlist (netlist_dc), the fixed sample's figures |
| `pohit/reference_decks/` | the separately written reference decks the checks run (one SET playback deck per cell, the unseen-points deck, one deck per timed path): package data, kept apart from the templates in `pohit/decks/` and written apart from them |
| `pohit/flow.py`, `pohit/job.py`, `pohit/cli.py` | the main job: run() runs the preflight, walks each part's stages and writes the job's files into the output folder; the job's parts (JobPart, MAIN_JOB); the `pohit` command (its exit codes) |
| `pohit/stages/` | the stages of a part, one module each, in the order of STAGES (a part runs those it asks for): extraction (extraction, LVS, the DC transfer), set_stage (SET: files, gates, ranking; the two kits' side-by-side table), timing (NLDM sweeps, the candidate library and its gates, the written Liberty, OpenSTA, Yosys, kit median, drive), unseen (unseen points), paths (timed paths), plain (kit median on the kit's plain netlists), report (time table, report.md, summary.json, UNMET.md); sample (the fixed sample's gate); timing_run (what the timing stages share) |
| `pohit/outcome.py`, `pohit/provenance.py` | what a run makes (Outcome; PartRun, what every stage takes and fills; JobOutcome); the commit a run names |
| `pohit/preflight.py`, `pohit/outdir.py`, `pohit/progress.py`, `pohit/errors.py` | the preflight that refuses a job that cannot run; the output folder (written beside, moved in at the end, the list of Pohit's files); the progress lines; the one base of the errors Pohit raises on purpose |
| `tests/cases/` | inputs the project writes itself: synthetic Liberty (and the script that made it), one arc deck of inv_1, ihp-sg13g2's separately written SET reference decks (reference_decks/ihp-sg13g2/, which the main job's playback runs), recorded runs, and the measurement behind the DC transfer's tolerance |
| `tests/faults/`, `tests/fault_workloads/` | planted faults of the specification, section 7, and one guarding the choice of vector (section 3.4), as patches applied to a copy, and the fixed workloads that must catch them |

## Results

Every measured figure, each with the run that made it (command, commit, date), is in
[docs/results.md](docs/results.md): the SET, gate SER and ranking of both kits, the timing checks
against the kit's tables, OpenSTA and Yosys, the run times, why the rise tables and mux2i_4 miss
the kit's, and the table of the three netlist forms. The committed sample's report.md files hold
every table in full.

### SET figures in the Liberty

The written library carries the SET figures of its cells as user attributes, declared in its
library group with Liberty's `define()`:

- on each output pin, `set_least_qcrit_at_0_fc` and `set_least_qcrit_at_1_fc`: the least Qcrit of
  that output state (0: the output at logic 0, 1: at logic 1) in fC, at the state's least-Qcrit
  input vector (the specification, section 3.4), to four decimals;
- on the cell, `set_ser_per_s`: its gate SER in 1/s (the specification, section 4.2: latch-window
  masking only, the two states of each output taken as equally likely), to seven significant
  digits; left out where the cell has no SER figure.

F, K and Qs in them are the borrowed values of *Pulse-width generation probability for gate SER*,
section 4.1, not sky130 data. Only cells characterised for both SET and timing carry them: in the
main job inv_1, nor3_2, a2bb2oi_1, fa_1 and clkbuf_8 (nand2_1 is timed only; mux2i_4 is left out
of the library); in CI's fixed sample, nor3_2 and fa_1. So the sample's comparison with the
committed run takes these attributes out of the groups of the cells it times but does not run for
SET (inv_1, nand2_1, clkbuf_8) and compares the rest whole. A library in which no cell carries
figures has no `define` line. tests/test_sample.py reads the committed sample's attributes back
and compares them with each cell's set.json.

OpenSTA (3.1 as run here) reads the attributes with no warning, and Yosys maps with the library as
before, but OpenSTA has no property for a `define()`d attribute:
`get_property [get_lib_cells */sky130_fd_sc_hd__inv_1] set_ser_per_s` gives "Error: liberty_cell
objects do not have a set_ser_per_s property." This short Tcl, run in OpenSTA after
`read_liberty`, reads them from the text of the file OpenSTA read for the library (its `filename`
property) instead; tests/test_liberty_set_attributes.py runs the block as it stands on a library
it writes and compares what it prints with the figures written:

```tcl
# pohit-set-figures: begin
read_liberty samples/sky130_fd_sc_hd/tt_025C_1v80/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib

# The value of a SET attribute in Pohit's library `lib`, as the file writes it: set_ser_per_s of a
# cell, or set_least_qcrit_at_0_fc / set_least_qcrit_at_1_fc of one of its output pins.
proc pohit_set_figure {lib cell attr {pin ""}} {
    set f [open [get_property [get_libs $lib] filename]]
    set text [read $f]
    close $f
    set body [pohit_liberty_group $text cell $cell]
    if {$pin ne ""} {
        set body [pohit_liberty_group $body pin $pin]
    }
    # the group's own attributes only: its inner groups (pins, timing, tables) taken out
    while {[regsub -all {\{[^{}]*\}} $body {} body]} {}
    set re {\m}
    append re $attr {\s*:\s*([^;\s]+)\s*;}
    if {![regexp $re $body -> value]} {
        error "no $attr on [string trim "$cell $pin"] in library $lib"
    }
    return $value
}

# The text inside the braces of the group `kind (name) { ... }` of Liberty text.
proc pohit_liberty_group {text kind name} {
    regsub -all {\W} $name {\\&} q
    set re {\m}
    append re $kind {\s*\(\s*"?} $q {"?\s*\)\s*\{}
    if {![regexp -indices $re $text m]} {
        error "no $kind $name"
    }
    set start [lindex $m 1]
    set depth 0
    for {set i $start} {$i < [string length $text]} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} {
            incr depth
        } elseif {$c eq "\}" && [incr depth -1] == 0} {
            return [string range $text [expr {$start + 1}] [expr {$i - 1}]]
        }
    }
    error "$kind $name is not closed"
}

set lib pohit_sky130_fd_sc_hd__tt_025C_1v80
set inv sky130_fd_sc_hd__inv_1
puts "SER of inv_1: [pohit_set_figure $lib $inv set_ser_per_s] /s"
puts "least Qcrit of inv_1 Y=0: [pohit_set_figure $lib $inv set_least_qcrit_at_0_fc Y] fC"
puts "least Qcrit of inv_1 Y=1: [pohit_set_figure $lib $inv set_least_qcrit_at_1_fc Y] fC"
# pohit-set-figures: end
```

The figures come back as the file writes them; `expr` reads them as numbers.

### Timing a design with Pohit's cells and the kit's flip-flops (OpenSTA)

Pohit's library names its cells as the kit does, and a design also needs cells Pohit does not
write (the kit's flip-flops), so both libraries are read. OpenSTA 3.1 links an instance to the
cell of the first library read that defines it, but times it (tables and pin capacitance) from the
last one read, without a warning. So read the kit's Liberty first and Pohit's library last:

```tcl
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty samples/sky130_fd_sc_hd/tt_025C_1v80/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib   ;# last
read_verilog design.v
link_design top
read_sdc design.sdc
report_checks -fields {slew cap input_pins}
```

tests/test_opensta_read_order.py times a small design (an inv_1 between two kit dfxtp_1
flip-flops, tests/cases/opensta_read_order.v) in both orders and checks the inverter's delay
against the table of the library read last; docs/opensta_read_order.md has what was run and the
figures.

### Not met or not built

UNMET.md lists them with reasons and measured errors: mux2i_4's timing, left out of the written
library for missing the kit median (a listed known miss), and the two timed paths through it; the
kit median on the kit's plain netlists of mux2i_4's tables and of fa_1's input pin capacitance
(listed known misses); CI's time, shown within the specification's 60 minutes on this machine but
not on every machine of its kind ("CI's time" above); sa/sb and the wiring resistance in the
product's netlists; the timing of sg13g2_stdcell (the ihp-sg13g2 pass has its SET side only); the
other cells and corners. The main job's time against the specification's main_job_minutes
(section 9: 25 minutes on 2 workers for the sky130A cells of section 2.2) was met in the committed
run (1405 s; docs/results.md), so it stands there no more; it is a figure of this machine, and
one about 2.8 times slower would miss it.
