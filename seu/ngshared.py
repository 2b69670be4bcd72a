"""Minimal ctypes binding of libngspice: one ngspice session that loads the models once and
runs many analyses driven from Python (alter, tran, read vectors, destroy)."""
import bisect
import ctypes
import ctypes.util
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import flow  # noqa: E402


class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


_BGRun = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpiceError(Exception):
    pass


class NgSpice:
    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as e:
            raise NgSpiceError("libngspice not found (%s): %s" % (name, e))
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = False

        def send_char(text, ident, user):
            s = text.decode(errors="replace")
            self.log.write(s + "\n")
            low = s.lower()
            if "error" in low and "stderr" in low:
                self.errors.append(s)
            return 0

        def send_stat(text, ident, user):
            return 0

        def ctrl_exit(status, unload, quit_, ident, user):
            self.exited = True
            return 0

        def bg_running(not_running, ident, user):
            self.bg = "done" if not_running else "running"
            return 0

        self.bg = "done"
        self._cb = (_SendChar(send_char), _SendStat(send_stat), _Exit(ctrl_exit), _BGRun(bg_running))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # one OpenMP thread (ngspice's own default is 2, whatever OMP_NUM_THREADS says; see
        # flow.NGSPICE_THREADS): set before any circuit is read
        self.cmd(flow.NGSPICE_THREADS)

    def cmd(self, c):
        self.errors = []
        r = self.lib.ngSpice_Command(c.encode())
        if r != 0 or self.exited:
            raise NgSpiceError("ngspice command failed: %s (%s)" % (c, self.errors[:3]))
        if self.errors:
            raise NgSpiceError("ngspice error on %s: %s" % (c, self.errors[:3]))

    def run(self, c, cpu_limit):
        """Run an analysis command in ngspice's background thread (bg_ prefix), halting it when it
        has used cpu_limit seconds of CPU time. CPU time, not wall time: a transient that is merely
        slow because the machine is busy (other jobs on the same cores) uses the same CPU time as
        on an idle machine, so the verdict does not depend on the load. Returns "ok", "timeout"
        (halted: the vectors hold the part that was done), or "error: <first error lines>" (e.g.
        timestep too small). The CPU time is the process's (time.process_time: every thread; the
        polling loop here sleeps and adds next to nothing)."""
        self.errors = []
        self.bg = "start"
        c0 = time.process_time()
        if self.lib.ngSpice_Command(("bg_" + c).encode()) != 0:
            return "error: command failed"
        while self.bg != "done":
            if time.process_time() - c0 > cpu_limit:
                self.lib.ngSpice_Command(b"bg_halt")
                while self.bg != "done":
                    time.sleep(0.001)
                self.last_cpu = time.process_time() - c0
                return "timeout"
            time.sleep(0.005)
        self.last_cpu = time.process_time() - c0
        if self.exited:
            raise NgSpiceError("ngspice exited on %s: %s" % (c, self.errors[:3]))
        if self.errors:
            return "error: " + " / ".join(self.errors[:3])
        return "ok"

    def vec(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise NgSpiceError("no vector %s" % name)
        v = p.contents
        if not v.vrealdata:
            raise NgSpiceError("vector %s is not real" % name)
        return [v.vrealdata[i] for i in range(v.vlength)]

    def close(self):
        self.log.close()


def at(t, ts, ys):
    """Linear interpolation of ys(ts) at t (ts ascending)."""
    if t <= ts[0]:
        return ys[0]
    i = bisect.bisect_left(ts, t)
    if i >= len(ts):
        return ys[-1]
    f = (t - ts[i - 1]) / (ts[i] - ts[i - 1]) if ts[i] > ts[i - 1] else 0.0
    return ys[i - 1] + f * (ys[i] - ys[i - 1])
