#!/usr/bin/env python3
"""One arc per cell re-simulated, independently of the characterization code path (one ngspice
batch deck with .meas, all cells side by side), and compared with the Liberty table value at the
report point (input slew 0.05 ns 20-80 %, load 0.005 pF): within TOL (10 %).

The arc: flip-flops CLK -> Q (Q rising, at the cell's active edge); other cells the first
timing group of their output in the Liberty, output rising, simulated in every input context
that makes it (the Liberty keeps the worst context: the check takes the largest delay).

usage: check_arc.py [--lib FILE] [--corner tt] [CELLS]
"""
import os
import re
import shutil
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
    corner = "tt"
    names = []
    i = 1
    while i < len(argv):
        if argv[i] == "--lib":
            lib = argv[i + 1]; i += 1
        elif argv[i] == "--corner":
            corner = argv[i + 1]; i += 1
        else:
            names.append(argv[i])
        i += 1
    lib = lib or os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[corner])
    try:
        flow.need_env()
        flow.need_file(lib, what="Liberty")
        L = libparse.read(lib)
        cells = names or [c.args[0] for c in L.sub("cell")]
        cfg = flow.CORNERS[corner]
        vdd = cfg["vdd"]
        T = STEP[corner]
        d = os.path.join(ROOT, "build", "char", "check_arc")
        os.makedirs(d, exist_ok=True)
        deck = [".title check_arc", ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"]), ".temp %g" % cfg["temp"],
                ".option method=gear", ".option gmin=%g" % GMIN, "Vdd vpwr 0 %g" % vdd]
        incs = []
        meas = []          # (cell, name, liberty value)
        tstop = 0
        for c in cells:
            lc = L.one("cell", c)
            if lc is None:
                raise FlowError("%s not in %s" % (c, lib))
            spec = cellspec.read(c, os.path.join(d, "spec", c))
            bd = os.path.join(d, "cells", c)
            flow.build(c, out=bd)
            net = flow.rc_extract(c, bd)
            incs.append(net)
            ports = flow.subckt_ports(net, c)
            if spec.kind == "ff":
                out, pin, out_rise = "Q", "CLK", True
                act = 1 if spec.edge == "rising" else 0
                # clock: active at T, inactive at 2T, active (measured) at 3T; D: 0, then 1 at 2.5T
                ctx = [({"CLK": edges_to_pwl(1 - act, [(T, act, SLEW), (2 * T, 1 - act, SLEW), (3 * T, act, SLEW)]),
                         "D": edges_to_pwl(0, [(2.5 * T, 1, SLEW)])}, 3 * T, act == 1)]
                stop = 4 * T
            else:
                out = spec.outputs[0]
                g = libparse.timing_groups(lc, out)[0]
                pin = g.attrs["related_pin"]
                out_rise = True
                ctx = []
                stop = 0
                for a in cellspec.arcs(spec):
                    if a["pin"] != pin or a["out"] != out or not a["out_rise"]:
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
                    raise FlowError("%s: no context for the arc %s -> %s rising" % (c, pin, out))
            tstop = max(tstop, stop)
            tab = None
            for g in libparse.timing_groups(lc, out):
                if g.attrs["related_pin"] == pin:
                    tab = g.one("cell_rise" if out_rise else "cell_fall").table()
                    break
            lv = libparse.interp(tab, SLEW * 1e9, LOAD * 1e12) * 1e-9
            names_c = []
            for k, (w, te, in_rise) in enumerate(ctx):
                tag = "%s_%d" % (re.sub(r"\W", "_", c), k)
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
        cir = os.path.join(d, "check_arc_%s.cir" % corner)
        open(cir, "w").write("\n".join(deck) + "\n")
        shutil.copy(flow.SPINIT, os.path.join(d, ".spiceinit"))
        rc, txt = flow.run(["ngspice", "-b", cir], d, os.path.join(d, "check_arc_%s.log" % corner))
        vals = {m.group(1).lower(): float(m.group(2)) for m in
                re.finditer(r"^(d_\w+)\s*=\s*([-+0-9.eE]+)", txt, re.M)}
        bad = []
        for c, what, ns, lv in meas:
            got = [vals.get(n.lower()) for n in ns]
            if any(g is None for g in got):
                bad.append("%s %s: ngspice gave no delay (%s)" % (c, what, cir))
                continue
            sim = max(got)
            err = (lv - sim) / sim
            ok = abs(err) <= TOL
            print("%s %s %s: simulated %.1f ps, Liberty %.1f ps (%+.1f %%) %s" % (
                "ARC" if ok else "ARC FAIL", c, what, sim * 1e12, lv * 1e12, err * 100,
                "" if ok else "(tolerance %d %%)" % (TOL * 100)))
            if not ok:
                bad.append(c)
        if bad:
            raise FlowError("ARC CHECK FAIL (%s): %s" % (os.path.relpath(lib, ROOT), " ".join(bad)))
        print("ARC CHECK PASS: %d cells within %d %% of %s" % (len(meas), TOL * 100, os.path.relpath(lib, ROOT)))
    except FlowError as e:
        flow.die(str(e))
    print("[time] check_arc: %.1f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
