"""Characterization of one cell at one corner from ngspice runs on its Magic R+C extraction.
Returns a plain dict (written as JSON under build/char/data/) that liberty.py turns into Liberty.

Choices (see char/README.md):
- input slew = 20-80 % time of a linear ramp; delay from 50 % input to 50 % output;
- delay/transition/power tables: SLEWS x LOADS (5 x 5);
- setup/hold: 3 x 3 (CLK slew x D slew, CSLEWS), at load CONSTRAINT_LOAD, by bisection to
  BISECT_RES on the criterion "CLK->Q delay no more than 10 % above its value with D settled early,
  and Q right at the end of the phase";
- min_pulse_width: bisection on the clock high/low pulse at the middle slew, criterion Q right;
- internal energy of an output arc = supply energy in the edge window - the charge the supply put
  into the load there times VDD (C_load*dV*VDD, output rise; C_load*VDD^2 for a whole edge) - the
  related pin's hidden energy at the same slew (its transition without an output change); a
  flip-flop's rising-edge window ends where D next switches; leakage x window (pW x ns) is
  negligible and not subtracted; input pins carry that hidden energy;
- leakage: the mean supply current x VDD over the last quarter of a 20 us dwell (5 us) in each
  reachable state, each state a run of its own with the solver's error control tightened (reltol
  1e-4, trtol 1: at the default the few pA were left to the solver's steps, and two extractions of
  one GDS differing by 1e-5 fF in one capacitor read celem2_1's states up to 0.9 % apart).
"""
import math
import os
import sys
import time

import numpy as np

from bench import Bench, FlowError, flow, crossing, edge, integral, value_at, FULL
import cellspec

SLEWS = [0.01e-9, 0.05e-9, 0.15e-9, 0.4e-9, 1.0e-9]
LOADS = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]
CSLEWS = [0.01e-9, 0.15e-9, 1.0e-9]
CONSTRAINT_LOAD = 5e-15
FAST = 0.05e-9                       # slew of the set-up edges that are not measured
SETTLE = {"tt": 1.5e-9, "ff": 1.0e-9, "ss": 3.0e-9}
DEGRADE = 0.10
BISECT_RES = 4e-12
PULSE_TMAX = 10e-12                  # solver step limit of the pulse runs (at 50 ps a pulse of about
                                     # 100 ps was resolved by a few points: hrlpff_1's low pulse at ff
                                     # read 114 ps where 10 ps steps give under 102 ps)
LEAK_TMAX = 50e-9                    # solver step limit of the leakage dwell (at 1 us the mean of a few
                                     # pA over its last 5 us drew on 5 points: celem2_1's A&!B&!Y read
                                     # 2.0 to 5.2 pW for the same state)
CTMAX = 50e-12                       # solver step limit of the constraint runs (the
                                     # criterion compares delays from runs with the same limit)
SETTLED = 0.01                       # an output within 1 % of VDD of its rail has settled
DWELL = 20e-6                        # leakage: dwell in each state; mean current over the last
LEAK_AVG = 5e-6                      # LEAK_AVG (slow internal nodes settle in about 10 us)
SHORT_DWELL = 200e-9                 # the same for a state whose output floats
REPORT_SLEW = 0.05e-9                # the point of the timing report (index 1 of SLEWS)
REPORT_LOAD = 5e-15                  # (index 2 of LOADS)
REPORT_POINT = (1, 2)                # (slew index, load index) of the report point

# The subset that `liberty.py compare` regenerates in make test (the whole characterization does not
# fit CI's time): every table's entries at these (slew index, load index) points, every setup/hold
# table's entry CPOINT (CLK slew index, D slew index), and in full: every arc, sense, function or
# statetable, pin capacitance, leakage state, internal energy of the inputs at the points' slews,
# min_pulse_width. Entries outside the subset are taken from the committed file (used, for
# setup/hold, only as the bisection's starting bracket, as the full run uses its neighbour).
SUBSET_POINTS = [(0, 0), REPORT_POINT, (4, 4)]
SUBSET_CPOINT = (1, 1)


def settled(r, o, vdd, t_end, want, tol=SETTLED):
    v = value_at(r["t"], r["v"][o], t_end)
    return abs(v - want * vdd) < tol * vdd


# ================================================================ state-holding / combinational
def seq_waves(spec, path, t0, step):
    """Input events walking the combos of path (first = initial levels), one step apart."""
    init = dict(zip(spec.inputs, path[0]))
    waves = {p: [] for p in spec.inputs}
    t = t0
    for a, b in zip(path, path[1:]):
        for i, p in enumerate(spec.inputs):
            if a[i] != b[i]:
                waves[p].append((t, b[i], FAST))
        t += step
    return init, waves, t


def toggle(waves, spec, combo, to, t, slew):
    for i, p in enumerate(spec.inputs):
        if combo[i] != to[i]:
            waves[p].append((t, to[i], slew))


def run_nonff(spec, b, corner, log, points=None):
    """points: None (every table entry) or a list of (slew index, load index): only those entries
    are measured (the others stay None); the report point must be one of them (capacitance)."""
    vdd = b.vdd
    if points is not None and REPORT_POINT not in points:
        raise FlowError("the subset must hold the report point")
    want_slews = None if points is None else {i for i, _ in points}
    T = SETTLE[corner]
    loads0 = {o: REPORT_LOAD for o in spec.outputs}
    # ---- hidden energy and capacitance of each input (a switch that changes no output)
    hidden = {}                        # pin -> {"rise": [E per slew], "fall": [...]}, cap
    caps = {}
    for p, q in sorted(cellspec.quiet_moves(spec).items()):
        er, ef = [], []
        for si, s in enumerate(SLEWS):
            if want_slews is not None and si not in want_slews:
                er.append(None)
                ef.append(None)
                continue
            for attempt in range(3):
                step = T * 2 ** attempt
                init, waves, t = seq_waves(spec, q["path"], 0.2e-9, step)
                r_ = s * FULL
                t1 = t + r_ / 2
                toggle(waves, spec, q["combo"], q["to"], t1, s)
                t2 = t1 + r_ + step
                toggle(waves, spec, q["to"], q["combo"], t2, s)
                tend = t2 + r_ / 2 + step
                r = b.run(waves, init, loads0, tend)
                st = q["state"]
                if all(settled(r, o, vdd, tend, st[k]) for k, o in enumerate(spec.outputs)):
                    break
            w1 = (t1 - r_ / 2, t1 + r_ / 2 + step)
            w2 = (t2 - r_ / 2, t2 + r_ / 2 + step)
            e1 = vdd * (integral(r["t"], r["i_vdd"], *w1))
            e2 = vdd * (integral(r["t"], r["i_vdd"], *w2))
            share = len(q["pins"])
            er.append(e1 / share)
            ef.append(e2 / share)
            if s == REPORT_SLEW:
                for pp in q["pins"]:
                    q1 = abs(integral(r["t"], r["i_in"][pp], *w1)) / vdd
                    q2 = abs(integral(r["t"], r["i_in"][pp], *w2)) / vdd
                    up = q["to"][spec.inputs.index(pp)] == 1
                    caps[pp] = {"rise": q1, "fall": q2} if up else {"rise": q2, "fall": q1}
        for pp in q["pins"]:
            up = q["to"][spec.inputs.index(pp)] == 1
            hidden[pp] = {"rise": er if up else ef, "fall": ef if up else er}
    # ---- arcs
    arcs = cellspec.arcs(spec)
    res = {}                            # key -> tables
    key = lambda a: (a["pin"], a["combo"], a["state"], a["out"])
    akeys = {key(a): a for a in arcs}
    arc_caps = {}
    for a in arcs:
        if key(a) in res:
            continue
        # the reverse switch, measured in the same run when it is an arc too
        st2 = cellspec.next_state(spec, a["to"], a["state"])
        rev = akeys.get((a["pin"], a["to"], st2, a["out"]))
        if rev is not None and cellspec.next_state(spec, a["combo"], st2) != a["state"]:
            rev = None
        fill0 = 0.0 if points is None else None
        tabs = {key(a): new_tables(fill0)}
        if rev is not None:
            tabs[key(rev)] = new_tables(fill0)
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(LOADS):
                if points is not None and (i, j) not in points:
                    continue
                loads = {o: c for o in spec.outputs}
                for attempt in range(3):
                    step = T * 2 ** attempt
                    init, waves, t = seq_waves(spec, a["path"], 0.2e-9, step)
                    r_ = s * FULL
                    t1 = t + r_ / 2
                    toggle(waves, spec, a["combo"], a["to"], t1, s)
                    edges = [(a, t1)]
                    tend = t1 + r_ / 2 + step
                    if rev is not None:
                        t2 = tend + r_ / 2
                        toggle(waves, spec, a["to"], a["combo"], t2, s)
                        edges.append((rev, t2))
                        tend = t2 + r_ / 2 + step
                    r = b.run(waves, init, loads, tend)
                    ok = True
                    for e, te in edges:
                        want = 1 if e["out_rise"] else 0
                        if not settled(r, e["out"], vdd, te + r_ / 2 + step, want):
                            ok = False
                    if ok:
                        break
                else:
                    raise FlowError("%s %s: output did not settle for arc %s" % (spec.cell, corner, a["pin"]))
                for e, te in edges:
                    w = (te - r_ / 2, te + r_ / 2 + step)
                    t50, tr = edge(r, e["out"], vdd, w[0], e["out_rise"], w[1])
                    if t50 is None or tr is None:
                        raise FlowError("%s %s: no output edge for arc %s" % (spec.cell, corner, e["pin"]))
                    en = vdd * (integral(r["t"], r["i_vdd"], *w))
                    if e["out_rise"]:
                        # the charge the supply put into the load in the window, not C VDD^2:
                        # the same when the window holds the whole edge, right when it does not
                        en -= c * vdd * (value_at(r["t"], r["v"][e["out"]], w[1]) -
                                         value_at(r["t"], r["v"][e["out"]], w[0]))
                    edir = "rise" if e["in_rise"] else "fall"
                    if e["pin"] in hidden:
                        en -= hidden[e["pin"]][edir][i] * len(e["pins"])
                    tb = tabs[key(e)]
                    tb["delay"][i][j] = t50 - te
                    tb["trans"][i][j] = tr
                    tb["energy"][i][j] = en
                    if s == REPORT_SLEW and c == REPORT_LOAD:
                        q = integral(r["t"], r["i_in"][e["pin"]], *w) / vdd
                        arc_caps.setdefault(e["pin"], {}).setdefault(edir, []).append(abs(q))
        res.update(tabs)
        log("  arc %s %s -> %s %s (%d runs so far)" % (a["pin"], "rise" if a["in_rise"] else "fall",
                                                      a["out"], "rise" if a["out_rise"] else "fall", b.runs))
    # merge contexts: per (out, pin, out edge) the worst delay, the worst transition, the worst energy
    timing = {}
    for k, tb in sorted(res.items()):
        a = akeys[k]
        g = timing.setdefault((a["out"], a["pin"]), {"senses": set(), "rise": None, "fall": None,
                                                    "pins": a["pins"]})
        g["senses"].add((a["in_rise"], a["out_rise"]))
        oe = "rise" if a["out_rise"] else "fall"
        cur = g[oe]
        if cur is None:
            g[oe] = {"delay": tb["delay"], "trans": tb["trans"], "energy": tb["energy"],
                     "in_rise": a["in_rise"]}
        else:
            for i in range(len(SLEWS)):
                for j in range(len(LOADS)):
                    if tb["delay"][i][j] is None:
                        continue
                    # each table its own worst context (a transition taken from the context of the
                    # worst delay depended on which of two nearly equal delays won: maj3_2's C->X
                    # fall at ss, 0.225 or 0.253 ns)
                    cur["delay"][i][j] = max(cur["delay"][i][j], tb["delay"][i][j])
                    cur["trans"][i][j] = max(cur["trans"][i][j], tb["trans"][i][j])
                    cur["energy"][i][j] = max(cur["energy"][i][j], tb["energy"][i][j])
    for p in spec.inputs:
        if p not in caps:
            c = arc_caps.get(p, {})
            if not c:
                raise FlowError("%s: no capacitance measured for pin %s" % (spec.cell, p))
            caps[p] = {k: max(v) for k, v in c.items()}
            for k in ("rise", "fall"):
                caps[p].setdefault(k, max(max(v) for v in c.values()))
    out = {"timing": [], "caps": caps, "hidden": hidden}
    for (o, p), g in sorted(timing.items()):
        senses = g["senses"]
        if all(ir == orr for ir, orr in senses):
            sense = "positive_unate"
        elif all(ir != orr for ir, orr in senses):
            sense = "negative_unate"
        else:
            sense = "non_unate"
        out["timing"].append({"out": o, "pin": p, "sense": sense, "rise": g["rise"], "fall": g["fall"]})
        # a complementary pair: the partner switches in the same runs; same tables, its own sense
        if p in spec.pairs:
            q = spec.pairs[p]
            inv = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
                   "non_unate": "non_unate"}[sense]
            out["timing"].append({"out": o, "pin": q, "sense": inv, "rise": g["rise"], "fall": g["fall"],
                                  "partner_of": p})
    out["timing"].sort(key=lambda x: (x["out"], x["pin"]))
    # ---- leakage per reachable state
    out["leakage"] = leakage_nonff(spec, b, corner)
    return out


def new_tables(fill=0.0):
    z = lambda: [[fill] * len(LOADS) for _ in SLEWS]
    return {"delay": z(), "trans": z(), "energy": z()}


def leakage_nonff(spec, b, corner):
    """Leakage of every reachable state. A state whose output floats (a clock-gated C-element
    disabled) drifts within microseconds: such states are measured again with SHORT_DWELL."""
    states = sorted(cellspec.paths(spec).items())
    got, lost = leakage_states(spec, b, corner, states, DWELL)
    if lost:
        g2, lost2 = leakage_states(spec, b, corner, lost, SHORT_DWELL)
        if lost2:
            raise FlowError("%s: states %s not held even for %g s" % (spec.cell, [s[0] for s in lost2], SHORT_DWELL))
        for x in g2:
            # not a stationary current (the floating output drifts): kept, but never below 0
            x["dwell"] = SHORT_DWELL
            x["power"] = max(x["power"], 0.0)
        got += g2
    order = {cellspec.lib_and(spec, c) + "&" + cellspec.lib_and(spec, st, spec.outputs): k
             for k, ((c, st), _) in enumerate(states)}
    got.sort(key=lambda x: order[x["when"]])
    return got


def leakage_states(spec, b, corner, states, dwell):
    """Each state in a run of its own, from the operating point at the start of its path (a
    combination that drives every output): walked there, then held for `dwell`. One run through
    all states in turn read other values (maj3_1's !A&!B&C at tt: 6.2 pW, where the operating
    point of that very state gives 2.8 pW): a stack node left floating by the previous state's
    switching relaxes far slower than the dwell."""
    vdd = b.vdd
    step = SETTLE[corner]
    out, lost = [], []
    for (combo, st), path in states:
        init = dict(zip(spec.inputs, path[0]))
        waves = {p: [] for p in spec.inputs}
        t = 0.2e-9
        cur = path[0]
        for c in path[1:]:
            for i, p in enumerate(spec.inputs):
                if c[i] != cur[i]:
                    waves[p].append((t, c[i], FAST))
            t += step
            cur = c
        te = t + dwell
        r = b.run(waves, init, {o: REPORT_LOAD for o in spec.outputs}, te, tmax=min(dwell / 20, LEAK_TMAX), tight=True)
        # a floating output takes coupling kicks from input edges: held = within flow.SWING
        if not all(settled(r, o, vdd, te, st[k], flow.SWING) for k, o in enumerate(spec.outputs)):
            lost.append(((combo, st), path))
            continue
        avg = dwell / 4
        i = integral(r["t"], r["i_vdd"], te - avg, te) / avg
        when = cellspec.lib_and(spec, combo) + "&" + cellspec.lib_and(spec, st, spec.outputs)
        out.append({"when": when, "power": i * vdd})
    return out, lost


# ================================================================ flip-flops
class FF:
    """Waveform plans of a flip-flop bench. Clock levels: 'act' is the level after the active edge
    (1 for rising, 0 for falling)."""

    def __init__(self, spec, b, corner, H):
        self.spec = spec
        self.b = b
        self.vdd = b.vdd
        self.act = 1 if spec.edge == "rising" else 0
        self.H = self.Hnom = H

    def clk(self, times_slews, init_inactive=True):
        """Clock events: list of (t50, slew) alternating active, inactive, ... edges."""
        lvl = 1 - self.act
        ev = []
        for t, s in times_slews:
            lvl = 1 - lvl
            ev.append((t, lvl, s))
        return ev

    def run(self, clk_ev, d_init, d_ev, load, tend, tmax=None):
        init = {"CLK": 1 - self.act, "D": d_init}
        kw = {} if tmax is None else {"tmax": tmax}
        return self.b.run({"CLK": clk_ev, "D": d_ev}, init, {"Q": load}, tend, **kw)

    def q_edge(self, r, t_from, rising, t_to):
        return edge(r, "Q", self.vdd, t_from, rising, t_to)

    def q_at(self, r, t):
        return value_at(r["t"], r["v"]["Q"], t) > self.vdd / 2


def ff_clkq(f, sc, load):
    """CLK->Q rise then fall at clock slew sc: returns dict rise/fall with delay, trans, energy
    windows; also the energy of the inactive edges. f.Hnom: the phase before any doubling."""
    H = f.H
    rc = sc * FULL
    ce = f.clk([(H, FAST), (2 * H, FAST), (3 * H, sc), (4 * H, sc), (5 * H, sc), (6 * H, sc)])
    # D changes while the master is opaque (H / 2 after an active edge), so the master is open for a
    # whole phase before the measured edge: CLK->Q with D settled, not pushed out by a late D
    # (D at 2.5 H, half a phase before the edge, read hrlpff_1's rise 6.7 % slow at tt; at 1.9 H,
    # just before the master opens, its fall at ff, 0.01 ns and 30 fF, 3 % slow)
    de = [(1.5 * H, 1, FAST), (3.5 * H, 0, FAST)]
    tend = 6.5 * H
    r = f.run(ce, 0, de, load, tend)
    out = {}
    for name, te, rising in (("rise", 3 * H, True), ("fall", 5 * H, False)):
        w = (te - rc / 2, te + H - rc / 2)
        t50, tr = f.q_edge(r, w[0], rising, w[1])
        if t50 is None or tr is None or f.q_at(r, w[1]) != rising:
            return None
        # energy: the rising edge's window ends half the nominal phase after the edge, where D
        # switches (its own energy is D's, not the arc's), the falling edge's a nominal phase after
        # the ramp begins; the *nominal* phase also when the
        # phase was doubled for a slow edge (that doubled the window: hrlpffb_1's energy at 30 fF
        # read 0.064 pJ where 12 fF read 0.043 pJ); the charge the supply put into the load in the
        # window (C dV VDD) is not internal energy (C VDD^2 only when the window holds the whole edge)
        we = (w[0], te + 0.5 * f.Hnom - FAST * FULL / 2) if rising else (w[0], w[0] + f.Hnom)
        en = f.vdd * (integral(r["t"], r["i_vdd"], *we))
        if rising:
            en -= load * f.vdd * (value_at(r["t"], r["v"]["Q"], we[1]) - value_at(r["t"], r["v"]["Q"], we[0]))
        out[name] = {"delay": t50 - te, "trans": tr, "energy": en}
    return out


def ff_clock_hidden(f, sc):
    """Energy of the active and the inactive clock edge with Q not switching (D = Q = 0 then 1),
    and the CLK pin charge at each edge."""
    H = f.H
    rc = sc * FULL
    ce = f.clk([(H, FAST), (2 * H, FAST), (3 * H, sc), (4 * H, sc)])
    r = f.run(ce, 0, [], REPORT_LOAD, 5 * H)
    res = {}
    for name, te in (("active", 3 * H), ("inactive", 4 * H)):
        w = (te - rc / 2, te + H - rc / 2)
        res[name] = f.vdd * (integral(r["t"], r["i_vdd"], *w))
        res[name + "_q"] = abs(integral(r["t"], r["i_in"]["CLK"], *w)) / f.vdd
    if f.q_at(r, 4.9 * H):
        raise FlowError("%s: Q switched in the clock-only run" % f.spec.cell)
    return res


def ff_d_hidden(f, sd):
    """D switching with the clock at its inactive level (master transparent): energy, charge."""
    H = f.H
    rd = sd * FULL
    ce = f.clk([(H, FAST), (2 * H, FAST)])
    de = [(3 * H, 1, sd), (4 * H, 0, sd)]
    r = f.run(ce, 0, de, REPORT_LOAD, 5 * H)
    res = {}
    for name, te in (("rise", 3 * H), ("fall", 4 * H)):
        w = (te - rd / 2, te + H - rd / 2)
        res[name] = f.vdd * (integral(r["t"], r["i_vdd"], *w))
        res[name + "_q"] = abs(integral(r["t"], r["i_in"]["D"], *w)) / f.vdd
    return res


def ff_constraint_run(f, kind, v, sc, sd, x, tmax=None):
    """Setup (x = t_clk50 - t_d50, D switches to v before the edge) or hold (x = t_d50 - t_clk50,
    D leaves v after the edge). Returns the CLK->Q delay when Q reaches v and stays, else None."""
    H = f.H
    te = 3 * H
    ce = f.clk([(H, FAST), (2 * H, FAST), (te, sc)])
    if kind == "setup":
        d_init = 1 - v
        de = [(te - x, v, sd)]
    else:
        d_init = 1 - v
        # D takes v while the master is opaque (1.5 H, as the settled reference), so that only its
        # leaving v after the edge pushes Q out (at 2.3 H, 0.7 H before the edge, the hold runs of
        # diceff_1 read a late-D push-out of 4.5 % with no hold violation at all)
        de = [(1.5 * H, v, FAST), (te + x, 1 - v, sd)]
    tend = te + H
    r = f.run(ce, d_init, de, CONSTRAINT_LOAD, tend, tmax)
    rc = sc * FULL
    t50, _ = edge(r, "Q", f.vdd, te - rc / 2, v == 1, tend)
    if t50 is None or f.q_at(r, tend) != (v == 1) or f.q_at(r, 1.9 * H) == (v == 1):
        return None
    return t50 - te


def bisect(fun, lo, hi, res):
    """fun(x) True for large x. Returns the smallest passing x within res."""
    if not fun(hi):
        raise FlowError("bisection: upper end %.4g s fails" % hi)
    if fun(lo):
        return lo
    while hi - lo > res:
        m = 0.5 * (lo + hi)
        if fun(m):
            hi = m
        else:
            lo = m
    return hi


def ff_constraints(f, log, only=None, known=None, tables=None):
    """Setup and hold tables (CSLEWS x CSLEWS). only: None (every entry) or one (CLK slew index,
    D slew index): that entry of each table is measured, its bisection bracket starting from the
    neighbour entry in `known` (the committed tables), exactly as the full run starts it from the
    neighbour it has just measured."""
    H0 = f.H0
    out = {}
    noms = {}
    n = len(CSLEWS)
    for kind in ("setup", "hold"):
        for v in (1, 0):
            # setup: D switches to v before the edge; hold: D leaves v after it
            dname = ("rise" if v else "fall") if kind == "setup" else ("fall" if v else "rise")
            name = kind + "_" + dname
            if tables is not None and name not in tables:
                continue
            if only is None:
                tab = [[None] * n for _ in range(n)]
            else:
                tab = [list(r) for r in known[name]]
            for ci, sc in enumerate(CSLEWS):
                for k, sd in enumerate(CSLEWS):
                    if only is not None and (ci, k) != tuple(only):
                        continue
                    if (v, sc) not in noms:
                        f.H = H0 + sc * FULL
                        # the reference: D settled, switched while the master is opaque (H / 2
                        # after the previous active edge), a whole open phase before the edge
                        nom = ff_constraint_run(f, "setup", v, sc, FAST, 1.5 * f.H, tmax=CTMAX)
                        if nom is None:
                            raise FlowError("%s: no capture with D settled early" % f.spec.cell)
                        noms[(v, sc)] = nom
                    lim = noms[(v, sc)] * (1 + DEGRADE)
                    f.H = H0 + (sc + sd) * FULL
                    span = (sc + sd) * FULL / 2
                    memo = {}

                    def ok(x):
                        if x not in memo:
                            dl = ff_constraint_run(f, kind, v, sc, sd, x, tmax=CTMAX)
                            memo[x] = dl is not None and dl <= lim
                        return memo[x]
                    hmax, lmin = 0.8 * f.H - span, -0.6 * f.H + span
                    # a bracket around the neighbour's value (the previous D slew, or the previous
                    # clock slew), widened until it holds
                    if k > 0:
                        g, dw = tab[ci][k - 1], (CSLEWS[k] - CSLEWS[k - 1]) * FULL / 2
                    elif ci > 0:
                        g, dw = tab[ci - 1][0], (sc - CSLEWS[ci - 1]) * FULL / 2
                    else:
                        g, dw = 0.0, noms[(v, sc)] + span
                    # on a 1 ps grid: the subset run (make test) starts from the committed
                    # neighbour, written to 1 fs, and must build the very same bracket
                    g = round(g / 1e-12) * 1e-12
                    w = 0.05e-9 + abs(dw)
                    lo, hi = max(lmin, g - w), min(hmax, g + w)
                    while not ok(hi) and hi < hmax:
                        lo, hi = hi, min(hmax, hi + 2 * w)
                        w *= 2
                    while ok(lo) and lo > lmin:
                        lo, hi = max(lmin, lo - 2 * w), lo
                        w *= 2
                    tab[ci][k] = bisect(ok, lo, hi, BISECT_RES)
            out[name] = tab
        log("  %s done (%d runs so far)" % (kind, f.b.runs))
    return out


def ff_pulse(f, high):
    """Minimum width of the clock pulse at the active level (high=True for rising-edge cells is the
    high pulse) that still lets Q take the new D: bisection at the fastest clock slew (so that the
    ramps do not bound the width)."""
    H = f.H
    sc = CSLEWS[0]
    rc = sc * FULL

    def ok(w):
        if high:
            # active pulse: edge at 3H, back at 3H + w; Q must take 1 and keep it
            ce = f.clk([(H, FAST), (2 * H, FAST), (3 * H, sc), (3 * H + w, sc)])
            de = [(1.5 * H, 1, FAST)]          # settled before the master opens (2 H)
            tend = 4.5 * H
        else:
            # inactive pulse between two active edges: clock active from H, inactive at 3H - w,
            # active again at 3H; D changed long before while the clock was active
            ce = f.clk([(H, FAST), (3 * H - w, sc), (3 * H, sc)])
            de = [(1.8 * H, 1, FAST)]
            tend = 4.5 * H
        if w < rc * 1.01:
            return False          # the pulse would not reach its level
        r = f.run(ce, 0, de, CONSTRAINT_LOAD, tend, PULSE_TMAX)
        return f.q_at(r, tend)
    return bisect(ok, 0.0, 1.5 * H, BISECT_RES)


def ff_leakage(f):
    """Each (CLK, D, Q) state in a run of its own: D = Q from the start (the master, open, takes
    it), an active edge at 1 ns captures it, the clock goes to its level, D to its level, then the
    dwell (one run through all states in turn left nodes floating from the previous state)."""
    vdd = f.vdd
    out = []
    for q in (0, 1):
        for c in (0, 1):
            for dv in (0, 1):
                ce = [(1e-9, f.act, FAST), (2e-9, 1 - f.act, FAST), (3e-9, f.act, FAST)] + \
                    ([(4e-9, 1 - f.act, FAST)] if c != f.act else [])
                de = [(1.5e-9, q, FAST)] + ([(5e-9, dv, FAST)] if dv != q else [])
                te = 5.5e-9 + DWELL
                r = f.b.run({"CLK": ce, "D": de}, {"CLK": 1 - f.act, "D": 1 - q}, {"Q": REPORT_LOAD}, te, tmax=LEAK_TMAX,
                            tight=True)
                if f.q_at(r, te) != (q == 1):
                    raise FlowError("%s: leakage state CLK=%d D=%d Q=%d not reached" % (f.spec.cell, c, dv, q))
                i = integral(r["t"], r["i_vdd"], te - LEAK_AVG, te) / LEAK_AVG
                when = "%sCLK&%sD&%sQ" % ("" if c else "!", "" if dv else "!", "" if q else "!")
                out.append({"when": when, "power": i * vdd})
    return out


FF_PARTS = [("row", i) for i in range(len(SLEWS))] + \
    [("cons", "%s_%s" % (k, d)) for k in ("setup", "hold") for d in ("rise", "fall")] + [("misc",)]


def run_ff(spec, b, corner, log, subset=None, part=None):
    """subset: None (everything) or {"points": [(i, j)], "cpoint": (ci, k), "known": committed
    constraint tables}: CLK->Q entries at the points only, each setup/hold table at cpoint only,
    clock/D internal energy at the points' slews (and the report slew); the rest stays None.
    Every entry is independent of the others (each CLK->Q point starts from the same phase).
    part: None (all) or one of FF_PARTS, run in its own process: ("row", i) the CLK->Q entries and
    the clock/D internal energy at slew i; ("cons", table) one setup/hold table; ("misc",) pin
    capacitance, min pulse, leakage. merge_parts() puts them together: the same numbers as one run."""
    f = FF(spec, b, corner, SETTLE[corner] + REPORT_SLEW * FULL)
    # the phase length: three times the CLK->Q delay at the report point (at least 0.4 ns),
    # plus the ramps of each run
    m = ff_clkq(f, REPORT_SLEW, REPORT_LOAD)
    if m is None:
        raise FlowError("%s %s: no CLK->Q edge in the probe run" % (spec.cell, corner))
    H = max(0.4e-9, 3 * max(m["rise"]["delay"], m["fall"]["delay"]))
    f.H0 = H
    out = {"edge": spec.edge}
    points = None if subset is None else subset["points"]
    k = SLEWS.index(REPORT_SLEW)
    want_slews = None if points is None else {i for i, _ in points} | {k}
    cons = None
    misc = True
    if part is not None:
        if part[0] == "row":
            points, want_slews, cons, misc = [(part[1], j) for j in range(len(LOADS))], {part[1]}, [], False
        elif part[0] == "cons":
            points, want_slews, cons, misc = [], set(), [part[1]], False
        else:
            points, want_slews, cons = [], {k}, []
    clkh, dh = [], []
    for i, s in enumerate(SLEWS):
        if want_slews is not None and i not in want_slews:
            clkh.append(None)
            dh.append(None)
            continue
        f.H = H + s * FULL
        clkh.append(ff_clock_hidden(f, s))
        dh.append(ff_d_hidden(f, s))
    tabs = {"rise": new_tables(None if points is not None else 0.0),
            "fall": new_tables(None if points is not None else 0.0)}
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            if points is not None and (i, j) not in points:
                continue
            f.H = f.Hnom = H + s * FULL
            for attempt in range(3):
                m = ff_clkq(f, s, c)
                if m is not None:
                    break
                f.H *= 2
            if m is None:
                raise FlowError("%s %s: no CLK->Q edge at slew %g load %g" % (spec.cell, corner, s, c))
            for e in ("rise", "fall"):
                tabs[e]["delay"][i][j] = m[e]["delay"]
                tabs[e]["trans"][i][j] = m[e]["trans"]
                tabs[e]["energy"][i][j] = m[e]["energy"] - clkh[i]["active"]
    log("  CLK->Q done (%d runs)" % b.runs)
    out["timing"] = [{"out": "Q", "pin": "CLK", "sense": "non_unate", "rise": tabs["rise"], "fall": tabs["fall"]}]
    act, inact = ("rise", "fall") if spec.edge == "rising" else ("fall", "rise")
    out["clk_power"] = {act: [h and h["active"] for h in clkh], inact: [h and h["inactive"] for h in clkh]}
    out["d_power"] = {"rise": [h and h["rise"] for h in dh], "fall": [h and h["fall"] for h in dh]}
    if clkh[k] is not None:
        out["caps"] = {"CLK": {act: clkh[k]["active_q"], inact: clkh[k]["inactive_q"]},
                       "D": {"rise": dh[k]["rise_q"], "fall": dh[k]["fall_q"]}}
    out["constraints"] = ff_constraints(f, log, *((None, None) if subset is None else
                                                  (subset["cpoint"], subset["known"])), tables=cons)
    if not misc:
        return out
    f.H = H + CSLEWS[0] * FULL
    out["min_pulse"] = {"active": ff_pulse(f, True), "inactive": ff_pulse(f, False)}
    log("  min pulse done (%d runs)" % b.runs)
    f.H = H
    out["leakage"] = ff_leakage(f)
    return out


# ================================================================ one cell
def merge_parts(parts):
    """One flip-flop's data from its FF_PARTS results (dicts from characterize(part=...))."""
    by = {tuple(p["part"]): p for p in parts}
    if sorted(by) != sorted(tuple(x) for x in FF_PARTS):
        raise FlowError("parts missing: %s" % sorted(set(tuple(x) for x in FF_PARTS) - set(by)))
    out = dict(by[("misc",)])
    out.pop("part")
    tim = out["timing"][0]
    out["runs"] = sum(p["runs"] for p in parts)
    out["seconds"] = round(sum(p["seconds"] for p in parts), 1)
    out["constraints"] = {}
    for i in range(len(SLEWS)):
        r = by[("row", i)]
        for e in ("rise", "fall"):
            for key in ("delay", "trans", "energy"):
                tim[e][key][i] = r["timing"][0][e][key][i]
        for key in ("clk_power", "d_power"):
            for e in out[key]:
                out[key][e][i] = r[key][e][i]
    for part in FF_PARTS:
        if part[0] == "cons":
            out["constraints"][part[1]] = by[part]["constraints"][part[1]]
    out["constraints"] = {k: out["constraints"][k] for k in sorted(out["constraints"])}
    return out


def characterize(cell, corner, workdir, netlist=None, log=print, subset=None, part=None, celldir=None):
    """subset: None (the whole characterization) or {"points", "cpoint", "known"} (see run_ff and
    run_nonff): entries outside it are None in the result."""
    t0 = time.time()
    d = celldir or os.path.join(workdir, "cells", cell)
    pname = "" if part is None else "_" + "_".join(str(x) for x in part)
    spec = cellspec.read(cell, os.path.join(workdir, "spec", cell + pname))
    if netlist is None:
        flow.build(cell, out=d)
        netlist = flow.rc_extract(cell, d)
    b = Bench(cell, netlist, corner, spec.inputs, spec.outputs, os.path.join(workdir, "runs"),
              tag="%s_%s%s" % (cell, corner, pname))
    log("%s %s: %s, models loaded in %.1f s" % (cell, corner, spec.kind, time.time() - t0))
    try:
        if spec.kind == "ff":
            data = run_ff(spec, b, corner, log, subset, part)
        else:
            data = run_nonff(spec, b, corner, log, None if subset is None else subset["points"])
    finally:
        b.close()
    data.update({"cell": cell, "corner": corner, "kind": spec.kind, "inputs": spec.inputs,
                 "outputs": spec.outputs, "width": flow.cell_width(cell, d),
                 "runs": b.runs, "seconds": round(time.time() - t0, 1)})
    if part is not None:
        data["part"] = list(part)
    if spec.kind != "ff":
        data["pairs"] = spec.pairs
        if spec.kind == "comb":
            data["functions"] = {o: cellspec.sop(spec.inputs, [c for c, e in sorted(spec.table.items())
                                                            if e[o] == 1]) for o in spec.outputs}
        else:
            data["statetable"] = {o: cellspec.statetable_rows(spec, k) for k, o in enumerate(spec.outputs)}
    log("%s %s: %d runs, %.1f s" % (cell, corner, b.runs, time.time() - t0))
    return data
