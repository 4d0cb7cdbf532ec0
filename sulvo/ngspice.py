# ==========================================================================
# ngspice.py  batch ngspice run in its own folder
# ==========================================================================

import os
import subprocess


class NgspiceError(Exception):
    pass


def run(folder, deck, log):
    """Run one deck with one thread in folder; return the text of its log."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NgspiceError("ngspice is not on PATH") from None
    if result.returncode < 0:
        raise NgspiceError(f"ngspice crashed with signal {-result.returncode}, see {folder / log}")
    if result.returncode:
        raise NgspiceError(f"ngspice failed with exit code {result.returncode}, see {folder / log}")
    return (folder / log).read_text(errors="replace")
