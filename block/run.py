#!/usr/bin/env python3
"""The routed block (make block): an OpenROAD-flow-scripts sky130hd run of the shift chain of
block/chain.py with our LEF, Liberty and GDS built from source, in build/block (never in
FLOW_HOME), then the checks on its results:
  - no Stoicell instance swapped for a kit cell at any stage (instances counted in every .odb)
  - Magic full DRC and the kit's KLayout deck (feol, beol, offgrid) on the merged final GDS
  - LVS: Magic extraction of the final GDS against the powered netlist OpenROAD writes, with the
    kit's and our cells' spice: "Circuits match uniquely"
  - OpenSTA with our Liberty: no setup or hold violation at the block's clock
  - gate-level simulation of the routed netlist with our Verilog models shifts a pattern correctly
usage: run.py [flow|checks|all]
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402
sys.path.insert(0, HERE)
import chain  # noqa: E402

B = os.path.join(flow.BUILD, "block")
SRC = os.path.join(B, "src")
CELLS = os.path.join(B, "cells")
RES = os.path.join(B, "results", "sky130hd", "stoicell_chain", "base")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIB_TT = os.path.join(ROOT, "char", "lib", "stoicell__tt_025C_1v80.lib")
KIT_LIB = os.path.join(FLOW_HOME, "platforms", "sky130hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT_V = os.path.join(flow.PDK, "libs.ref", "sky130_fd_sc_hd", "verilog")
STAGES = ["1_synth", "2_floorplan", "3_place", "4_cts", "5_route", "6_final"]


def stamp(msg, t0):
    print("[time] block %s: %.0f s" % (msg, time.time() - t0), flush=True)


def block_cells():
    """The Stoicell cells of the chain (block/chain.py's selection, written with the chain)."""
    return open(os.path.join(SRC, "cells.txt")).read().split()


def gds_lvs(cell, gds, d, tag="gdslvs"):
    """Magic extraction of a cell's GDS (as the block reads it) against its reference netlist.
    Returns (pass, netgen report path)."""
    ext = os.path.join(d, tag + ".spice")
    out = os.path.join(d, tag + ".out")
    for f in (ext, out):
        if os.path.exists(f):
            os.remove(f)
    tcl = os.path.join(d, tag + ".tcl")
    open(tcl, "w").write("""if {[catch {
    gds read %s
    load %s
    select top cell
    extract path %s
    extract no capacitance; extract no coupling; extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p %s -o %s
    puts EXTRACT_OK
} err]} { puts "EXTRACT_ERROR $err" }
quit -noprompt
""" % (gds, cell, d, d, ext))
    rc, txt = flow.run(["magic", "-dnull", "-noconsole", "-rcfile", flow.MAGICRC, tcl], d,
                       os.path.join(d, tag + ".extract.log"))
    if "EXTRACT_OK" not in txt:
        raise FlowError("GDS extraction of %s failed (log %s)" % (cell, os.path.join(d, tag + ".extract.log")))
    flow.need_file(ext, what="GDS-extracted netlist")
    ref = os.path.join(ROOT, "cells", cell, cell + ".spice")
    flow.run(["netgen", "-batch", "lvs", "%s %s" % (ext, cell), "%s %s" % (ref, cell),
              flow.NETGEN_SETUP, out], d, os.path.join(d, tag + ".netgen.log"))
    flow.need_file(out, what="netgen report")
    return flow.lvs_verdict(open(out).read()), out


def gds_lvs_damaged(cand):
    """The GDS LVS gate must catch a damaged GDS: the first cell that passed, with every licon
    cut of its leftmost contact strip removed (written under build/block/damaged only)."""
    import klayout.db as kdb
    for c in cand:
        src = os.path.join(CELLS, c, c + ".gds")
        d = os.path.join(B, "damaged", c)
        os.makedirs(d, exist_ok=True)
        lay = kdb.Layout()
        lay.read(src)
        top = lay.cell(c)
        li = lay.find_layer(66, 44)
        cuts = sorted(top.shapes(li).each(), key=lambda s: s.bbox().left)
        if not cuts:
            continue
        x0 = cuts[0].bbox().left
        gone = [s for s in cuts if s.bbox().left == x0]
        for s in gone:
            top.shapes(li).erase(s)
        dmg = os.path.join(d, c + ".gds")
        lay.write(dmg)
        ok, out = gds_lvs(c, dmg, d)
        if ok:
            raise FlowError("GDS LVS gate missed a damaged %s (%d licon cuts at x=%.3f removed): %s" % (
                c, len(gone), x0 * lay.dbu, dmg))
        print("GDS LVS damaged copy (%s, %d licon cuts at x=%.3f removed) CAUGHT" % (c, len(gone), x0 * lay.dbu))
        return
    raise FlowError("GDS LVS gate: no cell to damage")


def orfs():
    t0 = time.time()
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        raise FlowError("ORFS not found: FLOW_HOME=%s" % FLOW_HOME)
    flow.need_file(LIB_TT, what="tt Liberty")
    for d in ("results", "logs", "objects", "reports", "src", "cells", "damaged"):
        shutil.rmtree(os.path.join(B, d), ignore_errors=True)
    os.makedirs(B, exist_ok=True)
    # every candidate cell's GDS built from source here (build/block/cells), not taken from
    # another run, and extracted FROM THE GDS (the mask data the block merges) for LVS against
    # its reference netlist: a cell whose GDS does not match is left out of the chain
    cand = [c for c, e in chain.select()[0]]
    drop = {}
    for c in cand:
        d = os.path.join(CELLS, c)
        flow.build(c, out=d)
        ok, out = gds_lvs(c, os.path.join(d, c + ".gds"), d)
        if not ok:
            drop[c] = "its GDS does not extract to cells/%s/%s.spice (netgen report %s)" % (c, c, out)
    print("block cell GDS LVS: %d of %d cells match their reference netlist" % (len(cand) - len(drop), len(cand)))
    gds_lvs_damaged([c for c in cand if c not in drop])
    chain.main(SRC, drop)
    cl = block_cells()
    stamp("cells built from source (%d)" % len(cl), t0)
    t1 = time.time()
    env = dict(STOICELL_ROOT=ROOT, STOICELL_BLOCK_SRC=SRC,
               STOICELL_LEFS=" ".join(os.path.join(ROOT, "cells", c, c + ".lef") for c in cl),
               STOICELL_LIBS=LIB_TT,
               STOICELL_GDS=" ".join(os.path.join(CELLS, c, c + ".gds") for c in cl),
               STOICELL_CELLS_LIST=" ".join(cl), WORK_HOME=B,
               # ORFS runs its steps one after another (each uses NUM_CORES); never inherit the
               # outer `make -j` of make test: its steps race (2_1_floorplan.sdc "no rule")
               MAKEFLAGS="", MFLAGS="", MAKELEVEL="",
               NUM_CORES=os.environ.get("BLOCK_CORES", str(min(len(os.sched_getaffinity(0)), 4))), TMPDIR="/tmp")
    rc, txt = flow.run(["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
                        "DESIGN_CONFIG=" + os.path.join(HERE, "config.mk"), "WORK_HOME=" + B],
                       B, os.path.join(B, "orfs.log"), env=env, timeout=3000)
    if rc:
        tail = "\n".join(txt.splitlines()[-15:])
        raise FlowError("ORFS failed (log %s):\n%s" % (os.path.join(B, "orfs.log"), tail))
    for f in ("6_final.gds", "6_final.odb", "6_final.v"):
        flow.need_file(os.path.join(RES, f), newer_than=t1, what="ORFS result (see build/block/orfs.log)")
    stage_times()
    stamp("ORFS flow", t1)


def stage_times():
    """Wall time of each ORFS step, from the elapsed line its log ends with."""
    logs = sorted(glob.glob(os.path.join(B, "logs", "sky130hd", "stoicell_chain", "base", "*.log")))
    for lg in logs:
        m = re.findall(r"Elapsed time: (\S+)\[h:\]min:sec", open(lg, errors="replace").read())
        if m:
            print("[time] ORFS %s: %s" % (os.path.basename(lg)[:-4], m[-1]))


def want_counts():
    want = {}
    for line in open(os.path.join(SRC, "chain.v")):
        m = re.match(r"\s*(stoicell__\S+)\s+\S+\s*\(", line)
        if m:
            want[m.group(1)] = want.get(m.group(1), 0) + 1
    return want


def count_odb(odb, tag, pre=""):
    """Stoicell instances by master in one database (one openroad each: read_db replaces the design)."""
    tc = os.path.join(B, "count_%s.tcl" % tag)
    open(tc, "w").write("read_db %s\n%sset n {}\nforeach i [[ord::get_db_block] getInsts] "
                        "{ set m [[$i getMaster] getName]; if {[string match stoicell__* $m]} "
                        "{ dict incr n $m } }\nputs \"COUNT $n\"\n" % (odb, pre))
    rc, txt = flow.run(["openroad", "-exit", "-no_init", tc], B, os.path.join(B, "count_%s.log" % tag))
    m = re.search(r"^COUNT (.*)$", txt, re.M)
    if not m:
        raise FlowError("instance count failed on %s (log %s)" % (odb, os.path.join(B, "count_%s.log" % tag)))
    v = m.group(1).split()
    return {v[i]: int(v[i + 1]) for i in range(0, len(v), 2)}


def counts():
    """Stoicell instances by master in every stage's database: equal to the chain's."""
    t0 = time.time()
    want = want_counts()
    got = {s: count_odb(os.path.join(RES, s + ".odb"), s) for s in STAGES}
    bad = [s for s in STAGES if got[s] != want]
    if bad:
        raise FlowError("Stoicell instances changed at %s: want %s, got %s" % (bad[0], want, got[bad[0]]))
    print("COUNT PASS: %d Stoicell instances (%d masters) in every stage %s" % (
        sum(want.values()), len(want), " ".join(STAGES)))
    # damaged: the final database with one Stoicell instance swapped for a kit master of the same
    # pins (maj3 -> sky130_fd_sc_hd__maj3_1, else a kit cell named by our Liberty footprint-free
    # twin); the count must differ
    inst, (ours, kit) = None, (None, None)
    for line in open(os.path.join(SRC, "chain.v")):
        m = re.match(r"\s*(stoicell__(\w+?)_\d+)\s+(\S+)\s*\(", line)
        if m and m.group(2) in ("maj3",):
            inst, ours, kit = m.group(3), m.group(1), "sky130_fd_sc_hd__maj3_1"
            break
    if inst:
        pre = ("set blk [ord::get_db_block]\nset i [$blk findInst %s]\n"
               "$i swapMaster [[ord::get_db] findMaster %s]\n" % (inst, kit))
        g = count_odb(os.path.join(RES, "6_final.odb"), "damaged", pre)
        if g == want:
            raise FlowError("instance count missed %s swapped for %s" % (inst, kit))
        print("COUNT damaged copy (%s %s swapped for %s in 6_final.odb) CAUGHT: %s" % (inst, ours, kit, g))
    else:
        print("COUNT damaged copy: skipped (no maj3 in the chain)")
    stamp("instance counts", t0)
    return want


def tap_rows(tag, pre=""):
    """{row y: [(x um, instance)]} of the tap cells in 6_final.odb (pre: Tcl run after read_db)."""
    tc = os.path.join(B, "taps_%s.tcl" % tag)
    open(tc, "w").write("read_db %s\n%sforeach i [[ord::get_db_block] getInsts] { if {[string match "
                        "*tapvpwrvgnd* [[$i getMaster] getName]]} { puts \"TAP [$i getName] [lindex [$i getLocation] 0] "
                        "[lindex [$i getLocation] 1]\" } }\nputs TAPS_DONE\n" % (os.path.join(RES, "6_final.odb"), pre))
    rc, txt = flow.run(["openroad", "-exit", "-no_init", tc], B, os.path.join(B, "taps_%s.log" % tag))
    if "TAPS_DONE" not in txt:
        raise FlowError("tap listing failed (log %s)" % os.path.join(B, "taps_%s.log" % tag))
    rows = {}
    for name, x, y in re.findall(r"^TAP (\S+) (-?\d+) (-?\d+)$", txt, re.M):
        rows.setdefault(int(y), []).append((int(x) / 1000.0, name))
    for v in rows.values():
        v.sort()
    return rows


def widest_gap(rows):
    gaps = [b[0] - a[0] for v in rows.values() for a, b in zip(v, v[1:])]
    return max(gaps) if gaps else None


def pitch_ok(g, want):
    """The tap-pitch gate: the widest gap between neighbouring taps in a row within one site of the
    pitch."""
    return g is not None and abs(g - want) <= flow.SITE + 1e-6


def scaled_rows(rows, f):
    """The same rows with every tap's x scaled by f (every gap by f)."""
    return {y: [(x * f, n) for x, n in v] for y, v in rows.items()}


def tap_pitch():
    """Tap cells of the final block: the widest gap between neighbouring taps in a row (the last tap
    of a row may sit closer, at the row end) must be the pitch of block/tapcell.tcl (2 x -distance),
    so the block was tapped by our TAPCELL_TCL and not the platform's (28 um). Latch-up itself is
    checked by Magic drc(full)'s LU rules on 6_final.gds (drc())."""
    t0 = time.time()
    want = 2 * chain.TAP_DISTANCE
    rows = tap_rows("final")
    g = widest_gap(rows)
    if not pitch_ok(g, want):
        raise FlowError("widest tap gap in a row of 6_final.odb %s um, want %.2f um (block/tapcell.tcl)" % (g, want))
    print("TAPS PASS: %d tap cells in %d rows, widest gap in a row %.2f um (block/tapcell.tcl: -distance %g, "
          "pitch %.0f um)" % (sum(len(v) for v in rows.values()), len(rows), g, chain.TAP_DISTANCE, want))
    # the gate just past and just inside its limit (one site), either side: the final rows with every
    # gap scaled so that the widest is 1.1 and 0.9 sites off the pitch, wider and narrower
    for off, must in ((1.1, False), (-1.1, False), (0.9, True), (-0.9, True)):
        f = (want + off * flow.SITE) / g
        g2 = widest_gap(scaled_rows(rows, f))
        if pitch_ok(g2, want) != must:
            raise FlowError("tap pitch gate: widest gap %.3f um (%+.1f sites off the pitch) %s" % (
                g2, off, "failed, must pass" if must else "passed, must fail"))
    print("TAPS gate: the final rows scaled to a widest gap 1.1 sites off the pitch (wider, narrower) fail, "
          "0.9 sites off pass")
    # damaged: the same database with a tap in the middle of a row removed
    # (in a row of full pitch: the rows at the core's top and bottom carry taps at half pitch)
    mid = [v[len(v) // 2][1] for v in rows.values()
           if len(v) >= 3 and widest_gap({0: v}) > want - flow.SITE - 1e-6]
    if not mid:
        raise FlowError("no row with three taps to damage")
    pre = "set blk [ord::get_db_block]\nodb::dbInst_destroy [$blk findInst %s]\n" % mid[0]
    g2 = widest_gap(tap_rows("damaged", pre))
    if pitch_ok(g2, want):
        raise FlowError("tap pitch check missed tap %s removed (widest gap %.2f um)" % (mid[0], g2))
    print("TAPS damaged copy (tap %s removed from 6_final.odb) CAUGHT: widest gap %.2f um" % (mid[0], g2))
    stamp("tap pitch", t0)
    return {"taps": sum(len(v) for v in rows.values()), "tap_rows": len(rows), "tap_gap_um": g}


def drc_count(gds, d):
    """(Magic drc(full) error count, KLayout categories) of a block GDS."""
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "drc.tcl")
    rpt = os.path.join(d, "magic_drc.txt")
    if os.path.exists(rpt):
        os.remove(rpt)
    open(tcl, "w").write("""if {[catch {
    gds flatglob *VIA*
    gds flatglob *via*
    gds read %s
    load stoicell_chain
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set f [open %s w]
    foreach {why boxes} [drc listall why] { foreach b $boxes { incr n; puts $f "$why : $b" } }
    puts $f "DRC_COUNT $n"
    close $f
} err]} { puts "DRC_ERROR $err" }
quit -noprompt
""" % (gds, rpt))
    flow.run(["magic", "-dnull", "-noconsole", "-rcfile", flow.MAGICRC, tcl], d, os.path.join(d, "magic_drc.log"))
    flow.need_file(rpt, what="Magic DRC report of the block")
    last = open(rpt).read().splitlines()[-1]
    if not last.startswith("DRC_COUNT"):
        raise FlowError("Magic DRC of %s did not finish (%s)" % (gds, rpt))
    cats = flow.klayout_drc(gds, "stoicell_chain", d, "block")
    return int(last.split()[1]), cats, rpt


def drc():
    t0 = time.time()
    gds = os.path.join(RES, "6_final.gds")
    n, cats, rpt = drc_count(gds, os.path.join(B, "drc"))
    msg = "block DRC: Magic drc(full) %d, KLayout sky130A_mr (feol, beol, offgrid) %d" % (n, len(cats))
    if n or cats:
        print(open(rpt).read()[:2000])
        print("\n".join(cats[:20]))
        raise FlowError("FAIL " + msg)
    print("PASS " + msg)
    # damaged copies in the empty die corner, each alone: a 0.10 x 0.10 um met1 square (met1 width
    # 0.14, area 0.083), and the width rule just past and just inside: a met1 bar 0.135 um wide (must
    # fail both decks) and one 0.14 um wide (must pass both), 0.70 um long (area within its rule)
    import klayout.db as kdb
    for tag, box, must in (("square", (2.5, 2.5, 2.6, 2.6), False),
                           ("w0135", (2.5, 2.5, 2.635, 3.2), False),
                           ("w0140", (2.5, 2.5, 2.64, 3.2), True)):
        lay = kdb.Layout()
        lay.read(gds)
        top = lay.cell("stoicell_chain")
        top.shapes(lay.layer(68, 20)).insert(kdb.DBox(*box).to_itype(lay.dbu))
        dd = os.path.join(B, "damaged", "drc_" + tag)
        shutil.rmtree(dd, ignore_errors=True)
        os.makedirs(dd)
        dg = os.path.join(dd, "stoicell_chain.gds")
        lay.write(dg)
        n2, cats2, _ = drc_count(dg, dd)
        what = "met1 %.3f x %.3f um at (%.2f, %.2f)" % (box[2] - box[0], box[3] - box[1], box[0], box[1])
        if must:
            if n2 or cats2:
                raise FlowError("block DRC flagged a %s, within the rules (Magic %d, KLayout %s)" % (
                    what, n2, ", ".join(cats2[:3])))
            print("DRC copy just inside the met1 width rule (%s) PASSED: Magic 0, KLayout 0" % what)
        else:
            if n2 == 0 or not cats2:
                raise FlowError("block DRC missed a %s (Magic %d, KLayout %d)" % (what, n2, len(cats2)))
            print("DRC damaged copy (%s) CAUGHT: Magic %d, KLayout %s" % (what, n2, ", ".join(cats2[:3])))
    stamp("DRC", t0)
    return {"drc_magic": n, "drc_klayout": len(cats)}


def lvs_run(ext, pv, d, tag, flat=True):
    ours = os.path.join(d, "stoicell_cells.spice")
    with open(ours, "w") as f:
        for c in block_cells():
            f.write(open(os.path.join(ROOT, "cells", c, c + ".spice")).read() + "\n")
    out = os.path.join(d, tag + ".out")
    if os.path.exists(out):
        os.remove(out)
    script = os.path.join(d, tag + ".tcl")
    # our cells are flattened on both sides: in the layout by `gds flatglob` before extraction (lvs()),
    # in the reference here, so the comparison is of their transistors in the block, with no subcell
    # pin lists of ours to reconcile; kit cells stay subcircuits on both sides
    flat = "".join('flatten class "$circ2 %s"\n' % c for c in block_cells()) if flat else ""
    open(script, "w").write("""set circ1 [readnet spice %s]
set circ2 [readnet spice %s]
readnet spice %s $circ2
readnet verilog %s $circ2
%slvs "$circ1 stoicell_chain" "$circ2 stoicell_chain" %s %s -json
""" % (ext, flow.KIT_SPICE, ours, pv, flat, flow.NETGEN_SETUP, out))
    flow.run(["netgen", "-batch", "source", script], d, os.path.join(d, tag + ".netgen.log"))
    flow.need_file(out, what="netgen report")
    return block_lvs_verdict(open(out).read()), out


def block_lvs_verdict(text):
    """The cell-level rule, with no exception: "Circuits match uniquely", no property errors, and
    every pin list netgen compared (the block's and each kit subcell's) equivalent."""
    if not flow.lvs_verdict(text):
        return False
    return bool(re.search(r"^Circuit 1: stoicell_chain\s", text, re.M))


def block_extract(d, name, tag, flat=True):
    """Magic extraction of 6_final.gds (devices only) into d/name. flat: our cells are flattened
    into the block as the GDS is read (their internal labels are then labels of the block, not
    subcell ports; a Stoicell subcell left in the hierarchy stops the run); `extract unique`
    renames repeated label names so that no two nets are joined by a name. flat=False is the
    hierarchical extraction, used only to show that the strict verdict rejects it."""
    ext = os.path.join(d, name)
    if os.path.exists(ext):
        os.remove(ext)
    tcl = os.path.join(d, tag + ".tcl")
    open(tcl, "w").write("""if {[catch {
    gds flatglob *VIA*
    gds flatglob *via*
    %s
    gds read %s
    load stoicell_chain
    select top cell
    if {%d} {
        foreach c [cellname list children stoicell_chain] {
            if {[string match stoicell__* $c]} { error "$c not flattened" }
        }
    }
    extract unique
    extract path %s
    extract no capacitance; extract no coupling; extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p %s -o %s
    puts EXTRACT_OK
} err]} { puts "EXTRACT_ERROR $err" }
quit -noprompt
""" % ("gds flatglob stoicell__*" if flat else "", os.path.join(RES, "6_final.gds"), 1 if flat else 0,
       d, d, ext))
    rc, txt = flow.run(["magic", "-dnull", "-noconsole", "-rcfile", flow.MAGICRC, tcl], d,
                       os.path.join(d, tag + ".log"))
    if "EXTRACT_OK" not in txt:
        raise FlowError("extraction of the block failed (log %s)" % os.path.join(d, tag + ".log"))
    flow.need_file(ext, what="extracted block netlist")
    return ext


def lvs():
    t0 = time.time()
    d = os.path.join(B, "lvs")
    os.makedirs(d, exist_ok=True)
    pv = os.path.join(d, "stoicell_chain_pwr.v")
    if os.path.exists(pv):
        os.remove(pv)
    tc = os.path.join(d, "pwr.tcl")
    open(tc, "w").write("read_db %s\nwrite_verilog -include_pwr_gnd %s\n" % (os.path.join(RES, "6_final.odb"), pv))
    flow.run(["openroad", "-exit", "-no_init", tc], d, os.path.join(d, "pwr.log"))
    flow.need_file(pv, what="powered netlist")
    ext = block_extract(d, "stoicell_chain.spice", "ext")
    ok, out = lvs_run(ext, pv, d, "lvs")
    if not ok:
        raise FlowError("block LVS FAIL (see %s)" % out)
    print("PASS block LVS: Circuits match uniquely (Magic extraction of 6_final.gds vs OpenROAD's powered "
          "netlist, kit spice and our cells' reference netlists)")
    # damaged: the powered netlist with D and Q of the first flip-flop swapped
    txt = open(pv).read()
    m = re.search(r"\bst0 \((.*?)\);", txt, re.S)
    dm = re.search(r"\.D\(([^)]*)\)", m.group(1)) if m else None
    qm = re.search(r"\.Q\(([^)]*)\)", m.group(1)) if m else None
    if not (dm and qm):
        raise FlowError("no D/Q of st0 in %s" % pv)
    blk = m.group(1).replace(".D(%s)" % dm.group(1), ".D(@Q@)").replace(".Q(%s)" % qm.group(1), ".Q(%s)" % dm.group(1))
    blk = blk.replace(".D(@Q@)", ".D(%s)" % qm.group(1))
    dpv = os.path.join(d, "damaged_pwr.v")
    open(dpv, "w").write(txt[:m.start(1)] + blk + txt[m.end(1):])
    ok2, out2 = lvs_run(ext, dpv, d, "lvs_damaged")
    if ok2:
        raise FlowError("block LVS missed D and Q of st0 swapped (%s)" % out2)
    print("LVS damaged copy (st0 D and Q swapped in the powered netlist) CAUGHT")
    # the verdict takes no pin-list exception: the hierarchical extraction (our cells as subcells,
    # their internal node labels made subcell pins, "altered to match") must not pass
    hd = os.path.join(d, "hier")
    os.makedirs(hd, exist_ok=True)
    hext = block_extract(hd, "stoicell_chain_hier.spice", "ext_hier", flat=False)
    ok3, out3 = lvs_run(hext, pv, hd, "lvs_hier", flat=False)
    altered = len(re.findall(r"altered to match", open(out3).read()))
    if ok3 or not altered:
        raise FlowError("block LVS verdict passed the hierarchical extraction (%d pin lists altered; %s)" % (altered, out3))
    print("LVS hierarchical extraction (%d Stoicell pin lists altered to match) REJECTED by the strict verdict" % altered)
    stamp("LVS", t0)


def ff_stages():
    """[(stage index, edge)] of the chain's flip-flops (instance st<k>)."""
    out = []
    for k, line in enumerate(open(os.path.join(SRC, "stages.txt"))):
        v = line.split()
        if v[0] == "ff":
            out.append((k, v[2]))
    return out


def edge_mismatches(txt, stages):
    """OpenSTA's endpoint lines say which edge each flip-flop captures on (from the Liberty arcs)."""
    got = dict(re.findall(r"^Endpoint: st(\d+) \((rising|falling) edge-triggered flip-flop", txt, re.M))
    bad = []
    for k, e in stages:
        if got.get(str(k)) != e:
            bad.append("st%d: chain %s, OpenSTA %s" % (k, e, got.get(str(k), "no endpoint")))
    return bad


def sta_run(sdc, d, tag):
    tc = os.path.join(d, tag + ".tcl")
    open(tc, "w").write("""read_liberty %s
read_liberty %s
read_verilog %s
link_design stoicell_chain
read_sdc %s
read_spef %s
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "WNS [sta::worst_slack -max]"
puts "WHS [sta::worst_slack -min]"
puts "PERIOD [get_property [get_clocks clk] period]"
foreach k {%s} { report_checks -path_delay max -to [get_pins st$k/D] -digits 3 }
""" % (KIT_LIB, LIB_TT, os.path.join(RES, "6_final.v"), sdc,
       os.path.join(RES, "6_final.spef"), " ".join(str(k) for k, e in ff_stages())))
    rc, txt = flow.run(["sta", "-no_init", "-exit", tc], d, os.path.join(d, tag + ".log"))
    warn = [l for l in txt.splitlines() if l.startswith("Warning") or l.startswith("Error")]
    m1 = re.search(r"^WNS (\S+)", txt, re.M)
    m2 = re.search(r"^WHS (\S+)", txt, re.M)
    m3 = re.search(r"^PERIOD (\S+)", txt, re.M)
    if not (m1 and m2 and m3):
        raise FlowError("OpenSTA gave no slack (log %s)" % os.path.join(d, tag + ".log"))
    return float(m1.group(1)), float(m2.group(1)), float(m3.group(1)), warn, txt


STA_GATE = 0.01          # ns: the slack gate's cases just past and just inside 0


def sta_ok(wns, whs, warn):
    """The block's timing gate: no setup or hold violation, no OpenSTA warning."""
    return wns >= 0 and whs >= 0 and not warn


def sta():
    t0 = time.time()
    d = os.path.join(B, "sta")
    os.makedirs(d, exist_ok=True)
    sdc = os.path.join(HERE, "constraint.sdc")
    wns, whs, per, warn, txt = sta_run(sdc, d, "sta")
    bad_edge = edge_mismatches(txt, ff_stages())
    msg = "block STA (our Liberty, routed parasitics): setup slack %.3f ns, hold slack %.3f ns, clock %g ns" % (
        wns, whs, per)
    if bad_edge:
        raise FlowError("block STA: flip-flop edge differs from the chain's: %s" % "; ".join(bad_edge))
    # the edge check must be able to fail: the same report against the stage list with every edge flipped
    flipped = [(k, "falling" if e == "rising" else "rising") for k, e in ff_stages()]
    if len(edge_mismatches(txt, flipped)) != len(flipped):
        raise FlowError("block STA edge check missed a flipped stage list")
    print("block STA: every flip-flop stage's capturing edge as in the chain (%d: %s); a flipped stage list "
          "is caught" % (len(flipped), ", ".join("st%d %s" % ke for ke in ff_stages())))
    if not sta_ok(wns, whs, warn):
        print("\n".join(warn[:10]))
        raise FlowError("FAIL " + msg)
    print("PASS " + msg)
    # the gate just past and just inside its limit (slack 0), setup and hold: the same constraints
    # with a clock uncertainty that leaves the worst slack at -/+ STA_GATE
    t = open(sdc).read()
    for kind, u0 in (("setup", wns), ("hold", whs)):
        for s, must in ((-STA_GATE, False), (STA_GATE, True)):
            gsdc = os.path.join(d, "gate_%s_%s.sdc" % (kind, "past" if s < 0 else "within"))
            open(gsdc, "w").write(t + "set_clock_uncertainty -%s %.4f [get_clocks clk]\n" % (kind, u0 - s))
            w2, h2, _, warn2, _ = sta_run(gsdc, d, os.path.basename(gsdc)[:-4])
            got = w2 if kind == "setup" else h2
            if abs(got - s) > 0.0015 or sta_ok(w2, h2, warn2) != must:
                raise FlowError("block STA gate: %s slack %.4f ns with a %s uncertainty of %.4f ns (want %.4f): "
                                "%s" % (kind, got, kind, u0 - s, s, "must pass" if must else "must fail"))
    print("block STA gate: setup and hold slack %.0f ps past 0 fail, %.0f ps within pass (clock uncertainty)"
          % (1e3 * STA_GATE, 1e3 * STA_GATE))
    # damaged: the same constraints at a 0.3 ns clock must show a setup violation
    dsdc = os.path.join(d, "damaged.sdc")
    t2 = re.sub(r"set clk_period \S+", "set clk_period 0.3", t)
    if t2 == t:
        raise FlowError("no clk_period in %s" % sdc)
    open(dsdc, "w").write(t2)
    w2, h2, p2, _, _ = sta_run(dsdc, d, "sta_damaged")
    if w2 >= 0:
        raise FlowError("block STA missed a 0.3 ns clock (setup slack %.3f)" % w2)
    print("STA damaged copy (0.3 ns clock) CAUGHT: setup slack %.3f ns" % w2)
    stamp("STA", t0)
    return wns, whs


def gls_run(netlist, d, tag):
    exe = os.path.join(d, tag + ".vvp")
    if os.path.exists(exe):
        os.remove(exe)
    models = [os.path.join(ROOT, "cells", c, c + ".v") for c in block_cells()]
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", exe,
           os.path.join(SRC, "chain_tb.v"), netlist,
           os.path.join(KIT_V, "primitives.v"), os.path.join(KIT_V, "sky130_fd_sc_hd.v")] + models
    rc, txt = flow.run(cmd, d, os.path.join(d, tag + ".iverilog.log"))
    if rc or not os.path.isfile(exe):
        raise FlowError("iverilog on %s failed: %s" % (netlist, txt[:500]))
    rc, txt = flow.run(["vvp", "-n", exe], d, os.path.join(d, tag + ".vvp.log"))
    m = re.search(r"CHAIN (\d+) checked (\d+) errors (\d+) ones", txt)
    if not m:
        raise FlowError("gate-level simulation gave no result: %s" % txt[-500:])
    return int(m.group(1)), int(m.group(2)), int(m.group(3))


def gls():
    t0 = time.time()
    d = os.path.join(B, "gls")
    os.makedirs(d, exist_ok=True)
    net = os.path.join(RES, "6_final.v")
    n, err, ones = gls_run(net, d, "gls")
    if n < 10 or err or ones == 0 or ones == n:
        raise FlowError("gate-level simulation of the routed block: %d checked, %d errors, %d ones" % (n, err, ones))
    print("PASS block gate-level simulation (routed netlist, kit and Stoicell Verilog models): %d cycles "
          "checked, 0 mismatches (%d ones, %d zeros)" % (n, ones, n - ones))
    # damaged: the routed netlist with the first flip-flop bypassed (its Q net driven from its D)
    txt = open(net).read()
    m = re.search(r"\bst0 \((.*?)\);", txt, re.S)
    dm = re.search(r"\.D\(([^)]*)\)", m.group(1)) if m else None
    qm = re.search(r"\.Q\(([^)]*)\)", m.group(1)) if m else None
    if not (dm and qm):
        raise FlowError("no D/Q of st0 in %s" % net)
    blk = m.group(1).replace(".Q(%s)" % qm.group(1), ".Q(st0_dmg_q)")
    new = txt[:m.start(1)] + blk + txt[m.end(1):]
    k = new.rindex("endmodule")
    new = new[:k] + " assign %s = %s;\n" % (qm.group(1), dm.group(1)) + new[k:]
    dn = os.path.join(d, "damaged_6_final.v")
    open(dn, "w").write(new)
    n2, err2, _ = gls_run(dn, d, "gls_damaged")
    if err2 == 0:
        raise FlowError("gate-level simulation missed st0 bypassed (%s)" % dn)
    print("GLS damaged copy (st0 bypassed) CAUGHT: %d of %d cycles mismatched" % (err2, n2))
    stamp("gate-level simulation", t0)
    return {"gls_cycles": n, "gls_mismatches": err}


def main(argv):
    what = argv[1] if len(argv) > 1 else "all"
    t0 = time.time()
    try:
        flow.need_env()
        if shutil.which("openroad") is None or shutil.which("sta") is None:
            raise FlowError("openroad / sta not on PATH")
        if what in ("flow", "all"):
            orfs()
        if what in ("checks", "all"):
            for x in glob.glob(os.path.join(B, "damaged", "drc*")):
                shutil.rmtree(x, ignore_errors=True)
            res = os.path.join(B, "results.json")
            if os.path.exists(res):
                os.remove(res)
            counts()
            fig = tap_pitch()
            fig.update(drc())
            lvs()
            wns, whs = sta()
            fig.update({"setup_slack_ns": wns, "hold_slack_ns": whs})
            fig.update(gls())
            flow.write_json(res, fig)        # the figures of a passing run, for block/figures.py
            print("BLOCK PASS")
    except Exception as e:
        if type(e).__name__ != "FlowError":
            raise
        flow.die(str(e))
    stamp(what, t0)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
