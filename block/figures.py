#!/usr/bin/env python3
"""The routed block's figures in README.md and block/README.md against the run that make test just
made (build/block/results.json from block/run.py, build/xor/results.json from block/xor.py): setup
and hold slack, tap count, rows and widest gap, DRC counts, gate-level cycles and mismatches, the
kit-copy XOR's closest share. A figure the READMEs leave out, or one that differs from the run, fails.

Limits: the slacks within SLACK_TOL of the run (OpenSTA prints them to 1 ps; the README states what
one clean clone read), every other figure equal to the run's as printed (counts exact, the gap to
its printed digits, the XOR share rounded to the printed whole percent).
The gates (each run): every figure moved by one unit of its last printed digit, up and down, must
fail (counts, gap, share); the slacks SLACK_TOL + 1 ps off must fail, SLACK_TOL - 1 ps off must pass.

usage: figures.py
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

SLACK_TOL = 0.005        # ns
BLOCK_RES = os.path.join(flow.BUILD, "block", "results.json")
XOR_RES = os.path.join(flow.BUILD, "xor", "results.json")
NUM = r"(-?\d+(?:\.\d+)?)"

# (file, section start, regex with one group per figure, result keys, kind per figure)
FIGURES = [
    ("README.md", "## Routed block",
     r"setup slack %s ns, hold slack %s ns" % (NUM, NUM), ("setup_slack_ns", "hold_slack_ns"), ("slack", "slack")),
    ("README.md", "## Routed block",
     r"Magic DRC %s, KLayout DRC %s" % (NUM, NUM), ("drc_magic", "drc_klayout"), ("exact", "exact")),
    ("README.md", "## Routed block",
     r"gate-level sim %s cycles %s mismatches" % (NUM, NUM), ("gls_cycles", "gls_mismatches"), ("exact", "exact")),
    ("README.md", "## Routed block",
     r"closest: %s %% of the area differs" % NUM, ("closest_pct",), ("round",)),
    ("block/README.md", "## Results",
     r"setup slack %s ns, hold slack %s ns" % (NUM, NUM), ("setup_slack_ns", "hold_slack_ns"), ("slack", "slack")),
    ("block/README.md", "## Results",
     r"Taps: %s in %s rows, widest gap in a row %s um" % (NUM, NUM, NUM), ("taps", "tap_rows", "tap_gap_um"),
     ("exact", "exact", "round")),
    ("block/README.md", "## Results",
     r"DRC: Magic drc\(full\) %s \(LU rules included\),\s+KLayout %s\." % (NUM, NUM), ("drc_magic", "drc_klayout"),
     ("exact", "exact")),
    ("block/README.md", "## Results",
     r"Gate-level: %s cycles, %s mismatches" % (NUM, NUM), ("gls_cycles", "gls_mismatches"), ("exact", "exact")),
]


def section(txt, head):
    i = txt.find(head)
    if i < 0:
        return None, None
    j = txt.find("\n## ", i + len(head))
    return i, (len(txt) if j < 0 else j)


def ok(kind, printed, value):
    if kind == "slack":
        return abs(float(printed) - value) <= SLACK_TOL + 1e-9
    if kind == "exact":
        return re.fullmatch(r"-?\d+", printed) is not None and int(printed) == value
    dec = len(printed.split(".")[1]) if "." in printed else 0          # "round": to the printed digits
    return printed == "%.*f" % (dec, value)


def problems(texts, res):
    bad = []
    for fn, head, rx, keys, kinds in FIGURES:
        a, b = section(texts[fn], head)
        m = re.search(rx, texts[fn][a:b]) if a is not None else None
        if not m:
            bad.append("%s (%s): no figure '%s'" % (fn, head, rx))
            continue
        for g, key, kind in zip(m.groups(), keys, kinds):
            if key not in res:
                bad.append("%s: no %s in the run's results" % (fn, key))
            elif not ok(kind, g, res[key]):
                bad.append("%s: %s %s, the run gives %s" % (fn, key, g, res[key]))
    return bad


def moved(texts, fn, head, rx, k, delta):
    """texts with the k-th figure of the regex moved by delta (in its own printed digits)."""
    t = texts[fn]
    a, b = section(t, head)
    m = re.search(rx, t[a:b])
    s, e = a + m.start(k + 1), a + m.end(k + 1)
    old = t[s:e]
    dec = len(old.split(".")[1]) if "." in old else 0
    new = "%.*f" % (dec, float(old) + delta)
    out = dict(texts)
    out[fn] = t[:s] + new + t[e:]
    return out, old, new


def gates(texts, res):
    """Each figure one unit of its last printed digit off (up, down) must fail; the slacks
    SLACK_TOL + 1 ps off must fail, SLACK_TOL - 1 ps off must pass."""
    n, bad = 0, []
    for fn, head, rx, keys, kinds in FIGURES:
        a, b = section(texts[fn], head)
        m = re.search(rx, texts[fn][a:b])
        for k, kind in enumerate(kinds):
            g = m.group(k + 1)
            unit = 10 ** -(len(g.split(".")[1]) if "." in g else 0)
            if kind == "slack":
                off = float(g) - res[keys[k]]
                cases = [(s * (SLACK_TOL + 0.001) - off, False) for s in (1, -1)] + \
                        [(s * (SLACK_TOL - 0.001) - off, True) for s in (1, -1)]
            else:
                cases = [(unit, False), (-unit, False)]
            for delta, must in cases:
                t2, old, new = moved(texts, fn, head, rx, k, delta)
                got = not problems(t2, res)
                n += 1
                if got != must:
                    bad.append("%s %s %s -> %s %s" % (fn, keys[k], old, new, "passed, must fail" if got else "failed, must pass"))
    if bad:
        raise FlowError("BLOCK FIGURES gates: " + "; ".join(bad))
    return n


def main():
    try:
        for p, what in ((BLOCK_RES, "routed block results (block/run.py checks)"),
                        (XOR_RES, "kit-copy XOR results (block/xor.py)")):
            flow.need_file(p, what=what)
        res = json.load(open(BLOCK_RES))
        res.update(json.load(open(XOR_RES)))
        texts = {fn: open(os.path.join(ROOT, fn)).read() for fn in ("README.md", "block/README.md")}
        bad = problems(texts, res)
        if bad:
            print("\n".join("BLOCK FIGURES FAIL " + x for x in bad))
            raise FlowError("BLOCK FIGURES FAIL: %d figures of the READMEs differ from the run" % len(bad))
        n = gates(texts, res)
        print("BLOCK FIGURES PASS: %d figures of README.md and block/README.md equal the run (slack %.3f / %.3f ns, "
              "XOR closest %.1f %%); gates: %d copies, each figure one printed unit off fails, the slacks %g ns "
              "+/- 1 ps" % (sum(len(f[3]) for f in FIGURES), res["setup_slack_ns"], res["hold_slack_ns"],
                             res["closest_pct"], n, SLACK_TOL))
    except FlowError as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
