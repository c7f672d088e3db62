# ------------------------------------------------------------------------------
# spiced.py   Shared-library ngspice server of one worker
# ------------------------------------------------------------------------------

import ctypes
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from jigsaw.raw import RawError, read_raw

LIBRARY = "libngspice.so"

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """libngspice in this process, its printed lines collected."""

    def __init__(self):
        self.lib = ctypes.CDLL(_library())
        self.lines = []
        self.exited = None

        # Callbacks stay referenced, or ctypes frees them under the library
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._running = _RUNNING(lambda running, ident, user: 0)
        self.lib.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def run(self, commands):
        """The log of a list of commands, each run to its end."""
        start = len(self.lines)
        for command in commands:
            self.lines.append(f"-> {command}")
            self.lib.ngSpice_Command(command.encode())
            if self.exited is not None:
                self.lines.append(f"ngspice exited with status {self.exited}")
                break
        return "\n".join(self.lines[start:])


class LibraryError(RuntimeError):
    pass


def _library():
    """The libngspice that ships beside the ngspice on PATH, so that both engines run
    one build of the simulator."""
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        binary = Path(folder) / "ngspice"
        if binary.is_file() and os.access(binary, os.X_OK):
            candidate = binary.resolve().parent.parent / "lib" / LIBRARY
            if not candidate.is_file():
                raise LibraryError(f"no {LIBRARY} beside {binary} (looked for {candidate})")
            return str(candidate)
    raise LibraryError("ngspice is not on PATH")


# ------------------------------------------------------------------------------
# Probes in a forked child
# ------------------------------------------------------------------------------

def probe(spice, request):
    """Run the request's commands in a child, which leaves this process's circuit and any
    paused transient as they were; the child's log, status and CPU-seconds."""
    log_path = Path("probe.log")
    log_path.unlink(missing_ok=True)
    pid = os.fork()
    if pid == 0:
        code = 0
        try:
            text = spice.run(request["commands"])
            text += _settle_check(spice, request, text)
            log_path.write_text(text)
        except BaseException as error:
            log_path.write_text(f"probe child failed: {error!r}")
            code = 3
        os._exit(code if spice.exited is None else 4)
    _, status, usage = os.wait4(pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = log_path.read_text() if log_path.is_file() else ""
    return {"log": log, "status": code, "cpu": usage.ru_utime + usage.ru_stime}


def _settle_check(spice, request, text):
    """Resume a run that a settle stop ended where an output was already at its final
    level when the stop armed, so that it runs to its stop time."""
    check = request.get("settle")
    if not check or "condition met" not in text:
        return ""
    try:
        waves = read_raw(request["raw"])
    except (OSError, RawError):
        return ""
    time_points = waves["time"]
    if time_points[-1] >= request["stop"] * (1 - 1e-5):
        return ""
    index = int(np.searchsorted(time_points, check["after"], side="right"))
    if index < len(time_points):
        inside = [abs(waves[vector][index] - target) <= band
                  for vector, target, band in check["levels"]]
        if not any(inside):
            return ""
    return "\n" + spice.run(["delete all", "resume", request["write"]]) + "\nsettle stop resumed"


# ------------------------------------------------------------------------------
# Server loop
# ------------------------------------------------------------------------------

def serve(folder, answers):
    """Answer each request line on standard input with one JSON line on the answers file
    descriptor; the library's own printing goes to standard output."""
    os.chdir(folder)
    try:
        spice = Spice()
    except (LibraryError, OSError) as error:
        print(f"ngspice server: {error}", flush=True)
        return 2
    reply = os.fdopen(answers, "w")
    began = resource.struct_rusage((0.0,) * 16)
    for line in sys.stdin:
        request = json.loads(line)
        spice.lines = []
        if request["op"] == "run":
            answer = {"log": spice.run(request["commands"]), "status": 0, "cpu": 0.0}
        elif request["op"] == "probe":
            answer = probe(spice, request)
        else:
            answer = {"log": f"no operation {request['op']!r}", "status": 2, "cpu": 0.0}
        ended = resource.getrusage(resource.RUSAGE_SELF)
        answer["cpu"] += (ended.ru_utime - began.ru_utime) + (ended.ru_stime - began.ru_stime)
        began = ended
        if spice.exited is not None:
            answer["status"] = answer["status"] or 4
        reply.write(json.dumps(answer) + "\n")
        reply.flush()
        if spice.exited is not None:
            return 4
    return 0


if __name__ == "__main__":
    sys.exit(serve(sys.argv[1], int(sys.argv[2])))
