#!/usr/bin/env python3
"""One arc per cell re-simulated at every corner, output rising and falling, independently of the
characterization code path (one ngspice batch deck with .meas per corner, all cells side by side),
and compared with the Liberty table value at the report point (input slew 0.05 ns 20-80 %, load
0.005 pF): within TOL (10 %).

The arc: flip-flops CLK -> Q (at the cell's active edge); other cells the first timing group of
their output in the Liberty, simulated in every input context that makes the edge (the Liberty
keeps the worst context: the check takes the largest delay).

usage: check_arc.py [--corner tt,ss,ff] [--lib FILE --corner C] [CELLS]

Without CELLS: every cell of cells/, each must be a cell of the Liberty file(s), which must hold no other.
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT, FULL, GMIN  # noqa: E402
import cellspec  # noqa: E402
import libparse  # noqa: E402

TOL = 0.10
SLEW, LOAD = 0.05e-9, 5e-15
STEP = {"tt": 1.5e-9, "ss": 3e-9, "ff": 1e-9}
CORNER_NAME = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


def pwl(points, vdd):
    return "PWL(" + " ".join("%.6g %g" % (t, v * vdd) for t, v in points) + ")"


def edges_to_pwl(v0, events):
    pts = [(0, v0)]
    cur = v0
    for t50, val, slew in events:
        if val == cur:
            continue
        r = slew * FULL
        pts += [(t50 - r / 2, cur), (t50 + r / 2, val)]
        cur = val
    return pts


def main(argv):
    t0 = time.time()
    lib = None
    corners = list(CORNER_NAME)
    names = []
    i = 1
    while i < len(argv):
        if argv[i] == "--lib":
            lib = argv[i + 1]; i += 1
        elif argv[i] == "--corner":
            corners = argv[i + 1].split(","); i += 1
        else:
            names.append(argv[i])
        i += 1
    try:
        flow.need_env()
        for k in corners:
            if k not in CORNER_NAME:
                raise FlowError("unknown corner %s (have %s)" % (k, " ".join(CORNER_NAME)))
        if lib and len(corners) != 1:
            raise FlowError("--lib needs one --corner")
        # every cell of the library (cells/), unless named: a cell missing from a Liberty file
        # stops the check instead of passing unchecked
        cells = names or flow.cells()
        d = os.path.join(ROOT, "build", "char", "check_arc")
        nets = {}
        for c in cells:
            bd = os.path.join(d, "cells", c)
            flow.build(c, out=bd)
            nets[c] = flow.rc_extract(c, bd)
        record = os.path.join(d, "passed.txt")      # the cells and corners of the last full pass
        full = not names and not lib
        if full and os.path.exists(record):          # a damaged copy's run leaves it alone
            os.remove(record)
        bad = []
        n = 0
        for k in corners:
            b, m = check(lib or os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[k]), k, cells, nets, d,
                         full=not names)
            bad += b
            n += m
        if bad:
            raise FlowError("ARC CHECK FAIL: %s" % "; ".join(bad))
        if full:
            with open(record, "w") as f:
                f.write("".join("%s %s\n" % (k, c) for k in corners for c in cells))
        print("ARC CHECK PASS: %d arcs (%d cells, rise and fall, %s) within %d %% of the Liberty"
              % (n, len(cells), ", ".join(corners), TOL * 100))
    except FlowError as e:
        flow.die(str(e))
    print("[time] check_arc: %.1f s" % (time.time() - t0))
    return 0


def check(lib, corner, cells, nets, d, full):
    """One deck at one corner: every cell's arc, output rising and falling. Returns (problems, arcs)."""
    flow.need_file(lib, what="Liberty")
    L = libparse.read(lib)
    if full:
        extra = sorted(set(c.args[0] for c in L.sub("cell")) - set(cells))
        if extra:
            raise FlowError("%s has cells that cells/ does not: %s" % (lib, " ".join(extra)))
    cfg = flow.CORNERS[corner]
    vdd = cfg["vdd"]
    T = STEP[corner]
    tagf = re.sub(r"\W", "_", os.path.basename(lib))
    os.makedirs(d, exist_ok=True)
    # KLU, as the characterization: the tt deck ran 30 s instead of 152 s with the default solver
    deck = [".title check_arc", ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"]), ".temp %g" % cfg["temp"],
            ".option method=gear klu", ".option gmin=%g" % GMIN, "Vdd vpwr 0 %g" % vdd]
    incs = []
    meas = []          # (cell, name, liberty value)
    tstop = 0
    for c in cells:
        lc = L.one("cell", c)
        if lc is None:
            raise FlowError("%s is not a cell of %s" % (c, os.path.relpath(lib, ROOT)))
        spec = cellspec.read(c, os.path.join(d, "spec", c))
        net = nets[c]
        incs.append(net)
        ports = flow.subckt_ports(net, c)
        for out_rise in (True, False):
            if spec.kind == "ff":
                out, pin = "Q", "CLK"
                act = 1 if spec.edge == "rising" else 0
                d0 = 0 if out_rise else 1
                # clock: active at T, inactive at 2T, active (measured) at 3T; D: d0, then !d0 at 1.5T,
                # while the master is opaque (D settled: a whole open phase before the edge)
                ctx = [({"CLK": edges_to_pwl(1 - act, [(T, act, SLEW), (2 * T, 1 - act, SLEW), (3 * T, act, SLEW)]),
                         "D": edges_to_pwl(d0, [(1.5 * T, 1 - d0, SLEW)])}, 3 * T, act == 1)]
                stop = 4 * T
            else:
                out = spec.outputs[0]
                g = libparse.timing_groups(lc, out)[0]
                pin = g.attrs["related_pin"]
                ctx = []
                stop = 0
                for a in cellspec.arcs(spec):
                    if a["pin"] != pin or a["out"] != out or a["out_rise"] != out_rise:
                        continue
                    waves = {p: [] for p in spec.inputs}
                    t = 0.2e-9
                    for x, y in zip(a["path"], a["path"][1:]):
                        for k, p in enumerate(spec.inputs):
                            if x[k] != y[k]:
                                waves[p].append((t, y[k], SLEW))
                        t += T
                    for k, p in enumerate(spec.inputs):
                        if a["combo"][k] != a["to"][k]:
                            waves[p].append((t, a["to"][k], SLEW))
                    ctx.append(({p: edges_to_pwl(a["path"][0][k], waves[p]) for k, p in enumerate(spec.inputs)},
                                t, a["in_rise"]))
                    stop = max(stop, t + T)
                if not ctx:
                    raise FlowError("%s: no context for the arc %s -> %s %s" % (
                        c, pin, out, "rising" if out_rise else "falling"))
            tstop = max(tstop, stop)
            tab = None
            for g in libparse.timing_groups(lc, out):
                if g.attrs["related_pin"] == pin:
                    tab = g.one("cell_rise" if out_rise else "cell_fall").table()
                    break
            if tab is None:
                raise FlowError("%s: no %s -> %s timing group in %s" % (c, pin, out, lib))
            lv = libparse.interp(tab, SLEW * 1e9, LOAD * 1e12) * 1e-9
            names_c = []
            for k, (w, te, in_rise) in enumerate(ctx):
                tag = "%s_%s%d" % (re.sub(r"\W", "_", c), "r" if out_rise else "f", k)
                conn = []
                for p in ports:
                    if p in ("VPWR", "VPB"):
                        conn.append("vpwr")
                    elif p in ("VGND", "VNB"):
                        conn.append("0")
                    else:
                        conn.append("%s_%s" % (tag, p))
                for p, pts in w.items():
                    deck.append("V%s_%s %s_%s 0 %s" % (tag, p, tag, p, pwl(pts, vdd)))
                deck.append("X%s %s %s" % (tag, " ".join(conn), c))
                for o in spec.outputs:
                    deck.append("C%s_%s %s_%s 0 %g" % (tag, o, tag, o, LOAD))
                deck.append(".meas tran d_%s TRIG v(%s_%s) VAL=%g %s=1 TD=%.6g TARG v(%s_%s) VAL=%g %s=1 TD=%.6g" % (
                    tag, tag, pin, vdd / 2, "RISE" if in_rise else "FALL", te - SLEW * FULL,
                    tag, out, vdd / 2, "RISE" if out_rise else "FALL", te - SLEW * FULL))
                names_c.append("d_" + tag)
            meas.append((c, "%s->%s %s" % (pin, out, "rise" if out_rise else "fall"), names_c, lv))
    deck = deck[:1] + [".include " + n for n in incs] + deck[1:]
    deck += [".tran 5p %.6g" % tstop, ".end"]
    cir = os.path.join(d, "check_arc_%s.cir" % tagf)
    open(cir, "w").write("\n".join(deck) + "\n")
    flow.spiceinit(d)
    rc, txt = flow.run(["ngspice", "-b", cir], d, os.path.join(d, "check_arc_%s.log" % tagf))
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^(d_\w+)\s*=\s*([-+0-9.eE]+)", txt, re.M)}
    bad = []
    for c, what, ns, lv in meas:
        got = [vals.get(n.lower()) for n in ns]
        if any(g is None for g in got):
            bad.append("%s %s %s: ngspice gave no delay (%s)" % (c, corner, what, cir))
            continue
        sim = max(got)
        err = (lv - sim) / sim
        ok = abs(err) <= TOL
        print("%s %s %s %s: simulated %.1f ps, Liberty %.1f ps (%+.1f %%) %s" % (
            "ARC" if ok else "ARC FAIL", corner, c, what, sim * 1e12, lv * 1e12, err * 100,
            "" if ok else "(tolerance %d %%)" % (TOL * 100)), flush=True)
        if not ok:
            bad.append("%s %s %s (%s)" % (c, corner, what, os.path.relpath(lib, ROOT)))
    return bad, len(meas)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
