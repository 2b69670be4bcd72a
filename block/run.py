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

B = os.path.join(flow.BUILD, "block")
SRC = os.path.join(B, "src")
RES = os.path.join(B, "results", "sky130hd", "stoicell_chain", "base")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIB_TT = os.path.join(ROOT, "char", "lib", "stoicell__tt_025C_1v80.lib")
KIT_LIB = os.path.join(FLOW_HOME, "platforms", "sky130hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT_V = os.path.join(flow.PDK, "libs.ref", "sky130_fd_sc_hd", "verilog")
STAGES = ["1_synth", "2_floorplan", "3_place", "4_cts", "5_route", "6_final"]


def stamp(msg, t0):
    print("[time] block %s: %.0f s" % (msg, time.time() - t0), flush=True)


def orfs():
    t0 = time.time()
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        raise FlowError("ORFS not found: FLOW_HOME=%s" % FLOW_HOME)
    cl = flow.cells()
    for c in cl:
        flow.need_file(os.path.join(flow.celldir(c), c + ".gds"), what="built cell GDS (make cells)")
        flow.need_file(os.path.join(ROOT, "cells", c, c + ".lef"), what="cell LEF")
    flow.need_file(LIB_TT, what="tt Liberty")
    for d in ("results", "logs", "objects", "reports"):
        shutil.rmtree(os.path.join(B, d), ignore_errors=True)
    rc, txt = flow.run([sys.executable, os.path.join(HERE, "chain.py"), SRC], ROOT,
                       os.path.join(B, "chain.log"))
    if rc:
        raise FlowError("chain.py failed: %s" % txt)
    print(txt.strip())
    env = dict(STOICELL_ROOT=ROOT, STOICELL_BLOCK_SRC=SRC,
               STOICELL_LEFS=" ".join(os.path.join(ROOT, "cells", c, c + ".lef") for c in cl),
               STOICELL_LIBS=LIB_TT,
               STOICELL_GDS=" ".join(os.path.join(flow.celldir(c), c + ".gds") for c in cl),
               STOICELL_CELLS_LIST=" ".join(cl), WORK_HOME=B,
               NUM_CORES=str(min(os.cpu_count() or 2, 4)), TMPDIR="/tmp")
    rc, txt = flow.run(["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
                        "DESIGN_CONFIG=" + os.path.join(HERE, "config.mk"), "WORK_HOME=" + B],
                       B, os.path.join(B, "orfs.log"), env=env, timeout=3000)
    for f in ("6_final.gds", "6_final.odb", "6_final.v"):
        flow.need_file(os.path.join(RES, f), what="ORFS result (see build/block/orfs.log)")
    stamp("ORFS flow", t0)


def counts():
    """Stoicell instances by master in every stage's database: equal to the chain's."""
    t0 = time.time()
    want = {}
    for line in open(os.path.join(SRC, "chain.v")):
        m = re.match(r"\s*(stoicell__\S+)\s+\S+\s*\(", line)
        if m:
            want[m.group(1)] = want.get(m.group(1), 0) + 1
    # one openroad per stage database (read_db replaces the design)
    got = {}
    for s in STAGES:
        tc = os.path.join(B, "count_%s.tcl" % s)
        open(tc, "w").write("read_db %s\nset n {}\nforeach i [[ord::get_db_block] getInsts] "
                            "{ set m [[$i getMaster] getName]; if {[string match stoicell__* $m]} "
                            "{ dict incr n $m } }\nputs \"COUNT $n\"\n" % os.path.join(RES, s + ".odb"))
        rc, txt = flow.run(["openroad", "-exit", "-no_init", tc], B, os.path.join(B, "count_%s.log" % s))
        m = re.search(r"^COUNT (.*)$", txt, re.M)
        if not m:
            raise FlowError("instance count failed on %s" % s)
        v = m.group(1).split()
        got[s] = {v[i]: int(v[i + 1]) for i in range(0, len(v), 2)}
    bad = [s for s in STAGES if got[s] != want]
    if bad:
        raise FlowError("Stoicell instances changed at %s: want %s, got %s" % (bad[0], want, got[bad[0]]))
    print("COUNT PASS: %d Stoicell instances (%d masters) in every stage %s" % (
        sum(want.values()), len(want), " ".join(STAGES)))
    stamp("instance counts", t0)
    return want


def drc():
    t0 = time.time()
    gds = os.path.join(RES, "6_final.gds")
    d = os.path.join(B, "drc")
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
    rc, txt = flow.run(["magic", "-dnull", "-noconsole", "-rcfile", flow.MAGICRC, tcl], d,
                       os.path.join(d, "magic_drc.log"))
    flow.need_file(rpt, what="Magic DRC report of the block")
    last = open(rpt).read().splitlines()[-1]
    n = int(last.split()[1])
    cats = flow.klayout_drc(gds, "stoicell_chain", d, "block")
    msg = "block DRC: Magic drc(full) %d, KLayout sky130A_mr (feol, beol, offgrid) %d" % (n, len(cats))
    if n or cats:
        print(open(rpt).read()[:2000])
        print("\n".join(cats[:20]))
        raise FlowError("FAIL " + msg)
    print("PASS " + msg)
    stamp("DRC", t0)


def lvs():
    t0 = time.time()
    d = os.path.join(B, "lvs")
    os.makedirs(d, exist_ok=True)
    pv = os.path.join(d, "stoicell_chain_pwr.v")
    tc = os.path.join(d, "pwr.tcl")
    open(tc, "w").write("read_db %s\nwrite_verilog -include_pwr_gnd %s\n" % (os.path.join(RES, "6_final.odb"), pv))
    flow.run(["openroad", "-exit", "-no_init", tc], d, os.path.join(d, "pwr.log"))
    flow.need_file(pv, what="powered netlist")
    ext = os.path.join(d, "stoicell_chain.spice")
    if os.path.exists(ext):
        os.remove(ext)
    tcl = os.path.join(d, "ext.tcl")
    open(tcl, "w").write("""if {[catch {
    gds flatglob *VIA*
    gds flatglob *via*
    gds read %s
    load stoicell_chain
    select top cell
    extract path %s
    extract no capacitance; extract no coupling; extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p %s -o %s
    puts EXTRACT_OK
} err]} { puts "EXTRACT_ERROR $err" }
quit -noprompt
""" % (os.path.join(RES, "6_final.gds"), d, d, ext))
    rc, txt = flow.run(["magic", "-dnull", "-noconsole", "-rcfile", flow.MAGICRC, tcl], d,
                       os.path.join(d, "ext.log"))
    flow.need_file(ext, what="extracted block netlist")
    # reference: powered verilog + kit spice + our cells' reference spice
    ours = os.path.join(d, "stoicell_cells.spice")
    with open(ours, "w") as f:
        for c in flow.cells():
            f.write(open(os.path.join(ROOT, "cells", c, c + ".spice")).read() + "\n")
    setup = os.path.join(d, "setup.tcl")
    out = os.path.join(d, "lvs.out")
    if os.path.exists(out):
        os.remove(out)
    script = os.path.join(d, "lvs.tcl")
    open(script, "w").write("""set circ1 [readnet spice %s]
set circ2 [readnet spice %s]
readnet spice %s $circ2
readnet verilog %s $circ2
lvs "$circ1 stoicell_chain" "$circ2 stoicell_chain" %s %s -json
""" % (ext, flow.KIT_SPICE, ours, pv, flow.NETGEN_SETUP, out))
    rc, txt = flow.run(["netgen", "-batch", "source", script], d, os.path.join(d, "netgen.log"))
    flow.need_file(out, what="netgen report")
    text = open(out).read()
    ok = "Final result: Circuits match uniquely." in text and "Property errors were found" not in text
    if not ok:
        raise FlowError("block LVS FAIL (see %s)" % out)
    print("PASS block LVS: Circuits match uniquely (Magic extraction of 6_final.gds vs OpenROAD's powered netlist)")
    stamp("LVS", t0)


def sta():
    t0 = time.time()
    d = os.path.join(B, "sta")
    os.makedirs(d, exist_ok=True)
    tc = os.path.join(d, "sta.tcl")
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
""" % (KIT_LIB, LIB_TT, os.path.join(RES, "6_final.v"), os.path.join(HERE, "constraint.sdc"),
       os.path.join(RES, "6_final.spef")))
    rc, txt = flow.run(["sta", "-no_init", "-exit", tc], d, os.path.join(d, "sta.log"))
    warn = [l for l in txt.splitlines() if l.startswith("Warning")]
    m1 = re.search(r"^WNS (\S+)", txt, re.M)
    m2 = re.search(r"^WHS (\S+)", txt, re.M)
    if not (m1 and m2):
        raise FlowError("OpenSTA gave no slack (log %s)" % os.path.join(d, "sta.log"))
    wns, whs = float(m1.group(1)), float(m2.group(1))
    msg = "block STA (our Liberty, routed parasitics): setup slack %.3f ns, hold slack %.3f ns, clock 10 ns" % (wns, whs)
    if wns < 0 or whs < 0 or warn:
        print("\n".join(warn[:10]))
        raise FlowError("FAIL " + msg)
    print("PASS " + msg)
    stamp("STA", t0)
    return wns, whs


def gls():
    t0 = time.time()
    d = os.path.join(B, "gls")
    os.makedirs(d, exist_ok=True)
    exe = os.path.join(d, "gls.vvp")
    models = [os.path.join(ROOT, "cells", c, c + ".v") for c in flow.cells()]
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", exe,
           os.path.join(SRC, "chain_tb.v"), os.path.join(RES, "6_final.v"),
           os.path.join(KIT_V, "primitives.v"), os.path.join(KIT_V, "sky130_fd_sc_hd.v")] + models
    rc, txt = flow.run(cmd, d, os.path.join(d, "iverilog.log"))
    if rc or not os.path.isfile(exe):
        raise FlowError("iverilog on the routed netlist failed: %s" % txt[:500])
    rc, txt = flow.run(["vvp", "-n", exe], d, os.path.join(d, "vvp.log"))
    m = re.search(r"CHAIN (\d+) checked (\d+) errors", txt)
    if not m or int(m.group(1)) < 10 or int(m.group(2)) != 0:
        raise FlowError("gate-level simulation of the routed block: %s" % (m.group(0) if m else txt[-500:]))
    print("PASS block gate-level simulation: %s cycles checked, 0 mismatches" % m.group(1))
    stamp("gate-level simulation", t0)


def main(argv):
    what = argv[1] if len(argv) > 1 else "all"
    try:
        flow.need_env()
        if shutil.which("openroad") is None or shutil.which("sta") is None:
            raise FlowError("openroad / sta not on PATH")
        if what in ("flow", "all"):
            orfs()
        if what in ("checks", "all"):
            counts()
            drc()
            lvs()
            sta()
            gls()
    except Exception as e:
        if type(e).__name__ != "FlowError":
            raise
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
