#!/usr/bin/env python3
"""Keeper / high-impedance checks of the HRLPFF cells (make keeper).

check CORNER [REF ...]   (also: keeper.py CORNER [REF ...])
    On the R+C extraction. The flip-flop stores D at the falling edge (1 ns), the slave holds from
    the rising edge (3 ns, CLK stays 1); at T_FORCE (5 ns) the inputs of CE6 are forced apart (N11 to VPWR,
    N12 to VGND through 50 ohm switches), so CE6 drives nothing and Q hangs on the output keeper
    alone (the paper's HIS case). Pass: Q stays within SWING x VDD of its rail from 4.5 ns to HOLD,
    for both stored values. REF is CELL or CELL@DAMAGED (the copy of tests/cases/damaged.txt, built
    here if missing): a copy named no_keeper_* must FAIL (Q leaves the band); the time it held is
    printed. Default REFs: every HRLPFF cell and its no_keeper copy.
margin [CELL ...]
    On the hand netlist (cells/<cell>/<cell>.spice), corners tt ss ff fs sf: the output stage in
    hold (CE6 with N11 = N12 at the held value's complement, CLK = 1), Q started at the wrong rail
    and Qb matching it. Prints the largest width factor on the keeper's Qb-gated device for which Q
    still returns to its rail within 5 ns (above 1: the keeper is weaker than CE6; no stable wrong
    state).
leak [CELL ...]
    On the R+C extraction at tt, 25 C and 125 C: the clock stopped after a capture, D then switched
    to the other value. Clock stopped high (slave holds: N7..N10 float) and low (master holds:
    N1..N4 float): time until the first floating node leaves SWING of its rail and time until Q
    changes (the value leaks through the opening of the next latch). For the datasheet (clock
    gating); the longest wait is LEAK_T.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import flow  # noqa: E402
from flow import FlowError  # noqa: E402
from ngshared import NgSpice, NgSpiceError  # noqa: E402
import campaign  # noqa: E402

SWING = 0.10          # Q within 10 % of VDD of its rail
HOLD = 1e-3           # stated hold time: 1 ms with CE6 in high impedance
T_FORCE = 5e-9
T_RISE = 3e-9         # the slave closes 2 ns after the capture edge (1 ns)
T_CHECK = 4.5e-9
HRLPFF = ("stoicell__hrlpff_1", "stoicell__hrlpffb_1")
LEAK_T = {25: 50e-3, 125: 5e-3}


def hrlpff_cells():
    return [c for c in HRLPFF if os.path.isfile(os.path.join(ROOT, "cells", c, c + ".tcl"))]


def damaged_entry(name):
    import damaged
    for n, cell, checks, ops in damaged.parse():
        if n == name:
            return cell, ops
    raise FlowError("no damaged copy %s in tests/cases/damaged.txt" % name)


def cell_of(ref):
    base, _, dmg = ref.partition("@")
    seu = os.path.join(ROOT, "tests", "cases", base + ".seu")
    if dmg:
        d = os.path.join(flow.BUILD, "damaged", dmg)
        if not os.path.isfile(os.path.join(d, base + ".mag")):
            import damaged
            cell, ops = damaged_entry(dmg)
            if cell != base:
                raise FlowError("damaged copy %s is of %s, not %s" % (dmg, cell, base))
            if not os.path.isfile(os.path.join(flow.celldir(base), base + ".mag")):
                flow.build(base)
            damaged.make_copy(dmg, base, ops)
        return campaign.Cell(base, flow.rc_extract(base, d), base, seu, alias=base + "_" + dmg)
    if not os.path.isfile(os.path.join(flow.celldir(base), base + ".mag")):
        flow.build(base)
    return campaign.Cell(base, flow.rc_extract(base, flow.celldir(base)), base, seu)


def include_lines(cells, d):
    incs = []
    for c in cells:
        if c.alias != c.name:
            txt = open(c.netlist).read()
            txt = re.sub(r"^(\.subckt\s+)%s(\s)" % re.escape(c.subckt), r"\g<1>%s\2" % c.alias,
                         txt, flags=re.M | re.I)
            inc = os.path.join(d, c.alias + ".spice")
            open(inc, "w").write(txt)
        else:
            inc = c.netlist
        if inc not in incs:
            incs.append(inc)
    return [".include " + i for i in incs]


def instance(c, k, clk, d):
    conn = [{"CLK": clk, "D": d, "Q": "q%d" % k, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0",
             "VNB": "0"}.get(p.upper(), "0") for p in c.ports]
    c.bench_net = dict(zip(c.ports, conn))
    return ["X%d %s %s" % (k, " ".join(conn), c.alias if c.alias != c.name else c.subckt),
            "Cq%d q%d 0 5f" % (k, k)]


# ---------------------------------------------------------------- check (HIS / keeper hold)
def check_bench(cells, corner, d):
    cfg = flow.CORNERS[corner]
    vdd = cfg["vdd"]
    L = ["* keeper check %s" % corner, ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"])]
    L += include_lines(cells, d)
    L += [".temp %g" % cfg["temp"], ".option method=gear", "Vdd vpwr 0 %g" % vdd,
          ".model swk sw vt=0.9 vh=0.1 ron=50 roff=1e12",
          "Vsw swc 0 PWL(0 0 %.4g 0 %.4g 1.8)" % (T_FORCE, T_FORCE + 10e-12),
          "Vhi fhi 0 %g" % vdd, "Vlo flo 0 0"]
    s = 50e-12
    jobs = []
    k = 0
    for c in cells:
        for v in (0, 1):
            # CLK 1 (master transparent), falls at 1 ns (capture), rises at T_RISE (slave holds)
            L.append("Vclk%d clk%d 0 PWL(0 %g 1n %g %.4g 0 %.4g 0 %.4g %g)" % (
                k, k, vdd, vdd, 1e-9 + s, T_RISE, T_RISE + s, vdd))
            L.append("Vd%d d%d 0 %g" % (k, k, v * vdd))
            L += instance(c, k, "clk%d" % k, "d%d" % k)
            L.append("S%da %s fhi swc 0 swk" % (k, campaign.Bench.net_of(k, c, "N11")))
            L.append("S%db %s flo swc 0 swk" % (k, campaign.Bench.net_of(k, c, "N12")))
            jobs.append((c, v, k))
            k += 1
    L.append(".end")
    deck = os.path.join(d, "keeper_%s.cir" % corner)
    open(deck, "w").write("\n".join(L) + "\n")
    return deck, jobs, vdd


def band(v, vdd, samples):
    """(time Q first leaves the SWING band around its rail after T_CHECK or None, largest distance
    from the rail) of samples [(t, Q)]."""
    lo, hi = (-SWING * vdd, SWING * vdd) if v == 0 else ((1 - SWING) * vdd, (1 + SWING) * vdd)
    worst = None
    for t, q in samples:
        if t < T_CHECK:
            continue
        dev = abs(q - v * vdd)
        worst = dev if worst is None else max(worst, dev)
        if not (lo <= q <= hi):
            return t, worst
    return None, worst


def check(corner, refs):
    cells = [cell_of(r) for r in refs]
    d = os.path.join(flow.BUILD, "keeper", corner)
    os.makedirs(d, exist_ok=True)
    deck, jobs, vdd = check_bench(cells, corner, d)
    ng = NgSpice(os.path.join(d, "ngspice.log"))
    ng.cmd("set ngbehavior=hsa")
    ng.cmd("source " + deck)
    ng.cmd("tran 10p 12n 0 20p")
    ts = ng.vec("time")
    fast = {k: ng.vec("q%d" % k) for c, v, k in jobs}
    ng.cmd("destroy all")
    ng.cmd("tran 1n %g 0 %g" % (HOLD, HOLD / 400))
    tl = ng.vec("time")
    slow = {k: ng.vec("q%d" % k) for c, v, k in jobs}
    ng.close()
    bad = []
    caught = set()
    # the gate, just past and just inside: Q held 1.1 and 0.9 x SWING x VDD off its rail (inward and
    # beyond the rail, stored 0 and 1) at one sample must leave the band, resp. stay in it
    for v in (0, 1):
        for f in (1.1, -1.1, 0.9, -0.9):
            q = v * vdd + f * SWING * vdd
            got = band(v, vdd, [(T_CHECK, v * vdd), (T_CHECK + 1e-9, q), (T_CHECK + 2e-9, v * vdd)])[0]
            if (got is None) != (abs(f) < 1):
                raise FlowError("KEEPER GATE FAIL: stored %d, Q %+.1f x the band off its rail %s" % (
                    v, f, "stayed in the band" if got is None else "left the band"))
    print("KEEPER GATE: Q 1.1 x the %d %% band off its rail (either way, stored 0 and 1) leaves it, 0.9 x stays"
          % (SWING * 100))
    for c, v, k in jobs:
        left, worst = band(v, vdd, list(zip(ts, fast[k])) + [x for x in zip(tl, slow[k]) if x[0] > 12e-9])
        damaged = c.alias != c.name
        if left is None:
            desc = "held %.3g s (Q at most %.3f V from its rail)" % (HOLD, worst)
        else:
            desc = "left the %d %% band %.3g s after CE6 was cut off" % (SWING * 100, max(left - T_FORCE, 0))
        print("%-38s %s D=%d: Q %s" % (c.alias, corner, v, desc), flush=True)
        if not damaged and left is not None:
            bad.append("%s D=%d: Q left its band" % (c.alias, v))
        if damaged and left is not None:
            caught.add(c.alias)
    for c in cells:
        if c.alias != c.name and c.alias not in caught:
            bad.append("%s: the copy without keeper held Q for both stored values" % c.alias)
    if bad:
        raise FlowError("KEEPER FAIL: %s" % "; ".join(bad))
    print("KEEPER PASS (%s): Q within %d %% of its rail for %.3g s with CE6 in high impedance; "
          "the copies without keeper fail" % (corner, SWING * 100, HOLD))


def default_refs():
    import damaged
    names = {n: cell for n, cell, checks, ops in damaged.parse()}
    refs = []
    for c in hrlpff_cells():
        refs.append(c)
        refs += ["%s@%s" % (c, n) for n, cell in names.items() if cell == c and n.startswith("no_keeper")]
    if not refs:
        raise FlowError("no HRLPFF cell to check")
    return refs


# ---------------------------------------------------------------- margin (hand netlist)
STAGE = re.compile(r"^X(C6[NP]\d|IK[NP]|K[NP]\d)\s", re.I)
MARGIN_CORNERS = {"tt": ("tt", 25, 1.8), "ss": ("ss", 100, 1.6), "ff": ("ff", -40, 1.95),
                  "fs": ("fs", -40, 1.95), "sf": ("sf", 100, 1.6)}
FACTORS = [1.0 + 0.05 * i for i in range(41)]          # 1.00 .. 3.00


def margin(cells):
    for cell in cells:
        ref = os.path.join(ROOT, "cells", cell, cell + ".spice")
        flow.need_file(ref, what="reference netlist")
        dev = [l.split() for l in open(ref) if STAGE.match(l)]
        names = {f[0].upper() for f in dev}
        for need in ("XKN1", "XKP1", "XIKN", "XIKP", "XC6P3", "XC6N3"):
            if need not in names:
                raise FlowError("%s: no %s in %s (output stage)" % (cell, need, ref))
        d = os.path.join(flow.BUILD, "keeper", "margin")
        os.makedirs(d, exist_ok=True)
        for corner, (lib, temp, vdd) in MARGIN_CORNERS.items():
            L = ["* keeper margin %s %s" % (cell, corner), ".lib %s %s" % (flow.SPICE_LIB, lib),
                 ".temp %g" % temp, "Vp VPWR 0 %g" % vdd, "Vc CLK 0 %g" % vdd, "Vn NCK 0 0"]
            ics = []
            for held in (1, 0):
                for j, f in enumerate(FACTORS):
                    tag = "h%d_%d" % (held, j)
                    nv = 0 if held == 1 else vdd
                    L.append("V11%s N11%s 0 %g" % (tag, tag, nv))
                    L.append("V12%s N12%s 0 %g" % (tag, tag, nv))
                    for f0 in dev:
                        g = list(f0)
                        g[0] = g[0] + tag
                        g[1:5] = [{"VPB": "VPWR", "VNB": "0", "VGND": "0", "VPWR": "VPWR", "CLK": "CLK",
                                   "NCK": "NCK"}.get(x, x + tag) for x in g[1:5]]
                        if f0[0].upper() == ("XKN1" if held == 1 else "XKP1"):
                            g = [("w=%.4g" % (float(x[2:]) * f) if x.startswith("w=") else x) for x in g]
                        L.append(" ".join(g))
                    L.append("Cq%s Q%s 0 5f" % (tag, tag))
                    ics.append("v(Q%s)=%g v(Qb%s)=%g" % (tag, 0 if held == 1 else vdd, tag, vdd if held == 1 else 0))
            L.append(".ic " + " ".join(ics))
            L += [".tran 5p 5n uic", ".control", "run"]
            for held in (1, 0):
                for j in range(len(FACTORS)):
                    L.append("meas tran m_%d_%d FIND v(Qh%d_%d) AT=5n" % (held, j, held, j))
            L += [".endc", ".end"]
            deck = os.path.join(d, "%s_%s.cir" % (cell, corner))
            open(deck, "w").write("\n".join(L) + "\n")
            flow.spiceinit(d)
            out = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=d).stdout
            res = {}
            for m in re.finditer(r"^m_(\d)_(\d+)\s*=\s*([-+0-9.eE]+)", out, re.M):
                res[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
            if len(res) != 2 * len(FACTORS):
                raise FlowError("%s %s: ngspice gave %d of %d values (%s)" % (cell, corner, len(res), 2 * len(FACTORS), deck))
            line = []
            for held in (1, 0):
                ok = [FACTORS[j] for j in range(len(FACTORS))
                      if (res[(held, j)] > vdd / 2) == bool(held)]
                best = 0.0
                for f in FACTORS:
                    if f in ok:
                        best = f
                    else:
                        break
                line.append("held %d: %s" % (held, ("recovers up to %.2fx" % best + ("+" if best >= FACTORS[-1] else ""))
                                             if best else "STUCK as drawn"))
            print("%-22s %s: %s" % (cell, corner, "; ".join(line)), flush=True)


# ---------------------------------------------------------------- leak (clock stopped)
def leak(cells_names):
    cells = [cell_of(c) for c in cells_names]
    d = os.path.join(flow.BUILD, "keeper", "leak")
    os.makedirs(d, exist_ok=True)
    s = 50e-12
    for temp, tmax in sorted(LEAK_T.items()):
        vdd = 1.8
        L = ["* leak %d C" % temp, ".lib %s tt" % flow.SPICE_LIB]
        L += include_lines(cells, d)
        L += [".temp %g" % temp, ".option method=gear", "Vdd vpwr 0 %g" % vdd]
        jobs = []
        k = 0
        for c in cells:
            for stop in ("high", "low"):
                for v in (0, 1):
                    # capture v at the falling edge (1 ns); stop high: rise at 2 ns and stay;
                    # stop low: stay low. D switches to !v at 3 ns.
                    if stop == "high":
                        clk = "PWL(0 %g 1n %g %.4g 0 2n 0 %.4g %g)" % (vdd, vdd, 1e-9 + s, 2e-9 + s, vdd)
                        nodes = ["N7", "N8", "N9", "N10"]
                    else:
                        clk = "PWL(0 %g 1n %g %.4g 0)" % (vdd, vdd, 1e-9 + s)
                        nodes = ["N1", "N2", "N3", "N4"]
                    L.append("Vclk%d clk%d 0 %s" % (k, k, clk))
                    L.append("Vd%d d%d 0 PWL(0 %g 3n %g %.4g %g)" % (k, k, v * vdd, v * vdd, 3e-9 + s, (1 - v) * vdd))
                    L += instance(c, k, "clk%d" % k, "d%d" % k)
                    jobs.append((c, stop, v, k, nodes))
                    k += 1
        L.append(".end")
        deck = os.path.join(d, "leak_%d.cir" % temp)
        open(deck, "w").write("\n".join(L) + "\n")
        ng = NgSpice(os.path.join(d, "ngspice_%d.log" % temp))
        ng.cmd("set ngbehavior=hsa")
        ng.cmd("source " + deck)
        ng.cmd("tran 1n %g 0 %g" % (tmax, tmax / 500))
        ts = ng.vec("time")
        for c, stop, v, k, nodes in jobs:
            q = ng.vec("q%d" % k)
            t_q = next((t for t, x in zip(ts, q) if t > 4e-9 and (x > vdd / 2) != bool(v)), None)
            t_n = None
            who = None
            for nd in nodes:
                vec = ng.vec(campaign.Bench.net_of(k, c, nd).lower())
                for t, x in zip(ts, vec):
                    if t > 4e-9 and abs(x - v * vdd) > SWING * vdd:
                        if t_n is None or t < t_n:
                            t_n, who = t, nd
                        break
            fmt = lambda t: "never within %.3g s" % tmax if t is None else "%.3g s" % (t - 3e-9)
            print("%-22s %3d C clock stopped %-4s stored %d, D -> %d: %s leaves its rail after %s; Q changes after %s"
                  % (c.alias, temp, stop, v, 1 - v, who or "/".join(nodes), fmt(t_n), fmt(t_q)), flush=True)
        ng.cmd("destroy all")
        ng.close()


def main(argv):
    try:
        flow.need_env()
        args = argv[1:]
        mode = "check"
        if args and args[0] in ("check", "margin", "leak"):
            mode = args.pop(0)
        if mode == "check":
            corner = args.pop(0) if args and args[0] in flow.CORNERS else "tt"
            check(corner, args or default_refs())
        elif mode == "margin":
            margin(args or hrlpff_cells())
        else:
            leak(args or hrlpff_cells())
    except (FlowError, NgSpiceError) as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
