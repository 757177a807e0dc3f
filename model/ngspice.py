"""ngspice runs of the model's benches, each in a folder of its own on one thread."""

import os
import re
import subprocess
from pathlib import Path

FAILURES = (r"^\s*Error\b", r"simulation\(s\) aborted", r"doAnalyses", r"no such vector",
            r"timestep too small", r"unknown subckt")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def check_log(log, returncode):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}; see {log}")
    text = Path(log).read_text(errors="replace")
    for pattern in FAILURES:
        found = re.search(pattern, text, re.I | re.M)
        if found:
            raise BenchError(f"ngspice reported {found.group(0).strip()!r} in {log}")


def run(folder, text, output):
    """Runs one deck in folder; returns the file `output` that it must write and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    (folder / output).unlink(missing_ok=True)
    log = folder / "run.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    check_log(log, process.returncode)
    path = folder / output
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {output} in {folder}")
    return path, usage.ru_utime + usage.ru_stime
