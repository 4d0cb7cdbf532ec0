# ==========================================================================
# conftest.py  shared fixtures
# ==========================================================================

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sulvo.kits import load_kit
from sulvo.vco.bias import BiasSizes
from sulvo.vco.ring import Ring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="session")
def sizes():
    table = tomllib.loads((ROOT / "configs" / "adc_clock.toml").read_text())["sky130"]
    return {key: value for key, value in table.items() if key != "stages"}


@pytest.fixture(scope="session")
def bias_sizes(sizes):
    """The bias block of the shipped configuration."""
    return BiasSizes(**{key: sizes[key] for key in BiasSizes.keys()})


@pytest.fixture(scope="session")
def ring13(kit, sizes):
    ring = Ring(kit, 13, config=None, **sizes)
    return ring, ring.build()


# --------------------------------------------------------------------------
# bench post scripts
# --------------------------------------------------------------------------
def bench_command(folder, bench):
    """python3 -m sulvo.bench on one run folder, outside any signoff run."""
    inherited = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "sulvo.bench", bench, "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env=inherited)


def printed_figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# --------------------------------------------------------------------------
# window lines of the bench logs
# --------------------------------------------------------------------------
def window_lines(name, expected=0.0, start=60e-9, stop=160e-9, step=10e-12):
    """The lines that point.inc prints for one run, by default in the floor window."""
    values = {"expected_hz": expected, "window_start": start, "window_stop": stop, "step": step}
    return "".join(f"{name}_{key} = {value:.6e}\n" for key, value in values.items())


# --------------------------------------------------------------------------
# tables that make points keeps in the bench decks
# --------------------------------------------------------------------------
def kept_vector(path, name):
    """The values of `compose NAME values ...` in a bench file."""
    import re
    found = re.findall(rf"^compose {name}\s+values\s+(.*)$", path.read_text(), re.M)
    assert len(found) == 1, f"{path.name}: {len(found)} compose lines of {name}"
    return [float(value) for value in found[0].split()]


def fitted_fixture(target_low=200e6, target_high=300e6, limit=446e6):
    """Behavioural VCO whose f(VCTRL) passes both targets at the middles of the tt 27 C brackets."""
    import math
    benches = ROOT / "benches"
    tt_27 = 4
    middles = [(kept_vector(benches / "search.inc", f"search_low_{target}")[tt_27]
                + kept_vector(benches / "search.inc", f"search_high_{target}")[tt_27]) / 2 for target in (200, 300)]
    reach = [limit * math.atanh(target / limit) for target in (target_low, target_high)]
    gain = (reach[1] - reach[0]) / (middles[1] - middles[0])
    offset = middles[0] - reach[0] / gain
    slow, fast = (kept_vector(benches / "corner.inc", name)[1] for name in ("corner_split_slow", "corner_split_fast"))
    return {"fixture_vbp": round((slow + fast) / 2, 4), "fixture_limit": limit, "fixture_gain": gain,
            "fixture_offset": offset, "fixture_pushing": 0.3}
