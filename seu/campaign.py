#!/usr/bin/env python3
"""Upset campaign on extracted flip-flop netlists (issue 4).

Strike model: Eq. 1 of the HRLPFF paper, I(t) = Q/(tau2 - tau1) (exp(-t/tau2) - exp(-t/tau1)),
Q = 20 fC, tau1 = 0.1 ps, tau2 = 3 ps, as an ngspice EXP source. A node holding 1 has the charge
drawn to ground, a node holding 0 gets it from VPWR (the holding value is read from a strike-free
run of the same bench). The injected charge is measured in every bench (the same alter command
drives a source into a 0 V sense source, at both strike times) and must be Q within 1 %, or the
run stops.

Bench (every flip-flop at once, each with its own clock and data, 5 fF on Q), in clock phases P
(1 ns at tt and ff, 2.4 ns at ss: PHASE): D is held at the value v for the whole run; an active
edge at 0.2 ns initialises both latches (the operating point leaves an opaque latch in either
state) and the edge at 2P stores v; the clock then toggles every P. The strike-free runs check
that every storage node is within 10 % of VDD of a rail (or beyond it) at both strike times, and
every run that each struck cell's storage nodes are within 2 % of VDD of their strike-free values
(nothing else in the bench, nor the operating point, decides the state a strike meets); else the
run stops. The strike comes at 2.5P (the master latch holds: rising-edge cells CLK = 1,
falling-edge cells CLK = 0) or 3.5P (the slave holds). A strike fails when Q is wrong (other side
of VDD/2) at the next sampling point (3.9P, before the next active edge at 4P) or when the state
held is corrupted after that edge (Q wrong at 5P, a phase after it). The time Q spends on the
wrong side of VDD/2 after the strike is the glitch width; storage nodes still on the wrong side
0.4P after a strike that did not fail
(before its phase ends) are recorded too.

All flip-flops are struck in the same transient run (they share nothing but the ideal supply), and
every run of a corner goes through one ngspice session (libngspice): the models load once.
The cells are every flip-flop with a storage-node list tests/cases/<cell>.seu (written by hand from
the topology) plus the kit's sky130_fd_sc_hd__dfxtp_1 (included from the kit's spice file).

usage: campaign.py full CORNER          all single nodes and all pairs within a latch, both phases and
                                       values, Qcrit by bisection; writes reports/seu_CORNER.md
       campaign.py accept CORNER [FILE ...]  selftest, then the acceptance strikes of
                                       tests/cases/seu_acceptance.txt (or of the files given)
       campaign.py selftest             the charge check must catch a wrong amplitude; a storage
                                       node missing from a netlist must stop the run
"""
import bisect
import copy
import math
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
Q_TOL = 0.01                     # injected charge within 1 %
# Timeline, in clock phases of PHASE[corner]: an active edge at T_INIT initialises both latches,
# the edge at T_STORE (2 phases) stores D, the clock toggles every phase after it; strikes at T_A
# (half a phase after T_STORE: the master holds) and T_B (1.5 phases: the slave holds); Q sampled at
# T_SAMPLE (1.9 phases, before the next active edge) and T_AFTER (3 phases: the state held after
# that edge); storage nodes compared T_NODE (0.4 phase) after a strike. The phase is 1 ns at tt
# and ff. At ss it is 2.4 ns: with 1 ns phases the slowest cells had not settled when the first
# phase ended (stoicell__hrlpff_1's Q at 0.90 V when its slave closed 0.9 ns after the initialising
# edge, 0.33 V at the 2.5 ns strike; its CLK->Q fall at ss is 962 ps, tmrff_1's rise 1577 ps).
PHASE = {"tt": 1.0e-9, "ff": 1.0e-9, "ss": 2.4e-9}
T_INIT = 0.2e-9
D_PULSE = None                   # (the selftest puts a pulse on D to damage the bench)
SETTLE_RAIL = 0.10               # strike-free run: every storage node within 10 % of VDD of a rail (or beyond it)
SETTLE_REF = 0.02                # every run: within 2 % of VDD of the strike-free value


def set_timeline(corner):
    """The strike, sampling and stop times of the bench at this corner (module globals: every
    bench of one process runs at one corner)."""
    global PH, T_STORE, T_A, T_B, T_STRIKE, T_SAMPLE, T_NODE, T_AFTER, T_STOP, TRAN, TRAN_RETRY
    PH = PHASE[corner]
    T_STORE = 2 * PH
    T_A = T_STORE + 0.5 * PH
    T_B = T_STORE + 1.5 * PH
    T_STRIKE = {T_A: "A", T_B: "B"}
    T_SAMPLE = T_STORE + 1.9 * PH
    T_NODE = 0.4 * PH
    T_AFTER = T_STORE + 3.0 * PH
    T_STOP = T_AFTER + 0.1e-9
    TRAN = "tran 2p %.4g 0 50p" % T_STOP
    TRAN_RETRY = "tran 1p %.4g 0 50p" % T_STOP


set_timeline("tt")
# A transient is halted when it has used this much CPU time (not wall time: a run that is only slow
# because other jobs share the cores uses the same CPU time, so the load of the machine decides
# nothing). The strike-free runs get CPU_LIMIT_FIRST (measured: about 20 s of CPU for the make test
# acceptance bench at tt); every later run 40 x their mean CPU time, at least CPU_LIMIT_MIN. A run
# that is halted is unresolved: never a pass, never a product failure (a strike-free run that does
# not finish stops the campaign).
CPU_LIMIT_FIRST = 900.0
CPU_LIMIT_MIN = 60.0
QMAX_FC = 40.0
MAX_COPIES = 2                   # copies of one cell in the campaign bench
QRES_FC = 0.05
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
# solver breakpoints after each strike so the 0.1 ps rise and the 3 ps tail are resolved
BP_PS = (0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.1, 1.5, 2, 3, 4, 6, 8, 10, 13, 16, 20,
         25, 30, 40, 50, 70, 100, 150, 200, 300)


def ipk(q_fc):
    """Peak factor of Eq. 1: Q / (tau2 - tau1), in A."""
    return q_fc * 1e-15 / (TAU2 - TAU1)


def alter_cmd(src, amp, t0):
    """The one command that sets a strike source (also used by the charge check)."""
    return "alter @%s[exp] = [ 0 %.9g %.9g %g %.9g %g ]" % (src, amp, t0, TAU1, t0, TAU2)


def check_lines():
    """Charge-check sources (one per strike time, each into its own 0 V sense source) and the
    breakpoint source. Amplitudes start at 0: the check sets them with alter_cmd."""
    L = []
    for k, t0 in enumerate(sorted(T_STRIKE)):
        L.append("Vsense%d qs%d 0 0" % (k, k))
        L.append("Ichk%d qs%d 0 EXP(0 0 %g %g %g %g)" % (k, k, t0, TAU1, t0, TAU2))
    bp = sorted({t0 + dt * 1e-12 for t0 in T_STRIKE for dt in BP_PS})
    L.append("Vbp bp 0 PWL(0 0 %s %.4g 0)" % (" ".join("%.9g 0" % t for t in bp), T_STOP))
    L.append("Rbp bp 0 1k")
    return L


def set_check(ng, amp_fn=None):
    amp_fn = amp_fn or ipk
    for k, t0 in enumerate(sorted(T_STRIKE)):
        ng.cmd(alter_cmd("ichk%d" % k, amp_fn(Q_FC), t0))


def measured_charges(ng):
    """Integral of the current through each sense source of the last transient, in fC."""
    ts = ng.vec("time")
    out = []
    for k in range(len(T_STRIKE)):
        i = ng.vec("vsense%d#branch" % k)
        out.append(sum(0.5 * (abs(i[j]) + abs(i[j - 1])) * (ts[j] - ts[j - 1])
                       for j in range(1, len(ts))) * 1e15)
    return out


def verify_charge(qs):
    for q, t0 in zip(qs, sorted(T_STRIKE)):
        if abs(q - Q_FC) > Q_TOL * Q_FC:
            raise FlowError("injected charge %.3f fC (strike at %.1f ns) is not %g fC within %g %%: "
                            "the run stops" % (q, t0 * 1e9, Q_FC, Q_TOL * 100))


def element_nets(body):
    """Net names of the element lines of a subckt body (X devices/instances, R, C, D, M, V, I),
    not model names or parameters; and the diffusion terminals of the MOS devices:
    {net: {"nfet", "pfet"}} for every net that is a drain or source."""
    nets = set()
    diff = {}
    body = re.sub(r"\n\+", " ", body)
    for line in body.splitlines():
        f = line.split()
        if not f or f[0].startswith(("*", ".")):
            continue
        kind = f[0][0].upper()
        if kind == "X":
            toks = []
            for t in f[1:]:
                if "=" in t:
                    break
                toks.append(t)
            nets.update(toks[:-1])
            model = toks[-1].lower() if toks else ""
            if len(toks) == 5 and ("nfet" in model or "pfet" in model):
                for t in (toks[0], toks[2]):
                    diff.setdefault(t, set()).add("pfet" if "pfet" in model else "nfet")
        elif kind in "RCDLVI":
            nets.update(f[1:3])
        elif kind == "M":
            nets.update(f[1:5])
    return nets, diff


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
        for latch in self.latches:
            self.hold_time(latch)
        self.ports = flow.subckt_ports(netlist, subckt)
        self.bench_net = {}
        nets, diff = element_nets(self._body())
        self.net = {}
        self.term = {}
        for node in self.nodes():
            self.net[node] = self._strike_net(node, nets, seu_file)
            self.term[node] = self._strike_terms(node, diff)

    def _body(self):
        txt = open(self.netlist).read()
        m = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(self.subckt), txt, re.M | re.S | re.I)
        if not m:
            raise FlowError("no subckt %s in %s" % (self.subckt, self.netlist))
        return m.group(0)

    def _strike_net(self, node, nets, src):
        """The net to strike: the node itself, or (extraction with resistance, where a node that
        carries no capacitance is split) its first device terminal node.tN. A name that is not a
        net of the netlist stops the run."""
        if node in self.ports:
            return None          # a port: struck on the bench net it is wired to
        if node in nets:
            return node
        terms = sorted((t for t in nets if re.fullmatch(re.escape(node) + r"\.t\d+", t)),
                       key=lambda t: int(t.rsplit("t", 1)[1]))
        if terms:
            return terms[0]
        raise FlowError("%s: storage node %s (from %s) is not in the extracted netlist %s"
                        % (self.alias, node, src, self.netlist))

    def _strike_terms(self, node, diff):
        """Where the charge is collected: a node holding 1 loses it to VGND at an nfet drain or
        source (n+ diffusion), a node holding 0 gains it from VPWR at a pfet drain or source
        (p+ diffusion). In an R+C extraction these are device terminals node.tN; a node with no
        such diffusion (or a netlist without terminals) is struck on the node itself. The other
        end of the source is the ideal supply, not the extracted well network: a cell extracted
        alone has no tap, and its well resistance would absorb the strike."""
        out = {"down": None, "up": None}
        if self.net[node] is None:
            return out
        cand = [node] + sorted((t for t in diff if re.fullmatch(re.escape(node) + r"\.t\d+", t)),
                               key=lambda t: int(t.rsplit("t", 1)[1]))
        for direction, kind in (("down", "nfet"), ("up", "pfet")):
            hit = [t for t in cand if kind in diff.get(t, ())]
            out[direction] = hit[0] if hit else self.net[node]
        return out

    def nodes(self):
        out = []
        for ns in self.latches.values():
            out += [n for n in ns if n not in out]
        return out

    def latch_of(self, node):
        for latch, ns in self.latches.items():
            if node in ns:
                return latch
        return None

    def hold_time(self, latch):
        """Strike time at which the latch holds. Latch names say master or slave: the master
        holds right after the active edge (T_A), the slave in the other phase (T_B)."""
        low = latch.lower()
        if "master" in low:
            return T_A
        if "slave" in low:
            return T_B
        raise FlowError("%s: latch %s is neither master nor slave" % (self.alias, latch))

    def clk_level(self, t0):
        lvl = 1 if t0 == T_A else 0
        return lvl if self.edge == "rising" else 1 - lvl


def cell_of(name, seu_dir=None):
    """A campaign cell: our flip-flops from their R+C extraction, dfxtp_1 from the kit netlist."""
    seu = os.path.join(seu_dir or os.path.join(ROOT, "tests", "cases"), name + ".seu")
    if name == KIT_DFF:
        return Cell(name, flow.KIT_SPICE, name, seu)
    return Cell(name, flow.rc_extract(name, flow.celldir(name)), name, seu)


def ff_cells(names, extra=()):
    return [cell_of(c) for c in names] + list(extra)


def campaign_cells():
    """Every cell with a storage-node list (no per-cell code), then the kit flip-flop."""
    names = [c for c in flow.cells() if os.path.isfile(os.path.join(ROOT, "tests", "cases", c + ".seu"))]
    return names + [KIT_DFF]


class Bench:
    def __init__(self, cells, corner, d, tolerate=()):
        self.cells = cells
        self.corner = corner
        if PH != PHASE[corner]:
            raise FlowError("the bench timeline is set for another corner (set_timeline(%r) first)" % corner)
        cfg = flow.CORNERS[corner]
        self.vdd = cfg["vdd"]
        self.d = d
        os.makedirs(d, exist_ok=True)
        self.deck = os.path.join(d, "bench_%s.cir" % corner)
        self._write(cfg)
        os.chdir(d)                       # ngspice writes model warnings (bsim4v5.out) to the cwd
        self.ng = NgSpice(os.path.join(d, "ngspice_%s.log" % corner))
        t = time.time()
        self.ng.cmd("set ngbehavior=hsa")
        self.ng.cmd("set num_threads=1")
        self.ng.cmd("source " + self.deck)
        self.t_load = time.time() - t
        self.state = {}
        self.runs = 0
        self.unresolved = 0
        self.t_sim = 0.0
        self.cpu_sim = 0.0
        self.charges = None
        self.cpu_limit = CPU_LIMIT_FIRST
        self.retry = False                # a halted strike run again once with TRAN_RETRY (seu/verify.py)
        self.retried = 0
        # damaged copies (an alias) that may fail with no strike need not settle either
        self.tolerate = {i for i in tolerate if cells[i].alias != cells[i].name}
        self.ref = {}                     # (cell, v): storage-node voltages of the strike-free run

    def _write(self, cfg):
        vdd = self.vdd
        incs = []
        L = ["* upset campaign bench %s" % self.corner, ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"])]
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
            else:
                inc = c.netlist
            if inc not in incs:
                incs.append(inc)
        L += [".include " + i for i in incs]
        L += [".temp %g" % cfg["temp"], ".option method=gear klu", "Vdd vpwr 0 %g" % vdd]
        s = flow.SLEW_PS * 1e-12
        for i, c in enumerate(self.cells):
            lo, hi = (0, vdd) if c.edge == "rising" else (vdd, 0)
            # an initialising active edge at T_INIT writes D into both latches (the operating point
            # leaves the opaque latch in either state), so the edge at T_STORE stores D without a
            # toggle and every cell is settled at the strike, whatever else is in the bench
            tf = 0.5 * (T_INIT + T_STORE)
            pts = [(0, lo), (T_INIT, lo), (T_INIT + s, hi), (tf, hi), (tf + s, lo), (T_STORE, lo), (T_STORE + s, hi), (T_STORE + PH, hi), (T_STORE + PH + s, lo),
                   (T_STORE + 2 * PH, lo), (T_STORE + 2 * PH + s, hi)]
            L.append("Vclk%d clk%d 0 PWL(%s)" % (i, i, " ".join("%.6g %g" % p for p in pts)))
            if D_PULSE is None:
                L.append("Vd%d d%d 0 DC 0" % (i, i))
            else:                         # selftest damage: a pulse on D just before a strike
                a, b = D_PULSE
                L.append("Vd%d d%d 0 DC 0 PWL(0 0 %g 0 %g %g %g %g %g 0)" % (i, i, a, a + s, vdd, b, vdd,
                                                                         b + s, ))
            conn = []
            for p in c.ports:
                pu = p.upper()
                conn.append({"CLK": "clk%d" % i, "D": "d%d" % i, "Q": "q%d" % i, "VPWR": "vpwr",
                             "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(pu, "tie%d_%s" % (i, p)))
                if pu not in ("CLK", "D", "Q", "VPWR", "VPB", "VGND", "VNB"):
                    raise FlowError("%s: port %s has no place in the campaign bench (CLK D Q and "
                                    "supplies only)" % (c.alias, p))
            c.bench_net = dict(zip(c.ports, conn))
            sub = c.alias if c.alias != c.name else c.subckt
            L.append("X%d %s %s" % (i, " ".join(conn), sub))
            L.append("Cq%d q%d 0 5f" % (i, i))
            for k, node in enumerate(c.nodes()):
                a, b = self.strike_nets(i, c, node, "down")
                L.append("Ig%d_%d %s %s EXP(0 0 %g %g %g %g)" % (i, k, a, b, T_A, TAU1, T_A, TAU2))
                a, b = self.strike_nets(i, c, node, "up")
                L.append("Ip%d_%d %s %s EXP(0 0 %g %g %g %g)" % (i, k, b, a, T_A, TAU1, T_A, TAU2))
        L += check_lines()
        L.append(".end")
        with open(self.deck, "w") as f:
            f.write("\n".join(L) + "\n")

    @staticmethod
    def net_of(i, c, node):
        """Bench name of a storage node."""
        if c.net[node] is None:
            return c.bench_net[node]
        return "x%d.%s" % (i, c.net[node])

    def strike_nets(self, i, c, node, direction):
        """(diffusion, supply) bench nets of a strike: current diffusion -> VGND for 'down',
        VPWR -> diffusion for 'up'."""
        t = c.term[node][direction]
        n = self.net_of(i, c, node) if t is None else "x%d.%s" % (i, t)
        return n, "0" if direction == "down" else "vpwr"

    def _set(self, src, amp, t0):
        key = (amp, t0)
        if self.state.get(src) == key:
            return
        self.ng.cmd(alter_cmd(src, amp, t0))
        self.state[src] = key

    def run(self, jobs, check_charge=False):
        """jobs: {cell index: (t0, [(node, q_fc, direction)], v)}; cells without a job get no
        strike and D = 0. Returns per cell index dict(q_sample, q_after, glitch, fail, nodes) with
        the storage-node voltages just before both strike times and T_NODE after them."""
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
                t0 = job[0] if job else T_A
                q, direction = hits.get(node, (0.0, None))
                self._set("ig%d_%d" % (i, k), ipk(q) if direction == "down" else 0.0, t0)
                self._set("ip%d_%d" % (i, k), ipk(q) if direction == "up" else 0.0, t0)
        if check_charge:
            set_check(self.ng)
        t = time.time()
        status = self.ng.run(TRAN, self.cpu_limit)
        if status == "timeout" and self.retry and jobs and not check_charge:
            # the solver's step collapsed at the strike (seen: hrlpffb_1's Qb struck with 40 fC at ss,
            # over 60 s of CPU at one extraction, 2 s at another): the same run with another first
            # step; halted again, it stays unresolved
            self.ng.cmd("destroy all")
            self.retried += 1
            status = self.ng.run(TRAN_RETRY, self.cpu_limit)
        self.t_sim += time.time() - t
        self.cpu_sim += self.ng.last_cpu
        self.runs += 1
        ts = self.ng.vec("time")
        if status == "ok" and ts[-1] < T_STOP * (1 - 1e-6):
            status = "error: the transient stopped at %.4g s" % ts[-1]
        if status != "ok":
            self.unresolved += 1
            self.ng.cmd("destroy all")
            if check_charge or not jobs:
                raise FlowError("the strike-free bench did not finish (%s%s)" % (
                    status, ", after %.0f s of CPU time" % self.ng.last_cpu if status == "timeout" else ""))
            return {i: dict(status=status, fail=None, glitch=0.0) for i in jobs}
        if check_charge:
            self.charges = measured_charges(self.ng)
            verify_charge(self.charges)
        res = {}
        for i, c in enumerate(self.cells):
            job = jobs.get(i)
            v = job[2] if job else 0
            q = self.ng.vec("q%d" % i)
            qs, qa = at(T_SAMPLE, ts, q), at(T_AFTER, ts, q)
            ok_s = (qs > vdd / 2) == bool(v)
            ok_a = (qa > vdd / 2) == bool(v)
            t0 = job[0] if job else T_A
            glitch = 0.0
            j0 = bisect.bisect_right(ts, t0)
            for j in range(max(j0, 1), len(ts)):
                if (q[j] > vdd / 2) != bool(v):
                    glitch += ts[j] - max(ts[j - 1], t0)
            nv = {}
            for node in c.nodes():
                vec = self.ng.vec(self.net_of(i, c, node).lower())
                nv[node] = {t0_: at(t0_ - 1e-12, ts, vec) for t0_ in T_STRIKE}
                for t0_ in T_STRIKE:
                    nv[node][("end", t0_)] = at(t0_ + T_NODE, ts, vec)
            if job and i not in self.tolerate:
                self._check_settled(i, c, v, t0, nv)
            res[i] = dict(status="ok", q_sample=qs, q_after=qa, glitch=glitch, fail=not (ok_s and ok_a),
                          nodes=nv)
        self.ng.cmd("destroy all")
        return res

    def _check_settled(self, i, c, v, t0, nv):  # raises NotSettled
        """The struck cell must be settled at the strike: in the strike-free runs (self.ref not
        yet known for v) every storage node within SETTLE_RAIL x VDD of a rail; in every other run
        every storage node within SETTLE_REF x VDD of its strike-free value (so nothing else in
        the bench, nor the operating point, decides the state the strike meets)."""
        ref = self.ref.get((i, v))
        for node, val in nv.items():
            for tt in ([t0] if ref is not None else sorted(T_STRIKE)):
                x = val[tt]
                bad = unsettled(x, self.vdd, None if ref is None else ref[node][tt])
                if ref is None:
                    what = "is %.3f V, not within %g %% of VDD of a rail" % (x, 100 * SETTLE_RAIL)
                else:
                    what = "is %.3f V, %.3f V without the rest of this run" % (x, ref[node][tt])
                if bad:
                    raise NotSettled(c.name, "%s: storage node %s at the strike time %s ns (D=%d) %s: the bench is "
                                     "not settled" % (c.alias, node, ns(tt), v, what))

    def close(self):
        self.ng.close()


def unsettled(x, vdd, ref=None):
    """A storage node at x volts at a strike time is not settled: in a strike-free run (ref None)
    when it lies between the two bands SETTLE_RAIL x VDD wide at the rails (beyond a rail is
    settled: a floating node that a closing TG's charge left below VGND, as HRLPFF's N4 at ss,
    holds a 0); in a struck run when it is more than SETTLE_REF x VDD from its strike-free value."""
    if ref is None:
        return SETTLE_RAIL * vdd < x < (1 - SETTLE_RAIL) * vdd
    return abs(x - ref) > SETTLE_REF * vdd


class Campaign:
    def __init__(self, cells, corner, d, tolerate=()):
        self.cells = cells
        self.golden_fail = {}
        self.bench = Bench(cells, corner, d, tolerate)
        self.vdd = self.bench.vdd
        # strike-free runs: node values at the strike times, the bench itself must work, and the
        # injected charge of the strike command is measured (at both strike times) in the same run
        self.values = {}
        for v in (0, 1):
            res = self.bench.run({i: (T_A, [], v) for i in range(len(cells))}, check_charge=True)
            for i, c in enumerate(cells):
                if res[i]["fail"] and i in tolerate:
                    self.golden_fail[i] = True      # a damaged copy may fail with no strike at all
                elif res[i]["fail"]:
                    raise FlowError("%s: the strike-free bench fails for D=%d (Q %.2f / %.2f V)"
                                    % (c.alias, v, res[i]["q_sample"], res[i]["q_after"]))
                self.values[(i, v)] = res[i]["nodes"]
                self.bench.ref[(i, v)] = res[i]["nodes"]

        self.qcheck = self.bench.charges
        self.bench.cpu_limit = max(CPU_LIMIT_MIN, 40 * self.bench.cpu_sim / max(self.bench.runs, 1))
        self.t_ready = time.time()

    def direction(self, i, v, node, t0):
        return "down" if self.values[(i, v)][node][t0] > self.vdd / 2 else "up"

    def wrong_nodes(self, i, v, r, t0):
        """Storage nodes on the other side of VDD/2 than without a strike, T_NODE after a strike at
        t0 (just before the phase ends)."""
        out = []
        for node, val in r["nodes"].items():
            ref = self.values[(i, v)][node][("end", t0)]
            if (val[("end", t0)] > self.vdd / 2) != (ref > self.vdd / 2):
                out.append(node)
        return out

    @staticmethod
    def strike_list(i, nodes_sets):
        """Every strike set in both phases and for both stored values."""
        out = []
        for ns in nodes_sets:
            for t0 in T_STRIKE:
                for v in (0, 1):
                    out.append((t0, tuple(ns), v))
        return out

    def drive(self, programs):
        """Run per-cell programs side by side in the one bench. A program is a generator that
        yields a job (t0, [(node, q_fc, direction)], v) and receives the result of that job; all
        cells with a pending job are struck in the same transient run."""
        pending = {}
        for i, g in programs.items():
            try:
                pending[i] = (g, next(g))
            except StopIteration:
                pass
        while pending:
            res = self.bench.run({i: job for i, (g, job) in pending.items()})
            for i in list(pending):
                g, job = pending[i]
                try:
                    pending[i] = (g, g.send(res[i]))
                except StopIteration:
                    del pending[i]

    def strike_prog(self, i, plan, out, q_fc=Q_FC):
        """Program: the strikes of plan [(t0, nodes, v)] at q_fc; appends (t0, nodes, v, result)
        to out (result has 'wrong': storage nodes still wrong T_NODE after the strike)."""
        for t0, nodes, v in plan:
            r = yield (t0, [(nd, q_fc, self.direction(i, v, nd, t0)) for nd in nodes], v)
            r["wrong"] = self.wrong_nodes(i, v, r, t0) if r["status"] == "ok" else []
            r.pop("nodes", None)
            out.append((t0, tuple(nodes), v, r))

    def qcrit_units(self, i):
        """The bisections of cell i: (t0 of its latch's hold phase, node, stored value)."""
        c = self.cells[i]
        return [(c.hold_time(latch), nd, v) for latch, nodes in c.latches.items() for nd in nodes
                for v in (0, 1)]

    def qcrit_prog(self, i, out, known=None, units=None):
        """Program: two critical charges of every storage node of cell i, by bisection to
        QRES_FC, in the phase where its latch holds, for both stored values:
          'fail': the smallest charge at which the strike fails (Q wrong, as in the campaign);
          'flip': the smallest charge at which the struck node itself is on the wrong side of
                  VDD/2 0.4 ns after the strike, before its phase ends (what a hardened cell
                  tolerates, but a node-level Qcrit as in the paper's Table I measures).
        Both brackets are narrowed by every run (one run answers both questions). known:
        {(node, t0, v): (failed, flipped) at Q_FC} from the campaign's own single strikes, which
        halves the brackets before the first run. Fills out {node: {v: {'fail': x, 'flip': x}}},
        x: fC, None (not at QMAX_FC) or ("unresolved", fC tried, fC known below) when a run at
        that charge did not finish. units: a subset of qcrit_units(i) (default all); known may be
        a callable returning the dict when the bisections start."""
        known = (known() if callable(known) else known) or {}
        for t0, nd, v in (self.qcrit_units(i) if units is None else units):
            # per criterion: [lo, hi, hi verified by a run]
            br = {"fail": [0.0, QMAX_FC, False], "flip": [0.0, QMAX_FC, False]}
            k = known.get((nd, t0, v))
            if k is not None:
                for key, hit in zip(("fail", "flip"), k):
                    if hit:
                        br[key][1:] = [Q_FC, True]
                    else:
                        br[key][0] = Q_FC
            val = {}
            while True:
                open_ = [key for key in br if key not in val]
                if not open_:
                    break
                key = max(open_, key=lambda x: br[x][1] - br[x][0])
                lo, hi, seen = br[key]
                q = hi if not seen else 0.5 * (lo + hi)
                r = yield (t0, [(nd, q, self.direction(i, v, nd, t0))], v)
                if r["fail"] is None:          # the run did not finish: say so
                    for kk in open_:
                        if br[kk][0] < q < br[kk][1] or (q == br[kk][1] and not br[kk][2]):
                            val[kk] = ("unresolved", q, br[kk][0])
                    continue
                flipped = nd in self.wrong_nodes(i, v, r, t0)
                for kk, hit in (("fail", r["fail"]), ("flip", flipped)):
                    if kk in val:
                        continue
                    b = br[kk]
                    if hit and q <= b[1]:
                        b[1], b[2] = q, True
                    elif not hit and q > b[0]:
                        b[0] = q
                    if b[0] >= b[1] and not b[2]:
                        val[kk] = None           # no effect at QMAX_FC
                    elif b[0] > b[1]:
                        val[kk] = b[1]           # not monotonic: keep the smaller charge
                    elif b[2] and b[1] - b[0] <= QRES_FC:
                        val[kk] = b[1]
            out.setdefault(nd, {})[v] = val

    def run_strikes(self, plan, q_fc=Q_FC):
        """plan: {i: [(t0, nodes, v), ...]}. Runs them in parallel across cells.
        Returns {i: [(t0, nodes, v, result)]}."""
        out = {i: [] for i in plan}
        self.drive({i: self.strike_prog(i, p, out[i], q_fc) for i, p in plan.items()})
        return out

    def qcrit(self, known=None):
        """Qcrit of every cell, all cells bisecting in parallel: {i: {node: {v: value}}}."""
        out = {i: {} for i in range(len(self.cells))}
        kn = {}
        for (i, nd, t0, v), f in (known or {}).items():
            kn.setdefault(i, {})[(nd, t0, v)] = f
        self.drive({i: self.qcrit_prog(i, out[i], kn.get(i)) for i in out})
        return out


def phase_name(c, t0):
    return "CLK=%d" % c.clk_level(t0)


def phase_long(c, t0):
    return "CLK=%d (%s holds)" % (c.clk_level(t0), "master" if t0 == T_A else "slave")


def fmt_nodes(nodes):
    return "<%s>" % ", ".join(nodes) if len(nodes) > 1 else nodes[0]


# comparison only: the flip-flop of the HRLPFF paper's Table I that each cell implements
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
    return {cell: "%s %s" % (name, rows[name]) for cell, name in PAPER_NAME.items() if name in rows}


def ns(t):
    return "%g" % round(t * 1e9, 3)


class NotSettled(FlowError):
    """The settling check stopped the bench on a storage node of `cell`."""
    def __init__(self, cell, msg):
        FlowError.__init__(self, msg)
        self.cell = cell


def fq(x):
    if isinstance(x, tuple):
        return "> %.2f (run at %.2f did not finish)" % (x[2], x[1])
    return ">%g" % QMAX_FC if x is None else "%.2f" % x


def replicas(cells, plan, bisections=True):
    """How many copies of each cell the bench holds, so that the cells' work streams end at about
    the same time (a finished cell is still simulated in every run). Work of a cell: its strikes
    plus about 5 runs per bisection (a hardened node needs 1 or 2, an unhardened one about 10);
    cost of a copy: its MOS devices. Chooses the stream length R that minimises
    R x (devices in the bench), with at most MAX_COPIES copies of a cell."""
    est, dev = [], []
    for i, c in enumerate(cells):
        est.append(len(plan[i]) + (5 * 2 * len(c.nodes()) if bisections else 0))
        body = c._body()
        dev.append(max(1, len(re.findall(r"^X\S*\s[^\n]*(?:nfet|pfet)", body, re.M | re.I))))
    best = None
    for R in sorted({e / m for e in est for m in range(1, MAX_COPIES + 1)}):
        k = [math.ceil(e / R - 1e-9) for e in est]
        if max(k) > MAX_COPIES:
            continue
        cost = max(e / kk for e, kk in zip(est, k)) * sum(kk * d for kk, d in zip(k, dev))
        if best is None or cost < best[0]:
            best = (cost, k)
    return best[1]


def full(corner, names):
    t_start = time.time()
    d = os.path.join(flow.BUILD, "seu", corner)
    # a cell whose strike-free bench is not settled at this corner is not struck here: the
    # report names it with the node and value that stopped it (never struck as if settled)
    unsettled = []
    while True:
        try:
            return campaign_full(corner, names, d, t_start, unsettled)
        except NotSettled as e:
            if e.cell not in names or e.cell in [u for u, m in unsettled]:
                raise
            print("NOT SETTLED at %s, not struck: %s" % (corner, e), flush=True)
            unsettled.append((e.cell, str(e)))
            names = [n for n in names if n != e.cell]


def campaign_full(corner, names, d, t_start, unsettled):
    cells = ff_cells(names)
    plan, counts = {}, {}
    for i, c in enumerate(cells):
        singles = [[n] for n in c.nodes()]
        pairs = []
        for latch, nodes in c.latches.items():
            pairs += [list(p) for p in itertools.combinations(nodes, 2)]
        plan[i] = [(t0, tuple(ns), v) for ns in singles + pairs for t0 in T_STRIKE for v in (0, 1)]
        counts[i] = (len(singles), len(pairs))
    copies = replicas(cells, plan)
    inst, owner = [], []
    for i, c in enumerate(cells):
        for j in range(copies[i]):
            inst.append(c if j == 0 else copy.copy(c))
            owner.append(i)
    camp = Campaign(inst, corner, d)
    t_ready = time.time()
    runs0 = camp.bench.runs
    res = {i: [] for i in plan}
    qc = {i: {} for i in plan}
    n_bis = [0]

    def known(i):
        return {(nodes[0], t0, v): (r["fail"], nodes[0] in r["wrong"])
                for t0, nodes, v, r in res[i] if len(nodes) == 1 and r["fail"] is not None}

    squeue = {i: list(plan[i]) for i in plan}          # singles first, then pairs
    uqueue = {}
    for k, i in enumerate(owner):
        uqueue.setdefault(i, camp.qcrit_units(k))

    def program(k):
        # one copy of a cell: takes the cell's next strike, then its next bisection, from queues
        # shared with the cell's other copies (so they end together); a bisection is bracketed by
        # the cell's single-node results at Q_FC. A copy bisects while other cells still strike.
        i = owner[k]
        while squeue[i]:
            yield from camp.strike_prog(k, [squeue[i].pop(0)], res[i])
        while uqueue[i]:
            g = camp.qcrit_prog(k, qc[i], lambda: known(i), [uqueue[i].pop(0)])
            try:
                job = next(g)
                while True:
                    n_bis[0] += 1
                    job = g.send((yield job))
            except StopIteration:
                pass

    camp.drive({k: program(k) for k in range(len(inst))})
    t_end = time.time()
    runs = camp.bench.runs - runs0
    n_strikes = sum(len(p) for p in plan.values())
    for i in plan:                   # report in the campaign's order, whatever instance ran it
        order = {x: n for n, x in enumerate(plan[i])}
        res[i].sort(key=lambda x: order[(x[0], x[1], x[2])])
    camp.bench.close()
    table1 = read_table1()
    cfg = flow.CORNERS[corner]
    L = ["# Upset campaign, %s (%g C, %g V)" % (corner, cfg["temp"], cfg["vdd"]), "",
         "Made by `make seu` (`seu/campaign.py full %s`) on the Magic R+C extractions of every "
         "Stoicell flip-flop with a storage-node list (`tests/cases/<cell>.seu`) and on the kit netlist "
         "of sky130_fd_sc_hd__dfxtp_1. Strike: Eq. 1 of the HRLPFF paper, %g fC, tau1 0.1 ps, tau2 3 ps, "
         "charge drawn to ground from a node at 1, from VPWR into a node at 0; injected charge measured "
         "%s fC (must be within 1 %%). Every storage node singly and every pair of nodes within one "
         "latch, struck at %s ns (master holds) and %s ns (slave holds), stored 0 and 1. A strike "
         "fails when Q is wrong at %s ns (the next active edge is at %s ns) or at %s ns (the state "
         "held after that edge); an active edge at %s ns initialises both latches, the one at %s ns "
         "stores D." % (corner, Q_FC, " / ".join("%.3f" % q for q in camp.qcheck), ns(T_A), ns(T_B),
                        ns(T_SAMPLE), ns(T_STORE + 2 * PH), ns(T_AFTER), ns(T_INIT), ns(T_STORE)), "",
         "One ngspice session (libngspice, KLU, one thread) for all cells: model and netlist load "
         "%.0f s; %d campaign strikes and %d Qcrit bisection strikes in %d transient runs (every cell "
         "struck in each run; copies in the bench, to share a cell's work: %s; a copy starts its "
         "bisections when its strikes are done) in %.0f s: "
         "%.2f strikes/s (%.1f s per run); %d runs did not finish within the CPU-time limit; total %.0f s "
         "including the extraction check and strike-free runs." % (
             camp.bench.t_load, n_strikes, n_bis[0], runs,
             ", ".join("%s %d" % (c.alias, copies[i]) for i, c in enumerate(cells)), t_end - t_ready,
             (n_strikes + n_bis[0]) / max(t_end - t_ready, 1e-9), (t_end - t_ready) / max(runs, 1),
             camp.bench.unresolved, t_end - t_start), "",
         "| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures "
         "| longest Q glitch, failing strike (ps) | longest Q glitch, surviving strike (ps) |",
         "|---|---|---|---|---|---|---|---|---|"]
    detail = []
    for i, c in enumerate(cells):
        r = res[i]
        fails = [x for x in r if x[3]["fail"]]
        sf = [x for x in fails if len(x[1]) == 1]
        pf = [x for x in fails if len(x[1]) == 2]
        gf = max((x[3]["glitch"] for x in fails), default=0.0)
        gs = max((x[3]["glitch"] for x in r if x[3]["fail"] is False), default=0.0)
        unres = [x for x in r if x[3]["fail"] is None]
        L.append("| %s | %d | %d | %d | %d | %d | %d | %s | %.0f |" % (
            c.alias, counts[i][0], counts[i][1], len(r), len(fails), len(sf), len(pf),
            "%.0f" % (gf * 1e12) if fails else "-", gs * 1e12))
        detail.append("\n### %s\n" % c.alias)
        detail.append("Tried: %s; pairs: every pair within %s." % (
            " ".join(c.nodes()), ", ".join("%s (%s)" % (k, " ".join(v)) for k, v in c.latches.items())))
        detail.append("")
        if unres:
            detail.append("Strikes whose transient did not finish (counted neither as failure nor as "
                          "survival): %s." % "; ".join("%s %s stored %d (%s)" % (
                              fmt_nodes(n), phase_long(c, t0), v, rr["status"]) for t0, n, v, rr in unres))
            detail.append("")
        if fails:
            detail.append("Failures (phase, stored value):")
            seen = {}
            for t0, nodes, v, rr in fails:
                seen.setdefault(fmt_nodes(nodes), []).append("%s stored %d" % (phase_long(c, t0), v))
            for k, vv in seen.items():
                detail.append("- %s: %s" % (k, ", ".join(vv)))
        else:
            detail.append("No failing strike.")
        wrong = {}
        for t0, nodes, v, rr in r:
            if rr["fail"] is False:
                for nd in rr["wrong"]:
                    wrong[nd] = wrong.get(nd, 0) + 1
        if wrong:
            detail.append("")
            detail.append("Surviving strikes that left storage nodes wrong %s ns after the strike "
                          "(node: strikes): %s." % (ns(T_NODE), ", ".join("%s: %d" % kv for kv in wrong.items())))
    for name, why in unsettled:
        L.append("| %s | not struck at this corner: the strike-free bench is not settled (below) | | | | | | | |" % name)
    if unsettled:
        detail.append("\n### Not struck at %s\n" % corner)
        detail.append("The settling check (every storage node within %g %% of VDD of a rail, or beyond it, at both strike "
                      "times in the strike-free runs) stopped the bench on these cells, which were then left "
                      "out of it; no result of theirs at this corner is claimed:" % (100 * SETTLE_RAIL))
        detail += ["- %s" % why for name, why in unsettled]
    L += detail
    L += ["", "## Critical charge (fC)", "",
          "Single node, Eq. 1 scaled, in the phase where its latch holds (master %s ns, slave %s ns), "
          "for each stored value, by bisection to %.2f fC between 0 and %g fC (> %g: not at %g fC). "
          "*Q fails*: the smallest charge at which the strike fails as defined above. *node flips*: the "
          "smallest charge at which the struck node itself is on the wrong side of VDD/2 %s ns after the "
          "strike (%s or %s ns, before its phase ends) "
          "(a hardened cell may survive it). Table I of the HRLPFF paper gives one number per "
          "flip-flop (22 nm, 0.8 V; a node-level critical charge, since it lists 1.02 fC for HRLPFF, "
          "which tolerates every single-node upset), shown for comparison only. The kit's "
          "dfxtp_1 netlist has no diffusion areas, so no junction capacitance: it is not an "
          "extraction." % (ns(T_A), ns(T_B), QRES_FC, QMAX_FC, QMAX_FC, QMAX_FC, ns(T_NODE), ns(T_A + T_NODE),
                           ns(T_B + T_NODE)), "",
          "| cell | node | latch | Qcrit, Q fails (min) | Q fails, stored 0 | Q fails, stored 1 "
          "| node flips, stored 0 | node flips, stored 1 | node flips (min) | paper, Table I |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for i, c in enumerate(cells):
        for node in c.nodes():
            q = qc[i][node]
            def least(key):
                vals = [q[v][key] for v in (0, 1) if isinstance(q[v][key], float)]
                if vals:
                    return "%.2f" % min(vals)
                if all(q[v][key] is None for v in (0, 1)):
                    return fq(None)
                return "see stored 0 / 1"
            L.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                c.alias, node, c.latch_of(node), least("fail"), fq(q[0]["fail"]), fq(q[1]["fail"]),
                fq(q[0]["flip"]), fq(q[1]["flip"]), least("flip"), table1.get(c.alias, "")))
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    out = os.path.join(ROOT, "reports", "seu_%s.md" % corner)
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    print("wrote %s: %d strikes, %d runs, %.0f s%s" % (out, n_strikes, camp.bench.runs, t_end - t_start,
          "; NOT STRUCK (not settled): %s" % " ".join(n for n, w in unsettled) if unsettled else ""))


# ------------------------------------------------------------------------------ selftest
def selftest():
    """The checks of the engine must catch their damage:
    1. the charge check passes on Eq. 1 and stops the run on a wrong amplitude (Q/tau2, the peak
       without the tau1 term, and 2 % too much);
    2. a storage-node list naming a net that is not in the netlist stops the run (a made-up name,
       and a parameter token 'w' that appears in the netlist text but is no net), for the kit
       netlist and for every R+C extraction of a cell with a node list;
    3. a bench that is not settled at the strike (D pulses 0.1 ns before the slave-hold strike,
       while the master is transparent) stops the run."""
    set_timeline("tt")                  # the selftest's benches run at tt
    d = os.path.join(flow.BUILD, "seu", "selftest")
    os.makedirs(d, exist_ok=True)
    deck = os.path.join(d, "charge.cir")
    with open(deck, "w") as f:
        f.write("\n".join(["* charge check selftest", ".option method=gear"] + check_lines() + [".end"]) + "\n")
    os.chdir(d)
    ng = NgSpice(os.path.join(d, "ngspice.log"))
    ng.cmd("source " + deck)
    bad = []

    def run(fn):
        set_check(ng, fn)
        ng.cmd(TRAN)
        q = measured_charges(ng)
        ng.cmd("destroy all")
        try:
            verify_charge(q)
            return q, True
        except FlowError:
            return q, False

    q, ok = run(ipk)
    print("%-6s charge check on Eq. 1: %s fC" % ("PASS" if ok else "FAIL", " / ".join("%.3f" % x for x in q)))
    if not ok:
        bad.append("charge check rejects Eq. 1")
    # the gate just past and just inside: amplitudes that inject 1.1 and 0.9 x Q_TOL off Q_FC
    base = sum(q) / len(q)
    for f in (1.1, -1.1, 0.9, -0.9):
        a = Q_FC * (1 + f * Q_TOL) / base
        q2, ok2 = run(lambda q_, a=a: a * ipk(q_))
        if ok2 != (abs(f) < 1):
            bad.append("charge check %s %+.1f x its limit (%s fC)" % ("passes" if ok2 else "stops", f,
                                                                      " / ".join("%.3f" % x for x in q2)))
    print("%-6s charge check gate: %.1f %% and %.1f %% off %g fC stop the run, %.1f %% pass" % (
        "FAIL" if any("charge check" in b and "limit" in b for b in bad) else "PASS",
        110 * Q_TOL, -110 * Q_TOL, Q_FC, 90 * Q_TOL))
    # the settling gates: 1.1 and 0.9 x each band off its edge
    vdd = 1.8
    for x, ref, want, what in ((vdd * SETTLE_RAIL * 1.1, None, True, "1.1 x the rail band"),
                               (vdd * SETTLE_RAIL * 0.9, None, False, "0.9 x the rail band"),
                               (vdd * (1 - 1.1 * SETTLE_RAIL), None, True, "1.1 x the band below VDD"),
                               (vdd * (1 - 0.9 * SETTLE_RAIL), None, False, "0.9 x the band below VDD"),
                               (-0.2, None, False, "beyond VGND"), (vdd + 0.2, None, False, "beyond VDD"),
                               (1.0 + 1.1 * SETTLE_REF * vdd, 1.0, True, "1.1 x the reference band"),
                               (1.0 - 1.1 * SETTLE_REF * vdd, 1.0, True, "-1.1 x the reference band"),
                               (1.0 + 0.9 * SETTLE_REF * vdd, 1.0, False, "0.9 x the reference band"),
                               (1.0 - 0.9 * SETTLE_REF * vdd, 1.0, False, "-0.9 x the reference band")):
        if unsettled(x, vdd, ref) != want:
            bad.append("settling gate: a node %s %s" % (what, "passed" if want else "was stopped"))
    print("%-6s settling gates: 1.1 x each band off its edge stops the run, 0.9 x passes, beyond a rail passes" % (
        "FAIL" if any("settling gate" in b for b in bad) else "PASS"))
    for what, fn in (("Q/tau2", lambda q_: q_ * 1e-15 / TAU2), ("1.02 x Eq. 1", lambda q_: 1.02 * ipk(q_))):
        q, ok = run(fn)
        print("%-6s charge check stops a wrong amplitude (%s): %s fC" % (
            "FAIL" if ok else "PASS", what, " / ".join("%.3f" % x for x in q)))
        if ok:
            bad.append("charge check passes %s" % what)
    ng.close()
    for name in campaign_cells():
        seu = os.path.join(ROOT, "tests", "cases", name + ".seu")
        c = cell_of(name)               # the real list must resolve
        node = [n for n in c.nodes() if n not in c.ports][0]
        for wrong in (node + "_nope", "w"):
            txt = open(seu).read()
            txt = re.sub(r"(:[^\n#]*\s)%s(\s|$)" % re.escape(node), r"\g<1>%s\2" % wrong, txt, count=1)
            p = os.path.join(d, name + ".seu")
            open(p, "w").write(txt)
            try:
                cell_of(name, seu_dir=d)
                print("FAIL   %s: storage node %s (not a net) was accepted" % (name, wrong))
                bad.append("%s accepts %s" % (name, wrong))
            except FlowError as e:
                print("PASS   missing node stops the run: %s" % e)
    # 3. a bench whose D pulses while the master is transparent, just before the slave-hold
    #    strike, is not settled there: the settling check must stop it (the kit netlist; the real
    #    bench passes the same check in every run of the campaign and of the acceptance rules)
    global D_PULSE
    D_PULSE = (T_B - 0.1e-9, T_B + 0.2e-9)
    try:
        Campaign([cell_of(KIT_DFF)], "tt", os.path.join(d, "unsettled"))
        print("FAIL   a bench in transition at the strike was not caught by the settling check")
        bad.append("settling check passes an unsettled bench")
    except FlowError as e:
        print("PASS   unsettled bench stops the run: %s" % e)
    finally:
        D_PULSE = None
    # 4. the run limit counts CPU time, not wall time: the kit flip-flop's bench on one core shared
    #    with a busy process (its wall time about twice its CPU time) finishes within 1.5 x its CPU
    #    time; with 0.2 x it is halted, and a strike whose run was halted is unresolved (fail None)
    bad += load_selftest(d)
    if bad:
        raise FlowError("SEU SELFTEST FAIL: %s" % "; ".join(bad))
    print("SEU SELFTEST PASS")


def _spin(cpu):
    try:
        os.sched_setaffinity(0, {cpu})
    except OSError:
        pass
    while True:
        pass


def load_selftest(d):
    import multiprocessing
    bad = []
    camp = Campaign([cell_of(KIT_DFF)], "tt", os.path.join(d, "load"))
    b = camp.bench
    mine = os.sched_getaffinity(0)
    cpu = min(mine)
    busy = multiprocessing.get_context("fork").Process(target=_spin, args=(cpu,), daemon=True)
    try:
        os.sched_setaffinity(0, {cpu})
        busy.start()
        time.sleep(0.2)
        c_ref = b.cpu_sim / max(b.runs, 1)                # CPU time of a strike-free run, no load
        # a first run on the shared core measures its CPU and wall time there; the limit of the second
        # is half-way between them: over the CPU time that run needs (it must finish), under its wall
        # time (a wall-clock limit of that size would have halted it). (A limit of 1.5 x the CPU time
        # measured without the load halted the run once on a busy machine: the loaded run's own CPU
        # time was 1.5 x that reference.)
        b.cpu_limit = CPU_LIMIT_FIRST
        w0, c0 = b.t_sim, b.cpu_sim
        b.run({0: (T_A, [], 0)})
        wall1, cpu1 = b.t_sim - w0, b.cpu_sim - c0
        b.cpu_limit = 0.5 * (cpu1 + wall1)
        w0, c0 = b.t_sim, b.cpu_sim
        r = b.run({0: (T_A, [], 0)})
        wall, cpu_used = b.t_sim - w0, b.cpu_sim - c0
        loaded = wall1 > 1.3 * cpu1
        print("%-6s CPU-time limit under load: a run of %.2f s CPU took %.2f s wall on a shared core; "
              "limit %.2f s CPU (between the CPU %.2f s and the wall %.2f s of the run before): %s" % (
                  "PASS" if r[0]["fail"] is False else "FAIL", cpu_used, wall, b.cpu_limit, cpu1, wall1,
                  "finished" if r[0]["fail"] is not None else "halted"))
        if r[0]["fail"] is not False:
            bad.append("a run slowed only by the load was halted or failed (CPU-time limit)")
        if not loaded:
            print("NOTE   the competing process did not slow the run (wall %.2f s, CPU %.2f s)" % (wall1, cpu1))
        b.cpu_limit = 0.2 * c_ref
        r = b.run({0: (T_B, [(camp.cells[0].nodes()[0], Q_FC, "down")], 0)})
        print("%-6s a run over its CPU-time limit (%.2f s) is halted and unresolved: %s" % (
            "PASS" if r[0]["fail"] is None else "FAIL", b.cpu_limit, r[0].get("status")))
        if r[0]["fail"] is not None:
            bad.append("a run over its CPU-time limit was not halted as unresolved")
    finally:
        busy.terminate()
        busy.join()
        os.sched_setaffinity(0, mine)
        b.close()
    return bad


def main(argv):
    if len(argv) < 2 or argv[1] not in ("full", "accept", "selftest") or (argv[1] != "selftest" and len(argv) < 3):
        print(__doc__)
        return 2
    try:
        flow.need_env()
        if argv[1] == "selftest":
            selftest()
            return 0
        corner = argv[2]
        if corner not in flow.CORNERS:
            raise FlowError("unknown corner %s" % corner)
        if argv[1] == "full":
            set_timeline(corner)
            full(corner, campaign_cells())
        else:
            import accept
            files = [os.path.abspath(f) for f in argv[3:]] or None     # before the selftest moves the cwd
            selftest()
            set_timeline(corner)
            accept.main(corner, files)
    except (FlowError, NgSpiceError) as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
