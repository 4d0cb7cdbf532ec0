# ==========================================================================
# kits/__init__.py  kit table loader
# ==========================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).resolve().parent
# kits that the plan names and whose tables are not written yet
PLANNED = ("ihp-sg13g2",)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    min_w: int
    min_l: int
    vt_layer: str = ""


class Kit:
    def __init__(self, name, table, path):
        self.name = name
        self.path = path
        try:
            self.grid = _integer(table["grid"], "grid")
            self.vdd = float(table["vdd"])
            self.layers = {key: _layer(key, value) for key, value in table["layers"].items()}
            self.rules = {key: _rule(key, value) for key, value in table["rules"].items()}
            self.rule_names = {key: value["rule"] for key, value in table["rules"].items()}
            self.devices = {key: _device(key, value) for key, value in table["devices"].items()}
            self.models = dict(table["models"])
            self.lef_layers = {key: str(value) for key, value in table["lef"].items()}
            self.roles = {key: str(value) for key, value in table.get("roles", {}).items()}
        except KeyError as missing:
            raise KitError(f"kit table {path.name}: missing key {missing}") from None
        except (TypeError, ValueError) as error:
            raise KitError(f"kit table {path.name}: {error}") from None
        if self.grid <= 0:
            raise KitError(f"kit table {path.name}: grid must be positive")
        for key, device in self.devices.items():
            if device.vt_layer and device.vt_layer not in self.layers:
                raise KitError(f"kit table {path.name}: device {key} names the unknown layer {device.vt_layer}")
        for role, device in self.roles.items():
            if device not in self.devices:
                raise KitError(f"kit table {path.name}: role {role} names the unknown device {device}")
        for key, value in self.rules.items():
            if key.endswith("area"):
                continue
            if value % self.grid:
                raise KitError(f"kit table {path.name}: rule {key} = {value} is off the {self.grid} nm grid")

    def rule(self, key):
        try:
            return self.rules[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no rule {key}") from None

    def layer(self, key):
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no layer {key}") from None

    def device(self, key):
        try:
            return self.devices[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no device {key}; allowed: {', '.join(sorted(self.devices))}") from None

    def role(self, key):
        try:
            return self.roles[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no device role {key}; allowed: {', '.join(sorted(self.roles))}") from None

    def model_library(self):
        library = self.models["library"]
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        return library.replace("$PDK_ROOT", root)

    def ngspice_init(self):
        """Path of the kit's own ngspice initialisation, which sets the compatibility mode its models need."""
        init = self.models.get("init")
        if not init:
            raise KitError(f"kit {self.name}: no models.init, the kit's ngspice initialisation")
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        return init.replace("$PDK_ROOT", root)

    def snap(self, value):
        return -(-value // self.grid) * self.grid


def _integer(value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{key} must be an integer in nm, not {value!r}")
    return value


def _layer(key, value):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in value)):
        raise ValueError(f"layer {key} must be [layer, datatype], not {value!r}")
    return tuple(value)


def _rule(key, value):
    if not isinstance(value, dict) or set(value) != {"value", "rule"}:
        raise ValueError(f"rule {key} must be {{ value = N, rule = \"name\" }}, not {value!r}")
    number = _integer(value["value"], f"rule {key}")
    if number < 0:
        raise ValueError(f"rule {key} is negative")
    return number


def _device(key, value):
    try:
        return Device(key, str(value["model"]), str(value["polarity"]),
                      _integer(value["min_w"], f"{key}.min_w"), _integer(value["min_l"], f"{key}.min_l"),
                      str(value.get("vt_layer", "")))
    except KeyError as missing:
        raise ValueError(f"device {key}: missing {missing}") from None


def known_kits():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load_kit(name, directory=None):
    folder = Path(directory) if directory else KIT_DIR
    path = folder / f"{name}.toml"
    if not path.is_file():
        if name in PLANNED and directory is None:
            raise KitError(f"kit {name} has no table yet; allowed: {', '.join(known_kits())}")
        raise KitError(f"unknown kit {name!r}; allowed: {', '.join(known_kits())}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit table {path.name} is garbled: {error}") from None
    if table.get("name") != name:
        raise KitError(f"kit table {path.name} names itself {table.get('name')!r}, not {name!r}")
    return Kit(name, table, path)
