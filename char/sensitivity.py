#!/usr/bin/env python3
"""Sensitivity (reports/sensitivity.md): the average slope of Eq. 5 of the HRLPFF paper,
    AS = 1/(i-1) * sum_{k=2..i} |D_k - D_{k-1}|,
of delay (Eq. 2 CLK->Q average) and of power (the paper's: (dynamic + static) / 2) over the
supply (1.60 .. 2.00 V in 0.05 V steps, tt models, 25 C) and over temperature (-40 .. 125 C in
15 C steps, tt models, 1.80 V), for every flip-flop and sky130_fd_sc_hd__dfxtp_1 (kit netlist),
all in one bench (char/ffbench.py). Units of a slope: ps (or uW) per step of the sweep, as the
paper's Table IV (per 0.05 V step).

usage: sensitivity.py [--cells a,b]  run the sweeps and write reports/sensitivity.md
       sensitivity.py selftest   Eq. 5 on Table IV (tests/fixtures/hrlpff_table4_slopes.txt):
                                 must give 0.237 (the paper's 0.24)
       sensitivity.py --check    make test: the Eq. 2 delay and the power (dynamic, static and
                                 their mean) of every flip-flop at the ends of both sweeps (1.60 and
                                 2.00 V at 25 C, -40 and 125 C at 1.80 V), the power also at 1.80 V
                                 25 C and at the ss corner, from an independent bench (char/
                                 check_arc.py's: the cell alone, its own waveforms and measurements)
                                 into build/char/sens_check.json, for scripts/reports.py to hold the
                                 samples of reports/sensitivity.md and the power columns of
                                 reports/timing.md against
"""
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bench import flow, FlowError, ROOT  # noqa: E402

VDDS = [round(1.60 + 0.05 * k, 2) for k in range(9)]
TEMPS = [-40 + 15 * k for k in range(12)]          # -40 .. 125
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "hrlpff_table4_slopes.txt")


def average_slope(samples):
    """Eq. 5: the mean absolute difference of consecutive samples."""
    if len(samples) < 2:
        raise FlowError("Eq. 5 needs at least two samples")
    return sum(abs(b - a) for a, b in zip(samples, samples[1:])) / (len(samples) - 1)


def selftest():
    slopes = []
    for line in open(FIXTURE):
        line = line.split("#")[0].split()
        if line:
            slopes.append(float(line[1]))
    if len(slopes) != 10:
        raise FlowError("%s: %d slopes, Table IV has 10" % (FIXTURE, len(slopes)))
    # samples whose consecutive differences are the slopes of Table IV
    samples = [0.0]
    for s in slopes:
        samples.append(samples[-1] + s)
    a = average_slope(samples)
    ok = abs(a - 0.237) < 1e-9 and round(a, 2) == 0.24
    print("EQ5 %s: Table IV slopes -> AS = %.3f (paper: 0.24)" % ("PASS" if ok else "FAIL", a))
    if not ok:
        raise FlowError("Eq. 5 routine gives %.6f on Table IV, expected 0.237" % a)
    return a


ENDS = {"vdd": [(VDDS[0], 25), (VDDS[-1], 25)], "temp": [(1.8, TEMPS[0]), (1.8, TEMPS[-1])]}
KIT = "sky130_fd_sc_hd__dfxtp_1"
POWER_PERIOD, POWER_CYCLES = 10e-9, 4       # the reports' power: a 100 MHz clock (largest step: check_arc's
                                            # TIGHT_TMAX, 50 ps, with tightened control: within 0.3 % of 10 ps)


def dynamic_power(f, A):
    """Mean supply power (W) over POWER_CYCLES cycles of a 100 MHz clock, D toggling every cycle
    (a quarter cycle before the active edge, with the master open), 5 fF on Q, after one warm-up
    cycle; Q must follow D. This bench's own waveforms (check_arc's Dut), tightened error control."""
    a, T = f.act, POWER_PERIOD
    clk, dev = [], []
    for k in range(POWER_CYCLES + 1):
        clk += [(T * (k + 0.5), a, A.CAP_SLEW), (T * (k + 1), 1 - a, A.CAP_SLEW)]
        dev.append((T * (k + 0.25), (k + 1) % 2, A.CAP_SLEW))
    r = f._run(clk, 0, dev, A.CAP_LOAD, T * (POWER_CYCLES + 1.05), A.TIGHT_TMAX, True)
    for k in range(1, POWER_CYCLES + 1):
        if (A.at(r, "Q", T * (k + 0.95)) > f.vdd / 2) != bool((k + 1) % 2):
            raise FlowError("Q does not follow D in the power run")
    return f.vdd * A.integ(r, r["i_sup"], T * 1.05, T * (POWER_CYCLES + 1.05)) / (POWER_CYCLES * T)


def static_power(f):
    """Mean supply power (W) over the 8 (CLK, D, Q) states (check_arc's leakage runs)."""
    return sum(f.leakage(c, dv, q) for q in (0, 1) for c in (0, 1) for dv in (0, 1)) / 8


def _ends(args):
    """One flip-flop alone: Eq. 2 CLK->Q (ps) at the ends of both sweeps (0.05 ns, 5 fF); the
    reports' power, (dynamic + static) / 2, with its two parts (uW, nW), at the nominal tt point
    (1.80 V, 25 C) and at the ss corner (1.60 V, 100 C, ss models); at the ends of both sweeps the
    dynamic power and its half (the static, under 1e-3 of the power, not simulated there)."""
    name, net, edge, d = args
    import check_arc as A
    try:
        dut = A.Dut(name, net, "tt", ["CLK", "D"], ["Q"], d)
        f = A.FFRuns(dut, edge)
        out = {"power": {}}
        for key, pts in list(ENDS.items()) + [("nom", [(1.8, 25)])]:
            if key != "nom":
                out[key] = []
            out["power"][key] = []
            for vdd, temp in pts:
                dut.vdd = f.vdd = vdd             # set again after each run's reset (check_arc.Dut)
                dut.temp = temp
                if key != "nom":
                    m = f.clkq(A.CAP_SLEW, A.CAP_LOAD, A.PROBE_H["tt"] + A.CAP_SLEW * A.RAMP, 50e-12)
                    if m is None:
                        raise FlowError("no CLK->Q edge at %g V %g C" % (vdd, temp))
                    e = max(("rise", "fall"), key=lambda e: m[e]["delay"] + 1.5 * m[e]["trans"])
                    H = A.ff_phase(max(m["rise"]["delay"], m["fall"]["delay"]), m[e]["delay"], m[e]["trans"]) + A.CAP_SLEW * A.RAMP
                    m = f.clkq(A.CAP_SLEW, A.CAP_LOAD, H, A.TIGHT_TMAX, tight=True)
                    if m is None:
                        raise FlowError("no CLK->Q edge at %g V %g C" % (vdd, temp))
                    out[key].append((m["rise"]["delay"] + m["fall"]["delay"]) / 2 * 1e12)
                # static: simulated only for the kit's flip-flop at the nominal point and at ss (our
                # cells': the Liberty's cell_leakage_power, the same definition, which check_arc.py
                # holds against its own runs); at the sweeps' ends it is under 1e-3 of the power (at
                # most 3.2 nW, drrhff_1 at 125 C, against 5.9 uW) and the power is dynamic / 2
                dyn = dynamic_power(f, A)
                st = static_power(f) if key == "nom" and name == KIT else None
                out["power"][key].append({"dynamic": dyn * 1e6, "static": st and st * 1e9,
                                          "power": (dyn + (st or 0.0)) / 2 * 1e6})
        dut.close()
        dut = A.Dut(name, net, "ss", ["CLK", "D"], ["Q"], d)
        f = A.FFRuns(dut, edge)
        dyn = dynamic_power(f, A)
        st = static_power(f) if name == KIT else None
        out["power"]["ss"] = [{"dynamic": dyn * 1e6, "static": st and st * 1e9, "power": (dyn + (st or 0.0)) / 2 * 1e6}]
        dut.close()
        return name, out, None
    except FlowError as e:
        return name, None, str(e)


def check_ends():
    import multiprocessing
    import check_arc as A
    import ffbench
    from bench import canonical
    d = os.path.join(ROOT, "build", "char", "sens_check")
    args = []
    for c in [c for c in flow.cells() if os.path.isfile(os.path.join(ROOT, "tests", "cases", c + ".seu"))]:
        bd = os.path.join(d, "cells", c)
        flow.build(c, out=bd)
        args.append((c, canonical(flow.rc_extract(c, bd)), __import__("cellspec").clock_edge(c), d))
    args.append((ffbench.KIT_DFF, flow.KIT_SPICE, "rising", d))
    out = {}
    jobs = max(1, min(int(os.environ.get("JOBS", "2")), len(args)))
    with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
        for name, res, err in pool.imap_unordered(_ends, args):
            if err:
                raise FlowError("SENSITIVITY CHECK: %s: %s" % (name, err))
            out[name] = res
            print("SENS ENDS %s: %s; power %s" % (name, "; ".join("%s %s ps" % (k, " / ".join("%.1f" % x for x in v))
                                                                 for k, v in res.items() if k != "power"),
                                                  "; ".join("%s %s uW" % (k, " / ".join("%.3f" % x["power"] for x in v))
                                                            for k, v in res["power"].items())), flush=True)
    json.dump(out, open(os.path.join(ROOT, "build", "char", "sens_check.json"), "w"), indent=1)
    print("SENSITIVITY ENDS written: build/char/sens_check.json (%d flip-flops)" % len(out))


def main(argv):
    t0 = time.time()
    try:
        if len(argv) > 1 and argv[1] == "selftest":
            selftest()
            return 0
        if len(argv) > 1 and argv[1] == "--check":
            flow.need_env()
            check_ends()
            print("[time] sensitivity check: %.1f s" % (time.time() - t0))
            return 0
        flow.need_env()
        a_t4 = selftest()
        import ffbench
        d = os.path.join(ROOT, "build", "char", "sensitivity")
        names = argv[argv.index("--cells") + 1].split(",") if "--cells" in argv else None
        ffs = ffbench.flip_flops(d, names)
        b = ffbench.FFBench(ffs, "tt", d, "sens")
        res = {f.name: {"vdd": [], "temp": []} for f in ffs}
        try:
            for v in VDDS:
                b.set_supply(v)
                dl, dyn, st = b.clkq(), b.dynamic(), b.static()
                for f, x, p, s in zip(ffs, dl, dyn, st):
                    res[f.name]["vdd"].append(None if None in (x, p, s) else ((x["rise"] + x["fall"]) / 2, (p + s) / 2))
            b.set_supply(flow.CORNERS["tt"]["vdd"])
            for T in TEMPS:
                b.set_temp(T)
                dl, dyn, st = b.clkq(), b.dynamic(), b.static()
                for f, x, p, s in zip(ffs, dl, dyn, st):
                    res[f.name]["temp"].append(None if None in (x, p, s) else ((x["rise"] + x["fall"]) / 2, (p + s) / 2))
        finally:
            b.close()
        failed = [f for f in ffs if None in res[f.name]["vdd"] + res[f.name]["temp"]]
        ffs = [f for f in ffs if f not in failed]
        write(ffs, res, a_t4, b.problems)
        if failed or b.problems:
            print("\n".join(b.problems[:10]))
            raise FlowError("SENSITIVITY FAIL: %d problems (%s)" % (len(b.problems), " ".join(f.name for f in failed)))
        print("SENSITIVITY written: reports/sensitivity.md")
    except FlowError as e:
        flow.die(str(e))
    print("[time] sensitivity: %.1f s" % (time.time() - t0))
    return 0


def write(ffs, res, a_t4, problems=()):
    L = ["# Sensitivity: Eq. 5 average slope of delay and power over supply and temperature", "",
         "Written by `char/sensitivity.py` (`make sensitivity`). Eq. 5 of the HRLPFF paper: "
         "AS = 1/(i-1) sum |D_k - D_(k-1)| over i samples. Bench: char/ffbench.py (every flip-flop side by "
         "side; ours from the Magic R+C extraction, dfxtp_1 from the kit netlist), tt models, clock slew "
         "50 ps (20-80 %), 5 fF on Q. Delay: Eq. 2 (CLK->Q rise + fall) / 2. Power: (dynamic at 100 MHz "
         "with D toggling every cycle + static over the 8 states) / 2, as the paper.",
         "",
         "- Supply sweep: %s V (25 C): AS per 0.05 V step." % ", ".join("%.2f" % v for v in VDDS),
         "- Temperature sweep: %s C (1.80 V): AS per 15 C step." % ", ".join(str(t) for t in TEMPS),
         "- Routine check: the ten slopes of Table IV (tests/fixtures/hrlpff_table4_slopes.txt) give "
         "AS = %.3f, which rounds to the paper's 0.24." % a_t4, "",
         "| cell | supply vs delay (ps / 0.05 V) | supply vs power (uW / 0.05 V) | temperature vs delay (ps / 15 C) | temperature vs power (nW / 15 C) |",
         "|---|---|---|---|---|"]
    for f in ffs:
        r = res[f.name]
        L.append("| %s | %.2f | %.4f | %.2f | %.2f |" % (
            f.name, average_slope([x[0] for x in r["vdd"]]) * 1e12, average_slope([x[1] for x in r["vdd"]]) * 1e6,
            average_slope([x[0] for x in r["temp"]]) * 1e12, average_slope([x[1] for x in r["temp"]]) * 1e9))
    L += ["", "## Samples", ""]
    for key, xs, unit in (("vdd", VDDS, "V"), ("temp", TEMPS, "C")):
        L += ["| cell | " + " | ".join("%s %s" % (x, unit) for x in xs) + " |",
              "|---|" + "---|" * len(xs)]
        for f in ffs:
            L.append("| %s delay (ps) | " % f.name + " | ".join("%.1f" % (x[0] * 1e12) for x in res[f.name][key]) + " |")
            L.append("| %s power (uW) | " % f.name + " | ".join("%.3f" % (x[1] * 1e6) for x in res[f.name][key]) + " |")
        L.append("")
    if problems:
        L += ["## Problems (cells left out above)", ""] + ["- " + p for p in problems] + [""]
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    open(os.path.join(ROOT, "reports", "sensitivity.md"), "w").write("\n".join(L) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
