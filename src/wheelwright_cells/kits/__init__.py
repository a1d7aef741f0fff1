import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path, PurePosixPath


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class ModelRange:
    max_nm: int
    file: str         # model file, relative to the kit's folder
    parameter: str

    @property
    def source(self):
        return f"{PurePosixPath(self.file).name} {self.parameter}"


KIT_NAMES = ("sg13g2",)
REQUIRED = ("name", "signoff_kit", "pdk", "grid", "devices", "layers", "rules")


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    pdk: str
    grid_nm: int
    rule_deck: str
    devices: dict = field(hash=False)
    layers: dict = field(hash=False)
    rules_nm: dict = field(hash=False)
    area_rules_nm2: dict = field(hash=False)
    model_ranges: dict = field(hash=False, default_factory=dict)

    def _look_up(self, table, name, what):
        try:
            return table[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no {what} {name}") from None

    def rule(self, name):
        """A length rule in nanometres, by its name in the kit's deck."""
        return self._look_up(self.rules_nm, name, "rule")

    def area_rule(self, name):
        """An area rule in square nanometres."""
        return self._look_up(self.area_rules_nm2, name, "area rule")

    def model_range(self, name):
        """Upper bound of a model's valid range, with the file and parameter that state it."""
        return self._look_up(self.model_ranges, name, "model range")

    def snap_up(self, nanometres):
        return -(-nanometres // self.grid_nm) * self.grid_nm

    def layer(self, name):
        return self._look_up(self.layers, name, "layer")

    def device(self, role):
        return self._look_up(self.devices, role, "device for")


def parse_kit(text, source):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{source}: not a readable kit table ({error})") from None

    missing = [key for key in REQUIRED if key not in table]
    if missing:
        raise KitError(f"{source}: kit table lacks {', '.join(missing)}")

    for section in ("devices", "layers", "rules"):
        if not isinstance(table[section], dict) or not table[section]:
            raise KitError(f"{source}: [{section}] is not a filled table")
    for section in ("area_rules", "model_ranges"):
        if not isinstance(table.get(section, {}), dict):
            raise KitError(f"{source}: [{section}] is not a table")

    grid_nm = _nm(table["grid"], "grid", source)
    if grid_nm <= 0:
        raise KitError(f"{source}: grid must be positive")

    layers = {}
    for name, pair in table["layers"].items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) and v >= 0 for v in pair)):
            raise KitError(f"{source}: layer {name} is not a [layer, datatype] pair")
        layers[name] = tuple(pair)

    rules_nm = {}
    for name, value in table["rules"].items():
        nanometres = _nm(value, name, source)
        if nanometres <= 0:
            raise KitError(f"{source}: rule {name} must be positive")
        if nanometres % grid_nm:
            raise KitError(f"{source}: rule {name} = {value} is off the {table['grid']} um grid")
        rules_nm[name] = nanometres

    area_rules_nm2 = {}
    for name, value in table.get("area_rules", {}).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise KitError(f"{source}: area rule {name} = {value!r} is not a positive number")
        area_rules_nm2[name] = round(value * 1e6)

    model_ranges = {}
    for name, entry in table.get("model_ranges", {}).items():
        if not isinstance(entry, dict) or set(entry) != {"max", "file", "parameter"}:
            raise KitError(f"{source}: model range {name} needs exactly max, file and parameter")
        if not all(isinstance(entry[key], str) and entry[key] for key in ("file", "parameter")):
            raise KitError(f"{source}: model range {name} needs a file and parameter name")
        nanometres = _nm(entry["max"], name, source)
        if nanometres <= 0:
            raise KitError(f"{source}: model range {name} must be positive")
        if nanometres % grid_nm:
            raise KitError(f"{source}: model range {name} = {entry['max']} is off the {table['grid']} um grid")
        model_ranges[name] = ModelRange(nanometres, entry["file"], entry["parameter"])

    devices = table["devices"]
    if not all(isinstance(v, str) and v for v in devices.values()):
        raise KitError(f"{source}: every device needs a model name")

    return Kit(
        name=table["name"],
        signoff_kit=table["signoff_kit"],
        pdk=table["pdk"],
        grid_nm=grid_nm,
        rule_deck=table.get("rule_deck", ""),
        devices=dict(devices),
        layers=layers,
        rules_nm=rules_nm,
        area_rules_nm2=area_rules_nm2,
        model_ranges=model_ranges,
    )


def _nm(value, name, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{source}: {name} = {value!r} is not a number")
    return round(value * 1000)


def load_kit(path):
    path = Path(path) if isinstance(path, str) else path
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"kit table {path} cannot be read ({error.strerror})") from None
    return parse_kit(text, str(path))


def get_kit(name):
    if name not in KIT_NAMES:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KIT_NAMES)}")
    return load_kit(resources.files(__package__) / f"{name}.toml")
