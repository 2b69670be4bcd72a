#!/usr/bin/env python3
"""Stoicell cell flow: build, DRC (Magic + KLayout), LVS (netgen), extracted
simulation against the Verilog model, abutment array, damaged copies, report.

Every step reads the tools' verdicts from their output files (Magic and netgen
exit 0 on failure) and stops with one clear line on a missing tool or file.

usage: flow.py check-env
       flow.py build CELL | drc CELL | lvs CELL | sim CELL CORNER [--stim FILE]
       flow.py array | damaged | report [--check] | cells | pinaccess [CELLS]
       flow.py limits         the known limits of tests/cases/known_limits.txt
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = os.path.join(PDK_ROOT, "sky130A")
MAGICRC = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
NETGEN_SETUP = os.path.join(PDK, "libs.tech/netgen/sky130A_setup.tcl")
KL_DECK = os.path.join(PDK, "libs.tech/klayout/drc/sky130A_mr.drc")
SPICE_LIB = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
SPINIT = os.path.join(PDK, "libs.tech/ngspice/spinit")
KIT_MAG = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/mag")
KIT_SPICE = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL = "sky130_fd_sc_hd__fill_8"
KIT_GDS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
H = 2.72
SITE = 0.46
DFXTP_AREA = 20.02  # sky130_fd_sc_hd__dfxtp_1, 7.36 x 2.72 um

CORNERS = {
    "tt": dict(lib="tt", temp=25, vdd=1.8),
    "ss": dict(lib="ss", temp=100, vdd=1.6),
    "ff": dict(lib="ff", temp=-40, vdd=1.95),
}
SWING = 0.10     # every sampled output within 10 % of VDD of a rail
LOAD_FF = 5.0    # fF on every output
SLEW_PS = 50.0   # input edge time


class FlowError(Exception):
    pass


def die(msg):
    print("ERROR: " + msg, flush=True)
    sys.exit(1)


def need_env():
    if not PDK_ROOT or not os.path.isdir(PDK):
        raise FlowError("PDK_ROOT is not set or has no sky130A (PDK_ROOT=%r)" % PDK_ROOT)
    for tool in ("magic", "netgen", "ngspice", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError("tool not found on PATH: %s" % tool)
    for f in (MAGICRC, NETGEN_SETUP, KL_DECK, SPICE_LIB, SPINIT, KIT_SPICE,
              os.path.join(KIT_MAG, TAP + ".mag")):
        if not os.path.isfile(f):
            raise FlowError("kit file missing: %s" % f)


def cells():
    only = os.environ.get("STOICELL_CELLS")      # developer override: a subset of the cells
    if only:
        return only.split()
    d = os.path.join(ROOT, "cells")
    out = []
    for c in sorted(os.listdir(d)):
        if os.path.isfile(os.path.join(d, c, c + ".tcl")):
            out.append(c)
    return out


def celldir(cell):
    return os.path.join(BUILD, "cells", cell)


def run(cmd, cwd, log, env=None, timeout=1800, stdin=subprocess.DEVNULL):
    e = dict(os.environ)
    if env:
        e.update(env)
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=cwd, env=e, stdout=f, stderr=subprocess.STDOUT,
                               stdin=stdin, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError("%s timed out after %d s (log %s)" % (cmd[0], timeout, log))
    with open(log) as f:
        return p.returncode, f.read()


def magic(script, cwd, log, env):
    return run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                os.path.join(ROOT, "scripts", script)], cwd, log, env)


def write_json(path, obj):
    """obj as JSON at path, never half-written (a temporary file renamed)."""
    tmp = "%s.tmp%d" % (path, os.getpid())
    with open(tmp, "w") as f:
        json.dump(obj, f, indent=1, sort_keys=True)
    os.replace(tmp, path)


def need_file(path, newer_than=None, what="output"):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise FlowError("%s missing: %s" % (what, path))
    if newer_than is not None and os.path.getmtime(path) < newer_than:
        raise FlowError("%s is stale (older than this run): %s" % (what, path))


# ngspice sets its OpenMP team to its variable num_threads, 2 when unset, whatever OMP_NUM_THREADS
# says. make test runs JOBS ngspice sessions on JOBS cores: two such two-thread teams on two cores
# waited on each other's spinning threads at every device-evaluation barrier (a 2 s run took 116 s,
# two characterization probes side by side 225 s instead of 26 s). One thread per session; the
# numbers came out the same (a CLK->Q probe equal to 16 digits, a sim deck's samples identical).
NGSPICE_THREADS = "set num_threads=1"


def spiceinit(d):
    """The kit's spinit as d/.spiceinit (ngspice -b reads it from its working folder), plus one
    thread per session (NGSPICE_THREADS)."""
    path = os.path.join(d, ".spiceinit")
    txt = open(SPINIT).read().rstrip("\n") + "\n* one OpenMP thread per session (scripts/flow.py)\n" + NGSPICE_THREADS + "\n"
    if not os.path.isfile(path) or open(path).read() != txt:
        with open(path, "w") as f:
            f.write(txt)
    return path


# ---------------------------------------------------------------- build
def build(cell, out=None, root=ROOT):
    out = out or celldir(cell)
    os.makedirs(out, exist_ok=True)
    for ext in (".mag", ".gds"):
        p = os.path.join(out, cell + ext)
        if os.path.exists(p):
            os.remove(p)
    t0 = time.time() - 1
    rc, txt = magic("build_cell.tcl", out, os.path.join(out, "build.log"),
                    dict(CELL=cell, OUT=out, ROOT=root))
    if "BUILD_OK " + cell not in txt:
        m = re.search(r"BUILD_ERROR.*", txt)
        raise FlowError("build of %s failed: %s" % (cell, m.group(0) if m else "no BUILD_OK in log"))
    need_file(os.path.join(out, cell + ".mag"), t0)
    need_file(os.path.join(out, cell + ".gds"), t0)
    gds_stamp(cell, out)
    return out


def mag_bbox(path):
    with open(path) as f:
        for line in f:
            if line.startswith("string FIXED_BBOX"):
                v = [int(x) for x in line.split()[2:6]]
                return v
    raise FlowError("no FIXED_BBOX in %s" % path)


def cell_width(cell, d=None):
    if cell.startswith("sky130_fd_sc_hd__"):
        b = mag_bbox(os.path.join(KIT_MAG, cell + ".mag"))
    else:
        b = mag_bbox(os.path.join(d or celldir(cell), cell + ".mag"))
    return (b[2] - b[0]) / 200.0


# ---------------------------------------------------------------- DRC
def write_arrangement(path, top, rows):
    """rows: list of (y0, flipped, [cellnames or (cell, 'FN')]) placed left to right.
    Written as a Magic .mag of uses with explicit transforms (internal units 5 nm)."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    k = 0
    width = 0
    for y0, flipped, seq, widths in rows:
        x = 0
        for item, w in zip(seq, widths):
            cell, orient = (item if isinstance(item, tuple) else (item, "N"))
            wu = int(round(w * 200))
            xu = int(round(x * 200))
            yu = int(round(y0 * 200))
            a, c = (1, xu) if orient == "N" else (-1, xu + wu)
            e, f = (1, yu) if not flipped else (-1, yu + int(round(H * 200)))
            lines += ["use %s u%d" % (cell, k), "timestamp 0",
                      "transform %d 0 %d 0 %d %d" % (a, c, e, f),
                      "box 0 0 %d %d" % (wu, int(round(H * 200)))]
            k += 1
            x += w
        width = max(width, x)
    lines += ["<< end >>"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return width


def write_arrangement_gds(path, top, rows, dirs):
    """The same arrangement as write_arrangement, as a GDS merged the way a block is (KLayout):
    our cells from the GDS that Magic wrote for each, kit cells from the kit's GDS library."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.dbu = 0.001
    topc = lay.create_cell(top)
    kit = None
    got = {}

    def cell_index(name):
        if name in got:
            return got[name]
        nonlocal kit
        if name.startswith("sky130_fd_sc_hd__"):
            if kit is None:
                kit = kdb.Layout()
                kit.read(KIT_GDS)
            src = kit.cell(name)
        else:
            src = None
            for dd in dirs:
                g = os.path.join(dd, name + ".gds")
                if os.path.isfile(g):
                    one = kdb.Layout()
                    one.read(g)
                    src = one.cell(name)
                    break
        if src is None:
            raise FlowError("no GDS for cell %s" % name)
        c = lay.create_cell(name)
        c.copy_tree(src)
        got[name] = c.cell_index()
        return got[name]

    for y0, flipped, seq, widths in rows:
        x = 0.0
        for item, w in zip(seq, widths):
            cell, orient = (item if isinstance(item, tuple) else (item, "N"))
            ci = cell_index(cell)
            xm = orient != "N"
            if not xm and not flipped:
                t = kdb.DCplxTrans(1, 0, False, x, y0)
            elif xm and not flipped:
                t = kdb.DCplxTrans(1, 180, True, x + w, y0)      # mirror in X (x -> -x)
            elif not xm and flipped:
                t = kdb.DCplxTrans(1, 0, True, x, y0 + H)        # y -> -y
            else:
                t = kdb.DCplxTrans(1, 180, False, x + w, y0 + H)
            topc.insert(kdb.DCellInstArray(ci, t))
            x += w
    lay.write(path)


def klayout_drc(gds, top, d, tag):
    rpt = os.path.join(d, tag + ".lyrdb")
    if os.path.exists(rpt):
        os.remove(rpt)
    rc, txt = run(["klayout", "-b", "-r", KL_DECK, "-rd", "input=" + gds, "-rd", "top_cell=" + top,
                   "-rd", "report=" + rpt, "-rd", "feol=true", "-rd", "beol=true",
                   "-rd", "offgrid=true", "-rd", "thr=2"], d, os.path.join(d, tag + ".klayout.log"))
    need_file(rpt, what="KLayout report")
    t = open(rpt).read()
    if "<report-database>" not in t:
        raise FlowError("KLayout report unreadable: %s" % rpt)
    items = re.findall(r"<item>.*?</item>", t, re.S)
    cats = []
    for it in items:
        m = re.search(r"<category>(.*?)</category>", it)
        cats.append(m.group(1) if m else "?")
    return cats


def magic_drc(top, d, paths, tag, gds=None):
    rpt = os.path.join(d, tag + ".magic_drc.txt")
    if os.path.exists(rpt):
        os.remove(rpt)
    env = dict(TOP=top, PATHS=" ".join(paths), REPORT=rpt)
    if gds:
        env["GDS"] = gds
        if os.path.exists(gds):
            os.remove(gds)
    rc, txt = magic("drc_magic.tcl", d, os.path.join(d, tag + ".magic_drc.log"), env)
    if "DRC_ERROR" in txt:
        raise FlowError("Magic DRC script failed: %s" % re.search(r"DRC_ERROR.*", txt).group(0))
    need_file(rpt, what="Magic DRC report")
    lines = open(rpt).read().splitlines()
    m = re.match(r"DRC_COUNT (\d+)$", lines[-1]) if lines else None
    if not m:
        raise FlowError("Magic DRC report has no count: %s" % rpt)
    if gds:
        need_file(gds, what="arrangement GDS")
    return int(m.group(1)), lines[:-1]


def drc_between_taps(cell, d):
    w = cell_width(cell, d)
    top = "drc_" + cell
    rows = [(0, False, [TAP, cell, TAP], [SITE, w, SITE])]
    write_arrangement(os.path.join(d, top + ".mag"), top, rows)
    gds = os.path.join(d, top + ".gds")
    n, errs = magic_drc(top, d, [d], "taps")
    write_arrangement_gds(gds, top, rows, [d])
    cats = klayout_drc(gds, top, d, "taps")
    return n, errs, cats


def pin_access(lefs, tag="pins"):
    """OpenROAD's own pin access (the detailed router's DRT-0073 check) on every cell, placed once
    as drawn and once flipped (FS, as in every other row), with every signal pin on a net.
    lefs: {cell: LEF path}. Returns the list of 'instance/pin' without an access point."""
    d = os.path.join(BUILD, "pinaccess")
    os.makedirs(d, exist_ok=True)
    plat = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "lef")
    tlef = os.path.join(plat, "sky130_fd_sc_hd.tlef")
    klef = os.path.join(plat, "sky130_fd_sc_hd_merged.lef")
    for f in (tlef, klef):
        need_file(f, what="sky130hd platform LEF (FLOW_HOME)")
    if shutil.which("openroad") is None:
        raise FlowError("tool not found on PATH: openroad")
    ports, body, places = [], [], []
    x = 5.52
    for k, (cell, lef) in enumerate(sorted(lefs.items())):
        lef = os.path.abspath(lef)
        lefs[cell] = lef
        need_file(lef, what="LEF")
        txt = open(lef).read()
        pins = [m for m in re.findall(r"^\s*PIN (\S+)\s*$", txt, re.M) if m not in ("VPWR", "VGND", "VPB", "VNB")]
        w = float(re.search(r"SIZE ([0-9.]+) BY", txt).group(1))
        for o, orient in enumerate(("R0", "MX")):
            inst = "u%d_%d" % (k, o)
            conn = []
            for p in pins:
                net = "%s_%s" % (inst, p)
                ports.append(net)
                conn.append(".%s(%s)" % (p, net))
            body.append("  %s %s (%s);" % (cell, inst, ", ".join(conn)))
            y = 5.44 if orient == "R0" else 10.88
            places.append("place_inst -name %s -location {%.2f %.2f} -orientation %s -status PLACED"
                          % (inst, x, y, orient))
        x += round((w + 2.76) / 0.46) * 0.46
    v = ["module pa_top (%s);" % ", ".join(ports)] + ["  inout %s;" % p for p in ports] + body + ["endmodule"]
    open(os.path.join(d, tag + ".v"), "w").write("\n".join(v) + "\n")
    die_w = x + 5.52
    tcl = ["read_lef " + tlef, "read_lef " + klef] + ["read_lef " + l for l in sorted(lefs.values())] + [
        "read_verilog %s" % os.path.join(d, tag + ".v"), "link_design pa_top",
        "initialize_floorplan -die_area {0 0 %.2f 19.04} -core_area {2.76 2.72 %.2f 16.32} -site unithd"
        % (die_w, die_w - 2.76),
        "make_tracks"] + places + [
        "place_pins -hor_layers met3 -ver_layers met2",
        "set_routing_layers -signal met1-met5",
        "pin_access",
        "puts PINACCESS_DONE"]
    open(os.path.join(d, tag + ".tcl"), "w").write("\n".join(tcl) + "\n")
    rc, txt = run(["openroad", "-exit", "-no_init", tag + ".tcl"], d, os.path.join(d, tag + ".log"))
    bad = re.findall(r"DRT-0073\] No access point for (\S+) \((\S+)\)", txt)
    if "PINACCESS_DONE" not in txt and not bad:
        raise FlowError("OpenROAD pin access did not finish (log %s)" % os.path.join(d, tag + ".log"))
    return ["%s of %s" % (a, c) for a, c in bad]


EDGE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
               "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}


def edge_check(cell, d):
    """Nothing but wells and implants may cross the cell's side edges (x = 0 and x = width): a
    shape past an edge would touch whatever a placer puts beside the cell, which the taps around
    drc_between_taps do not show (they carry only rails). Reads the shipped GDS."""
    import klayout.db as kdb
    gds = shipped_gds(cell, d)
    w = cell_width(cell, d)
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise FlowError("edge check: no cell %s in %s" % (cell, gds))
    bad = []
    for name, (ln, dt) in sorted(EDGE_LAYERS.items()):
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for p in kdb.Region(top.begin_shapes_rec(li)).merged().each():
            b = p.bbox()
            x1, x2 = b.left * ly.dbu, b.right * ly.dbu
            if x1 < -1e-6 or x2 > w + 1e-6:
                bad.append("%s (%.3f, %.3f)-(%.3f, %.3f) crosses a side edge (cell 0..%.3f)"
                           % (name, x1, b.bottom * ly.dbu, x2, b.top * ly.dbu, w))
    return bad


def drc(cell):
    d = celldir(cell)
    bad = edge_check(cell, d)
    if bad:
        print("\n".join(bad[:10]))
        raise FlowError("DRC FAIL %s: %d shapes cross the cell's side edges" % (cell, len(bad)))
    n, errs, cats = drc_between_taps(cell, d)
    msg = "%s: Magic drc(full) %d, KLayout sky130A_mr %d, nothing past the side edges" % (cell, n, len(cats))
    with open(os.path.join(d, "drc.txt"), "w") as f:
        f.write(msg + "\n" + "\n".join(errs[:50]) + "\n" + "\n".join(cats[:50]) + "\n")
    if n or cats:
        print("\n".join(errs[:10] + cats[:10]))
        raise FlowError("DRC FAIL " + msg)
    print("DRC PASS " + msg)


# ---------------------------------------------------------------- LVS
def lvs_verdict(text):
    """Pass only on a unique match, no property errors and equivalent pin lists."""
    if "Final result: Circuits match uniquely." not in text:
        return False
    if "Property errors were found" in text:
        return False
    pins = re.findall(r"Cell pin lists (are equivalent|.*altered to match|.*do not match)", text)
    return bool(pins) and all(p == "are equivalent" for p in pins)


def mag_sha(cell, d):
    import hashlib
    return hashlib.sha1(open(os.path.join(d, cell + ".mag"), "rb").read()).hexdigest()


def gds_stamp(cell, d):
    """Record which .mag the GDS in d was written from (the build writes both in one session)."""
    with open(os.path.join(d, cell + ".gds.from"), "w") as f:
        f.write(mag_sha(cell, d) + "\n")


def shipped_gds(cell, d):
    """The GDS that the cell ships: d/CELL.gds as Magic's GDS writer wrote it from d/CELL.mag.
    Written afresh (Magic: load, gds write) when it is missing or was not written from the .mag
    now in d (a damaged copy edited as .mag text), so checks always see the .mag's mask data."""
    mag = os.path.join(d, cell + ".mag")
    gds = os.path.join(d, cell + ".gds")
    need_file(mag, what="built cell")
    stamp = gds + ".from"
    h = mag_sha(cell, d)
    if os.path.isfile(gds) and os.path.isfile(stamp) and open(stamp).read().strip() == h:
        return gds
    for f in (gds, stamp):
        if os.path.exists(f):
            os.remove(f)
    t0 = time.time() - 1
    rc, txt = magic("write_gds.tcl", d, os.path.join(d, "write_gds.log"), dict(CELL=cell, DIR=d))
    if "GDS_OK " + cell not in txt:
        raise FlowError("GDS write of %s failed (log %s)" % (cell, os.path.join(d, "write_gds.log")))
    need_file(gds, t0, what="GDS")
    gds_stamp(cell, d)
    return gds


def extract_gds(cell, d, mode, out, tag):
    """Extract the cell from its shipped GDS, read back by `gds read` into a fresh Magic session in
    an empty scratch folder (no .mag of the cell on Magic's path): mode lvs (devices only) or rc."""
    gds = shipped_gds(cell, d)
    work = os.path.join(d, "gds_" + mode)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(d, tag + ".extract.log")
    rc, txt = magic("extract_gds.tcl", work, log,
                    dict(CELL=cell, GDS=gds, WORK=work, OUT=out, MODE=mode))
    if "EXTRACT_OK" not in txt:
        m = re.search(r"EXTRACT_ERROR.*", txt)
        raise FlowError("GDS extraction of %s failed: %s (log %s)" % (
            cell, m.group(0) if m else "no EXTRACT_OK", log))
    need_file(out, what="GDS-extracted netlist")
    return out


def lvs(cell, d=None, ref=None, tag="lvs"):
    """netgen LVS of the cell's GDS (extracted after `gds read`) against its reference netlist."""
    d = d or celldir(cell)
    ref = ref or os.path.join(ROOT, "cells", cell, cell + ".spice")
    need_file(ref, what="reference netlist")
    ext = extract_gds(cell, d, "lvs", os.path.join(d, cell + ".lvs.spice"), tag)
    out = os.path.join(d, tag + ".out")
    if os.path.exists(out):
        os.remove(out)
    rc, txt = run(["netgen", "-batch", "lvs", "%s %s" % (ext, cell), "%s %s" % (ref, cell),
                   NETGEN_SETUP, out], d, os.path.join(d, tag + ".netgen.log"))
    need_file(out, what="netgen report")
    text = open(out).read()
    return lvs_verdict(text), out


def lvs_cmd(cell):
    ok, out = lvs(cell)
    if not ok:
        raise FlowError("LVS FAIL %s (see %s)" % (cell, out))
    print("LVS PASS %s: Circuits match uniquely, pins equivalent, no property errors" % cell)


# ---------------------------------------------------------------- simulation
def read_stim(cell, path=None):
    p = path or os.path.join(ROOT, "tests", "cases", cell + ".stim")
    need_file(p, what="stimulus")
    ins = outs = None
    period = 2.0
    rows = []
    for n, line in enumerate(open(p), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        if line.startswith("inputs:"):
            ins = line.split(":", 1)[1].split()
        elif line.startswith("outputs:"):
            outs = line.split(":", 1)[1].split()
        elif line.startswith("period:"):
            period = float(line.split(":", 1)[1])
        else:
            v = line.split()
            if ins is None or len(v) != len(ins) or any(x not in "01" for x in v):
                raise FlowError("%s:%d: bad vector %r (inputs %s)" % (p, n, line, ins))
            rows.append([int(x) for x in v])
    if not ins or not outs or len(rows) < 2:
        raise FlowError("%s: needs inputs:, outputs: and at least two vectors" % p)
    return ins, outs, period, rows


def subckt_ports(netlist, cell):
    txt = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), txt, re.M | re.I)
    if not m:
        raise FlowError("no .subckt %s in %s" % (cell, netlist))
    return m.group(1).split()


def rc_extract(cell, d):
    """R+C netlist of the cell extracted from its shipped GDS (read back into a fresh Magic)."""
    net = os.path.join(d, cell + ".rc.spice")
    import hashlib
    gds = shipped_gds(cell, d)
    h = hashlib.sha1(open(gds, "rb").read()).hexdigest()
    stamp = net + ".from"
    if os.path.isfile(net) and os.path.isfile(stamp) and open(stamp).read().strip() == h:
        return net          # extracted from this very GDS before
    if os.path.exists(stamp):
        os.remove(stamp)
    extract_gds(cell, d, "rc", net, "rc")
    with open(stamp, "w") as f:
        f.write(h + "\n")
    return net


def pwl(bits, period, vdd, t_extra=0.0):
    pts = ["0 %g" % (bits[0] * vdd)]
    s = SLEW_PS * 1e-12
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period * 1e-9
            pts.append("%.6g %g" % (t, bits[k - 1] * vdd))
            pts.append("%.6g %g" % (t + s, bits[k] * vdd))
    return "PWL(" + " ".join(pts) + ")"


def spice_sim(cell, corner, netlist, ins, outs, period, rows, d, tag):
    cfg = CORNERS[corner]
    vdd = cfg["vdd"]
    ports = subckt_ports(netlist, cell)
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    conn = []
    for p in ports:
        if p in supply:
            conn.append(supply[p])
        elif p in ins or p in outs:
            conn.append(p.lower())
        else:
            raise FlowError("%s port %s is neither supply, stimulus input nor output" % (cell, p))
    for p in ins + outs:
        if p not in ports:
            raise FlowError("%s: stimulus pin %s is not a port of %s" % (cell, p, netlist))
    tstop = len(rows) * period
    L = ["* %s %s" % (cell, corner),
         ".lib %s %s" % (SPICE_LIB, cfg["lib"]),
         ".include %s" % netlist,
         ".temp %g" % cfg["temp"],
         ".option method=gear",
         "Vdd vpwr 0 %g" % vdd]
    for i, p in enumerate(ins):
        L.append("V%s %s 0 %s" % (p.lower(), p.lower(), pwl([r[i] for r in rows], period, vdd)))
    L.append("Xdut " + " ".join(conn) + " " + cell)
    for o in outs:
        L.append("C%s %s 0 %gf" % (o.lower(), o.lower(), LOAD_FF))
    samples = []
    for k in range(len(rows)):
        t = (k + 0.9) * period
        for o in outs:
            name = "s%d_%s" % (k, o.lower())
            L.append(".meas tran %s FIND v(%s) AT=%.6gn" % (name, o.lower(), t))
            samples.append((k, o, name))
    L += [".tran 5p %gn" % tstop, ".end"]
    deck = os.path.join(d, "%s.cir" % tag)
    with open(deck, "w") as f:
        f.write("\n".join(L) + "\n")
    spiceinit(d)
    log = os.path.join(d, "%s.ngspice.log" % tag)
    rc, txt = run(["ngspice", "-b", deck], d, log)
    vals = {}
    for m in re.finditer(r"^(s\d+_\w+)\s*=\s*([-+0-9.eE]+)", txt, re.M):
        vals[m.group(1)] = float(m.group(2))
    missing = [n for _, _, n in samples if n not in vals]
    if missing:
        raise FlowError("ngspice gave no value for %d samples (%s; log %s)" % (len(missing), missing[:3], log))
    res = {}
    for k, o, n in samples:
        res[(k, o)] = vals[n]
    return res, vdd


def verilog_sim(cell, ins, outs, period, rows, d, tag, model=None):
    model = model or os.path.join(ROOT, "cells", cell, cell + ".v")
    need_file(model, what="Verilog model")
    tb = os.path.join(d, "%s_tb.v" % tag)
    L = ["`timescale 1ns/1ps", "module tb;"]
    L += ["  reg %s;" % p for p in ins]
    L += ["  wire %s;" % p for p in outs]
    L.append("  %s dut (%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
    L.append("  initial begin")
    for k, r in enumerate(rows):
        L.append("    " + " ".join("%s = 1'b%d;" % (p, v) for p, v in zip(ins, r)))
        L.append("    #%g;" % (0.9 * period))
        L.append('    $display("S %d %s", %s);' % (k, " ".join(["%b"] * len(outs)), ", ".join(outs)))
        L.append("    #%g;" % (0.1 * period))
    L += ["    $finish;", "  end", "endmodule"]
    with open(tb, "w") as f:
        f.write("\n".join(L) + "\n")
    exe = os.path.join(d, "%s.vvp" % tag)
    if os.path.exists(exe):
        os.remove(exe)
    rc, txt = run(["iverilog", "-g2012", "-o", exe, tb, model], d, os.path.join(d, tag + ".iverilog.log"))
    if rc != 0 or not os.path.isfile(exe):
        raise FlowError("iverilog failed on %s: %s" % (model, txt.strip()[:300]))
    rc, txt = run(["vvp", "-n", exe], d, os.path.join(d, tag + ".vvp.log"))
    res = {}
    for m in re.finditer(r"^S (\d+) (.*)$", txt, re.M):
        for o, v in zip(outs, m.group(2).split()):
            res[(int(m.group(1)), o)] = v
    if len(res) != len(rows) * len(outs):
        raise FlowError("Verilog model gave %d of %d samples" % (len(res), len(rows) * len(outs)))
    return res


def compare(cell, corner, outs, rows, vs, vdd, model):
    """Return a list of problems: logic mismatch, swing violation, X after a defined value."""
    bad = []
    known = {o: False for o in outs}
    for k in range(len(rows)):
        for o in outs:
            v = vs[(k, o)]
            m = model[(k, o)].lower()
            if m not in ("0", "1"):
                if known[o]:
                    bad.append("row %d %s: model gives %s after a defined value" % (k, o, m))
                continue
            known[o] = True
            logic = 1 if v > vdd / 2 else 0
            if logic != int(m):
                bad.append("row %d %s: extracted %.3f V, model %s" % (k, o, v, m))
            elif not (v < SWING * vdd or v > (1 - SWING) * vdd):
                bad.append("row %d %s: %.3f V outside %d %% of a rail" % (k, o, v, SWING * 100))
    for o in outs:
        if not known[o]:
            bad.append("%s never defined by the model" % o)
    return bad


def swing_gate(vdd=1.8):
    """compare()'s band just past and just inside: an output 1.1 x SWING x VDD from its rail (with
    the right logic level) is a problem, 0.9 x is not; each rail. Returns problems of the gate."""
    bad = []
    for m, rail in (("0", 0.0), ("1", vdd)):
        for f in (1.1, 0.9):
            v = rail + (f if m == "0" else -f) * SWING * vdd
            got = compare("gate", "tt", ["Y"], [[0]], {(0, "Y"): v}, vdd, {(0, "Y"): m})
            if bool(got) != (f > 1):
                bad.append("swing gate: output %s at %.3f V (%.1f x the band) %s" % (
                    m, v, f, "passed" if f > 1 else "failed"))
    return bad


def sim(cell, corner, d=None, netlist=None, model=None, tag=None, stim=None):
    d = d or celldir(cell)
    tag = tag or "sim_" + corner
    ins, outs, period, rows = read_stim(cell, stim)
    netlist = netlist or rc_extract(cell, d)
    vs, vdd = spice_sim(cell, corner, netlist, ins, outs, period, rows, d, tag)
    mv = verilog_sim(cell, ins, outs, period, rows, d, tag, model)
    bad = compare(cell, corner, outs, rows, vs, vdd, mv)
    return bad, len(rows)


def sim_cmd(cell, corner, stim=None):
    if corner not in CORNERS:
        raise FlowError("unknown corner %s (have %s)" % (corner, " ".join(CORNERS)))
    bad, n = sim(cell, corner, stim=stim, tag=None if stim is None else "simx_" + corner)
    bad += swing_gate(CORNERS[corner]["vdd"])
    if bad:
        print("\n".join(bad[:20]))
        raise FlowError("SIM FAIL %s %s: %d problems" % (cell, corner, len(bad)))
    print("SIM PASS %s %s: %d vectors, extracted R+C equals the Verilog model, swing within %d %% "
          "(gate: 1.1 x the band off a rail fails, 0.9 x passes)" % (cell, corner, n, SWING * 100))


LIMITS = os.path.join(ROOT, "tests", "cases", "known_limits.txt")


def problem_key(text):
    """'row 5 Y: 1.600 V outside 10 % of a rail' -> '5 Y band'; '... extracted 0.7 V, model 1' -> logic."""
    m = re.match(r"row (\d+) (\S+): (.*)$", text)
    if not m:
        return text
    kind = "band" if "outside" in m.group(3) else "logic" if "extracted" in m.group(3) else m.group(3)
    return "%s %s %s" % (m.group(1), m.group(2), kind)


def limits():
    """Known limits (README "Known limits"): each line a stimulus on which the sim check must report
    exactly the listed problems (row, output, band = outside 10 % of a rail but the right logic level,
    logic = the wrong level), no more and no fewer: the limit the README states is measured, and a
    mended cell (or a worse one) fails here until the README and this list say so."""
    need_file(LIMITS, what="known-limits list")
    bad, n = [], 0
    for k, line in enumerate(open(LIMITS), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 4 or f[1] not in CORNERS:
            raise FlowError("%s:%d: want 'cell | corner | stimulus | row OUT band|logic ; ...'" % (LIMITS, k))
        cell, corner, stim, want = f
        stim = os.path.normpath(os.path.join(ROOT, stim))
        need_file(stim, what="stimulus of a known limit (../shared must sit beside the clone)")
        want = sorted(set(" ".join(w.split()) for w in want.split(";") if w.strip()))
        got, rows = sim(cell, corner, stim=stim, tag="limit%d_%s" % (k, corner))
        got = sorted(set(problem_key(g) for g in got))
        n += 1
        same = got == want
        print("%-5s known limit %s %s %s: %s" % ("PASS" if same else "FAIL", cell, corner,
              os.path.relpath(stim, ROOT), "; ".join(got) or "no problem"), flush=True)
        if not same:
            bad.append("%s %s %s: expected [%s], got [%s]" % (cell, corner, os.path.relpath(stim, ROOT),
                                                          "; ".join(want), "; ".join(got)))
    if not n:
        raise FlowError("%s lists no limit" % LIMITS)
    if bad:
        raise FlowError("KNOWN LIMITS FAIL: " + " | ".join(bad))
    print("KNOWN LIMITS PASS: %d stimuli show exactly the limits the README states" % n)


# ---------------------------------------------------------------- abutment array
def euler_sequence(names):
    """A walk in which every unordered pair of names is adjacent at least once."""
    n = len(names)
    if n == 1:
        return list(names)
    adj = {i: set(j for j in range(n) if j != i) for i in range(n)}
    odd = [i for i in range(n) if len(adj[i]) % 2]
    extra = []
    for a, b in zip(odd[2::2], odd[3::2]):   # pair up odd vertices but two (path ends)
        extra.append((a, b))
    multi = {i: list(adj[i]) for i in range(n)}
    for a, b in extra:
        multi[a].append(b)
        multi[b].append(a)
    start = odd[0] if odd else 0
    stack, path = [start], []
    while stack:
        v = stack[-1]
        if multi[v]:
            u = multi[v].pop()
            multi[u].remove(v)
            stack.append(u)
        else:
            path.append(stack.pop())
    return [names[i] for i in path[::-1]]


def tap_row(pool, w, min_width):
    """A row of kit taps with one item between each pair (every point of the row within half an item
    of a tap), padded with kit fill_8 until it is at least min_width long."""
    seq = [TAP]
    x = SITE
    for item in pool:
        seq += [item, TAP]
        x += w[item if isinstance(item, str) else item[0]] + SITE
    while x < min_width:
        seq += [FILL, TAP]
        x += w[FILL] + SITE
    return seq


def array():
    """Abutment array. Middle row: every cell beside itself and mirrored in X, then a walk in which
    every pair of cells (ours and the kit's inv_1 and dfxtp_1) is adjacent, taps only at the ends.
    Above it a row flipped to share VPWR, below it a row flipped to share VGND: taps with one cell
    (ours mirrored or not, kit cells) between each pair. Magic's latch-up rules (LU.2/LU.3) take the
    taps of a row that shares the well, so the outer rows' taps serve the middle row, whose pairs of
    wide cells could not sit between taps of their own 14 um apart."""
    cl = cells()
    d = os.path.join(BUILD, "array")
    os.makedirs(d, exist_ok=True)
    for c in cl:
        need_file(os.path.join(celldir(c), c + ".mag"), what="built cell (run make first)")
    kit = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
    w = {c: cell_width(c) for c in cl + kit + [TAP, FILL]}
    wid = lambda seq: [w[s if isinstance(s, str) else s[0]] for s in seq]
    mid = [TAP]
    for c in cl:
        mid += [c, (c, "FN"), c]
    mid += euler_sequence(cl + kit) + [TAP]
    width = sum(wid(mid))
    top_row = tap_row([(c, "FN") for c in cl] + kit, w, width)
    bot_row = tap_row(cl + kit + [(c, "FN") for c in cl], w, width)
    top = "abut_array"
    rows = [(0, False, mid, wid(mid)), (H, True, top_row, wid(top_row)), (-H, True, bot_row, wid(bot_row))]
    write_arrangement(os.path.join(d, top + ".mag"), top, rows)
    gds = os.path.join(d, top + ".gds")
    paths = [celldir(c) for c in cl]
    n, errs = magic_drc(top, d, paths, "array")
    write_arrangement_gds(gds, top, rows, paths)
    cats = klayout_drc(gds, top, d, "array")
    msg = "abutment array (%d + %d + %d instances, %.2f um): Magic drc(full) %d, KLayout %d" % (
        len(mid), len(top_row), len(bot_row), width, n, len(cats))
    with open(os.path.join(d, "array.txt"), "w") as f:
        f.write(msg + "\n" + "\n".join(errs[:100]) + "\n" + "\n".join(cats[:100]) + "\n")
    if n or cats:
        print("\n".join(errs[:10] + cats[:10]))
        raise FlowError("ARRAY FAIL " + msg)
    print("ARRAY PASS " + msg)


# ---------------------------------------------------------------- report
def transistor_count(cell):
    n = 0
    for line in open(os.path.join(ROOT, "cells", cell, cell + ".spice")):
        if re.match(r"^\s*[XxMm]\S*\s.*sky130_fd_pr__[np]fet", line):
            n += 1
    return n


REPORTS = ("cells.md", "timing.md", "sensitivity.md", "seu_tt.md", "seu_ss.md", "seu_ff.md")


def report_problems(txt, fresh_cells, ffs):
    """txt: {report name: text}. Problems: cells.md not equal to what `report` writes now; a
    flip-flop (a cell with a storage-node list) without its row in the timing, sensitivity or an
    upset report (an upset report's row may say why it was not struck); use case 2 undecided."""
    bad = []
    if txt["cells.md"] != fresh_cells:
        bad.append("reports/cells.md differs from what `make report` writes from the current cells")
    for r in REPORTS[1:]:
        for c in ffs:
            if not re.search(r"^\| %s \|" % re.escape(c), txt[r], re.M):
                bad.append("reports/%s has no row for %s" % (r, c))
    acc = re.findall(r"^- (tt|ss): \|rise - fall\| .*: (PASS|FAIL)$", txt["timing.md"], re.M)
    if sorted(k for k, v in acc) != ["ss", "tt"]:
        bad.append("reports/timing.md does not decide use case 2's acceptance at tt and ss")
    return bad


def report_check():
    """The committed reports against the cells (report_problems); shown to catch damaged copies:
    a row gone from cells.md, a flip-flop's row gone from timing.md and from seu_ss.md, use case
    2 left pending. (The numbers of the timing, sensitivity and upset reports take hours to
    remake: `make timing`, `make sensitivity`, `make seu`.)"""
    txt = {}
    for r in REPORTS:
        p = os.path.join(ROOT, "reports", r)
        need_file(p, what="committed report")
        txt[r] = open(p).read()
    out = os.path.join(ROOT, "reports", "cells.md")
    try:
        report()
        fresh = open(out).read()
    finally:
        open(out, "w").write(txt["cells.md"])
    ffs = [c for c in cells() if os.path.isfile(os.path.join(ROOT, "tests", "cases", c + ".seu"))]
    bad = report_problems(txt, fresh, ffs)
    if bad:
        raise FlowError("REPORT CHECK FAIL: " + "; ".join(bad))
    last = ffs[-1]
    for what, r, f in (("a row gone from cells.md", "cells.md", lambda t: "\n".join(t.splitlines()[:-1]) + "\n"),
                       ("%s's row gone from timing.md" % last, "timing.md",
                        lambda t: re.sub(r"^\| %s \|.*\n" % re.escape(last), "", t, flags=re.M)),
                       ("%s's row gone from seu_ss.md" % last, "seu_ss.md",
                        lambda t: re.sub(r"^\| %s \|.*\n" % re.escape(last), "", t, flags=re.M)),
                       ("use case 2 pending", "timing.md", lambda t: t.replace(": PASS\n", ": pending\n"))):
        dmg = dict(txt)
        dmg[r] = f(txt[r])
        if dmg[r] == txt[r] or not report_problems(dmg, fresh, ffs):
            raise FlowError("REPORT CHECK missed a damaged copy: %s" % what)
        print("REPORT CHECK damaged copy (%s) CAUGHT" % what)
    print("REPORT CHECK PASS: reports/cells.md current; timing, sensitivity and upset reports name "
          "every flip-flop (%d); use case 2 decided at tt and ss" % len(ffs))


def report():
    rows = []
    for c in cells():
        mag = os.path.join(celldir(c), c + ".mag")
        need_file(mag, what="built cell (run make first)")
        w = cell_width(c)
        a = w * H
        rows.append("| %s | %.2f | %.2f | %d | %d | %.2f |" % (
            c, w, a, round(w / SITE), transistor_count(c), a / DFXTP_AREA))
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    out = os.path.join(ROOT, "reports", "cells.md")
    with open(out, "w") as f:
        f.write("# Stoicell cells: area\n\nMeasured on the cells built from source by `make` "
                "(FIXED_BBOX of the Magic layout). Height 2.72 um; site 0.46 um. Ratio to "
                "sky130_fd_sc_hd__dfxtp_1 (7.36 x 2.72 = 20.02 um2). Transistors counted in the "
                "hand reference netlist (equal to the layout: LVS).\n\n"
                "| cell | width (um) | area (um2) | sites | transistors | area / dfxtp_1 |\n"
                "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    print("wrote %s (%d cells)" % (out, len(rows)))


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    cmd = argv[1]
    t0 = time.time()
    try:
        need_env()
        if cmd == "check-env":
            print("environment OK: magic, netgen, ngspice, klayout, iverilog, %s" % PDK)
        elif cmd == "cells":
            print(" ".join(cells()))
        elif cmd == "build":
            build(argv[2]); print("BUILD OK %s (%.2f um wide)" % (argv[2], cell_width(argv[2])))
        elif cmd == "drc":
            drc(argv[2])
        elif cmd == "lvs":
            lvs_cmd(argv[2])
        elif cmd == "sim":
            if len(argv) not in (4, 6) or (len(argv) == 6 and argv[4] != "--stim"):
                raise FlowError("usage: flow.py sim CELL CORNER [--stim FILE]")
            sim_cmd(argv[2], argv[3], os.path.abspath(argv[5]) if len(argv) == 6 else None)
        elif cmd == "limits":
            limits()
        elif cmd == "array":
            array()
        elif cmd == "pinaccess":
            cl = argv[2:] or cells()
            bad = pin_access({c: os.path.join(ROOT, "cells", c, c + ".lef") for c in cl})
            if bad:
                raise FlowError("PIN ACCESS FAIL: OpenROAD finds no access point for %s" % ", ".join(bad))
            print("PIN ACCESS PASS: OpenROAD reaches every signal pin of %d cells, as drawn and flipped" % len(cl))
            # the check must be able to fail: the same LEF of celem2_1 with met1 OBS laid over pin A
            src = os.path.join(ROOT, "cells", "stoicell__celem2_1", "stoicell__celem2_1.lef")
            dmg = os.path.join(BUILD, "pinaccess", "damaged", "stoicell__celem2_1.lef")
            os.makedirs(os.path.dirname(dmg), exist_ok=True)
            txt = open(src).read()
            m = re.search(r"PIN A\n(.*?)END A\n", txt, re.S)
            rects = re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", m.group(1))
            cover = "".join("      RECT %s %s %s %s ;\n" % r for r in rects)
            txt = txt.replace("  OBS\n", "  OBS\n      LAYER met1 ;\n" + cover, 1)
            open(dmg, "w").write(txt)
            bad = pin_access({"stoicell__celem2_1": dmg}, tag="pins_damaged")
            if not any("/A of" in b for b in bad):
                raise FlowError("pin access check missed met1 OBS laid over pin A (damaged LEF %s)" % dmg)
            print("PIN ACCESS damaged LEF (met1 OBS over celem2_1/A) CAUGHT: %s" % ", ".join(bad))
        elif cmd == "damaged":
            sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
            import damaged
            damaged.main()
        elif cmd == "report":
            report_check() if argv[2:] == ["--check"] else report()
        else:
            print(__doc__)
            return 2
    except Exception as e:          # FlowError, also as raised through 'import flow' (damaged.py)
        if type(e).__name__ != "FlowError":
            raise
        die(str(e))
    print("[time] %s %s: %.1f s" % (cmd, " ".join(argv[2:]), time.time() - t0), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
