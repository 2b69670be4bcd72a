# The routed block (issue 6)

`make block` (also run by `make test`) places and routes a shift chain of Stoicell cells mixed with
kit cells through OpenROAD-flow-scripts on sky130hd, in `build/block/` (never in FLOW_HOME), and
checks the result. `make xor` (also in `make test`) is the kit-copy test.

## Which cells
`block/chain.py` takes **every** cell in `cells/`. Each must have
- its committed LEF (`cells/<c>/<c>.lef`),
- a cell in the committed tt Liberty (`char/lib/stoicell__tt_025C_1v80.lib`),
- a width of at most 29.54 um (our `block/tapcell.tcl`: `tapcell -distance 15`, taps 30 um apart in a row),

and `block/run.py` then builds each of them from source into `build/block/cells/` and extracts its
**GDS** (the mask data the block merges, not the .mag) for LVS against its reference netlist. A cell
that fails one of these stops the block run with its reason (`chain: <cell> CANNOT GO IN: ...`): the
block never passes without a cell of the library.

## The chain and why it keeps its function
`din -> kit dfxtp_1 -> [per Stoicell flip-flop: the flip-flop, one combinational Stoicell cell, kit dfxtp_1] -> remaining combinational cells -> kit dfxtp_1 -> dout`
- every flip-flop (ours and the kit's) is a chain stage: D from the previous stage, CLK from `clk`;
- C-element `celem2`: both inputs on the data bit, `C(x, x) = x` (it follows when its inputs agree);
- voters `maj3_1/maj3_2`: all three inputs on the data bit, `MAJ(x, x, x) = x`;
- clock-gated C-element `cgcelem2`: `CK = 1`, `CKN = 0` from a kit `conb_1`, so it is always
  transparent and inverts, `Y = !x`; a kit `inv_1` after it restores `x`;
- falling-edge flip-flops (HRLPFF and its balanced variant) capture on the falling edge; the testbench's
  reference model uses `negedge` for them, and OpenSTA times the half-period paths into and out of
  them. `run.py` requires OpenSTA's endpoint of every flip-flop stage to say the chain's edge
  ("rising/falling edge-triggered"), as the kit's Liberty edge type is otherwise taken silently.

## Tap cells (lead's decision)
stoicell__tmrff_1 is 64 sites (29.44 um), wider than the 27.54 um the platform's tapcell
(`-distance 14`, 28 um pitch) leaves between taps. The block uses its own `TAPCELL_TCL`
(`block/tapcell.tcl`, set in `block/config.mk`): OpenROAD `tapcell -distance 15 -tapcell_master
sky130_fd_sc_hd__tapvpwrvgnd_1`, i.e. taps 30 um apart in a row, rows staggered by 15 um
(checkerboard; the core's bottom and top rows carry taps at half pitch). The kit's latch-up rule
(every diffusion less than 15.0 um from a tap, Magic LU.2/LU.3 in `drc(full)`) is checked by
Magic's full DRC of 6_final.gds, which is 0 (below). `block/chain.py` reads the distance from
`block/tapcell.tcl` for its width limit; `run.py` checks the tap pitch in 6_final.odb.

## Checks (each shown to catch a damaged copy in the same run)
| check | pass | damaged copy that must fail |
|---|---|---|
| cell GDS LVS (gate) | Magic extraction of the cell GDS vs `<c>.spice`: unique match, equal pins | celem2_1 GDS with its leftmost strip's licon cuts removed |
| tap pitch | widest gap between neighbouring taps in a row of 6_final.odb = 2 x `-distance` of block/tapcell.tcl (30 um, +/- one site) | 6_final.odb with a mid-row tap removed; the final rows scaled to a widest gap 1.1 sites off the pitch (wider, narrower) must fail, 0.9 sites must pass |
| instance counts | Stoicell instances per master in 1_synth ... 6_final .odb equal the chain's | 6_final.odb with `st3` (maj3_1) swapped for `sky130_fd_sc_hd__maj3_1` |
| DRC | Magic `drc(full)` 0 and KLayout `sky130A_mr.drc` (feol, beol, offgrid) 0 on 6_final.gds | a 0.10 um met1 square added; a met1 bar 0.135 um wide (width rule 0.14) must fail both decks, one 0.14 um wide must pass both |
| LVS | Magic extraction of 6_final.gds (our cells flattened) vs OpenROAD's powered netlist + kit spice + our spice (our cells flattened): "Circuits match uniquely", no property errors, every pin list equivalent (the cell-level verdict, no exception) | st0's D and Q swapped in the powered netlist; the hierarchical extraction (our cells' pin lists "altered to match") must be rejected |
| STA | OpenSTA, our tt Liberty + kit tt Liberty, routed SPEF: setup and hold slack >= 0, no warning | the same SDC at a 0.3 ns clock; a setup (hold) clock uncertainty that leaves the slack 10 ps below 0 must fail, 10 ps above must pass |
| gate-level sim | iverilog on 6_final.v with kit and Stoicell Verilog models vs a behavioural reference | st0 bypassed |
| figures | `block/figures.py`: the slacks (within 5 ps), tap count, rows and gap, DRC counts, gate-level cycles and mismatches, XOR closest share in README.md and the results below equal the run's (build/block/results.json, build/xor/results.json) | each figure one printed unit off, up and down; the slacks 6 ps off (4 ps must pass) |
| kit-copy XOR | diff, poly, li1, met1 XOR against every kit hd cell of the same width and height, 4 orientations: never empty (nor under 5 % of the area) | dfxtp_1's GDS under a Stoicell name, as is and MX-flipped (build/xor/damaged only); dfxtp_1 cut to an XOR of 4.5 % of the area must be flagged, 5.5 % must pass |

Block LVS is strict: the verdict is the cell-level one (`flow.lvs_verdict`: unique match, no
property errors, every "Cell pin lists" line "are equivalent"), with no pin-list exception. Magic's
hierarchical extraction of a GDS makes every labelled internal node (`sc::node`) of a subcell a
subcircuit pin, so our cells are flattened on both sides instead: `gds flatglob stoicell__*` before
`gds read` (a Stoicell subcell left in the hierarchy stops the run; `extract unique` keeps two
instances' same-named labels from joining nets by name), and netgen `flatten class` of each of our
cells in the reference. Kit cells stay subcircuits on both sides. Our cells' transistors are thus
compared one by one in the block; each cell's own GDS is also LVS-checked before the flow (gate above).

## Results (measured, `make test` on a clean clone, `taskset -c 6,7 make test JOBS=2`, machine shared with other jobs)
- Cells in the block: every cell of `cells/`: celem2_1, cgcelem2_1, diceff_1, drrhff_1, hrlpff_1,
  hrlpffb_1, maj3_1, maj3_2, tgff_1, tmrff_1 (10 Stoicell instances, 10 masters, in every stage
  1_synth .. 6_final; none swapped), with kit dfxtp_1, conb_1, inv_1 and CTS/IO buffers; die 90 x 90 um.
- Clock 10 ns: setup slack 3.664 ns, hold slack 0.260 ns (tt 25 C 1.8 V, routed parasitics);
  hrlpff_1 and hrlpffb_1 capture at the falling edge (st7, st10), every other stage at the rising one.
- Taps: 77 in 29 rows, widest gap in a row 29.90 um. DRC: Magic drc(full) 0 (LU rules included),
  KLayout 0. LVS (flattened, strict): Circuits match uniquely, every pin list equivalent.
  Gate-level: 37 cycles, 0 mismatches.
- Wall time: 244 s and 371 s (ORFS 216 s and 322 s) in two clean-clone `make test` runs on 2 cores shared with the rest of `make test` (the same slacks in both; `make test` holds the figures above against its own run: `block/figures.py`).

## Found here and fixed: stoicell__tgff_1's GDS
The GDS of tgff_1 had no licon in the shared source strip of its two clock-inverter nfets (widths
0.60 and 0.42 share one strip, so Magic's ndiffc there was L-shaped and cifoutput fitted no contact
cut in it). Extracted from the .mag the strip was VGND and the cell passed LVS; extracted from the
GDS the two nfets hung in series on a floating node (`a_115_58#`). Since then the cell-level LVS
and the R+C extraction of `scripts/flow.py` read the shipped GDS back (`gds read`, fresh Magic),
and tgff_1 draws that strip as one rectangular contact (`stoicell__tgff_1::square_contact`); the
damaged copy `gds_L_contact` (tests/cases/damaged.txt) puts the L back and must be caught by LVS
and simulation (an extraction of its .mag still matches).
