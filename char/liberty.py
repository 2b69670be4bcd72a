#!/usr/bin/env python3
"""Liberty libraries of the Stoicell cells, written from our own ngspice runs on the Magic R+C
extraction of each cell (char/characterize.py), one file per corner: char/lib/stoicell__<corner>.lib.

usage: liberty.py gen [--corners tt,ss,ff] [--cells a,b] [--jobs N] [--out DIR]
           characterize (build/char/data/<corner>/<cell>.json) and write the libraries
       liberty.py write [--corners ...] [--out DIR]     libraries from the JSON already there
       liberty.py update --cells a,b [--jobs N]          characterize only these cells; every other
                                                        cell's block is kept from char/lib/ (the blocks
                                                        are independent: the same bytes as a full gen
                                                        when those cells did not change)
       liberty.py compare [--corners ...] [--jobs N]    make test's check: every cell of every corner
                                                        regenerated on the stated subset (characterize.
                                                        SUBSET_*), written by this writer with the entries
                                                        outside the subset taken from the committed file;
                                                        the text must equal char/lib/ (header included)
       liberty.py compare --full [...]                  the whole characterization into build/char/regen/
                                                        and require equality with char/lib/
       liberty.py sta [FILES]                           OpenSTA reads each file with no warning and
                                                        names every flip-flop's clock edge right
"""
import json
import multiprocessing
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402
import cellspec  # noqa: E402

LIBDIR = os.path.join(HERE, "lib")
WORK = os.path.join(ROOT, "build", "char")
CORNER_NAME = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
LIBNAME = "stoicell"
NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9


def lib_path(corner, d=LIBDIR):
    return os.path.join(d, "%s__%s.lib" % (LIBNAME, CORNER_NAME[corner]))


def data_path(corner, cell):
    return os.path.join(WORK, "data", corner, cell + ".json")


# ---------------------------------------------------------------- characterization jobs
def _build(cell):
    """The cell built and R+C extracted once (build/char/cells/<cell>/), for every corner and part."""
    d = os.path.join(WORK, "cells", cell)
    try:
        flow.build(cell, out=d)
        return cell, flow.rc_extract(cell, d), None
    except FlowError as e:
        return cell, None, str(e)


def _job(args):
    cell, corner, part, net = args
    import characterize
    lines = []
    t0 = time.time()
    c0 = time.process_time()
    name = "%s %s%s" % (cell, corner, "" if part is None else " " + "_".join(str(x) for x in part))
    try:
        d = characterize.characterize(cell, corner, os.path.join(WORK, "work_" + corner),
                                      netlist=net, log=lambda s: lines.append(s), part=part,
                                      celldir=os.path.dirname(net))
    except FlowError as e:
        return cell, corner, part, None, "\n".join(lines + ["ERROR: " + str(e)]), time.time() - t0
    lines.append("[cpu] characterize %s: %.1f s cpu" % (name, time.process_time() - c0))
    return cell, corner, part, d, "\n".join(lines), time.time() - t0


# ---------------------------------------------------------------- subset regeneration (make test)
def cell_text(txt, cell):
    """The committed block of one cell: its lines from '    cell ("X")' to its closing brace."""
    m = re.search(r'^    cell \("%s"\) \{$' % re.escape(cell), txt, re.M)
    if not m:
        return None
    e = re.search(r"^    \}$", txt[m.start():], re.M)
    return txt[m.start():m.start() + e.end()].split("\n")


def _rows(group, name, scale):
    g = group.one(name) if group is not None else None
    return None if g is None else [[x / scale for x in r] for r in g.table()[2]]


def _fill(dst, src, what):
    """None entries of dst (list or list of lists) from src (same shape)."""
    if src is None:
        raise FlowError("the committed Liberty has no %s (structure differs)" % what)
    if len(src) != len(dst):
        raise FlowError("the committed %s has another size" % what)
    for i, x in enumerate(dst):
        if isinstance(x, list):
            _fill(x, src[i], what)
        elif x is None:
            dst[i] = src[i]


def committed_constraints(lc, edge):
    d = lc.one("pin", "D")
    out = {}
    for kind in ("setup", "hold"):
        t = [g for g in (d.sub("timing") if d else []) if g.attrs.get("timing_type") == "%s_%s" % (kind, edge)]
        for dd in ("rise", "fall"):
            out["%s_%s" % (kind, dd)] = _rows(t[0] if t else None, "%s_constraint" % dd, NS)
            if out["%s_%s" % (kind, dd)] is None:
                raise FlowError("%s: the committed Liberty has no %s_%s %s table" % (lc.args[0], kind, edge, dd))
    return out


def fill_from_lib(d, lc):
    """Entries left None by a subset characterization, from the committed cell group lc."""
    def tgroups(out, pin):
        p = lc.one("pin", out)
        t = [g for g in (p.sub("timing") if p else []) if g.attrs.get("related_pin") == pin
             and g.attrs.get("timing_type") not in ("min_pulse_width",)]
        ip = [g for g in (p.sub("internal_power") if p else []) if g.attrs.get("related_pin") == pin]
        return (t[0] if t else None), (ip[0] if ip else None)
    for g in d["timing"]:
        t, ip = tgroups(g["out"], g["pin"])
        for e in ("rise", "fall"):
            if not g.get(e):
                continue
            what = "%s->%s %s" % (g["pin"], g["out"], e)
            _fill(g[e]["delay"], _rows(t, "cell_" + e, NS), "cell_%s of %s" % (e, what))
            _fill(g[e]["trans"], _rows(t, e + "_transition", NS), "%s_transition of %s" % (e, what))
            if not g.get("partner_of"):
                _fill(g[e]["energy"], _rows(ip, e + "_power", PJ), "%s_power of %s" % (e, what))

    def pin_power(pin):
        p = lc.one("pin", pin)
        ip = [g for g in (p.sub("internal_power") if p else []) if "related_pin" not in g.attrs]
        return ip[0] if ip else None
    if d["kind"] == "ff":
        for key, pin in (("clk_power", "CLK"), ("d_power", "D")):
            ip = pin_power(pin)
            for e in ("rise", "fall"):
                r = _rows(ip, e + "_power", PJ)
                _fill(d[key][e], r and r[0], "%s internal power of %s" % (e, pin))
    else:
        for p, h in d["hidden"].items():
            ip = pin_power(p)
            for e in ("rise", "fall"):
                r = _rows(ip, e + "_power", PJ)
                _fill(h[e], r and r[0], "%s internal power of %s" % (e, p))


# The regeneration re-extracts the GDS, and Magic's extraction of one GDS is not bit-identical from
# run to run: a capacitor of hrlpffb_1 came out 0.01918 fF in one run and 0.01919 fF in another
# (the rounding of a value on the edge of its last digit). That moved HRLPFF's leakage states by up
# to 1.2e-4 relative (their floating master nodes drift through the 20 us dwell), every other
# number by less than its last digit. So numbers are compared to REL_TOL of their size (or ABS_TOL,
# two units of the last written digit, near 0); the text around them must be equal.
REL_TOL = 1e-3
ABS_TOL = 2.5e-6                 # two units of the last written digit (1e-6), with room for float rounding
NUMBER = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?")


def same_line(x, y):
    """x and y (Liberty lines) equal but for numbers within REL_TOL / ABS_TOL."""
    if x == y:
        return True
    if NUMBER.sub("#", x) != NUMBER.sub("#", y):
        return False
    for a, b in zip(NUMBER.findall(x), NUMBER.findall(y)):
        a, b = float(a), float(b)
        if abs(a - b) > max(ABS_TOL, REL_TOL * max(abs(a), abs(b))):
            return False
    return True


def same_line_gates():
    """The compare gate just past and just inside its limits, each regime and side: a number of a
    line (one of size about 0.5, one near 0) moved 1.1 x the limit from the regenerated one must
    differ, 0.9 x must not. Returns problems."""
    bad = []
    for v, what in ((0.579323, "relative (1e-3 of the size)"), (0.000001, "absolute (2.5e-6 near 0)")):
        lim = max(ABS_TOL, REL_TOL * abs(v))
        for f in (1.1, -1.1, 0.9, -0.9):
            w = v + f * lim
            # the limit is taken of the larger of the two sizes: solve for the moved number
            if abs(w) * REL_TOL > ABS_TOL:
                w = v * (1 + f * REL_TOL) if f > 0 else v / (1 - f * REL_TOL)
            x = '"0.100000, %.6f, 0.200000", \\' % v
            y = '"0.100000, %.9f, 0.200000", \\' % w
            if same_line(x, y) != (abs(f) < 1):
                bad.append("the compare gate, %s: a number %+.1f x the limit off %s" % (
                    what, f, "passed" if abs(f) > 1 else "failed"))
    return bad


def _subset_job(args):
    cell, corner, committed = args
    import characterize
    import libparse
    lines = []
    t0, c0 = time.time(), time.process_time()
    try:
        txt = open(committed).read()
        old = cell_text(txt, cell)
        if old is None:
            raise FlowError("%s is not in %s" % (cell, os.path.relpath(committed, ROOT)))
        lc = libparse.parse("\n".join(old)).one("cell")
        sub = {"points": characterize.SUBSET_POINTS, "cpoint": characterize.SUBSET_CPOINT, "known": None}
        if cellspec.clock_edge(cell):
            sub["known"] = committed_constraints(lc, cellspec.clock_edge(cell))
        d = characterize.characterize(cell, corner, os.path.join(WORK, "subset_" + corner),
                                      log=lambda s: lines.append(s), subset=sub)
        fill_from_lib(d, lc)
        w = W()
        w.ind = 1
        (cell_ff if d["kind"] == "ff" else cell_nonff)(w, d, characterize)
        diffs = []
        sd = os.path.join(WORK, "subset_" + corner)
        os.makedirs(sd, exist_ok=True)
        with open(os.path.join(sd, cell + ".lib"), "w") as f:
            f.write("\n".join(w.lines) + "\n")
        new = "\n".join(w.lines).split("\n")      # a table's values() rows are one element of w.lines
        if len(new) != len(old) or not all(same_line(x, y) for x, y in zip(new, old)):
            for k, (x, y) in enumerate(zip(new, old)):
                if not same_line(x, y):
                    diffs.append("  %s line %d: committed %r, regenerated %r" % (cell, k + 1, y.strip()[:90], x.strip()[:90]))
                    if len(diffs) > 5:
                        break
            if len(new) != len(old):
                diffs.append("  %s: %d lines committed, %d regenerated" % (cell, len(old), len(new)))
    except FlowError as e:
        lines.append("ERROR: " + str(e))
        diffs = ["  %s %s: %s" % (cell, corner, e)]
    lines.append("[cpu] subset %s %s: %.1f s cpu" % (cell, corner, time.process_time() - c0))
    return cell, corner, diffs, "\n".join(lines), time.time() - t0


def compare_subset(corners, cells, jobs, lib=None, explicit=False):
    """make test's Liberty check (see the usage). Returns a list of differences. lib: a file to
    check instead of the committed one (one corner; damaged copies)."""
    import characterize
    bad = []
    todo = []
    for k in corners:
        path = lib or lib_path(k)
        if not os.path.isfile(path):
            bad.append("%s missing (committed file)" % path)
            continue
        txt = open(path).read()
        have = re.findall(r'^    cell \("([^"]+)"\)', txt, re.M)
        if (have != list(cells)) if not explicit else any(c not in have for c in cells):
            bad.append("%s: cells %s, expected every cell with a stimulus, in order: %s" % (
                os.path.relpath(path, ROOT), have, list(cells)))
        w = W()
        header(w, k, characterize)
        hdr = "\n".join(w.lines).split("\n")
        if txt.split("\n")[:len(hdr)] != hdr:
            bad.append("%s: the library header differs from the writer's" % os.path.relpath(path, ROOT))
        todo += [(c, k, path) for c in cells if c in have]
    order = {x: i for i, x in enumerate(job_order(cells, corners))}
    todo.sort(key=lambda x: order[(x[0], x[1])])
    t0 = time.time()
    ctx = multiprocessing.get_context("fork")
    with ctx.Pool(jobs, maxtasksperchild=1) as pool:
        for cell, corner, diffs, log, dt in pool.imap_unordered(_subset_job, todo):
            print(log, flush=True)
            print("[time] subset %s %s: %.1f s%s" % (cell, corner, dt, "" if not diffs else " DIFFERS"), flush=True)
            if diffs:
                bad.append("%s %s differs from the regenerated subset:" % (cell, corner))
                bad += diffs
    print("[time] subset regeneration of %d cells x %d corners: %.1f s (%d jobs)"
          % (len(cells), len(corners), time.time() - t0, jobs), flush=True)
    return bad


def order_cells(cells):
    """Flip-flops first (the longest jobs), then the rest: keeps two workers busy to the end."""
    ff = [c for c in cells if cellspec.clock_edge(c)]
    return ff + [c for c in cells if c not in ff]


def cell_size(cell):
    """Transistor count of the hand reference netlist: a cost estimate that orders the jobs."""
    p = os.path.join(ROOT, "cells", cell, cell + ".spice")
    return sum(1 for l in open(p) if re.match(r"^\s*[XxMm]\S*\s.*sky130_fd_pr__", l)) if os.path.isfile(p) else 0


def job_order(cells, corners):
    """The longest jobs first (flip-flops, larger first; ss before tt before ff) so that the last
    job to start is a short one; the results do not depend on the order."""
    rank = {"ss": 0, "tt": 1, "ff": 2}
    return sorted(((c, k) for k in corners for c in cells),
                  key=lambda x: (not cellspec.clock_edge(x[0]), -cell_size(x[0]), rank.get(x[1], 3), x[0]))


# Results of finished jobs (a flip-flop part, a cell at a corner), so that an interrupted `gen`
# resumes: keyed by the canonical netlist, every source that decides the numbers, the cell's
# stimulus/.seu/Verilog, the corner and the part. `compare` never reads it.
CACHE = os.environ.get("STOICELL_CHAR_CACHE", os.path.join(WORK, "cache"))


def cache_key(cell, net, corner, part):
    import bench
    import hashlib
    h = hashlib.sha1()
    files = [bench.canonical(net)] + [os.path.join(HERE, f) for f in ("characterize.py", "bench.py", "cellspec.py")]
    files += [os.path.join(ROOT, "seu", "ngshared.py"), os.path.join(ROOT, "scripts", "flow.py")]
    files += [os.path.join(ROOT, "tests", "cases", cell + x) for x in (".stim", ".seu")]
    files += [os.path.join(ROOT, "cells", cell, cell + ".v")]
    for f in files:
        h.update(f.encode())
        txt = open(f, "rb").read() if os.path.isfile(f) else b"-"
        if f.endswith(".v"):            # specify.py rewrites the delay numbers: not an input
            txt = re.sub(rb"(?ms)^\s*specify\b.*?^\s*endspecify\b", b"specify", txt)   # the block, not a comment
        h.update(txt)
    h.update(repr((cell, corner, part)).encode())
    return h.hexdigest()


def generate(corners, cells, jobs):
    """Every (cell, corner) characterized; a flip-flop as its characterize.FF_PARTS, each part in
    its own process (the longest job is then one CLK->Q row or one setup/hold table, not a whole
    flip-flop), merged into the same data as one run."""
    import characterize
    t0 = time.time()
    fails = []
    ctx = multiprocessing.get_context("fork")
    nets = {}
    with ctx.Pool(jobs) as pool:
        for cell, net, err in pool.imap_unordered(_build, sorted(cells)):
            if err:
                raise FlowError("%s: %s" % (cell, err))
            nets[cell] = net
    print("[time] build and R+C extraction of %d cells: %.1f s" % (len(cells), time.time() - t0), flush=True)
    todo = []
    got = {}
    keys = {}
    n_cached = 0

    def finish(cell, corner, part, d):
        got.setdefault((cell, corner), []).append(d)
        n = len(characterize.FF_PARTS) if part is not None else 1
        if len(got[(cell, corner)]) == n:
            dd = characterize.merge_parts(got[(cell, corner)]) if part is not None else d
            p = data_path(corner, cell)
            os.makedirs(os.path.dirname(p), exist_ok=True)
            with open(p, "w") as f:
                json.dump(dd, f, indent=0, sort_keys=True)
    for cell, corner in job_order(cells, corners):
        parts = characterize.FF_PARTS if cellspec.clock_edge(cell) else [None]
        for p in parts:
            k = cache_key(cell, nets[cell], corner, p)
            keys[(cell, corner, None if p is None else tuple(p))] = k
            c = os.path.join(CACHE, k + ".json")
            if os.path.isfile(c):
                finish(cell, corner, p, json.load(open(c)))
                n_cached += 1
            else:
                todo.append((cell, corner, p, nets[cell]))
    if n_cached:
        print("%d jobs taken from the cache %s (same netlist, sources and corner)" % (n_cached, CACHE), flush=True)
    with ctx.Pool(jobs, maxtasksperchild=1) as pool:      # one libngspice per process
        for cell, corner, part, d, log, dt in pool.imap_unordered(_job, todo):
            print(log, flush=True)
            print("[time] characterize %s %s%s: %.1f s" % (cell, corner, "" if part is None else " " + str(part), dt), flush=True)
            if d is None:
                fails.append((cell, corner, part))
                continue
            os.makedirs(CACHE, exist_ok=True)
            cf = os.path.join(CACHE, keys[(cell, corner, None if part is None else tuple(part))] + ".json")
            with open(cf + ".tmp", "w") as f:
                json.dump(d, f, sort_keys=True)
            os.replace(cf + ".tmp", cf)          # never a half-written entry
            finish(cell, corner, part, d)
    if fails:
        raise FlowError("characterization failed: %s" % fails)
    print("[time] characterization of %d cells x %d corners: %.1f s (%d jobs)"
          % (len(cells), len(corners), time.time() - t0, jobs), flush=True)


# ---------------------------------------------------------------- Liberty text
def fmt(x):
    s = "%.6f" % x
    return "0.000000" if s == "-0.000000" else s


def vals_1d(v, scale):
    return '"%s"' % ", ".join(fmt(x * scale) for x in v)


def vals_2d(rows, scale, ind):
    return (", \\\n" + ind).join('"%s"' % ", ".join(fmt(x * scale) for x in r) for r in rows)


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, s):
        self.lines.append("    " * self.ind + s)

    def open(self, s):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, name, tmpl, idx1, rows, scale, idx2=None):
        self.open("%s (\"%s\")" % (name, tmpl))
        self('index_1(%s);' % vals_1d(idx1, NS))
        if idx2 is not None:
            self('index_2(%s);' % vals_1d(idx2, PF if tmpl.startswith(("delay", "energy")) else NS))
            self('values(%s);' % vals_2d(rows, scale, "    " * self.ind + "       "))
        else:
            self('values(%s);' % vals_1d(rows, scale))
        self.close()


def header(w, corner, C):
    cfg = flow.CORNERS[corner]
    name = "%s__%s" % (LIBNAME, CORNER_NAME[corner])
    w.open('library ("%s")' % name)
    w('/* Stoicell radiation-hardened cells, %s: written by char/liberty.py from ngspice runs on */' % CORNER_NAME[corner])
    w('/* the Magic R+C extraction of each cell (sky130 %s models, %g C, %g V). Do not edit. */'
      % (cfg["lib"], cfg["temp"], cfg["vdd"]))
    w('technology ("cmos");')
    w('delay_model : "table_lookup";')
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1mA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1nW";')
    w('capacitive_load_unit (1, "pf");')
    w('revision : 1;')
    w('nom_process : 1;')
    w('nom_temperature : %g;' % cfg["temp"])
    w('nom_voltage : %g;' % cfg["vdd"])
    w.open('operating_conditions ("%s")' % CORNER_NAME[corner])
    w('process : 1;')
    w('temperature : %g;' % cfg["temp"])
    w('voltage : %g;' % cfg["vdd"])
    w('tree_type : "balanced_tree";')
    w.close()
    w('default_operating_conditions : "%s";' % CORNER_NAME[corner])
    for k in ("VPWR", "VPB"):
        w('voltage_map ("%s", %g);' % (k, cfg["vdd"]))
    for k in ("VGND", "VNB"):
        w('voltage_map ("%s", 0);' % k)
    for e in ("rise", "fall"):
        w('input_threshold_pct_%s : 50;' % e)
        w('output_threshold_pct_%s : 50;' % e)
        w('slew_lower_threshold_pct_%s : 20;' % e)
        w('slew_upper_threshold_pct_%s : 80;' % e)
    w('slew_derate_from_library : 1;')
    w('default_max_transition : %s;' % fmt(C.SLEWS[-1] * NS))
    w('default_input_pin_cap : 0;')
    w('default_output_pin_cap : 0;')
    w('default_inout_pin_cap : 0;')
    w('default_fanout_load : 1;')
    w('default_cell_leakage_power : 0;')
    w('default_leakage_power_density : 0;')
    w.open('lu_table_template ("delay_5x5")')
    w('variable_1 : input_net_transition;')
    w('variable_2 : total_output_net_capacitance;')
    w('index_1(%s);' % vals_1d(C.SLEWS, NS))
    w('index_2(%s);' % vals_1d(C.LOADS, PF))
    w.close()
    w.open('power_lut_template ("energy_5x5")')
    w('variable_1 : input_transition_time;')
    w('variable_2 : total_output_net_capacitance;')
    w('index_1(%s);' % vals_1d(C.SLEWS, NS))
    w('index_2(%s);' % vals_1d(C.LOADS, PF))
    w.close()
    w.open('power_lut_template ("energy_5")')
    w('variable_1 : input_transition_time;')
    w('index_1(%s);' % vals_1d(C.SLEWS, NS))
    w.close()
    w.open('lu_table_template ("constraint_3x3")')
    w('variable_1 : related_pin_transition;')
    w('variable_2 : constrained_pin_transition;')
    w('index_1(%s);' % vals_1d(C.CSLEWS, NS))
    w('index_2(%s);' % vals_1d(C.CSLEWS, NS))
    w.close()


def pg_pins(w):
    for name, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        w.open('pg_pin ("%s")' % name)
        w('pg_type : %s;' % typ)
        w('voltage_name : "%s";' % name)
        if name in ("VNB", "VPB"):
            w('physical_connection : device_layer;')
        else:
            w('related_bias_pin : "%s";' % ("VNB" if name == "VGND" else "VPB"))
        w.close()


def delay_tables(w, C, g):
    for e in ("rise", "fall"):
        if g.get(e):
            w.table("cell_%s" % e, "delay_5x5", C.SLEWS, g[e]["delay"], NS, C.LOADS)
            w.table("%s_transition" % e, "delay_5x5", C.SLEWS, g[e]["trans"], NS, C.LOADS)


def power_tables(w, C, g):
    for e in ("rise", "fall"):
        if g.get(e):
            w.table("%s_power" % e, "energy_5x5", C.SLEWS, g[e]["energy"], PJ, C.LOADS)


def input_pin(w, C, d, p, clock=False):
    cap = d["caps"][p]
    w.open('pin ("%s")' % p)
    w('direction : input;')
    w('related_power_pin : "VPWR";')
    w('related_ground_pin : "VGND";')
    if clock:
        w('clock : true;')
    w('capacitance : %s;' % fmt((cap["rise"] + cap["fall"]) / 2 * PF))
    w('rise_capacitance : %s;' % fmt(cap["rise"] * PF))
    w('fall_capacitance : %s;' % fmt(cap["fall"] * PF))
    w('max_transition : %s;' % fmt(C.SLEWS[-1] * NS))


def cell_common(w, d, C):
    cell = d["cell"]
    w.open('cell ("%s")' % cell)
    w('area : %s;' % fmt(d["width"] * flow.H))
    w('cell_footprint : "%s";' % cell)
    # a state whose output floats (clock-gated C-element disabled) can read a few pW below 0 (the
    # floating node drifting back into the supply): written as 0
    leak = [max(0.0, x["power"]) for x in d["leakage"]]
    w('cell_leakage_power : %s;' % fmt(sum(leak) / len(leak) * NW))
    for x, v in zip(d["leakage"], leak):
        w.open("leakage_power ()")
        w('when : "%s";' % x["when"])
        w('value : %s;' % fmt(v * NW))
        w.close()
    pg_pins(w)


def cell_nonff(w, d, C):
    cell_common(w, d, C)
    outs = d["outputs"]
    if d["kind"] == "state":
        for o in outs:
            node = "IQ" if len(outs) == 1 else "IQ_" + o
            w.open('statetable ("%s", "%s")' % (" ".join(d["inputs"]), node))
            w('table : "%s";' % (", \\\n" + "    " * w.ind + "         ").join(d["statetable"][o]))
            w.close()
            w.open('pin ("%s")' % node)
            w('direction : internal;')
            w('internal_node : "%s";' % node)
            w.close()
    for p in d["inputs"]:
        input_pin(w, C, d, p)
        h = d["hidden"].get(p)
        if h:
            w.open("internal_power ()")
            w.table("rise_power", "energy_5", C.SLEWS, h["rise"], PJ)
            w.table("fall_power", "energy_5", C.SLEWS, h["fall"], PJ)
            w.close()
        w.close()
    for o in outs:
        w.open('pin ("%s")' % o)
        w('direction : output;')
        w('related_power_pin : "VPWR";')
        w('related_ground_pin : "VGND";')
        if d["kind"] == "comb":
            w('function : "%s";' % d["functions"][o])
        else:
            w('state_function : "%s";' % ("IQ" if len(outs) == 1 else "IQ_" + o))
        w('max_capacitance : %s;' % fmt(C.LOADS[-1] * PF))
        w('max_transition : %s;' % fmt(C.SLEWS[-1] * NS))
        for g in d["timing"]:
            if g["out"] != o:
                continue
            w.open("timing ()")
            w('related_pin : "%s";' % g["pin"])
            w('timing_type : combinational;')
            w('timing_sense : %s;' % g["sense"])
            delay_tables(w, C, g)
            w.close()
        for g in d["timing"]:
            if g["out"] != o or g.get("partner_of"):
                continue
            w.open("internal_power ()")
            w('related_pin : "%s";' % g["pin"])
            power_tables(w, C, g)
            w.close()
        w.close()
    w.close()


def cell_ff(w, d, C):
    rising = d["edge"] == "rising"
    e = "rising" if rising else "falling"
    cell_common(w, d, C)
    w.open('ff ("IQ", "IQ_N")')
    w('clocked_on : "%s";' % ("CLK" if rising else "!CLK"))
    w('next_state : "D";')
    w.close()
    input_pin(w, C, d, "CLK", clock=True)
    w.open("internal_power ()")
    w.table("rise_power", "energy_5", C.SLEWS, d["clk_power"]["rise"], PJ)
    w.table("fall_power", "energy_5", C.SLEWS, d["clk_power"]["fall"], PJ)
    w.close()
    hi, lo = (d["min_pulse"]["active"], d["min_pulse"]["inactive"]) if rising else \
        (d["min_pulse"]["inactive"], d["min_pulse"]["active"])
    w.open("timing ()")
    w('related_pin : "CLK";')
    w('timing_type : min_pulse_width;')
    w.open('rise_constraint ("scalar")')
    w('values ("%s");' % fmt(hi * NS))
    w.close()
    w.open('fall_constraint ("scalar")')
    w('values ("%s");' % fmt(lo * NS))
    w.close()
    w.close()
    w.close()
    input_pin(w, C, d, "D")
    w.open("internal_power ()")
    w.table("rise_power", "energy_5", C.SLEWS, d["d_power"]["rise"], PJ)
    w.table("fall_power", "energy_5", C.SLEWS, d["d_power"]["fall"], PJ)
    w.close()
    for kind in ("setup", "hold"):
        w.open("timing ()")
        w('related_pin : "CLK";')
        w('timing_type : %s_%s;' % (kind, e))
        for dd in ("rise", "fall"):
            w.open('%s_constraint ("constraint_3x3")' % dd)
            w('index_1(%s);' % vals_1d(C.CSLEWS, NS))
            w('index_2(%s);' % vals_1d(C.CSLEWS, NS))
            w('values(%s);' % vals_2d(d["constraints"]["%s_%s" % (kind, dd)], NS, "    " * w.ind + "       "))
            w.close()
        w.close()
    w.close()
    w.open('pin ("Q")')
    w('direction : output;')
    w('related_power_pin : "VPWR";')
    w('related_ground_pin : "VGND";')
    w('function : "IQ";')
    w('max_capacitance : %s;' % fmt(C.LOADS[-1] * PF))
    w('max_transition : %s;' % fmt(C.SLEWS[-1] * NS))
    g = d["timing"][0]
    w.open("timing ()")
    w('related_pin : "CLK";')
    w('timing_type : %s_edge;' % e)
    w('timing_sense : non_unate;')
    delay_tables(w, C, g)
    w.close()
    w.open("internal_power ()")
    w('related_pin : "CLK";')
    power_tables(w, C, g)
    w.close()
    w.close()
    w.close()


def update_lib(corner, cells, redo, out_dir):
    """Library of `cells` (in order): the cells in `redo` written from their new data, the others'
    blocks copied from the committed file."""
    import characterize as C
    old = open(lib_path(corner)).read() if os.path.isfile(lib_path(corner)) else ""
    w = W()
    header(w, corner, C)
    for cell in cells:
        w('')
        if cell in redo:
            d = json.load(open(data_path(corner, cell)))
            (cell_ff if d["kind"] == "ff" else cell_nonff)(w, d, C)
        else:
            blk = cell_text(old, cell)
            if blk is None:
                raise FlowError("%s is not in the committed %s: name it in --cells" % (cell, lib_path(corner)))
            w.lines += blk
    w.close()
    os.makedirs(out_dir, exist_ok=True)
    path = lib_path(corner, out_dir)
    with open(path, "w") as f:
        f.write("\n".join(w.lines) + "\n")
    print("wrote %s (%d cells, %d characterized now)" % (os.path.relpath(path, ROOT), len(cells), len(redo)))


def write_lib(corner, cells, out_dir):
    import characterize as C
    w = W()
    header(w, corner, C)
    for cell in cells:
        p = data_path(corner, cell)
        flow.need_file(p, what="characterization data (run liberty.py gen)")
        d = json.load(open(p))
        w('')
        (cell_ff if d["kind"] == "ff" else cell_nonff)(w, d, C)
    w.close()
    os.makedirs(out_dir, exist_ok=True)
    path = lib_path(corner, out_dir)
    with open(path, "w") as f:
        f.write("\n".join(w.lines) + "\n")
    print("wrote %s (%d cells)" % (os.path.relpath(path, ROOT), len(cells)))
    return path


# ---------------------------------------------------------------- OpenSTA check
def sta_check(paths, cells=None):
    """Every file read by OpenSTA with no warning; a netlist of one instance of every flip-flop:
    report_checks must call each one rising/falling edge-triggered as its .seu/Verilog says."""
    d = os.path.join(WORK, "sta")
    os.makedirs(d, exist_ok=True)
    bad = []
    for lib in paths:
        txt = open(lib).read()
        cellnames = re.findall(r'^    cell \("([^"]+)"\)', txt, re.M)
        if cells is not None and sorted(cellnames) != sorted(cells):
            bad.append("%s: cells %s, the library (cells/) has %s" % (
                os.path.relpath(lib, ROOT), " ".join(cellnames), " ".join(cells)))
        # OpenSTA assumes 1 ns / 1 pF / 50 % in silence: require every unit and threshold
        need = ['time_unit : "1ns"', 'voltage_unit : "1V"', 'current_unit : "1mA"',
                'leakage_power_unit : "1nW"', 'capacitive_load_unit (1, "pf")',
                'pulling_resistance_unit : "1kohm"']
        need += ["%s_%s : %d;" % (k, e, v) for e in ("rise", "fall") for k, v in (
            ("input_threshold_pct", 50), ("output_threshold_pct", 50),
            ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))]
        for n in need:
            if n not in txt:
                bad.append("%s: no %s" % (lib, n))
        fps = re.findall(r'cell_footprint : "([^"]+)"', txt)
        if len(fps) != len(cellnames) or len(set(fps)) != len(fps):
            bad.append("%s: %d cells, %d footprints, %d distinct" % (lib, len(cellnames), len(fps), len(set(fps))))
        ffs = [(c, cellspec.clock_edge(c)) for c in cellnames if 'clocked_on' in
               txt.split('cell ("%s")' % c, 1)[1].split("\n    cell (", 1)[0]]
        v = ["module sta_top (clk, d, %s);" % ", ".join("q%d" % i for i in range(len(ffs)) or ["qx"]),
             "  input clk, d;"]
        v += ["  output q%d;" % i for i in range(len(ffs))] or ["  output qx;"]
        for i, (c, _) in enumerate(ffs):
            v.append("  %s u%d (.CLK(clk), .D(d), .Q(q%d));" % (c, i, i))
        v.append("endmodule")
        vf = os.path.join(d, "sta_top.v")
        open(vf, "w").write("\n".join(v) + "\n")
        tcl = os.path.join(d, "sta.tcl")
        L = ["read_liberty %s" % lib, "puts \"STA_READ_DONE\""]
        if ffs:
            L += ["read_verilog %s" % vf, "link_design sta_top",
                  "create_clock -name clk -period 10 [get_ports clk]",
                  "set_input_delay 1 -clock clk [get_ports d]",
                  "set_output_delay 1 -clock clk [all_outputs]"]
            for i, (c, _) in enumerate(ffs):
                L.append("report_checks -from u%d/CLK -to q%d -format full" % (i, i))
        open(tcl, "w").write("\n".join(L) + "\n")
        p = subprocess.run(["sta", "-no_init", "-exit", tcl], cwd=d, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=300)
        out = p.stdout
        open(os.path.join(d, os.path.basename(lib) + ".sta.log"), "w").write(out)
        warn = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
        if p.returncode != 0 or "STA_READ_DONE" not in out or warn:
            bad.append("%s: OpenSTA rc %d, %d warnings/errors: %s" % (lib, p.returncode, len(warn), warn[:5]))
            continue
        nbad = len(bad)
        reports = out.split("Startpoint:")[1:]
        for (c, edge), rep in zip(ffs, reports):
            m = re.search(r"\((rising|falling) edge-triggered flip-flop", rep)
            if not m or m.group(1) != edge:
                bad.append("%s: %s: report_checks says %s, the cell is %s-edge"
                           % (lib, c, m.group(0) if m else "no edge", edge))
        if len(reports) != len(ffs):
            bad.append("%s: %d reports for %d flip-flops" % (lib, len(reports), len(ffs)))
        if len(bad) == nbad:
            print("STA %s: read with 0 warnings; %s" % (os.path.relpath(lib, ROOT), ", ".join(
            "%s %s edge-triggered" % (c, e) for c, e in ffs) or "no flip-flops"))
    return bad


# ---------------------------------------------------------------- main
def args_of(argv):
    a = {"corners": ["tt", "ss", "ff"], "cells": None, "jobs": int(os.environ.get("JOBS", "2")),
         "out": LIBDIR, "files": [], "lib": None}
    i = 0
    while i < len(argv):
        x = argv[i]
        if x == "--corners":
            a["corners"] = argv[i + 1].split(","); i += 1
        elif x == "--cells":
            a["cells"] = argv[i + 1].split(","); i += 1
        elif x == "--jobs":
            a["jobs"] = int(argv[i + 1]); i += 1
        elif x == "--lib":
            a["lib"] = os.path.abspath(argv[i + 1]); i += 1
        elif x == "--out":
            a["out"] = os.path.abspath(argv[i + 1]); i += 1
        else:
            a["files"].append(x)
        i += 1
    for k in a["corners"]:
        if k not in CORNER_NAME:
            raise FlowError("unknown corner %s" % k)
    return a


def compare_files(new, old):
    if not os.path.isfile(old):
        return ["%s missing (committed file)" % old]
    a = open(new).read().splitlines()
    b = open(old).read().splitlines()
    if len(a) == len(b) and all(same_line(x, y) for x, y in zip(a, b)):
        return []
    diffs = ["%s differs from the regenerated %s:" % (old, new)]
    for k, (x, y) in enumerate(zip(a, b)):
        if not same_line(x, y):
            diffs.append("  line %d: committed %r, regenerated %r" % (k + 1, y.strip()[:100], x.strip()[:100]))
            if len(diffs) > 6:
                break
    if len(a) != len(b):
        diffs.append("  %d lines committed, %d regenerated" % (len(b), len(a)))
    return diffs


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    t0 = time.time()
    try:
        flow.need_env()
        a = args_of(argv[2:])
        cells = a["cells"] or cellspec.stim_cells()
        cmd = argv[1]
        if cmd == "gen":
            generate(a["corners"], cells, a["jobs"])
            for k in a["corners"]:
                write_lib(k, cells, a["out"])
        elif cmd == "update":
            if not a["cells"]:
                raise FlowError("update needs --cells")
            allc = cellspec.stim_cells()
            generate(a["corners"], a["cells"], a["jobs"])
            for k in a["corners"]:
                update_lib(k, allc, a["cells"], a["out"])
        elif cmd == "write":
            for k in a["corners"]:
                write_lib(k, cells, a["out"])
        elif cmd == "compare" and "--full" not in a["files"]:
            if a["lib"] and len(a["corners"]) != 1:
                raise FlowError("--lib needs one corner (--corners)")
            bad = compare_subset(a["corners"], cells, a["jobs"], a["lib"], explicit=a["cells"] is not None)
            if bad:
                print("\n".join(bad))
                raise FlowError("LIBERTY COMPARE FAIL: committed Liberty differs from the regenerated subset")
            gb = same_line_gates()
            if gb:
                raise FlowError("LIBERTY COMPARE GATE FAIL: " + "; ".join(gb))
            print("LIBERTY COMPARE GATE: a number 1.1 x the limit off the regenerated one differs, 0.9 x does "
                  "not (relative 1e-3 and absolute 2.5e-6 regimes, up and down)")
            import characterize as C
            print("LIBERTY COMPARE PASS: %s; %d cells each, regenerated at (slew, load) %s, setup/hold "
                  "at (CLK, D slew) %s, every arc, capacitance, leakage state and min pulse"
                  % (", ".join(os.path.relpath(a["lib"] or lib_path(k), ROOT) for k in a["corners"]), len(cells),
                     ", ".join("(%g ns, %g fF)" % (C.SLEWS[i] * 1e9, C.LOADS[j] * 1e15) for i, j in C.SUBSET_POINTS),
                     "(%g, %g ns)" % (C.CSLEWS[C.SUBSET_CPOINT[0]] * 1e9, C.CSLEWS[C.SUBSET_CPOINT[1]] * 1e9)))
        elif cmd == "compare":
            regen = os.path.join(WORK, "regen")
            generate(a["corners"], cells, a["jobs"])
            bad = []
            for k in a["corners"]:
                bad += compare_files(write_lib(k, cells, regen), lib_path(k))
            if bad:
                print("\n".join(bad))
                raise FlowError("LIBERTY COMPARE FAIL: committed Liberty differs from the regenerated one")
            print("LIBERTY COMPARE PASS: %s equal to the regenerated files" % ", ".join(
                os.path.relpath(lib_path(k), ROOT) for k in a["corners"]))
        elif cmd == "sta":
            files = a["files"] or [lib_path(k) for k in a["corners"]]
            # the committed files must hold every cell of cells/ (a named file: what it holds)
            bad = sta_check(files, None if a["files"] else flow.cells())
            if bad:
                print("\n".join(bad))
                raise FlowError("STA FAIL")
            print("STA PASS: %d files" % len(files))
        else:
            print(__doc__)
            return 2
    except FlowError as e:
        flow.die(str(e))
    print("[time] liberty %s: %.1f s" % (" ".join(argv[1:]), time.time() - t0), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
