"""Minimal ctypes binding of libngspice: one ngspice session that loads the models once and
runs many analyses driven from Python (alter, tran, read vectors, destroy)."""
import ctypes
import ctypes.util
import os


class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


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

        self._cb = (_SendChar(send_char), _SendStat(send_stat), _Exit(ctrl_exit))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def cmd(self, c):
        self.errors = []
        r = self.lib.ngSpice_Command(c.encode())
        if r != 0 or self.exited:
            raise NgSpiceError("ngspice command failed: %s (%s)" % (c, self.errors[:3]))
        if self.errors:
            raise NgSpiceError("ngspice error on %s: %s" % (c, self.errors[:3]))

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
    """Linear interpolation of ys(ts) at t."""
    if t <= ts[0]:
        return ys[0]
    for i in range(1, len(ts)):
        if ts[i] >= t:
            f = (t - ts[i - 1]) / (ts[i] - ts[i - 1]) if ts[i] > ts[i - 1] else 0.0
            return ys[i - 1] + f * (ys[i] - ys[i - 1])
    return ys[-1]
