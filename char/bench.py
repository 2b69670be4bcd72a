"""One characterization bench: a cell (extracted R+C netlist or a kit netlist) in a libngspice
session with a PWL source on every input, a capacitor on every output and an ideal supply. The
models load once per session (a few seconds); each run() alters the sources and loads and runs one
transient (tens of ms for a small cell).

Waveforms are given as events: pin -> [(t50, value, slew2080), ...]: the input is a linear ramp
whose 20 %-80 % time is slew2080 (full swing in slew2080 / 0.6, as the kit's "ramp" driver
waveform) and whose 50 % point is at t50."""
import os
import re
import sys

import numpy as np

# one OpenMP thread per libngspice session: seu/ngshared.py sets ngspice's num_threads (flow.NGSPICE_THREADS)

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "seu"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402
from ngshared import NgSpice, NgSpiceError  # noqa: E402

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
FULL = 1.0 / 0.6          # full ramp time / 20-80 time
GMIN = 1e-15             # ngspice's default 1e-12 S across every junction adds ~2 pA per device at
                         # 1.8 V: it dominated the leakage (the same 65 pW at tt 25 C and ss 100 C)
TSTEP = 5e-12             # solver's largest step during timing runs (see README: 0.1 % of delay)


def canonical(netlist):
    """A copy of an extracted netlist with its element lines in a canonical order. Two Magic
    extractions of the same GDS give the same elements in another order (the capacitor lines were
    seen permuted, and a capacitor's two nodes swapped), and the order changes the node numbering
    and so the last digits of every result: the two nodes of each capacitor and resistor in name
    order, the lines sorted by their text after the instance name and renamed in that order, the
    same layout always gives the same deck. Returns the copy's path (beside the netlist)."""
    out = netlist[:-len(".spice")] + ".canon.spice" if netlist.endswith(".spice") else netlist + ".canon"
    head, body, tail = [], [], []
    state = 0
    for line in open(netlist).read().splitlines():
        low = line.strip().lower()
        if state == 0:
            head.append(line)
            if low.startswith(".subckt"):
                state = 1
        elif state == 1 and low.startswith(".ends"):
            tail.append(line)
            state = 2
        elif state == 1:
            if not line.strip() or line.startswith("*"):
                continue
            if line[0] not in "XxCcRr" or line.startswith("+"):
                raise FlowError("%s: unexpected line in the subckt: %s" % (netlist, line[:60]))
            name, rest = line.split(None, 1)
            if name[0] in "CcRr":
                # a two-terminal element: the same capacitor was written 'C B A' by one extraction
                # and 'C A B' by another, which renumbered the nodes (last digits of the results)
                f = rest.split()
                rest = " ".join(sorted(f[:2]) + f[2:])
            body.append((name[0].upper(), rest))
        else:
            tail.append(line)
    if state != 2:
        raise FlowError("%s: no .subckt ... .ends" % netlist)
    body.sort()
    count = {}
    lines = []
    for kind, rest in body:
        count[kind] = count.get(kind, 0) + 1
        lines.append("%s%d %s" % (kind, count[kind] - 1, rest))
    txt = "\n".join(head + lines + tail) + "\n"
    if not os.path.isfile(out) or open(out).read() != txt:
        with open(out, "w") as f:
            f.write(txt)
    return out


def ramp_points(events, vdd, v0):
    """PWL points of a list of (t50, value 0/1, slew2080) events, starting at level v0 (0/1)."""
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t50, val, slew in events:
        if val == cur:
            continue
        r = slew * FULL
        a, b = t50 - r / 2, t50 + r / 2
        if a <= pts[-1][0]:
            raise FlowError("overlapping input events at %.4g s" % t50)
        pts.append((a, cur * vdd))
        pts.append((b, val * vdd))
        cur = val
    return pts


class Bench:
    def __init__(self, cell, netlist, corner, inputs, outputs, workdir, subckt=None, tag=None):
        self.cell = cell
        self.subckt = subckt or cell
        self.corner = corner
        cfg = flow.CORNERS[corner]
        self.vdd = cfg["vdd"]
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        if netlist != flow.KIT_SPICE:
            netlist = canonical(netlist)
        ports = flow.subckt_ports(netlist, self.subckt)
        conn = []
        for p in ports:
            if p in SUPPLY:
                conn.append(SUPPLY[p])
            elif p in self.inputs or p in self.outputs:
                conn.append("n_" + p.lower())
            else:
                raise FlowError("%s: port %s is neither supply, input nor output" % (cell, p))
        for p in self.inputs + self.outputs:
            if p not in ports:
                raise FlowError("%s: pin %s is not a port of %s" % (cell, p, netlist))
        os.makedirs(workdir, exist_ok=True)
        tag = tag or "%s_%s" % (cell, corner)
        L = ["* characterization bench %s %s" % (cell, corner),
             ".lib %s %s" % (flow.SPICE_LIB, cfg["lib"]),
             ".include %s" % netlist,
             ".temp %g" % cfg["temp"],
             ".option method=gear klu",            # KLU: 1.7 x faster than Sparse on tmrff_1
             ".option gmin=%g" % GMIN,
             "Vdd vpwr 0 %g" % self.vdd]
        for p in self.inputs:
            L.append("Vi_%s n_%s 0 PWL(0 0 1 0)" % (p.lower(), p.lower()))
        for o in self.outputs:
            L.append("Cl_%s n_%s 0 1f" % (o.lower(), o.lower()))
        L.append("Xdut %s %s" % (" ".join(conn), self.subckt))
        L.append(".end")
        self.deck = os.path.join(workdir, tag + ".cir")
        with open(self.deck, "w") as f:
            f.write("\n".join(L) + "\n")
        self.ng = NgSpice(os.path.join(workdir, tag + ".ngspice.log"))
        self.ng.cmd("set ngbehavior=hsa")
        self.ng.cmd("source " + self.deck)
        self.runs = 0

    def run(self, waves, init, loads, tstop, tmax=TSTEP, tight=False):
        """waves: pin -> events; init: pin -> 0/1 level at t=0; loads: output -> F.
        Returns dict: t, v[pin], i_vdd (current out of the supply, positive), i_in[pin]
        (current into the pin, positive). Every run starts from a `reset` circuit: ngspice keeps
        the last solution between analyses and starts the next operating point from it, and a
        node that floats in some state (drrhff_1) then took another value: its CLK->Q rise read
        781 ps fresh and 826-831 ps after other runs in the same session.
        tight: the solver's error control tightened (reltol 1e-4, trtol 1; the reset drops it
        again): the leakage dwells, whose currents of a few pA the default control (reltol 1e-3)
        left to the solver's steps (celem2_1's A&!B&Y read 5.109 or 5.155 pW from two
        extractions of one GDS that differ in one capacitor by 1e-5 fF; tightened, both 5.287 pW)."""
        self.ng.cmd("reset")
        if tight:
            self.ng.cmd("option reltol=1e-4 trtol=1")
        for p in self.inputs:
            pts = ramp_points(waves.get(p, []), self.vdd, init[p])
            pts.append((max(tstop * 1.01, pts[-1][0] + 1e-12), pts[-1][1]))
            self.ng.cmd("alter @vi_%s[pwl] = [ %s ]" % (
                p.lower(), " ".join("%.9g %.6g" % xy for xy in pts)))
        for o in self.outputs:
            self.ng.cmd("alter @cl_%s[capacitance] = %.6g" % (o.lower(), loads[o]))
        try:
            self.ng.cmd("tran %g %g 0 %g" % (min(tmax, tstop / 50), tstop, tmax))
        except NgSpiceError as e:
            raise FlowError("%s %s: transient failed: %s" % (self.cell, self.corner, e))
        r = {"t": np.array(self.ng.vec("time")), "v": {}, "i_in": {}}
        for p in self.inputs + self.outputs:
            r["v"][p] = np.array(self.ng.vec("n_" + p.lower()))
        r["i_vdd"] = -np.array(self.ng.vec("vdd#branch"))
        for p in self.inputs:
            r["i_in"][p] = -np.array(self.ng.vec("vi_%s#branch" % p.lower()))
        self.ng.cmd("destroy all")
        self.runs += 1
        return r

    def close(self):
        try:
            self.ng.cmd("remcirc")
        except NgSpiceError:
            pass
        self.ng.close()


# ---------------------------------------------------------------- waveform measurements
def crossing(t, v, level, t_from, rising=None, t_to=None):
    """First time after t_from (and before t_to) at which v crosses level (in the given direction
    if rising is True/False), by linear interpolation; None if it does not."""
    i0 = int(np.searchsorted(t, t_from))
    i0 = max(i0, 1)
    i1 = len(t) if t_to is None else min(len(t), int(np.searchsorted(t, t_to)) + 1)
    a = v[i0 - 1:i1 - 1] - level
    b = v[i0:i1] - level
    if rising is None:
        idx = np.nonzero((a < 0) & (b >= 0) | (a > 0) & (b <= 0))[0]
    elif rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    if len(idx) == 0:
        return None
    k = idx[0] + i0
    t1, t2, v1, v2 = t[k - 1], t[k], v[k - 1], v[k]
    if v2 == v1:
        return t2
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


def value_at(t, v, x):
    return float(np.interp(x, t, v))


def integral(t, y, a, b):
    """Integral of y(t) from a to b (trapezoids on the solver points, ends interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt)) if hasattr(np, "trapezoid") else float(np.trapz(yy, tt))


def edge(r, pin, vdd, t_from, rising, t_to=None):
    """(t50, slew2080) of pin's edge after t_from, or (None, None)."""
    t, v = r["t"], r["v"][pin]
    t50 = crossing(t, v, 0.5 * vdd, t_from, rising, t_to)
    if t50 is None:
        return None, None
    lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
    # search the thresholds around the 50 % crossing, in the same direction
    ta = crossing(t, v, lo * vdd, t_from, rising, t_to)
    tb = crossing(t, v, hi * vdd, t50, rising, t_to)
    if ta is None or tb is None:
        return t50, None
    return t50, tb - ta
