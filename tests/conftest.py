# ==========================================================================
# conftest.py  shared fixtures
# ==========================================================================

import tomllib
from pathlib import Path

import pytest

from sulvo.kits import load_kit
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
def ring13(kit, sizes):
    ring = Ring(kit, 13, config=None, **sizes)
    return ring, ring.build()
