"""What a cell is, read from the project's own files (nothing per cell is typed here):

- pins from tests/cases/<cell>.stim (inputs:, outputs:);
- a flip-flop when tests/cases/<cell>.seu names an edge, or the Verilog model clocks on
  posedge/negedge CLK (edge from there); its pins must be CLK, D and Q;
- otherwise the function comes from the Verilog model (cells/<cell>/<cell>.v, run by iverilog on
  the stimulus): for every input combination the stimulus visits, the output is either a
  constant (driven) or equal to its previous value on every visit and seen with both values
  (held: the cell keeps state). A cell with no held combination is combinational (a Liberty
  `function`); otherwise a Liberty `statetable` per output.
- two inputs complementary in every vector (e.g. CK/CKN) are a pair: they switch together.
"""
import itertools
import os
import re

from bench import flow, FlowError, ROOT


class Spec:
    pass


def clock_edge(cell):
    seu = os.path.join(ROOT, "tests", "cases", cell + ".seu")
    if os.path.isfile(seu):
        for line in open(seu):
            m = re.match(r"\s*edge:\s*(rising|falling)", line)
            if m:
                return m.group(1)
    v = os.path.join(ROOT, "cells", cell, cell + ".v")
    if os.path.isfile(v):
        txt = re.sub(r"//.*", "", open(v).read())
        m = re.search(r"always\s*@\s*\(\s*(posedge|negedge)\s+CLK\s*\)", txt)
        if m:
            return "rising" if m.group(1) == "posedge" else "falling"
    return None


def stim_cells():
    d = os.path.join(ROOT, "tests", "cases")
    out = []
    for f in sorted(os.listdir(d)):
        if f.endswith(".stim"):
            c = f[:-5]
            if os.path.isfile(os.path.join(ROOT, "cells", c, c + ".tcl")):
                out.append(c)
    return out


def read(cell, workdir):
    ins, outs, period, rows = flow.read_stim(cell)
    s = Spec()
    s.cell = cell
    s.inputs = ins
    s.outputs = outs
    s.edge = clock_edge(cell)
    s.pairs = {}
    if s.edge:
        if sorted(ins) != ["CLK", "D"] or outs != ["Q"]:
            raise FlowError("%s: a flip-flop must have inputs CLK D and output Q (has %s / %s)"
                            % (cell, ins, outs))
        s.kind = "ff"
        return s
    os.makedirs(workdir, exist_ok=True)
    model = flow.verilog_sim(cell, ins, outs, period, rows, workdir, "spec")
    # complementary pairs
    for a, b in itertools.combinations(range(len(ins)), 2):
        if all(r[a] != r[b] for r in rows):
            s.pairs[ins[a]] = ins[b]
            s.pairs[ins[b]] = ins[a]
    table = {}      # combo -> {out: 0/1/'N'}
    seen = {}
    prev = None
    for k, r in enumerate(rows):
        combo = tuple(r)
        vals = {o: model[(k, o)].lower() for o in outs}
        if any(v not in ("0", "1") for v in vals.values()):
            prev = None
            continue
        vals = {o: int(v) for o, v in vals.items()}
        seen.setdefault(combo, []).append((prev, vals))
        prev = vals
    for combo, visits in seen.items():
        ent = {}
        for o in outs:
            got = set(v[o] for _, v in visits)
            if len(got) == 1:
                # constant; a hold combination seen with one value only would be wrong here:
                # a constant that equals the previous value on every visit is ambiguous
                ent[o] = got.pop()
            else:
                if all(p is not None and p[o] == v[o] for p, v in visits):
                    ent[o] = "N"
                else:
                    raise FlowError("%s: output %s takes both values for inputs %s and does not "
                                    "simply hold" % (cell, o, combo))
        table[combo] = ent
    s.table = table
    s.kind = "state" if any(v == "N" for e in table.values() for v in e.values()) else "comb"
    if s.kind == "comb" and len(table) != 2 ** len(ins):
        raise FlowError("%s: the stimulus visits %d of %d input combinations"
                        % (cell, len(table), 2 ** len(ins)))
    s.transitions = set()
    for a, b in zip(rows, rows[1:]):
        s.transitions.add((tuple(a), tuple(b)))
    return s


# ---------------------------------------------------------------- state graph
def next_state(spec, combo, state):
    ent = spec.table[combo]
    return tuple(state[i] if ent[o] == "N" else ent[o] for i, o in enumerate(spec.outputs))


def moves(spec, combo):
    """Single-input changes (a pair switches together) that stay on visited combinations."""
    out = []
    done = set()
    for i, p in enumerate(spec.inputs):
        if p in done:
            continue
        c = list(combo)
        c[i] = 1 - c[i]
        pins = [p]
        if p in spec.pairs:
            j = spec.inputs.index(spec.pairs[p])
            c[j] = 1 - c[j]
            pins.append(spec.pairs[p])
            done.add(spec.pairs[p])
        c = tuple(c)
        if c in spec.table:
            out.append((p, pins, c))
    return out


def reset_combos(spec):
    return sorted(c for c, e in spec.table.items() if all(v != "N" for v in e.values()))


def paths(spec):
    """Shortest path (list of combos, starting at a combination that drives every output) to every
    reachable (combo, state). Deterministic (sorted breadth-first search)."""
    start = reset_combos(spec)
    if not start:
        raise FlowError("%s: no input combination drives every output" % spec.cell)
    best = {}
    frontier = []
    for c in start:
        st = next_state(spec, c, (0,) * len(spec.outputs))
        if (c, st) not in best:
            best[(c, st)] = [c]
            frontier.append((c, st))
    while frontier:
        nxt = []
        for c, st in frontier:
            for p, pins, c2 in moves(spec, c):
                st2 = next_state(spec, c2, st)
                if (c2, st2) not in best:
                    best[(c2, st2)] = best[(c, st)] + [c2]
                    nxt.append((c2, st2))
        frontier = sorted(nxt)
    return best


def arcs(spec):
    """Every (pin, pins switched, from-combo, state, to-combo, output, out-rise) where switching
    the pin changes the output. Sorted."""
    out = []
    for (c, st), path in sorted(paths(spec).items()):
        for p, pins, c2 in moves(spec, c):
            st2 = next_state(spec, c2, st)
            for k, o in enumerate(spec.outputs):
                if st2[k] != st[k]:
                    out.append(dict(pin=p, pins=pins, combo=c, state=st, to=c2, out=o,
                                    in_rise=c2[spec.inputs.index(p)] == 1, out_rise=st2[k] == 1,
                                    path=path))
    return out


def quiet_moves(spec):
    """(pin, path, combo, state, to) where switching the pin changes no output, one per pin and
    direction pair (the first in sorted order): the pin's hidden power and capacitance."""
    got = {}
    for (c, st), path in sorted(paths(spec).items()):
        for p, pins, c2 in moves(spec, c):
            if next_state(spec, c2, st) == st and next_state(spec, c, st) == st:
                if c[spec.inputs.index(p)] == 0 and p not in got:
                    got[p] = dict(pin=p, pins=pins, combo=c, state=st, to=c2, path=path)
    return got


# ---------------------------------------------------------------- Liberty logic
def lib_and(spec, combo, names=None):
    names = names or spec.inputs
    return "&".join(("" if v else "!") + n for n, v in zip(names, combo))


def sop(names, ones):
    """A small sum of products of the minterms `ones` (Quine-McCluskey prime implicants, then a
    greedy cover; deterministic)."""
    n = len(names)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = set(tuple(m) for m in ones)
    primes = set()
    while terms:
        merged = set()
        used = set()
        tl = sorted(terms, key=lambda x: tuple(str(v) for v in x))
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and a[diff[0]] != "-" and b[diff[0]] != "-":
                c = list(a)
                c[diff[0]] = "-"
                merged.add(tuple(c))
                used.add(a)
                used.add(b)
        primes |= terms - used
        terms = merged
    cover = []
    left = set(tuple(m) for m in ones)

    def covers(p, m):
        return all(x == "-" or x == y for x, y in zip(p, m))
    pl = sorted(primes, key=lambda p: (-sum(x == "-" for x in p), tuple(str(v) for v in p)))
    while left:
        p = max(pl, key=lambda p: sum(covers(p, m) for m in left))
        cover.append(p)
        left = set(m for m in left if not covers(p, m))
    parts = []
    for p in cover:
        lits = [("" if v else "!") + nm for nm, v in zip(names, p) if v != "-"]
        parts.append("(" + "&".join(lits) + ")" if len(lits) > 1 else lits[0])
    return "|".join(parts)


def statetable_rows(spec, k):
    """Liberty statetable rows for output k over all input combinations (unvisited: hold)."""
    rows = []
    for combo in itertools.product((0, 1), repeat=len(spec.inputs)):
        e = spec.table.get(combo)
        v = "N" if e is None else e[spec.outputs[k]]
        nxt = {0: "L", 1: "H", "N": "N"}[v]
        rows.append("%s : - : %s" % (" ".join("LH"[x] for x in combo), nxt))
    return rows
