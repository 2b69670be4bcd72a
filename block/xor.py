#!/usr/bin/env python3
"""Kit-copy test: a KLayout XOR of diffusion, poly, li1 and met1 between every Stoicell cell (its
GDS built from source) and every sky130_fd_sc_hd cell of the same size (width and height from
the kit's LEF), in each of the four row orientations (R0, MX, MY, R180) of the kit cell laid on
our cell's outline. A Stoicell cell is a copy when the XOR of the four layers is empty; it is
reported as "near" when the XOR area is under NEAR of the two cells' combined area.

Self-test (the check must be able to fail): the kit cell sky130_fd_sc_hd__dfxtp_1 written under
a Stoicell name, and its MX-flipped version, both into build/xor/damaged/ only (never committed),
must each be flagged as equal to dfxtp_1; the same kit cell with a part cut away so that the XOR is
0.9 x NEAR of the combined area must be flagged near, 1.1 x NEAR must pass as distinct.

usage: xor.py [CELLS]      (default: every cell in cells/)
"""
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

W = os.path.join(flow.BUILD, "xor")
KIT_LEF = os.path.join(flow.PDK, "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
NEAR = 0.05
COPY_SRC = "sky130_fd_sc_hd__dfxtp_1"


def kit_sizes():
    txt = open(KIT_LEF).read()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", txt, re.M | re.S):
        s = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", m.group(2))
        if s:
            out[m.group(1)] = (round(float(s.group(1)), 3), round(float(s.group(2)), 3))
    return out


def layers_of(layout, cell):
    import klayout.db as kdb
    regs = {}
    for k, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        regs[k] = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()
    return regs


def orientations(w, h):
    """Transformations (in dbu) that lay a w x h cell, flipped, back on the same outline."""
    import klayout.db as kdb
    # kdb.Trans(rot, mirror, dx, dy): mirror at the x axis first, then rotate by rot x 90 deg
    return {"R0": kdb.Trans(0, False, 0, 0), "MX": kdb.Trans(0, True, 0, h),
            "MY": kdb.Trans(2, True, w, 0), "R180": kdb.Trans(2, False, w, h)}


class Kit:
    def __init__(self):
        import klayout.db as kdb
        flow.need_file(flow.KIT_GDS, what="kit GDS")
        flow.need_file(KIT_LEF, what="kit LEF")
        self.lay = kdb.Layout()
        self.lay.read(flow.KIT_GDS)
        self.dbu = self.lay.dbu
        self.sizes = kit_sizes()
        self.cache = {}

    def same_size(self, w, h):
        return sorted(c for c, s in self.sizes.items() if abs(s[0] - w) < 1e-3 and abs(s[1] - h) < 1e-3)

    def regions(self, name):
        if name not in self.cache:
            c = self.lay.cell(name)
            if c is None:
                raise FlowError("kit cell %s not in %s" % (name, flow.KIT_GDS))
            self.cache[name] = layers_of(self.lay, c)
        return self.cache[name]


def compare(kit, gds, name, w, h):
    """[(kit cell, orientation, xor area / combined area)] for every same-size kit cell, best first."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(gds)
    top = lay.cell(name)
    if top is None:
        raise FlowError("no cell %s in %s" % (name, gds))
    if abs(lay.dbu - kit.dbu) > 1e-12:
        raise FlowError("%s: dbu %g differs from the kit's %g" % (gds, lay.dbu, kit.dbu))
    ours = layers_of(lay, top)
    wd, hd = int(round(w / kit.dbu)), int(round(h / kit.dbu))
    res = []
    for k in kit.same_size(w, h):
        theirs = kit.regions(k)
        for o, t in orientations(wd, hd).items():
            x = tot = 0
            for ly in LAYERS:
                a, b = ours[ly], theirs[ly].transformed(t)
                x += (a ^ b).area()
                tot += a.area() + b.area()
            res.append((k, o, x / tot if tot else 0.0, x))
    res.sort(key=lambda r: r[2])
    return res


def verdict(res):
    """'equal' (empty XOR), 'near' or 'distinct'"""
    if res and res[0][3] == 0:
        return "equal"
    if res and res[0][2] < NEAR:
        return "near"
    return "distinct"


def size_of_built(cell, d):
    bb = flow.mag_bbox(os.path.join(d, cell + ".mag"))
    return round((bb[2] - bb[0]) / 200.0, 3), round((bb[3] - bb[1]) / 200.0, 3)


def kit_copy(kit, name, d, t=None, keep=None):
    """COPY_SRC written under name into d (every layer; transformed by t; the compared layers cut
    to the region keep). Returns the GDS path."""
    import klayout.db as kdb
    src = kit.lay.cell(COPY_SRC)
    lay = kdb.Layout()
    lay.dbu = kit.dbu
    top = lay.create_cell(name)
    compared = {kit.lay.find_layer(*LAYERS[k]) for k in LAYERS}
    for li in kit.lay.layer_indexes():
        r = kdb.Region(src.begin_shapes_rec(li))
        if t is not None:
            r = r.transformed(t)
        if keep is not None and li in compared:
            r = r & keep
        top.shapes(lay.layer(kit.lay.get_info(li))).insert(r)
    gds = os.path.join(d, name + ".gds")
    lay.write(gds)
    return gds


def selftest(kit):
    """A kit cell under a Stoicell name (and flipped) must be flagged equal."""
    d = os.path.join(W, "damaged")
    os.makedirs(d, exist_ok=True)
    w, h = kit.sizes[COPY_SRC]
    out = []
    for tag, o in (("copy", "R0"), ("copy_mx", "MX")):
        name = "stoicell__kit%s_1" % tag
        t = orientations(int(round(w / kit.dbu)), int(round(h / kit.dbu)))[o]
        gds = kit_copy(kit, name, d, t=t)
        res = compare(kit, gds, name, w, h)
        v = verdict(res)
        if v != "equal" or res[0][0] != COPY_SRC:
            raise FlowError("XOR self-test: %s (%s of %s) not flagged (best %s %s %.4f)" % (
                name, o, COPY_SRC, res[0][0] if res else "-", res[0][1] if res else "-",
                res[0][2] if res else 1))
        out.append("%s = %s %s" % (name, res[0][0], res[0][1]))
    print("XOR self-test CAUGHT: %s (built in build/xor/damaged only)" % "; ".join(out))
    near_gate(kit, d)


def near_gate(kit, d):
    """The NEAR gate just past and just inside: the kit cell under a Stoicell name with its four
    compared layers cut away left of x = X, X chosen (bisected) so that its XOR with the kit cell is
    0.9 x NEAR of the combined area (must be flagged near) and 1.1 x NEAR (must pass as distinct)."""
    import klayout.db as kdb
    w, h = kit.sizes[COPY_SRC]
    wd, hd = int(round(w / kit.dbu)), int(round(h / kit.dbu))
    theirs = kit.regions(COPY_SRC)
    K = sum(r.area() for r in theirs.values())

    def frac(x):
        cut = kdb.Region(kdb.Box(-10 * wd, -10 * hd, x, 10 * hd))
        rem = sum((r & cut).area() for r in theirs.values())
        return rem / (2.0 * K - rem)
    for f, want in ((0.9, "near"), (1.1, "distinct")):
        target = f * NEAR
        lo, hi = 0, wd
        for _ in range(40):
            m = (lo + hi) // 2
            if frac(m) < target:
                lo = m
            else:
                hi = m
            if hi - lo <= 1:
                break
        x = lo if abs(frac(lo) - target) < abs(frac(hi) - target) else hi
        if abs(frac(x) / target - 1) > 0.01:
            raise FlowError("XOR near gate: no cut gives %.4f of the area (%.4f at x = %d)" % (target, frac(x), x))
        name = "stoicell__kitnear%02d_1" % int(round(100 * f))
        gds = kit_copy(kit, name, d, keep=kdb.Region(kdb.Box(x, -10 * hd, 10 * wd, 10 * hd)))
        res = compare(kit, gds, name, w, h)
        v = verdict(res)
        if v != want:
            raise FlowError("XOR near gate: %s (XOR %.4f of the combined area, NEAR %.2f) is %s, must be %s" % (
                name, res[0][2] if res else 1, NEAR, v, want))
        print("XOR near gate: %s (%s cut left of x = %.3f um, XOR %.2f %% of the combined area): %s as it must be"
              % (name, COPY_SRC, x * kit.dbu, 100 * res[0][2], v))


def main(argv):
    t0 = time.time()
    try:
        flow.need_env()
        figs = os.path.join(W, "results.json")
        if os.path.exists(figs):         # written again only by a full passing run
            os.remove(figs)
        cl = argv[1:] or flow.cells()
        kit = Kit()
        selftest(kit)
        bad = []
        closest = []
        for c in cl:
            d = os.path.join(W, "cells", c)
            flow.build(c, out=d)
            w, h = size_of_built(c, d)
            res = compare(kit, os.path.join(d, c + ".gds"), c, w, h)
            v = verdict(res)
            if not res:
                print("XOR %s (%.2f x %.2f): no kit hd cell of this size" % (c, w, h))
                continue
            k, o, frac, _ = res[0]
            closest.append((frac, c, k, o))
            print("XOR %s (%.2f x %.2f): %d kit cells of this size x 4 orientations; closest %s %s, "
                  "XOR %.1f %% of the combined area: %s" % (c, w, h, len(res) // 4, k, o, 100 * frac, v))
            if v != "distinct":
                bad.append("%s is %s to %s (%s)" % (c, v, k, o))
        if bad:
            raise FlowError("XOR FAIL: " + "; ".join(bad))
        print("XOR PASS: %d Stoicell cells, none equal or near (< %.0f %%) to a kit hd cell of the same size"
              % (len(cl), 100 * NEAR))
        if not argv[1:] and closest:          # the figures of a full passing run, for block/figures.py
            f, c, k, o = min(closest)
            flow.write_json(figs, {"closest_pct": 100 * f, "cell": c, "kit": k, "orientation": o})
    except FlowError as e:
        flow.die(str(e))
    print("[time] xor: %.1f s" % (time.time() - t0), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
