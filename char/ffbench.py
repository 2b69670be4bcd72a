"""A bench of several flip-flops side by side in one libngspice session (the models load once):
our cells from their Magic R+C extraction, sky130_fd_sc_hd__dfxtp_1 from the kit netlist. Each
flip-flop has its own clock, data, supply source (so its power is its own) and load.

Measurements (every flip-flop at once):
- clkq(slew, load): CLK->Q rise and fall delay (50 %-50 %), the clock a linear ramp whose 20-80 %
  time is `slew`, D settled half a phase before the active edge (the plan of
  characterize.ff_clkq, with a phase long enough for every cell);
- dynamic(): mean supply power over 4 cycles of a 100 MHz clock with D toggling every cycle (Q
  toggles every cycle), after one warm-up cycle, 5 fF on Q;
- static(): mean supply power over the 8 (CLK, D, Q) states, each in a run of its own after both
  values were captured, held 20 us (mean over its last 5 us), as characterize.ff_leakage.
Supply voltage and temperature can be changed between runs (sensitivity sweeps)."""
import os
import re

import numpy as np

from bench import flow, FlowError, ramp_points, crossing, integral, value_at, FULL, ROOT, GMIN, canonical
from ngshared import NgSpice, NgSpiceError
import cellspec

KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
PERIOD = 10e-9
LOAD = 5e-15
SLEW = 0.05e-9


class FF:
    def __init__(self, name, netlist, edge, area):
        self.name, self.netlist, self.edge, self.area = name, netlist, edge, area
        self.act = 1 if edge == "rising" else 0


def flip_flops(workdir, names=None):
    """Our flip-flops (those with a stimulus and a clock edge, or the ones named) and dfxtp_1."""
    out = []
    for c in names or cellspec.stim_cells():
        e = cellspec.clock_edge(c)
        if not e:
            continue
        d = os.path.join(workdir, "cells", c)
        flow.build(c, out=d)
        out.append(FF(c, canonical(flow.rc_extract(c, d)), e, flow.cell_width(c, d) * flow.H))
    out.append(FF(KIT_DFF, flow.KIT_SPICE, "rising", flow.DFXTP_AREA))
    return out


class FFBench:
    def __init__(self, ffs, corner, workdir, tag="ffbench"):
        self.ffs = ffs
        self.corner = corner
        cfg = flow.CORNERS[corner]
        self.vdd = cfg["vdd"]
        self.temp = cfg["temp"]
        os.makedirs(workdir, exist_ok=True)
        L = ["* flip-flop bench %s" % corner, ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"])]
        for n in sorted(set(f.netlist for f in ffs)):
            L.append(".include %s" % n)
        L += [".temp %g" % cfg["temp"], ".option method=gear klu", ".option gmin=%g" % GMIN]
        for i, f in enumerate(ffs):
            conn = []
            for p in flow.subckt_ports(f.netlist, f.name):
                conn.append({"CLK": "clk%d" % i, "D": "d%d" % i, "Q": "q%d" % i, "VPWR": "vp%d" % i,
                             "VPB": "vp%d" % i, "VGND": "0", "VNB": "0"}.get(p) or "x")
                if conn[-1] == "x":
                    raise FlowError("%s: port %s is not CLK D Q or a supply" % (f.name, p))
            L += ["Vdd%d vp%d 0 %g" % (i, i, self.vdd),
                  "Vclk%d clk%d 0 PWL(0 0 1 0)" % (i, i), "Vd%d d%d 0 PWL(0 0 1 0)" % (i, i),
                  "X%d %s %s" % (i, " ".join(conn), f.name), "Cq%d q%d 0 %g" % (i, i, LOAD)]
        L.append(".end")
        self.deck = os.path.join(workdir, "%s_%s.cir" % (tag, corner))
        open(self.deck, "w").write("\n".join(L) + "\n")
        self.ng = NgSpice(os.path.join(workdir, "%s_%s.ngspice.log" % (tag, corner)))
        self.ng.cmd("set ngbehavior=hsa")
        self.ng.cmd("source " + self.deck)
        self.problems = []       # a flip-flop that fails a measurement: its result is None

    def set_supply(self, vdd):
        self.vdd = vdd
        for i in range(len(self.ffs)):
            self.ng.cmd("alter @vdd%d[dc] = %g" % (i, vdd))

    def set_temp(self, temp):
        self.temp = temp
        self.ng.cmd("option temp = %g" % temp)

    def _run(self, clk, d, tstop, tmax, tight=False):
        """clk, d: per flip-flop lists of events (t50, level 'act'/'inact' or 0/1, slew). Every run
        starts from a reset circuit (an operating point from the last solution left drrhff_1's
        floating node where the runs before had it), with the supply and temperature set again."""
        self.ng.cmd("reset")
        if tight:                       # the solver's error control tightened (the static currents: pA)
            self.ng.cmd("option reltol=1e-4 trtol=1")
        for i in range(len(self.ffs)):
            self.ng.cmd("alter @vdd%d[dc] = %g" % (i, self.vdd))
        self.ng.cmd("option temp = %g" % self.temp)
        for i, f in enumerate(self.ffs):
            ce = [(t, f.act if lv == "act" else 1 - f.act, s) for t, lv, s in clk]
            for name, ev, v0 in (("vclk%d" % i, ce, 1 - f.act), ("vd%d" % i, d, 0)):
                pts = ramp_points(ev, self.vdd, v0)
                pts.append((tstop * 1.01, pts[-1][1]))
                self.ng.cmd("alter @%s[pwl] = [ %s ]" % (name, " ".join("%.9g %.6g" % p for p in pts)))
        try:
            self.ng.cmd("tran %g %g 0 %g" % (min(tmax, tstop / 50), tstop, tmax))
        except NgSpiceError as e:
            raise FlowError("flip-flop bench %s: %s" % (self.corner, e))
        r = {"t": np.array(self.ng.vec("time"))}
        for i in range(len(self.ffs)):
            r["q%d" % i] = np.array(self.ng.vec("q%d" % i))
            r["i%d" % i] = -np.array(self.ng.vec("vdd%d#branch" % i))
        self.ng.cmd("destroy all")
        return r

    def clkq(self, slew=SLEW, H=None):
        H = H or {"tt": 2.5e-9, "ff": 2e-9, "ss": 5e-9}[self.corner]
        H = H + slew * FULL
        from characterize import FAST
        clk = [(H, "act", FAST), (2 * H, "inact", FAST), (3 * H, "act", slew), (4 * H, "inact", slew),
               (5 * H, "act", slew), (6 * H, "inact", slew)]
        d = [(1.5 * H, 1, FAST), (3.5 * H, 0, FAST)]     # while the master is opaque: D settled
        r = self._run(clk, d, 6.5 * H, 5e-12)
        out = []
        rc = slew * FULL
        for i, f in enumerate(self.ffs):
            res = {}
            for name, te, rising in (("rise", 3 * H, True), ("fall", 5 * H, False)):
                t50 = crossing(r["t"], r["q%d" % i], self.vdd / 2, te - rc / 2, rising, te + H - rc / 2)
                if t50 is None:
                    self.problems.append("%s %s: no CLK->Q %s at %.2f V %g C" % (f.name, self.corner, name, self.vdd, self.temp))
                    res = None
                    break
                res[name] = t50 - te
            out.append(res)
        return out

    def dynamic(self, cycles=4):
        from characterize import FAST
        T = PERIOD
        clk, d = [], []
        for k in range(cycles + 1):
            clk += [(T * (k + 0.5), "act", SLEW), (T * (k + 1), "inact", SLEW)]
            d.append((T * (k + 0.25), (k + 1) % 2, SLEW))
        tstop = T * (cycles + 1) + T * 0.05
        r = self._run(clk, d, tstop, 10e-12)
        out = []
        for i, f in enumerate(self.ffs):
            # Q must toggle every cycle
            ok = True
            for k in range(1, cycles + 1):
                want = (k + 1) % 2
                if (value_at(r["t"], r["q%d" % i], T * (k + 0.95)) > self.vdd / 2) != bool(want):
                    ok = False
            if not ok:
                self.problems.append("%s %s: Q does not follow D in the power run (%.2f V %g C)"
                                     % (f.name, self.corner, self.vdd, self.temp))
                out.append(None)
                continue
            e = integral(r["t"], r["i%d" % i], T * 1.05, T * (cycles + 1.05)) * self.vdd
            out.append(e / (cycles * T))
        return out

    def static(self, dwell=20e-6, avg=5e-6, tmax=50e-9):
        """Mean supply power over the 8 (CLK, D, Q) states, each state in a run of its own (as the
        characterization's leakage, char/README.md): the other value captured by the active edge at
        1 ns and Q's by the one at 3 ns (every storage node written, none left where the operating
        point put it), then CLK and D set, a dwell of 20 us, the mean over its last 5 us, the
        solver's error control tightened. (One run through all states in turn, with a 1 us step at
        the default control, read drrhff_1's static at ss 0.026 nW where each state's own run gives
        0.052 nW.)"""
        from characterize import FAST
        per = [[] for _ in self.ffs]
        for q in (0, 1):
            for c in ("inact", "act"):
                for dv in (0, 1):
                    clk = [(1e-9, "act", FAST), (2e-9, "inact", FAST), (3e-9, "act", FAST)] + \
                        ([(4e-9, "inact", FAST)] if c == "inact" else [])
                    d = ([(0.3e-9, 1, FAST)] if q == 0 else []) + [(1.5e-9, q, FAST)] + \
                        ([(5e-9, dv, FAST)] if dv != q else [])
                    te = 5.5e-9 + dwell
                    r = self._run(clk, d, te, tmax, tight=True)
                    for i, f in enumerate(self.ffs):
                        if per[i] is None:
                            continue
                        if (value_at(r["t"], r["q%d" % i], te) > self.vdd / 2) != bool(q):
                            self.problems.append("%s %s: state Q=%d lost in the static-power run" % (f.name, self.corner, q))
                            per[i] = None
                            continue
                        per[i].append(integral(r["t"], r["i%d" % i], te - avg, te) / avg * self.vdd)
        return [sum(p) / len(p) if p else None for p in per]

    def close(self):
        """A singular matrix (a floating node in one cell) makes ngspice step gmin for the whole
        circuit, which shifts every neighbour's static current: reported as a problem."""
        self.ng.close()
        seen = set()
        for m in re.finditer(r"singular matrix:\s+check node x(\d+)\.(\S+)", open(self.ng.log.name).read()):
            i = int(m.group(1))
            if i < len(self.ffs) and i not in seen:
                seen.add(i)
                self.problems.append("%s %s: singular matrix at node %s (floating node); the bench's other "
                                     "static currents are not trustworthy" % (self.ffs[i].name, self.corner, m.group(2)))
