# Stoicell

Radiation-hardened flip-flop standard cells for SKY130, built the same way as rivals so they can be
compared honestly: each cell is drawn by a Magic Tcl procedure from Magic's sky130 device generators,
2.72 um tall on the 0.46 um `unithd` site so it abuts `sky130_fd_sc_hd`, and checked through Magic and
KLayout DRC, netgen LVS against a hand-written reference netlist, and ngspice on the Magic-extracted
(R+C) netlist against its Verilog model.

## Set-up commands
```
make          # main job: build every cell from source, write reports/cells.md
make test     # full check (what .ci/run runs)
```
Measured: `bash .ci/run` (= `make test`) on a clean clone with ../shared beside it, pinned to 2 cores
(`taskset -c 0,1`, so `nproc` = 2 = JOBS) of this shared 8-core development machine: 3384 s,
`30 passed, 0 failed` (commit 63c5c14; user CPU 6132 s). Two earlier runs on the same cores read
4087 s (988984f, 29 passed) and 4301 s (780e135, 30 passed; user CPU 7730 s) for nearly the same
work: this machine's speed varies by a quarter. The project's CI machine (2 cores) ran 9a296f2,
before this session's additions (gate cases, 13 damaged Liberty copies, the block figures: about
2 minutes), in 1657 s.
Needs on PATH: magic, netgen, ngspice, klayout, iverilog/vvp, python3; `PDK_ROOT` with sky130A.
A missing tool or kit file stops with one `ERROR:` line.

## Make targets
| target | what |
|---|---|
| `make` / `make report` | build every cell (build/cells/<cell>/), write `reports/cells.md` (area, sites, transistors, ratio to dfxtp_1) |
| `make test` | rebuild every cell from source; per cell: Magic drc(full) between two kit tap cells and the kit KLayout deck `sky130A_mr.drc` (feol, beol, offgrid) on the same GDS, both 0; netgen LVS of the Magic extraction of the cell's GDS (written by Magic, read back by `gds read` in a fresh session) against `cells/<cell>/<cell>.spice` (pass only on "Circuits match uniquely", no property errors, equivalent pins); ngspice on the R+C extraction (of the same GDS) at tt 25 C 1.8 V and ss 100 C 1.6 V against iverilog on `<cell>.v` with one stimulus (`tests/cases/<cell>.stim`), outputs within 10 % of a rail; then the abutment array and the damaged copies; the known limits (`tests/cases/known_limits.txt`: stimuli on which the same sim check must report exactly the problems the README states); the upset acceptance rules at tt; the HRLPFF keeper; LEF and pin access; the characterization views, **every cell of `cells/` required in each** (a cell missing from a view stops the check, never passes unchecked): OpenSTA reads the tt, ss and ff Liberty, specify numbers equal the tt Liberty (every statement of each specify block is read, `$setup`/`$hold` with a notifier too; each number moved 1 ps in a copy must be caught), the Liberty logic (function, ff, statetable) equals the Verilog model on the stimulus plus a 300-row random walk (`char/libfunc.py`), **every entry of every cell re-simulated at tt, ss and ff by a bench that shares no code with the characterization** (`char/check_arc.py`: delay and transition tables, internal energy of the output arcs and the input pins, pin capacitances, every leakage state and the cell's mean within 10 % (or a small absolute floor); every output arc's `timing_type` and `timing_sense` equal to the clock edge the flip-flop's runs capture on and to the edges of the arcs the runs switch; the units, thresholds, operating conditions, table axes, max_transition/max_capacitance and area the check reads the file with equal to its own conventions, corner, simulated grid and the built cell; every setup/hold entry and both minimum pulses by a bracket: the cell must meet the criterion at L + d and miss it at L - d, d = max(10 %, 10 ps); a table the check does not know stops it), the committed Liberty equal to its regenerated subset at every corner (`liberty.py compare`; text equal, numbers within 1e-3 of their size, since Magic's extraction of one GDS is not bit-identical from run to run: `char/README.md`), flip-flop CLK->Q within 2 % of the flip-flop bench at tt and ss (`timing.py --check`), and the committed `reports/timing.md` (CLK->Q rise and fall at tt and ss, its Liberty column) and the 1.8 V delays of `reports/sensitivity.md` equal to that bench (0.1 ps), `reports/cells.md` equal to its regeneration and every flip-flop named in the timing, sensitivity and upset reports (`flow.py report --check`); every datasheet's text equal to the one written from the committed Liberty, the reports and the cell sources (`char/datasheet.py --check`); the reports' figures (`scripts/reports.py check`: the README's results blocks equal the reports; each upset report consistent with the storage-node lists and with itself, counts equal to the failures it lists; every acceptance strike as `reports/seu_tt.md` says; in `reports/seu_tt.md`, `seu_ss.md` and `seu_ff.md` every critical charge bracketed by strikes of its own, the injected charge within 0.1 %, and every strike listed as failing run again (each cell alone in a bench, `seu/verify.py`); the Eq. 5 slopes equal to Eq. 5 of the printed samples, the sweeps' end samples (delay and power) and the 1.80 V power within 5 % of an independent bench, `char/sensitivity.py --check`; `reports/timing.md`'s dynamic and static power within 5 % and 10 % of that bench (tt and ss), its |rise - fall|, Eq. 2, power, PDAP and Liberty-vs-bench columns equal to the columns they come from, its areas to `reports/cells.md`, its verdicts to its table); damaged Liberty/LEF copies and the gates just past and just inside every limit (below); the routed block with every cell; the kit-copy XOR; the routed block's figures in this README and `block/README.md` (slacks within 5 ps of the run, counts, tap gap and the XOR's closest share as printed: `block/figures.py`); the checker's cases in `../shared/cases` (`tests/cases/shared_cases.txt`: a case folder not listed there stops the run). Prints wall time per stage and `N passed, 0 failed` |
| `make cells` | build only |
| `make seu` | upset campaign on the R+C extractions of every flip-flop and the kit's dfxtp_1 netlist: Eq. 1 of the HRLPFF paper (20 fC, 0.1/3 ps), every storage node singly and every node pair of a latch, both clock phases (1 ns phases at tt and ff, 2.4 ns at ss), both stored values; two critical charges per node by bisection to 0.05 fC (Q fails; the struck node flips); one ngspice session (libngspice) per corner, tt, ss and ff in parallel, after `seu/campaign.py selftest`; writes `reports/seu_tt.md`, `reports/seu_ss.md`, `reports/seu_ff.md`. Storage nodes per cell are written by hand in `tests/cases/<cell>.seu`; a name missing from the extraction stops the run. See "Upset campaign" below |
| `make keeper` (`python3 seu/keeper.py tt`, `ss`) | keeper / high-impedance hold check of the HRLPFF slave (CE6 inputs forced apart, Q within 10 % of its rail for 1 ms); tt also in `make test` |
| `make lib` (`python3 char/liberty.py gen`), `make views` (`char/lef.py gen`, datasheets from the committed Liberty and reports), `make timing` (`char/timing.py`), `make sensitivity` (`char/sensitivity.py`) | characterization views (`char/README.md`): Liberty per corner in `char/lib/` (every cell, tt, ss, ff), LEF per cell, `reports/timing.md` (use case 2 acceptance), `reports/sensitivity.md` (Eq. 5) |
| `make block` (`python3 block/run.py flow|checks|all`) | the routed block (issue 6, `block/README.md`): ORFS sky130hd shift chain in build/block, instance counts per stage, Magic+KLayout DRC, LVS, OpenSTA, gate-level sim; also in `make test`, where `block/figures.py` then holds the READMEs' block figures against the run |
| `make xor` | kit-copy XOR (diff, poly, li1, met1) of every cell against every kit hd cell of the same size; also in `make test` |
| `python3 scripts/flow.py pinaccess` | OpenROAD's pin access (DRT-0073) on every cell, as drawn and flipped; also run by `make test`, with a damaged LEF that must fail |
| `make refs` | copy ../shared/references (papers, INDEX.md) into docs/references with cp |
| `make list` | list the cells |
| `make clean` | remove build/ |
| `python3 scripts/flow.py build|drc|lvs CELL`, `sim CELL tt|ss [--stim FILE]`, `array`, `damaged`, `limits`, `report` | single steps |
| `python3 scripts/reports.py check`, `readme`, `case FILE` | the reports' figures (in `make test`); `readme` writes the README's results blocks from the reports; `case` runs a checker's edits |
| `python3 seu/verify.py qcrit CORNER [REPORT]`, `strikes CORNER [REPORT]` | every critical charge of an upset report bracketed by strikes; the strikes it lists as failing run again, each must fail (both in `make test` at tt, ss and ff); `strikes CORNER --all`: every campaign strike run again, the failures listed must be exactly the failing ones, the glitches within 10 % (at least 50 ps), the nodes left wrong within 10 % (at least 1 strike) |
| `python3 char/datasheet.py --check` | every datasheet equal to the one written from the committed Liberty and reports (in `make test`) |
| `python3 char/check_arc.py [--lib FILE --corner C] [CELLS]` | every Liberty entry against the independent bench (in `make test`; `--lib`: a damaged copy) |
| `scripts/check_cell.sh CELL` | developer loop: build, DRC, KLayout, LVS of one cell into build/dev/ |

Everything generated goes to `build/` (git-ignored): GDS, .mag, extracted netlists, logs.

## Layout
- `tcl/stoicell.tcl`: the Magic procedures every cell uses (device placement by gate centre,
  gate pads, li1/met1 wiring, rails, wells, implant hints, pins, outline). See `docs/cell-howto.md`.
- `cells/<cell>/`: `<cell>.tcl` (layout procedure), `<cell>.spice` (hand reference netlist),
  `<cell>.v` (Verilog model with specify), `README.md` (topology as read from the paper, sizing).
- `scripts/`: the flow (Python glue around magic, netgen, klayout, ngspice, iverilog).
- `tests/cases/`: stimuli and the list of damaged copies; `tests/fixtures/`: data taken from elsewhere.
- `docs/references/`: the source papers (copied by `make refs`).

## Upset campaign (seu/)
`seu/campaign.py` drives ngspice through libngspice (`seu/ngshared.py`): models load once, then
every strike is an `alter` of the strike sources and a transient. In `make seu` all flip-flops sit
in one bench and are struck in the same run. The cells are every cell with a
`tests/cases/<cell>.seu` list (no per-cell code) plus sky130_fd_sc_hd__dfxtp_1, included from the
kit's spice file.
- Strike: Eq. 1 (20 fC, tau1 0.1 ps, tau2 3 ps). A node at 1 loses the charge to VGND at one of its
  nfet drain/source terminals, a node at 0 gets it from VPWR at a pfet terminal (the `.tN` device
  terminals of the R+C extraction; the node itself in the kit netlist). The injected charge of the
  very `alter` command used for strikes is integrated in every bench at both strike times and must
  be 20 fC within 1 % or the run stops.
- Bench, in clock phases P (1 ns at tt and ff; 2.4 ns at ss, where with 1 ns phases HRLPFF's Q was
  still at 0.33 V at the first strike): D held; an active edge at 0.2 ns initialises both latches
  (the operating point leaves the opaque latch in either state), the edge at 2P stores D; strikes at
  2.5P (master holds) and 3.5P (slave holds). Settling check, or the run stops: in the strike-free
  runs every storage node within 10 % of VDD of a rail, or beyond it (HRLPFF's floating master node
  N4, left below VGND by the closing TG's charge, holds a 0), at both strike times; in every run the
  struck cell's nodes within 2 % of VDD of their strike-free values (so neither the operating point
  nor the other cells in the bench decide what a strike meets). Fail: Q wrong at 3.9P (next edge at
  4P) or at 5P (the state held after that edge). Also recorded: the time Q spends on the wrong side
  of VDD/2, and storage nodes still wrong 0.4P after a strike that did not fail.
- Qcrit per node, both stored values, in its latch's hold phase: the smallest charge that fails
  the cell, and the smallest that flips the struck node (what Table I of the paper measures: it
  lists 1.02 fC for HRLPFF, which tolerates every single-node upset). Bisection to 0.05 fC in
  [0, 40] fC, bracketed by the 20 fC campaign result. Copies of a large cell share its work in the
  bench.
- A transient is halted when it has used a limit of **CPU time** (900 s for the strike-free runs,
  then 40 x their mean, at least 60 s), never of wall time: a run that is merely slow because the
  machine is busy uses the same CPU time, so the load decides nothing (a 30 s wall-clock limit
  stopped correct `make test` runs on busy machines). A halted strike is unresolved: never a pass
  (a `survive` rule fails on it), never a product failure; a strike-free run that does not finish
  stops the run. In make test's benches (the acceptance rules, `seu/verify.py`) a halted strike is
  run once more with another first step (`tran 1p` for `tran 2p`): at one extraction the solver's
  step collapsed at hrlpffb_1's Qb struck with 40 fC at ss (over 60 s of CPU; 2 s at another
  extraction, and with the other first step); halted again, it stays unresolved.
- `seu/campaign.py selftest` (run by `make seu` and before the acceptance rules): the charge check
  must pass Eq. 1 and stop a wrong amplitude (Q/tau2, and 1.02 x), and stop amplitudes 1.1 x its
  1 % limit off 20 fC either way while passing 0.9 x; the settling bands likewise (1.1 x each band
  off its edge stops, 0.9 x and beyond a rail pass); a `.seu` list naming a net that is not in the
  netlist (a made-up name, and `w`, a parameter token) must stop the run, for every cell's
  extraction and the kit netlist; a bench whose D pulses 0.1 ns before the slave-hold strike must
  be stopped by the settling check.

`make test` runs the acceptance rules of `tests/cases/seu_acceptance.txt` at tt (e.g. the kit
flip-flop and the unhardened TG flip-flop must be upset by a slave-node strike; the hardened ones
must survive the paper's node lists), with the checker's rules of `../shared/cases` beside them,
each cell (with its damaged copies) in a bench of its own, the cells side by side in processes.
Every cell with a storage-node list must have a rule, and every damaged copy whose checks name `seu`
in `tests/cases/damaged.txt` a `some-fail` rule, or the run stops. HRLPFF and its balanced variant
must survive every storage node singly and every Case A and Case B pair of the paper (36 strikes,
both phases and stored values: 144 runs each); the copies with inner node N11 cut
(`cut_inner_N11`, `cut_inner_N11_b`) are struck with the slave's nodes singly and every slave
pair with Q (14 strikes, 56 runs) and must fail some (a failing strike-free bench does not count as
the expected failure). A strike named by several rules runs once. Every acceptance strike that is
also a campaign strike must fail or survive as `reports/seu_tt.md` says (`scripts/reports.py`).
Beyond the rules, `seu/verify.py` brackets every critical charge of each upset report (tt, ss and
ff) with strikes of its own, every cell alone in a bench, and runs every strike a report lists as
failing again (each must fail); the injected charge within 0.1 %. A report from `make seu` whose
figures this does not give stops `make test`. `python3 seu/verify.py strikes CORNER --all` runs all
984 strikes of a corner again (about 500 s of CPU a corner): the failures listed must be exactly
the failing strikes, the longest Q glitches and the counts of nodes left wrong must agree (10 %, at
least 50 ps / 1 strike); measured this way in this session, every strike of `seu_tt.md`,
`seu_ss.md` and `seu_ff.md` agreed. It is not in make test: with it at tt (and more so at every
corner) a clean-clone make test ran near or over an hour on 2 cores.

## The checks can fail
`make test` builds damaged copies listed in `tests/cases/damaged.txt` and requires each check to
catch its damage: a li1 spacing cut below its rule (Magic and KLayout DRC), the only contact of a node
removed (LVS), an inner node cut (LVS and simulation), two inputs of an asymmetric cell swapped.
Every numeric gate is also tried just past its limit on each side and just inside it, each kind
(rise and fall; setup and hold; high and low pulse; each corner the gate runs at): a copy 10 % of
the limit beyond it must fail and one 10 % within must pass. The independent Liberty check
(`char/check_arc.py`: every entry type at tt, ss and ff; the setup/hold and pulse brackets against
the criterion's boundaries bisected to 1/100 of the bracket d, Liberty values 0.25 x d beyond and
within the verdict's limits: the criterion's own boundary is not monotonic within about 1 ps), the flip-flop bench (2 %, rise and fall,
tt and ss) and its report figures (0.1 ps), the regenerated subset (1e-3 of a number's size and
2.5e-6 near 0), the critical charges of `reports/seu_tt.md` (their bracket, against the true value
bisected to 0.2 %), the Eq. 5 slopes and the sweeps' end samples, the keeper's band (stored 0 and 1,
either way), the simulation's swing band (each rail), the injected charge and the settling bands;
the li1 spacing rule with two new rectangles 0.16 um apart (both decks must fail) and 0.17 um apart
(both must pass); the side-edge rule with a met1 strap one 0.005 um grid step past the edge (must
fail) and one ending on it (must pass); a LEF pin rectangle one 0.005 um grid step off its li1 (must
fail) and one step that keeps it on its li1 (must pass); the routed block's setup and hold slack
(a clock uncertainty that leaves each 10 ps below 0 must fail, 10 ps above must pass), its DRC (a
met1 bar 0.135 um wide must fail both decks, 0.14 um must pass), its tap pitch (the final rows
scaled to a widest gap 1.1 sites off the pitch, wider and narrower, must fail, 0.9 sites must
pass); the kit-copy XOR's 5 % (the kit dfxtp_1 cut to an XOR of 4.5 % must be flagged, 5.5 % must
pass), the routed block's figures in the READMEs (each one printed unit off must fail; the slacks
6 ps off must fail, 4 ps must pass). A Liberty arc typed with the other clock edge or the other sense, and a Liberty with another
time unit, slew threshold, operating voltage, nominal temperature, template axes, range or area, must
fail the independent check. The upset reports' re-run: at every corner a surviving strike
listed as failing, with the counts kept consistent (so only the re-run can see it), and the
injected-charge limit just past and just inside; the power samples, `reports/timing.md`'s dynamic and static power (just past and
inside), its PDAP, power, area and Eq. 2 columns moved and its acceptance verdict flipped; every
datasheet with one figure moved by one digit.

## Results (measured; regenerated by the make targets)
Cells (`reports/cells.md`), all DRC 0 (Magic full and KLayout), LVS unique match, extracted R+C
simulation equal to the Verilog model at tt and ss, every pin reachable by OpenROAD:

<!-- reports.py: cells -->
| cell | area (um2) | sites | transistors | area / dfxtp_1 |
|---|---|---|---|---|
| stoicell__celem2_1 | 13.76 | 11 | 12 | 0.69 |
| stoicell__cgcelem2_1 | 7.51 | 6 | 6 | 0.37 |
| stoicell__diceff_1 | 52.55 | 42 | 38 | 2.62 |
| stoicell__drrhff_1 | 50.05 | 40 | 38 | 2.50 |
| stoicell__hrlpff_1 | 80.08 | 64 | 70 | 4.00 |
| stoicell__hrlpffb_1 | 80.08 | 64 | 72 | 4.00 |
| stoicell__maj3_1 | 11.26 | 9 | 12 | 0.56 |
| stoicell__maj3_2 | 11.26 | 9 | 14 | 0.56 |
| stoicell__tgff_1 | 25.02 | 20 | 22 | 1.25 |
| stoicell__tmrff_1 | 80.08 | 64 | 80 | 4.00 |
<!-- /reports.py -->

tmrff_1, hrlpff_1 and hrlpffb_1 are 29.44 um wide: wider than the 28 um between taps that OpenROAD's sky130hd tapcell leaves
in a row; the block uses its own tapcell (`block/tapcell.tcl`, 30 um pitch, checkerboard; Magic's
LU rules on the final GDS stay 0) so that it fits.

<!-- reports.py: upset -->
Upset campaign (`reports/seu_tt.md`, `seu_ss.md`, `seu_ff.md`, 20 fC, every node and pair within a latch, both phases and values; failing strikes tt / ss / ff): diceff_1 10 / 14 / 12 of 80, drrhff_1 12 / 10 / 10 of 100, hrlpff_1 0 / 0 / 0 of 256, hrlpffb_1 0 / 0 / 0 of 256, tgff_1 25 / 26 / 25 of 64, tmrff_1 0 / 0 / 0 of 192, dfxtp_1 13 / 11 / 13 of 36. Qcrit of sky130_fd_sc_hd__dfxtp_1 (kit netlist, Q fails) 4.73 fC master / 4.65 fC slave storage node at tt, 3.87 / 3.87 fC at ss, 5.43 / 5.31 fC at ff.
<!-- /reports.py -->

Timing (`reports/timing.md`, `make timing`: every flip-flop in one ngspice bench, R+C extraction,
5 fF, 50 ps clock slew, D settled a whole open phase before the edge; CLK->Q rise / fall in ps;
power = (dynamic at 100 MHz + static) / 2 as the HRLPFF paper; PDAP = Eq. 2 delay x power x area):

<!-- reports.py: timing -->
| cell | tt rise / fall | tt abs(r - f) | tt power (uW) | tt PDAP | ss rise / fall | ss abs(r - f) |
|---|---|---|---|---|---|---|
| stoicell__diceff_1 | 273.9 / 463.2 | 189.3 | 14.573 | 282237 | 444.4 / 745.6 | 301.2 |
| stoicell__drrhff_1 | 781.1 / 353.7 | 427.4 | 5.726 | 162608 | 1329.7 / 602.7 | 726.9 |
| stoicell__hrlpff_1 | 463.7 / 608.6 | 144.9 | 10.085 | 432994 | 680.5 / 962.0 | 281.5 |
| stoicell__hrlpffb_1 | 478.5 / 477.0 | 1.4 | 10.186 | 389684 | 702.4 / 746.5 | 44.2 |
| stoicell__tgff_1 | 400.5 / 428.7 | 28.2 | 4.937 | 51222 | 614.4 / 715.7 | 101.3 |
| stoicell__tmrff_1 | 946.0 / 838.4 | 107.6 | 14.603 | 1043290 | 1576.7 / 1413.2 | 163.5 |
| sky130_fd_sc_hd__dfxtp_1 (kit netlist) | 219.3 / 187.3 | 32.0 | 2.375 | 9666 | 346.7 / 296.2 | 50.5 |

Use case 2's acceptance (`reports/timing.md`): the balanced variant hrlpffb_1 has the smaller |rise - fall| at tt (1.4 vs 144.9 ps) and at ss (44.2 vs 281.5 ps): PASS; the Liberty agrees with this bench within 0.86 % for every flip-flop.
<!-- /reports.py -->

Eq. 5 average slopes (`reports/sensitivity.md`, `make sensitivity`: the same bench, tt models;
supply 1.60-2.00 V at 25 C, temperature -40-125 C at 1.80 V):

<!-- reports.py: slopes -->
| cell | supply vs delay (ps / 0.05 V) | supply vs power (uW / 0.05 V) | temperature vs delay (ps / 15 C) | temperature vs power (nW / 15 C) |
|---|---|---|---|---|
| stoicell__diceff_1 | 19.83 | 0.7811 | 2.04 | 147.42 |
| stoicell__drrhff_1 | 35.43 | 0.3300 | 4.56 | 19.40 |
| stoicell__hrlpff_1 | 33.98 | 0.5851 | 9.44 | 39.02 |
| stoicell__hrlpffb_1 | 29.79 | 0.5877 | 8.05 | 39.85 |
| stoicell__tgff_1 | 23.73 | 0.2787 | 2.33 | 14.10 |
| stoicell__tmrff_1 | 49.58 | 0.8386 | 2.48 | 45.28 |
| sky130_fd_sc_hd__dfxtp_1 (kit netlist) | 10.53 | 0.1399 | 0.34 | 13.49 |
<!-- /reports.py -->

## Routed block (`make block`, `block/README.md`)
OpenROAD-flow-scripts sky130hd, our LEF/Liberty/GDS built from source, die 90 x 90 um. Measured in
a clean-clone `make test` (2 cores): all 10 Stoicell cells, one instance each, between kit dfxtp_1
stages, none swapped at any stage; clock 10 ns, setup slack 3.664 ns, hold slack 0.260 ns (tt;
hrlpff_1 and hrlpffb_1 capture at the falling edge); Magic DRC 0, KLayout DRC 0, LVS (our cells
flattened, no pin-list exception) "Circuits match uniquely", gate-level sim 37 cycles 0 mismatches;
244 s and 371 s in two clean-clone runs. The kit-copy XOR finds no cell equal to a kit cell (closest: 28 % of the area differs).

## Known limits
- stoicell__cgcelem2_1 is dynamic (the bare Fig. 1(b) element, no keeper): a held Y shares its
  charge with the stack nodes when the clock comes back on with A != B after A = B took the other
  value while the clock was off: 1.600 V at tt, 1.414 V at ss for a held 1 (outside the 10 % band;
  the checker's `c-cgcelem2-hold`), and repeated, the held value is lost (held 1 read as 0 after the
  fifth such clock-on, held 0 as 1 after the third: `tests/cases/stoicell__cgcelem2_1.pump.stim`).
  The Verilog model and the Liberty statetable hold the ideal value there. Not mended (it would be
  another cell, with a keeper); measured by `make test` (`flow.py limits`: exactly these rows must
  fail, so a change either way is seen); cell README "Known limits", datasheet.
- What `make test` holds against a simulation of its own, and what it does not (the rest takes
  hours: `make seu`, `make sensitivity`, `make lib`): every Liberty entry at tt, ss and ff (within its
  limit above) but not every digit (the regenerated subset is compared to 1e-3; `liberty.py compare
  --full` compares the rest). Those limits have floors, so an entry smaller than twice its floor can
  be halved without being caught: per corner 38-66 of the 1090 internal-energy entries (under 2 fJ,
  floor 1 fJ), 13-18 of the 216 setup/hold entries (within 20 ps of 0, bracket at least 10 ps), 6-9
  of the 84 leakage states (under 2 pW, floor 1 pW); no delay, transition, capacitance or pulse entry.
  In `reports/seu_tt.md`, `seu_ss.md` and `seu_ff.md` every critical charge and every strike
  listed as failing, and at tt the 404 acceptance strikes; not the other strikes they count as
  surviving (a failure left out of a list, with its counts lowered to match, is caught only where
  an acceptance strike at tt or a critical charge covers it), nor the glitch widths and nodes left
  wrong, nor the run statistics (times, run counts). `python3 seu/verify.py strikes CORNER --all`
  checks all of those; measured this way in this session, all three reports agreed (failures,
  glitches within 50 ps / 10 %, nodes left wrong within 1). In `reports/sensitivity.md` the 1.8 V delays (to 0.1 ps,
  the report's own bench), the delay and power samples at both ends of both sweeps and the 1.80 V
  power (within 5 %, an independent bench), but not the interior samples (only through the slopes,
  which must equal Eq. 5 of the printed samples: a sample moved while the sweep stays monotonic
  leaves the slope as it is). In `reports/timing.md` every figure (CLK->Q and the Liberty column to
  0.1 ps, dynamic and static power within 5 % and 10 % of the independent bench, the rest from them).
  The static power was measured in one run through all eight states, which the independent bench
  found up to 50 % off each state's own run (drrhff_1 at ss 0.026 vs 0.052 nW); `char/ffbench.py`
  now runs each state alone after both values were captured and timing.md's static column was
  written again (`make timing`; every other figure stayed, but the last digit of two ss PDAPs). The
  power samples of `reports/sensitivity.md` were written before, with the old static; the static is
  under 1e-3 of every sample (at most 3.2 nW against 5.9 uW, drrhff_1 at 125 C), so they can differ
  from a new `make sensitivity` by one or two units of their last digit.
- stoicell__drrhff_1 has a node whose value at the start of a run comes from the operating point:
  ngspice starts an operating point from its last solution, and before every run of the
  characterization, the independent check and the flip-flop bench was reset (now), drrhff_1's
  CLK->Q rise read 781-782 ps fresh and 826-831 ps after other runs in the same session (tt, 0.05
  ns, 5 fF), and tmrff_1's sensitivity samples moved by up to 0.3 %. Fresh, the benches agree (the
  characterization 781.2 ps, the independent check 782.4 ps, the end samples within 0.1 %). Left:
  drrhff_1's delay over temperature is not monotonic from -40 to 5 C (593.8, 590.4, 586.5, 572.3
  ps), also fresh (the operating point itself moves with temperature). The upset campaign's runs
  (`make seu`) are not reset between strikes; the acceptance strikes of `make test`, in benches of
  their own, agree with `reports/seu_tt.md` on every strike they share (404).
- The HRLPFF copies with inner node N11 cut (CE6's N11 gate floats) fail their acceptance strikes
  in the bench make test gives them, each beside its intact cell (hrlpff_1's 8 of 56, hrlpffb_1's 7
  of 56 at tt). Struck alone, hrlpffb_1's copy survived all 56 (hrlpff_1's still failed 8): the
  floating gate takes its value from the operating point and the runs before, so that the check
  catches this damage of hrlpffb_1 is a property of the bench as much as of the cut (found while
  moving the intact cells' acceptance strikes into benches of their own; left as it was).
- The cells' own READMEs (`cells/<cell>/README.md`) are design notes: the figures they quote from
  the reports were brought in line with them, but `make test` compares none of their text, and
  some hold figures of design-time runs that no report gives (e.g. drrhff_1's S1/S2 retention,
  tmrff_1's internal delays, cgcelem2_1's retention table). The figures of record are the reports,
  the Liberty and the datasheets, which `make test` holds.
- Wall-clock limits left in `make test` are safety nets against a hung tool, not verdicts on a slow
  one: 300 s for OpenSTA to read a Liberty (seconds when idle), 1800 s for any other tool run, 3000 s
  for the ORFS flow (about 350 s); the upset benches stop a transient on its CPU time, not wall time.
- Row template: one row of gate pads between the nfet and pfet rows, li1 and met1 only; nfet width
  at most 0.605 um, pfet 0.755 um (pfets are hvt as in the kit). Large flip-flops are limited by
  routing, not devices (see each cell's README).
- The abutment array's middle row pairs cells that are wider together than the tap pitch; its taps
  are in the rows above and below (flipped to share VPWR and VGND), which Magic's LU rules accept.
