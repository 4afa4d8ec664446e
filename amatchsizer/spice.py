"""Batch ngspice runs on the kit's models, driven by spicelib."""

import os
import shutil
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kit import pdk_root

OSDI_MODULES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    pass


def models_dir():
    path = pdk_root() / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise SpiceError(f"the kit has no ngspice models at {path}")
    return path


def spiceinit(extra=()):
    """The kit's OSDI modules by absolute path, and one thread per run."""
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by amatchsizer.spice", "set num_threads=1", *extra]
    for name in OSDI_MODULES:
        module = osdi / name
        if not module.is_file():
            raise SpiceError(f"the kit has no OSDI module {module}")
        lines.append(f"osdi '{module}'")
    return "\n".join(lines) + "\n"


def simulator(executable=None):
    """A spicelib simulator class for one ngspice executable, in ngspice's own syntax."""
    found = shutil.which(executable or "ngspice")
    if found is None:
        raise SpiceError(f"{executable or 'ngspice'} is not on PATH")

    class KitNgspice(NGspiceSimulator):
        spice_exe = [found]
        process_name = Path(found).name
        # spicelib's default compatibility mode would change how the kit's models parse
        _compatibility_mode = None

    return KitNgspice


def run(deck, folder, name="deck", executable=None, init=()):
    """Run one deck in its own folder and return its raw file.

    Any failure raises: a non-zero exit, a missing raw file, or a raw file spicelib
    cannot read. The caller checks that every vector and point it needs is there.
    """
    # ngspice runs inside the folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(init))
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck)
    raw = netlist.with_suffix(".raw")
    log = netlist.with_suffix(".log")
    for stale in (raw, log):
        stale.unlink(missing_ok=True)

    # ngspice is built with OpenMP, and every run must keep to one thread
    os.environ["OMP_NUM_THREADS"] = "1"
    code = simulator(executable).run(netlist, timeout=None, cwd=folder, exe_log=True)

    if code != 0:
        raise SpiceError(f"{netlist}: ngspice ended with code {code}; see {log.name}")
    return Raw(raw)


class Raw:
    """Vectors of one raw file, looked up by their ngspice names."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file() or self.path.stat().st_size == 0:
            raise SpiceError(f"{self.path}: ngspice wrote no raw file")
        try:
            # reading every trace in one pass is far faster than one trace at a time
            raw = RawRead(str(self.path), traces_to_read="*", verbose=False)
            self.traces = {name.lower(): raw.get_trace(name).get_wave()
                           for name in raw.get_trace_names()}
        except Exception as error:
            raise SpiceError(f"{self.path}: spicelib cannot read it ({error})") from error
        if not self.traces or not all(len(wave) for wave in self.traces.values()):
            raise SpiceError(f"{self.path}: the raw file holds no data")

    def __getitem__(self, name):
        name = name.lower()
        # ngspice files a current-like value as i(...) and a voltage-like one as v(...)
        for key in (name, f"i({name})", f"v({name})"):
            if key in self.traces:
                return self.traces[key]
        raise SpiceError(f"{self.path}: no vector {name}")
