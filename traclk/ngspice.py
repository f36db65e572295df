"""Batch runs of ngspice that report their own CPU time."""

import os
import resource
import subprocess
import threading
from pathlib import Path


def run(deck, stdout, stderr=subprocess.STDOUT, timeout=1800):
    """Runs ngspice on a deck in the deck's folder, writing to the given files, and returns
    its exit code (negative for a signal, as after the kill at `timeout` seconds) and the CPU
    seconds of that child alone. wait4 reads them even while other runs go on in parallel."""
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stdout, stderr=stderr)
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def process_cpu():
    """CPU seconds of this process and every child it has waited for, as a bench's own
    figure of what it cost."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


class SessionError(RuntimeError):
    pass


class Session:
    """ngspice's shared library in this process, for a run whose next analysis depends on the
    last one's result. The circuit is parsed once, so its mismatch draws hold across every
    alter and analysis. ngspice allows one such library per process."""

    def __init__(self, deck, log, library="libngspice.so"):
        import ctypes

        self._ctypes = ctypes
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        try:
            self.library = ctypes.CDLL(library)
        except OSError as failure:
            raise SessionError(f"cannot load {library}: {failure}") from None

        output = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        finish = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                  ctypes.c_void_p)
        background = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # ctypes frees a callback that no Python object holds, and ngspice would then jump into freed memory
        self._callbacks = (output(self._output), status(lambda *_: 0), finish(self._exit),
                           background(lambda *_: 0))

        class VectorInfo(ctypes.Structure):
            _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                        ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                        ("length", ctypes.c_int)]

        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                  self._callbacks[3], None)
        if not Path(deck).is_file():
            raise SessionError(f"{deck}: deck is missing")
        self.command(f"source {deck}")

    def _output(self, text, identifier, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.lines.append(line)
        return 0

    def _exit(self, code, unload, quit, identifier, user):
        self.exited = code
        return 0

    def command(self, text):
        """Runs one command, logs what it printed and raises on any line that voids a run."""
        from traclk.waveform import SimulationError, check_log

        if self.exited is not None:
            raise SessionError(f"ngspice has exited ({self.exited}), so '{text}' cannot run")
        self.log.write(f"> {text}\n")
        start = len(self.lines)
        failed = self.library.ngSpice_Command(text.encode())
        printed = [line.removeprefix("stdout ").removeprefix("stderr ") for line in self.lines[start:]]
        self.log.flush()
        try:
            check_log("\n".join(printed), text)
        except SimulationError as fault:
            raise SessionError(str(fault)) from None
        rejected = [line for line in printed if "no such command" in line]
        if failed or rejected or self.exited is not None:
            detail = rejected[0] if rejected else f"ngspice returned {failed}, exit {self.exited}"
            raise SessionError(f"'{text}': {detail}")
        return printed

    def vector(self, name):
        """A copy of a real vector of the current plot."""
        import numpy as np

        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SessionError(f"no real vector {name} in the current plot")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()
