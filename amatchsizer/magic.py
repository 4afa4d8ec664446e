"""Batch runs of Magic with the kit's start-up file."""

import shutil
import subprocess
from pathlib import Path

from .kit import magicrc

DONE = "AMATCHSIZER-DONE"
FAILED = "AMATCHSIZER-FAILED"


class MagicError(RuntimeError):
    pass


def wrap(body):
    """Script that reports its own Tcl errors and always quits."""
    return "\n".join([
        "if {[catch {",
        body,
        "} message]} {",
        f'    puts stderr "{FAILED}: $message"',
        "    quit -noprompt",
        "}",
        f'puts "{DONE}"',
        "quit -noprompt",
        "",
    ])


def run(script, workdir, name):
    """Run a Tcl body in Magic inside workdir and return its output."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.tcl"
    path.write_text(wrap(script))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
        cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"{name}.magic.out").write_text(output)
    if FAILED in output:
        line = next(l for l in output.splitlines() if FAILED in l)
        raise MagicError(f"{path}: {line}")
    if result.returncode != 0 or DONE not in output:
        raise MagicError(f"{path}: Magic ended without finishing the script "
                         f"(exit {result.returncode}); see {name}.magic.out")
    return output
