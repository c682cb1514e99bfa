"""One ngspice session in this process, through the shared library.

A trim search keeps one circuit, and so one mismatch draw, while it stops
the transient between rows, changes the code and resumes.
"""

import ctypes
import ctypes.util
import os
import re


class SessionError(RuntimeError):
    pass


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# A transient operating point is one that failed, whose state is not the circuit's.
_ERROR = re.compile(r"^(stderr )?(error|fatal)\b|timestep too small|singular matrix|"
                    r"simulation\(s\) aborted|could not find|transient op started", re.I)


class Session:
    def __init__(self, log_path=None):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SessionError(f"libngspice not found: {error}") from None
        self.lines = []
        self.log_path = log_path
        self._exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0),
                           _EXIT(self._exit), _RUNNING(lambda *args: 0))
        if self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, self._callbacks[3], None) != 0:
            raise SessionError("ngSpice_Init failed")

    def _print(self, text, ident, data):
        line = text.decode("latin-1")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log_path:
            with open(self.log_path, "a") as handle:
                handle.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, data):
        self._exited = True
        return 0

    def command(self, text, check=True):
        """Run one ngspice command; return the lines it printed."""
        if self._exited:
            raise SessionError("ngspice has exited")
        first = len(self.lines)
        if self._lib.ngSpice_Command(text.encode()) != 0:
            raise SessionError(f"ngspice refused {text!r}")
        printed = self.lines[first:]
        if check:
            bad = [line for line in printed if _ERROR.search(line.strip())]
            if bad:
                raise SessionError(f"{text!r} failed: {bad[0].strip()}")
        return printed

    def load(self, deck_path):
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)
        printed = self.command(f"source {os.path.abspath(deck_path)}")
        if any("circuit not parsed" in line.lower() for line in printed):
            raise SessionError(f"{deck_path} was not parsed")

    def run_until(self, stop_time, started):
        """Run or resume the transient until just past stop_time (s)."""
        self.command("delete all", check=False)
        self.command(f"stop when time > {stop_time:.9e}")
        self.command("resume" if started else "run")
        now = self.value("time[length(time)-1]")
        if now < stop_time:
            raise SessionError(f"the transient ended at {now:.4g} s, before {stop_time:.4g} s")
        return now

    def value(self, expression):
        printed = self.command(f"print {expression}")
        for line in printed:
            if "=" in line:
                try:
                    return float(line.split("=", 1)[1].split()[0])
                except (ValueError, IndexError):
                    break
        raise SessionError(f"no value for {expression}")
