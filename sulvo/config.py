# ==========================================================================
# config.py  design configuration loader
# ==========================================================================

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG_DIR = ROOT / "configs"


class ConfigError(Exception):
    pass


def known_configs(directory=CONFIG_DIR):
    return sorted(path.stem for path in Path(directory).glob("*.toml"))


def load_config(name, kit, allowed=None, directory=CONFIG_DIR):
    path = Path(directory) / f"{name}.toml"
    if not path.is_file():
        allowed = ", ".join(known_configs(directory)) or "none"
        raise ConfigError(f"--config {name!r} has no file configs/{name}.toml; allowed: {allowed}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"--config {name}: configs/{name}.toml is garbled: {error}") from None
    if kit not in table:
        raise ConfigError(f"--config {name}: configs/{name}.toml has no table for kit {kit}")
    sizes = dict(table[kit])
    unknown = sorted(set(sizes) - set(allowed)) if allowed is not None else []
    if unknown:
        raise ConfigError(f"--config {name}: unknown key {', '.join(unknown)} in [{kit}]")
    for key, value in sizes.items():
        # a zero count leaves an optional device out
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ConfigError(f"--config {name}: [{kit}] {key} must be an integer from 0, not {value!r}")
    return sizes
