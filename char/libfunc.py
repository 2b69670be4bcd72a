#!/usr/bin/env python3
"""The logic of every cell in every Liberty file against the cell's Verilog model.

The Liberty's own description of a cell (pin `function`, `ff` with `clocked_on` / `next_state`, or
`statetable` with the output's `state_function`) is evaluated here, row by row, on a sequence of
input vectors, and must give the output that iverilog gives on `cells/<cell>/<cell>.v` for the same
rows, wherever the model's output is 0 or 1 (before its first capture both are unknown).
The sequence: the cell's stimulus (tests/cases/<cell>.stim), then a seeded random walk of WALK rows
in which one input changes per row (a complementary pair, such as CK/CKN, switches together, as
the stimulus keeps it); a flip-flop's D never changes on a clock row. A combinational cell is also
checked on every input combination.

usage: libfunc.py [--lib FILE] [CELLS]   default: every committed Liberty file (char/lib/), every
                                          cell of cells/; each must be a cell of each file
"""
import os
import random
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402
import libparse  # noqa: E402

WALK = 300
SEED = 1


# ---------------------------------------------------------------- Liberty boolean expressions
_ETOK = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9\[\]]*|[01]|[!'()&*|+^])")


def _and(a, b):
    if a == 0 or b == 0:
        return 0
    return None if a is None or b is None else 1


def _or(a, b):
    if a == 1 or b == 1:
        return 1
    return None if a is None or b is None else 0


def _xor(a, b):
    return None if a is None or b is None else a ^ b


def _not(a):
    return None if a is None else 1 - a


def evaluate(expr, env):
    """Liberty expression (! and ' not, & * or space and, | + or, ^ xor) with 0 / 1 / None."""
    toks = []
    pos = 0
    expr = expr.strip()
    while pos < len(expr):
        m = _ETOK.match(expr, pos)
        if not m:
            raise FlowError("cannot read the Liberty expression %r" % expr)
        toks.append(m.group(1))
        pos = m.end()
    k = [0]

    def peek():
        return toks[k[0]] if k[0] < len(toks) else None

    def take():
        k[0] += 1
        return toks[k[0] - 1]

    def primary():
        t = take()
        if t == "!":
            v = _not(primary())
        elif t == "(":
            v = orx()
            if take() != ")":
                raise FlowError("unbalanced parentheses in %r" % expr)
        elif t in ("0", "1"):
            v = int(t)
        elif re.match(r"[A-Za-z_]", t):
            if t not in env:
                raise FlowError("%r names %s, which is not a pin or state of the cell" % (expr, t))
            v = env[t]
        else:
            raise FlowError("unexpected %r in %r" % (t, expr))
        while peek() == "'":
            take()
            v = _not(v)
        return v

    def andx():
        v = primary()
        while peek() is not None and (peek() in ("&", "*", "!", "(") or re.match(r"[A-Za-z_01]", peek())):
            if peek() in ("&", "*"):
                take()
            v = _and(v, primary())
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = _xor(v, andx())
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = _or(v, xorx())
        return v

    v = orx()
    if peek() is not None:
        raise FlowError("cannot read the Liberty expression %r" % expr)
    return v


# ---------------------------------------------------------------- a cell's Liberty logic
class LibLogic:
    def __init__(self, lc, cell):
        self.cell = cell
        self.ff = lc.one("ff")
        self.st = lc.one("statetable")
        self.out = {}
        for p in lc.sub("pin"):
            a = p.attrs
            if a.get("direction") == "output":
                f = a.get("function") or a.get("state_function")
                if not f:
                    raise FlowError("%s: output %s has no function or state_function" % (cell, p.args[0]))
                self.out[p.args[0]] = f
        self.state = {}
        if self.ff is not None:
            self.iq, self.iqn = self.ff.args[0], self.ff.args[1]
            for k in ("clocked_on", "next_state"):
                if k not in self.ff.attrs:
                    raise FlowError("%s: ff group without %s" % (cell, k))
            self.state = {self.iq: None, self.iqn: None}
            self.clk_prev = None
        if self.st is not None:
            self.st_in = self.st.args[0].split()
            self.st_state = self.st.args[1].split()
            self.rows = []
            for r in self.st.attrs["table"].replace("\\", " ").split(","):
                f = [x.split() for x in r.split(":")]
                if len(f) != 3 or len(f[0]) != len(self.st_in) or len(f[1]) != len(self.st_state) \
                        or len(f[2]) != len(self.st_state):
                    raise FlowError("%s: cannot read the statetable row %r" % (cell, r.strip()))
                self.rows.append(f)
            self.state = {s: None for s in self.st_state}

    def step(self, env):
        """Apply one row of inputs; return the outputs {pin: 0/1/None}."""
        env = dict(env)
        if self.ff is not None:
            clk = evaluate(self.ff.attrs["clocked_on"], env)
            if self.clk_prev == 0 and clk == 1:
                q = evaluate(self.ff.attrs["next_state"], dict(env, **self.state))
                self.state = {self.iq: q, self.iqn: _not(q)}
            elif self.clk_prev is not None and clk is None:
                self.state = {self.iq: None, self.iqn: None}
            self.clk_prev = clk
        if self.st is not None:
            cur = [self.state[s] for s in self.st_state]
            for ins, now, nxt in self.rows:
                if all(self._match(sym, env.get(p)) for sym, p in zip(ins, self.st_in)) and \
                        all(self._match(sym, c) for sym, c in zip(now, cur)):
                    for s, sym, c in zip(self.st_state, nxt, cur):
                        self.state[s] = c if sym == "N" else 0 if sym == "L" else 1 if sym == "H" else None
                    break
            else:
                raise FlowError("%s: no statetable row for inputs %s" % (
                    self.cell, " ".join("%s=%s" % (p, env.get(p)) for p in self.st_in)))
        env.update(self.state)
        return {o: evaluate(f, env) for o, f in self.out.items()}

    @staticmethod
    def _match(sym, v):
        if sym == "-":
            return True
        if v is None:
            return False
        return (sym == "H" and v == 1) or (sym == "L" and v == 0)


# ---------------------------------------------------------------- sequences
def sequence(cell, ins, rows, pairs):
    rnd = random.Random("%s/%d" % (cell, SEED))
    seq = [list(r) for r in rows]
    cur = list(seq[-1])
    for _ in range(WALK):
        i = rnd.randrange(len(ins))
        nxt = list(cur)
        nxt[i] = 1 - nxt[i]
        if ins[i] in pairs:
            j = ins.index(pairs[ins[i]])
            nxt[j] = 1 - nxt[j]
        seq.append(nxt)
        cur = nxt
    return seq


def check_cell(L, lib, cell, d):
    lc = L.one("cell", cell)
    if lc is None:
        raise FlowError("%s is not a cell of %s" % (cell, os.path.relpath(lib, ROOT)))
    ins, outs, period, rows = flow.read_stim(cell)
    pairs = {}
    for a in range(len(ins)):
        for b in range(len(ins)):
            if a != b and all(r[a] != r[b] for r in rows):
                pairs[ins[a]] = ins[b]
    seq = sequence(cell, ins, rows, pairs)
    if not (lc.one("ff") or lc.one("statetable")):
        seq += [[(n >> k) & 1 for k in range(len(ins))] for n in range(2 ** len(ins))]
    model = flow.verilog_sim(cell, ins, outs, period, seq, d, "libfunc_" + re.sub(r"\W", "_", cell))
    logic = LibLogic(lc, cell)
    if sorted(logic.out) != sorted(outs):
        raise FlowError("%s: outputs %s in %s, the stimulus has %s" % (
            cell, sorted(logic.out), os.path.relpath(lib, ROOT), sorted(outs)))
    bad = []
    for k, r in enumerate(seq):
        got = logic.step(dict(zip(ins, r)))
        for o in outs:
            m = model[(k, o)].lower()
            if m in ("0", "1") and got[o] != int(m):
                bad.append("%s row %d (%s): Liberty %s = %s, Verilog model %s" % (
                    cell, k, " ".join("%s=%d" % x for x in zip(ins, r)), o,
                    "unknown" if got[o] is None else got[o], m))
    return bad, len(seq)


def main(argv):
    t0 = time.time()
    libs, names = [], []
    i = 1
    while i < len(argv):
        if argv[i] == "--lib":
            libs.append(os.path.abspath(argv[i + 1])); i += 1
        else:
            names.append(argv[i])
        i += 1
    try:
        flow.need_env()
        libs = libs or [os.path.join(HERE, "lib", f) for f in sorted(os.listdir(os.path.join(HERE, "lib")))
                        if f.endswith(".lib")]
        if not libs:
            raise FlowError("no Liberty file in char/lib/")
        cells = names or flow.cells()
        d = os.path.join(ROOT, "build", "char", "libfunc")
        os.makedirs(d, exist_ok=True)
        bad = []
        n = 0
        for lib in libs:
            L = libparse.read(lib)
            if not names:
                extra = sorted(set(c.args[0] for c in L.sub("cell")) - set(cells))
                if extra:
                    bad.append("%s has cells that cells/ does not: %s" % (os.path.relpath(lib, ROOT), " ".join(extra)))
            for c in cells:
                b, m = check_cell(L, lib, c, d)
                n += m
                if b:
                    bad.append("%s: %d rows differ, e.g. %s" % (os.path.relpath(lib, ROOT), len(b), b[0]))
        if bad:
            print("\n".join(bad))
            raise FlowError("LIBERTY FUNCTION FAIL: the Liberty logic differs from the Verilog model")
        print("LIBERTY FUNCTION PASS: %d files x %d cells, %d rows, Liberty logic equal to the Verilog model"
              % (len(libs), len(cells), n))
    except FlowError as e:
        flow.die(str(e))
    print("[time] libfunc: %.1f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
