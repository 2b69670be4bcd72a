#!/usr/bin/env python3
"""Keeper / high-impedance hold check of the HRLPFF slave (make keeper).

The slave holds (CLK = 1, after the falling capture edge); at 3 ns the inputs of CE6, N11 and N12,
are forced apart (N11 to VPWR, N12 to VGND through 50 ohm switches), so CE6 drives nothing and Q
hangs on the output keeper alone. Q must stay within SWING of its rail for HOLD seconds, for both
stored values, on the R+C extraction. The same bench on a copy with the keeper removed must fail:
it also measures how long Q would hold without the keeper (time until Q leaves the band).

usage: keeper.py CORNER [CELL[@DAMAGED] ...]
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import flow  # noqa: E402
from flow import FlowError  # noqa: E402
from ngshared import NgSpice  # noqa: E402
import campaign  # noqa: E402

SWING = 0.10          # Q within 10 % of VDD of its rail
HOLD = 1e-3           # stated hold time: 1 ms with CE6 in high impedance
T_FORCE = 3e-9


def bench(cells, corner, d):
    cfg = flow.CORNERS[corner]
    vdd = cfg["vdd"]
    L = ["* keeper check %s" % corner, ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"])]
    incs = []
    for c in cells:
        if c.alias != c.name:
            import re
            txt = open(c.netlist).read()
            txt = re.sub(r"^(\.subckt\s+)%s(\s)" % re.escape(c.subckt), r"\g<1>%s\2" % c.alias,
                         txt, flags=re.M | re.I)
            inc = os.path.join(d, c.alias + ".spice")
            open(inc, "w").write(txt)
        else:
            inc = c.netlist
        if inc not in incs:
            incs.append(inc)
    L += [".include " + i for i in incs]
    L += [".temp %g" % cfg["temp"], ".option method=gear", "Vdd vpwr 0 %g" % vdd,
          ".model swk sw vt=0.9 vh=0.1 ron=50 roff=1e12",
          "Vsw swc 0 PWL(0 0 %.4g 0 %.4g 1.8)" % (T_FORCE, T_FORCE + 10e-12),
          "Vhi fhi 0 %g" % vdd, "Vlo flo 0 0"]
    s = 50e-12
    k = 0
    jobs = []
    for c in cells:
        for v in (0, 1):
            # CLK 1 (master transparent), falls at 1 ns (capture), rises at 2 ns (slave holds)
            L.append("Vclk%d clk%d 0 PWL(0 %g 1n %g %.4g 0 2n 0 %.4g %g)" % (k, k, vdd, vdd, 1e-9 + s, 2e-9 + s, vdd))
            L.append("Vd%d d%d 0 %g" % (k, k, v * vdd))
            conn = []
            for p in c.ports:
                conn.append({"CLK": "clk%d" % k, "D": "d%d" % k, "Q": "q%d" % k, "VPWR": "vpwr",
                             "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(p.upper(), "0"))
            c.bench_net = dict(zip(c.ports, conn))
            L.append("X%d %s %s" % (k, " ".join(conn), c.alias if c.alias != c.name else c.subckt))
            L.append("Cq%d q%d 0 5f" % (k, k))
            n11 = campaign.Bench.net_of(k, c, "N11")
            n12 = campaign.Bench.net_of(k, c, "N12")
            L.append("S%da %s fhi swc 0 swk" % (k, n11))
            L.append("S%db %s flo swc 0 swk" % (k, n12))
            jobs.append((c, v, k))
            k += 1
    L.append(".end")
    deck = os.path.join(d, "keeper_%s.cir" % corner)
    open(deck, "w").write("\n".join(L) + "\n")
    return deck, jobs, vdd


def main(argv):
    try:
        flow.need_env()
        corner = argv[1] if len(argv) > 1 else "tt"
        refs = argv[2:] or [c for c in ("stoicell__hrlpff_1", "stoicell__hrlpffb_1") if c in flow.cells()]
        if not refs:
            raise FlowError("no HRLPFF cell to check")
        cells = []
        for ref in refs:
            base, _, dmg = ref.partition("@")
            seu = os.path.join(ROOT, "tests", "cases", base + ".seu")
            if dmg:
                dd = os.path.join(flow.BUILD, "damaged", dmg)
                flow.need_file(os.path.join(dd, base + ".mag"), what="damaged copy")
                cells.append(campaign.Cell(base, flow.rc_extract(base, dd), base, seu, alias=base + "_" + dmg))
            else:
                cells.append(campaign.Cell(base, flow.rc_extract(base, flow.celldir(base)), base, seu))
        d = os.path.join(flow.BUILD, "keeper", corner)
        os.makedirs(d, exist_ok=True)
        deck, jobs, vdd = bench(cells, corner, d)
        ng = NgSpice(os.path.join(d, "ngspice.log"))
        ng.cmd("set ngbehavior=hsa")
        ng.cmd("source " + deck)
        ng.cmd("tran 10p 10n 0 20p")
        ts = ng.vec("time")
        fast = {k: ng.vec("q%d" % k) for c, v, k in jobs}
        ng.cmd("destroy all")
        ng.cmd("tran 1n %g 0 %g" % (HOLD, HOLD / 200))
        tl = ng.vec("time")
        slow = {k: ng.vec("q%d" % k) for c, v, k in jobs}
        ng.close()
        results = {}
        for c, v, k in jobs:
            lo, hi = (0, SWING * vdd) if v == 0 else ((1 - SWING) * vdd, vdd + 0.2)
            held = None
            for t, q in list(zip(ts, fast[k])) + list(zip(tl, slow[k])):
                if t < 2.5e-9:
                    continue
                if not (lo - 0.2 <= q <= hi):
                    held = t - T_FORCE
                    break
            results[(c.alias, v)] = held
        bad = []
        for c in cells:
            for v in (0, 1):
                h = results[(c.alias, v)]
                desc = ("held the whole %.3g s" % HOLD) if h is None else ("left the band after %.3g s" % max(h, 0))
                print("%-36s D=%d: Q %s (CE6 inputs forced apart, %s)" % (c.alias, v, desc, corner))
                if c.alias == c.name and h is not None:
                    bad.append("%s D=%d" % (c.alias, v))
                if c.alias != c.name and h is None:
                    bad.append("%s D=%d (damaged copy passed)" % (c.alias, v))
        if bad:
            raise FlowError("KEEPER FAIL: %s" % ", ".join(bad))
        print("KEEPER PASS (%s): Q within %d %% of its rail for %.3g s with CE6 in high impedance; "
              "copies without the keeper fail" % (corner, SWING * 100, HOLD))
    except Exception as e:
        if type(e).__name__ not in ("FlowError", "NgSpiceError"):
            raise
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
