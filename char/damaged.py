#!/usr/bin/env python3
"""Damaged copies of the Liberty and LEF views (tests/cases/char_damaged.txt): each must be caught
by the named check (arc: check_arc.py re-simulation; lef: lef.py check; sta: liberty.py sta;
compare: liberty.py compare, the subset regeneration of make test, on that cell; timing:
timing.py --check, the flip-flop bench against the Liberty; func: libfunc.py, the Liberty logic
against the Verilog model; any: each of sta, func, arc, compare, timing in turn until one catches
it). check@corner damages that corner's Liberty (tt when not given).

usage: damaged.py                 the list tests/cases/char_damaged.txt
       damaged.py [--only CHECK] CASE.txt ...
                                  a checker's case (file | cell | change in words), each line
                                  caught by any of the Liberty checks (or by CHECK: `--only arc`,
                                  the independent re-simulation, for damages that a regeneration
                                  by the characterization code itself would not see)"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402
import cellspec  # noqa: E402

CORNER_NAME = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


def cell_block(txt, cell):
    a = txt.index('    cell ("%s")' % cell)
    b = txt.find("\n    cell (", a + 1)
    return a, (len(txt) if b < 0 else b)


def halve(txt, cell):
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    m = re.search(r'cell_rise \("delay_5x5"\) \{.*?values\((.*?)\);', blk, re.S)
    if not m:
        raise FlowError("%s: no cell_rise table" % cell)
    half = re.sub(r"-?\d+\.\d+", lambda n: "%.6f" % (float(n.group(0)) / 2), m.group(1))
    blk = blk[:m.start(1)] + half + blk[m.end(1):]
    return txt[:a] + blk + txt[b:]


def nudge(txt, cell):
    """The first cell_rise table's entry at the report point (row 2, column 3: 0.05 ns, 5 fF) raised
    by 1 ps: a change the regenerated subset must see."""
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    m = re.search(r'cell_rise \("delay_5x5"\) \{.*?values\((.*?)\);', blk, re.S)
    if not m:
        raise FlowError("%s: no cell_rise table" % cell)
    rows = m.group(1).split("\\\n")
    nums = list(re.finditer(r"-?\d+\.\d+", rows[1]))
    n = nums[2]
    rows[1] = rows[1][:n.start()] + "%.6f" % (float(n.group(0)) + 0.001) + rows[1][n.end():]
    blk = blk[:m.start(1)] + "\\\n".join(rows) + blk[m.end(1):]
    return txt[:a] + blk + txt[b:]


def scale3(txt, cell):
    """The cell's cell_rise tables 3 % slower (every entry x 1.03): beyond the 2 % agreement that
    timing.py --check requires between the Liberty and the flip-flop bench."""
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    def one(m):
        vals = re.sub(r"-?\d+\.\d+", lambda n: "%.6f" % (float(n.group(0)) * 1.03), m.group(1))
        return m.group(0).replace(m.group(1), vals)
    blk2 = re.sub(r'cell_rise \("delay_5x5"\) \{.*?values\((.*?)\);', one, blk, flags=re.S)
    if blk2 == blk:
        raise FlowError("%s: no cell_rise table" % cell)
    return txt[:a] + blk2 + txt[b:]


def halve_tables(txt, cell, kinds="cell_rise,cell_fall"):
    """Every value of the cell's delay tables of the named kinds halved (every arc)."""
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    def one(m):
        vals = re.sub(r"-?\d+\.\d+", lambda n: "%.6f" % (float(n.group(0)) / 2), m.group(2))
        return m.group(1) + vals
    pat = r'((?:%s) \("[^"]*"\) \{.*?values\()(.*?)(?=\);)' % "|".join(kinds.split(","))
    blk2 = re.sub(pat, one, blk, flags=re.S)
    if blk2 == blk:
        raise FlowError("%s: no %s table" % (cell, kinds))
    return txt[:a] + blk2 + txt[b:]


def set_function(txt, cell, pin, new):
    """The output pin's function (or state_function) replaced by NEW."""
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    m = re.search(r'(pin \("%s"\) \{[^{}]*?(?:state_)?function : ")([^"]*)(")' % re.escape(pin), blk, re.S)
    if not m:
        raise FlowError("%s: no function on pin %s" % (cell, pin))
    if m.group(2) == new:
        raise FlowError("%s: pin %s already has function %s" % (cell, pin, new))
    blk = blk[:m.start(2)] + new + blk[m.end(2):]
    return txt[:a] + blk + txt[b:]


def flip_edge(txt, cell):
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    if "rising_edge" in blk:
        blk2 = blk.replace("timing_type : rising_edge;", "timing_type : falling_edge;")
    else:
        blk2 = blk.replace("timing_type : falling_edge;", "timing_type : rising_edge;")
    if blk2 == blk:
        raise FlowError("%s: no edge arc to flip" % cell)
    return txt[:a] + blk2 + txt[b:]


def flip_sense(txt, cell):
    """The first unate arc of the cell typed with the other sense."""
    a, b = cell_block(txt, cell)
    blk = txt[a:b]
    m = re.search(r"timing_sense : (positive|negative)_unate;", blk)
    if not m:
        raise FlowError("%s: no unate arc to flip" % cell)
    other = "negative" if m.group(1) == "positive" else "positive"
    blk = blk[:m.start(1)] + other + blk[m.end(1):]
    return txt[:a] + blk + txt[b:]


def set_attr(txt, a, b, name, value, where):
    """The first simple attribute `name` in txt[a:b] set to value."""
    m = re.search(r"^\s*%s\s*:\s*([^;]*);" % re.escape(name), txt[a:b], re.M)
    if not m:
        raise FlowError("no attribute %s in %s" % (name, where))
    return txt[:a + m.start(1)] + value + txt[a + m.end(1):]


def lib_attr(txt, cell, name, value):
    """A simple attribute of the library header (before the first cell) set to value."""
    return set_attr(txt, 0, txt.index("\n    cell ("), name, value, "the library header")


def cell_attr(txt, cell, name, value):
    """The first simple attribute `name` of the cell's block set to value."""
    a, b = cell_block(txt, cell)
    return set_attr(txt, a, b, name, value, cell)


def voltage_map(txt, cell, name, value):
    """The library's voltage_map of one supply set to value."""
    m = re.search(r'voltage_map \("%s", ([-\d.]+)\);' % re.escape(name), txt)
    if not m:
        raise FlowError("no voltage_map %s" % name)
    return txt[:m.start(1)] + value + txt[m.end(1):]


def swap_template_vars(txt, cell, name):
    """variable_1 and variable_2 of a table template swapped (the axes read the other way round)."""
    m = re.search(r'_template \("%s"\) \{\s*variable_1 : (\w+);\s*variable_2 : (\w+);' % re.escape(name), txt)
    if not m:
        raise FlowError("no two-variable template %s" % name)
    return txt[:m.start(1)] + m.group(2) + txt[m.end(1):m.start(2)] + m.group(1) + txt[m.end(2):]


def move_pin(txt, pin, dx, dy):
    m = re.search(r"  PIN %s\n.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;" % re.escape(pin), txt, re.S)
    if not m:
        raise FlowError("no pin %s in the LEF" % pin)
    r = [float(m.group(k)) for k in range(1, 5)]
    new = "RECT %.3f %.3f %.3f %.3f ;" % (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)
    s = m.start(1) - len("RECT ")
    return txt[:s] + new + txt[m.end(4) + 2:]


def reason(check, cell, out, corner="tt"):
    """A damaged copy must be caught for its own damage, not for something else that fails too:
    None when the output blames the damaged cell and nothing else, else why not."""
    lines = out.splitlines()
    if check == "compare":
        diff = [l for l in lines if l.startswith("  %s line " % cell)]
        other = [l for l in lines if l.endswith("differs from the regenerated subset:")
                 and not l.startswith("%s %s " % (cell, corner))]
        other += [l for l in lines if l.startswith("ERROR") and "LIBERTY COMPARE FAIL" not in l]
        if not diff or other:
            return "expected differing lines of %s at %s only, got %d (%s)" % (
                cell, corner, len(diff), " | ".join((diff + other)[:3]))
    elif check == "timing":
        fail = [l for l in lines if l.startswith("TIMING FAIL")]
        if not fail or any(" %s:" % cell not in l for l in fail):
            return "expected only %s's CLK->Q to disagree, got: %s" % (cell, " | ".join(fail) or "no TIMING FAIL line")
        if not any(l.startswith("ERROR: TIMING CHECK FAIL (1 problems)") for l in lines):
            return "expected exactly one problem (%s's Liberty CLK->Q), got: %s" % (
                cell, " | ".join(l for l in lines if l.startswith("ERROR")))
    elif check == "arc":
        fail = [l for l in lines if l.startswith("ARC FAIL")]
        if not fail or any(" %s " % cell not in l for l in fail):
            return "expected only %s's arcs to disagree, got: %s" % (cell, " | ".join(fail) or "no ARC FAIL line")
    elif check == "func":
        fail = [l for l in lines if "rows differ" in l]
        if not fail or any(" %s row " % cell not in l for l in fail):
            return "expected only %s's logic to differ, got: %s" % (cell, " | ".join(fail) or "no differing row")
    return None


def run(cmd):
    p = subprocess.run([sys.executable] + cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


OPS = {"halve": halve, "flip_edge": flip_edge, "flip_sense": flip_sense, "lib_attr": lib_attr,
       "cell_attr": cell_attr, "swap_template_vars": swap_template_vars, "voltage_map": voltage_map, "nudge": nudge, "scale3": scale3,
       "halve_tables": halve_tables, "function": set_function,
       "words": lambda txt, cell, *what: apply_words(txt, cell, " ".join(what))}
LIB_CHECKS = ("sta", "func", "arc", "compare", "timing")


def lib_cmd(check, cell, corner, path):
    return {"arc": ["char/check_arc.py", "--lib", path, "--corner", corner, cell],
            "sta": ["char/liberty.py", "sta", path],
            "func": ["char/libfunc.py", "--lib", path, cell],
            "compare": ["char/liberty.py", "compare", "--corners", corner, "--cells", cell,
                        "--jobs", "1", "--lib", path],
            "timing": ["char/timing.py", "--check", "--lib", "%s=%s" % (corner, path)]}[check]


def read_list(lst):
    """name | cell | check[@corner] | op args"""
    out = []
    for n, line in enumerate(open(lst), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = [x.strip() for x in line.split("|", 3)]       # an operation may hold '|' (a function)
        if len(f) != 4:
            raise FlowError("%s:%d: want 'name | cell | check[@corner] | operation'" % (lst, n))
        name, cell, check, op = f
        check, _, corner = check.partition("@")
        corner = corner or "tt"
        if corner not in CORNER_NAME or check not in LIB_CHECKS + ("lef", "lef-clean", "any"):
            raise FlowError("%s:%d: unknown check or corner %s" % (lst, n, f[2]))
        if not check.startswith("lef") and op.split()[0] not in OPS:
            raise FlowError("%s:%d: unknown operation %s" % (lst, n, op))
        out.append((name, cell, check, corner, op.split()))
    return out


# ---------------------------------------------------------------- a checker's case, in words
def children(txt, a, b):
    """The groups directly inside txt[a:b]: (header, start of body, end of body) (our writer's
    layout: 'header {' ... matching '}')."""
    out, i = [], a
    while True:
        m = re.compile(r"([A-Za-z_]+ \([^()]*\)) \{").search(txt, i, b)
        if not m:
            return out
        depth, k = 1, m.end()
        while depth:
            c = txt[k]
            depth += (c == "{") - (c == "}")
            k += 1
        out.append((m.group(1), m.end(), k - 1))
        i = k


def find_groups(txt, a, b, path):
    """Spans (start, end of body) of the groups reached by path: a list of (header regex, body
    regex or None) from the cell block down."""
    spans = [(a, b)]
    for head, body in path:
        nxt = []
        for x, y in spans:
            for h, s2, e2 in children(txt, x, y):
                if re.fullmatch(head, h) and (body is None or re.search(body, txt[s2:e2])):
                    nxt.append((s2, e2))
        spans = nxt
    return spans


def table_spans(txt, cell, arc, kinds, timing_type=None):
    """(start, end) of the values(...) text of every table of the cell of the given kinds; arc =
    (related pin, pin) to keep one arc's tables only (timing and internal power), timing_type to
    keep one timing group."""
    a, b = cell_block(txt, cell)
    _, a, b = children(txt, a, b)[0]          # the cell group's body
    groups = []
    for pin_head in (r'pin \("%s"\)' % re.escape(arc[1]) if arc else r'pin \("[^"]+"\)',):
        for g in ("timing", "internal_power"):
            body = None
            if arc:
                body = r'related_pin : "%s";' % re.escape(arc[0])
            if timing_type:
                body = r"timing_type : %s;" % re.escape(timing_type)
                if g != "timing":
                    continue
            groups += find_groups(txt, a, b, [(pin_head, None), (r"%s \(\)" % g, body)])
    out = []
    for x, y in groups:
        for h, s2, e2 in children(txt, x, y):
            if h.split(" ")[0] in kinds:
                m = re.search(r"values ?\((.*?)\);", txt[s2:e2], re.S)
                out.append((h.split(" ")[0], s2 + m.start(1), s2 + m.end(1), txt[s2:e2]))
    return out


def entry_index(body, name, value):
    """Index of value in the table's index_N (Liberty units), or an error."""
    m = re.search(r'%s\("([^"]*)"\)' % name, body)
    if not m:
        raise FlowError("the table has no %s" % name)
    vals = [float(x) for x in m.group(1).split(",")]
    for k, v in enumerate(vals):
        if abs(v - value) < 1e-9:
            return k
    raise FlowError("%g is not in %s %s" % (value, name, vals))


def scale_values(txt, spans, factor, entry=None):
    """Every number of each values(...) span times factor, or only the entry (row, column)."""
    for kind, a, b, body in sorted(spans, key=lambda x: -x[1]):
        if entry is None:
            new = re.sub(r"-?\d+\.\d+", lambda n: "%.6f" % (float(n.group(0)) * factor), txt[a:b])
        else:
            i = entry_index(body, "index_1", entry[0])
            j = entry_index(body, "index_2", entry[1]) if entry[1] is not None else 0
            rows = txt[a:b].split("\\\n")
            nums = list(re.finditer(r"-?\d+\.\d+", rows[i]))
            n = nums[j]
            rows[i] = rows[i][:n.start()] + "%.6f" % (float(n.group(0)) * factor) + rows[i][n.end():]
            new = "\\\n".join(rows)
        txt = txt[:a] + new + txt[b:]
    return txt


FACTOR = {"halved": 0.5, "doubled": 2.0}
KINDS = r"cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint|rise_power|fall_power"


def apply_words(txt, cell, what):
    """A damage given in words (a checker's case) applied to the cell's block; a sentence this
    reader does not understand stops the run."""
    fac = [FACTOR[w] for w in FACTOR if re.search(r"\b%s\b" % w, what)]
    arc = re.search(r"\b(\w+) ?-> ?(\w+)\b", what)
    arc = (arc.group(1), arc.group(2)) if arc else None
    m = re.search(r'pin (\w+) (?:state_)?function "([^"]*)" replaced by "([^"]*)"', what)
    if m:
        return set_function(txt, cell, m.group(1), m.group(3))
    m = re.search(r"\b((?:setup|hold)_(?:rising|falling)) and ((?:setup|hold)_(?:rising|falling)) constraint tables swapped", what)
    if m:
        a, b = [table_spans(txt, cell, None, ("rise_constraint", "fall_constraint"), t) for t in m.groups()]
        if len(a) != 2 or len(b) != 2:
            raise FlowError("%s: no %s / %s tables to swap" % (cell, m.group(1), m.group(2)))
        a, b = sorted(a, key=lambda x: x[0]), sorted(b, key=lambda x: x[0])     # rise with rise
        repl = sorted([(x[1], x[2], txt[y[1]:y[2]]) for x, y in zip(a, b)] +
                      [(y[1], y[2], txt[x[1]:x[2]]) for x, y in zip(a, b)], reverse=True)
        for s0, e0, new in repl:
            txt = txt[:s0] + new + txt[e0:]
        return txt
    if re.search(r"min_pulse_width rise_constraint and fall_constraint values swapped", what):
        sp = sorted(table_spans(txt, cell, None, ("rise_constraint", "fall_constraint"), "min_pulse_width"),
                    key=lambda x: x[1])
        if len(sp) != 2:
            raise FlowError("%s: no min_pulse_width pair" % cell)
        (k1, a1, b1, _), (k2, a2, b2, _) = sp
        v1, v2 = txt[a1:b1], txt[a2:b2]
        return txt[:a1] + v2 + txt[b1:a2] + v1 + txt[b2:]
    if len(fac) != 1:
        raise FlowError("cannot read the damage %r (no 'halved' or 'doubled')" % what)
    f = fac[0]
    if re.search(r"\bevery leakage_power value\b", what):
        a, b = cell_block(txt, cell)
        blk = re.sub(r"(leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : )(-?\d+\.\d+)",
                     lambda n: n.group(1) + "%.6f" % (float(n.group(2)) * f), txt[a:b])
        return txt[:a] + blk + txt[b:]
    if re.search(r"\bevery input pin capacitance\b", what):
        a, b = cell_block(txt, cell)
        blk = txt[a:b]
        def pin(m):
            body = m.group(0)
            if "direction : input;" not in body:
                return body
            return re.sub(r"((?:rise_|fall_)?capacitance : )(-?\d+\.\d+)",
                          lambda n: n.group(1) + "%.6f" % (float(n.group(2)) * f), body)
        blk = re.sub(r'pin \("[^"]+"\) \{\n\s*direction : \w+;.*?(?=\n\s*(?:internal_power|timing|\}))', pin, blk, flags=re.S)
        return txt[:a] + blk + txt[b:]
    kinds = tuple(re.findall(r"\b(%s)\b" % KINDS, what))
    if not kinds:
        raise FlowError("cannot read the damage %r (no table kind)" % what)
    tt = re.search(r"\b((?:setup|hold)_(?:rising|falling)|min_pulse_width)\b", what)
    spans = table_spans(txt, cell, arc, kinds, tt.group(1) if tt else None)
    if not spans:
        raise FlowError("%s: no %s table for %r" % (cell, "/".join(kinds), what))
    m = re.search(r"at (?:input|CLK) slew ([\d.]+) ns, (?:load ([\d.]+) fF|D slew ([\d.]+) ns)", what)
    if m:
        second = float(m.group(2)) / 1000 if m.group(2) else float(m.group(3))
        return scale_values(txt, spans, f, (float(m.group(1)), second))
    if re.search(r"\bentry\b", what):
        raise FlowError("cannot read which entry in %r" % what)
    return scale_values(txt, spans, f)


def read_case(path, only=None):
    """A checker's case (file | cell | what is changed, in words) as damaged copies caught by any
    of make test's Liberty checks (only: by that one); a line this reader does not understand
    stops the run."""
    out = []
    files = {"stoicell__%s.lib" % v: k for k, v in CORNER_NAME.items()}
    for n, line in enumerate(open(path), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 3 or f[0] not in files:
            raise FlowError("%s:%d: want 'stoicell__<corner>.lib | cell | change'" % (path, n))
        lib, cell, what = f
        out.append(("%s_%d" % (os.path.basename(os.path.dirname(path)), n), cell, only or "any", files[lib],
                    ["words", what]))
    return out


def main(argv):
    t0 = time.time()
    d = os.path.join(ROOT, "build", "char", "damaged")
    os.makedirs(d, exist_ok=True)
    fails = []
    n = 0
    try:
        todo = []
        cases = [a for a in argv[1:]]
        only = None
        if cases[:1] == ["--only"]:
            only, cases = cases[1], cases[2:]
            if only not in LIB_CHECKS:
                raise FlowError("--only: one of %s" % " ".join(LIB_CHECKS))
        if cases:
            for c in cases:
                flow.need_file(c, what="damaged-Liberty case")
                todo += read_case(c, only)
        else:
            todo = read_list(os.path.join(ROOT, "tests", "cases", "char_damaged.txt"))
        for name, cell, check, corner, op in todo:
            lib = os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[corner])
            flow.need_file(lib, what="%s Liberty" % corner)
            if cell == "FIRST_FF":
                ffs = [c for c in cellspec.stim_cells() if cellspec.clock_edge(c)
                       and '    cell ("%s")' % c in open(lib).read()]
                if not ffs:
                    raise FlowError("%s: no flip-flop in %s" % (name, lib))
                cell = ffs[0]
            n += 1
            if check.startswith("lef"):
                _, pin, dx, dy = op
                src = os.path.join(ROOT, "cells", cell, cell + ".lef")
                flow.need_file(src, what="committed LEF")
                path = os.path.join(d, name + ".lef")
                new = move_pin(open(src).read(), pin, float(dx), float(dy))
                open(path, "w").write(new)
                bd = os.path.join(d, "build_" + cell)
                flow.build(cell, out=bd)
                tries = [("lef", ["char/lef.py", "check", path, os.path.join(bd, cell + ".gds"), cell])]
            else:
                txt = open(lib).read()
                new = OPS[op[0]](txt, cell, *op[1:])
                if new == txt:
                    raise FlowError("%s: the damaged copy equals the original" % name)
                path = os.path.join(d, name + ".lib")
                open(path, "w").write(new)
                tries = [(k, lib_cmd(k, cell, corner, path)) for k in (LIB_CHECKS if check == "any" else [check])]
            if check == "lef-clean":
                # the other side of the gate: a copy just inside it (a pin rectangle moved but still
                # on its li1) must pass the geometric check
                rc, out = run(tries[0][1])
                if rc != 0:
                    fails.append(name)
                    print("DAMAGED %s: REJECTED by the lef check, must pass: %s" % (name, out.strip().splitlines()[-1:]))
                else:
                    print("DAMAGED %s: passed the lef check, as it must (still on its li1)" % name, flush=True)
                continue
            caught = None
            for k, cmd in tries:
                rc, out = run(cmd)
                last = [l for l in out.splitlines() if l.strip() and not l.startswith("[time]")][-3:]
                if rc == 0:
                    continue
                why = reason(k, cell, out, corner)
                if why:
                    fails.append(name)
                    print("DAMAGED %s: %s failed for another reason than the damage: %s" % (name, k, why))
                    caught = "wrong"
                    break
                caught = "%s: %s" % (k, " | ".join(last))
                break
            if caught is None:
                fails.append(name)
                print("DAMAGED %s: NOT CAUGHT by %s" % (name, " ".join(k for k, c in tries)))
            elif caught != "wrong":
                print("DAMAGED %s: caught by %s" % (name, caught), flush=True)
        if fails:
            raise FlowError("CHAR DAMAGED FAIL: not caught: %s" % " ".join(fails))
        print("CHAR DAMAGED PASS: %d damaged copies, each caught" % n)
    except FlowError as e:
        flow.die(str(e))
    print("[time] char damaged: %.1f s" % (time.time() - t0))


if __name__ == "__main__":
    main(sys.argv)
