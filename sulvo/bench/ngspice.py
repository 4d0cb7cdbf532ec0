# ==========================================================================
# ngspice.py  batch ngspice runs and standalone bench decks
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

PARAM    = re.compile(r"^\s*\.param\s", re.IGNORECASE)
ASSIGNED = re.compile(r"(\w+)\s*=(?!=)")
ERROR    = re.compile(r"\berror\b", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def kit_init(kit):
    """The kit's own ngspice initialisation, with one thread, as the text of a .spiceinit."""
    path = Path(kit.ngspice_init())
    if not path.is_file():
        raise NgspiceError(f"ngspice initialisation {path} of kit {kit.name} not found (is PDK_ROOT set?)")
    return path.read_text() + "set num_threads=1\n"


def run(folder, deck, log, init=None):
    """Run one deck with one thread in folder; return the text of its log.

    init, the text of a kit's initialisation, goes into the folder's
    .spiceinit, which ngspice reads from its working folder. Under signoff,
    which names its own initialisation in SPICE_USERINIT_DIR, none is
    written.
    """
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if init is not None and "SPICE_USERINIT_DIR" not in os.environ:
        (Path(folder) / ".spiceinit").write_text(init)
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
    text = (folder / log).read_text(errors="replace")

    # a failed measure or probe leaves the exit code at 0, and ngspice may
    # glue the error to the end of another line
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise NgspiceError(f"ngspice reported {errors[0][:80]!r}, see {folder / log}")
    return text


# --------------------------------------------------------------------------
# standalone bench decks
# --------------------------------------------------------------------------
def standalone(deck, kit=None, temperature=None, parameters=None, includes=()):
    """The text of a bench deck with the setup that signoff supplies.

    The kit's typical model section, the temperature, the parameters and
    the netlists go right below the title line.
    """
    parameters = dict(parameters or {})
    title, _, body = deck.partition("\n")

    setup = []
    if kit is not None:
        library = kit.model_library()
        if not Path(library).is_file():
            raise NgspiceError(f"model library {library} not found (is PDK_ROOT set?)")
        setup.append(f'.lib "{library}" {kit.models.get("typical", "tt")}')
    setup += [f'.include "{path}"' for path in includes]
    if temperature is not None:
        setup.append(f".temp {temperature:g}")
    setup += [f".param {name} = {_number(value)}" for name, value in parameters.items()]

    # ngspice takes the last of two definitions without a warning, so the
    # deck's own line of an overridden parameter is dropped
    overridden = {name.lower() for name in parameters}
    kept = []
    for line in body.splitlines():
        if PARAM.match(line):
            names = {name.lower() for name in ASSIGNED.findall(line)}
            if names & overridden:
                if len(names) > 1:
                    raise NgspiceError(f"cannot override one parameter of {line.strip()!r}")
                continue
        kept.append(line)
    return "\n".join([title, *setup, *kept, ""])


def _number(value):
    return value if isinstance(value, str) else f"{value:.12g}"
