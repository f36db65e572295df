"""Batch runs of ngspice that report their own CPU time."""

import os
import subprocess
import threading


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
