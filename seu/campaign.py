#!/usr/bin/env python3
"""Upset campaign on extracted flip-flop netlists (issue: upset campaign).

Strike model: Eq. 1 of the HRLPFF paper, I(t) = Q/(tau2 - tau1) (exp(-t/tau2) - exp(-t/tau1)),
Q = 20 fC, tau1 = 0.1 ps, tau2 = 3 ps, as an ngspice EXP source. A node holding 1 has the charge
drawn to ground, a node holding 0 gets it from VPWR (the holding value is read from a strike-free
run of the same bench).

Bench (every flip-flop at once, each with its own clock and data, 5 fF on Q): D is held at the
value v for the whole run; the first active edge (1.0 ns) stores v. The strike comes at 1.5 ns or
2.5 ns: the clock level at the strike is the phase (rising-edge cells: CLK = 1 at 1.5 ns, 0 at
2.5 ns; falling-edge cells the opposite). A strike fails when Q is wrong at the next sampling point
(2.9 ns, before the next active edge at 3.0 ns) or after that edge (3.6 ns). The time Q spends on
the wrong side of VDD/2 after the strike is the glitch width.

All flip-flops are struck in the same transient run (they share nothing but the ideal supply), and
every run of a corner goes through one ngspice session (libngspice): the models load once.

usage: campaign.py full CORNER          all single nodes and all pairs within a latch, both phases and
                                       values, Qcrit by bisection; writes reports/seu_CORNER.md
       campaign.py accept CORNER        the acceptance strikes of tests/cases/seu_acceptance.txt
"""
import os
import re
import sys
import time
import itertools

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import flow  # noqa: E402
from flow import FlowError  # noqa: E402
from ngshared import NgSpice, NgSpiceError, at  # noqa: E402

Q_FC = 20.0
TAU1 = 0.1e-12
TAU2 = 3.0e-12
T_STRIKE = {1.5e-9: "A", 2.5e-9: "B"}
T_SAMPLE = 2.9e-9
T_AFTER = 3.6e-9
T_STOP = 3.7e-9
QMAX_FC = 60.0
QRES_FC = 0.05
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"


def ipk(q_fc):
    return q_fc * 1e-15 / (TAU2 - TAU1)


class Cell:
    """A flip-flop in the bench: netlist, ports, clock edge, storage nodes by latch."""

    def __init__(self, name, netlist, subckt, seu_file, alias=None):
        self.name = name
        self.alias = alias or name
        self.netlist = netlist
        self.subckt = subckt
        flow.need_file(netlist, what="netlist for the campaign")
        flow.need_file(seu_file, what="storage-node list")
        self.edge = None
        self.latches = {}
        for n, line in enumerate(open(seu_file), 1):
            line = re.sub(r"(^|\s)#.*$", "", line).strip()   # node names may contain '#'

            if not line:
                continue
            if line.startswith("edge:"):
                self.edge = line.split(":", 1)[1].strip()
            elif line.startswith("latch "):
                head, nodes = line.split(":", 1)
                self.latches[head.split()[1]] = nodes.split()
            else:
                raise FlowError("%s:%d: cannot read %r" % (seu_file, n, line))
        if self.edge not in ("rising", "falling") or not self.latches:
            raise FlowError("%s: needs 'edge: rising|falling' and 'latch NAME: nodes'" % seu_file)
        self.ports = flow.subckt_ports(netlist, subckt)
        self.bench_net = {}
        body = self._body()
        self.net = {}
        for node in self.nodes():
            self.net[node] = self._strike_net(node, body, seu_file)

    def _body(self):
        txt = open(self.netlist).read()
        m = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(self.subckt), txt, re.M | re.S | re.I)
        if not m:
            raise FlowError("no subckt %s in %s" % (self.subckt, self.netlist))
        return m.group(0)

    def _strike_net(self, node, body, src):
        """The net to strike: the node itself, or (extraction with resistance) one of its device
        terminals node.tN. A name missing from the netlist stops the run."""
        if node in self.ports:
            return None          # a port: struck on the bench net it is wired to
        toks = set(re.findall(r"[^\s=]+", body))
        if node in toks:
            return node
        terms = sorted((t for t in toks if re.fullmatch(re.escape(node) + r"\.t\d+", t)),
                       key=lambda t: int(t.rsplit("t", 1)[1]))
        if terms:
            return terms[0]
        raise FlowError("%s: storage node %s (from %s) is not in the extracted netlist %s"
                        % (self.alias, node, src, self.netlist))

    def nodes(self):
        out = []
        for ns in self.latches.values():
            out += [n for n in ns if n not in out]
        return out

    def hold_time(self, latch):
        """Strike time at which the latch holds. Latch names say master or slave: the master
        holds right after the active edge (1.5 ns), the slave in the other phase (2.5 ns)."""
        low = latch.lower()
        if "master" in low:
            return 1.5e-9
        if "slave" in low:
            return 2.5e-9
        raise FlowError("%s: latch %s is neither master nor slave" % (self.alias, latch))

    def clk_level(self, t0):
        lvl = 1 if t0 == 1.5e-9 else 0
        return lvl if self.edge == "rising" else 1 - lvl


def ff_cells(names, extra=()):
    """Campaign cells: our flip-flops from their R+C extraction, dfxtp_1 from the kit netlist."""
    out = []
    for c in names:
        if c == KIT_DFF:
            out.append(Cell(c, flow.KIT_SPICE, c, os.path.join(ROOT, "tests", "cases", c + ".seu")))
        else:
            d = flow.celldir(c)
            net = flow.rc_extract(c, d)
            out.append(Cell(c, net, c, os.path.join(ROOT, "tests", "cases", c + ".seu")))
    out += list(extra)
    return out


class Bench:
    def __init__(self, cells, corner, d, tolerate=()):
        self.cells = cells
        self.golden_fail = {}
        self.corner = corner
        cfg = flow.CORNERS[corner]
        self.vdd = cfg["vdd"]
        self.d = d
        os.makedirs(d, exist_ok=True)
        self.deck = os.path.join(d, "bench_%s.cir" % corner)
        self._write(cfg)
        self.ng = NgSpice(os.path.join(d, "ngspice_%s.log" % corner))
        self.ng.cmd("set ngbehavior=hsa")
        self.ng.cmd("source " + self.deck)
        self.state = {}
        self.runs = 0
        self.t_sim = 0.0

    def _write(self, cfg):
        vdd = self.vdd
        incs = []
        L = ["* upset campaign bench %s" % self.corner, ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"])]
        renamed = {}
        for c in self.cells:
            if c.netlist == flow.KIT_SPICE:
                inc = c.netlist
            elif c.alias != c.name:
                # a damaged copy shares its cell name: include it under the alias
                txt = open(c.netlist).read()
                txt = re.sub(r"^(\.subckt\s+)%s(\s)" % re.escape(c.subckt), r"\g<1>%s\2" % c.alias,
                             txt, flags=re.M | re.I)
                inc = os.path.join(self.d, c.alias + ".spice")
                open(inc, "w").write(txt)
                renamed[c.alias] = True
            else:
                inc = c.netlist
            if inc not in incs:
                incs.append(inc)
        L += [".include " + i for i in incs]
        L += [".temp %g" % cfg["temp"], ".option method=gear", "Vdd vpwr 0 %g" % vdd]
        s = flow.SLEW_PS * 1e-12
        for i, c in enumerate(self.cells):
            lo, hi = (0, vdd) if c.edge == "rising" else (vdd, 0)
            pts = [(0, lo), (1.0e-9, lo), (1.0e-9 + s, hi), (2.0e-9, hi), (2.0e-9 + s, lo),
                   (3.0e-9, lo), (3.0e-9 + s, hi)]
            L.append("Vclk%d clk%d 0 PWL(%s)" % (i, i, " ".join("%.6g %g" % p for p in pts)))
            L.append("Vd%d d%d 0 DC 0" % (i, i))
            conn = []
            for p in c.ports:
                pu = p.upper()
                conn.append({"CLK": "clk%d" % i, "D": "d%d" % i, "Q": "q%d" % i, "VPWR": "vpwr",
                             "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(pu, "tie%d_%s" % (i, p)))
                if pu not in ("CLK", "D", "Q", "VPWR", "VPB", "VGND", "VNB"):
                    L.append("Vtie%d_%s tie%d_%s 0 DC 0" % (i, p, i, p))   # e.g. scan enable off
            c.bench_net = dict(zip(c.ports, conn))
            sub = c.alias if c.alias != c.name else c.subckt
            L.append("X%d %s %s" % (i, " ".join(conn), sub))
            L.append("Cq%d q%d 0 5f" % (i, i))
            for k, node in enumerate(c.nodes()):
                net = self.net_of(i, c, node)
                L.append("Ig%d_%d %s 0 EXP(0 0 1.5n 0.1p 1.5n 3p)" % (i, k, net))
                L.append("Ip%d_%d vpwr %s EXP(0 0 1.5n 0.1p 1.5n 3p)" % (i, k, net))
        # charge check: the same source into a 0 V sense source
        L.append("Vsense qs 0 0")
        L.append("Ichk qs 0 EXP(0 %g 1.5n 0.1p 1.5n 3p)" % ipk(Q_FC))
        bp = []
        for t0 in T_STRIKE:
            bp += [t0 + dt * 1e-12 for dt in (0, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 3, 6, 10, 15)]
        bp = sorted(set(bp))
        L.append("Vbp bp 0 PWL(0 0 %s 3.7n 0)" % " ".join("%.8g 0" % t for t in bp))
        L.append("Rbp bp 0 1k")
        L.append(".end")
        with open(self.deck, "w") as f:
            f.write("\n".join(L) + "\n")

    @staticmethod
    def net_of(i, c, node):
        if c.net[node] is None:
            return c.bench_net[node]
        return "x%d.%s" % (i, c.net[node])

    def _set(self, src, amp, t0):
        key = (amp, t0)
        if self.state.get(src) == key:
            return
        self.ng.cmd("alter @%s[exp] = [ 0 %.6g %.6g 1e-13 %.6g 3e-12 ]" % (src, amp, t0, t0))
        self.state[src] = key

    def run(self, jobs, value_of=None):
        """jobs: {cell index: (t0, [(node, q_fc, direction)], v)}; cells without a job get no
        strike and D = 0. Returns per cell index dict(q_sample, q_after, glitch, fail) and
        node voltages at both strike times (for the strike-free runs)."""
        vdd = self.vdd
        for i, c in enumerate(self.cells):
            job = jobs.get(i)
            v = job[2] if job else 0
            key = ("d", v)
            if self.state.get("vd%d" % i) != key:
                self.ng.cmd("alter @vd%d[dc] = %g" % (i, v * vdd))
                self.state["vd%d" % i] = key
            hits = {}
            if job:
                for node, q, direction in job[1]:
                    hits[node] = (q, direction)
            for k, node in enumerate(c.nodes()):
                t0 = job[0] if job else 1.5e-9
                q, direction = hits.get(node, (0.0, None))
                self._set("ig%d_%d" % (i, k), ipk(q) if direction == "down" else 0.0, t0)
                self._set("ip%d_%d" % (i, k), ipk(q) if direction == "up" else 0.0, t0)
        t = time.time()
        self.ng.cmd("tran 2p 3.7n 0 10p")
        self.t_sim += time.time() - t
        self.runs += 1
        ts = self.ng.vec("time")
        res = {}
        for i, c in enumerate(self.cells):
            job = jobs.get(i)
            v = job[2] if job else 0
            q = self.ng.vec("q%d" % i)
            qs, qa = at(T_SAMPLE, ts, q), at(T_AFTER, ts, q)
            ok_s = (qs > vdd / 2) == bool(v)
            ok_a = (qa > vdd / 2) == bool(v)
            t0 = job[0] if job else 1.5e-9
            glitch = 0.0
            for j in range(1, len(ts)):
                if ts[j] <= t0:
                    continue
                wrong = ((q[j] > vdd / 2) != bool(v))
                if wrong:
                    glitch += ts[j] - max(ts[j - 1], t0)
            r = dict(q_sample=qs, q_after=qa, glitch=glitch, fail=not (ok_s and ok_a))
            if value_of is not None:
                nv = {}
                for node in c.nodes():
                    vec = self.ng.vec(self.net_of(i, c, node).lower())
                    nv[node] = {t0_: at(t0_ - 1e-12, ts, vec) for t0_ in T_STRIKE}
                r["nodes"] = nv
            res[i] = r
        self.ng.cmd("destroy all")
        return res

    def charge_check(self):
        """Integral of the strike current (through the 0 V sense source) must be 20 fC +- 1 %."""
        self.ng.cmd("tran 2p 3.7n 0 10p")
        ts = self.ng.vec("time")
        i = self.ng.vec("vsense#branch")
        qc = 0.0
        for j in range(1, len(ts)):
            qc += 0.5 * (abs(i[j]) + abs(i[j - 1])) * (ts[j] - ts[j - 1])
        self.ng.cmd("destroy all")
        return qc * 1e15

    def close(self):
        self.ng.close()


class Campaign:
    def __init__(self, cells, corner, d, tolerate=()):
        self.cells = cells
        self.golden_fail = {}
        self.bench = Bench(cells, corner, d)
        self.vdd = self.bench.vdd
        q = self.bench.charge_check()
        self.qcheck = q
        if abs(q - Q_FC) > 0.01 * Q_FC:
            raise FlowError("injected charge %.3f fC is not %g fC within 1 %%" % (q, Q_FC))
        # strike-free runs: node values at the strike times, and the bench itself must work
        self.values = {}
        for v in (0, 1):
            res = self.bench.run({i: (1.5e-9, [], v) for i in range(len(cells))}, value_of=True)
            for i, c in enumerate(cells):
                if res[i]["fail"] and i in tolerate:
                    self.golden_fail[i] = True      # a damaged copy may fail with no strike at all
                elif res[i]["fail"]:
                    raise FlowError("%s: the strike-free bench fails for D=%d (Q %.2f / %.2f V)"
                                    % (c.alias, v, res[i]["q_sample"], res[i]["q_after"]))
                self.values[(i, v)] = res[i]["nodes"]

    def direction(self, i, v, node, t0):
        return "down" if self.values[(i, v)][node][t0] > self.vdd / 2 else "up"

    def strike_list(self, i, nodes_sets):
        """Every strike set in both phases and for both stored values."""
        out = []
        for ns in nodes_sets:
            for t0 in T_STRIKE:
                for v in (0, 1):
                    out.append((t0, tuple(ns), v))
        return out

    def run_strikes(self, plan, q_fc=Q_FC):
        """plan: {i: [(t0, nodes, v), ...]}. Runs them in parallel across cells.
        Returns {i: [(t0, nodes, v, result)]}."""
        out = {i: [] for i in plan}
        n = max((len(p) for p in plan.values()), default=0)
        for k in range(n):
            jobs = {}
            for i, p in plan.items():
                if k < len(p):
                    t0, nodes, v = p[k]
                    jobs[i] = (t0, [(nd, q_fc, self.direction(i, v, nd, t0)) for nd in nodes], v)
            res = self.bench.run(jobs)
            for i in jobs:
                t0, nodes, v = plan[i][k]
                out[i].append((t0, nodes, v, res[i]))
        return out

    def qcrit(self):
        """Critical charge per storage node by bisection to QRES_FC, in the phase where the node's
        latch holds, for both stored values; Qcrit is the smaller. All cells bisect in parallel."""
        tasks = {}
        for i, c in enumerate(self.cells):
            tl = []
            for latch, nodes in c.latches.items():
                t0 = c.hold_time(latch)
                for nd in nodes:
                    for v in (0, 1):
                        tl.append(dict(node=nd, t0=t0, v=v, lo=0.0, hi=QMAX_FC, first=True,
                                       done=False, over=False))
            tasks[i] = tl
        ptr = {i: 0 for i in tasks}
        while True:
            jobs = {}
            for i, tl in tasks.items():
                while ptr[i] < len(tl) and tl[ptr[i]]["done"]:
                    ptr[i] += 1
                if ptr[i] < len(tl):
                    t = tl[ptr[i]]
                    q = t["hi"] if t["first"] else 0.5 * (t["lo"] + t["hi"])
                    t["q"] = q
                    jobs[i] = (t["t0"], [(t["node"], q, self.direction(i, t["v"], t["node"], t["t0"]))],
                               t["v"])
            if not jobs:
                break
            res = self.bench.run(jobs)
            for i in jobs:
                t = tasks[i][ptr[i]]
                fail = res[i]["fail"]
                if t["first"]:
                    t["first"] = False
                    if not fail:
                        t["over"] = True
                        t["done"] = True
                        continue
                elif fail:
                    t["hi"] = t["q"]
                else:
                    t["lo"] = t["q"]
                if t["hi"] - t["lo"] <= QRES_FC:
                    t["done"] = True
        out = {}
        for i, tl in tasks.items():
            per = {}
            for t in tl:
                val = None if t["over"] else t["hi"]
                key = t["node"]
                prev = per.get(key, "unset")
                if prev == "unset":
                    per[key] = (val, t["v"])
                elif val is not None and (prev[0] is None or val < prev[0]):
                    per[key] = (val, t["v"])
            out[i] = per
        return out


def phase_name(c, t0):
    return "CLK=%d" % c.clk_level(t0)


def fmt_nodes(nodes):
    return "<%s>" % ", ".join(nodes) if len(nodes) > 1 else nodes[0]


PAPER_NAME = {"stoicell__tgff_1": "TUFF", "stoicell__drrhff_1": "DRRH-FF", "stoicell__diceff_1": "DICE-FF",
              "stoicell__tmrff_1": "TMR-FF", "stoicell__hrlpff_1": "HRLPFF", "stoicell__hrlpffb_1": "HRLPFF"}


def read_table1():
    """Qcrit of the paper's Table I (22 nm; shown for comparison only), from the fixture that was
    extracted from the paper's text by command: tests/fixtures/hrlpff_table1.tsv."""
    p = os.path.join(ROOT, "tests", "fixtures", "hrlpff_table1.tsv")
    flow.need_file(p, what="Table I fixture")
    rows = {}
    for line in open(p):
        f = line.rstrip("\n").split("\t")
        if line.startswith("#") or len(f) < 6 or f[0] == "Flip-Flops":
            continue
        rows[f[0]] = f[5]
    return {cell: "%s: %s fC" % (name, rows[name]) for cell, name in PAPER_NAME.items() if name in rows}


def full(corner, names):
    t_start = time.time()
    d = os.path.join(flow.BUILD, "seu", corner)
    cells = ff_cells(names)
    camp = Campaign(cells, corner, d)
    plan = {}
    counts = {}
    for i, c in enumerate(cells):
        singles = [[n] for n in c.nodes()]
        pairs = []
        for latch, nodes in c.latches.items():
            pairs += [list(p) for p in itertools.combinations(nodes, 2)]
        plan[i] = camp.strike_list(i, singles + pairs)
        counts[i] = (len(singles), len(pairs))
    res = camp.run_strikes(plan)
    t_strikes = time.time()
    n_strikes = sum(len(p) for p in plan.values())
    qc = camp.qcrit()
    t_end = time.time()
    table1 = read_table1()
    cfg = flow.CORNERS[corner]
    L = ["# Upset campaign, %s (%g C, %g V)" % (corner, cfg["temp"], cfg["vdd"]), "",
         "Made by `make seu` (seu/campaign.py) on the Magic R+C extractions of every Stoicell "
         "flip-flop and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Eq. 1 of the HRLPFF paper, "
         "%g fC, tau1 0.1 ps, tau2 3 ps (injected charge measured %.3f fC). Every storage node "
         "singly and every pair of nodes within one latch, strikes at 1.5 ns and 2.5 ns (both clock "
         "phases), stored 0 and 1. Fail: Q wrong at the next sampling point or after the next "
         "active edge. One ngspice session: %d transient runs, %d strikes in %.0f s "
         "(%.1f strikes/s); Qcrit bisection %d runs in %.0f s." % (
             Q_FC, camp.qcheck, camp.bench.runs, n_strikes, t_strikes - t_start,
             n_strikes / max(t_strikes - t_start, 1e-9), camp.bench.runs, t_end - t_strikes), "",
         "| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch (ps) |",
         "|---|---|---|---|---|---|---|---|"]
    detail = []
    for i, c in enumerate(cells):
        r = res[i]
        fails = [x for x in r if x[3]["fail"]]
        sf = [x for x in fails if len(x[1]) == 1]
        pf = [x for x in fails if len(x[1]) == 2]
        gl = max((x[3]["glitch"] for x in r), default=0.0)
        L.append("| %s | %d | %d | %d | %d | %d | %d | %.0f |" % (
            c.alias, counts[i][0], counts[i][1], len(r), len(fails), len(sf), len(pf), gl * 1e12))
        if fails:
            detail.append("\n### %s: failures\n" % c.alias)
            seen = {}
            for t0, nodes, v, rr in fails:
                seen.setdefault(fmt_nodes(nodes), []).append("%s D=%d" % (phase_name(c, t0), v))
            for k, vv in seen.items():
                detail.append("- %s: %s" % (k, ", ".join(vv)))
    L += detail
    L += ["", "## Critical charge (fC), bisection to %.2f fC in the phase where the node's latch holds, "
          "smaller of stored 0 and 1 (> %g: no failure at %g fC)" % (QRES_FC, QMAX_FC, QMAX_FC), "",
          "| cell | node | Qcrit (fC) | worst stored value | paper, Table I (22 nm, comparison only) |",
          "|---|---|---|---|---|"]
    for i, c in enumerate(cells):
        for node in c.nodes():
            val, v = qc[i][node]
            L.append("| %s | %s | %s | %d | %s |" % (c.alias, node,
                                                    ">%g" % QMAX_FC if val is None else "%.2f" % val,
                                                    v, table1.get(c.alias, "")))
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    out = os.path.join(ROOT, "reports", "seu_%s.md" % corner)
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    camp.bench.close()
    print("wrote %s: %d strikes, %d runs, %.0f s" % (out, n_strikes, camp.bench.runs, t_end - t_start))


def main(argv):
    if len(argv) < 3 or argv[1] not in ("full", "accept"):
        print(__doc__)
        return 2
    try:
        flow.need_env()
        corner = argv[2]
        if corner not in flow.CORNERS:
            raise FlowError("unknown corner %s" % corner)
        if argv[1] == "full":
            names = [c for c in flow.cells() if os.path.isfile(os.path.join(ROOT, "tests", "cases", c + ".seu"))]
            full(corner, names + [KIT_DFF])
        else:
            import accept
            accept.main(corner)
    except (FlowError, NgSpiceError) as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
