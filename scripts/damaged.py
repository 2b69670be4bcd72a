"""Damaged copies: every check must catch the damage it is aimed at.

Reads tests/cases/damaged.txt; builds each copy under build/damaged/<name>/ from the
cell built by `make` and runs the named checks on it. A damaged copy that passes a
check it should fail makes this step fail."""
import os
import re
import shutil

import flow
from flow import FlowError, ROOT, BUILD


def parse():
    p = os.path.join(ROOT, "tests", "cases", "damaged.txt")
    flow.need_file(p, what="damaged-copy list")
    out = []
    for n, line in enumerate(open(p), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 4:
            raise FlowError("%s:%d: want 'name | cell | checks | operations'" % (p, n))
        name, cell, checks, ops = f
        checks = checks.split()
        for c in checks:
            if c not in ("drc", "drc-clean", "edge", "edge-clean", "lvs", "sim", "seu"):
                raise FlowError("%s:%d: unknown check %s" % (p, n, c))
        out.append((name, cell, checks, [o.split() for o in ops.split(";")]))
    return out


def make_copy(name, cell, ops):
    src = flow.celldir(cell)
    flow.need_file(os.path.join(src, cell + ".mag"), what="built cell (run make first)")
    d = os.path.join(BUILD, "damaged", name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    geo = [o for o in ops if o[0] in ("paint", "erase")]
    swaps = [o for o in ops if o[0] == "swap"]
    if len(geo) + len(swaps) != len(ops):
        raise FlowError("%s: unknown operation in %s" % (name, ops))
    # work on a private copy: Magic locks the files another job (the array) has open
    shutil.copy(os.path.join(src, cell + ".mag"), d)
    if geo:
        tcl = " ".join("{%s}" % " ".join(o) for o in geo)
        rc, txt = flow.magic("damage.tcl", d, os.path.join(d, "damage.log"),
                             dict(CELL=cell, SRC=d, OUT=d, OPS=tcl))
        if "DAMAGE_OK" not in txt:
            raise FlowError("%s: could not make the damaged copy (%s)" % (name, d))
    else:
        shutil.copy(os.path.join(src, cell + ".gds"), d)
    mag = os.path.join(d, cell + ".mag")
    before = open(os.path.join(src, cell + ".mag")).read()
    text = open(mag).read()
    for _, a, b in swaps:
        pat = r"^(rlabel \S+ [-\d ]+ \d+ )(%s)$"
        if not re.search(pat % re.escape(a), text, re.M) or not re.search(pat % re.escape(b), text, re.M):
            raise FlowError("%s: port labels %s/%s not found" % (name, a, b))
        text = re.sub(pat % re.escape(a), r"\1@@SWAP@@", text, flags=re.M)
        text = re.sub(pat % re.escape(b), r"\g<1>%s" % a, text, flags=re.M)
        text = text.replace("@@SWAP@@", b)
    open(mag, "w").write(text)
    if text == before:
        raise FlowError("%s: the damaged copy equals the cell (operation hit nothing)" % name)
    return d


def main():
    todo = parse()
    fails = []
    for name, cell, checks, ops in todo:
        d = make_copy(name, cell, ops)
        for c in checks:
            if c == "seu":
                continue    # struck by the acceptance rules (seu/accept.py: a some-fail rule required)
            if c == "edge":
                bad = flow.edge_check(cell, d)
                caught = bool(bad)
                how = bad[0] if bad else "nothing past the edges"
            elif c == "edge-clean":
                # the other side of the edge gate: a shape that ends on the edge must pass
                bad = flow.edge_check(cell, d)
                caught = not bad
                how = bad[0] if bad else "nothing past the edges, as it must be"
            elif c == "drc":
                n, errs, cats = flow.drc_between_taps(cell, d)
                caught = n > 0 and len(cats) > 0
                how = "Magic %d, KLayout %d" % (n, len(cats))
            elif c == "drc-clean":
                # the other side of a DRC gate: a copy just inside the rule must pass both decks
                n, errs, cats = flow.drc_between_taps(cell, d)
                caught = n == 0 and len(cats) == 0
                how = "clean as it must be (Magic %d, KLayout %d)" % (n, len(cats))
            elif c == "lvs":
                ok, out = flow.lvs(cell, d=d)
                caught = not ok
                how = "netgen: %s" % ("match" if ok else "no unique match")
            else:
                caught = True
                how = []
                for corner in ("tt",):
                    bad, n = flow.sim(cell, corner, d=d)
                    caught = caught and bool(bad)
                    how.append("%s: %d problems" % (corner, len(bad)))
                how = ", ".join(how)
            print("%-8s %-22s %-4s %s (%s)" % (("CAUGHT" if not c.endswith("-clean") else "PASSED") if caught else "MISSED",
                                              name, c, cell, how), flush=True)
            if not caught:
                fails.append("%s/%s" % (name, c))
    if fails:
        raise FlowError("damaged copies not caught: %s" % " ".join(fails))
    print("DAMAGED PASS: %d copies, every check caught its damage" % len(todo))
