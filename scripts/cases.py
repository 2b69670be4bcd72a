#!/usr/bin/env python3
"""The checker's cases (../shared/cases/, beside the clone) as make test runs them
(tests/cases/shared_cases.txt).

usage: cases.py check          every case folder is listed, every listed case and file exists, the
                               `limits` stimuli are named in tests/cases/known_limits.txt
       cases.py files KIND     the files of every case of that kind (absolute paths, one a line)
       cases.py cells          the `cells` cases: each cell a cell of every committed Liberty, of
                               the routed block (6_final.v) and of the last passing arc check
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import flow  # noqa: E402
from flow import FlowError, ROOT  # noqa: E402

SHARED = os.path.normpath(os.path.join(ROOT, "..", "shared", "cases"))
LIST = os.path.join(ROOT, "tests", "cases", "shared_cases.txt")
KINDS = ("limits", "seu", "cells", "libdamage", "libdamage-indep", "reports")


def read():
    flow.need_file(LIST, what="shared-case list")
    if not os.path.isdir(SHARED):
        raise FlowError("%s not found: make test runs the checker's cases from ../shared beside the clone"
                        % SHARED)
    out = []
    for n, line in enumerate(open(LIST), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 3 or f[1] not in KINDS:
            raise FlowError("%s:%d: want 'case | %s | files'" % (LIST, n, "|".join(KINDS)))
        files = [os.path.join(SHARED, f[0], x) for x in f[2].split()]
        for p in files:
            flow.need_file(p, what="file of the case %s" % f[0])
        out.append((f[0], f[1], files))
    return out


def check():
    cases = read()
    listed = {c for c, k, f in cases}
    bad = ["%s: a case that no check of make test runs (add it to %s)" % (d, os.path.relpath(LIST, ROOT))
           for d in sorted(os.listdir(SHARED)) if os.path.isdir(os.path.join(SHARED, d)) and d not in listed]
    lim = open(os.path.join(ROOT, "tests", "cases", "known_limits.txt")).read()
    for c, k, files in cases:
        for p in files:
            if k == "limits" and os.path.relpath(p, ROOT) not in lim:
                bad.append("%s: %s is not named in tests/cases/known_limits.txt" % (c, os.path.relpath(p, ROOT)))
        if k == "limits":
            for x in sorted(os.listdir(os.path.join(SHARED, c))):
                if x.endswith(".stim") and os.path.join(SHARED, c, x) not in files:
                    bad.append("%s: %s is not listed" % (c, x))
    if bad:
        raise FlowError("SHARED CASES FAIL: " + "; ".join(bad))
    print("SHARED CASES: %d cases, each run by make test (%s)" % (
        len(cases), ", ".join("%s: %s" % (c, k) for c, k, f in cases)))


def cells():
    libs = [os.path.join(ROOT, "char", "lib", "stoicell__%s.lib" % v)
            for v in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")]
    final = os.path.join(flow.BUILD, "block", "results", "sky130hd", "stoicell_chain", "base", "6_final.v")
    record = os.path.join(flow.BUILD, "char", "check_arc", "passed.txt")
    for p, what in ((final, "routed block netlist (make block)"), (record, "arc check record (char/check_arc.py)")):
        flow.need_file(p, what=what)
    net = open(final).read()
    arcs = set(tuple(l.split()) for l in open(record) if l.strip())
    bad, n = [], 0
    for c, k, files in read():
        if k != "cells":
            continue
        for p in files:
            for line in open(p):
                cell = line.split("#")[0].strip()
                if not cell:
                    continue
                n += 1
                if not os.path.isfile(os.path.join(ROOT, "cells", cell, cell + ".tcl")):
                    bad.append("%s: no cells/%s" % (c, cell))
                    continue
                for lib in libs:
                    if not re.search(r'^    cell \("%s"\)' % re.escape(cell), open(lib).read(), re.M):
                        bad.append("%s: %s is not a cell of %s" % (c, cell, os.path.relpath(lib, ROOT)))
                if not re.search(r"^\s*%s\s+\S+\s*\(" % re.escape(cell), net, re.M):
                    bad.append("%s: %s is not in the routed block" % (c, cell))
                for k2 in ("tt", "ss", "ff"):
                    if (k2, cell) not in arcs:
                        bad.append("%s: %s has no re-simulated arc at %s" % (c, cell, k2))
    if bad:
        raise FlowError("SHARED CASES FAIL: " + "; ".join(bad))
    print("SHARED CASES cells: %d cells, each in the tt, ss and ff Liberty, the routed block and the arc check" % n)


def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "check":
            check()
        elif len(argv) == 3 and argv[1] == "files" and argv[2] in KINDS:
            for c, k, files in read():
                if k == argv[2]:
                    print("\n".join(files))
        elif len(argv) == 2 and argv[1] == "cells":
            cells()
        else:
            print(__doc__)
            return 2
    except FlowError as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
