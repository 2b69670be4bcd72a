#!/usr/bin/env python3
"""Balanced timing report (reports/timing.md): for every flip-flop and sky130_fd_sc_hd__dfxtp_1
(kit netlist, in the same bench, plus its kit Liberty value), at tt and ss, clock slew 0.05 ns
(20-80 %) and 5 fF on Q: CLK->Q rise, fall, |rise - fall|, the Eq. 2 average, power as the HRLPFF
paper defines it (the average of dynamic and static power; both given too) and the Eq. 3 PDAP.

Checks (exit 1 on failure):
- our Liberty tables at the same slew and load agree with these runs within LIB_TOL (2 %);
- when both exist: |rise - fall| of stoicell__hrlpffb_1 below that of stoicell__hrlpff_1 at tt and ss.
usage: timing.py [--corners tt,ss] [--cells a,b] [--reuse]   (default: every flip-flop with a stimulus;
                                                   --reuse: the bench results of the last run when
                                                   the cells and netlists are the same)
       timing.py --check [--lib CORNER=FILE]       make test: the CLK->Q runs only (no power runs),
                                                   the two checks above, no report written; without
                                                   --lib also the committed reports: CLK->Q rise and
                                                   fall of every flip-flop in reports/timing.md (tt,
                                                   ss) and its Liberty column, and the 1.8 V delay of
                                                   reports/sensitivity.md, equal to this bench (0.1 ps)
"""
import json
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402
import ffbench  # noqa: E402
import libparse  # noqa: E402

LIB_TOL = 0.02
CORNER_NAME = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
KIT_LIB = os.path.join(flow.PDK, "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib")
PAIR = ("stoicell__hrlpff_1", "stoicell__hrlpffb_1")


def lib_clkq(path, cell):
    c = libparse.read_cell(path, cell)
    if c is None:
        return None
    for g in libparse.timing_groups(c, "Q"):
        if g.attrs.get("timing_type") in ("rising_edge", "falling_edge"):
            s, l = ffbench.SLEW * 1e9, ffbench.LOAD * 1e12
            return (libparse.interp(g.one("cell_rise").table(), s, l) * 1e-9,
                    libparse.interp(g.one("cell_fall").table(), s, l) * 1e-9)
    return None


def lib_err(lv, x):
    """The larger relative difference of the Liberty's (rise, fall) from the bench's."""
    return max(abs(lv[0] - x["rise"]) / x["rise"], abs(lv[1] - x["fall"]) / x["fall"])


def measure(corner, ffs, d):
    b = ffbench.FFBench(ffs, corner, d, "timing")
    try:
        dl = b.clkq()
        dyn = b.dynamic()
        sta = b.static()
    finally:
        b.close()
    return dl, dyn, sta, b.problems


def check(corners, names, libs):
    """The bench's CLK->Q rise/fall at the report point against the Liberty (LIB_TOL) for every
    flip-flop, and hrlpffb_1 better balanced than hrlpff_1; one session per corner, CLK->Q only."""
    d = os.path.join(ROOT, "build", "char", "timing_check")
    ffs = ffbench.flip_flops(d, names)
    bad = []
    n = 0
    bench = {}
    for k in corners:
        tk = time.time()
        lib = libs.get(k) or os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[k])
        b = ffbench.FFBench(ffs, k, d, "check")
        try:
            dl = b.clkq()
        finally:
            b.close()
        bad += b.problems
        got = {}
        for f, x in zip(ffs, dl):
            if x is None:
                bad.append("%s %s: not measured by the bench" % (f.name, k))
                continue
            bench[(k, f.name)] = x
            if f.name == ffbench.KIT_DFF:
                continue
            got[f.name] = x
            lv = lib_clkq(lib, f.name)
            if lv is None:
                bad.append("%s %s: not in %s" % (f.name, k, lib))
                continue
            err = lib_err(lv, x)
            n += 1
            ok = err <= LIB_TOL
            print("TIMING %s %s %s: bench %.1f / %.1f ps, Liberty %.1f / %.1f ps (%.2f %%)" % (
                "OK" if ok else "FAIL", k, f.name, x["rise"] * 1e12, x["fall"] * 1e12,
                lv[0] * 1e12, lv[1] * 1e12, err * 100))
            if not ok:
                bad.append("%s %s: Liberty differs from the bench by %.2f %% (more than %d %%)" % (
                    f.name, k, err * 100, LIB_TOL * 100))
        # the gate, just past and just inside its limit: the first flip-flop's Liberty CLK->Q moved
        # to 1.1 and 0.9 x LIB_TOL from the bench, each edge, up and down
        if got:
            c0 = sorted(got)[0]
            x = got[c0]
            for e, ke in (("rise", 0), ("fall", 1)):
                for f in (1.1, -1.1, 0.9, -0.9):
                    lv = [x["rise"], x["fall"]]
                    lv[ke] = x[e] * (1 + f * LIB_TOL)
                    if (lib_err(lv, x) <= LIB_TOL) != (abs(f) < 1):
                        bad.append("%s %s: the %d %% gate %s a Liberty %s %+.1f x the limit off the bench" % (
                            k, c0, LIB_TOL * 100, "passed" if abs(f) > 1 else "failed", e, f))
            print("TIMING GATE %s: %s's Liberty rise and fall 1.1 x the %d %% limit off the bench (up and down) "
                  "fail, 0.9 x pass" % (k, c0, LIB_TOL * 100))
        a, c = got.get(PAIR[0]), got.get(PAIR[1])
        if a and c:
            da, dc = abs(a["rise"] - a["fall"]), abs(c["rise"] - c["fall"])
            print("TIMING %s %s: |rise - fall| %s %.1f ps, %s %.1f ps" % (
                "OK" if dc < da else "FAIL", k, PAIR[1], dc * 1e12, PAIR[0], da * 1e12))
            if not dc < da:
                bad.append("%s: %s is not better balanced than %s" % (k, PAIR[1], PAIR[0]))
        elif all(p in flow.cells() for p in PAIR):
            bad.append("%s: the balance of %s against %s was not measured" % (k, PAIR[1], PAIR[0]))
        print("[time] timing check bench %s (%d flip-flops): %.1f s" % (k, len(ffs), time.time() - tk), flush=True)
    return bad, n, bench, [f.name for f in ffs]


# ---------------------------------------------------------------- the committed reports
REPORT_RES = 0.1e-12      # the reports print CLK->Q to 0.1 ps: a value may round the other way


def within(got, want):
    """A report's figure equal to the bench's to the 0.1 ps the report prints."""
    return abs(got - want) <= REPORT_RES * (1 + 1e-9)


def report_rows(txt, corner):
    """reports/timing.md: {cell: (rise, fall, Liberty text)} of the corner's table (s, ps as written)."""
    m = re.search(r"^## %s \(.*?$(.*?)(?=^## |\Z)" % corner, txt, re.M | re.S)
    rows = {}
    for line in (m.group(1) if m else "").splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) == 13 and f[0] not in ("cell", "---"):
            rows[f[0]] = (float(f[2]) * 1e-12, float(f[3]) * 1e-12, f[11])
    return rows


def sens_delay(txt, cell):
    """reports/sensitivity.md: the cell's delay at 1.80 V, 25 C (the supply sweep's tt sample)."""
    head = re.search(r"^\| cell \| 1\.6 V \|.*$", txt, re.M)
    m = re.search(r"^\| %s delay \(ps\) \|(.*)$" % re.escape(cell), txt[head.end():] if head else "", re.M)
    if not head or not m:
        return None
    cols = [x.strip() for x in head.group(0).strip().strip("|").split("|")][1:]
    vals = [x.strip() for x in m.group(1).strip().strip("|").split("|")]
    return float(vals[cols.index("1.8 V")]) * 1e-12 if "1.8 V" in cols and len(vals) == len(cols) else None


def report_problems(timing_txt, sens_txt, bench, names, libs):
    """The committed reports against this bench: every flip-flop's CLK->Q rise and fall in
    reports/timing.md at tt and ss, its Liberty column, and its 1.80 V delay in
    reports/sensitivity.md (the same bench at tt: (rise + fall) / 2) equal to what `make timing`
    and `make sensitivity` write from the current cells (to the 0.1 ps they print)."""
    bad = []
    for k in sorted({k for k, c in bench}):
        rows = report_rows(timing_txt, k)
        for c in names:
            x = bench.get((k, c))
            if x is None:
                continue
            r = rows.get(c)
            if r is None:
                bad.append("reports/timing.md %s: no row for %s" % (k, c))
                continue
            for what, got, want in (("rise", r[0], x["rise"]), ("fall", r[1], x["fall"])):
                if not within(got, want):
                    bad.append("reports/timing.md %s %s: CLK->Q %s %.1f ps, the bench gives %.1f ps (make timing)"
                               % (k, c, what, got * 1e12, want * 1e12))
            if c != ffbench.KIT_DFF:
                lv = lib_clkq(libs[k], c)
                col = re.findall(r"-?\d+\.\d+", r[2])
                if lv is None or len(col) != 2 or any(not within(float(x) * 1e-12, v) for x, v in zip(col, lv)):
                    bad.append("reports/timing.md %s %s: Liberty column %s, %s gives %s" % (
                        k, c, r[2], os.path.relpath(libs[k], ROOT),
                        "-" if lv is None else "%.1f / %.1f" % (lv[0] * 1e12, lv[1] * 1e12)))
            if k == "tt":
                sd = sens_delay(sens_txt, c)
                want = (x["rise"] + x["fall"]) / 2
                if sd is None:
                    bad.append("reports/sensitivity.md: no 1.8 V delay for %s" % c)
                elif not within(sd, want):
                    bad.append("reports/sensitivity.md %s: 1.8 V delay %.1f ps, the bench gives %.1f ps "
                               "(make sensitivity)" % (c, sd * 1e12, want * 1e12))
    return bad


def report_check(bench, names, libs):
    """report_problems on the committed reports, then on damaged copies that it must catch."""
    rt = os.path.join(ROOT, "reports", "timing.md")
    rs = os.path.join(ROOT, "reports", "sensitivity.md")
    for p in (rt, rs):
        flow.need_file(p, what="committed report")
    tt, st = open(rt).read(), open(rs).read()
    bad = report_problems(tt, st, bench, names, libs)
    if bad:
        return bad
    last = [c for c in names if c != ffbench.KIT_DFF][-1]

    def bump(txt, pat, col):
        """the first row of the cell matching pat: column col (0 = cell) raised by 1.0"""
        m = re.search(pat, txt, re.M)
        f = m.group(0).split("|")
        f[col + 1] = " %.1f " % (float(f[col + 1]) + 1.0)
        return txt[:m.start()] + "|".join(f) + txt[m.end():]
    cols = [x.strip() for x in re.search(r"^\| cell \| 1\.6 V \|.*$", st, re.M).group(0).strip().strip("|").split("|")]
    for what, t2, s2 in (("%s's ss CLK->Q fall 1 ps slower in timing.md" % last,
                          re.sub(r"(?s)(^## ss .*)", lambda m: bump(m.group(1), r"^\| %s \|.*$" % re.escape(last), 3), tt,
                                 count=1, flags=re.M), st),
                         ("%s's 1.8 V delay 1 ps slower in sensitivity.md" % last, tt,
                          bump(st, r"^\| %s delay \(ps\) \|.*$" % re.escape(last), cols.index("1.8 V"))),
                         ("%s's tt Liberty column 1 ps slower in timing.md" % last,
                          re.sub(r"^(\| %s \|(?:[^|]*\|){10} )(-?\d+\.\d+)" % re.escape(last),
                                 lambda m: m.group(1) + "%.1f" % (float(m.group(2)) + 1.0), tt, count=1, flags=re.M), st)):
        if (t2, s2) == (tt, st) or not report_problems(t2, s2, bench, names, libs):
            return ["the report check missed a damaged copy: %s" % what]
        print("TIMING REPORT damaged copy (%s) CAUGHT" % what)
    # the gate, just past and just inside: a figure 1.1 and 0.9 x REPORT_RES off the bench, up and down
    for f in (1.1, -1.1, 0.9, -0.9):
        x = bench[sorted(bench)[0]]["rise"]
        if within(x + f * REPORT_RES, x) != (abs(f) < 1):
            return ["the report gate (%.1f ps) %s a figure %+.1f x the limit off the bench" % (
                REPORT_RES * 1e12, "passed" if abs(f) > 1 else "failed", f)]
    print("TIMING REPORT GATE: a figure 1.1 x the 0.1 ps limit off the bench (up and down) fails, 0.9 x passes")
    print("TIMING REPORT PASS: reports/timing.md (tt, ss) and the 1.8 V column of reports/sensitivity.md "
          "equal this bench and the committed Liberty for %d flip-flops" % len(names))
    return []


def main(argv):
    t0 = time.time()
    if "--check" in argv:
        libs = {}
        for i, x in enumerate(argv):
            if x == "--lib":
                k, f = argv[i + 1].split("=", 1)
                libs[k] = os.path.abspath(f)
        try:
            flow.need_env()
            bad, n, bench, names = check(["tt", "ss"] if not libs else sorted(libs), None, libs)
            if not libs and not bad:
                # the committed reports: made from the current cells (make test; not for damaged copies)
                bad = report_check(bench, names, {k: os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[k])
                                                  for k in ("tt", "ss")})
            if bad:
                print("\n".join(bad))
                raise FlowError("TIMING CHECK FAIL (%d problems)" % len(bad))
            print("TIMING CHECK PASS: %d flip-flop corners, Liberty CLK->Q within %d %% of the bench"
                  % (n, LIB_TOL * 100))
        except FlowError as e:
            flow.die(str(e))
        print("[time] timing check: %.1f s" % (time.time() - t0))
        return 0
    corners = ["tt", "ss"]
    if "--corners" in argv:
        corners = argv[argv.index("--corners") + 1].split(",")
    names = argv[argv.index("--cells") + 1].split(",") if "--cells" in argv else None
    try:
        flow.need_env()
        d = os.path.join(ROOT, "build", "char", "timing")
        ffs = ffbench.flip_flops(d, names)
        rows = {}
        bad = []
        for k in corners:
            tk = time.time()
            # the bench results are kept (build/char/timing/bench_<corner>.json): --reuse writes the
            # report from them when the same cells were measured from the same netlists
            cache = os.path.join(d, "bench_%s.json" % k)
            key = [[f.name, f.netlist, __import__("hashlib").sha1(
                open(f.netlist, "rb").read()).hexdigest()] for f in ffs]
            got = json.load(open(cache)) if "--reuse" in argv and os.path.isfile(cache) else None
            if got and got["key"] == key:
                dl, dyn, sta, probs = got["dl"], got["dyn"], got["sta"], got["probs"]
                print("timing %s: bench results reused from %s" % (k, os.path.relpath(cache, ROOT)))
            else:
                dl, dyn, sta, probs = measure(k, ffs, d)
                json.dump({"key": key, "dl": dl, "dyn": dyn, "sta": sta, "probs": probs}, open(cache, "w"))
            bad += probs
            ours = os.path.join(HERE, "lib", "stoicell__%s.lib" % CORNER_NAME[k])
            for f, x, pd, ps in zip(ffs, dl, dyn, sta):
                if x is None or pd is None or ps is None:
                    bad.append("%s %s: not measured by the bench" % (f.name, k))
                    continue
                kit = f.name == ffbench.KIT_DFF
                lv = lib_clkq(KIT_LIB % CORNER_NAME[k] if kit else ours, f.name)
                r = dict(rise=x["rise"], fall=x["fall"], dyn=pd, stat=ps, lib=lv, area=f.area, edge=f.edge)
                r["avg"] = (r["rise"] + r["fall"]) / 2                      # Eq. 2
                r["power"] = (pd + ps) / 2                                   # the paper's power
                r["pdap"] = r["avg"] * 1e12 * r["power"] * 1e6 * f.area      # Eq. 3, ps uW um2
                if not kit:
                    if lv is None:
                        bad.append("%s %s: not in %s" % (f.name, k, os.path.relpath(ours, ROOT)))
                    else:
                        r["lib_err"] = max(abs(lv[0] - r["rise"]) / r["rise"], abs(lv[1] - r["fall"]) / r["fall"])
                        if r["lib_err"] > LIB_TOL:
                            bad.append("%s %s: Liberty %.1f/%.1f ps vs bench %.1f/%.1f ps (more than %d %%)" % (
                                f.name, k, lv[0] * 1e12, lv[1] * 1e12, r["rise"] * 1e12, r["fall"] * 1e12, LIB_TOL * 100))
                rows[(k, f.name)] = r
            print("[time] timing bench %s (%d flip-flops): %.1f s" % (k, len(ffs), time.time() - tk), flush=True)
        acc = []
        for k in corners:
            a, b = rows.get((k, PAIR[0])), rows.get((k, PAIR[1]))
            if a and b:
                da, db = abs(a["rise"] - a["fall"]), abs(b["rise"] - b["fall"])
                ok = db < da
                acc.append("- %s: |rise - fall| %s %.1f ps, %s %.1f ps: %s" % (
                    k, PAIR[1], db * 1e12, PAIR[0], da * 1e12, "PASS" if ok else "FAIL"))
                if not ok:
                    bad.append("%s: %s is not better balanced than %s" % (k, PAIR[1], PAIR[0]))
            else:
                acc.append("- %s: NOT MEASURED (%s)" % (k, " and ".join(p for p in PAIR if (k, p) not in rows)))
                if all(p in flow.cells() for p in PAIR):
                    bad.append("%s: the balance of %s against %s was not measured" % (k, PAIR[1], PAIR[0]))
        write_report(rows, ffs, corners, acc, bad)
        if bad:
            print("\n".join(bad))
            raise FlowError("TIMING FAIL (%d problems)" % len(bad))
        print("TIMING PASS: reports/timing.md")
    except FlowError as e:
        flow.die(str(e))
    print("[time] timing: %.1f s" % (time.time() - t0))
    return 0


def write_report(rows, ffs, corners, acc, bad):
    L = ["# Balanced timing: CLK->Q rise and fall, Eq. 2 delay, power, Eq. 3 PDAP", "",
         "Written by `char/timing.py` (`make timing`). One ngspice bench per corner holds every flip-flop "
         "side by side, each with its own clock, data, supply and 5 fF load: our cells from their Magic "
         "R+C extraction, sky130_fd_sc_hd__dfxtp_1 from the kit netlist (pre-layout: no junction "
         "areas, so not directly comparable with an extraction; its kit Liberty value is given too).",
         "",
         "- Clock: linear ramp, 20-80 %% time %.0f ps (the Liberty slew index 0.05 ns); load %.0f fF; "
         "delays 50 %% CLK to 50 %% Q, at the cell's active edge." % (ffbench.SLEW * 1e12, ffbench.LOAD * 1e15),
         "- Eq. 2: delay = (rise + fall) / 2. Power as the HRLPFF paper defines it: (dynamic + static) / 2, "
         "dynamic = mean supply power over 4 cycles of a 100 MHz clock with D toggling every cycle "
         "(Q toggles every cycle), static = mean over the 8 (CLK, D, Q) states held 20 us each.",
         "- Eq. 3: PDAP = delay x power x area, here in ps x uW x um2.",
         "- Liberty column: our char/lib tables (kit Liberty for dfxtp_1) interpolated at the same slew "
         "and load; for our cells it must agree with the bench within %d %%." % (LIB_TOL * 100), ""]
    for k in corners:
        L += ["## %s (%s)" % (k, CORNER_NAME[k]), "",
              "| cell | edge | rise (ps) | fall (ps) | abs(rise - fall) (ps) | Eq. 2 delay (ps) | "
              "dynamic (uW) | static (nW) | power (uW) | area (um2) | PDAP (ps uW um2) | Liberty rise / fall (ps) | Liberty vs bench |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for f in ffs:
            r = rows.get((k, f.name))
            if not r:
                continue
            lv = "%.1f / %.1f%s" % (r["lib"][0] * 1e12, r["lib"][1] * 1e12,
                                     " (kit)" if f.name == ffbench.KIT_DFF else "") if r["lib"] else "-"
            err = "%.2f %%" % (r["lib_err"] * 100) if "lib_err" in r else "-"
            L.append("| %s | %s | %.1f | %.1f | %.1f | %.1f | %.3f | %.3f | %.3f | %.2f | %.0f | %s | %s |" % (
                f.name, f.edge, r["rise"] * 1e12, r["fall"] * 1e12, abs(r["rise"] - r["fall"]) * 1e12,
                r["avg"] * 1e12, r["dyn"] * 1e6, r["stat"] * 1e9, r["power"] * 1e6, r["area"], r["pdap"], lv, err))
        L.append("")
    L += ["## Acceptance", "", "hrlpffb_1 better balanced than hrlpff_1 (|rise - fall|):"] + acc
    L += ["", "Liberty agreement (within %d %%): %s" % (
        LIB_TOL * 100, "PASS" if not any("Liberty" in b or "not in" in b for b in bad) else "FAIL")]
    if bad:
        L += ["", "Problems:"] + ["- " + b for b in bad]
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    open(os.path.join(ROOT, "reports", "timing.md"), "w").write("\n".join(L) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
