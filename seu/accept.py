"""Acceptance strikes of the upset campaign (run by make test).

tests/cases/seu_acceptance.txt (or the files named on the command line), one rule a line:
    survive   | CELL | strike ; strike ; ...     every strike, both phases, both stored values: no failure
    some-fail | CELL | strike ; ... | all-pairs  at least one failure
A strike is one node or several nodes hit at once (space separated). CELL may be
CELL@DAMAGED: the copy of CELL made by the damaged-copy list (build/damaged/DAMAGED/).

The project's own list must give every cell with a storage-node list (tests/cases/<cell>.seu) a
`survive` or `some-fail` rule, and every damaged copy of tests/cases/damaged.txt whose checks name
`seu` a `some-fail` rule: a flip-flop (or a damage) that no rule strikes stops the run instead of
passing unstruck.
"""
import json
import multiprocessing
import os
import itertools
import time

import campaign
import flow
from flow import FlowError, ROOT


OWN = os.path.join(ROOT, "tests", "cases", "seu_acceptance.txt")


def _bench(args):
    """One cell (and its damaged copies) struck with its plan in a bench of its own. Returns
    ([results per cell], [strike-free bench failed per cell], runs, CPU s, error)."""
    corner, d, cells, plans, broken = args
    try:
        campaign.set_timeline(corner)
        c0 = time.process_time()
        camp = campaign.Campaign(cells, corner, d, tolerate={k for k, b in enumerate(broken) if b})
        camp.bench.retry = True
        out = [[] for _ in cells]
        camp.drive({k: camp.strike_prog(k, plans[k], out[k]) for k in range(len(cells))})
        golden = [bool(camp.golden_fail.get(k)) for k in range(len(cells))]
        n = camp.bench.runs
        camp.bench.close()
        return out, golden, n, time.process_time() - c0, None
    except (FlowError, campaign.NgSpiceError) as e:
        return None, None, 0, 0.0, str(e)


def parse(p):
    flow.need_file(p, what="acceptance list")
    rules = []
    for n, line in enumerate(open(p), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 3 or f[0] not in ("survive", "some-fail"):
            raise FlowError("%s:%d: want 'survive|some-fail | cell | strikes'" % (p, n))
        rules.append((f[0], f[1], f[2]))
    return rules


def coverage(rules):
    """Problems: a .seu cell with no rule, a damaged copy marked seu with no some-fail rule."""
    import damaged
    named = {r.partition("@")[0] for k, r, s in rules if "@" not in r}
    bad = []
    for f in sorted(os.listdir(os.path.join(ROOT, "tests", "cases"))):
        if f.endswith(".seu") and f[:-4] not in named:
            bad.append("%s has a storage-node list but no acceptance rule" % f[:-4])
    failing = {r for k, r, s in rules if k == "some-fail"}
    for name, cell, checks, ops in damaged.parse():
        if "seu" in checks and "%s@%s" % (cell, name) not in failing:
            bad.append("damaged copy %s (seu) has no some-fail rule %s@%s" % (name, cell, name))
    return bad


def main(corner, files=None):
    rules = []
    for p in files or [OWN]:
        rules += parse(p)
    if not files or OWN in files:
        bad = coverage(rules)
        if bad:
            raise FlowError("SEU ACCEPT FAIL: " + "; ".join(bad))
    cells, index = [], {}
    for kind, ref, strikes in rules:
        if ref in index:
            continue
        base, _, dmg = ref.partition("@")
        seu = os.path.join(ROOT, "tests", "cases", base + ".seu")
        if dmg:
            d = os.path.join(flow.BUILD, "damaged", dmg)
            flow.need_file(os.path.join(d, base + ".mag"), what="damaged copy (make test builds it)")
            net = flow.rc_extract(base, d)
            cell = campaign.Cell(base, net, base, seu, alias=base + "_" + dmg)
        elif base == campaign.KIT_DFF:
            cell = campaign.Cell(base, flow.KIT_SPICE, base, seu)
        else:
            cell = campaign.Cell(base, flow.rc_extract(base, flow.celldir(base)), base, seu)
        index[ref] = len(cells)
        cells.append(cell)
    d = os.path.join(flow.BUILD, "seu", "accept_" + corner)
    expect_broken = {index[r] for k, r, s in rules if k == "some-fail"}
    plan = {}
    span = []
    for kind, ref, strikes in rules:
        i = index[ref]
        c = cells[i]
        if strikes == "all-pairs":
            sets = []
            for nodes in c.latches.values():
                sets += [list(p) for p in itertools.combinations(nodes, 2)]
        else:
            sets = [s.split() for s in strikes.split(";") if s.strip()]
        for s in sets:
            for nd in s:
                if nd not in c.nodes():
                    raise FlowError("%s: %s is not a storage node in its .seu list" % (ref, nd))
        mine = campaign.Campaign.strike_list(i, sets)
        have = plan.setdefault(i, [])
        for x in mine:                     # a strike named by several rules (or files) runs once
            if x not in have:
                have.append(x)
        span.append(mine)
    # one bench per cell, with its damaged copies (they take the same strikes), in its own process:
    # a cell whose strikes are done is not simulated on while another cell's go on
    groups = {}
    for i in plan:
        groups.setdefault(cells[i].name, []).append(i)
    todo = sorted(groups.items(), key=lambda g: -len(plan[g[1][0]]) * sum(len(cells[i]._body()) for i in g[1]))
    res, golden_fail = {}, set()
    runs = cpu = 0
    jobs = max(1, min(int(os.environ.get("JOBS", "2")), len(todo)))
    args = [(corner, os.path.join(d, name), [cells[i] for i in idx], [plan[i] for i in idx],
             [i in expect_broken for i in idx]) for name, idx in todo]
    with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
        for (name, idx), (out, golden, n, c_s, err) in zip(todo, pool.imap(_bench, args)):
            if err:
                raise FlowError("%s: %s" % (name, err))
            for k, i in enumerate(idx):
                res[i] = out[k]
                if golden[k]:
                    golden_fail.add(i)
            runs += n
            cpu += c_s
            print("[seu accept %s] %s: %d transient runs, %.0f s of CPU" % (corner, name, n, c_s), flush=True)
    # the strikes of the intact cells, for the report check (scripts/reports.py: reports/seu_<corner>.md
    # must say the same of every strike that is also a campaign strike)
    rec = [{"cell": cells[i].name, "phase": campaign.T_STRIKE[t0], "nodes": list(nodes), "v": v,
            "fail": r["fail"]} for i in sorted(res) if cells[i].alias == cells[i].name
           for t0, nodes, v, r in res[i]]
    json.dump(rec, open(os.path.join(d, "strikes.json"), "w"), indent=0)
    bad = []
    for (kind, ref, strikes), want in zip(rules, span):
        i = index[ref]
        c = cells[i]
        done = {x[:3]: x for x in res.get(i, [])}
        mine = [done[x] for x in want]
        fails = [x for x in mine if x[3]["fail"]]
        unres = ["%s %s D=%d did not finish" % (campaign.fmt_nodes(x[1]), campaign.phase_name(c, x[0]), x[2])
                 for x in mine if x[3]["fail"] is None]
        golden = i in golden_fail
        n = len(mine)
        names = sorted({"%s %s D=%d" % (campaign.fmt_nodes(x[1]), campaign.phase_name(c, x[0]), x[2])
                        for x in fails})
        if kind == "survive":
            ok = not fails and not golden and not unres
            msg = "%s survives %d strikes" % (ref, n) if ok else \
                "%s FAILS: %s" % (ref, "; ".join((["strike-free bench"] if golden else []) + names[:8] + unres[:4]))
        else:
            # a failure of the strike-free bench is a failure for another reason than the strikes
            ok = bool(fails) and not golden
            msg = "%s fails as expected: %d of %d strikes (e.g. %s)" % (
                ref, len(fails), n, "; ".join(names[:12])) if ok else \
                "%s: the strike-free bench fails (not the strikes)" % ref if golden else \
                "%s: NO failure in %d strikes (expected some)" % (ref, n)
        print("%-6s %s" % ("PASS" if ok else "FAIL", msg), flush=True)
        if not ok:
            bad.append(ref)
    print("[seu accept %s] %d runs, %.0f s of CPU in all" % (corner, runs, cpu))
    if bad:
        raise FlowError("SEU ACCEPT FAIL: %s" % " ".join(bad))
    print("SEU ACCEPT PASS (%s): %d rules" % (corner, len(rules)))
