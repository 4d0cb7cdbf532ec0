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


def shown(path):
    """A path inside the project relative to its root, any other as given."""
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def load_config(name, kit, allowed=None, directory=CONFIG_DIR):
    # an absolute name replaces the directory in the join, so a path works too
    path = Path(directory) / f"{name}.toml"
    if not path.is_file():
        allowed = ", ".join(known_configs(directory)) or "none"
        raise ConfigError(f"--config {name!r} has no file {shown(path)}; allowed: {allowed}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"--config {name}: {shown(path)} is garbled: {error}") from None
    except OSError as error:
        raise ConfigError(f"--config {name}: {shown(path)} cannot be read: {error.strerror or error}") from None
    if not isinstance(table.get(kit), dict):
        raise ConfigError(f"--config {name}: {shown(path)} has no table for kit {kit}")
    sizes = dict(table[kit])
    unknown = sorted(set(sizes) - set(allowed)) if allowed is not None else []
    if unknown:
        raise ConfigError(f"--config {name}: unknown key {', '.join(unknown)} in [{kit}]")
    for key, value in sizes.items():
        # a zero count leaves an optional device out
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ConfigError(f"--config {name}: [{kit}] {key} must be an integer from 0, not {value!r}")
    return sizes
