# char/: characterization and views (issue 5)

Everything here is computed from the cells built from source (`flow.build` into `build/char/...`,
never the shared `build/cells/`, so a parallel `make test` cannot pull the layout away) and from
ngspice runs on their **Magic R+C extraction** (`flow.rc_extract`), never the hand netlists.

| file | what |
|---|---|
| `bench.py` | one cell in a libngspice session (`seu/ngshared.py`): PWL source per input, C per output, `run()` = alter + tran |
| `cellspec.py` | what a cell is, read from its stimulus, `.seu` and Verilog model: flip-flop (edge) / combinational (function) / state-holding (statetable), complementary input pairs, the state graph and every arc |
| `characterize.py` | the measurements of one cell at one corner (JSON in `build/char/data/<corner>/`) |
| `liberty.py` | `gen` (parallel characterization + Liberty writer), `update --cells` (characterize only those cells, keep every other block of char/lib), `write`, `compare` (subset, make test) / `compare --full`, `sta` |
| `lef.py`, `lef.tcl` | LEF by Magic `lef write`, arranged as the kit's LEF; `compare`; geometric `check` |
| `specify.py` | Verilog specify numbers from the tt Liberty (in place), `--check` |
| `check_arc.py` | every entry of every cell at tt, ss and ff re-simulated by a bench that shares no code with the characterization (below), with its gates |
| `libfunc.py` | the Liberty logic of every cell against its Verilog model (below) |
| `damaged.py` | damaged Liberty/LEF copies (`tests/cases/char_damaged.txt`, and the checker's cases), each must be caught |
| `ffbench.py`, `timing.py` | all flip-flops + the kit's dfxtp_1 in one bench; `reports/timing.md`; `timing.py --check` (make test): CLK->Q of the bench within 2 % of the Liberty, hrlpffb_1 better balanced than hrlpff_1 |
| `sensitivity.py` | Eq. 5 average slope over supply and temperature; `reports/sensitivity.md`; `selftest` on Table IV; `--check` (make test): Eq. 2 delay and power at the sweeps' ends, power at 1.80 V and at ss, from check_arc.py's bench (for `scripts/reports.py`) |
| `datasheet.py` | `cells/<cell>/datasheet.md` (figures from the committed Liberty and reports) with `layout.png` (KLayout) and `waveform.png`; `--check` (make test): every datasheet's text equal to the one written now |
| `libparse.py` | a small Liberty reader (our files, one cell of the kit's) |
| `lib/` | the committed Liberty files (`stoicell__tt_025C_1v80.lib`, `..._ss_100C_1v60`, `..._ff_n40C_1v95`) |

## Choices

- **Slew** is the 20-80 % time of a linear ramp (full swing in slew / 0.6, the kit's "ramp" driver
  waveform); delays 50 % to 50 %. Library units and thresholds are written explicitly (1 ns, 1 pF,
  1 V, 1 mA, 1 nW, 1 kohm; 20/80 slew, 50 % delay): OpenSTA would assume them in silence.
- **Tables**: delay, transition and output internal energy 5 x 5, slew {0.01, 0.05, 0.15, 0.4, 1.0} ns
  x load {0.5, 2, 5, 12, 30} fF. The report point (0.05 ns, 5 fF) is a grid point, so the timing
  report, the Verilog specify numbers and the arc check read table values, not interpolations.
- **Arcs** come from the cell's function, not from a list per cell: every single-input switch (a
  complementary pair such as CK/CKN switches together) that changes an output, from every
  reachable state (breadth-first walk from a combination that drives every output). The Liberty
  keeps, per (output, pin, output edge) and per table, the worst context (the largest delay, the
  largest transition, the largest energy: a transition taken from the context of the largest delay
  depended on which of two nearly equal delays won); unateness follows from the edges seen.
  A pair's arcs appear under both pins (same tables, each pin's own sense); the energy only once.
- **State-holding cells** (celem2, cgcelem2): `statetable` over all input combinations, N (hold)
  where the stimulus shows the output keeping its value; unvisited combinations (e.g. CK = CKN) are
  written as hold: outside the intended use. The output pin's `state_function` is the internal node.
- **Flip-flops**: `ff (IQ, IQ_N)`, `clocked_on "CLK"` or `"!CLK"` (falling-edge cells), Q arc
  `rising_edge` / `falling_edge`, D `setup_<edge>` / `hold_<edge>` 3 x 3 (CLK slew x D slew,
  {0.01, 0.15, 1.0} ns) at 5 fF, found by bisection to 4 ps on "CLK->Q no more than 10 % above its
  value with D settled early, and Q right at the end of the phase" (in a hold run D takes its value
  while the master is opaque, 1.5 phases in, as in the settled reference: at 2.3 phases, 0.7 of a
  phase before the edge, diceff_1's hold runs read a 4.5 % push-out from the late D alone);
  `min_pulse_width` (scalar, high and low pulse) by bisection at the fastest clock slew (D settled
  the same way). The phase length of the flip-flop runs is
  3 x the CLK->Q delay (at least 0.4 ns) plus the ramps; constraint and pulse runs limit the solver
  step to 50 ps (nominal and checked delays from runs with the same limit), timing runs to 5 ps.
- **Internal power** (pJ = 1 V^2 x 1 pF): output arc = supply energy over the edge window
  - the charge the supply put into the load in that window x VDD (C_load x dV x VDD, output rising:
  C_load x VDD^2 when the window holds the whole edge; with C_load x VDD^2 a window that ended before
  a slow edge had settled read too little) - the related input's own energy at that slew (its switch
  with no output change; flip-flops: the clock edge with Q not switching). A flip-flop's rising
  edge's window ends where D next switches, half the phase (3 x CLK->Q at the report point, at least
  0.4 ns, plus the ramp) after the edge, also where a slow edge needed a doubled phase (before, the
  window ran to the end of the phase: D's own energy was counted in the arc, and a doubled phase
  doubled the window: hrlpffb_1's energy at 30 fF read 0.064 pJ where 12 fF read 0.043 pJ). Input
  pins carry that own energy (CLK: both edges; D: with the master transparent). Leakage x window is
  negligible and not subtracted.
- **Leakage** per reachable state (`when` over inputs and outputs): each state in a run of its own,
  from the operating point at the start of its path (flip-flops: the other value captured by an
  active edge at 1 ns, Q's by the one at 3 ns, then the clock and D set: with Q captured by a single
  edge, the HRLPFF states with Q = 1 kept floating nodes where the operating point had put them, and
  the independent check's bench, the same plan in another deck, read hrlpff_1's !CLK&D&Q at ff 16 %
  apart; with both values written the two agree within 2.5 %), mean supply current x VDD over the
  last 5 us of a 20 us dwell, with the
  solver's error control tightened (reltol 1e-4, trtol 1). At the default (reltol 1e-3) the few pA
  were left to the solver's steps: two Magic extractions of one GDS that differ in one capacitor by
  1e-5 fF (0.55411 / 0.55412 fF) read celem2_1's states up to 0.9 % apart, so a clean clone's
  `liberty.py compare` failed at 1e-3 (seen in a clean-clone make test); tightened, both read the
  same six digits, and the states moved by up to 9 % (hrlpffb_1 at ff) from the default's. One run
  through all states in turn read other values (maj3_1's !A&!B&C at tt: 6.2 pW where the operating
  point of that state gives 2.8 pW; flip-flop states 10-30 % off): a stack node left floating by the
  previous state's switching relaxes far slower than the dwell. A clock-gated C-element with its
  output floating drifts: those states are read after 200 ns; a floating state that reads below 0
  (a few pW) is written as 0. Every deck sets `.option gmin=1e-15`: ngspice's default 1e-12 S
  across each junction put a floor of about 65 pW under tgff_1 at every corner.
- **Capacitance**: the charge into the pin over its switch with no output change, at 0.05 ns / VDD;
  rise and fall separately, `capacitance` their mean.
- **Canonical netlist**: two Magic extractions of the same GDS gave the same elements in another
  order (drrhff_1's capacitor lines), which renumbers the nodes and moved results in the last
  written digit (1e-6 relative): bench.py simulates a copy with the element lines sorted by their
  text after the instance name and renamed in that order (`<cell>.rc.canon.spice`).
- **Flip-flop parts**: each flip-flop at each corner runs as 10 processes (`characterize.FF_PARTS`:
  one per CLK->Q slew row, one per setup/hold table, one for capacitance, min pulse and leakage),
  merged into the same data (every entry is independent of the others' runs; shown equal to one
  process on a reduced grid): the longest job is one part, not one flip-flop.
- **Resume**: `gen`/`update` keep each finished job (a flip-flop part, a cell at a corner) in
  `build/char/cache/` (or `$STOICELL_CHAR_CACHE`), keyed by the canonical netlist, the sources that
  decide the numbers (characterize/bench/cellspec/ngshared/flow), the cell's stimulus, .seu and
  Verilog (without its specify numbers), the corner and the part; an interrupted run resumes.
  `compare` never reads it.
- **Determinism**: one process per (cell, corner[, part]) (`maxtasksperchild=1`), one OpenMP thread per
  ngspice session (`set num_threads=1`, `flow.NGSPICE_THREADS`, in every libngspice session and
  every `.spiceinit` the flow writes: ngspice sets its OpenMP team to its own `num_threads`, 2 when
  unset, and ignores `OMP_NUM_THREADS`; two such sessions on two cores waited on each other's
  spinning threads, a characterization probe took 225 s instead of 26 s; the numbers are the same
  to the last digit), every table
  entry from its own run(s) started from the same phase length (a CLK->Q point that needed a longer
  phase does not lengthen the next one), setup/hold brackets started on a 1 ps grid, fixed number
  formatting: the same inputs give the same bytes.

## make test: every entry against an independent bench (`check_arc.py`)

The regenerated subset below reuses the characterization's code, so a mistake in that code (a
capacitance written at half its value, setup and hold swapped by the writer) regenerates equal and
passes it. `check_arc.py` shares none of it: its own deck and libngspice session per cell and
corner (every cell and corner a process of its own), its own waveforms and timelines, its own
measurements (Hermite crossings on the output's dV/dt, from the current of a 0 V source in series
with the load; the solver's error control tightened: reltol 1e-4, trtol 1, largest step 50 ps). It
reads the cell's structure from `cellspec.py` (arcs, contexts, states) and the Liberty under test,
and compares **every entry of every table of every cell at tt, ss and ff**:

| type | entries | limit |
|---|---|---|
| delay | cell_rise, cell_fall: every (slew, load) | 10 % of the simulated value (at least 2 ps) |
| transition | rise/fall_transition: every (slew, load) | 10 % (at least 2 ps) |
| energy | rise/fall_power of the output arcs (every entry) and of the input pins (every slew) | 10 % (at least 1 fJ) |
| capacitance | capacitance, rise_capacitance, fall_capacitance | 10 % (at least 0.05 fF) |
| leakage | every leakage_power state, cell_leakage_power | 10 % (at least 1 pW) |
| constraint | setup/hold rise/fall_constraint: every (CLK slew, D slew) | bracket: the cell meets the criterion at L + d and misses it at L - d, d = max(10 % of L, 10 ps) |
| pulse | min_pulse_width high and low | bracket, the same d |
| reading | the library's units, slew and delay thresholds, operating conditions, nominal voltage and temperature, voltage_map; the variables of every table's template; max_transition, default_max_transition, max_capacitance; area | equal to the check's own conventions (ns, pF, nW, V; 50 %, 20-80 %) and corner, the largest slew and load it simulated, the cell built from source (a file read otherwise by a tool than by the check fails) |
| edge, sense | timing_type, timing_sense of every output arc | equal: a flip-flop's CLK->Q on the edge its runs capture on; a combinational or state arc's sense from the input and output edges of the arcs the runs switch (each run must end with the output settled at that edge); a partner pin of a complementary pair the inverse |

The conventions are the Liberty's own, stated above (slews 20-80 %, delays 50 %, the energy
windows, leakage after a 20 us dwell from the state's own path, the setup/hold criterion at 5 fF with
the phase of 3 x CLK->Q, the pulse at a 0.01 ns clock slew); the check computes them from its own
runs. A table or group it does not know, a missing one, or one on another grid than it simulated,
fails. Results are kept in `build/char/check_arc/sim/` (keyed by the netlist, the grid and the
check's own source), so a damaged copy (`--lib`) is compared without new runs, except the bracket
runs of the constraint and pulse values it moved.

A setup/hold run's CLK->Q is told from the criterion's limit within 0.5 % (DELAY_EPS): this bench's
and the characterization's settled CLK->Q differ by 0.4 %, and where the push-out curve is flat
(hrlpffb_1's setup with a 1 ns clock ramp at ff: 10 % +- 0.2 % over 60 ps of D timing) that alone
moves the boundary by tens of ps. So the cell must meet the criterion (within +0.5 %) at L + d and
miss it (within -0.5 %) at L - d.

The gates run after the committed files pass: for every entry type, every kind and every corner, one
entry set 1.1 x its limit away from the simulated value on either side must fail and 0.9 x must pass
(through the same comparison); for the brackets, the criterion's two boundaries (told within +0.5 %
and -0.5 %) are first bisected with the check's own runs to 1/100 of d, and Liberty values 0.25 x d
beyond the verdict's two limits must fail, 0.25 x d within must pass (a criterion's boundary is not
monotonic within about 1 ps: tgff_1's hold at ff reads 1.094, 1.134 and 1.109 x the settled CLK->Q
with D leaving 53.2, 53.4 and 52.6 ps after the edge).

What the check found in the Liberty as it was committed (fixed in the characterization, the Liberty
regenerated): every leakage state was measured in one run through all states (10-120 % off the
state's own operating point); the flip-flops' rising CLK->Q energy counted D's switch and lost the
tail of slow edges; hold runs and active-pulse runs set D 0.7 phase before the edge (a push-out from
the late D alone: diceff_1's hold 10 ps, drrhff_1's high pulse at ss 45 ps); a combinational cell's
transition came from the context of the largest delay (two contexts of maj3_2 within noise: 0.225
or 0.253 ns).

## make test: the committed Liberty against a regenerated subset

The whole characterization does not fit CI (measured below), so `liberty.py compare` (in
`make test`) regenerates, for **every cell at every corner**, a fixed subset with the same code and
writes the cell with the same writer, taking only the entries outside the subset from the
committed file; the text must equal the committed cell block line for line, every number within
1e-3 of its size (or 2 units of its last digit near 0), and the library header and the cell list
(every cell with a stimulus, in order) must equal the writer's. Why the numbers are not compared
digit for digit: the regeneration re-extracts the GDS, and Magic's extraction of one GDS is not
bit-identical from run to run (a capacitor of hrlpffb_1 written 0.01918 fF by one run and 0.01919 fF
by another). Measured in two clean clones against the committed files: every number equal except
HRLPFF's leakage states (hrlpff_1, hrlpffb_1; their floating master nodes drift through the 20 us
dwell), which moved by up to 1.2e-4 of their value (4-5 units of the last digit). A third clean
clone failed: celem2_1's leakage states moved by up to 0.9 % (a 1e-5 fF capacitor difference, the
default error control; see Leakage above). Since the leakage runs tighten it, the leakage lines of
the committed files are the ones `liberty.py compare` regenerated (every leakage state is in its
subset, in full; every other line already agreed), and a second regeneration from a fresh
extraction agreed at every corner. The subset:

- delay, transition and internal-energy tables: the entries at (slew, load) = (0.01 ns, 0.5 fF),
  (0.05 ns, 5 fF) (the report point) and (1.0 ns, 30 fF), every arc in every context (so every
  timing group, its sense, the function or statetable are regenerated);
- setup and hold: the entry at CLK slew 0.15 ns x D slew 0.15 ns of each of the four tables, its
  bisection bracket started from the committed neighbour entry exactly as the full run starts it
  from the neighbour it has just measured;
- in full: pin capacitances, input internal energy at the subset's slews, every leakage state,
  min_pulse_width (both pulses).

Not regenerated in make test (taken from the committed file): the other 22 of the 25 entries of
each 5 x 5 table, the other 8 of 9 of each constraint table, input internal energy at the other
slews. `liberty.py compare --full` regenerates everything and compares (run it, or `make lib`,
before committing a Liberty). A damaged copy with one subset entry moved by 1 ps must fail
(`tests/cases/char_damaged.txt`).
- **Footprint**: the cell's own name (unique: no tool may swap a kit cell in).

## Verilog specify

`specify.py` rewrites the numbers inside each `cells/<cell>/<cell>.v` specify block in place (the
rest of the file is untouched), because the model is then self-contained for any simulator and the
hand-written structure stays as its author wrote it; `--check` in `make test` fails when a number
differs from the tt Liberty at the report point. `$hold` limits below 0 are written as 0 (Verilog).

## Damaged copies

`tests/cases/char_damaged.txt`: a cell's checked cell_rise table halved, a flip-flop's cell_fall
tables halved at ss, a voter's delays halved at ff (caught by the re-simulated arcs), a LEF pin
rectangle moved off its li1 (caught by the geometric check; the text compare catches any change),
a flip-flop's Q arc typed with the other edge (OpenSTA reads it silently; caught by our
report_checks test, and by the independent check), a voter's and a C-element's arc typed with the
other sense, the time unit, a slew threshold, the operating voltage, the nominal temperature, a supply of the
voltage_map, a
template's axes, a max_capacitance, a max_transition, the default_max_transition and a cell area
changed (caught by the independent check), a flip-flop's Q function inverted, a voter's function changed, a C-element's
state_function inverted (caught by `libfunc.py`), one subset entry moved 1 ps (caught by the
regenerated subset), a flip-flop's cell_rise 3 % slow (caught by the 2 % bench check). Each must be
caught by its check and for the damaged cell only. `char/damaged.py CASE.txt` reads a checker's case
(`file | cell | change in words`) and requires each damage to be caught by one of the Liberty checks;
it reads "every value of the ... tables halved" (cell_rise, cell_fall, rise/fall_transition,
rise/fall_constraint, rise/fall_power) and `pin P function "X" replaced by "Y"`; a change it cannot
read stops the run. Tried beyond the checker's case: drrhff_1's constraint tables halved at ff and
maj3_2's transition tables halved at ss, both caught by the regenerated subset.

## Liberty logic (`libfunc.py`)

The Liberty's own description of each cell (function, `ff` clocked_on/next_state, `statetable`
with state_function) is evaluated row by row on the cell's stimulus followed by a seeded 300-row
random walk (one input, or a complementary pair, changes per row) and, for combinational cells,
every input combination; it must give what iverilog gives on `cells/<cell>/<cell>.v` wherever the
model's output is 0 or 1.

## Status

- `char/lib/` holds every cell of `cells/` at tt, ss and ff, written by one `liberty.py gen` (7 jobs)
  from the layouts as committed; `make test` requires every cell of `cells/` in every view and check
  (OpenSTA read, specify, Liberty logic, arc re-simulation at every corner, regenerated subset at
  every corner, the routed block): a missing cell stops the check.
- CLK->Q with D settled: the CLK->Q runs (and the setup/hold reference run, the flip-flop bench of
  `timing.py`/`sensitivity.py`, the arc check) switch D while the master is opaque, half a phase
  after the previous active edge, so the master is open for a whole phase before the measured edge.
  Before, D switched half a phase before the edge (0.79 ns at tt in the characterization), inside the
  setup push-out of the slower masters: hrlpff_1's rise read 495 ps where D settled gives 464 ps
  (6.7 %), hrlpffb_1 500 vs 478 ps, diceff_1's fall at ss 813 vs 745 ps (9 %); and the setup
  reference was itself pushed out, so the 10 % push-out criterion of setup/hold was measured from a
  slow reference.
- Not regenerated in make test: the entries outside the subset (above); `compare --full` or
  `make lib` does that.
