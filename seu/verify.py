#!/usr/bin/env python3
"""An upset report against new strikes (make test: reports/seu_tt.md, seu_ss.md, seu_ff.md).

Every critical charge of the report's table, for every cell, node and stored value, both criteria
(Q fails; the struck node flips), is bracketed by strikes of its own in a bench of that cell alone
(the bench, strike model and criteria of seu/campaign.py): a figure F must hit at F x (1 + M) and
miss at F x (1 - M), M = max(10 %, 0.1 fC / F); a figure "> 40" must miss at 40 fC. A figure the
report leaves unresolved, or a row missing for a storage node, is a problem. The report's other
columns (the minima) are checked against these by scripts/reports.py.

The gates: for one figure of each criterion (the kit flip-flop, whose strikes are the cheapest),
the true critical charge T is bisected to 0.2 % of it; a figure 10 % of the margin beyond either
limit of the bracket (T / (1 - M), T / (1 + M)) must fail, one 10 % of the margin within must pass.

usage: verify.py qcrit CORNER [REPORT]     (REPORT: default reports/seu_CORNER.md; a damaged copy
                                           gets the strikes its changed figures need)
       verify.py strikes CORNER [--all] [REPORT]
                                           the campaign's strikes, each cell alone in a bench, against
                                           the report (scripts/reports.py strike_problems): the
                                           strikes it lists as failing, each must fail (make test, at
                                           every corner); the injected charge. With --all every
                                           strike (every storage node singly and every pair within
                                           a latch, both phases and stored values, 20 fC): the
                                           failures it lists, exactly; its longest Q glitches; the
                                           nodes left wrong by surviving strikes
Outcomes are kept in build/seu/verify_CORNER.json, keyed by the netlists and the campaign code.
"""
import hashlib
import itertools
import json
import multiprocessing
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import campaign  # noqa: E402
import flow  # noqa: E402
from flow import FlowError, ROOT  # noqa: E402

MARGIN = 0.10
MARGIN_FC = 0.1
CHUNK = 48                       # items of one bench (a process)
QMAX = campaign.QMAX_FC
COLS = {4: ("fail", 0), 5: ("fail", 1), 6: ("flip", 0), 7: ("flip", 1)}   # table columns of the figures


def margin(F):
    return max(MARGIN * F, MARGIN_FC)


def parse_qcrit(txt):
    """{(cell, node): {"latch", "min_fail", "min_flip", ("fail", v): text, ("flip", v): text}} of
    the report's critical-charge table."""
    m = re.search(r"^## Critical charge.*?$(.*?)(?=^## |\Z)", txt, re.M | re.S)
    if not m:
        raise FlowError("no critical-charge table in the report")
    out = {}
    for line in m.group(1).splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) != 10 or f[0] in ("cell", "---") or not line.startswith("|"):
            continue
        row = {"latch": f[2], "min_fail": f[3], "min_flip": f[8], "paper": f[9]}
        for k, key in COLS.items():
            row[key] = f[k]
        out[(f[0], f[1])] = row
    return out


def figure(text):
    """A figure's value: float fC, 'above' (> 40) or None (unreadable/unresolved)."""
    if text == ">%g" % QMAX:
        return "above"
    try:
        return float(text)
    except ValueError:
        return None


def needs(F):
    """Strike charges (fC) that decide a figure, with the outcome each must have (hit or not)."""
    if F == "above":
        return [(QMAX, False)]
    d = margin(F)
    return [(F + d, True), (F - d, False)]


def key(cell, node, v, q):
    return "%s|%s|%d|%.4f" % (cell, node, v, q)


PHASE_LATCH = {"A": "master", "B": "slave"}


def skey(cell, ph, nodes, v):
    """A campaign strike (20 fC, phase A: master holds, B: slave holds)."""
    return "S|%s|%s|%s|%d" % (cell, ph, "+".join(nodes), v)


def netlist_of(name):
    return flow.KIT_SPICE if name == campaign.KIT_DFF else flow.rc_extract(name, flow.celldir(name))


def stamp(cells):
    h = hashlib.sha1()
    for name in sorted(cells):
        h.update(name.encode())
        h.update(open(netlist_of(name), "rb").read())
    for f in ("campaign.py", "verify.py", "ngshared.py"):
        h.update(open(os.path.join(HERE, f), "rb").read())
    return h.hexdigest()


def _bench(args):
    """One cell alone in a bench: every (node, stored value, charge) struck in the hold phase of
    the node's latch; a bisection item ("bisect", node, v, k, lo, hi, res) narrows [lo, hi] (a miss
    at lo, a hit at hi of outcome k: 0 Q fails, 1 node flips) to res in the same session. Returns
    ({key: [fail, flip]}, {bisection: T}, runs, CPU s, error)."""
    corner, name, todo, d = args
    try:
        campaign.set_timeline(corner)
        c0 = time.process_time()
        cell = campaign.cell_of(name)
        camp = campaign.Campaign([cell], corner, d)
        camp.bench.retry = True
        out, found = {}, {}

        def strike(node, v, q):
            t0 = cell.hold_time(cell.latch_of(node))
            r = yield (t0, [(node, q, camp.direction(0, v, node, t0))], v)
            if r["fail"] is None:
                raise FlowError("%s %s stored %d at %.3f fC: the transient did not finish (%s)"
                                % (name, node, v, q, r["status"]))
            out[key(name, node, v, q)] = [bool(r["fail"]), node in camp.wrong_nodes(0, v, r, t0)]

        def campaign_strike(ph, nodes, v):
            t0 = campaign.T_A if ph == "A" else campaign.T_B
            r = yield (t0, [(nd, campaign.Q_FC, camp.direction(0, v, nd, t0)) for nd in nodes], v)
            if r["fail"] is None:
                raise FlowError("%s %s stored %d (%s holds): the transient did not finish (%s)"
                                % (name, "+".join(nodes), v, PHASE_LATCH[ph], r["status"]))
            out[skey(name, ph, nodes, v)] = [bool(r["fail"]), r["glitch"], camp.wrong_nodes(0, v, r, t0)]

        def prog():
            for item in todo:
                if item[0] == "strike":
                    yield from campaign_strike(*item[1:])
                    continue
                if item[0] == "bisect":
                    _, node, v, k, lo, hi, res = item
                    while hi - lo > res:
                        m = 0.5 * (lo + hi)
                        yield from strike(node, v, m)
                        if out[key(name, node, v, m)][k]:
                            hi = m
                        else:
                            lo = m
                    found[item] = hi
                else:
                    yield from strike(*item)
        camp.drive({0: prog()})
        out["charge"] = [round(q, 6) for q in camp.qcheck]      # injected charge of the strike command, fC
        n = camp.bench.runs
        camp.bench.close()
        return out, found, n, time.process_time() - c0, None
    except (FlowError, campaign.NgSpiceError) as e:
        return None, None, 0, 0.0, str(e)


def canon_pair(c, nodes):
    """A strike's nodes in the order of the campaign's plan (strike_plan)."""
    return tuple(sorted(nodes, key=c.nodes().index))


class Outcomes:
    """Strike outcomes of one corner, kept on disk; missing ones run in parallel, a bench per cell."""

    def __init__(self, corner, cells):
        self.corner = corner
        self.path = os.path.join(flow.BUILD, "seu", "verify_%s.json" % corner)
        self.stamp = stamp(cells)
        self.data = {}
        if os.path.isfile(self.path):
            d = json.load(open(self.path))
            if d.get("stamp") == self.stamp:
                self.data = d["outcomes"]
        self.runs = 0
        self.cpu = 0.0

    def get(self, wanted, bisections=(), strikes=()):
        """wanted: [(cell, node, v, q)]; runs what is missing (and the bisections: (cell, node, v,
        k, lo, hi, res); and the campaign strikes: (cell, phase A/B, nodes, v)). Returns {key:
        [fail, flip]} (and {bisection: T} when asked; {skey: [fail, glitch s, wrong nodes]} with
        strikes)."""
        todo = {}
        for c, n, v, q in wanted:
            if key(c, n, v, q) not in self.data:
                todo.setdefault(c, [])
                if (n, v, q) not in todo[c]:
                    todo[c].append((n, v, q))
        for c, ph, nodes, v in strikes:
            if skey(c, ph, nodes, v) not in self.data:
                todo.setdefault(c, [])
                if ("strike", ph, tuple(nodes), v) not in todo[c]:
                    todo[c].append(("strike", ph, tuple(nodes), v))
        for b in bisections:
            todo.setdefault(b[0], []).append(("bisect",) + tuple(b[1:]))
        found = {}
        if todo:
            d = os.path.join(flow.BUILD, "seu", "verify_" + self.corner)
            # a cell's work in pieces of at most CHUNK items, each a bench of its own, largest first
            # (the cores stay busy to the end; a piece pays one model load, about 2 s)
            pieces = [(c, t[k:k + CHUNK]) for c, t in todo.items() for k in range(0, len(t), CHUNK)]
            args = [(self.corner, c, t, os.path.join(d, "%s_%d" % (c, k))) for k, (c, t) in
                    enumerate(sorted(pieces, key=lambda x: -len(x[1]) * os.path.getsize(netlist_of(x[0]))))]
            jobs = max(1, min(int(os.environ.get("JOBS", "2")), len(args)))
            with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
                for (corner, c, t, _), (out, fnd, n, cpu, err) in zip(args, pool.imap(_bench, args)):
                    if err:
                        raise FlowError("SEU REPORT CHECK: %s: %s" % (c, err))
                    self.data.update(out)
                    found.update({(c,) + b[1:]: T for b, T in fnd.items()})
                    self.runs += n
                    self.cpu += cpu
                    print("[seu verify %s] %s: %d strikes, %.0f s of CPU" % (self.corner, c, n, cpu), flush=True)
            os.makedirs(os.path.dirname(self.path), exist_ok=True)
            json.dump({"stamp": self.stamp, "outcomes": self.data}, open(self.path, "w"))
        got = {key(*w): self.data[key(*w)] for w in wanted}
        if strikes:
            return {skey(*w): self.data[skey(*w)] for w in strikes}
        return (got, found) if bisections else got


def figures(txt, cells):
    """[(cell, node, latch, criterion, v, text, value)] of every figure of the report; problems."""
    rows = parse_qcrit(txt)
    out, bad = [], []
    for name in cells:
        c = campaign.cell_of(name)
        for node in c.nodes():
            row = rows.get((name, node))
            if row is None:
                bad.append("%s %s: no critical-charge row" % (name, node))
                continue
            for crit in ("fail", "flip"):
                for v in (0, 1):
                    t = row[(crit, v)]
                    F = figure(t)
                    if F is None:
                        bad.append("%s %s %s stored %d: %r is no figure (unresolved?)" % (name, node, crit, v, t))
                        continue
                    out.append((name, node, c.latch_of(node), crit, v, t, F))
    extra = sorted(set(rows) - {(n, nd) for n in cells for nd in campaign.cell_of(n).nodes()})
    if extra:
        bad.append("rows for nodes that are not storage nodes: %s" % extra[:5])
    return out, bad


def judge(figs, oc):
    """Problems of the figures against the outcomes."""
    bad = []
    for name, node, latch, crit, v, t, F in figs:
        k = 0 if crit == "fail" else 1
        for q, want in needs(F):
            got = oc[key(name, node, v, q)][k]
            if got != want:
                bad.append("%s %s stored %d, %s %s fC: a %.2f fC strike %s" % (
                    name, node, v, "Q fails" if crit == "fail" else "node flips", t, q,
                    "does not" if want else "already does"))
    return bad


def check(corner, report, cells, oc=None):
    txt = open(report).read()
    figs, bad = figures(txt, cells)
    oc = oc or Outcomes(corner, cells)
    got = oc.get([(n, nd, v, q) for n, nd, l, c, v, t, F in figs for q, w in needs(F)])
    return bad + judge(figs, got), figs, oc


def strike_plan(c):
    """The campaign's strikes of a cell (a campaign.Cell; campaign_full): every storage node singly
    and every pair within a latch, both phases, both stored values: [(cell, phase, nodes, v)]."""
    name = c.name
    sets = [(n,) for n in c.nodes()]
    for latch, nodes in c.latches.items():
        sets += [canon_pair(c, p) for p in itertools.combinations(nodes, 2)]
    return [(name, ph, tuple(ns), v) for ns in sets for ph in ("A", "B") for v in (0, 1)]


def strike_figures(name, res):
    """What the report writes of a cell from its strike results {(phase, nodes, v): [fail, glitch,
    wrong]}: failures {(nodes, phase, v)}, the longest glitch of a failing and of a surviving
    strike (ps; None: no failing strike), {node: surviving strikes that left it wrong}."""
    fails = {(nodes, ph, v) for (ph, nodes, v), r in res.items() if r[0]}
    gf = max((r[1] for r in res.values() if r[0]), default=None)
    gs = max((r[1] for r in res.values() if not r[0]), default=0.0)
    wrong = {}
    for r in res.values():
        if not r[0]:
            for nd in r[2]:
                wrong[nd] = wrong.get(nd, 0) + 1
    return fails, None if gf is None else gf * 1e12, gs * 1e12, wrong


def gates(corner, cells, figs, oc):
    """Just past and just inside the bracket's limits, both criteria, on the kit flip-flop's figure."""
    cases, picks = [], []
    for crit in ("fail", "flip"):
        pick = [f for f in figs if f[0] == campaign.KIT_DFF and f[3] == crit and isinstance(f[6], float)]
        if not pick:
            raise FlowError("gate: no %s figure of %s" % (crit, campaign.KIT_DFF))
        picks.append(pick[0])
    # the true critical charge of each pick, bisected in one session from the bracket the check
    # has shown: a miss at F - margin, a hit at F + margin
    bis = [(f[0], f[1], f[4], 0 if f[3] == "fail" else 1, f[6] - margin(f[6]), f[6] + margin(f[6]), 0.002 * f[6])
           for f in picks]
    _, found = oc.get([], bis)
    for f, b in zip(picks, bis):
        name, node, latch, crit, v, t, F = f
        T = found[b]

        # the verdict passes while F' - margin(F') < T <= F' + margin(F'): limits F_hi, F_lo
        def solve(sign):
            a, b = T / 3, 3 * T
            for _ in range(100):
                m = 0.5 * (a + b)
                if m + sign * margin(m) > T:
                    b = m
                else:
                    a = m
            return 0.5 * (a + b)
        F_hi, F_lo = solve(-1), solve(+1)
        step = 0.1 * margin(T)
        for Fp, want in ((F_hi + step, False), (F_hi - step, True), (F_lo - step, False), (F_lo + step, True)):
            cases.append(((name, node, latch, crit, v, "%.4f" % Fp, Fp), want))
    got = oc.get([(f[0], f[1], f[4], q) for f, w in cases for q, _ in needs(f[6])])
    bad = []
    for f, want in cases:
        ok = not judge([f], got)
        if ok != want:
            bad.append("%s %s %s stored %d: a figure of %.3f fC %s (must %s)" % (
                f[0], f[1], f[3], f[4], f[6], "passed" if ok else "failed", "pass" if want else "fail"))
    return bad, len(cases)


def strikes_main(corner, report, cells, every=False):
    """Every campaign strike of the report's cells re-run, compared with the report
    (scripts/reports.py strike_problems)."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import reports
    cs = {n: campaign.cell_of(n) for n in cells}
    oc = Outcomes(corner, cells)
    txt = open(report).read()
    full = every or corner in reports.FULL_STRIKES
    bad = reports.strike_problems(corner, txt, cs, oc, full)
    if bad:
        print("\n".join("SEU STRIKES FAIL " + b for b in bad[:30]))
        raise FlowError("SEU REPORT STRIKES FAIL: %d problems of %s" % (len(bad), os.path.relpath(report, ROOT)))
    if full:
        what = ("every one of its %d campaign strikes re-run (each cell alone): the failures it lists, its longest Q "
                "glitches, the nodes left wrong and the injected charge agree" % sum(len(strike_plan(c)) for c in cs.values()))
    else:
        rep = reports.parse_seu(txt)
        what = ("the %d strikes it lists as failing re-run (each cell alone), each fails; the injected charge agrees "
                "(its other strikes are not run again at this corner)" % sum(len(rep[n]["fails"]) for n in cs if n in rep))
    print("SEU REPORT STRIKES PASS: %s: %s (%d runs, %.0f s of CPU)" % (os.path.relpath(report, ROOT), what, oc.runs, oc.cpu))


def main(argv):
    if len(argv) < 3 or argv[1] not in ("qcrit", "strikes") or argv[2] not in flow.CORNERS:
        print(__doc__)
        return 2
    t0 = time.time()
    try:
        flow.need_env()
        corner = argv[2]
        campaign.set_timeline(corner)
        every = "--all" in argv
        argv = [a for a in argv if a != "--all"]
        report = os.path.abspath(argv[3]) if len(argv) > 3 else os.path.join(ROOT, "reports", "seu_%s.md" % corner)
        flow.need_file(report, what="upset report")
        cells = campaign.campaign_cells()
        if argv[1] == "strikes":
            strikes_main(corner, report, cells, every)
            print("[time] seu verify strikes %s: %.1f s" % (corner, time.time() - t0))
            return 0
        bad, figs, oc = check(corner, report, cells)
        if bad:
            print("\n".join("SEU QCRIT FAIL " + b for b in bad[:30]))
            raise FlowError("SEU REPORT QCRIT FAIL: %d of %d figures of %s" % (len(bad), len(figs), os.path.relpath(report, ROOT)))
        print("SEU REPORT QCRIT PASS: %d critical charges of %s, each bracketed by strikes at F x (1 +- %g) "
              "(at least +- %g fC; '> %g': none at %g fC)" % (len(figs), os.path.relpath(report, ROOT), MARGIN,
                                                             MARGIN_FC, QMAX, QMAX))
        if len(argv) == 3:
            gb, n = gates(corner, cells, figs, oc)
            if gb:
                print("\n".join("SEU QCRIT GATE FAIL " + b for b in gb))
                raise FlowError("SEU REPORT QCRIT GATES FAIL")
            print("SEU REPORT QCRIT GATES PASS: %d figures 10 %% of the margin beyond / within the limits" % n)
    except (FlowError, campaign.NgSpiceError) as e:
        flow.die(str(e))
    print("[time] seu verify qcrit %s: %.1f s" % (argv[2], time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
