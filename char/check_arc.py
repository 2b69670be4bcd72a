#!/usr/bin/env python3
"""Every entry of the Liberty re-simulated, independently of the characterization code.

The committed Liberty (char/lib/) is written by char/characterize.py and char/liberty.py; `liberty.py
compare` regenerates a subset of it with that same code, which would carry the same mistake. This
check shares none of it: its own deck and libngspice session per cell and corner, its own
waveforms, timelines and measurements (Hermite crossings on the output's dV/dt, taken from the
current of a 0 V source in series with the load); it reads from the project only the cell's
netlist (the Magic R+C extraction), its structure (char/cellspec.py: pins, arcs, states) and the
Liberty under test. Every entry of every cell at tt, ss and ff is compared:

  type          Liberty entries                                          compared with
  delay         cell_rise, cell_fall (every table entry)                 CLK->Q / input->output, 50 %-50 %
  transition    rise_transition, fall_transition (every entry)           20 %-80 % of the output
  energy        internal power of output arcs (every entry) and of      supply energy over the edge,
                input pins (every slew)                                  less C_load VDD^2 (output rising)
                                                                         and the input's own energy
  capacitance   capacitance, rise_capacitance, fall_capacitance          charge into the pin / VDD, 0.05 ns
  leakage       leakage_power of every state, cell_leakage_power         mean supply power, 20 us dwell
  constraint    setup_* / hold_* rise/fall_constraint (every entry)      bracket: two runs, below
  pulse         min_pulse_width rise (high) and fall (low) constraint    bracket: two runs, below
  edge, sense   timing_type and timing_sense of every output arc         the clock edge the flip-flop's
                                                                         runs capture on; the input and
                                                                         output edges of the arcs run
  reading       units, thresholds, operating conditions, voltage_map,    this check's conventions and
                the axes of every table's template, max_transition,      corner; the grid it simulated;
                max_capacitance, default_max_transition, area            the cell built from source

Measured types pass when |Liberty - simulated| <= max(REL x |simulated|, ABS) (TOL). A constraint or
pulse value L passes when the cell meets the Liberty's criterion at L + d and misses it at L - d,
d = max(10 % of |L|, 10 ps) (BRACKET): the true value lies within d of L. The criterion of a
setup/hold entry is the one the Liberty states (char/README.md): CLK->Q no more than 10 % above its
value with D settled early, and Q right at the end of the phase, at 5 fF; of a pulse: Q takes the
new D (clock slew 0.01 ns). A Liberty table that the check does not know, a missing one, or one on
another grid than the simulated one, fails.

The gates (make test, after the committed files pass): for every entry type, every kind (rise and
fall; setup and hold, rise and fall; high and low pulse; every corner), a copy of one entry just
past the limit on each side must fail and one just inside must pass, through the same comparison:
1.1 and 0.9 x the limit off the simulated value; for the brackets, the criterion's boundaries
bisected to 1/100 of d first, Liberty values 0.25 x d beyond / within the verdict's limits (the
criterion's own boundary is not monotonic within about 1 ps).
A setup/hold run's CLK->Q is told from the limit within DELAY_EPS (0.5 %): this bench's and the
characterization's settled CLK->Q differ by 0.4 %, and where the push-out is flat that alone moves
the boundary by tens of ps.

usage: check_arc.py [--corner tt,ss,ff] [--jobs N] [CELLS]   simulate, compare char/lib/, the gates
       check_arc.py --lib FILE --corner C [CELLS]             compare FILE (e.g. a damaged copy) with
                                                             the same simulation (bracket runs for
                                                             the constraint values it moved)
Without CELLS: every cell of cells/, each must be a cell of the Liberty file(s), which must hold no
other. Simulation results are kept in build/char/check_arc/sim/ (keyed by netlist and this file).
"""
import hashlib
import json
import multiprocessing
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT, GMIN, canonical  # noqa: E402
from ngshared import NgSpice, NgSpiceError  # noqa: E402
import cellspec  # noqa: E402
import libparse  # noqa: E402

CORNER_NAME = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
WORK = os.path.join(ROOT, "build", "char", "check_arc")
RAMP = 1.0 / 0.6                 # full ramp time / 20-80 % time (the Liberty's slew thresholds)
FAST = 0.05e-9                   # 20-80 % time of the edges that set a cell up
T1 = 0.2e-9                      # setup/hold runs: the first active edge
CAP_SLEW = 0.05e-9               # capacitance: charge at this input slew (the Liberty's convention)
CAP_LOAD = 5e-15                 # ... and load, where an arc's run gives it
CONS_LOAD = 5e-15                # setup/hold and pulse runs: load on Q
PULSE_SLEW = 0.01e-9             # min_pulse_width: clock slew
PUSH = 0.10                      # setup/hold criterion: CLK->Q at most 10 % above the settled one
DELAY_EPS = 0.005                # ... told from the runs' CLK->Q within 0.5 % (this bench's and the
                                 # characterization's settled CLK->Q differ by 0.4 %; where the push-out
                                 # is flat, hrlpffb_1's setup with a 1 ns clock ramp at ff, 10 % +- 0.2 %
                                 # over 60 ps of D, that alone moves the boundary by tens of ps)
CONS_TMAX = 50e-12               # largest solver step of the setup/hold runs (the criterion compares
                                 # delays of runs with the same step: Hermite crossings)
DWELL, AVG = 20e-6, 5e-6         # leakage: dwell in a state, mean over its last AVG
LEAK_TMAX = 50e-9                # ... with this largest step (at 1 us a mean of a few pA drew on 5 points),
                                 # the solver's error control tightened (at the default the few pA were left
                                 # to its steps: the characterization's celem2_1 states moved by up to 0.9 %
                                 # between two extractions that differ by 1e-5 fF in one capacitor)
SHORT_DWELL = 200e-9             # a state whose output floats (not held for DWELL)
SETTLE = {"tt": 1.5e-9, "ss": 3.0e-9, "ff": 1.0e-9}    # combinational/state cells: step between events
PROBE_H = {"tt": 4e-9, "ss": 8e-9, "ff": 3e-9}         # flip-flops: phase of the probe runs
# kind: (relative, absolute floor in Liberty units: ns, pJ, pF, nW)
TOL = {"delay": (0.10, 0.002), "transition": (0.10, 0.002), "energy": (0.10, 0.001),
       "capacitance": (0.10, 0.00005), "leakage": (0.10, 0.001)}
BRACKET = (0.10, 0.010)          # constraint and pulse: d = max(10 % of |L|, 10 ps)
BRACKET_GATE = 0.25              # the bracket gates: Liberty values this share of d beyond / within the
                                 # limits (a criterion's boundary is not monotonic within about 1 ps:
                                 # tgff_1's hold at ff, 1.094 / 1.134 / 1.109 x the settled CLK->Q at
                                 # D 53.2 / 53.4 / 52.6 ps after the edge; 10 % of d, 1 ps, fell in it)
NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9


# ============================================================== one cell in its own session
def pwl_points(events, v0, vdd, tend):
    """Linear ramps: events (t50, level, 20-80 % time), from level v0."""
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t50, lvl, slew in sorted(events):
        if lvl == cur:
            continue
        h = slew * RAMP / 2
        if t50 - h <= pts[-1][0]:
            raise FlowError("input events overlap at %.4g s" % t50)
        pts += [(t50 - h, cur * vdd), (t50 + h, lvl * vdd)]
        cur = lvl
    pts.append((max(tend * 1.01, pts[-1][0] + 1e-12), cur * vdd))
    return pts


class Dut:
    """The cell, a PWL source on every input, on every output a load capacitor behind a 0 V source
    (whose current is C dV/dt), an ideal supply; run() alters the sources and runs a transient."""

    def __init__(self, cell, netlist, corner, inputs, outputs, d):
        cfg = flow.CORNERS[corner]
        self.vdd = self.vdd0 = cfg["vdd"]
        self.temp = None
        self.corner = corner
        self.inputs, self.outputs = list(inputs), list(outputs)
        conn = []
        for p in flow.subckt_ports(netlist, cell):
            if p in ("VPWR", "VPB"):
                conn.append("sup")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            elif p in self.inputs or p in self.outputs:
                conn.append("p_" + p.lower())
            else:
                raise FlowError("%s: port %s is no supply, input or output" % (cell, p))
        L = ["* check_arc %s %s" % (cell, corner), ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"]),
             ".include %s" % netlist, ".temp %g" % cfg["temp"], ".option method=gear klu",
             ".option gmin=%g" % GMIN, "Vsup sup 0 %g" % self.vdd]
        for p in self.inputs:
            L.append("Vin_%s p_%s 0 PWL(0 0 1 0)" % (p.lower(), p.lower()))
        for o in self.outputs:
            L += ["Vout_%s p_%s c_%s 0" % (o.lower(), o.lower(), o.lower()),
                  "Cout_%s c_%s 0 1f" % (o.lower(), o.lower())]
        L += ["Xdut %s %s" % (" ".join(conn), cell), ".end"]
        os.makedirs(d, exist_ok=True)
        deck = os.path.join(d, "%s_%s.cir" % (cell, corner))
        open(deck, "w").write("\n".join(L) + "\n")
        self.ng = NgSpice(os.path.join(d, "%s_%s.log" % (cell, corner)))
        self.ng.cmd("set ngbehavior=hsa")
        self.ng.cmd("source " + deck)
        self.runs = 0

    def run(self, waves, init, loads, tend, tmax, tight=False):
        """tight: the solver's own error control tightened (reltol 1e-4, trtol 1): with Hermite
        crossings, edges within about 2 % at a largest step of 50 ps (tmrff_1: 2.3 s a CLK->Q run
        instead of 7-14 s at a 4 ps step)."""
        # every run from a reset circuit: ngspice starts an operating point from the last
        # solution, and a node that floats in some state then took a value from the runs before
        # (drrhff_1's CLK->Q rise: 782 ps fresh, 826 ps after other runs; a tight run changed the
        # outcome of the pulse runs after it); the options are set again after the reset
        self.ng.cmd("reset")
        if tight:
            self.ng.cmd("option reltol=1e-4 trtol=1")
        if self.vdd != self.vdd0:                  # a supply or temperature other than the corner's
            self.ng.cmd("alter @vsup[dc] = %g" % self.vdd)
        if self.temp is not None:
            self.ng.cmd("option temp = %g" % self.temp)
        for p in self.inputs:
            pts = pwl_points(waves.get(p, []), init[p], self.vdd, tend)
            self.ng.cmd("alter @vin_%s[pwl] = [ %s ]" % (p.lower(), " ".join("%.9g %.6g" % x for x in pts)))
        for o in self.outputs:
            self.ng.cmd("alter @cout_%s[capacitance] = %.6g" % (o.lower(), loads[o]))
        try:
            self.ng.cmd("tran %g %g 0 %g" % (min(tmax, tend / 50), tend, tmax))
        except NgSpiceError as e:
            raise FlowError("transient failed: %s" % e)
        r = {"t": np.array(self.ng.vec("time")), "v": {}, "dv": {}, "i_in": {}}
        for p in self.inputs:
            r["v"][p] = np.array(self.ng.vec("p_" + p.lower()))
            r["i_in"][p] = -np.array(self.ng.vec("vin_%s#branch" % p.lower()))
        for o in self.outputs:
            r["v"][o] = np.array(self.ng.vec("p_" + o.lower()))
            r["dv"][o] = np.array(self.ng.vec("vout_%s#branch" % o.lower())) / loads[o]
        r["i_sup"] = -np.array(self.ng.vec("vsup#branch"))
        self.ng.cmd("destroy all")
        self.runs += 1
        return r

    def close(self):
        self.ng.close()


def cross(r, pin, level, t0, rising, t1=None):
    """First time after t0 (before t1) at which pin crosses level in the given direction: a cubic
    Hermite between the solver's points where dV/dt is known (outputs), linear otherwise."""
    t, v = r["t"], r["v"][pin]
    dv = r["dv"].get(pin)
    i0 = max(1, int(np.searchsorted(t, t0)))
    i1 = len(t) if t1 is None else min(len(t), int(np.searchsorted(t, t1)) + 1)
    a, b = v[i0 - 1:i1 - 1] - level, v[i0:i1] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if not len(idx):
        return None
    k = idx[0] + i0
    ta, tb, h = t[k - 1], t[k], t[k] - t[k - 1]
    if dv is None or h <= 0:
        return ta + (level - v[k - 1]) * h / (v[k] - v[k - 1]) if v[k] != v[k - 1] else tb
    p0, p1, m0, m1 = v[k - 1], v[k], dv[k - 1] * h, dv[k] * h

    def f(x):
        return ((2 * x ** 3 - 3 * x ** 2 + 1) * p0 + (x ** 3 - 2 * x ** 2 + x) * m0
                + (-2 * x ** 3 + 3 * x ** 2) * p1 + (x ** 3 - x ** 2) * m1 - level)
    lo, hi, flo = 0.0, 1.0, f(0.0)
    for _ in range(50):
        m = 0.5 * (lo + hi)
        fm = f(m)
        if (fm < 0) == (flo < 0):
            lo, flo = m, fm
        else:
            hi = m
    return ta + 0.5 * (lo + hi) * h


def at(r, pin, x):
    return float(np.interp(x, r["t"], r["v"][pin]))


def integ(r, y, a, b):
    t = r["t"]
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def out_edge(r, o, vdd, w0, w1, rising):
    """(t50, 20-80 % time) of output o's edge in [w0, w1], None when it is not there or does not
    end on its rail side."""
    t50 = cross(r, o, vdd / 2, w0, rising, w1)
    lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
    ta = cross(r, o, lo * vdd, w0, rising, w1)
    tb = cross(r, o, hi * vdd, w0, rising, w1)
    if t50 is None or ta is None or tb is None or (at(r, o, w1) > vdd / 2) != rising:
        return None
    return t50, tb - ta


# ============================================================== flip-flop runs
class FFRuns:
    def __init__(self, dut, edge):
        self.d = dut
        self.vdd = dut.vdd
        self.act = 1 if edge == "rising" else 0

    def _run(self, clk, d0, dev, load, tend, tmax, tight=False):
        return self.d.run({"CLK": clk, "D": dev}, {"CLK": 1 - self.act, "D": d0}, {"Q": load}, tend, tmax, tight)

    def clkq(self, s, load, H, tmax, wrise=None, tight=False, wfall=None):
        """Q rises at the active edge te1 (D went to 1 half a phase after the previous active edge,
        while the master was opaque: a whole open phase before) and falls at te2 = te1 + 2H.
        {rise, fall: delay, trans, energy}. Energy: supply energy over the edge's window less the
        charge the supply put into the load there (C_load VDD dV); the rising edge's window ends
        wrise after the edge (the Liberty's window: see simulate_ff), before D next switches (half
        a phase on), so D's own energy is not counted in it."""
        a = self.act
        t0 = 0.2e-9
        te1, te2 = t0 + 2 * H, t0 + 4 * H
        clk = [(t0, a, FAST), (t0 + H, 1 - a, FAST), (te1, a, s), (te1 + H, 1 - a, s), (te2, a, s)]
        dev = [(t0 + 0.5 * H, 1, FAST), (te1 + 0.5 * H, 0, FAST)]
        r = self._run(clk, 0, dev, load, te2 + H + 0.05e-9, tmax, tight)
        out = {}
        wr = 0.5 * H - FAST * RAMP / 2 if wrise is None else wrise
        if wr > 0.5 * H - FAST * RAMP / 2 + 1e-15:
            raise FlowError("the rising edge's energy window reaches D's next switch")
        wf = H if wfall is None else min(H, wfall)
        for name, te, rising, wend in (("rise", te1, True, te1 + wr), ("fall", te2, False, te2 - s * RAMP / 2 + wf)):
            w0 = te - s * RAMP / 2
            e = out_edge(r, "Q", self.vdd, w0, te + H - s * RAMP / 2, rising)
            if e is None:
                return None
            en = self.vdd * integ(r, r["i_sup"], w0, wend)
            if rising:
                en -= load * self.vdd * (at(r, "Q", wend) - at(r, "Q", w0))
            out[name] = {"delay": e[0] - te, "trans": e[1], "energy": en}
        return out

    def clock_only(self, s, H):
        """CLK edges with D = Q = 0: energy and CLK charge of its rising and falling edge."""
        a = self.act
        clk = [(H, a, FAST), (2 * H, 1 - a, FAST), (3 * H, a, s), (4 * H, 1 - a, s)]
        r = self._run(clk, 0, [], CONS_LOAD, 5 * H, TIGHT_TMAX, True)
        if at(r, "Q", 4.9 * H) > self.vdd / 2:
            raise FlowError("Q switched in the clock-only run")
        out = {}
        for te, lvl in ((3 * H, a), (4 * H, 1 - a)):
            w0 = te - s * RAMP / 2
            out["rise" if lvl == 1 else "fall"] = (self.vdd * integ(r, r["i_sup"], w0, w0 + H),
                                                   abs(integ(r, r["i_in"]["CLK"], w0, w0 + H)) / self.vdd)
        out["active"] = "rise" if a == 1 else "fall"
        return out

    def d_only(self, s, H):
        """D rises at 3H and falls at 4H with the clock inactive (master open): energy, D charge."""
        a = self.act
        r = self._run([(H, a, FAST), (2 * H, 1 - a, FAST)], 0, [(3 * H, 1, s), (4 * H, 0, s)], CONS_LOAD, 5 * H,
                      TIGHT_TMAX, True)
        out = {}
        for te, name in ((3 * H, "rise"), (4 * H, "fall")):
            w0 = te - s * RAMP / 2
            out[name] = (self.vdd * integ(r, r["i_sup"], w0, w0 + H),
                         abs(integ(r, r["i_in"]["D"], w0, w0 + H)) / self.vdd)
        return out

    def constraint(self, kind, v, sc, sd, x, H, P, tmax):
        """An active edge at T1 captures 1-v, the inactive one P later opens the master for a whole
        phase H, the active edge te ends it; the run ends H after te. setup: D goes to v x before te;
        hold: D takes v in the middle of P (settled, while the master is opaque) and leaves it x after
        te. CLK->Q delay when Q was 1-v before te and is v at the end, else None."""
        a = self.act
        te = T1 + P + H
        clk = [(T1, a, FAST), (T1 + P, 1 - a, FAST), (te, a, sc)]
        dev = [(te - x, v, sd)] if kind == "setup" else [(T1 + P / 2, v, FAST), (te + x, 1 - v, sd)]
        r = self._run(clk, 1 - v, dev, CONS_LOAD, te + H, tmax)
        if (at(r, "Q", T1 + P - 0.01e-9) > self.vdd / 2) == (v == 1) or (at(r, "Q", te + H) > self.vdd / 2) != (v == 1):
            return None
        t50 = cross(r, "Q", self.vdd / 2, te - sc * RAMP / 2, v == 1, te + H)
        return None if t50 is None else t50 - te

    @staticmethod
    def cons_room(kind, sd, H, P):
        """The x a constraint run can hold: (lowest, highest). Beyond, the outcome needs no run:
        D long before the edge (setup) or long after it (hold) meets the criterion, long on the
        other side misses it."""
        te = T1 + P + H
        if kind == "setup":
            return -(H - 0.1e-9 - sd * RAMP / 2), te - (T1 + FAST * RAMP / 2 + 0.05e-9) - sd * RAMP / 2
        return (T1 + P / 2 + FAST * RAMP / 2 + 0.05e-9 + sd * RAMP / 2) - te, H - 0.1e-9 - sd * RAMP / 2

    def pulse(self, high, w, H, tmax):
        """A clock pulse of width w (50 %-50 %) at level 1 (high) or 0: Q must take the new D. A
        pulse at the active level is the capturing one; at the inactive level it lies between two
        active edges and opens the master."""
        a = self.act
        rc = PULSE_SLEW * RAMP
        if w < 1.01 * rc:
            return False
        if (1 if high else 0) == a:
            clk = [(H, a, FAST), (2 * H, 1 - a, FAST), (3 * H, a, PULSE_SLEW), (3 * H + w, 1 - a, PULSE_SLEW)]
            dev = [(1.5 * H, 1, FAST)]
        else:
            clk = [(H, a, FAST), (3 * H - w, 1 - a, PULSE_SLEW), (3 * H, a, PULSE_SLEW)]
            dev = [(1.8 * H, 1, FAST)]
        r = self._run(clk, 0, dev, CONS_LOAD, 4.5 * H, tmax)
        return at(r, "Q", 4.5 * H) > self.vdd / 2

    def leakage(self, c, dv, q):
        """Mean supply power in the state CLK = c, D = dv, Q = q: the other value captured at 1 ns and
        q at 3 ns (so every storage node is written, none left where the operating point put it: with
        q captured alone, hrlpff_1's !CLK&D&Q at ff read 16 % off the characterization's run of the
        same plan in its own deck), then CLK and D set."""
        a = self.act
        clk = [(1e-9, a, FAST), (2e-9, 1 - a, FAST), (3e-9, a, FAST)] + ([(4e-9, 1 - a, FAST)] if c != a else [])
        dev = [(1.5e-9, q, FAST)] + ([(5e-9, dv, FAST)] if dv != q else [])
        tend = 5.5e-9 + DWELL
        r = self._run(clk, 1 - q, dev, CONS_LOAD, tend, LEAK_TMAX, True)
        if (at(r, "Q", tend) > self.vdd / 2) != (q == 1):
            raise FlowError("leakage state CLK=%d D=%d Q=%d not held" % (c, dv, q))
        return integ(r, r["i_sup"], tend - AVG, tend) / AVG * self.vdd


TIGHT_TMAX = 50e-12           # largest step of the flip-flops' measured runs (tightened error control)
SMALL_TMAX = 5e-12            # combinational and state cells: a small fixed largest step (cheap for them;
                              # the tightened control took celem2_1 at ff 1.2 s a run instead of 0.1 s)


def ff_phase(d0, d, tr):
    """Phase (without the ramp) of a CLK->Q run: room for the slowest edge of the run (1.3 x (delay
    + 1.5 x transition)) and 3 x the delay at the report point, at least 0.4 ns: the storage nodes
    settle later than Q in some cells (diceff_1 at 1.6 V read 556 ps instead of 467 ps with the
    first term alone, 1.05 ns)."""
    return max(0.4e-9, 3 * d0, 1.3 * (d + 1.5 * tr))


def ff_timeline(f, grid):
    """Phases of the runs from coarse probes (largest step 50 ps, phase PROBE_H): at the report
    point the CLK->Q delay (constraint runs, the phase); per slew row the slowest edge, at the
    largest load (the phase: ff_phase)."""
    H0 = PROBE_H[f.d.corner]
    m5 = f.clkq(CAP_SLEW, CAP_LOAD, H0 + CAP_SLEW * RAMP, 50e-12)
    if m5 is None:
        raise FlowError("no CLK->Q edge in the probe run")
    d0 = max(m5["rise"]["delay"], m5["fall"]["delay"])
    rows = []
    for s in grid["slews"]:
        m = f.clkq(s, grid["loads"][-1], H0 + s * RAMP, 50e-12)
        if m is None:
            raise FlowError("no CLK->Q edge in the probe run at slew %g" % s)
        e = max(("rise", "fall"), key=lambda e: m[e]["delay"] + 1.5 * m[e]["trans"])
        rows.append({"H": ff_phase(d0, m[e]["delay"], m[e]["trans"]) + s * RAMP})
    return rows, d0


def simulate_ff(f, grid, data, need, log):
    """Fills data (measured entries) unless present, and data['runs'] with the bracket runs in
    need: [("cons", table, ci, di, x) | ("pulse", high, w)]."""
    if "arcs" not in data:
        rows, d0 = ff_timeline(f, grid)
        data["d0"] = d0
        loads = grid["loads"]
        tabs = {e: {k: [[None] * len(loads) for _ in grid["slews"]] for k in ("delay", "trans", "energy")}
                for e in ("rise", "fall")}
        clk_e, d_e = {"rise": [], "fall": []}, {"rise": [], "fall": []}
        caps = {}
        for i, s in enumerate(grid["slews"]):
            row = rows[i]
            H = row["H"]
            co = f.clock_only(s, H)                  # energies and charges, tightened control
            do = f.d_only(s, H)
            for e in ("rise", "fall"):
                clk_e[e].append(co[e][0])
                d_e[e].append(do[e][0])
            if abs(s - CAP_SLEW) < 1e-15:
                caps = {"CLK": {e: co[e][1] for e in ("rise", "fall")}, "D": {e: do[e][1] for e in ("rise", "fall")}}
            # the energy of the rising edge over the Liberty's stated window (char/README.md): from the
            # clock ramp to where D switches in the characterization, half its phase (3 x the CLK->Q
            # delay at the report point, at least 0.4 ns, plus the ramp) after the edge
            wrise = 0.5 * (max(0.4e-9, 3 * d0) + s * RAMP) - FAST * RAMP / 2
            wfall = max(0.4e-9, 3 * d0) + s * RAMP          # the falling edge's: that whole phase
            for j, c in enumerate(loads):
                m = f.clkq(s, c, H, TIGHT_TMAX, wrise, tight=True, wfall=wfall)
                if m is None:
                    raise FlowError("no CLK->Q edge at slew %g load %g" % (s, c))
                for e in ("rise", "fall"):
                    tabs[e]["delay"][i][j] = m[e]["delay"]
                    tabs[e]["trans"][i][j] = m[e]["trans"]
                    tabs[e]["energy"][i][j] = m[e]["energy"] - co[co["active"]][0]
            log("  CLK->Q slew %g done (%d runs, %.1f s cpu)" % (s, f.d.runs, time.process_time()))
        if not caps:
            raise FlowError("the Liberty's slews do not hold %g s (capacitance)" % CAP_SLEW)
        data["arcs"] = {"Q|CLK": tabs}
        data["pin_energy"] = {"CLK": clk_e, "D": d_e}
        data["caps"] = caps
        data["leakage"] = {}
        for q in (0, 1):
            for c in (0, 1):
                for dv in (0, 1):
                    when = "%sCLK&%sD&%sQ" % ("" if c else "!", "" if dv else "!", "" if q else "!")
                    data["leakage"][when] = f.leakage(c, dv, q)
        log("  leakage done (%d runs, %.1f s cpu)" % (f.d.runs, time.process_time()))
    data.setdefault("nom", {})
    data.setdefault("runs", {})
    data.setdefault("found", {})
    todo = []
    for item in need:
        if item[0] == "bisect":
            # ("bisect", an item at some x, lo, hi, res, eps): the smallest x within res that meets
            # the criterion told with eps (meets()), the bracket [lo, hi] widened until it holds a
            # miss at lo and a pass at hi (the gates' limits of an entry)
            _, base, lo, hi, res, eps = item
            bk = bisect_key(item)
            if bk not in data["found"]:
                def ok(x):
                    probe = base[:-1] + (x,)
                    ff_bracket_runs(f, grid, data, [probe], log)
                    return meets(data["runs"][run_key(probe)], eps)
                w = hi - lo
                for _ in range(6):
                    if not ok(lo):
                        break
                    lo -= w
                for _ in range(6):
                    if ok(hi):
                        break
                    hi += w
                if ok(lo) or not ok(hi):
                    raise FlowError("gate: %s has no boundary near [%.1f, %.1f] ps" % (run_key(base), lo * 1e12, hi * 1e12))
                while hi - lo > res:
                    m = 0.5 * (lo + hi)
                    if ok(m):
                        hi = m
                    else:
                        lo = m
                data["found"][bk] = hi
        else:
            todo.append(item)
    ff_bracket_runs(f, grid, data, todo, log)
    return data


def meets(run, eps=0.0):
    """A run's outcome against the criterion: a pulse run is True or False; a setup/hold run is
    the CLK->Q delay over the settled one (None: Q did not take D), which meets the criterion at
    most 1 + PUSH (eps: the measurement's share, + on the side that must meet, - on the other)."""
    if isinstance(run, bool):
        return run
    return run is not None and run <= (1 + PUSH) * (1 + eps)


def bisect_key(item):
    _, base, lo, hi, res, eps = item
    return "%s|%.3f|%.3f|%.4f|%g" % (run_key(base[:-1] + (0.0,)), lo * 1e12, hi * 1e12, res * 1e12, eps)


def ff_bracket_runs(f, grid, data, need, log):
    """The constraint and pulse runs of need not yet in data['runs']."""
    for item in need:
        key = run_key(item)
        if key in data["runs"]:
            continue
        if len(data["runs"]) % 20 == 0:
            log("  bracket runs: %d (%d runs, %.1f s cpu)" % (len(data["runs"]), f.d.runs, time.process_time()))
        if item[0] == "pulse":
            _, high, w = item
            # the Liberty's phase (3 x CLK->Q at the report point): Q is read 1.5 phases after the
            # pulse, and a longer wait let a marginal capture resolve (hrlpffb_1's low pulse at tt)
            H = max(0.4e-9, 3 * data["d0"]) + PULSE_SLEW * RAMP
            # a pulse longer than the room in the run: Q surely takes D
            data["runs"][key] = True if w >= 1.1 * H else bool(f.pulse(high, w, H, 10e-12))
            continue
        _, table, ci, di, x = item
        kind, dname = table.split("_")
        v = (1 if dname == "rise" else 0) if kind == "setup" else (0 if dname == "rise" else 1)
        sc, sd = grid["cslews"][ci], grid["cslews"][di]
        # the phase: the Liberty's (3 x CLK->Q at the report point), longer only as far as this
        # run's own x needs room (a cell's largest |x| for every run made hrlpff_1 at ff 233 s)
        H = max(0.4e-9, 3 * data["d0"], abs(x) / 0.6) + (sc + sd) * RAMP
        P = max(0.3e-9, 1.5 * data["d0"]) + FAST * RAMP
        lo, hi = f.cons_room(kind, sd, H, P)
        if x >= hi or x <= lo:
            data["runs"][key] = 1.0 if x >= hi else None
            continue
        nk = "%d|%d" % (v, ci)
        if nk not in data["nom"]:
            # the reference: D switched in the middle of P (settled), the same timeline
            Hn = max(0.4e-9, 3 * data["d0"]) + sc * RAMP
            nom = f.constraint("setup", v, sc, FAST, Hn + P / 2, Hn, P, CONS_TMAX)
            if nom is None:
                raise FlowError("no capture with D settled early (D=%d, CLK slew %g)" % (v, sc))
            data["nom"][nk] = nom
        dl = f.constraint(kind, v, sc, sd, x, H, P, CONS_TMAX)
        data["runs"][key] = None if dl is None else dl / data["nom"][nk]      # CLK->Q / the settled one
    return data


def run_key(item):
    if item[0] == "pulse":
        return "pulse|%s|%.2f" % ("high" if item[1] else "low", item[2] * 1e12)
    return "cons|%s|%d|%d|%.2f" % (item[1], item[2], item[3], item[4] * 1e12)


# ============================================================== combinational and state cells
def walk(spec, path, t0, step):
    waves = {p: [] for p in spec.inputs}
    t = t0
    for a, b in zip(path, path[1:]):
        for i, p in enumerate(spec.inputs):
            if a[i] != b[i]:
                waves[p].append((t, b[i], FAST))
        t += step
    return dict(zip(spec.inputs, path[0])), waves, t


def switch(spec, waves, frm, to, t, slew):
    for i, p in enumerate(spec.inputs):
        if frm[i] != to[i]:
            waves[p].append((t, to[i], slew))


def simulate_nonff(dut, spec, grid, corner, data, log):
    if "arcs" in data:
        return data
    vdd = dut.vdd
    T0 = SETTLE[corner]

    def settled(r, t, want):
        return all(abs(at(r, o, t) - w * vdd) < 0.02 * vdd for o, w in zip(spec.outputs, want))

    # the inputs' own energy and charge: a switch that changes no output, and back
    hidden, caps = {}, {}
    for p, q in sorted(cellspec.quiet_moves(spec).items()):
        ups = {pp: q["to"][spec.inputs.index(pp)] == 1 for pp in q["pins"]}
        e1s, e2s = [], []
        for s in grid["slews"]:
            rr = s * RAMP
            for k in range(3):
                T = T0 * 2 ** k
                init, waves, t = walk(spec, q["path"], 0.2e-9, T)
                t1 = t + rr / 2
                switch(spec, waves, q["combo"], q["to"], t1, s)
                t2 = t1 + rr + T
                switch(spec, waves, q["to"], q["combo"], t2, s)
                tend = t2 + rr / 2 + T
                r = dut.run(waves, init, {o: CAP_LOAD for o in spec.outputs}, tend, SMALL_TMAX)
                if settled(r, tend, q["state"]):
                    break
                # else a longer step; an output that floats there (a clock-gated C-element)
                # may never settle: its level does not decide the energy, the last run counts
            w1, w2 = (t1 - rr / 2, t1 + rr / 2 + T), (t2 - rr / 2, t2 + rr / 2 + T)
            e1s.append(vdd * integ(r, r["i_sup"], *w1) / len(q["pins"]))
            e2s.append(vdd * integ(r, r["i_sup"], *w2) / len(q["pins"]))
            if abs(s - CAP_SLEW) < 1e-15:
                for pp in q["pins"]:
                    c1 = abs(integ(r, r["i_in"][pp], *w1)) / vdd
                    c2 = abs(integ(r, r["i_in"][pp], *w2)) / vdd
                    caps[pp] = {"rise": c1, "fall": c2} if ups[pp] else {"rise": c2, "fall": c1}
        for pp in q["pins"]:
            hidden[pp] = {"rise": e1s if ups[pp] else e2s, "fall": e2s if ups[pp] else e1s}
    # every arc in every context at every (slew, load)
    arc_caps = {}
    ctx = {}
    for a in cellspec.arcs(spec):
        key = "%s|%s|%s" % (a["out"], a["pin"], "rise" if a["out_rise"] else "fall")
        tab = {k: [[None] * len(grid["loads"]) for _ in grid["slews"]] for k in ("delay", "trans", "energy")}
        for i, s in enumerate(grid["slews"]):
            rr = s * RAMP
            for j, c in enumerate(grid["loads"]):
                for k in range(3):
                    T = T0 * 2 ** k
                    init, waves, t = walk(spec, a["path"], 0.2e-9, T)
                    t1 = t + rr / 2
                    switch(spec, waves, a["combo"], a["to"], t1, s)
                    tend = t1 + rr / 2 + T
                    r = dut.run(waves, init, {o: c for o in spec.outputs}, tend, SMALL_TMAX)
                    e = out_edge(r, a["out"], vdd, t1 - rr / 2, tend, a["out_rise"])
                    if e is not None and abs(at(r, a["out"], tend) - (vdd if a["out_rise"] else 0)) < 0.02 * vdd:
                        break
                else:
                    raise FlowError("no settled %s edge for the arc from %s" % (a["out"], a["pin"]))
                w = (t1 - rr / 2, tend)
                en = vdd * integ(r, r["i_sup"], *w)
                if a["out_rise"]:
                    en -= c * vdd * (at(r, a["out"], tend) - at(r, a["out"], w[0]))
                edir = "rise" if a["in_rise"] else "fall"
                if a["pin"] in hidden:
                    en -= hidden[a["pin"]][edir][i] * len(a["pins"])
                tab["delay"][i][j] = e[0] - t1
                tab["trans"][i][j] = e[1]
                tab["energy"][i][j] = en
                if abs(s - CAP_SLEW) < 1e-15 and abs(c - CAP_LOAD) < 1e-21:
                    arc_caps.setdefault(a["pin"], {}).setdefault(edir, []).append(
                        abs(integ(r, r["i_in"][a["pin"]], *w)) / vdd)
        ctx.setdefault(key, []).append(tab)
        log("  arc %s (%d runs)" % (key, dut.runs))
    arcs = {}
    for key, tabs in ctx.items():
        o, p, e = key.split("|")
        g = {k: [[None] * len(grid["loads"]) for _ in grid["slews"]] for k in ("delay", "trans", "energy")}
        for i in range(len(grid["slews"])):
            for j in range(len(grid["loads"])):
                for k in ("delay", "trans", "energy"):          # each table its own worst context
                    g[k][i][j] = max(tb[k][i][j] for tb in tabs)
        arcs.setdefault("%s|%s" % (o, p), {})[e] = g
    for p in spec.inputs:
        if p not in caps:
            got = arc_caps.get(p)
            if not got:
                raise FlowError("no capacitance run for pin %s" % p)
            caps[p] = {e: max(got.get(e) or [max(max(v) for v in got.values())]) for e in ("rise", "fall")}
    data["arcs"] = arcs
    data["pin_energy"] = hidden
    data["caps"] = caps
    # leakage of every reachable state
    data["leakage"] = {}
    for (combo, st), path in sorted(cellspec.paths(spec).items()):
        when = cellspec.lib_and(spec, combo) + "&" + cellspec.lib_and(spec, st, spec.outputs)
        for dwell in (DWELL, SHORT_DWELL):
            init, waves, t = walk(spec, path, 0.2e-9, T0)
            tend = t + dwell
            r = dut.run(waves, init, {o: CAP_LOAD for o in spec.outputs}, tend, min(dwell / 20, LEAK_TMAX), tight=True)
            held = all(abs(at(r, o, tend) - w * vdd) < flow.SWING * vdd for o, w in zip(spec.outputs, st))
            if held:
                p = integ(r, r["i_sup"], tend - dwell / 4, tend) / (dwell / 4) * vdd
                data["leakage"][when] = p if dwell == DWELL else max(0.0, p)
                break
        else:
            raise FlowError("state %s not held even for %g s" % (when, SHORT_DWELL))
    log("  leakage done (%d runs)" % dut.runs)
    return data


# ============================================================== the Liberty's entries
def grid_of(lc):
    """The index values of the cell's tables (s, F): every 5 x 5 table on one grid."""
    slews, loads, cslews = set(), set(), set()
    for pin in lc.sub("pin"):
        for g in pin.sub("timing") + pin.sub("internal_power"):
            for t in g.groups:
                if "index_1" not in t.attrs:
                    continue
                i1, i2, _ = t.table()
                if t.kind.endswith("_constraint"):
                    cslews.add(tuple(i1))
                    cslews.add(tuple(i2))
                else:
                    slews.add(tuple(i1))
                    if i2:
                        loads.add(tuple(i2))
    if len(slews) > 1 or len(loads) > 1 or len(cslews) > 1:
        raise FlowError("%s: tables on more than one grid" % lc.args[0])
    g = {"slews": [x / NS for x in (slews.pop() if slews else ())],
         "loads": [x / PF for x in (loads.pop() if loads else ())],
         "cslews": [x / NS for x in (cslews.pop() if cslews else ())]}
    return g


def entries(lc):
    """Every entry of the cell that this check compares: (type, name, kind, Liberty value, where)
    with where = the key of the simulated value. A group or table it does not know is a problem."""
    out, bad = [], []
    cell = lc.args[0]
    for g in lc.sub("leakage_power"):
        out.append(("leakage", "leakage %s" % g.attrs.get("when"), "state", float(g.attrs["value"]),
                    ("leak", g.attrs.get("when"))))
    if "cell_leakage_power" in lc.attrs:
        out.append(("leakage", "cell_leakage_power", "mean", float(lc.attrs["cell_leakage_power"]), ("leakmean",)))
    for pin in lc.sub("pin"):
        p = pin.args[0]
        dirn = pin.attrs.get("direction")
        if dirn == "input":
            for a, e in (("capacitance", "mean"), ("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
                if a not in pin.attrs:
                    bad.append("%s pin %s: no %s" % (cell, p, a))
                    continue
                out.append(("capacitance", "pin %s %s" % (p, a), e, float(pin.attrs[a]), ("cap", p, e)))
            for ip in pin.sub("internal_power"):
                for t in ip.groups:
                    e = t.kind.replace("_power", "")
                    if t.kind not in ("rise_power", "fall_power"):
                        bad.append("%s pin %s: internal_power table %s not checked" % (cell, p, t.kind))
                        continue
                    for i, v in enumerate(t.table()[2][0]):
                        out.append(("energy", "pin %s %s slew#%d" % (p, t.kind, i), e, v, ("pinE", p, e, i)))
            for tg in pin.sub("timing"):
                tt = tg.attrs.get("timing_type", "")
                if tt == "min_pulse_width":
                    for t in tg.groups:
                        hi = {"rise_constraint": True, "fall_constraint": False}.get(t.kind)
                        if hi is None:
                            bad.append("%s pin %s: min_pulse_width %s not checked" % (cell, p, t.kind))
                            continue
                        out.append(("pulse", "min_pulse_width %s" % ("high" if hi else "low"),
                                    "high" if hi else "low", t.table()[2][0][0], ("pulse", hi)))
                elif re.fullmatch(r"(setup|hold)_(rising|falling)", tt):
                    kind = tt.split("_")[0]
                    for t in tg.groups:
                        if t.kind not in ("rise_constraint", "fall_constraint"):
                            bad.append("%s pin %s: %s table %s not checked" % (cell, p, tt, t.kind))
                            continue
                        name = "%s_%s" % (kind, t.kind.split("_")[0])
                        for ci, row in enumerate(t.table()[2]):
                            for di, v in enumerate(row):
                                out.append(("constraint", "%s %s [%d][%d]" % (tt, t.kind, ci, di), name, v,
                                            ("cons", name, ci, di)))
                else:
                    bad.append("%s pin %s: timing type %s not checked" % (cell, p, tt))
        elif dirn == "output":
            for tg in pin.sub("timing"):
                rp = tg.attrs.get("related_pin")
                for t in tg.groups:
                    m = re.fullmatch(r"cell_(rise|fall)|(rise|fall)_transition", t.kind)
                    if not m:
                        bad.append("%s %s<-%s: table %s not checked" % (cell, p, rp, t.kind))
                        continue
                    e = m.group(1) or m.group(2)
                    typ = "delay" if m.group(1) else "transition"
                    for i, row in enumerate(t.table()[2]):
                        for j, v in enumerate(row):
                            out.append((typ, "%s->%s %s [%d][%d]" % (rp, p, t.kind, i, j), e, v,
                                        ("arc", "%s|%s" % (p, rp), e, "delay" if typ == "delay" else "trans", i, j)))
            for ip in pin.sub("internal_power"):
                rp = ip.attrs.get("related_pin")
                for t in ip.groups:
                    if t.kind not in ("rise_power", "fall_power"):
                        bad.append("%s %s<-%s: internal_power table %s not checked" % (cell, p, rp, t.kind))
                        continue
                    e = t.kind.split("_")[0]
                    for i, row in enumerate(t.table()[2]):
                        for j, v in enumerate(row):
                            out.append(("energy", "%s->%s %s [%d][%d]" % (rp, p, t.kind, i, j), e, v,
                                        ("arc", "%s|%s" % (p, rp), e, "energy", i, j)))
        elif dirn != "internal":
            bad.append("%s pin %s: direction %s not checked" % (cell, p, dirn))
    return out, bad


def bracket(L):
    return max(BRACKET[0] * abs(L), BRACKET[1])


def bracket_items(ents, grid):
    """The runs that decide the constraint and pulse entries: (L + d, L - d) each."""
    items = []
    for typ, name, kind, v, where in ents:
        if typ == "constraint":
            L, d = v / NS, bracket(v) / NS
            items += [("cons", where[1], where[2], where[3], x) for x in (L + d, L - d)]
        elif typ == "pulse":
            L, d = v / NS, bracket(v) / NS
            items += [("pulse", where[1], x) for x in (L + d, L - d)]
    return items


def simulated(sim, where, spec_pairs):
    """The simulated value (Liberty units) of an entry, or a string saying why there is none."""
    k = where[0]
    if k == "leak":
        # the Liberty writes a state that reads below 0 (a floating output discharging) as 0
        x = sim["leakage"].get(where[1])
        return "no reachable state %s" % where[1] if x is None else max(0.0, x) * NW
    if k == "leakmean":
        vals = [max(0.0, x) for x in sim["leakage"].values()]
        return sum(vals) / len(vals) * NW
    if k == "cap":
        c = sim["caps"].get(where[1])
        if c is None:
            return "no capacitance run for %s" % where[1]
        return ((c["rise"] + c["fall"]) / 2 if where[2] == "mean" else c[where[2]]) * PF
    if k == "pinE":
        e = sim["pin_energy"].get(where[1])
        return "no quiet switch of %s" % where[1] if e is None else e[where[2]][where[3]] * PJ
    if k == "arc":
        grp = sim["arcs"].get(where[1])
        if grp is None:
            o, p = where[1].split("|")
            grp = sim["arcs"].get("%s|%s" % (o, spec_pairs.get(p, p)))     # a pair's partner: same runs
        if grp is None or where[2] not in grp:
            return "no %s arc %s in the cell" % (where[2], where[1])
        x = grp[where[2]][where[3]][where[4]][where[5]]
        return x * (PJ if where[3] == "energy" else NS)
    return "unknown entry"


def verdict(sim, ent, pairs):
    """(ok, text) of one entry; None when a bracket run it needs is missing."""
    typ, name, kind, v, where = ent
    if typ in TOL:
        s = simulated(sim, where, pairs)
        if isinstance(s, str):
            return False, "%s: %s" % (name, s)
        rel, ab = TOL[typ]
        lim = max(rel * abs(s), ab)
        ok = abs(v - s) <= lim * (1 + 1e-9)
        return ok, "%s: simulated %.6g, Liberty %.6g (%+.1f %%, limit %.3g)" % (
            name, s, v, 100 * (v - s) / s if s else 0.0, lim)
    L, d = v / NS, bracket(v) / NS
    if typ == "constraint":
        keys = [run_key(("cons", where[1], where[2], where[3], x)) for x in (L + d, L - d)]
    else:
        keys = [run_key(("pulse", where[1], x)) for x in (L + d, L - d)]
    if any(k not in sim.get("runs", {}) for k in keys):
        return None
    # the cell must meet the criterion at L + d and miss it at L - d (for setup/hold told within
    # DELAY_EPS of the limit: a delay within 0.5 % above the limit still meets it at L + d, one within
    # 0.5 % below it still misses it at L - d)
    up = meets(sim["runs"][keys[0]], DELAY_EPS)
    down = meets(sim["runs"][keys[1]], -DELAY_EPS)
    ok = up and not down
    return ok, "%s: Liberty %.1f ps; the cell %s at %.1f ps and %s at %.1f ps%s" % (
        name, L * 1e12, "passes" if up else "FAILS", (L + d) * 1e12, "passes" if down else "fails",
        (L - d) * 1e12, "" if ok else " (should pass at L + d and fail at L - d, d = %.1f ps)" % (d * 1e12))


# ============================================================== jobs (one process per cell and corner)
def sim_path(corner, cell):
    return os.path.join(WORK, "sim", corner, cell + ".json")


def sim_key(net, grid):
    h = hashlib.sha1(open(net, "rb").read())
    h.update(open(os.path.abspath(__file__), "rb").read())
    h.update(json.dumps({k: grid[k] for k in ("slews", "loads", "cslews")}, sort_keys=True).encode())
    return h.hexdigest()


def load_sim(corner, cell, key):
    p = sim_path(corner, cell)
    if os.path.isfile(p):
        d = json.load(open(p))
        if d.get("key") == key:
            return d
    return {"key": key}


def _job(args):
    cell, corner, net, grid, need = args
    t0, c0 = time.time(), time.process_time()
    lines = []
    try:
        data = load_sim(corner, cell, sim_key(net, grid))
        spec = cellspec.read(cell, os.path.join(WORK, "spec", corner, cell))
        dut = Dut(cell, net, corner, spec.inputs, spec.outputs, os.path.join(WORK, "runs", corner))
        try:
            if spec.kind == "ff":
                simulate_ff(FFRuns(dut, spec.edge), grid, data, need, lines.append)
            else:
                simulate_nonff(dut, spec, grid, corner, data, lines.append)
        finally:
            dut.close()
        data["kind"] = spec.kind
        p = sim_path(corner, cell)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        tmp = p + ".tmp%d" % os.getpid()
        json.dump(data, open(tmp, "w"))
        os.replace(tmp, p)
        err = None
    except (FlowError, NgSpiceError) as e:
        err = str(e)
    return cell, corner, err, "\n".join(lines), time.time() - t0, time.process_time() - c0


def run_jobs(todo, jobs):
    bad = []
    if not todo:
        return bad
    # the largest first (a flip-flop's netlist), so that the last one to end is a small one
    todo.sort(key=lambda a: -os.path.getsize(a[2]) * (2 if a[1] == "ss" else 1))
    with multiprocessing.get_context("fork").Pool(max(1, min(jobs, len(todo))), maxtasksperchild=1) as pool:
        for cell, corner, err, log, dt, cpu in pool.imap_unordered(_job, todo):
            print("[time] check_arc simulation %s %s: %.1f s (%.1f s cpu)%s" % (
                cell, corner, dt, cpu, "" if not err else " ERROR"), flush=True)
            if os.environ.get("CHECK_ARC_VERBOSE"):
                print(log, flush=True)
            if err:
                bad.append("%s %s: %s" % (cell, corner, err))
    return bad


# the conventions this check reads every Liberty with (and measures in): a file that states others
# would be read by a tool otherwise than this check reads it
HEADER = dict([("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
               ("leakage_power_unit", "1nW"), ("slew_derate_from_library", "1")] +
              [("%s_threshold_pct_%s" % (w, e), "50") for w in ("input", "output") for e in ("rise", "fall")] +
              [("slew_%s_threshold_pct_%s" % (w, e), v) for w, v in (("lower", "20"), ("upper", "80"))
               for e in ("rise", "fall")])
TEMPLATE_VARS = {"delay": ["input_net_transition", "total_output_net_capacitance"],
                 "energy": ["input_transition_time", "total_output_net_capacitance"],
                 "pin_energy": ["input_transition_time"],
                 "constraint": ["related_pin_transition", "constrained_pin_transition"]}
lib_head = {}        # corner -> (problems of its Liberty's header, {template: [variables]})
cell_area = {}       # cell -> width x height of the cell built from source (um2)


def same(a, b):
    try:
        return abs(float(a) - float(b)) <= 1e-6 * max(1.0, abs(float(b)))
    except (TypeError, ValueError):
        return False


def header_problems(lib, corner):
    """The library's units, thresholds, operating conditions and supply voltages against the
    conventions of this check and the corner it simulates."""
    txt = open(lib).read()
    i = txt.find("\n    cell (")
    head = txt if i < 0 else txt[:i]
    bad = []
    for k, v in HEADER.items():
        got = re.findall(r"^\s*%s\s*:\s*\"?([^\";]*?)\"?\s*;" % k, head, re.M)
        if len(got) != 1 or (got[0] != v and not same(got[0], v)):
            bad.append("library %s %s, this check reads and measures %s" % (k, got or "missing", v))
    got = re.findall(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if len(got) != 1 or not same(got[0][0], 1) or got[0][1].lower() != "pf":
        bad.append("library capacitive_load_unit %s, this check reads 1 pf" % (got or "missing"))
    cfg = flow.CORNERS[corner]
    name = CORNER_NAME[corner]
    oc = re.findall(r'operating_conditions\s*\(\s*"?([\w]+)"?\s*\)\s*\{(.*?)\}', head, re.S)
    if len(oc) != 1 or oc[0][0] != name:
        bad.append("library operating_conditions %s, want one named %s" % ([o[0] for o in oc], name))
    else:
        for k, v in (("voltage", cfg["vdd"]), ("temperature", cfg["temp"])):
            got = re.findall(r"\b%s\s*:\s*([-\d.]+)\s*;" % k, oc[0][1])
            if len(got) != 1 or not same(got[0], v):
                bad.append("library operating_conditions %s %s, this check simulates %s" % (k, got, v))
    for k, v in (("default_operating_conditions", name), ("nom_voltage", cfg["vdd"]), ("nom_temperature", cfg["temp"])):
        got = re.findall(r"^\s*%s\s*:\s*\"?([^\";]*?)\"?\s*;" % k, head, re.M)
        if len(got) != 1 or (got[0] != str(v) and not same(got[0], v)):
            bad.append("library %s %s, this check simulates %s" % (k, got or "missing", v))
    vm = {}
    for n, v in re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-\d.]+)\s*\)', head):
        vm.setdefault(n, []).append(v)
    for n, v in (("VPWR", cfg["vdd"]), ("VPB", cfg["vdd"]), ("VGND", 0), ("VNB", 0)):
        if len(vm.get(n, [])) != 1 or not same(vm[n][0], v):
            bad.append("library voltage_map %s %s, this check simulates %s V" % (n, vm.get(n, "missing"), v))
    return bad


def view_problems(lc, corner, grid):
    """The cell's templates (the variables of every table's axes), range (max_transition,
    max_capacitance) and area against the tables this check simulated and the cell built from
    source; with the library header's problems."""
    heads, templates, dmt = lib_head[corner]
    bad = list(heads)
    cell = lc.args[0]
    top_s = max(grid["slews"] or [0]) * NS
    if not same(dmt, top_s):
        bad.append("library default_max_transition %s, the largest slew simulated is %g" % (dmt, top_s))
    if cell in cell_area and not same(lc.attrs.get("area"), cell_area[cell]):
        bad.append("area %s, the cell built from source is %.6f um2" % (lc.attrs.get("area"), cell_area[cell]))
    top_c = max(grid["loads"] or [0]) * PF
    for pin in lc.sub("pin"):
        p, dirn = pin.args[0], pin.attrs.get("direction")
        if "max_transition" in pin.attrs and not same(pin.attrs["max_transition"], top_s):
            bad.append("pin %s max_transition %s, the largest slew simulated is %g" % (p, pin.attrs["max_transition"], top_s))
        if dirn == "output":
            if not same(pin.attrs.get("max_capacitance"), top_c):
                bad.append("pin %s max_capacitance %s, the largest load simulated is %g" % (
                    p, pin.attrs.get("max_capacitance", "missing"), top_c))
        for g in pin.sub("timing") + pin.sub("internal_power"):
            for tb in g.groups:
                if not tb.kind.endswith(("_constraint", "_transition", "_power")) and not tb.kind.startswith("cell_"):
                    continue
                tpl = tb.args[0] if tb.args else None
                if g.kind == "timing" and g.attrs.get("timing_type") == "min_pulse_width":
                    want = None
                elif tb.kind.endswith("_constraint"):
                    want = TEMPLATE_VARS["constraint"]
                elif tb.kind.endswith("_power"):
                    want = TEMPLATE_VARS["energy" if dirn == "output" else "pin_energy"]
                else:
                    want = TEMPLATE_VARS["delay"]
                if want is None:
                    if tpl != "scalar":
                        bad.append("pin %s min_pulse_width %s on template %s, want scalar" % (p, tb.kind, tpl))
                    continue
                got = templates.get(tpl)
                if got != want:
                    bad.append("pin %s %s %s on template %s with variables %s, this check simulated %s" % (
                        p, g.kind, tb.kind, tpl, got, want))
    return bad


def lib_cells(lib, cells, full, corner):
    flow.need_file(lib, what="Liberty")
    L = libparse.read(lib)
    templates = {}
    for g in L.sub("lu_table_template") + L.sub("power_lut_template"):
        templates[g.args[0]] = [g.attrs[v] for v in ("variable_1", "variable_2", "variable_3") if v in g.attrs]
    lib_head[corner] = (header_problems(lib, corner), templates, L.attrs.get("default_max_transition"))
    if full:
        extra = sorted(set(c.args[0] for c in L.sub("cell")) - set(cells))
        if extra:
            raise FlowError("%s has cells that cells/ does not: %s" % (lib, " ".join(extra)))
    out = {}
    for c in cells:
        lc = L.one("cell", c)
        if lc is None:
            raise FlowError("%s is not a cell of %s" % (c, os.path.relpath(lib, ROOT)))
        out[c] = lc
    return out


def arc_kind_problems(lc, spec):
    """Each output timing group's edge and sense against the arcs the simulation runs: a flip-flop's
    CLK->Q on the clock edge it is clocked on (its runs measure Q after that edge, and fail without
    one); a combinational or state cell's timing_sense from the input and output edges of its arcs
    (each run must end with the output settled at that edge: positive_unate when every arc's output
    moves with its input, negative_unate when against it, else non_unate; a complementary partner
    pin the inverse). A group for an arc the cell does not have is a problem too."""
    bad = []
    cell = lc.args[0]
    if spec.kind == "ff":
        want = {("Q", "CLK"): ("%s_edge" % spec.edge, "non_unate")}
    else:
        senses = {}
        for a in cellspec.arcs(spec):
            senses.setdefault((a["out"], a["pin"]), set()).add(a["in_rise"] == a["out_rise"])
        want = {}
        inv = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
        for (o, p), s in senses.items():
            sense = "positive_unate" if s == {True} else "negative_unate" if s == {False} else "non_unate"
            want[(o, p)] = ("combinational", sense)
            if p in spec.pairs:
                want[(o, spec.pairs[p])] = ("combinational", inv[sense])
    for pin in lc.sub("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for tg in pin.sub("timing"):
            key = (pin.args[0], tg.attrs.get("related_pin"))
            got = (tg.attrs.get("timing_type", "combinational"), tg.attrs.get("timing_sense"))
            if key not in want:
                bad.append("%s<-%s: a timing group for an arc the cell does not have" % key)
            elif got != want[key]:
                bad.append("%s<-%s: timing_type %s, timing_sense %s; the simulated arcs give %s, %s"
                           % (key + got + want[key]))
    return bad


def prepare(libs, cells, nets, jobs):
    """Entries of every (corner, cell), simulated (what is missing, in parallel). Returns
    {(corner, cell): (entries, problems, sim, pairs)}."""
    plan, todo = {}, []
    for k, lcs in libs.items():
        for c in cells:
            ents, probs = entries(lcs[c])
            grid = grid_of(lcs[c])
            need = bracket_items(ents, grid)
            sim = load_sim(k, c, sim_key(nets[c], grid))
            plan[(k, c)] = (ents, probs, grid)
            if "arcs" not in sim or any(run_key(x) not in sim.get("runs", {}) for x in need):
                todo.append((c, k, nets[c], grid, need))
    bad = run_jobs(todo, jobs)
    if bad:
        raise FlowError("ARC CHECK: simulation failed: " + "; ".join(bad))
    out = {}
    for (k, c), (ents, probs, grid) in plan.items():
        spec = cellspec.read(c, os.path.join(WORK, "spec", k, c))
        probs = probs + arc_kind_problems(libs[k][c], spec) + view_problems(libs[k][c], k, grid)
        out[(k, c)] = (ents, probs, load_sim(k, c, sim_key(nets[c], grid)), spec.pairs, grid)
    return out


def compare(prep, quiet=False):
    """Every entry against the simulation. Returns (problems, counts by type)."""
    bad, count = [], {}
    for (k, c), (ents, probs, sim, pairs, grid) in sorted(prep.items()):
        worst = {}
        for p in probs:
            bad.append("%s %s %s" % (k, c, p))
            print("ARC FAIL %s %s %s" % (k, c, p))
        for ent in ents:
            r = verdict(sim, ent, pairs)
            if r is None:
                raise FlowError("%s %s %s: a bracket run is missing" % (k, c, ent[1]))
            ok, text = r
            count[ent[0]] = count.get(ent[0], 0) + 1
            if not ok:
                bad.append("%s %s %s" % (k, c, ent[1]))
                print("ARC FAIL %s %s %s" % (k, c, text), flush=True)
            elif ent[0] in TOL:
                s = simulated(sim, ent[4], pairs)
                dev = abs(ent[3] - s) / max(TOL[ent[0]][0] * abs(s), TOL[ent[0]][1])
                if dev > worst.get(ent[0], (-1,))[0]:
                    worst[ent[0]] = (dev, text)
        if not quiet:
            n = sum(1 for e in ents)
            print("ARC %s %s: %d entries; closest to its limit per type: %s" % (
                k, c, n, "; ".join("%s %s" % (t, w[1]) for t, w in sorted(worst.items()))), flush=True)
    return bad, count


# ============================================================== the gates: just past and just inside
def gate_cases(prep):
    """For every (corner, type, kind) of a measured type: the first entry of that kind (cells in
    order); copies 10 % of the limit beyond it on each side (must fail) and within it (must pass)."""
    seen, out = set(), []
    for (k, c), (ents, probs, sim, pairs, grid) in sorted(prep.items()):
        for ent in ents:
            typ, name, kind = ent[:3]
            if typ not in TOL or (k, typ, kind) in seen:
                continue
            s = simulated(sim, ent[4], pairs)
            if isinstance(s, str) or s == 0:
                continue
            seen.add((k, typ, kind))
            lim = max(TOL[typ][0] * abs(s), TOL[typ][1])
            for f, want in ((1.1, False), (-1.1, False), (0.9, True), (-0.9, True)):
                out.append((k, c, typ, kind, (typ, name, kind, s + f * lim, ent[4]), want, f))
    return out


def gates_bracket(prep, jobs):
    """The constraint and pulse brackets of one flip-flop per corner (the one with the smallest
    netlist): each table's entry [1][1] and both pulses. The boundaries of the criterion as the
    verdict tells it (T_up: CLK->Q within +DELAY_EPS of the limit, T_dn: within -DELAY_EPS; one T
    for a pulse) are bisected with the check's own runs to d/100; the verdict's limits are then
    L + d(L) = T_up and L - d(L) = T_dn, and Liberty values BRACKET_GATE x d beyond either must
    fail, as far within must pass."""
    out = []
    by_corner = {}
    for (k, c), v in prep.items():
        if v[2].get("kind") == "ff":
            by_corner.setdefault(k, []).append(c)
    picks = []
    for k, cs in sorted(by_corner.items()):
        c = min(cs, key=lambda x: os.path.getsize(nets_of[x]))
        ents = prep[(k, c)][0]
        kinds = {}
        for e in ents:
            if e[0] == "constraint" and e[4][2:] == (1, 1) or e[0] == "pulse":
                kinds.setdefault(e[2], e)
        picks += [(k, c, e) for e in kinds.values()]
    # bisection of T for every pick, all picks of a (corner, cell) in one job per round
    state = {}
    for k, c, e in picks:
        L, d = e[3] / NS, bracket(e[3]) / NS
        sim = prep[(k, c)][2]
        item = (lambda x, e=e: ("cons", e[4][1], e[4][2], e[4][3], x)) if e[0] == "constraint" else \
            (lambda x, e=e: ("pulse", e[4][1], x))
        up, down = meets(sim["runs"][run_key(item(L + d))], DELAY_EPS), meets(sim["runs"][run_key(item(L - d))], -DELAY_EPS)
        if not (up and not down):
            raise FlowError("gate: %s %s %s does not pass its own bracket" % (k, c, e[1]))
        state[(k, c, e[1])] = {"lo": L - d, "hi": L + d, "res": d / 100, "item": item, "e": e}
    # the verdict passes while the cell meets the criterion (told with +DELAY_EPS) at L + d and
    # misses it (told with -DELAY_EPS) at L - d: its limits are L + d(L) = T_up and L - d(L) = T_dn,
    # T_up and T_dn the boundaries of the criterion told either way (the same for a pulse). Both
    # bisected in one job per (corner, cell), in the same session (simulate_ff).
    need = {}
    for (k, c, n), st in state.items():
        st["bis"] = {e: ("bisect", st["item"](0.0), st["lo"], st["hi"], st["res"], e) for e in (DELAY_EPS, -DELAY_EPS)}
        need.setdefault((k, c), []).extend(st["bis"].values())
    rerun(prep, need, jobs)
    cases = []
    for (k, c, n), st in sorted(state.items()):
        found = prep[(k, c)][2]["found"]
        T_up, T_dn = found[bisect_key(st["bis"][DELAY_EPS])], found[bisect_key(st["bis"][-DELAY_EPS])]
        dT = bracket(T_up * NS) / NS

        def solve(T, sign):
            lo, hi = T - 3 * dT, T + 3 * dT
            for _ in range(100):
                m = 0.5 * (lo + hi)
                g = m + sign * bracket(m * NS) / NS - T      # increasing in m
                if g > 0:
                    hi = m
                else:
                    lo = m
            return 0.5 * (lo + hi)
        L_hi, L_lo = solve(T_dn, -1), solve(T_up, +1)
        e = st["e"]
        g = BRACKET_GATE * dT
        for L, want, what in ((L_hi + g, False, "just above the upper limit"),
                              (L_hi - g, True, "just below the upper limit"),
                              (L_lo - g, False, "just below the lower limit"),
                              (L_lo + g, True, "just above the lower limit")):
            cases.append((k, c, e[0], e[2], (e[0], e[1], e[2], L * NS, e[4]), want, what))
    need = {}
    for k, c, typ, kind, ent, want, what in cases:
        need.setdefault((k, c), []).extend(bracket_items([ent], prep[(k, c)][4]))
    rerun(prep, need, jobs)
    return cases


def rerun(prep, need, jobs):
    todo = []
    for (k, c), items in need.items():
        grid = prep[(k, c)][4]
        todo.append((c, k, nets_of[c], grid, items))
    bad = run_jobs(todo, jobs)
    if bad:
        raise FlowError("ARC CHECK gate runs failed: " + "; ".join(bad))
    for (k, c) in need:
        ents, probs, _, pairs, grid = prep[(k, c)]
        prep[(k, c)] = (ents, probs, load_sim(k, c, sim_key(nets_of[c], grid)), pairs, grid)


def gates(prep, jobs):
    bad, n = [], 0
    for k, c, typ, kind, ent, want, f in gate_cases(prep) + gates_bracket(prep, jobs):
        r = verdict(prep[(k, c)][2], ent, prep[(k, c)][3])
        n += 1
        if r is None or r[0] != want:
            bad.append("%s %s %s %s: a Liberty value %s %s (%s)" % (
                k, c, typ, kind, "passed" if r and r[0] else "failed", 
                ("%+.1f x the limit from the simulated value" % f) if isinstance(f, float) else f,
                "must %s" % ("pass" if want else "fail")))
    if bad:
        print("\n".join("ARC GATE FAIL " + b for b in bad))
        raise FlowError("ARC CHECK GATES FAIL: %d of %d gate cases" % (len(bad), n))
    print("ARC GATES PASS: %d cases, every entry type and kind at every corner: 10 %% of the limit "
          "beyond it on either side fails, within it passes" % n)


nets_of = {}


def main(argv):
    t0 = time.time()
    lib = None
    corners = list(CORNER_NAME)
    names = []
    jobs = int(os.environ.get("JOBS", "2"))
    i = 1
    while i < len(argv):
        if argv[i] == "--lib":
            lib = os.path.abspath(argv[i + 1]); i += 1
        elif argv[i] == "--corner":
            corners = argv[i + 1].split(","); i += 1
        elif argv[i] == "--jobs":
            jobs = int(argv[i + 1]); i += 1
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
        cells = names or flow.cells()
        for c in cells:
            bd = os.path.join(WORK, "cells", c)
            flow.build(c, out=bd)
            nets_of[c] = canonical(flow.rc_extract(c, bd))
            b = flow.mag_bbox(os.path.join(bd, c + ".mag"))
            cell_area[c] = (b[2] - b[0]) / 200.0 * (b[3] - b[1]) / 200.0
        record = os.path.join(WORK, "passed.txt")      # the cells and corners of the last full pass
        full = not names and not lib
        if full and os.path.exists(record):          # a damaged copy's run leaves it alone
            os.remove(record)
        libs = {k: lib_cells(lib or os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[k]), cells,
                             not names, k) for k in corners}
        prep = prepare(libs, cells, nets_of, jobs)
        bad, count = compare(prep)
        if bad:
            raise FlowError("ARC CHECK FAIL: %d entries: %s" % (len(bad), "; ".join(bad[:20])))
        print("ARC CHECK PASS: %s entries (%d cells, %s) each within its limit of the independent simulation"
              % (", ".join("%d %s" % (n, t) for t, n in sorted(count.items())), len(cells), ", ".join(corners)))
        if full:
            gates(prep, jobs)
            with open(record, "w") as f:
                f.write("".join("%s %s\n" % (k, c) for k in corners for c in cells))
    except FlowError as e:
        flow.die(str(e))
    print("[time] check_arc: %.1f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
