#!/usr/bin/env python3
"""One-page datasheet per cell: cells/<cell>/datasheet.md with a layout picture (KLayout, the kit's
layer properties) and a waveform plot (ngspice on the R+C extraction, the cell's stimulus, tt),
both small PNGs under cells/<cell>/. Numbers come from the committed Liberty files (char/lib/: the
characterization's own numbers, which make test holds against an independent simulation) and, for
the flip-flops, sky130_fd_sc_hd__dfxtp_1 from the kit's Liberty at the same point; the upset
tables are copied from reports/seu_<corner>.md; topology and known limits from the cell README.

usage: datasheet.py [CELLS]          write the datasheets and their pictures
       datasheet.py --check [CELLS]  make test: every committed datasheet's text equal to the one
                                     written from the committed Liberty, reports and sources (a
                                     figure changed in a datasheet, or left behind by a changed
                                     Liberty or report, differs); a copy with one figure moved must
                                     be caught
"""
import json
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT, Bench, FULL  # noqa: E402
import cellspec  # noqa: E402
import libparse  # noqa: E402

KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_LIB = os.path.join(flow.PDK, "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib")
CN = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
WORK = os.path.join(ROOT, "build", "char", "datasheet")
K_SLEW, K_LOAD = 1, 2          # report point: SLEWS[1] = 0.05 ns, LOADS[2] = 5 fF


def layout_png(gds, png, width=640):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lv.load_layer_props(os.path.join(flow.PDK, "libs.tech/klayout/tech/sky130A.lyp"))
    lv.max_hier()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.zoom_fit()
    lv.save_image(png, width, int(width * 0.5))


def wave_png(traces, t, names, vdd, png, width=640):
    """Stacked traces drawn as KLayout paths (one layer per kind) and rendered to PNG."""
    import klayout.db as db
    import klayout.lay as lay
    L = db.Layout()
    L.dbu = 0.001
    top = L.create_cell("wave")
    tmax = t[-1]
    xs = 100.0 / tmax                 # 100 units across
    n = len(names)
    lay_in = L.layer(1, 0)
    lay_out = L.layer(2, 0)
    lay_ax = L.layer(3, 0)
    lay_tx = L.layer(4, 0)
    HT, SP = 8.0, 12.0                # trace height and pitch (x spans 100 units)
    for k, name in enumerate(names):
        y0 = (n - 1 - k) * SP
        v = traces[name]
        step = max(1, len(t) // 1500)
        pts = [db.DPoint(t[i] * xs, y0 + HT * v[i] / vdd) for i in range(0, len(t), step)]
        layer = lay_out if name.startswith("out:") else lay_in
        top.shapes(layer).insert(db.DPath(pts, 0.4))
        top.shapes(lay_ax).insert(db.DPath([db.DPoint(0, y0), db.DPoint(100, y0)], 0.1))
        top.shapes(lay_tx).insert(db.DText(name.split(":")[-1], db.DTrans(db.DVector(-8, y0 + 2))))
    tick = next(s for s in (1, 2, 5, 10, 20, 50, 100) if tmax * 1e9 / s <= 10)
    for k in range(0, int(tmax * 1e9) + 1, tick):
        x = k * 1e-9 * xs
        top.shapes(lay_ax).insert(db.DPath([db.DPoint(x, -1.5), db.DPoint(x, -0.3)], 0.2))
        top.shapes(lay_tx).insert(db.DText("%d ns" % k, db.DTrans(db.DVector(x - 2, -5))))
    gds = png[:-4] + ".gds"
    L.write(gds)
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-color", "#000000")
    lv.set_config("default-text-size", "2.5")
    it = lv.begin_layers()
    colors = {1: 0x1f5fbf, 2: 0xc03020, 3: 0x909090, 4: 0x000000}
    while not it.at_end():
        p = it.current().dup()
        ln = L.get_info(p.layer_index()).layer if p.layer_index() >= 0 else None
        if ln in colors:
            p.fill_color = p.frame_color = colors[ln]
            p.dither_pattern = 0
            p.width = 1
        lv.set_layer_properties(it, p)
        it.next()
    lv.max_hier()
    box = db.DBox(-12, -8, 103, (n - 1) * SP + HT + 2)
    lv.zoom_box(box)
    lv.save_image(png, width, int(width * box.height() / box.width()))
    os.remove(gds)


def stim_waves(cell, corner, d, spec):
    ins, outs, period, rows = flow.read_stim(cell)
    net = flow.rc_extract(cell, d)
    b = Bench(cell, net, corner, ins, outs, os.path.join(d, "runs"), tag="wave")
    try:
        T = period * 1e-9
        waves = {p: [] for p in ins}
        for k in range(1, len(rows)):
            for i, p in enumerate(ins):
                if rows[k][i] != rows[k - 1][i]:
                    waves[p].append((k * T, rows[k][i], 0.05e-9))
        r = b.run(waves, dict(zip(ins, rows[0])), {o: 5e-15 for o in outs}, len(rows) * T, tmax=10e-12)
    finally:
        b.close()
    tr = {("in:" + p): r["v"][p] for p in ins}
    tr.update({("out:" + o): r["v"][o] for o in outs})
    return r["t"], tr, ["in:" + p for p in ins] + ["out:" + o for o in outs], b.vdd


def transistors(cell):
    out = []
    for line in open(os.path.join(ROOT, "cells", cell, cell + ".spice")):
        m = re.match(r"^\s*([XxMm]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$", line)
        if m:
            w = re.search(r"\bw=([\d.]+)", m.group(7))
            l = re.search(r"\bl=([\d.]+)", m.group(7))
            out.append((m.group(1), m.group(6).replace("sky130_fd_pr__", ""),
                        " ".join(m.group(k) for k in range(2, 6)), w.group(1) if w else "?", l.group(1) if l else "?"))
    return out


def topology_words(cell):
    p = os.path.join(ROOT, "cells", cell, "README.md")
    if not os.path.isfile(p):
        return ["(no README yet)"]
    txt = open(p).read()
    m = re.search(r"^## Topology.*?$(.*?)(?=^## |\Z)", txt, re.M | re.S)
    if not m:
        return ["See [README.md](README.md)."]
    body = m.group(1).strip().splitlines()
    return body[:25] + (["", "(continued in [README.md](README.md))"] if len(body) > 25 else [])


def known_limits(cell):
    """The cell README's "Known limits" section, word for word (none: [])."""
    p = os.path.join(ROOT, "cells", cell, "README.md")
    if not os.path.isfile(p):
        return []
    m = re.search(r"^## Known limits\s*$(.*?)(?=^## |\Z)", open(p).read(), re.M | re.S)
    return ["## Known limits", ""] + m.group(1).strip().splitlines() + [""] if m else []


def ps(x):
    return "%.1f" % (x * 1e12)


def kit_numbers(corner):
    """sky130_fd_sc_hd__dfxtp_1 from the kit's Liberty, at our report point (values in ns, pJ, pF,
    nW as the kit writes them)."""
    c = libparse.read_cell(KIT_LIB % CN[corner], KIT_DFF)
    out = {"leak": float(c.attrs["cell_leakage_power"])}
    for g in libparse.timing_groups(c, "Q"):
        if g.attrs.get("timing_type") == "rising_edge":
            for e in ("rise", "fall"):
                out[e] = libparse.interp(g.one("cell_" + e).table(), 0.05, 0.005)
                out[e + "_trans"] = libparse.interp(g.one(e + "_transition").table(), 0.05, 0.005)
    ip = [g for g in c.one("pin", "Q").sub("internal_power") if g.attrs.get("related_pin") == "CLK"]
    for e in ("rise", "fall"):
        out[e + "_energy"] = libparse.interp(ip[0].one(e + "_power").table(), 0.05, 0.005) if ip else None
    for p in ("CLK", "D"):
        pin = c.one("pin", p)
        out["cap_" + p] = (float(pin.attrs["rise_capacitance"]), float(pin.attrs["fall_capacitance"]))
    for g in c.one("pin", "CLK").sub("timing"):
        if g.attrs.get("timing_type") == "min_pulse_width":
            # high pulse (rise_constraint) and low pulse (fall_constraint) at the fastest clock slew
            out["pulse_high"] = libparse.interp(g.one("rise_constraint").table(), 0.01)
            out["pulse_low"] = libparse.interp(g.one("fall_constraint").table(), 0.01)
    for g in c.one("pin", "D").sub("timing"):
        tt = g.attrs.get("timing_type")
        if tt in ("setup_rising", "hold_rising"):
            out[tt.split("_")[0]] = max(libparse.interp(g.one(k).table(), 0.05, 0.05)
                                        for k in ("rise_constraint", "fall_constraint"))
    return out


def md_tables(path):
    """Markdown tables of a report: list of (header cells, rows of cells)."""
    out, cur = [], None
    for line in open(path):
        line = line.strip()
        if not line.startswith("|"):
            cur = None
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cur is None:
            cur = (cells, [])
            out.append(cur)
        elif not all(set(c) <= set("-: ") for c in cells):
            cur[1].append(cells)
    return out


def qcrit_summary(cell):
    """From reports/seu_<corner>.md: the cell's strike summary and its Qcrit per node, beside
    dfxtp_1's; nothing is typed here."""
    L = []
    for k in ("tt", "ss", "ff"):
        p = os.path.join(ROOT, "reports", "seu_%s.md" % k)
        if not os.path.isfile(p):
            continue
        got = []
        for head, rows in md_tables(p):
            mine = [r for r in rows if r and r[0] in (cell, KIT_DFF)]
            if not mine or head[0] != "cell":
                continue
            if any("Qcrit" in h for h in head):
                qi = next(i for i, h in enumerate(head) if "Qcrit" in h)
                lines = []
                for who in (cell, KIT_DFF):
                    rs = [r for r in mine if r[0] == who]
                    if not rs:
                        continue
                    def num(x):
                        try:
                            return float(x.lstrip("><"))
                        except ValueError:
                            return 1e9
                    lo = min(rs, key=lambda r: num(r[qi]))
                    lines.append("| %s | %s | %s (%s) | %s |" % (who, len(rs), lo[qi], lo[1],
                                 ", ".join("%s %s" % (r[1], r[qi]) for r in rs)))
                if lines:
                    got += ["", "| cell | nodes | lowest Qcrit, fC (node) | Qcrit per node (fC) |", "|---|---|---|---|"] + lines
            else:
                got += ["", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
                       ["| " + " | ".join(r) + " |" for r in mine]
        if any(cell in l for l in got):
            L += ["%s (from [reports/seu_%s.md](../../reports/seu_%s.md)):" % (k, k, k)] + got + [""]
    return L or ["The upset campaign (seu/campaign.py) has not reported on this cell yet."]


def lib_rows(g, scale):
    return [[x * scale for x in r] for r in g.table()[2]]


def lib_data(cell, corner, spec):
    """What the datasheet prints of one corner, read from the committed Liberty (char/lib/) in
    the characterization's units (s, F, J, W)."""
    path = os.path.join(ROOT, "char", "lib", "stoicell__%s.lib" % CN[corner])
    flow.need_file(path, what="committed Liberty")
    lc = libparse.read_cell(path, cell)
    if lc is None:
        raise FlowError("%s is not a cell of %s" % (cell, os.path.relpath(path, ROOT)))
    d = {"width": float(lc.attrs["area"]) / flow.H,
         "leakage": [{"when": g.attrs["when"], "power": float(g.attrs["value"]) * 1e-9} for g in lc.sub("leakage_power")],
         "caps": {}}
    for p in spec.inputs:
        pin = lc.one("pin", p)
        d["caps"][p] = {e: float(pin.attrs[e + "_capacitance"]) * 1e-12 for e in ("rise", "fall")}
    if spec.kind == "ff":
        q = lc.one("pin", "Q")
        t = [g for g in q.sub("timing") if g.attrs.get("timing_type") in ("rising_edge", "falling_edge")][0]
        ip = [g for g in q.sub("internal_power") if g.attrs.get("related_pin") == "CLK"][0]
        d["timing"] = [{e: {"delay": lib_rows(t.one("cell_" + e), 1e-9), "trans": lib_rows(t.one(e + "_transition"), 1e-9),
                            "energy": lib_rows(ip.one(e + "_power"), 1e-12)} for e in ("rise", "fall")}]
        d["constraints"] = {}
        for g in lc.one("pin", "D").sub("timing"):
            kind = g.attrs.get("timing_type", "").split("_")[0]
            if kind in ("setup", "hold"):
                for dd in ("rise", "fall"):
                    d["constraints"]["%s_%s" % (kind, dd)] = lib_rows(g.one(dd + "_constraint"), 1e-9)
        mp = [g for g in lc.one("pin", "CLK").sub("timing") if g.attrs.get("timing_type") == "min_pulse_width"][0]
        hi, lo = [lib_rows(mp.one(k + "_constraint"), 1e-9)[0][0] for k in ("rise", "fall")]
        d["min_pulse"] = {"active": hi, "inactive": lo} if spec.edge == "rising" else {"active": lo, "inactive": hi}
        return d
    d["timing"] = []
    for o in spec.outputs:
        pin = lc.one("pin", o)
        ips = {g.attrs["related_pin"]: g for g in pin.sub("internal_power") if "related_pin" in g.attrs}
        for g in pin.sub("timing"):
            rp = g.attrs["related_pin"]
            ent = {"out": o, "pin": rp, "sense": g.attrs.get("timing_sense")}
            if rp not in ips:
                ent["partner_of"] = True           # a complementary pair's partner: no power of its own
            for e in ("rise", "fall"):
                cg = g.one("cell_" + e)
                ent[e] = None if cg is None else {
                    "delay": lib_rows(cg, 1e-9), "trans": lib_rows(g.one(e + "_transition"), 1e-9),
                    "energy": lib_rows(ips[rp].one(e + "_power"), 1e-12) if rp in ips else None}
            d["timing"].append(ent)
        if spec.kind == "comb":
            d.setdefault("functions", {})[o] = pin.attrs["function"]
    d["timing"].sort(key=lambda x: (x["out"], x["pin"]))
    if spec.kind == "state":
        d["statetable"] = {}
        for k, o in enumerate(spec.outputs):
            node = "IQ" if len(spec.outputs) == 1 else "IQ_" + o
            st = [g for g in lc.sub("statetable") if g.args and g.args[-1] == node][0]
            d["statetable"][o] = [x.strip() for x in st.attrs["table"].split(",")]
    return d


def datasheet(cell, pictures=True):
    d = os.path.join(WORK, cell)
    spec = cellspec.read(cell, os.path.join(d, "spec"))
    data = {k: lib_data(cell, k, spec) for k in ("tt", "ss")}
    cd = os.path.join(ROOT, "cells", cell)
    if pictures:
        flow.build(cell, out=d)
        layout_png(os.path.join(d, cell + ".gds"), os.path.join(cd, "layout.png"))
        t, tr, names, vdd = stim_waves(cell, "tt", d, spec)
        wave_png(tr, t, names, vdd, os.path.join(cd, "waveform.png"))
    w = data["tt"]["width"]
    area = w * flow.H
    tx = transistors(cell)
    L = ["# %s" % cell, "",
         "Generated by `char/datasheet.py` from the characterization (`char/liberty.py`, ngspice on the "
         "Magic R+C extraction) and the cell sources. Report point: input slew 0.05 ns (20-80 %), load 5 fF.", ""]
    # function
    L += ["## Function", ""]
    if spec.kind == "ff":
        L.append("D flip-flop, Q takes D at the %s edge of CLK (Liberty `ff`, clocked_on `%s`)."
                 % (spec.edge, "CLK" if spec.edge == "rising" else "!CLK"))
    elif spec.kind == "comb":
        L.append("Combinational: " + ", ".join("%s = %s" % (o, f) for o, f in data["tt"]["functions"].items()))
    else:
        L += ["State-holding (Liberty `statetable`; N = holds its value):", "",
              "| " + " ".join(spec.inputs) + " | " + " ".join(spec.outputs) + " |", "|---|---|"]
        for k, o in enumerate(spec.outputs):
            for row in data["tt"]["statetable"][o]:
                a, _, nx = [x.strip() for x in row.split(":")]
                if tuple(int(c == "H") for c in a.split()) in spec.table:
                    L.append("| %s | %s |" % (a.replace("H", "1").replace("L", "0"), {"H": "1", "L": "0", "N": "hold"}[nx]))
        if spec.pairs:
            L += ["", "Complementary input pair(s): %s (switched together in every characterization run)."
                  % ", ".join("%s/%s" % (a, b) for a, b in spec.pairs.items() if a < b)]
    kt = {k: kit_numbers(k) for k in ("tt", "ss")} if spec.kind == "ff" else None
    if kt:
        L += ["", "## Pins", "", "| pin | direction | capacitance tt (fF) rise / fall | dfxtp_1 tt (kit Liberty) |",
              "|---|---|---|---|"]
    else:
        L += ["", "## Pins", "", "| pin | direction | capacitance tt (fF) rise / fall |", "|---|---|---|"]
    for p in spec.inputs:
        c = data["tt"]["caps"][p]
        L.append("| %s | input | %.2f / %.2f |%s" % (p, c["rise"] * 1e15, c["fall"] * 1e15,
                 " %.2f / %.2f |" % (kt["tt"]["cap_" + p][0] * 1e3, kt["tt"]["cap_" + p][1] * 1e3) if kt else ""))
    for o in spec.outputs:
        L.append("| %s | output | max load 30 fF |%s" % (o, " max load 162 fF |" if kt else ""))
    L.append("| VPWR, VGND, VPB, VNB | supply | as the sky130_fd_sc_hd cells |%s" % (" |" if kt else ""))
    L += [""] + known_limits(cell)
    L += ["## Topology", ""] + topology_words(cell)
    L += ["", "## Transistors (hand reference netlist, equal to the layout by LVS)", "",
          "%d transistors; width %.2f um (%d sites), area %.2f um2 (dfxtp_1: 20.02 um2, ratio %.2f)."
          % (len(tx), w, round(w / flow.SITE), area, area / flow.DFXTP_AREA), "",
          "| device | type | d g s b | W (um) | L (um) |", "|---|---|---|---|---|"]
    for x in tx:
        L.append("| %s | %s | %s | %s | %s |" % x)
    # timing
    L += ["", "## Timing and power (tt_025C_1v80 / ss_100C_1v60)", ""]
    if spec.kind == "ff":
        L += ["| figure | %s tt | %s ss | dfxtp_1 tt (kit Liberty) | dfxtp_1 ss (kit Liberty) |" % (cell, cell),
              "|---|---|---|---|---|"]
        g = {k: data[k]["timing"][0] for k in ("tt", "ss")}
        for e in ("rise", "fall"):
            L.append("| CLK->Q %s (ps) | %s | %s | %.1f | %.1f |" % (e, ps(g["tt"][e]["delay"][K_SLEW][K_LOAD]),
                     ps(g["ss"][e]["delay"][K_SLEW][K_LOAD]), kt["tt"][e] * 1e3, kt["ss"][e] * 1e3))
            L.append("| Q %s transition (ps) | %s | %s | %.1f | %.1f |" % (e, ps(g["tt"][e]["trans"][K_SLEW][K_LOAD]),
                     ps(g["ss"][e]["trans"][K_SLEW][K_LOAD]), kt["tt"][e + "_trans"] * 1e3, kt["ss"][e + "_trans"] * 1e3))
        import characterize as C
        cs = [x * 1e9 for x in C.CSLEWS]
        for kind in ("setup", "hold"):
            # our 3 x 3 table interpolated at CLK and D slew 0.05 ns, as OpenSTA and specify.py read it
            v = {k: max(libparse.interp((cs, cs, [[x * 1e9 for x in r] for r in data[k]["constraints"][kind + "_" + dd]]),
                                        0.05, 0.05) for dd in ("rise", "fall")) * 1e-9 for k in ("tt", "ss")}
            L.append("| %s, worse of D rise/fall (ps) | %s | %s | %.1f | %.1f |"
                     % (kind, ps(v["tt"]), ps(v["ss"]), kt["tt"][kind] * 1e3, kt["ss"][kind] * 1e3))
        rising = spec.edge == "rising"
        for kk, nm, kit in (("active", "min pulse, active level", "pulse_high" if rising else "pulse_low"),
                            ("inactive", "min pulse, inactive level", "pulse_low" if rising else "pulse_high")):
            L.append("| %s, clock slew 0.01 ns (ps) | %s | %s | %.1f | %.1f |" % (
                nm, ps(data["tt"]["min_pulse"][kk]), ps(data["ss"]["min_pulse"][kk]),
                kt["tt"][kit] * 1e3, kt["ss"][kit] * 1e3))
        for e in ("rise", "fall"):
            L.append("| Q %s internal energy at the clock edge (fJ) | %.2f | %.2f | %s | %s |" % (
                e, g["tt"][e]["energy"][K_SLEW][K_LOAD] * 1e15, g["ss"][e]["energy"][K_SLEW][K_LOAD] * 1e15,
                *("%.2f" % (kt[k][e + "_energy"] * 1e3) if kt[k][e + "_energy"] is not None else "-" for k in ("tt", "ss"))))
        lk = {k: sum(x["power"] for x in data[k]["leakage"]) / len(data[k]["leakage"]) for k in ("tt", "ss")}
        L.append("| leakage, mean of the 8 states (pW) | %.1f | %.1f | %.1f | %.1f |" % (
            lk["tt"] * 1e12, lk["ss"] * 1e12, kt["tt"]["leak"] * 1e3, kt["ss"]["leak"] * 1e3))
        L.append("| area (um2) | %.2f | %.2f | 20.02 | 20.02 |" % (area, area))
        L += ["", "Setup and hold: the Liberty's 3 x 3 tables (CLK slew x D slew 0.01, 0.15, 1.0 ns) read at "
              "0.05 ns / 0.05 ns as OpenSTA reads them; the kit's at the same point. The kit's internal energy "
              "and leakage follow its own characterization's definitions.",
              "", "Balanced-timing, power (paper definition) and PDAP beside dfxtp_1 simulated in the same "
              "bench: [reports/timing.md](../../reports/timing.md); sensitivity: "
              "[reports/sensitivity.md](../../reports/sensitivity.md)."]
    else:
        L += ["| arc | delay rise tt / ss (ps) | delay fall tt / ss (ps) | transition rise tt / ss (ps) | "
              "transition fall tt / ss (ps) | internal energy rise / fall tt (fJ) |", "|---|---|---|---|---|---|"]
        for gt, gs in zip(data["tt"]["timing"], data["ss"]["timing"]):
            def v(g, e, key, scale=1e12):
                return "%.1f" % (g[e][key][K_SLEW][K_LOAD] * scale) if g.get(e) else "-"
            L.append("| %s -> %s (%s) | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s |" % (
                gt["pin"], gt["out"], gt["sense"], v(gt, "rise", "delay"), v(gs, "rise", "delay"),
                v(gt, "fall", "delay"), v(gs, "fall", "delay"), v(gt, "rise", "trans"), v(gs, "rise", "trans"),
                v(gt, "fall", "trans"), v(gs, "fall", "trans"),
                "%.2f" % (gt["rise"]["energy"][K_SLEW][K_LOAD] * 1e15) if gt.get("rise") and not gt.get("partner_of") else "-",
                "%.2f" % (gt["fall"]["energy"][K_SLEW][K_LOAD] * 1e15) if gt.get("fall") and not gt.get("partner_of") else "-"))
        lk = {k: [max(0.0, x["power"]) for x in data[k]["leakage"]] for k in ("tt", "ss")}
        L += ["", "Leakage over %d reachable states: tt %.1f .. %.1f pW, ss %.1f .. %.1f pW." % (
            len(lk["tt"]), min(lk["tt"]) * 1e12, max(lk["tt"]) * 1e12, min(lk["ss"]) * 1e12, max(lk["ss"]) * 1e12),
            "For scale: sky130_fd_sc_hd__dfxtp_1 is 20.02 um2."]
    L += ["", "Full tables: char/lib/stoicell__tt_025C_1v80.lib, stoicell__ss_100C_1v60.lib, stoicell__ff_n40C_1v95.lib."]
    # Qcrit
    L += ["", "## Upset (Qcrit)", ""]
    L += qcrit_summary(cell)
    L += ["", "## Layout", "", "![layout](layout.png)", "",
          "## Waveform (tt, the cell's stimulus tests/cases/%s.stim, 5 fF, extracted R+C)" % cell, "",
          "Inputs first, then outputs; each trace 0 to VDD.", "", "![waveform](waveform.png)", ""]
    text = "\n".join(L) + "\n"
    if pictures:
        open(os.path.join(cd, "datasheet.md"), "w").write(text)
    return text


def nudge(text):
    """The first figure of the datasheet's timing table raised by one unit of its last digit."""
    m = re.search(r"^## Timing and power.*?^\|[^\n]*?\| (\d+\.\d+)[ |]", text, re.M | re.S)
    x = m.group(1)
    new = "%.*f" % (len(x.split(".")[1]), float(x) + 10 ** -len(x.split(".")[1]))
    return text[:m.start(1)] + new + text[m.end(1):]


def check(cells):
    bad = []
    for c in cells:
        p = os.path.join(ROOT, "cells", c, "datasheet.md")
        flow.need_file(p, what="committed datasheet")
        want = datasheet(c, pictures=False)
        got = open(p).read()
        if got != want:
            i = next(j for j, (x, y) in enumerate(zip(got.splitlines() + [""], want.splitlines() + [""])) if x != y)
            bad.append("%s line %d: committed %r, written from the Liberty, reports and sources %r" % (
                os.path.relpath(p, ROOT), i + 1, (got.splitlines() + [""])[i][:100], (want.splitlines() + [""])[i][:100]))
            continue
        if nudge(got) == got or nudge(got) == want:
            bad.append("%s: a datasheet with a figure moved one digit was not told from the written one" % c)
    if bad:
        print("\n".join("DATASHEET FAIL " + b for b in bad))
        raise FlowError("DATASHEET CHECK FAIL: %d datasheets differ from what the committed Liberty and reports give "
                        "(char/datasheet.py writes them)" % len(bad))
    print("DATASHEET CHECK PASS: %d datasheets equal to what the committed Liberty, reports and cell sources give; "
          "each with one figure moved one digit differs" % len(cells))


def main(argv):
    t0 = time.time()
    try:
        flow.need_env()
        if argv[1:2] == ["--check"]:
            check(argv[2:] or cellspec.stim_cells())
        else:
            for c in argv[1:] or cellspec.stim_cells():
                datasheet(c)
                print("wrote %s" % os.path.relpath(os.path.join(ROOT, "cells", c, "datasheet.md"), ROOT))
    except FlowError as e:
        flow.die(str(e))
    print("[time] datasheets: %.1f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
