#!/usr/bin/env python3
"""Verilog specify delays from the tt Liberty (char/lib/stoicell__tt_025C_1v80.lib).

The numbers inside each cells/<cell>/<cell>.v specify block are rewritten in place; every other
character of the file is kept. Values: the Liberty tables interpolated at the report point
(input slew 0.05 ns, load 0.005 pF):
  (A => Y) = (rise, fall)            cell_rise / cell_fall of the arc A -> Y
  (posedge CLK => (Q +: D)) = (r, f) the CLK -> Q arc (the edge keyword must match the Liberty
                                     timing_type rising_edge / falling_edge)
  $setup(D, posedge CLK, t)          the larger of setup rise/fall (CLK and D slew 0.05 ns)
  $hold(posedge CLK, D, t)           the larger of hold rise/fall, at least 0 (a Verilog $hold
                                     limit cannot be negative)
usage: specify.py [--check] [CELLS]   --check: change nothing, fail if a number differs; then
                                      every number of each block moved 1 ps in a copy must be seen
A statement of a specify block that is none of the three forms above stops the run.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402
import libparse  # noqa: E402
import cellspec  # noqa: E402

LIB = os.path.join(HERE, "lib", "stoicell__tt_025C_1v80.lib")
SLEW, LOAD = 0.05, 0.005

PATH = re.compile(r"^(\s*)\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[+-]?\*?=>\s*\(?\s*(\w+)[^)]*\)?\s*\)\s*=\s*"
                  r"\(\s*([-\d.]+)\s*,\s*([-\d.]+)\s*\)\s*;", re.M)
# a timing check may name a notifier after its limit ($setup(D, posedge CLK, 0.150, notifier);)
SETUP = re.compile(r"^(\s*)\$setup\s*\(\s*(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*([-\d.]+)\s*(?:,\s*\w+\s*)?\)\s*;", re.M)
HOLD = re.compile(r"^(\s*)\$hold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(\w+)\s*,\s*([-\d.]+)\s*(?:,\s*\w+\s*)?\)\s*;", re.M)
BLOCK = re.compile(r"^\s*specify\b(.*?)^\s*endspecify\b", re.M | re.S)     # the keywords, not a comment
NUMBER = re.compile(r"\d+\.\d+")


def arc(cell, src, dst, edge):
    p = cell.one("pin", dst)
    if p is None:
        raise FlowError("%s: no pin %s in the Liberty" % (cell.args[0], dst))
    for t in p.sub("timing"):
        if t.attrs.get("related_pin") == src:
            tt = t.attrs.get("timing_type", "combinational")
            if edge:
                want = "rising_edge" if edge == "posedge" else "falling_edge"
                if tt != want:
                    raise FlowError("%s: specify says %s %s, the Liberty %s" % (cell.args[0], edge, src, tt))
            r = libparse.interp(t.one("cell_rise").table(), SLEW, LOAD) if t.one("cell_rise") else None
            f = libparse.interp(t.one("cell_fall").table(), SLEW, LOAD) if t.one("cell_fall") else None
            if r is None and f is None:
                break
            return r if r is not None else f, f if f is not None else r
    raise FlowError("%s: no Liberty arc %s -> %s" % (cell.args[0], src, dst))


def constraint(cell, pin, clk, kind, edge):
    p = cell.one("pin", pin)
    tt = "%s_%s" % (kind, "rising" if edge == "posedge" else "falling")
    for t in (p.sub("timing") if p else []):
        if t.attrs.get("related_pin") == clk and t.attrs.get("timing_type") == tt:
            return max(libparse.interp(t.one(k).table(), SLEW, SLEW) for k in ("rise_constraint", "fall_constraint"))
    raise FlowError("%s: no %s arc %s/%s in the Liberty" % (cell.args[0], tt, pin, clk))


def ns(x):
    return "%.3f" % max(0.0, x)


def rewrite(text, cell):
    blocks = list(BLOCK.finditer(text))
    if len(blocks) != 1:
        raise FlowError("%s: %d specify blocks" % (cell.args[0], len(blocks)))
    b = blocks[0]
    body = b.group(1)
    def path(m):
        r, f = arc(cell, m.group(3), m.group(4), m.group(2))
        g = m.group(0)
        o = m.start(0)
        return g[:m.start(5) - o] + ns(r) + g[m.end(5) - o:m.start(6) - o] + ns(f) + g[m.end(6) - o:]
    body = PATH.sub(path, body)
    body = SETUP.sub(lambda m: m.group(0)[:m.start(5) - m.start(0)] + ns(constraint(
        cell, m.group(2), m.group(4), "setup", m.group(3))) + m.group(0)[m.end(5) - m.start(0):], body)
    body = HOLD.sub(lambda m: m.group(0)[:m.start(5) - m.start(0)] + ns(constraint(
        cell, m.group(4), m.group(3), "hold", m.group(2))) + m.group(0)[m.end(5) - m.start(0):], body)
    n = len(PATH.findall(b.group(1))) + len(SETUP.findall(b.group(1))) + len(HOLD.findall(b.group(1)))
    if n == 0:
        raise FlowError("%s: no path delay in the specify block" % cell.args[0])
    # every statement of the block must be one that is rewritten (and so checked): a form the
    # patterns do not read stops the run instead of keeping its numbers unchecked
    for line in b.group(1).splitlines():
        st = line.strip()
        if st and not st.startswith("//") and not any(p.match(line) for p in (PATH, SETUP, HOLD)):
            raise FlowError("%s: specify statement not understood (its numbers would go unchecked): %s"
                            % (cell.args[0], st))
    return text[:b.start(1)] + body + text[b.end(1):]


def damaged_copies(text, cell):
    """Copies of a model that agrees with the Liberty, each with one specify number moved by 1 ps
    (every number of the block in turn): rewrite() must give back a different text for each."""
    b = BLOCK.search(text)
    missed = []
    nums = list(NUMBER.finditer(b.group(1)))
    for m in nums:
        a, e = b.start(1) + m.start(), b.start(1) + m.end()
        dmg = text[:a] + "%.3f" % (float(m.group(0)) + 0.001) + text[e:]
        if rewrite(dmg, cell) == dmg:
            line = text[:a].count("\n") + 1
            missed.append("line %d" % line)
    return len(nums), missed


def main(argv):
    check = "--check" in argv
    names = [a for a in argv[1:] if not a.startswith("--")]
    try:
        flow.need_file(LIB, what="tt Liberty (char/liberty.py gen)")
        lib = libparse.read(LIB)
        cells = names or flow.cells()          # every cell of the library: one missing stops the check
        bad = []
        ndmg = 0
        for c in cells:
            lc = lib.one("cell", c)
            if lc is None:
                raise FlowError("%s is not a cell of %s" % (c, os.path.relpath(LIB, ROOT)))
            v = os.path.join(ROOT, "cells", c, c + ".v")
            old = open(v).read()
            new = rewrite(old, lc)
            if check:
                if new != old:
                    bad.append(c)
                    print("%s: specify numbers differ from the tt Liberty" % os.path.relpath(v, ROOT))
                else:
                    k, missed = damaged_copies(old, lc)
                    ndmg += k
                    if missed:
                        bad.append(c)
                        print("%s: a number moved 1 ps is not caught (%s)" % (os.path.relpath(v, ROOT), ", ".join(missed)))
            elif new != old:
                open(v, "w").write(new)
                print("rewrote specify numbers of %s" % os.path.relpath(v, ROOT))
            else:
                print("%s: specify numbers already equal the tt Liberty" % os.path.relpath(v, ROOT))
        if bad:
            raise FlowError("SPECIFY CHECK FAIL: %s" % " ".join(bad))
        if check:
            print("SPECIFY CHECK PASS: %d cells, delays and setup/hold limits equal the tt Liberty at %.2f ns / "
                  "%.3f pF; %d damaged copies (each specify number moved 1 ps) caught" % (len(cells), SLEW, LOAD, ndmg))
    except FlowError as e:
        flow.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
