"""A small Liberty reader: groups, attributes and tables, enough for our own files and for one cell
of the kit's Liberty (read_cell slices the cell out of the file first)."""
import re

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.groups = []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.sub(kind, name)
        return g[0] if g else None

    def table(self):
        """index_1, index_2 (or None), values (list of rows) of a table group."""
        def nums(s):
            return [float(x) for x in s.replace("\\", "").replace('"', "").split(",") if x.strip()]
        i1 = nums(self.attrs["index_1"][0]) if "index_1" in self.attrs else None
        i2 = nums(self.attrs["index_2"][0]) if "index_2" in self.attrs else None
        rows = [nums(v) for v in self.attrs["values"]]
        return i1, i2, rows


def _strip_comments(txt):
    txt = re.sub(r"/\*.*?\*/", " ", txt, flags=re.S)
    return txt.replace("\\\n", " ")


def parse(txt):
    toks = _TOK.findall(_strip_comments(txt))
    pos = 0
    root = Group("root", [])
    stack = [root]
    while pos < len(toks):
        t = toks[pos]
        if t == "}":
            stack.pop()
            pos += 1
            continue
        if t == ";":
            pos += 1
            continue
        name = t
        nxt = toks[pos + 1] if pos + 1 < len(toks) else ""
        if nxt == ":":
            val = toks[pos + 2]
            stack[-1].attrs[name] = val.strip('"')
            pos += 3
        elif nxt == "(":
            j = pos + 2
            args = []
            while toks[j] != ")":
                if toks[j] != ",":
                    args.append(toks[j].strip('"'))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == "{":
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                pos = j + 1
            else:
                # complex attribute: index_1("..."), values("...", "..."), capacitive_load_unit(1, "pf")
                stack[-1].attrs[name] = args
                pos = j
        else:
            pos += 1
    return root


def read(path):
    return parse(open(path).read()).one("library")


def read_cell(path, cell):
    """One cell group of a (possibly huge) Liberty file."""
    txt = open(path).read()
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), txt, re.M)
    if not m:
        return None
    depth = 0
    i = m.end() - 1
    for k in range(i, len(txt)):
        if txt[k] == "{":
            depth += 1
        elif txt[k] == "}":
            depth -= 1
            if depth == 0:
                return parse(txt[m.start():k + 1]).one("cell")
    return None


def interp(tab, x, y=None):
    """Bilinear interpolation (linear extrapolation outside) of a table at (x, y)."""
    i1, i2, rows = tab

    def seg(ix, v):
        k = 0
        while k < len(ix) - 2 and v > ix[k + 1]:
            k += 1
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    if i2 is None or len(rows) == 1 and len(rows[0]) == len(i1) and y is None:
        vals = rows[0]
        k, f = seg(i1, x)
        return vals[k] + f * (vals[k + 1] - vals[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


def timing_groups(cell, out_pin):
    p = cell.one("pin", out_pin)
    return [] if p is None else p.sub("timing")
