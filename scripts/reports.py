#!/usr/bin/env python3
"""The figures of the committed reports and of the README's results, checked (make test).

- README: the results blocks between `<!-- reports.py: NAME -->` and `<!-- /reports.py -->` must
  equal what this script writes from the reports (`reports.py readme` writes them): the cells
  table (reports/cells.md), the upset counts and the kit flip-flop's critical charges
  (reports/seu_*.md), the timing table and use case 2 (reports/timing.md), the Eq. 5 slopes
  (reports/sensitivity.md). A figure changed in the README alone, or in a report alone, differs.
- reports/seu_{tt,ss,ff}.md, each: every flip-flop with a storage-node list has its summary row;
  nodes, pairs and strikes follow its list (4 strikes per node or pair: two phases, two stored
  values); the failing strikes, single-node and pair failures equal the failures its section
  lists (each a storage node or a pair within one latch, in a phase and with a stored value); the
  critical-charge table has a row per storage node and its two minimum columns are the minima of
  the figures beside them.
- reports/seu_tt.md against simulation: every acceptance strike of make test that is a campaign
  strike (build/seu/accept_tt/strikes.json) fails or survives as the report says.
- reports/seu_{tt,ss,ff}.md against simulation (seu/verify.py, each cell alone in a bench): every
  critical charge is bracketed by strikes of its own; the injected charge it prints within
  CHARGE_TOL; every strike it lists as failing must fail. With --all (verify.py strikes CORNER
  --all; FULL_STRIKES in make test: none) every campaign strike is run again (every storage node
  singly and every pair within a latch, both phases and stored values, 20 fC): the failures the
  report lists must be exactly the failing strikes, its longest Q glitch of a failing and of a
  surviving strike within GLITCH_TOL, the count of surviving strikes that left each node wrong
  within WRONG_TOL.
- reports/sensitivity.md: every slope equals Eq. 5 of the samples printed beside it (within what
  the printing rounds: SLOPE_TOL); the delay samples at the ends of both sweeps (1.60 V, 2.00 V,
  -40 C, 125 C) equal an independent simulation (char/sensitivity.py --check) within ENDS_TOL.
  (The 1.80 V sample is checked against the report's own bench by char/timing.py --check.)
- damaged copies, each must be caught: a README figure, a summary count, a critical charge, a
  slope, an end sample, a surviving strike listed as failing (every corner; the counts kept
  consistent, so only the re-run can see it); and for each
  tolerance, a copy 10 % of it beyond the limit on each side fails and 10 % within passes (the
  nodes-left-wrong count: one strike past and at the limit).

usage: reports.py check           all of the above (needs the make test outputs named above)
       reports.py readme          write the README's results blocks from the reports
       reports.py case EDITS.txt  a checker's case: each edit (in words) applied alone to a copy
                                  must be caught by the checks above
Not checked against simulation here: the run statistics of the upset reports (times, run counts),
the strikes they count as surviving (at tt but for the acceptance strikes), their glitches and
nodes left wrong (verify.py strikes CORNER --all runs them), the interior samples of the
sensitivity sweeps (only through the slopes); README states it.
"""
import itertools
import json
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "seu"))
import flow  # noqa: E402
from flow import FlowError, ROOT  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PHASE = {"A": "master holds", "B": "slave holds"}
SLOPE_TOL = {"supply vs delay": 0.1 + 0.005, "supply vs power": 0.001 + 0.00005,
             "temperature vs delay": 0.1 + 0.005, "temperature vs power": 1.0 + 0.005}
ENDS_TOL = 0.05                  # end samples against the independent simulation: catches a factor of 2;
                                 # drrhff_1 differs by 2.6 % at -40 C (its CLK->Q rise depends on the bench:
                                 # 781 ps in the report's side-by-side bench at 25 C, 826 ps alone)
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
GLITCH_TOL = (0.10, 50.0)        # ps: 10 % of the re-run's longest glitch, at least 50 ps, the campaign's
                                 # largest solver step (the glitch is summed over the solver's points;
                                 # measured: within 43 ps, 8 %, at tt, ss and ff)
WRONG_TOL = (0.10, 1)            # surviving strikes that left a node wrong: 10 % of the count, at least 1
                                 # (a node near VDD/2 0.4 phase after the strike; measured: within 1)
CHARGE_TOL = 0.001               # the injected charge the report prints (relative)
FULL_STRIKES = ()                # corners whose every campaign strike make test runs again: none (make
                                 # test's time: with tt's 984 a clean clone ran about an hour on 2 cores);
                                 # at every corner the strikes listed as failing, every critical charge,
                                 # and at tt the acceptance strikes; verify.py strikes CORNER --all: all
POWER_TOL = 0.05                 # dynamic power and the power samples against the independent bench
                                 # (measured: within 0.2 %); catches a factor of 2
STATIC_TOL = (0.10, 0.001)       # static power (nW) against it: 10 %, at least 1 pW (check_arc's leakage
                                 # limit; measured: within 5 %, hrlpff_1 0.044 vs 0.0419 nW)
VDD_NOM_INDEX = 4                # the 1.80 V sample of the supply sweep


def short(cell):
    return cell.replace("stoicell__", "").replace("sky130_fd_sc_hd__", "")


def read(name):
    p = os.path.join(ROOT, "reports", name)
    flow.need_file(p, what="committed report")
    return open(p).read()


def table_rows(txt, head_re):
    """Rows (lists of cells) of the first markdown table whose header matches head_re."""
    m = re.search(r"^%s.*$" % head_re, txt, re.M)
    if not m:
        return None, []
    head = [x.strip() for x in m.group(0).strip().strip("|").split("|")]
    rows = []
    for line in txt[m.end():].lstrip("\n").splitlines()[1:]:
        if not line.startswith("|"):
            break
        rows.append([x.strip() for x in line.strip().strip("|").split("|")])
    return head, rows


# ---------------------------------------------------------------- upset reports
def seu_cells():
    import campaign
    return {n: campaign.cell_of(n) for n in campaign.campaign_cells()}


def parse_seu(txt):
    """{cell: {"row": summary cells or None, "notstruck": bool, "fails": [(nodes tuple, phase A/B,
    v)], "section": bool}}"""
    head, rows = table_rows(txt, r"\| cell \| nodes \| pairs \| strikes \| failing strikes")
    out = {}
    for r in rows:
        out[r[0]] = {"row": r, "notstruck": "not struck" in r[1], "fails": [], "section": False}
    for m in re.finditer(r"^### (\S+)\n(.*?)(?=^### |^## |\Z)", txt, re.M | re.S):
        cell, body = m.group(1), m.group(2)
        if cell not in out:
            continue
        out[cell]["section"] = True
        out[cell]["nofail"] = "No failing strike." in body
        wm = re.search(r"^Surviving strikes that left storage nodes wrong [\d.]+ ns after the strike "
                       r"\(node: strikes\): (.*)\.$", body, re.M)
        out[cell]["wrong"] = {}
        for item in (wm.group(1).split(", ") if wm else []):
            im = re.match(r"(\S+): (\d+)$", item)
            if not im:
                out[cell].setdefault("bad", []).append(item)
                continue
            out[cell]["wrong"][im.group(1)] = int(im.group(2))
        fm = re.search(r"^Failures \(phase, stored value\):\n((?:- .*\n?)*)", body, re.M)
        for line in (fm.group(1).splitlines() if fm else []):
            mm = re.match(r"- (<[^>]*>|\S+): (.*)$", line)
            if not mm:
                out[cell].setdefault("bad", []).append(line)
                continue
            nodes = tuple(x.strip() for x in mm.group(1).strip("<>").split(","))
            for item in mm.group(2).split(", CLK="):
                im = re.match(r"(?:CLK=)?([01]) \((master|slave) holds\) stored ([01])$", item.strip())
                if not im:
                    out[cell].setdefault("bad", []).append(line)
                    continue
                out[cell]["fails"].append((nodes, "A" if im.group(2) == "master" else "B", int(im.group(3)), int(im.group(1))))
    return out


def canon(c, nodes):
    order = c.nodes()
    return tuple(sorted(nodes, key=lambda n: order.index(n) if n in order else 1e9))


def seu_problems(corner, txt, cells):
    """Consistency of one upset report with the storage-node lists and with itself."""
    import verify
    bad = []
    rep = parse_seu(txt)
    for name, c in cells.items():
        r = rep.get(name)
        if r is None:
            bad.append("seu_%s.md: no row for %s" % (corner, name))
            continue
        if r["notstruck"]:
            continue
        f = r["row"]
        n_nodes = len(c.nodes())
        n_pairs = sum(len(v) * (len(v) - 1) // 2 for v in c.latches.values())
        want = [str(n_nodes), str(n_pairs), str(4 * (n_nodes + n_pairs))]
        if f[1:4] != want:
            bad.append("seu_%s.md %s: nodes / pairs / strikes %s, the storage-node list gives %s" % (
                corner, name, " / ".join(f[1:4]), " / ".join(want)))
        if not r["section"]:
            bad.append("seu_%s.md %s: no section" % (corner, name))
            continue
        if r.get("bad"):
            bad.append("seu_%s.md %s: unreadable failure lines %s" % (corner, name, r["bad"][:2]))
        fails = r["fails"]
        for nodes, ph, v, lvl in fails:
            if any(n not in c.nodes() for n in nodes) or len(nodes) > 2 or \
                    (len(nodes) == 2 and c.latch_of(nodes[0]) != c.latch_of(nodes[1])):
                bad.append("seu_%s.md %s: %s is no strike of the campaign" % (corner, name, nodes))
        if len(set(fails)) != len(fails):
            bad.append("seu_%s.md %s: a failure listed twice" % (corner, name))
        singles = sum(1 for x in fails if len(x[0]) == 1)
        got = [str(len(fails)), str(singles), str(len(fails) - singles)]
        if f[4:7] != got:
            bad.append("seu_%s.md %s: failing / single / pair %s, its section lists %s" % (
                corner, name, " / ".join(f[4:7]), " / ".join(got)))
        if (not fails) != bool(r.get("nofail")):
            bad.append("seu_%s.md %s: 'No failing strike.' and the failure list disagree" % (corner, name))
    # critical charges: a row per storage node, minima equal to the figures beside them
    import campaign
    table1 = campaign.read_table1()
    rows = verify.parse_qcrit(txt)
    for name, c in cells.items():
        if rep.get(name, {}).get("notstruck"):
            continue
        for node in c.nodes():
            row = rows.get((name, node))
            if row is None:
                bad.append("seu_%s.md %s %s: no critical-charge row" % (corner, name, node))
                continue
            if row["latch"] != c.latch_of(node):
                bad.append("seu_%s.md %s %s: latch %s, the storage-node list gives %s" % (
                    corner, name, node, row["latch"], c.latch_of(node)))
            if row["paper"] != table1.get(name, ""):
                bad.append("seu_%s.md %s %s: paper column %r, tests/fixtures/hrlpff_table1.tsv gives %r" % (
                    corner, name, node, row["paper"], table1.get(name, "")))
            for crit, col in (("fail", "min_fail"), ("flip", "min_flip")):
                vals = [verify.figure(row[(crit, v)]) for v in (0, 1)]
                fl = [x for x in vals if isinstance(x, float)]
                want = "%.2f" % min(fl) if fl else (">%g" % verify.QMAX if vals == ["above", "above"] else "see stored 0 / 1")
                if row[col] != want:
                    bad.append("seu_%s.md %s %s: minimum %s %s, the figures beside it give %s" % (
                        corner, name, node, crit, row[col], want))
    return bad


def listed_plan(c, r):
    """The strikes a report lists as failing for cell c (its parse_seu entry r), as strike_plan
    items."""
    return [(c.name, ph, canon(c, nodes), v) for nodes, ph, v, lvl in r["fails"]]


def strike_problems(corner, txt, cells, oc, full=None):
    """The campaign's strikes re-run by seu/verify.py (each cell alone in a bench) against the
    report. At the corners of FULL_STRIKES every strike: the failures it lists (exactly), its longest
    Q glitches (GLITCH_TOL), the nodes left wrong by surviving strikes (WRONG_TOL). At the others
    (make test's time: 984 strikes take about 500 s of CPU a corner) the strikes it lists as failing,
    each of which must fail. At every corner the injected charge it prints (CHARGE_TOL)."""
    import verify
    bad = []
    rep = parse_seu(txt)
    full = corner in FULL_STRIKES if full is None else full
    if not full:
        for name, c in cells.items():
            r = rep.get(name)
            if r is None or r["notstruck"]:
                continue
            want = listed_plan(c, r)
            got = oc.get([], strikes=want) if want else {}
            for _, ph, nodes, v in want:
                if not got[verify.skey(name, ph, nodes, v)][0]:
                    bad.append("seu_%s.md %s: %s (%s holds) stored %d listed as failing, survives in the re-run" % (
                        corner, name, "<%s>" % ", ".join(nodes), verify.PHASE_LATCH[ph], v))
    plan = [x for c in cells.values() for x in verify.strike_plan(c)] if full else []
    got = oc.get([], strikes=plan) if full else {}
    for name, c in (cells.items() if full else ()):
        r = rep.get(name)
        if r is None or r["notstruck"]:
            continue                                  # seu_problems: a missing row is a problem
        res = {(ph, nodes, v): got[verify.skey(name, ph, nodes, v)] for _, ph, nodes, v in verify.strike_plan(c)}
        fails, gf, gs, wrong = verify.strike_figures(name, res)
        listed = {(canon(c, f[0]), f[1], f[2]) for f in r["fails"]}
        sim = {(canon(c, n), ph, v) for n, ph, v in fails}
        for what, xs in (("listed as failing, survives", listed - sim), ("fails, not listed", sim - listed)):
            for nodes, ph, v in sorted(xs):
                bad.append("seu_%s.md %s: %s (%s holds) stored %d %s in the re-run of every strike" % (
                    corner, name, "<%s>" % ", ".join(nodes), verify.PHASE_LATCH[ph], v, what))
        row = r["row"]
        for col, rep_v, sim_v in ((7, row[7], gf), (8, row[8], gs)):
            if sim_v is None:
                if rep_v != "-":
                    bad.append("seu_%s.md %s: longest glitch of a failing strike %s ps, no strike fails" % (corner, name, rep_v))
                continue
            try:
                x = float(rep_v)
            except ValueError:
                bad.append("seu_%s.md %s: longest glitch %r, the re-run gives %.0f ps" % (corner, name, rep_v, sim_v))
                continue
            if not within_tol(x, sim_v, GLITCH_TOL):
                bad.append("seu_%s.md %s: longest Q glitch of a %s strike %.0f ps, the re-run gives %.0f ps" % (
                    corner, name, "failing" if col == 7 else "surviving", x, sim_v))
        for nd in sorted(set(wrong) | set(r.get("wrong", {})), key=lambda n: c.nodes().index(n) if n in c.nodes() else 1e9):
            x, y = r.get("wrong", {}).get(nd, 0), wrong.get(nd, 0)
            if not within_tol(x, y, WRONG_TOL):
                bad.append("seu_%s.md %s: node %s left wrong by %d surviving strikes, the re-run gives %d" % (
                    corner, name, nd, x, y))
    m = re.search(r"injected charge measured ([\d.]+) / ([\d.]+) fC", txt)
    q = oc.data.get("charge")                     # (every bench measures it; the critical charges run one)
    if not m or not q:
        bad.append("seu_%s.md: no injected charge to compare" % corner)
    elif any(not within_tol(float(x), y, (CHARGE_TOL, 0.0)) for x, y in zip(m.groups(), q)):
        bad.append("seu_%s.md: injected charge %s / %s fC, the re-run measures %s fC" % (
            corner, m.group(1), m.group(2), " / ".join("%.3f" % y for y in q)))
    return bad


def within_tol(x, sim, tol):
    """|x - sim| within max(relative x |sim|, absolute)."""
    return abs(x - sim) <= max(tol[0] * abs(sim), tol[1]) * (1 + 1e-9)


def accept_problems(corner, txt, cells, strikes):
    """The acceptance strikes of make test against the report (campaign strikes only)."""
    bad, n = [], 0
    rep = parse_seu(txt)
    for s in strikes:
        name = s["cell"]
        c = cells.get(name)
        if c is None or rep.get(name, {}).get("notstruck", True):
            continue
        nodes = canon(c, s["nodes"])
        if len(nodes) > 2 or (len(nodes) == 2 and c.latch_of(nodes[0]) != c.latch_of(nodes[1])):
            continue                                  # not a campaign strike
        if s["fail"] is None:
            bad.append("%s %s: an acceptance strike did not finish" % (name, nodes))
            continue
        listed = any(canon(c, f[0]) == nodes and f[1] == s["phase"] and f[2] == s["v"] for f in rep[name]["fails"])
        n += 1
        if listed != s["fail"]:
            bad.append("seu_%s.md %s: %s (%s) stored %d %s in the report, %s in make test's acceptance run" % (
                corner, name, "<%s>" % ", ".join(nodes), PHASE[s["phase"]], s["v"],
                "fails" if listed else "survives", "fails" if s["fail"] else "survives"))
    return bad, n


# ---------------------------------------------------------------- sensitivity
def sens_tables(txt):
    head, rows = table_rows(txt, r"\| cell \| supply vs delay")
    slopes = {r[0]: dict(zip([h.split(" (")[0] for h in head[1:]], [float(x) for x in r[1:]])) for r in rows}
    samples = {}
    for key, hre in (("vdd", r"\| cell \| 1\.6 V"), ("temp", r"\| cell \| -40 C")):
        h, rs = table_rows(txt, hre)
        for r in rs:
            m = re.match(r"(\S+) (delay|power) \(", r[0])
            if m:
                samples.setdefault(m.group(1), {})[(key, m.group(2))] = [float(x) for x in r[1:]]
    return slopes, samples


def eq5(xs):
    return sum(abs(b - a) for a, b in zip(xs, xs[1:])) / (len(xs) - 1)


SLOPE_OF = {"supply vs delay": ("vdd", "delay", 1.0), "supply vs power": ("vdd", "power", 1.0),
            "temperature vs delay": ("temp", "delay", 1.0), "temperature vs power": ("temp", "power", 1000.0)}


def sens_problems(txt, ffs, ends):
    slopes, samples = sens_tables(txt)
    return sens_check(slopes, samples, ffs, ends, ("slopes", "ends", "power"))


def sens_check(slopes, samples, ffs, ends, parts=("slopes", "ends")):
    """Slopes against Eq. 5 of the printed samples; end samples against the simulation `ends`
    ({cell: {"vdd": [first, last], "temp": [first, last]}} in ps)."""
    bad = []
    for c in ffs:
        if c not in slopes or c not in samples:
            bad.append("sensitivity.md: no slopes or samples for %s" % c)
            continue
        for col, (key, what, scale) in (SLOPE_OF.items() if "slopes" in parts else ()):
            xs = samples[c].get((key, what))
            if not xs or col not in slopes[c]:
                bad.append("sensitivity.md %s: no %s" % (c, col))
                continue
            want = eq5(xs) * scale
            if abs(slopes[c][col] - want) > SLOPE_TOL[col]:
                bad.append("sensitivity.md %s: %s slope %g, Eq. 5 of its samples gives %.4f" % (c, col, slopes[c][col], want))
        e = ends.get(c)
        if "ends" not in parts and "power" not in parts:
            continue
        if e is None or "power" not in e:
            bad.append("sensitivity.md %s: no independent simulation of its end samples" % c)
            continue
        for key in ("vdd", "temp"):
            xs = samples[c].get((key, "delay"))
            for k, got in (((0, xs[0]), (1, xs[-1])) if "ends" in parts else ()):
                sim = e[key][k]
                if abs(got - sim) > ENDS_TOL * sim:
                    bad.append("sensitivity.md %s: %s delay sample %.1f ps, the independent simulation %.1f ps (%+.2f %%)" % (
                        c, "first" if k == 0 else "last", got, sim, 100 * (got - sim) / sim))
            ps = samples[c].get((key, "power"))
            pts = [(0, ps[0], e["power"][key][0]["power"]), (-1, ps[-1], e["power"][key][1]["power"])]
            if key == "vdd":                     # the 1.80 V sample: the nominal point
                pts.append((VDD_NOM_INDEX, ps[VDD_NOM_INDEX], e["power"]["nom"][0]["power"]))
            for k, got, sim in (pts if "power" in parts else ()):
                if not within_tol(got, sim, (POWER_TOL, 0.0)):
                    bad.append("sensitivity.md %s: %s power sample %.3f uW (%s), the independent simulation %.3f uW (%+.2f %%)" % (
                        c, key, got, "first" if k == 0 else "last" if k == -1 else "1.80 V", sim, 100 * (got - sim) / sim))
    return bad


def rounding(x):
    """Half a unit of the last printed digit of the number x (a string)."""
    return 0.5 * 10 ** -(len(x.split(".")[1]) if "." in x else 0)


def derived_ok(printed, fn, args):
    """The printed figure equals fn of the printed args within what printing rounds: fn over every
    corner of the args' rounding boxes, and the figure's own rounding (fn monotonic in each arg)."""
    vals = [float(a) for a in args]
    hs = [rounding(a) for a in args]
    outs = [fn(*[v + s * h for v, h, s in zip(vals, hs, signs)])
            for signs in itertools.product((-1, 1), repeat=len(vals))]
    h = rounding(printed)
    return min(outs) - h - 1e-9 <= float(printed) <= max(outs) + h + 1e-9


def lib_leakage(corner, cell):
    """The committed Liberty's cell_leakage_power (nW): the mean of the 8 states, the definition of
    timing.md's static column; char/check_arc.py holds every state against its own runs."""
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import libparse
    c = libparse.read_cell(os.path.join(ROOT, "char", "lib", "stoicell__%s.lib" % {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}[corner]), cell)
    return None if c is None else float(c.attrs["cell_leakage_power"])


def timing_problems(texts, cells, ends):
    """reports/timing.md beyond its CLK->Q and Liberty columns (char/timing.py --check holds those
    against its bench): each derived column equal to the columns it comes from (|rise - fall|,
    Eq. 2, power = (dynamic + static) / 2, PDAP = Eq. 2 x power x area, Liberty vs bench), the area
    equal to reports/cells.md, the dynamic power within POWER_TOL of the independent bench
    (char/sensitivity.py --check: tt at 1.80 V 25 C, ss at its corner), the static within STATIC_TOL
    of the committed Liberty's cell_leakage_power (the same definition; check_arc.py holds it against
    its own runs) or, for the kit's dfxtp_1, of the independent bench, the acceptance lines and
    verdicts equal to the table."""
    bad = []
    areas = {r[0]: r[2] for r in table_rows(texts["cells.md"], r"\| cell \| width")[1]}
    areas[KIT_DFF] = "%.2f" % flow.DFXTP_AREA
    tab = {}
    for k, point in (("tt", "nom"), ("ss", "ss")):
        m = re.search(r"^## %s \(.*?$(.*?)(?=^## |\Z)" % k, texts["timing.md"], re.M | re.S)
        rows = {r[0]: r for r in table_rows(m.group(1) if m else "", r"\| cell \| edge")[1]}
        tab[k] = rows
        for c in cells:
            r = rows.get(c)
            if r is None or len(r) != 13:
                bad.append("timing.md %s: no row of 13 columns for %s" % (k, c))
                continue
            try:
                for col, what, fn, args in (
                        (4, "abs(rise - fall)", lambda a, b: abs(a - b), r[2:4]),
                        (5, "Eq. 2 delay", lambda a, b: (a + b) / 2, r[2:4]),
                        (8, "power", lambda d, st: (d + st / 1000) / 2, r[6:8]),
                        (10, "PDAP", lambda dl, pw, ar: dl * pw * ar, [r[5], r[8], r[9]])):
                    if not derived_ok(r[col], fn, args):
                        bad.append("timing.md %s %s: %s %s, the columns it comes from give otherwise" % (k, c, what, r[col]))
                if c != KIT_DFF:
                    lv = re.findall(r"-?\d+\.\d+", r[11])
                    pct = r[12].rstrip(" %")
                    if len(lv) != 2 or not derived_ok(pct, lambda lr, lf, br, bf: 100 * max(abs(lr - br) / br, abs(lf - bf) / bf),
                                                      [lv[0], lv[1], r[2], r[3]]):
                        bad.append("timing.md %s %s: Liberty vs bench %s, its Liberty and bench columns give otherwise" % (k, c, r[12]))
                if r[9] != areas.get(c):
                    bad.append("timing.md %s %s: area %s, reports/cells.md gives %s" % (k, c, r[9], areas.get(c)))
                e = ends.get(c, {}).get("power", {}).get(point)
                if not e:
                    bad.append("timing.md %s %s: no independent power simulation" % (k, c))
                    continue
                if not within_tol(float(r[6]), e[0]["dynamic"], (POWER_TOL, 0.0)):
                    bad.append("timing.md %s %s: dynamic power %s uW, the independent bench %.3f uW" % (k, c, r[6], e[0]["dynamic"]))
                st = e[0]["static"] if c == KIT_DFF else lib_leakage(k, c)
                if st is None or not within_tol(float(r[7]), st, STATIC_TOL):
                    bad.append("timing.md %s %s: static power %s nW, %s %s nW" % (
                        k, c, r[7], "the independent bench" if c == KIT_DFF else "the Liberty's cell_leakage_power",
                        "-" if st is None else "%.4f" % st))
            except ValueError as ex:
                bad.append("timing.md %s %s: unreadable figure (%s)" % (k, c, ex))
    acc = re.findall(r"^- (tt|ss): \|rise - fall\| (\S+) ([\d.]+) ps, (\S+) ([\d.]+) ps: (PASS|FAIL)$", texts["timing.md"], re.M)
    if sorted(a[0] for a in acc) != ["ss", "tt"]:
        bad.append("timing.md: the acceptance lines for tt and ss are not both there")
    for k, c1, x1, c2, x2, verdict in acc:
        r1, r2 = tab.get(k, {}).get(c1), tab.get(k, {}).get(c2)
        if not r1 or not r2 or (r1[4], r2[4]) != (x1, x2):
            bad.append("timing.md %s acceptance: %s %s ps, %s %s ps, the table gives otherwise" % (k, c1, x1, c2, x2))
        elif verdict != ("PASS" if float(x1) < float(x2) else "FAIL"):
            bad.append("timing.md %s acceptance: %s for %s < %s ps" % (k, verdict, x1, x2))
    m = re.search(r"^Liberty agreement \(within (\d+) %\): (PASS|FAIL)$", texts["timing.md"], re.M)
    worst = [float(r[12].rstrip(" %")) for k in tab for c, r in tab[k].items() if len(r) == 13 and r[12] != "-"]
    if not m or not worst or m.group(2) != ("PASS" if max(worst) <= float(m.group(1)) else "FAIL"):
        bad.append("timing.md: the Liberty agreement verdict does not follow its column")
    return bad


# ---------------------------------------------------------------- README results blocks
def readme_blocks(rep):
    """{name: text} of the README's results blocks, from the reports (rep: name -> text)."""
    out = {}
    head, rows = table_rows(rep["cells.md"], r"\| cell \| width")
    L = ["| cell | area (um2) | sites | transistors | area / dfxtp_1 |", "|---|---|---|---|---|"]
    L += ["| %s |" % " | ".join([r[0]] + r[2:]) for r in rows]
    out["cells"] = "\n".join(L)
    cells = [c for c in (r[0] for r in table_rows(rep["seu_tt.md"], r"\| cell \| nodes")[1])]
    parsed = {k: parse_seu(rep["seu_%s.md" % k]) for k in CORNERS}
    parts = []
    for c in cells:
        counts = []
        total = None
        for k in CORNERS:
            r = parsed[k].get(c)
            if r is None or r["notstruck"]:
                counts.append("-")
            else:
                counts.append(r["row"][4])
                total = r["row"][3]
        parts.append("%s %s of %s" % (short(c), " / ".join(counts), total))
    import verify
    q = []
    for k in CORNERS:
        rows = verify.parse_qcrit(rep["seu_%s.md" % k])
        mins = []
        for latch in ("master", "slave"):
            vals = [verify.figure(r["min_fail"]) for (c, n), r in rows.items() if c == KIT_DFF and r["latch"] == latch]
            vals = [v for v in vals if isinstance(v, float)]
            mins.append("%.2f" % min(vals) if vals else "-")
        q.append(mins)
    out["upset"] = ("Upset campaign (`reports/seu_tt.md`, `seu_ss.md`, `seu_ff.md`, 20 fC, every node and pair "
                    "within a latch, both phases and values; failing strikes tt / ss / ff): %s. Qcrit of "
                    "sky130_fd_sc_hd__dfxtp_1 (kit netlist, Q fails) %s fC master / %s fC slave storage node at tt, "
                    "%s / %s fC at ss, %s / %s fC at ff." % (", ".join(parts), q[0][0], q[0][1], q[1][0], q[1][1],
                                                             q[2][0], q[2][1]))
    tim = {}
    for k in ("tt", "ss"):
        m = re.search(r"^## %s \(.*?$(.*?)(?=^## |\Z)" % k, rep["timing.md"], re.M | re.S)
        h, rows = table_rows(m.group(1) if m else "", r"\| cell \| edge")
        tim[k] = {r[0]: r for r in rows}
    L = ["| cell | tt rise / fall | tt abs(r - f) | tt power (uW) | tt PDAP | ss rise / fall | ss abs(r - f) |",
         "|---|---|---|---|---|---|---|"]
    for c, r in tim["tt"].items():
        s = tim["ss"].get(c)
        L.append("| %s | %s / %s | %s | %s | %s | %s | %s |" % (
            c + (" (kit netlist)" if c == KIT_DFF else ""), r[2], r[3], r[4], r[8], r[10],
            "%s / %s" % (s[2], s[3]) if s else "-", s[4] if s else "-"))
    acc = re.findall(r"^- (tt|ss): \|rise - fall\| (\S+) ([\d.]+) ps, (\S+) ([\d.]+) ps: (PASS|FAIL)$", rep["timing.md"], re.M)
    worst = max(float(r[12].rstrip(" %")) for k in tim for c, r in tim[k].items() if r[12] != "-")
    acc_s = " and ".join("at %s (%s vs %s ps)" % (a[0], a[2], a[4]) for a in acc)
    verdict = "PASS" if acc and all(a[5] == "PASS" for a in acc) else "FAIL"
    out["timing"] = "\n".join(L) + ("\n\nUse case 2's acceptance (`reports/timing.md`): the balanced variant hrlpffb_1 "
                                    "has the smaller |rise - fall| %s: %s; the Liberty agrees with this bench within "
                                    "%.2f %% for every flip-flop." % (acc_s, verdict, worst))
    head, rows = table_rows(rep["sensitivity.md"], r"\| cell \| supply vs delay")
    L = ["| %s |" % " | ".join(head), "|" + "---|" * len(head)]
    L += ["| %s |" % " | ".join([r[0] + (" (kit netlist)" if r[0] == KIT_DFF else "")] + r[1:]) for r in rows]
    out["slopes"] = "\n".join(L)
    return out


BLOCK = re.compile(r"<!-- reports\.py: (\w+) -->\n(.*?)\n<!-- /reports\.py -->", re.S)


def readme_problems(readme, rep):
    want = readme_blocks(rep)
    got = {m.group(1): m.group(2) for m in BLOCK.finditer(readme)}
    bad = []
    for k, v in want.items():
        if k not in got:
            bad.append("README.md: no results block %s" % k)
        elif got[k] != v:
            i = next(j for j, (x, y) in enumerate(itertools.zip_longest(got[k], v)) if x != y)
            bad.append("README.md: results block %s differs from the reports (README ...%r..., reports give ...%r...)" % (
                k, got[k][max(0, i - 30):i + 30], v[max(0, i - 30):i + 30]))
    return bad


def write_readme():
    p = os.path.join(ROOT, "README.md")
    txt = open(p).read()
    want = readme_blocks(all_reports())
    new = BLOCK.sub(lambda m: "<!-- reports.py: %s -->\n%s\n<!-- /reports.py -->" % (m.group(1), want.get(m.group(1), m.group(2))), txt)
    missing = [k for k in want if "<!-- reports.py: %s -->" % k not in txt]
    if missing:
        raise FlowError("README.md has no block for %s" % " ".join(missing))
    open(p, "w").write(new)
    print("README.md: results blocks %s written from the reports" % " ".join(sorted(want)))


def all_reports():
    return {n: read(n) for n in flow.REPORTS}


# ---------------------------------------------------------------- every check on texts
class Sim:
    """What make test simulated for these checks (loaded once)."""

    def __init__(self):
        import campaign
        campaign.set_timeline("tt")
        self.cells = seu_cells()
        p = os.path.join(flow.BUILD, "seu", "accept_tt", "strikes.json")
        flow.need_file(p, what="acceptance strikes (seu/campaign.py accept tt)")
        self.strikes = json.load(open(p))
        p = os.path.join(flow.BUILD, "char", "sens_check.json")
        flow.need_file(p, what="end samples of the sweeps (char/sensitivity.py --check)")
        self.ends = json.load(open(p))
        import verify
        self.oc = {k: verify.Outcomes(k, list(self.cells)) for k in CORNERS}


def problems(texts, readme, sim):
    """Every problem of the report texts and README (the checks of the docstring)."""
    import verify
    bad = readme_problems(readme, texts)
    for k in CORNERS:
        bad += seu_problems(k, texts["seu_%s.md" % k], sim.cells)
    b, n = accept_problems("tt", texts["seu_tt.md"], sim.cells, sim.strikes)
    bad += b
    nfig = 0
    for k in CORNERS:
        figs, fb = verify.figures(texts["seu_%s.md" % k], list(sim.cells))
        bad += ["seu_%s.md %s" % (k, b) for b in fb]
        got = sim.oc[k].get([(c, nd, v, q) for c, nd, l, cr, v, t, F in figs for q, w in verify.needs(F)])
        bad += ["seu_%s.md %s" % (k, b) for b in verify.judge(figs, got)]
        bad += strike_problems(k, texts["seu_%s.md" % k], sim.cells, sim.oc[k])
        nfig += len(figs)
    ffs = [c for c in sim.cells]
    bad += sens_problems(texts["sensitivity.md"], ffs, sim.ends)
    bad += timing_problems(texts, ffs, sim.ends)
    return bad, n, nfig


# ---------------------------------------------------------------- edits in words (a checker's case)
NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")


def edit_text(txt, what):
    """Apply one edit given in words; error when it cannot be read or does not apply."""
    m = re.match(r'^"(.*)" -> "(.*)"$', what)
    if m:
        old, new = m.groups()
        # the figures may have moved since the case was written: match the words, any numbers
        pat = NUM.sub(lambda n: "\x00", old)
        rx = re.escape(pat).replace("\x00", r"(-?\d+(?:\.\d+)?)")
        hit = re.search(rx, txt)
        if not hit:
            raise FlowError("the text %r is not there" % old)
        on, nn = NUM.findall(old), NUM.findall(new)
        got = list(hit.groups())
        if NUM.sub("#", new) == NUM.sub("#", old):            # the whole text, other numbers
            vals = [g if a == b else b for g, a, b in zip(got, on, nn)]
        elif NUM.sub("#", old).endswith(NUM.sub("#", new)):  # its tail, other numbers
            k = len(on) - len(nn)
            vals = got[:k] + [g if a == b else b for g, a, b in zip(got[k:], on[k:], nn)]
        else:
            raise FlowError("cannot read the edit %r" % what)
        s = hit.group(0)
        parts = NUM.split(NUM.sub("\x00", s)) if False else re.split(r"\x00", NUM.sub("\x00", s))
        rebuilt = parts[0] + "".join(v + p for v, p in zip(vals, parts[1:]))
        if rebuilt == s:
            raise FlowError("the edit %r changes nothing" % what)
        return txt[:hit.start()] + rebuilt + txt[hit.end():]
    m = re.match(r"^the Qcrit row of (\S+) node (\S+): every number (doubled|halved)", what)
    if m:
        f = 2.0 if m.group(3) == "doubled" else 0.5
        rx = re.compile(r"^\| %s \| %s \|.*$" % (re.escape(m.group(1)), re.escape(m.group(2))), re.M)
        rows = [r for r in rx.finditer(txt) if "Qcrit" not in r.group(0) and len(r.group(0).split("|")) == 12]
        if len(rows) != 1:
            raise FlowError("no single Qcrit row of %s %s" % m.group(1, 2))
        r = rows[0]
        cells = r.group(0).split("|")
        cells[4:10] = [re.sub(r"^ (\d+\.\d+) $", lambda n: " %.2f " % (float(n.group(1)) * f), x) for x in cells[4:10]]
        return txt[:r.start()] + "|".join(cells) + txt[r.end():]
    m = re.match(r"^(?:the summary row of )?(\S+?):? ([a-z][a-z ]+?) (-?[\d.]+) -> (-?[\d.]+)$", what)
    if m:
        cell, words, old, new = m.groups()
        words = set(words.split()) - {"slope"}
        hits = []
        for tm in re.finditer(r"^\|( cell \|.*)$\n^\|[-|]+$\n((?:^\|.*$\n?)*)", txt, re.M):
            head = [x.strip() for x in tm.group(1).strip().strip("|").split("|")]
            for rm in re.finditer(r"^\| %s \|.*$" % re.escape(cell), tm.group(2), re.M):
                vals = rm.group(0).split("|")
                for k, h in enumerate(head):
                    hw = set(re.sub(r"\(.*?\)", "", h).split())
                    if hw and hw <= words | {"(min)"} and k + 1 < len(vals) and vals[k + 1].strip() == old:
                        hits.append((tm.start(2) + rm.start(), vals, k + 1, len(rm.group(0))))
        if len(hits) != 1:
            raise FlowError("the edit %r finds %d places" % (what, len(hits)))
        pos, vals, k, n = hits[0]
        vals[k] = " %s " % new
        return txt[:pos] + "|".join(vals) + txt[pos + n:]
    raise FlowError("cannot read the edit %r" % what)


def run_case(path, sim):
    flow.need_file(path, what="report case")
    texts = all_reports()
    readme = open(os.path.join(ROOT, "README.md")).read()
    bad, n = [], 0
    for k, line in enumerate(open(path), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = [x.strip() for x in line.split("|", 1)]
        if len(f) != 2:
            raise FlowError("%s:%d: want 'file | edit'" % (path, k))
        target, what = f
        t2, r2 = dict(texts), readme
        if target == "README.md":
            r2 = edit_text(readme, what)
        elif target.startswith("reports/") and os.path.basename(target) in texts:
            t2[os.path.basename(target)] = edit_text(texts[os.path.basename(target)], what)
        else:
            raise FlowError("%s:%d: no such file %s" % (path, k, target))
        got, _, _ = problems(t2, r2, sim)
        n += 1
        if got:
            print("REPORT CASE %s:%d caught (%d problems): %s" % (os.path.basename(os.path.dirname(path)), k, len(got),
                                                                 " | ".join(got[:3])))
        else:
            print("REPORT CASE %s:%d NOT CAUGHT: %s | %s" % (os.path.basename(os.path.dirname(path)), k, target, what))
            bad.append("%s:%d" % (path, k))
    if bad:
        raise FlowError("REPORT CASE FAIL: not caught: %s" % " ".join(bad))
    print("REPORT CASE PASS: %d edits of %s, each caught" % (n, os.path.relpath(path, ROOT)))


# ---------------------------------------------------------------- damaged copies and gates
def set_col(r, col, val):
    r = list(r)
    r[col] = val
    return r


def edit_timing(txt, corner, cell, fn):
    """timing.md with the row of cell in the corner's table replaced by fn(row cells)."""
    m = re.search(r"^## %s \(.*?$" % corner, txt, re.M)
    rm = re.compile(r"^\| %s \|.*$" % re.escape(cell), re.M).search(txt, m.end())
    r = [x.strip() for x in rm.group(0).strip().strip("|").split("|")]
    return txt[:rm.start()] + "| %s |" % " | ".join(fn(r)) + txt[rm.end():]


def with_power(r, dyn, st):
    """A timing row with its dynamic (uW) or static (nW) power set, and the power and PDAP that
    follow from them written to match (so only the comparison with the bench can see it)."""
    r = list(r)
    if dyn is not None:
        r[6] = "%.3f" % dyn
    if st is not None:
        r[7] = "%.5f" % st
    pw = (float(r[6]) + float(r[7]) / 1000) / 2
    r[8] = "%.6f" % pw
    r[10] = "%.0f" % (float(r[5]) * pw * float(r[9]))
    return r


def set_row(txt, cell, col, val):
    """The upset summary row of cell with column col (0 = cell) set to val."""
    m = re.search(r"^\| %s \|.*$" % re.escape(cell), txt, re.M)
    f = m.group(0).split("|")
    f[col + 1] = " %s " % val
    return txt[:m.start()] + "|".join(f) + txt[m.end():]


def strike_damages(k, texts, readme, sim):
    import campaign
    import verify
    name = "seu_%s.md" % k
    txt = texts[name]
    rep = parse_seu(txt)
    out = []
    campaign.set_timeline(k)
    # a failure dropped: the last item of the first failure line of the first cell that fails, the
    # summary counts lowered with it
    c = next(x for x in rep if rep[x]["fails"])
    m = re.search(r"^### %s\n.*?^Failures \(phase, stored value\):\n(- [^\n]*)$" % re.escape(c), txt, re.M | re.S)
    line = m.group(1)
    head, items = line.split(": ", 1)
    items = items.split(", CLK=")
    new = head + ": " + ", CLK=".join(items[:-1]) if len(items) > 1 else None
    t = txt[:m.start(1)] + (new if new else "") + txt[m.end(1) + (0 if new else 1):]
    row = rep[c]["row"]
    single = "<" not in head
    t = set_row(t, c, 4, int(row[4]) - 1)
    t = set_row(t, c, 5 if single else 6, int(row[5 if single else 6]) - 1)
    if k in FULL_STRIKES:                       # (elsewhere only the listed strikes are run again)
        out.append(("%s: a failure of %s dropped, its counts lowered with it" % (name, c), readme, {name: ("strikes", k, t)}, True))
    # a surviving single-node strike listed as failing (a line of its own), the counts raised
    cc = sim.cells[c]
    surv = None
    for (_, ph, nodes, v) in verify.strike_plan(cc):
        if len(nodes) == 1 and not sim.oc[k].get([], strikes=[(c, ph, nodes, v)])[verify.skey(c, ph, nodes, v)][0]:
            surv = (nodes, ph, v)
            break
    t0 = campaign.T_A if surv[1] == "A" else campaign.T_B
    t = txt[:m.start(1)] + "- %s: %s stored %d\n" % (surv[0][0], campaign.phase_long(cc, t0), surv[2]) + txt[m.start(1):]
    t = set_row(set_row(t, c, 4, int(row[4]) + 1), c, 5, int(row[5]) + 1)
    out.append(("%s: a surviving strike of %s listed as failing, its counts raised with it" % (name, c), readme, {name: ("strikes", k, t)}, True))
    if k not in FULL_STRIKES:
        return out + charge_damages(k, name, txt, readme, sim)
    # the longest glitch of a failing strike: 1.1 and 0.9 x its tolerance off the re-run, up and down
    got = sim.oc[k].get([], strikes=verify.strike_plan(cc))
    res = {(ph, nodes, v): got[verify.skey(c, ph, nodes, v)] for _, ph, nodes, v in verify.strike_plan(cc)}
    fails, gf, gs, wrong = verify.strike_figures(c, res)
    tol = max(GLITCH_TOL[0] * gf, GLITCH_TOL[1])
    for sign in (1, -1):
        for f, bad in ((1.1, True), (0.9, False)):
            out.append(("%s: %s's longest failing glitch %+.1f x its tolerance off the re-run" % (name, c, sign * f),
                        readme, {name: ("strikes", k, set_row(txt, c, 7, "%.0f" % (gf + sign * f * tol)))}, bad))
    # the nodes left wrong: the first node of a cell that has some, just past and just inside
    c2 = next(x for x in rep if rep[x].get("wrong"))
    cc2 = sim.cells[c2]
    got2 = sim.oc[k].get([], strikes=verify.strike_plan(cc2))
    w2 = verify.strike_figures(c2, {(ph, nodes, v): got2[verify.skey(c2, ph, nodes, v)]
                                    for _, ph, nodes, v in verify.strike_plan(cc2)})[3]
    nd = next(iter(rep[c2]["wrong"]))
    n = w2.get(nd, 0)
    lim = int(max(WRONG_TOL[0] * n, WRONG_TOL[1]))
    for x, bad in ((n + lim + 1, True), (n + lim, False), (n - lim - 1, True), (n - lim, False)):
        if x < 0:
            continue
        t = re.sub(r"(^### %s\n(?:(?!^### ).)*?^Surviving strikes that left [^\n]*?[:,] %s: )(\d+)" % (re.escape(c2), re.escape(nd)),
                   lambda mm: mm.group(1) + str(x), txt, count=1, flags=re.M | re.S)
        out.append(("%s: %s's node %s left wrong %d times (re-run %d)" % (name, c2, nd, x, n), readme, {name: ("strikes", k, t)}, bad))
    return out + charge_damages(k, name, txt, readme, sim)


def charge_damages(k, name, txt, readme, sim):
    """The injected charge the report prints, 1.1 and 0.9 x its tolerance off the re-run."""
    out = []
    q = sim.oc[k].data["charge"][0]
    for f, bad in ((1.1, True), (0.9, False), (-1.1, True), (-0.9, False)):
        t = re.sub(r"(injected charge measured )([\d.]+)", lambda mm: mm.group(1) + "%.4f" % (q * (1 + f * CHARGE_TOL)),
                   txt, count=1)
        out.append(("%s: injected charge %+.1f x its tolerance off the re-run" % (name, f), readme, {name: ("strikes", k, t)}, bad))
    return out


def damaged(texts, readme, sim):
    """Copies that must be caught (and copies just inside each tolerance that must pass)."""
    out = []
    last_ff = [c for c in sim.cells if c != KIT_DFF][-1]
    out.append(("a README figure (the first count of the upset block) moved",
                re.sub(r"(<!-- reports\.py: upset -->\n.*? )(\d+)( /)", lambda m: m.group(1) + str(int(m.group(2)) + 1) + m.group(3),
                       readme, count=1, flags=re.S), None, True))
    for k in CORNERS:
        rep = parse_seu(texts["seu_%s.md" % k])
        c = [x for x in rep if not rep[x]["notstruck"]][0]
        t = re.sub(r"^(\| %s \|(?:[^|]*\|){4}) (\d+) \|" % re.escape(c),
                   lambda m: "%s %d |" % (m.group(1), int(m.group(2)) + 1), texts["seu_%s.md" % k], count=1, flags=re.M)
        out.append(("seu_%s.md: %s's failing strikes + 1" % (k, c), readme, {"seu_%s.md" % k: t}, True))
    # every corner: the re-run of every campaign strike catches a failure dropped from a report (or a
    # surviving strike listed as failing) with the counts kept consistent; each tolerance of the
    # strike figures just past and just inside (glitch, nodes left wrong, injected charge)
    for k in CORNERS:
        out += strike_damages(k, texts, readme, sim)
    # a critical charge of tt multiplied by 1.25 (beyond the 10 % bracket)
    t = re.sub(r"^(\| %s \| \S+ \| \w+ \|(?: [^|]* \|){3}) (\d+\.\d+) \|" % re.escape(KIT_DFF),
               lambda m: "%s %.2f |" % (m.group(1), float(m.group(2)) * 1.25), texts["seu_tt.md"], count=1, flags=re.M)
    out.append(("seu_tt.md: a critical charge of %s x 1.25" % KIT_DFF, readme, {"seu_tt.md": t}, True))
    # slopes and end samples: 10 % of each tolerance beyond and within
    slopes, samples = sens_tables(texts["sensitivity.md"])
    for col, (key, what, scale) in SLOPE_OF.items():
        want = eq5(samples[last_ff][(key, what)]) * scale
        for sign in (1, -1):
            for f, bad in ((1.1, True), (0.9, False)):
                v = want + sign * f * SLOPE_TOL[col]
                out.append(("sensitivity.md: %s %s slope %+.1f x its tolerance from Eq. 5" % (last_ff, col, sign * f),
                            readme, {"sensitivity.md": ("slope", last_ff, col, v)}, bad))
    # power samples (ends of both sweeps): 10 % of the tolerance beyond and within
    for key in ("vdd", "temp"):
        for k in (0, 1):
            sim_v = sim.ends[last_ff]["power"][key][k]["power"]
            for sign in (1, -1):
                for f, bad in ((1.1, True), (0.9, False)):
                    out.append(("sensitivity.md: %s %s %s power sample %+.1f x its tolerance from the simulation" % (
                        last_ff, key, "first" if k == 0 else "last", sign * f), readme,
                        {"sensitivity.md": ("pend", last_ff, key, k, sim_v * (1 + sign * f * POWER_TOL))}, bad))
    # timing.md: derived columns, area, verdicts; dynamic power (against the independent bench) and
    # static power (against the Liberty's cell_leakage_power) just past and within
    tt = texts["timing.md"]
    for what, fn, bad in (
            ("PDAP doubled", lambda r: set_col(r, 10, "%.0f" % (2 * float(r[10]))), True),
            ("power doubled", lambda r: set_col(r, 8, "%.3f" % (2 * float(r[8]))), True),
            ("area + 0.46 um2", lambda r: set_col(r, 9, "%.2f" % (float(r[9]) + 0.46)), True),
            ("Eq. 2 delay + 1 ps", lambda r: set_col(r, 5, "%.1f" % (float(r[5]) + 1)), True)):
        out.append(("timing.md tt: %s's %s" % (last_ff, what), readme, {"timing.md": ("timing", edit_timing(tt, "tt", last_ff, fn))}, bad))
    out.append(("timing.md: the tt acceptance verdict flipped", readme,
                {"timing.md": ("timing", re.sub(r"(?m)^(- tt: .*: )(PASS|FAIL)$", lambda m: m.group(1) + (
                    "FAIL" if m.group(2) == "PASS" else "PASS"), tt))}, True))
    for k, point in (("tt", "nom"), ("ss", "ss")):
        e = sim.ends[last_ff]["power"][point][0]
        for sign in (1, -1):
            for f, bad in ((1.1, True), (0.9, False)):
                dyn = e["dynamic"] * (1 + sign * f * POWER_TOL)
                out.append(("timing.md %s: %s's dynamic power %+.1f x its tolerance off the independent bench" % (k, last_ff, sign * f),
                            readme, {"timing.md": ("timing", edit_timing(tt, k, last_ff, lambda r: with_power(r, dyn, None)))}, bad))
                ref = lib_leakage(k, last_ff)
                st = ref + sign * f * max(STATIC_TOL[0] * ref, STATIC_TOL[1])
                out.append(("timing.md %s: %s's static power %+.1f x its tolerance off the Liberty's cell_leakage_power" % (k, last_ff, sign * f),
                            readme, {"timing.md": ("timing", edit_timing(tt, k, last_ff, lambda r: with_power(r, None, st)))}, bad))
    for key in ("vdd", "temp"):
        for k in (0, 1):
            sim_v = sim.ends[last_ff][key][k]
            for sign in (1, -1):
                for f, bad in ((1.1, True), (0.9, False)):
                    out.append(("sensitivity.md: %s %s %s delay sample %+.1f x its tolerance from the simulation" % (
                        last_ff, key, "first" if k == 0 else "last", sign * f), readme,
                        {"sensitivity.md": ("end", last_ff, key, k, sim_v * (1 + sign * f * ENDS_TOL))}, bad))
    return out


def check(sim):
    texts = all_reports()
    readme = open(os.path.join(ROOT, "README.md")).read()
    bad, n_acc, n_fig = problems(texts, readme, sim)
    if bad:
        print("\n".join("REPORT FIGURES FAIL " + b for b in bad[:40]))
        raise FlowError("REPORT FIGURES FAIL: %d problems" % len(bad))
    print("REPORT FIGURES PASS: README results blocks equal the reports; seu_tt/ss/ff.md consistent with the "
          "storage-node lists and themselves; %d acceptance strikes agree with seu_tt.md; %d critical charges of "
          "seu_tt/ss/ff.md bracketed by strikes; the strikes they list as failing re-run, each fails; injected charge agrees; "
          "sensitivity.md slopes equal Eq. 5 of its samples, "
          "end samples within %g %% of the independent simulation" % (n_acc, n_fig, 100 * ENDS_TOL))
    n = 0
    for what, r2, t2, must_fail in damaged(texts, readme, sim):
        tx = dict(texts)
        if t2 and isinstance(list(t2.values())[0], tuple) and list(t2.values())[0][0] == "strikes":
            # the re-run of every campaign strike alone on the copy (the README's counts would see
            # some of these copies too: this shows the re-run does)
            _, k, t = list(t2.values())[0]
            got = bool(strike_problems(k, t, sim.cells, sim.oc[k]))
        elif t2 and isinstance(list(t2.values())[0], tuple) and list(t2.values())[0][0] == "timing":
            # the timing report's own checks on the copy
            tx["timing.md"] = list(t2.values())[0][1]
            got = bool(timing_problems(tx, list(sim.cells), sim.ends))
        elif t2 and isinstance(list(t2.values())[0], tuple):
            # a sensitivity number set to a value that the printed text cannot hold: the same check
            # (sens_check) on the report's parsed numbers with that one changed
            spec = list(t2.values())[0]
            slopes, samples = sens_tables(texts["sensitivity.md"])
            slopes = json.loads(json.dumps(slopes))
            samples = {c: dict(v) for c, v in samples.items()}
            if spec[0] == "slope":
                slopes[spec[1]][spec[2]] = spec[3]
            elif spec[0] == "pend":
                _, c, key, k, v = spec
                xs = list(samples[c][(key, "power")])
                xs[-1 if k else 0] = v
                samples[c][(key, "power")] = xs
            else:
                _, c, key, k, v = spec
                xs = list(samples[c][(key, "delay")])
                xs[-1 if k else 0] = v
                samples[c][(key, "delay")] = xs
            got = bool(sens_check(slopes, samples, list(sim.cells), sim.ends,
                                  {"slope": ("slopes",), "pend": ("power",)}.get(spec[0], ("ends",))))
        else:
            if t2:
                tx.update(t2)
            got, _, _ = problems(tx, r2, sim)
            got = bool(got)
        n += 1
        if got != must_fail:
            raise FlowError("REPORT FIGURES: damaged copy (%s) %s" % (what, "not caught" if must_fail else "rejected, must pass"))
    print("REPORT FIGURES damaged copies: %d, each caught (README, counts, a critical charge) or, 10 %% within "
          "a tolerance, passed" % n)


def main(argv):
    t0 = time.time()
    try:
        flow.need_env()
        if argv[1:] == ["check"]:
            check(Sim())
        elif argv[1:] == ["readme"]:
            write_readme()
        elif len(argv) == 3 and argv[1] == "case":
            run_case(os.path.abspath(argv[2]), Sim())
        else:
            print(__doc__)
            return 2
    except FlowError as e:
        flow.die(str(e))
    print("[time] reports %s: %.1f s" % (" ".join(argv[1:]), time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
